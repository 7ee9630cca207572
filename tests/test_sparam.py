import numpy as np
import pytest
import skrf

from copperband import BadRecord, OutOfRange
from copperband.sparam import band, mu_active, s21_at, shift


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


def test_spot_reads_the_named_point_only():
    found = network(FREQUENCIES, [30, 17, 18, 19, 20, 5], [-10] * 6)
    assert s21_at(found, 60e9) == pytest.approx(18)
    assert s21_at(found, 66e9) == pytest.approx(20)
    with pytest.raises(OutOfRange):
        s21_at(found, 61e9)


def test_mu_active_skips_points_where_s21_is_low():
    frequency = skrf.Frequency.from_f(np.array([1, 30, 60]) * 1e9, unit="hz")
    s = np.zeros((3, 2, 2), dtype=complex)
    s[:, 0, 0] = [0.99, 0.3, 0.2]
    s[:, 1, 1] = [0.99, 0.3, 0.2]
    s[:, 1, 0] = [1e-7, 3.0, 8.0]
    s[:, 0, 1] = [1e-7, 0.01, 0.05]
    found = skrf.Network(frequency=frequency, s=s, z0=50)
    mu, hz = mu_active(found)
    assert hz == pytest.approx(60e9)
    # mu at 60 GHz by hand: (1 - 0.04) / (|0.2 - (0.04 - 0.4) * 0.2| + 0.4) = 0.96 / 0.672
    assert mu == pytest.approx(0.96 / 0.672, rel=1e-6)
    s[:, 1, 0] = 1e-7
    with pytest.raises(OutOfRange):
        mu_active(skrf.Network(frequency=frequency, s=s, z0=50))


def test_shift_is_the_largest_change_either_way():
    base = network(FREQUENCIES, [0, 17, 18, 19, 20, 0], [-10] * 6)
    up = network(FREQUENCIES, [9, 17.2, 18, 19.4, 20, 9], [-10] * 6)
    down = network(FREQUENCIES, [9, 16.6, 18, 19, 20.1, 9], [-10] * 6)
    assert shift(base, up) == pytest.approx(0.4)
    assert shift(base, down) == pytest.approx(0.4)
    assert shift(up, base) == pytest.approx(0.4)
    with pytest.raises(BadRecord):
        shift(base, network([50, 57, 60, 63, 66], [18] * 5, [-10] * 5))
