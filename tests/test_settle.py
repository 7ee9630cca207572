import numpy as np
import pytest

from copperband import BadRecord, NotSettled
from copperband.settle import settle

TONE = 60e9
STEP = 1 / TONE / 32  # lands on every crest, so a window's peak is exact
PER_WINDOW = 1920  # samples in 1 ns


def stepped(amplitudes, peaks):
    """Each 1 ns window holds its own output amplitude and collector peak."""
    count = len(amplitudes) * PER_WINDOW + 1
    time = np.arange(count) * STEP
    index = np.minimum(np.arange(count) // PER_WINDOW, len(amplitudes) - 1)
    # Windows start a quarter period after a crest, so no window borrows its neighbour's peak
    crest = np.sin(2 * np.pi * TONE * time)
    output = np.asarray(amplitudes)[index] * crest
    collector = np.asarray(peaks)[index] - 0.25 * (1 - crest)
    return time, output, collector


def ringing(stop, decay, start_ns=0.0):
    """Output and collector that ring on the rail's tank, with the collector a quarter turn behind."""
    time = np.arange(int(round(stop / STEP)) + 1) * STEP
    angle = 2 * np.pi * time / 2.7e-9
    envelope = np.exp(-(time - start_ns * 1e-9) / decay)
    crest = np.cos(2 * np.pi * TONE * time)
    output = 0.4 * (1 + 0.3 * envelope * np.sin(angle)) * crest
    collector = 1.45 + 0.1 * envelope * np.cos(angle) - 0.25 * (1 - crest)
    return time, output, collector


# SETTLING

def test_settles_where_both_agree():
    amplitudes = [0.2, 0.3, 0.35, 0.37, 0.371, 0.3711, 0.3711]
    peaks = [1.30, 1.40, 1.45, 1.46, 1.461, 1.461, 1.461]
    found = settle(*stepped(amplitudes, peaks), TONE)
    assert (found.start, found.stop) == pytest.approx((4e-9, 5e-9))
    assert found.amplitude == pytest.approx(0.371, rel=5e-3)
    assert found.collector_peak == pytest.approx(1.461, abs=1e-6)


def test_amplitude_first_then_collector():
    amplitudes = [0.2, 0.3, 0.37, 0.37, 0.37, 0.37, 0.37, 0.37]
    peaks = [1.30, 1.40, 1.42, 1.44, 1.45, 1.46, 1.462, 1.462]
    found = settle(*stepped(amplitudes, peaks), TONE)
    assert found.start == pytest.approx(6e-9)


def test_collector_first_then_amplitude():
    amplitudes = [0.2, 0.3, 0.32, 0.34, 0.355, 0.365, 0.366, 0.366]
    peaks = [1.30, 1.46, 1.46, 1.46, 1.46, 1.46, 1.46, 1.46]
    found = settle(*stepped(amplitudes, peaks), TONE)
    assert found.start == pytest.approx(6e-9)


def test_tolerances_are_those_given():
    amplitudes = [0.3, 0.37, 0.37 * 10 ** (0.07 / 20), 0.37 * 10 ** (0.07 / 20)]
    peaks = [1.4, 1.46, 1.46, 1.46]
    assert settle(*stepped(amplitudes, peaks), TONE).start == pytest.approx(3e-9)
    assert settle(*stepped(amplitudes, peaks), TONE, tolerance_db=0.1).start == pytest.approx(2e-9)
    peaks = [1.4, 1.46, 1.468, 1.468]
    amplitudes = [0.3, 0.37, 0.37, 0.37]
    assert settle(*stepped(amplitudes, peaks), TONE).start == pytest.approx(3e-9)
    assert settle(*stepped(amplitudes, peaks), TONE, tolerance_v=10e-3).start == pytest.approx(2e-9)


def test_ringing_that_has_died_out():
    found = settle(*ringing(30e-9, 1.5e-9), TONE)
    assert found.stop <= 15e-9


# NOT SETTLED

def test_ringing_not_settled_by_30_ns():
    with pytest.raises(NotSettled):
        settle(*ringing(40e-9, 25e-9), TONE)


def test_settles_only_after_the_limit():
    amplitudes = [0.3 * 10 ** (0.1 * min(index, 32) / 20) for index in range(38)]
    peaks = [1.46] * 38
    record = stepped(amplitudes, peaks)
    with pytest.raises(NotSettled):
        settle(*record, TONE)
    assert settle(*record, TONE, limit=40e-9).start == pytest.approx(33e-9)


def test_record_shorter_than_two_windows():
    time, output, collector = stepped([0.37], [1.46])
    with pytest.raises(NotSettled):
        settle(time, output, collector, TONE)


# BAD RECORDS

def test_nan_in_the_record():
    time, output, collector = stepped([0.37] * 4, [1.46] * 4)
    collector[3000] = np.nan
    with pytest.raises(BadRecord):
        settle(time, output, collector, TONE)


def test_time_running_backwards():
    time, output, collector = stepped([0.37] * 4, [1.46] * 4)
    time[3000] = time[2990]
    with pytest.raises(BadRecord):
        settle(time, output, collector, TONE)
