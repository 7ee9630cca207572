import numpy as np
import pytest

from copperband import BadRecord, NoCompression, OutOfRange
from copperband.compression import at_drive, compression

GAIN_DB = 18.0
PSAT_DBM = 6.0
SHARPNESS = 2  # Rapp p
BENCH_LEVELS = [-35.0, -19.0, -16.0, -14.0, -12.0, -9.0, -6.0]


def rapp(pin_dbm, gain_db=GAIN_DB, psat_dbm=PSAT_DBM, p=SHARPNESS):
    """Rapp AM-AM curve in power: Pout = G Pin / (1 + (G Pin / Psat)^p)^(1/p)."""
    linear = 10 ** ((np.asarray(pin_dbm) + gain_db) / 10)
    saturation = 10 ** (psat_dbm / 10)
    return 10 * np.log10(linear / (1 + (linear / saturation) ** p) ** (1 / p))


def rapp_op1db(gain_db=GAIN_DB, psat_dbm=PSAT_DBM, p=SHARPNESS):
    ratio = (10 ** (0.1 * p) - 1) ** (1 / p)  # G Pin / Psat where the gain has dropped 1 dB
    return psat_dbm + 10 * np.log10(ratio) - 1


# KNOWN CURVE

def test_rapp_fine_sweep():
    levels = np.concatenate([[-40.0], np.arange(-16.0, -10.0, 0.25)])
    found = compression(levels, rapp(levels))
    assert found.op1db_dbm == pytest.approx(rapp_op1db(), abs=0.02)
    assert found.ip1db_dbm == pytest.approx(rapp_op1db() - GAIN_DB + 1, abs=0.02)
    assert found.gain_db == pytest.approx(GAIN_DB, abs=0.001)
    assert found.psat_dbm == pytest.approx(float(rapp(levels[-1])), abs=1e-9)


def test_rapp_bench_levels():
    # Linear interpolation across 2 dB steps puts the point low, by 0.14 dB on this curve.
    found = compression(BENCH_LEVELS, rapp(BENCH_LEVELS))
    assert rapp_op1db() == pytest.approx(3.835, abs=0.001)
    assert -0.2 < found.op1db_dbm - rapp_op1db() < 0.0


def test_rapp_gain_and_saturation_both_matter():
    base = compression(BENCH_LEVELS, rapp(BENCH_LEVELS))
    stronger = compression(BENCH_LEVELS, rapp(BENCH_LEVELS, psat_dbm=PSAT_DBM + 3))
    assert stronger.op1db_dbm - base.op1db_dbm == pytest.approx(3.0, abs=0.2)
    higher_gain = compression(BENCH_LEVELS, rapp(BENCH_LEVELS, gain_db=GAIN_DB + 3))
    assert higher_gain.gain_db - base.gain_db == pytest.approx(3.0, abs=0.01)
    assert higher_gain.ip1db_dbm - base.ip1db_dbm == pytest.approx(-3.0, abs=0.2)


def test_expansion_before_compression():
    levels = [-35.0, -20.0, -18.0, -16.0, -14.0]
    output = np.array(levels) + 18 + np.array([0.0, 0.3, 0.2, -0.5, -1.5])
    found = compression(levels, output)
    assert found.ip1db_dbm == pytest.approx(-15.0, abs=1e-9)
    assert found.op1db_dbm == pytest.approx(-15.0 + 17.0, abs=1e-9)


# HIGHEST AND PEAK, BOTH ORDERS

def test_psat_inside_the_sweep():
    levels = [-35.0, -16.0, -14.0, -12.0, -10.0]
    output = [-17.0, 1.8, 3.2, 4.0, 3.5]
    assert compression(levels, output).psat_dbm == 4.0


def test_psat_at_the_last_level():
    levels = [-35.0, -16.0, -14.0, -12.0, -10.0]
    output = [-17.0, 1.8, 3.2, 3.5, 4.0]
    assert compression(levels, output).psat_dbm == 4.0


