import math

import numpy as np
import pytest

from copperband import BadRecord, MeasurementError, NoCompression, OutOfRange
from copperband import rapp

GAIN_DB = 12.0
PSAT_DBM = 10.0
OFFSETS_DB = (-4.5, -3.0, -1.5, 0.0, 1.5, 3.0)  # drives around the input P1dB
UNEQUAL_DB = (-3.7, -1.2, 0.4, 2.9, 3.6)
DBM_WITHIN = 1e-3  # the search stops at 1e-4 in p, which moves Psat by at most 3e-4 dB at p = 0.7
SMOOTH_WITHIN = 1e-3  # relative, against 1.6e-5 seen at p = 0.7 to 5


def ip1db(psat_dbm=PSAT_DBM, smooth=2.0, gain_db=GAIN_DB):
    return psat_dbm + float(rapp.knee_db(1.0, smooth)) - gain_db


def record(offsets=OFFSETS_DB, psat_dbm=PSAT_DBM, smooth=2.0, gain_db=GAIN_DB):
    pin = ip1db(psat_dbm, smooth, gain_db) + np.array(offsets)
    return pin, rapp.output_dbm(pin, gain_db, psat_dbm, smooth)


# KNOWN CURVE

@pytest.mark.parametrize("psat", [PSAT_DBM, 4.5])
@pytest.mark.parametrize("smooth", [0.7, 1.0, 2.0, 5.0])
@pytest.mark.parametrize("offsets", [OFFSETS_DB, UNEQUAL_DB, (-2.0, 0.5, 2.5, 4.0)])
def test_fit_recovers_the_curve(psat, smooth, offsets):
    pin, pout = record(offsets, psat, smooth)
    found = rapp.fit(pin, pout, GAIN_DB)
    assert found.smooth == pytest.approx(smooth, rel=SMOOTH_WITHIN)
    assert found.psat_dbm == pytest.approx(psat, abs=DBM_WITHIN)
    assert found.ip1db_dbm == pytest.approx(ip1db(psat, smooth), abs=DBM_WITHIN)
    assert found.op1db_dbm == pytest.approx(ip1db(psat, smooth) + GAIN_DB - 1.0, abs=DBM_WITHIN)
    assert found.gain_db == GAIN_DB
    assert 0 <= found.residual_db < 1e-4


def test_fit_psat_and_op1db_in_absolute_terms():
    pin, pout = record()
    found = rapp.fit(pin, pout, GAIN_DB)
    assert found.psat_dbm == pytest.approx(10.0, abs=DBM_WITHIN)
    assert rapp.amplitude_v(found.psat_dbm) == pytest.approx(1.0, rel=2e-4)
    assert found.op1db_dbm == pytest.approx(found.ip1db_dbm + GAIN_DB - 1.0, abs=1e-12)
    assert found.op1db_dbm == pytest.approx(7.8354, abs=DBM_WITHIN)  # 10 + 5 log10(10^0.2 - 1) - 1
    curve = rapp.output_dbm(found.ip1db_dbm, GAIN_DB, found.psat_dbm, found.smooth)
    assert float(curve) == pytest.approx(found.op1db_dbm, abs=1e-9)


def test_fit_tells_smoothness_apart():
    soft = rapp.fit(*record(smooth=1.0), GAIN_DB)
    hard = rapp.fit(*record(smooth=2.0), GAIN_DB)
    assert hard.smooth / soft.smooth == pytest.approx(2.0, rel=SMOOTH_WITHIN)
    assert hard.psat_dbm - soft.psat_dbm == pytest.approx(0.0, abs=2 * DBM_WITHIN)


def test_fit_in_any_order():
    pin, pout = record(UNEQUAL_DB)
    rising = rapp.fit(pin, pout, GAIN_DB)
    assert rapp.fit(pin[::-1], pout[::-1], GAIN_DB) == rising
    order = np.random.default_rng(7).permutation(pin.size)
    assert not np.array_equal(order, np.arange(pin.size))
    assert rapp.fit(pin[order], pout[order], GAIN_DB) == rising


# FAILING RECORDS

def test_drop_never_reaches_1_db():
    with pytest.raises(NoCompression):
        rapp.fit(*record((-12.0, -9.0, -6.0, -3.0)), GAIN_DB)


def test_past_1_db_at_the_lowest_level():
    with pytest.raises(NoCompression):
        rapp.fit(*record((0.5, 2.0, 4.0, 6.0)), GAIN_DB)


