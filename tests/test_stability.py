from pathlib import Path

import numpy as np
import pytest
import skrf

from copperband import BadRecord, OutOfRange
from copperband.stability import edwards_sinsky, stability

CASES = Path(__file__).resolve().parent / "cases"


def network(s, frequencies):
    return skrf.Network(frequency=skrf.Frequency.from_f(frequencies, unit="Hz"), s=s, z0=50)


def unilateral(s11, s22, frequencies):
    s = np.zeros((len(frequencies), 2, 2), complex)
    s[:, 0, 0], s[:, 1, 1], s[:, 1, 0] = s11, s22, 3.0
    return network(s, frequencies)


def by_geometry(s):
    """mu as 1 / the largest output reflection over every passive source, and mu' the same at the input."""
    edge = np.exp(1j * np.linspace(0, 2 * np.pi, 20001))
    s11, s12, s21, s22 = s[0, 0], s[0, 1], s[1, 0], s[1, 1]
    output = s22 + s12 * s21 * edge / (1 - s11 * edge)
    input_ = s11 + s12 * s21 * edge / (1 - s22 * edge)
    return 1 / np.max(np.abs(output)), 1 / np.max(np.abs(input_))


# KNOWN ANSWERS

def test_unilateral_known_answer():
    frequencies = np.array([1e9, 60e9, 120e9])
    mu, mu_prime = edwards_sinsky(unilateral(0.8, 0.25, frequencies))
    assert mu == pytest.approx([4.0] * 3)
    assert mu_prime == pytest.approx([1.25] * 3)


def test_matches_the_geometric_definition():
    found = skrf.Network(str(CASES / "asymmetric.s2p"))
    mu, mu_prime = edwards_sinsky(found)
    for index in (0, 59, 119):
        expected, expected_prime = by_geometry(found.s[index])
        assert mu[index] == pytest.approx(expected, rel=1e-4)
        assert mu_prime[index] == pytest.approx(expected_prime, rel=1e-4)


# PORTS SWAPPED

def test_ports_swapped_exchange_mu_and_mu_prime():
    forward = skrf.Network(str(CASES / "asymmetric.s2p"))
    mu, mu_prime = edwards_sinsky(forward)
    swapped_mu, swapped_mu_prime = edwards_sinsky(forward.flipped())
    assert np.min(np.abs(mu - mu_prime)) > 0.1
    assert swapped_mu == pytest.approx(mu_prime, rel=1e-12)
    assert swapped_mu_prime == pytest.approx(mu, rel=1e-12)


def test_ports_swapped_unilateral():
    frequencies = np.array([1e9, 120e9])
    mu, mu_prime = edwards_sinsky(unilateral(0.25, 0.8, frequencies))
    assert mu == pytest.approx([1.25] * 2)
    assert mu_prime == pytest.approx([4.0] * 2)


def test_file_and_network_agree():
    from_file = stability(CASES / "asymmetric.s2p")
    from_network = stability(skrf.Network(str(CASES / "asymmetric.s2p")))
    assert from_file == from_network
    assert from_file.mu_min > from_file.mu_prime_min


# LOWEST OVER THE RANGE, BOTH ORDERS

def test_lowest_at_the_low_end():
    frequencies = np.linspace(1e9, 120e9, 120)
    found = stability(unilateral(0.5, np.linspace(0.9, 0.3, 120), frequencies))
    assert found.mu_min == pytest.approx(1 / 0.9)
    assert found.mu_min_hz == pytest.approx(1e9)


def test_lowest_at_the_high_end():
    frequencies = np.linspace(1e9, 120e9, 120)
    found = stability(unilateral(np.linspace(0.3, 0.9, 120), 0.5, frequencies))
    assert found.mu_prime_min == pytest.approx(1 / 0.9)
    assert found.mu_prime_min_hz == pytest.approx(120e9)
    assert found.mu_min == pytest.approx(2.0)


def test_lowest_inside_a_narrower_range():
    frequencies = np.linspace(1e9, 120e9, 120)
    found = stability(unilateral(0.5, np.linspace(0.9, 0.3, 120), frequencies), 10e9, 100e9)
    assert found.mu_min_hz == pytest.approx(10e9)
    assert found.mu_min == pytest.approx(1 / (0.9 - 9 * 0.6 / 119))


# FAILURES

def test_range_not_covered():
    frequencies = np.linspace(1e9, 110e9, 110)
    with pytest.raises(OutOfRange):
        stability(unilateral(0.5, 0.5, frequencies))
    with pytest.raises(OutOfRange):
        stability(unilateral(0.5, 0.5, np.linspace(2e9, 120e9, 119)))
    with pytest.raises(OutOfRange):
        stability(CASES / "asymmetric.s2p", 60e9, 57e9)


def test_missing_file():
    with pytest.raises(BadRecord):
        stability(CASES / "absent.s2p")


def test_garbled_file():
    with pytest.raises(BadRecord):
        stability(CASES / "garbled.s2p")


def test_not_a_two_port():
    with pytest.raises(BadRecord):
        stability(CASES / "one_port.s1p")


def test_non_finite_values():
    frequencies = np.linspace(1e9, 120e9, 5)
    broken = unilateral(0.5, 0.5, frequencies)
    broken.s[2, 0, 0] = np.nan
    with pytest.raises(BadRecord):
        stability(broken)
