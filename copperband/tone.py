import os
import sys
from pathlib import Path

import numpy as np

from .errors import MeasurementError
from .fundamental import fundamental
from .settle import settle
from .wrdata import read_wrdata

FREQUENCY_HZ = 60e9
SOURCE_OHM = 50.0
LOAD_OHM = 50.0


def gain_db(output_amplitude, source_amplitude):
    """Transducer gain of a tone: power in the load against the power available from the source.

    source_amplitude is the open-circuit peak voltage of the source behind SOURCE_OHM.
    """
    if not (output_amplitude > 0 and source_amplitude > 0):
        raise MeasurementError(f"amplitudes {output_amplitude!r} and {source_amplitude!r} must be positive")
    delivered = output_amplitude ** 2 / (2 * LOAD_OHM)
    available = source_amplitude ** 2 / (8 * SOURCE_OHM)
    return float(10 * np.log10(delivered / available))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("tone: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        columns = read_wrdata(Path(folder) / "tone.txt")
        settled = settle(columns["time"], columns["v(rfout)"], columns["v(xdut.c4)"], FREQUENCY_HZ)
        # The source's open-circuit tone is read from the record, so the deck alone sets the drive level.
        source = fundamental(columns["time"], columns["v(src)"], FREQUENCY_HZ, settled.start, settled.stop)
        gain = gain_db(settled.amplitude, source.amplitude)
    except (MeasurementError, KeyError) as error:
        print(f"tone: {error}", file=sys.stderr)
        return 1

    print(f"gain_db = {gain:.4f}")
    print(f"settled_ns = {settled.stop * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
