import numpy as np
import pytest
import skrf

from copperband import OutOfRange
from copperband.sparam import band


def network(frequencies_ghz, s21_db, s11_db):
    frequency = skrf.Frequency.from_f(np.asarray(frequencies_ghz) * 1e9, unit="hz")
    s = np.zeros((len(frequencies_ghz), 2, 2), dtype=complex)
    s[:, 1, 0] = 10 ** (np.asarray(s21_db) / 20)
    s[:, 0, 0] = 10 ** (np.asarray(s11_db) / 20)
    s[:, 0, 1] = 1e-3
    s[:, 1, 1] = 0.3
    return skrf.Network(frequency=frequency, s=s, z0=50)


FREQUENCIES = [50, 57, 60, 63, 66, 70]


def test_band_ignores_points_outside_57_to_66_ghz():
    found = band(network(FREQUENCIES, [30, 17, 18, 19, 20, 5], [-1, -12, -15, -11, -14, 0]))
    assert found.s21_min_db == pytest.approx(17)
    assert found.s21_max_db == pytest.approx(20)
    assert found.s11_max_db == pytest.approx(-11)


def test_band_worst_in_both_orders():
    rising = band(network(FREQUENCIES, [0, 16, 17, 18, 19, 0], [0, -20, -15, -10, -8, 0]))
    falling = band(network(FREQUENCIES, [0, 19, 18, 17, 16, 0], [0, -8, -10, -15, -20, 0]))
    assert (rising.s21_min_db, rising.s21_max_db, rising.s11_max_db) == pytest.approx((16, 19, -8))
    assert (falling.s21_min_db, falling.s21_max_db, falling.s11_max_db) == pytest.approx((16, 19, -8))


def test_band_not_covered_raises():
    with pytest.raises(OutOfRange):
        band(network([50, 55, 60, 64], [18] * 4, [-10] * 4))
