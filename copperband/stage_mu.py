import os
import re
import sys
from pathlib import Path

import numpy as np
import skrf

from .errors import BadRecord, MeasurementError
from .stability import stability

STAGES = 4
FIRST_PORT = 1
_RATIO = re.compile(r"^ratio_s([1-4])\s*=\s*(\S+)\s*$")
_CODE = re.compile(r"^trim_code\s*=\s*(\S+)\s*$")

# Collector current over mirror current at 27 C typical, self-heating on, by trim code and stage, as this bench's
# own run at tt logs it ("ratio table" lines). The trim table's mirror currents were set with these ratios, so the
# replica ratio row holds each stage within 3% of the value on the code that its corner found.
TYPICAL_RATIO = {
    0: (8.2262, 7.20161, 8.35791, 8.35587),
    1: (8.24108, 7.21584, 8.35983, 8.35772),
    2: (8.25676, 7.22798, 8.36362, 8.36239),
    3: (8.27513, 7.24252, 8.36571, 8.36271),
    4: (8.30795, 7.26928, 8.36511, 8.35993),
    5: (8.34367, 7.29571, 8.36244, 8.35423),
    6: (8.37383, 7.31592, 8.35699, 8.34003),
    7: (8.36793, 7.28986, 8.34225, 8.32327),
}


def two_ports(path, stages=STAGES, first=FIRST_PORT):
    """One 2-port Network a stage from the wrdata record of a multi-port sp run.

    The record holds frequency, then real and imaginary columns of S(i,i), S(i,i+1), S(i+1,i) and S(i+1,i+1) with
    i = first + 2k for k = 0 to stages - 1.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise BadRecord(f"{path}: can't be read ({error})") from None
    if len(lines) < 3:
        raise BadRecord(f"{path}: no data rows")

    ports = [(first + 2 * k, first + 2 * k + 1) for k in range(stages)]
    expected = [f"S_{row}_{column}" for one, two in ports for row, column in ((one, one), (one, two), (two, one), (two, two))]
    header = lines[0].split()
    if header[0] != "frequency" or header[1::2] != expected or header[2::2] != expected:
        raise BadRecord(f"{path}: the header is not frequency and the real and imaginary parts of {' '.join(expected)}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise BadRecord(f"{path}: a data row holds something that is not a number") from None
    if table.ndim != 2 or table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise BadRecord(f"{path}: every data row must hold {len(header)} finite numbers")

    frequency = skrf.Frequency.from_f(table[:, 0], unit="hz")
    values = table[:, 1::2] + 1j * table[:, 2::2]
    networks = []
    for k in range(stages):
        s = values[:, 4 * k:4 * k + 4].reshape(-1, 2, 2)
        networks.append(skrf.Network(frequency=frequency, s=s, z0=50, name=f"stage{k + 1}"))
    return networks


def ratios(text):
    """The ratio_sN lines that the deck printed, by stage."""
    found = {}
    for line in text.splitlines():
        match = _RATIO.match(line.strip())
        if match:
            try:
                found[int(match[1])] = float(match[2])
            except ValueError:
                raise BadRecord(f"'{line.strip()}' holds no number") from None
    if sorted(found) != list(range(1, STAGES + 1)) or not all(np.isfinite(list(found.values()))):
        raise BadRecord(f"the run printed ratios for stages {sorted(found)}, not 1 to {STAGES}")
    return found


def trim_code(text):
    """The code that the run's trim search applied."""
    found = [match[1] for match in map(_CODE.match, (line.strip() for line in text.splitlines())) if match]
    if len(found) != 1:
        raise BadRecord(f"the run printed {len(found)} trim codes, not one")
    try:
        code = float(found[0])
    except ValueError:
        raise BadRecord(f"trim code '{found[0]}' is not a number") from None
    if code not in TYPICAL_RATIO:
        raise BadRecord(f"trim code {found[0]} is not one of 0 to 7")
    return int(code)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("stage_mu: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    folder = Path(folder)
    try:
        networks = two_ports(folder / "stage_mu.txt")
        figures = [stability(network) for network in networks]
        log = (folder / "run.log").read_text()
        found = ratios(log)
        code = trim_code(log)
    except (MeasurementError, OSError) as error:
        print(f"stage_mu: {error}", file=sys.stderr)
        return 1

    for number, figure in enumerate(figures, start=1):
        print(f"mu_min_s{number} = {figure.mu_min:.5f}")
        print(f"mu_min_s{number}_ghz = {figure.mu_min_hz / 1e9:.2f}")
    for number in range(1, STAGES + 1):
        print(f"ratio_error_s{number}_pct = {100 * (found[number] / TYPICAL_RATIO[code][number - 1] - 1):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
