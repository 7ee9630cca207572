from dataclasses import dataclass

import numpy as np

from .errors import BadRecord, NoCompression, OutOfRange


@dataclass(frozen=True)
class Compression:
    gain_db: float  # small-signal gain
    ip1db_dbm: float
    op1db_dbm: float
    psat_dbm: float  # highest output power seen
    pae_peak_pct: float  # nan without DC power
    levels: int


def compression(pin_dbm, pout_dbm, pdc_mw=None, margin_db=15.0, minimum_levels=3, unit="dBm"):
    """1 dB compression of a power sweep whose first level is the small-signal one.

    The compression point is interpolated linearly in input power between the two levels that bracket 1 dB of gain
    drop. It must lie between two levels above the small-signal one, and at least margin_db above that level. PAE
    takes the input power as given, which for a bench is the source's available power.
    """
    pin = _levels(pin_dbm, "input power")
    pout = _levels(pout_dbm, "output power")
    if pin.size != pout.size:
        raise BadRecord(f"{pin.size} input powers against {pout.size} output powers")
    if pin.size < minimum_levels:
        raise BadRecord(f"{pin.size} levels, fewer than {minimum_levels}")
    steps = np.diff(pin)
    if np.any(steps == 0):
        raise BadRecord("an input level is repeated")
    if np.any(steps < 0):
        raise BadRecord("input levels are not in rising order")

    # GAIN DROP
    gain = pout - pin
    drop = gain[0] - gain
    above = np.flatnonzero(drop >= 1.0)
    if above.size == 0:
        raise NoCompression(f"the gain drops at most {drop.max():.3g} dB up to an input of {pin[-1]:.4g} {unit}")
    crossing = above[0]
    if crossing == 1:
        raise NoCompression(f"the gain has dropped {drop[1]:.3g} dB at the first level above the small-signal one")
    share = (1.0 - drop[crossing - 1]) / (drop[crossing] - drop[crossing - 1])
    ip1db = pin[crossing - 1] + share * steps[crossing - 1]
    if ip1db - pin[0] < margin_db:
        raise NoCompression(f"the small-signal level is only {ip1db - pin[0]:.3g} dB below the 1 dB point, not {margin_db:g}")

    # EFFICIENCY
    pae = float("nan")
    if pdc_mw is not None:
        pdc = _levels(pdc_mw, "DC power")
        if pdc.size != pin.size:
            raise BadRecord(f"{pdc.size} DC powers against {pin.size} levels")
        if np.any(pdc <= 0):
            raise BadRecord("a DC power is not positive")
        pae = float(np.max(100.0 * (_mw(pout) - _mw(pin)) / pdc))

    return Compression(gain_db=float(gain[0]), ip1db_dbm=float(ip1db), op1db_dbm=float(ip1db + gain[0] - 1.0),
                       psat_dbm=float(np.max(pout)), pae_peak_pct=pae, levels=int(pin.size))


def at_drive(pin_dbm, values, drive_dbm):
    """A per-level quantity interpolated linearly at an input power inside the sweep."""
    pin = _levels(pin_dbm, "input power")
    values = _levels(values, "value")
    if pin.size != values.size:
        raise BadRecord(f"{pin.size} input powers against {values.size} values")
    if np.any(np.diff(pin) <= 0):
        raise BadRecord("input levels are not strictly rising")
    if not pin[0] <= drive_dbm <= pin[-1]:
        raise OutOfRange(f"{drive_dbm:g} dBm is outside the sweep ({pin[0]:g} to {pin[-1]:g} dBm)")
    return float(np.interp(drive_dbm, pin, values))


def _levels(values, what):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise BadRecord(f"the {what} values are not numbers") from None
    if array.ndim != 1:
        raise BadRecord(f"the {what} values are not one list")
    if not np.all(np.isfinite(array)):
        raise BadRecord(f"a {what} value is not finite")
    return array


def _mw(dbm):
    return 10.0 ** (dbm / 10.0)