def test_pae_peak_inside_and_at_the_end():
    levels = [-35.0, -16.0, -14.0, -12.0, -10.0]
    output = [-17.0, 1.8, 3.2, 3.5, 4.0]
    inside = compression(levels, output, [80.0, 80.0, 40.0, 80.0, 80.0])
    assert inside.pae_peak_pct == pytest.approx(100 * (10 ** 0.32 - 10 ** -1.4) / 40.0, rel=1e-9)
    last = compression(levels, output, [80.0, 80.0, 80.0, 80.0, 40.0])
    assert last.pae_peak_pct == pytest.approx(100 * (10 ** 0.4 - 10 ** -1.0) / 40.0, rel=1e-9)


def test_pae_takes_added_power():
    levels = [-35.0, -16.0, -14.0, -12.0, -10.0]
    output = [-17.0, 1.8, 3.2, 3.5, 4.0]
    found = compression(levels, output, [100.0] * 5)
    assert found.pae_peak_pct == pytest.approx(100 * (10 ** 0.4 - 10 ** -1.0) / 100.0, rel=1e-9)


def test_first_crossing_is_taken():
    levels = [-35.0, -16.0, -14.0, -12.0, -10.0, -8.0]
    output = np.array(levels) + 18 - np.array([0.0, 0.5, 1.5, 0.5, 1.5, 3.0])
    assert compression(levels, output).ip1db_dbm == pytest.approx(-15.0, abs=1e-9)


# FAILING SWEEPS

def test_truncated_sweep_never_compresses():
    levels = [-35.0, -24.0, -22.0, -20.0, -18.0, -16.0]
    with pytest.raises(NoCompression):
        compression(levels, rapp(levels))


def test_sweep_that_starts_past_compression():
    levels = [-35.0, -10.0, -8.0, -6.0]
    with pytest.raises(NoCompression):
        compression(levels, rapp(levels))


def test_small_signal_level_too_close():
    levels = [-25.0, -16.0, -14.0, -12.0, -10.0]
    with pytest.raises(NoCompression):
        compression(levels, rapp(levels))


@pytest.mark.parametrize("levels", [
    [-35.0, -14.0, -16.0, -12.0],
    [-35.0, -16.0, -14.0, -14.0, -12.0],
    [-16.0, -35.0, -14.0, -12.0],
])
def test_unsorted_or_repeated_levels(levels):
    with pytest.raises(BadRecord):
        compression(levels, rapp(levels))


def test_non_finite_values():
    levels = np.array(BENCH_LEVELS)
    output = rapp(levels)
    output[3] = np.nan
    with pytest.raises(BadRecord):
        compression(levels, output)
    levels[2] = np.inf
    with pytest.raises(BadRecord):
        compression(levels, rapp(BENCH_LEVELS))


def test_too_few_levels():
    with pytest.raises(BadRecord):
        compression([-35.0, -10.0], [-17.0, 6.0])


def test_unequal_lengths_and_garbage():
    with pytest.raises(BadRecord):
        compression(BENCH_LEVELS, rapp(BENCH_LEVELS)[:-1])
    with pytest.raises(BadRecord):
        compression(["-35", "x", "-14"], [-17.0, 1.0, 2.0])
    with pytest.raises(BadRecord):
        compression(BENCH_LEVELS, rapp(BENCH_LEVELS), [90.0] * 6)
    with pytest.raises(BadRecord):
        compression(BENCH_LEVELS, rapp(BENCH_LEVELS), [90.0, 90.0, 0.0, 90.0, 90.0, 90.0, 90.0])


# INTERPOLATION AT A DRIVE

def test_at_drive():
    assert at_drive([-35.0, -14.0, -12.0], [1.2, 1.4, 1.6], -13.5) == pytest.approx(1.45)
    assert at_drive([-35.0, -14.0, -12.0], [1.6, 1.4, 1.2], -13.5) == pytest.approx(1.35)
    with pytest.raises(OutOfRange):
        at_drive([-35.0, -14.0, -12.0], [1.2, 1.4, 1.6], -11.0)
    with pytest.raises(BadRecord):
        at_drive([-35.0, -12.0, -14.0], [1.2, 1.4, 1.6], -13.0)
