import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import minimize_scalar

from .compression import _levels
from .errors import BadRecord, NoCompression, OutOfRange

LOAD_OHM = 50.0
SMOOTH_RANGE = (0.25, 20.0)


@dataclass(frozen=True)
class Rapp:
    gain_db: float  # small-signal power gain
    psat_dbm: float  # the curve's saturated output power
    smooth: float  # Rapp p
    ip1db_dbm: float
    op1db_dbm: float
    residual_db: float  # largest error of the gain drop over the levels


def drop_db(linear_dbm, psat_dbm, smooth):
    """Gain drop of a Rapp curve at a linear output power: (10 / p) log10(1 + (Plin / Psat)^p)."""
    ratio = 10 ** ((np.asarray(linear_dbm, dtype=float) - psat_dbm) / 10)
    return 10 / smooth * np.log10(1 + ratio ** smooth)


def output_dbm(pin_dbm, gain_db, psat_dbm, smooth):
    linear = np.asarray(pin_dbm, dtype=float) + gain_db
    return linear - drop_db(linear, psat_dbm, smooth)


def knee_db(drop, smooth):
    """Linear output power over Psat, in dB, at which a Rapp curve of smoothness p has dropped by drop dB."""
    return 10 / smooth * np.log10(10 ** (smooth * np.asarray(drop, dtype=float) / 10) - 1)


def amplitude_v(power_dbm, load_ohm=LOAD_OHM):
    """Peak voltage of a sine that delivers this power into the load."""
    return math.sqrt(2 * load_ohm * 1e-3 * 10 ** (power_dbm / 10))


def _anchor(pin, drop, smooth):
    """Input power at 1 dB of drop, between the two levels that bracket it.

    The knee offset of a Rapp curve rises with the drive at a slope of exactly one, so the interpolation is done on
    the offsets of the trial smoothness, and is exact on a Rapp curve of that smoothness. A lower level that has not
    dropped, or by too little for its offset to be a finite number, has none, and then the drop itself is
    interpolated.
    """
    above = np.flatnonzero(drop >= 1.0)
    if above.size == 0:
        raise NoCompression(f"the gain drops at most {drop.max():.3g} dB up to {pin[-1]:.4g} dBm")
    upper = above[0]
    if upper == 0:
        raise NoCompression(f"the gain has dropped {drop[0]:.3g} dB at the lowest level, {pin[0]:.4g} dBm")
    lower = upper - 1
    with np.errstate(divide="ignore", invalid="ignore"):
        low, high = knee_db(drop[[lower, upper]], smooth)
    target = float(knee_db(1.0, smooth))
    if not (drop[lower] > 0 and np.isfinite(low) and np.isfinite(high)):
        low, high = drop[lower], drop[upper]
        target = 1.0
    share = (target - low) / (high - low)
    return float(pin[lower] + share * (pin[upper] - pin[lower]))


def fit(pin_dbm, pout_dbm, gain_db):
    """A Rapp curve through a compression record, placed on the record's own 1 dB point.

    gain_db is the small-signal gain, from a run below the record. For each trial smoothness the curve's Psat puts
    its 1 dB point on the record's, and the smoothness is the one whose drops come nearest the record's at every
    level (least squares). The levels may come in any order.
    """
    pin = _levels(pin_dbm, "input power")
    pout = _levels(pout_dbm, "output power")
    if pin.size != pout.size:
        raise BadRecord(f"{pin.size} input powers against {pout.size} output powers")
    if pin.size < 3:
        raise BadRecord(f"{pin.size} levels, fewer than 3")
    if not math.isfinite(gain_db):
        raise BadRecord(f"the small-signal gain {gain_db!r} is not finite")
    order = np.argsort(pin, kind="stable")
    pin, pout = pin[order], pout[order]
    if np.any(np.diff(pin) == 0):
        raise BadRecord("an input level is repeated")
    drop = gain_db - (pout - pin)
    linear = pin + gain_db

    def placed(smooth):
        ip1db = _anchor(pin, drop, smooth)
        return ip1db, ip1db + gain_db - float(knee_db(1.0, smooth))

    def error(smooth):
        _, psat = placed(smooth)
        value = float(np.sum((drop_db(linear, psat, smooth) - drop) ** 2))
        return value if math.isfinite(value) else math.inf

    # A coarse grid first, since the error need not have one minimum over the whole range
    grid = np.geomspace(*SMOOTH_RANGE, 60)
    best = int(np.argmin([error(smooth) for smooth in grid]))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
    found = minimize_scalar(error, bounds=(low, high), method="bounded", options={"xatol": 1e-4})
    smooth = float(found.x) if found.fun <= error(grid[best]) else float(grid[best])
    ip1db, psat = placed(smooth)
    residual = float(np.max(np.abs(drop_db(linear, psat, smooth) - drop)))
    if not all(math.isfinite(value) for value in (smooth, ip1db, psat, residual)):
        raise NoCompression("no Rapp curve fits the record with finite figures")
    return Rapp(gain_db=float(gain_db), psat_dbm=float(psat), smooth=smooth, ip1db_dbm=ip1db,
                op1db_dbm=ip1db + gain_db - 1.0, residual_db=residual)


def at_amplitude(amplitudes, values, amplitude):
    """A per-level quantity, real or complex, interpolated linearly at an output amplitude inside the levels."""
    amplitudes = _levels(amplitudes, "amplitude")
    values = np.asarray(values)
    if values.shape != amplitudes.shape or not np.all(np.isfinite(values)):
        raise BadRecord("the values are not one finite number for each amplitude")
    order = np.argsort(amplitudes, kind="stable")
    amplitudes, values = amplitudes[order], values[order]
    if np.any(np.diff(amplitudes) <= 0):
        raise BadRecord("two levels have the same output amplitude")
    if not amplitudes[0] <= amplitude <= amplitudes[-1]:
        raise OutOfRange(f"{amplitude:g} V is outside the levels' amplitudes ({amplitudes[0]:g} to "
                         f"{amplitudes[-1]:g} V)")
    if np.iscomplexobj(values):
        return complex(np.interp(amplitude, amplitudes, values.real), np.interp(amplitude, amplitudes, values.imag))
    return float(np.interp(amplitude, amplitudes, values))


def power_series(amplitudes, values):
    """Coefficients c0, c1, c2 of c0 + c1 a^2 + c2 a^4 through per-level values, least squares in a^2."""
    amplitudes = _levels(amplitudes, "amplitude")
    values = _levels(values, "value")
    if amplitudes.size != values.size:
        raise BadRecord(f"{amplitudes.size} amplitudes against {values.size} values")
    square = amplitudes ** 2
    if np.unique(square).size < 3:
        raise BadRecord("fewer than three distinct amplitudes for a series in a^2 and a^4")
    matrix = np.stack([np.ones_like(square), square, square ** 2], axis=1)
    coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    return tuple(float(value) for value in coefficients)
