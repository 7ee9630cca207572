import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .errors import BadRecord, MeasurementError, OutOfRange
from .stability import edwards_sinsky, network, stability

BAND_HZ = (57e9, 66e9)
SPOT_HZ = (57e9, 60e9, 66e9)
ACTIVE_DB = -20.0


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


def s21_at(source, frequency_hz):
    """|S21| in dB at one frequency point of the data."""
    found = network(source)
    index = int(np.argmin(np.abs(found.f - frequency_hz)))
    if abs(found.f[index] - frequency_hz) > 1e-6 * frequency_hz:
        raise OutOfRange(f"no point at {frequency_hz:g} Hz (nearest {found.f[index]:g} Hz)")
    return float(20 * np.log10(np.abs(found.s[index, 1, 0])))


def mu_active(source, threshold_db=ACTIVE_DB):
    """Lowest mu, and its frequency, over the points where S21 is above threshold_db."""
    found = network(source)
    mu, _ = edwards_sinsky(found)
    active = 20 * np.log10(np.abs(found.s[:, 1, 0])) > threshold_db
    if not np.any(active):
        raise OutOfRange(f"S21 is never above {threshold_db:g} dB")
    index = np.flatnonzero(active)[np.argmin(mu[active])]
    return float(mu[index]), float(found.f[index])


def shift(source, changed, start_hz=BAND_HZ[0], stop_hz=BAND_HZ[1]):
    """Largest change of |S21| in dB from source to changed over the band, both on the same points."""
    first, second = network(source), network(changed)
    if first.f.size != second.f.size or np.any(np.abs(first.f - second.f) > 1e-6 * first.f):
        raise BadRecord("the two networks are not on the same frequency points")
    slack = 1e-9 * stop_hz
    inside = (first.f >= start_hz - slack) & (first.f <= stop_hz + slack)
    if np.count_nonzero(inside) < 2:
        raise OutOfRange(f"fewer than two points from {start_hz:g} to {stop_hz:g} Hz")
    difference = 20 * np.log10(np.abs(second.s[inside, 1, 0]) / np.abs(first.s[inside, 1, 0]))
    return float(np.max(np.abs(difference)))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("sparam: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    folder = Path(folder)
    trimmed = folder / "copper_band.s2p"
    try:
        inband = band(trimmed)
        stable = stability(trimmed)
        spots = [s21_at(trimmed, frequency) for frequency in SPOT_HZ]
        active, active_hz = mu_active(trimmed)
        untrimmed = band(folder / "copper_band_middle.s2p")
        rail = shift(trimmed, folder / "copper_band_rail.s2p")
    except MeasurementError as error:
        print(f"sparam: {error}", file=sys.stderr)
        return 1

    print(f"s21_min_db = {inband.s21_min_db:.4f}")
    print(f"s21_max_db = {inband.s21_max_db:.4f}")
    print(f"s11_max_db = {inband.s11_max_db:.4f}")
    for frequency, value in zip(SPOT_HZ, spots):
        print(f"s21_{frequency / 1e9:.0f}g_db = {value:.4f}")
    print(f"mu_min = {stable.mu_min:.5f}")
    print(f"mu_min_ghz = {stable.mu_min_hz / 1e9:.2f}")
    print(f"mu_active_min = {active:.5f}")
    print(f"mu_active_min_ghz = {active_hz / 1e9:.2f}")
    print(f"s21_min_untrimmed_db = {untrimmed.s21_min_db:.4f}")
    print(f"s21_max_untrimmed_db = {untrimmed.s21_max_db:.4f}")
    print(f"s11_max_untrimmed_db = {untrimmed.s11_max_db:.4f}")
    print(f"rail_shift_db = {rail:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
