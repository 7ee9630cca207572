from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf

from .errors import BadRecord, OutOfRange


@dataclass(frozen=True)
class Stability:
    mu_min: float  # load side, from S11
    mu_min_hz: float
    mu_prime_min: float  # source side, from S22
    mu_prime_min_hz: float


def network(source):
    """A 2-port network with finite S-parameters, from a Network or a Touchstone file."""
    if isinstance(source, skrf.Network):
        found = source
    else:
        path = Path(source)
        if not path.is_file():
            raise BadRecord(f"{path}: no such file")
        if path.suffix.lower() == ".s2p":
            _check_rows(path)
        try:
            found = skrf.Network(str(path))
        except Exception as error:  # the Touchstone reader raises many kinds
            raise BadRecord(f"{path}: not a readable Touchstone file ({error})") from None

    if found.s.ndim != 3 or found.s.shape[1:] != (2, 2):
        raise BadRecord(f"{found.name}: a {found.s.shape[-1]}-port network, not a 2-port")
    if found.f.size < 2 or not np.all(np.isfinite(found.f)) or np.any(np.diff(found.f) <= 0):
        raise BadRecord(f"{found.name}: frequencies are not finite and rising")
    if not np.all(np.isfinite(found.s)):
        raise BadRecord(f"{found.name}: an S-parameter is not finite")
    return found


def _check_rows(path):
    """A 2-port Touchstone row holds its frequency and 8 numbers on one line. The reader can join a short row with
    the next one, so a short row is refused here."""
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BadRecord(f"{path}: can't be read ({error})") from None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("!")[0].split()
        if words and not words[0].startswith(("#", "[")) and len(words) != 9:
            raise BadRecord(f"{path}, line {number}: {len(words)} values, not 9")


def edwards_sinsky(source):
    """mu and mu' at each frequency of the network."""
    s = network(source).s
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    coupling = np.abs(s12 * s21)
    mu = (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + coupling)
    mu_prime = (1 - np.abs(s22) ** 2) / (np.abs(s11 - delta * np.conj(s22)) + coupling)
    if not (np.all(np.isfinite(mu)) and np.all(np.isfinite(mu_prime))):
        raise BadRecord("mu is not finite at some frequency")
    return mu, mu_prime


def stability(source, start_hz=1e9, stop_hz=120e9):
    """The lowest mu and mu' from start_hz to stop_hz, each with its frequency."""
    found = network(source)
    if not start_hz < stop_hz:
        raise OutOfRange(f"the range {start_hz:g} to {stop_hz:g} Hz is empty")
    slack = 1e-9 * stop_hz
    if found.f[0] > start_hz + slack or found.f[-1] < stop_hz - slack:
        raise OutOfRange(f"the data covers {found.f[0]:g} to {found.f[-1]:g} Hz, not {start_hz:g} to {stop_hz:g} Hz")

    inside = (found.f >= start_hz - slack) & (found.f <= stop_hz + slack)
    frequencies = found.f[inside]
    mu, mu_prime = (values[inside] for values in edwards_sinsky(found))
    low, low_prime = np.argmin(mu), np.argmin(mu_prime)
    return Stability(float(mu[low]), float(frequencies[low]), float(mu_prime[low_prime]), float(frequencies[low_prime]))
