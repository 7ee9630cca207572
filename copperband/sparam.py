import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .errors import MeasurementError, OutOfRange
from .stability import network, stability

BAND_HZ = (57e9, 66e9)


@dataclass(frozen=True)
class Band:
    s21_min_db: float
    s21_max_db: float
    s11_max_db: float


def band(source, start_hz=BAND_HZ[0], stop_hz=BAND_HZ[1]):
    """Lowest and highest S21 and highest S11, in dB, over the points from start_hz to stop_hz."""
    found = network(source)
    slack = 1e-9 * stop_hz
    if found.f[0] > start_hz + slack or found.f[-1] < stop_hz - slack:
        raise OutOfRange(f"the data covers {found.f[0]:g} to {found.f[-1]:g} Hz, not {start_hz:g} to {stop_hz:g} Hz")
    inside = (found.f >= start_hz - slack) & (found.f <= stop_hz + slack)
    if np.count_nonzero(inside) < 2:
        raise OutOfRange(f"fewer than two points from {start_hz:g} to {stop_hz:g} Hz")

    s21 = 20 * np.log10(np.abs(found.s[inside, 1, 0]))
    s11 = 20 * np.log10(np.abs(found.s[inside, 0, 0]))
    return Band(float(s21.min()), float(s21.max()), float(s11.max()))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("sparam: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    path = Path(folder) / "copper_band.s2p"
    try:
        inband = band(path)
        stable = stability(path)
    except MeasurementError as error:
        print(f"sparam: {error}", file=sys.stderr)
        return 1

    print(f"s21_min_db = {inband.s21_min_db:.4f}")
    print(f"s21_max_db = {inband.s21_max_db:.4f}")
    print(f"s11_max_db = {inband.s11_max_db:.4f}")
    print(f"mu_min = {stable.mu_min:.5f}")
    print(f"mu_min_ghz = {stable.mu_min_hz / 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