def test_bad_records():
    pin, pout = record()
    with pytest.raises(BadRecord):
        rapp.fit([*pin, pin[2]], [*pout, pout[2]], GAIN_DB)
    with pytest.raises(BadRecord):
        rapp.fit(pin, pout[:-1], GAIN_DB)
    with pytest.raises(BadRecord):
        rapp.fit(pin[2:4], pout[2:4], GAIN_DB)
    broken = pout.copy()
    broken[1] = np.nan
    with pytest.raises(BadRecord):
        rapp.fit(pin, broken, GAIN_DB)
    with pytest.raises(BadRecord):
        rapp.fit(broken, pout, GAIN_DB)
    for gain in (math.nan, math.inf):
        with pytest.raises(BadRecord):
            rapp.fit(pin, pout, gain)


def test_drop_of_one_rounding_step_below_the_crossing():
    pin = np.array([-10.0, -5.0, 0.0])
    pout = pin + GAIN_DB - np.array([0.0, 2.0 ** -49, 1.5])
    assert GAIN_DB - (pout[1] - pin[1]) > 0
    try:
        found = rapp.fit(pin, pout, GAIN_DB)
    except MeasurementError:
        return
    assert all(math.isfinite(value) for value in (found.smooth, found.psat_dbm, found.ip1db_dbm, found.op1db_dbm))


# CURVE HELPERS

@pytest.mark.parametrize("smooth", [0.7, 2.0, 5.0])
def test_drop_and_knee_round_trip(smooth):
    drops = np.array([0.05, 0.5, 1.0, 2.5])
    knees = rapp.knee_db(drops, smooth)
    assert rapp.drop_db(PSAT_DBM + knees, PSAT_DBM, smooth) == pytest.approx(drops, rel=1e-12)
    linear = np.array([-8.0, 0.0, 3.0])
    assert rapp.knee_db(rapp.drop_db(linear, 0.0, smooth), smooth) == pytest.approx(linear, abs=1e-9)
    assert float(rapp.drop_db(PSAT_DBM, PSAT_DBM, smooth)) == pytest.approx(10 / smooth * math.log10(2))


def test_amplitude():
    assert rapp.amplitude_v(10.0) == pytest.approx(1.0, rel=1e-12)
    assert rapp.amplitude_v(0.0) == pytest.approx(math.sqrt(0.1), rel=1e-12)
    assert rapp.amplitude_v(10.0, load_ohm=12.5) == pytest.approx(0.5, rel=1e-12)


def test_at_amplitude():
    amplitudes = [0.2, 0.5, 0.9]
    values = [1.0 + 2.0j, 2.0 - 1.0j, 3.0 + 0.5j]
    assert rapp.at_amplitude(amplitudes, values, 0.35) == pytest.approx(1.5 + 0.5j, abs=1e-12)
    assert rapp.at_amplitude(amplitudes, values, 0.9) == pytest.approx(3.0 + 0.5j, abs=1e-12)
    assert rapp.at_amplitude(amplitudes[::-1], values[::-1], 0.7) == rapp.at_amplitude(amplitudes, values, 0.7)
    assert rapp.at_amplitude(amplitudes, [1.0, 4.0, 2.0], 0.7) == pytest.approx(3.0, abs=1e-12)
    assert isinstance(rapp.at_amplitude(amplitudes, [1.0, 4.0, 2.0], 0.7), float)
    for outside in (0.1, 0.95):
        with pytest.raises(OutOfRange):
            rapp.at_amplitude(amplitudes, values, outside)


def test_at_amplitude_of_bad_values():
    with pytest.raises(BadRecord):
        rapp.at_amplitude([0.2, 0.5, 0.9], [1.0, 2.0], 0.3)
    with pytest.raises(BadRecord):
        rapp.at_amplitude([0.2, 0.5, 0.9], [1.0, complex(np.nan, 1.0), 2.0], 0.3)
    with pytest.raises(BadRecord):
        rapp.at_amplitude([0.2, 0.5, 0.5], [1.0, 2.0, 3.0], 0.3)


def test_power_series():
    amplitudes = np.array([0.0, 0.3, 0.55, 0.8, 1.1])
    values = 0.021 + 0.034 * amplitudes ** 2 - 0.012 * amplitudes ** 4
    assert rapp.power_series(amplitudes, values) == pytest.approx((0.021, 0.034, -0.012), abs=1e-12)
    assert rapp.power_series(amplitudes[2:], values[2:]) == pytest.approx((0.021, 0.034, -0.012), abs=1e-12)
    with pytest.raises(BadRecord):
        rapp.power_series([0.3, 0.3, 0.6, 0.6], [1.0, 1.0, 2.0, 2.0])
    with pytest.raises(BadRecord):
        rapp.power_series([0.3, 0.6], [1.0, 2.0])
    with pytest.raises(BadRecord):
        rapp.power_series([0.3, 0.6, 0.9], [1.0, 2.0])
