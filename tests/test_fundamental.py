from pathlib import Path

import numpy as np
import pytest

from copperband import BadRecord, OutOfRange
from copperband.fundamental import fundamental
from copperband.wrdata import read_wrdata

CASES = Path(__file__).resolve().parent / "cases"
TONE = 60e9
PERIOD = 1 / TONE


def uneven_time(stop, count, seed=3):
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, count)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time * stop / time[-1]


def signal(time, amplitude=0.3, phase=0.7, offset=1.1):
    angle = 2 * np.pi * TONE * time
    return offset + amplitude * np.cos(angle + phase) + 0.1 * np.cos(2 * angle - 0.4) + 0.05 * np.sin(3 * angle)


# KNOWN TONE

def test_amplitude_phase_and_mean_on_an_uneven_grid():
    time = uneven_time(1e-9, 12000)
    tone = fundamental(time, signal(time), TONE, 0.2e-9, 0.9e-9)
    assert tone.amplitude == pytest.approx(0.3, rel=2e-3)
    assert tone.phase == pytest.approx(0.7, abs=2e-3)
    assert tone.mean == pytest.approx(1.1, abs=1e-3)


def test_phase_sign():
    time = uneven_time(1e-9, 12000)
    assert fundamental(time, signal(time, phase=-0.7), TONE, 0.0, 1e-9).phase == pytest.approx(-0.7, abs=2e-3)


def test_amplitude_is_peak():
    time = uneven_time(1e-9, 12000)
    doubled = fundamental(time, signal(time, amplitude=0.6), TONE, 0.0, 1e-9).amplitude
    single = fundamental(time, signal(time, amplitude=0.3), TONE, 0.0, 1e-9).amplitude
    assert doubled / single == pytest.approx(2.0, rel=2e-3)
    assert single == pytest.approx(0.3, rel=2e-3)


def test_window_of_whole_periods():
    time = uneven_time(1e-9, 12000)
    tone = fundamental(time, signal(time), TONE, 0.1e-9, 0.1e-9 + 2.5 * PERIOD)
    assert tone.stop - tone.start == pytest.approx(2 * PERIOD)
    assert tone.amplitude == pytest.approx(0.3, rel=2e-3)


def test_record_from_a_file():
    record = read_wrdata(CASES / "record.txt")
    tone = fundamental(record["time"], record["v(rfout)"], TONE, 0.0, 3 * PERIOD)
    assert tone.amplitude == pytest.approx(0.35, rel=5e-3)
    assert tone.phase == pytest.approx(0.6, abs=5e-3)
    assert tone.mean == pytest.approx(1.2, abs=2e-3)


# FAILURES

def test_window_shorter_than_a_period():
    time = uneven_time(1e-9, 2000)
    with pytest.raises(OutOfRange):
        fundamental(time, signal(time), TONE, 0.1e-9, 0.1e-9 + 0.9 * PERIOD)


def test_record_does_not_cover_the_window():
    time = uneven_time(1e-9, 2000)
    with pytest.raises(OutOfRange):
        fundamental(time, signal(time), TONE, 0.5e-9, 1.5e-9)
    with pytest.raises(OutOfRange):
        fundamental(time + 0.2e-9, signal(time), TONE, 0.1e-9, 0.5e-9)


def test_time_not_rising():
    time = uneven_time(1e-9, 2000)
    time[500], time[501] = time[501], time[500]
    with pytest.raises(BadRecord):
        fundamental(time, signal(time), TONE, 0.0, 0.5e-9)
    time = uneven_time(1e-9, 2000)
    time[700] = time[699]
    with pytest.raises(BadRecord):
        fundamental(time, signal(time), TONE, 0.0, 0.5e-9)


def test_nan_in_the_record():
    time = uneven_time(1e-9, 2000)
    value = signal(time)
    value[900] = np.nan
    with pytest.raises(BadRecord):
        fundamental(time, value, TONE, 0.0, 0.5e-9)


def test_unequal_columns_and_bad_frequency():
    time = uneven_time(1e-9, 2000)
    with pytest.raises(BadRecord):
        fundamental(time, signal(time)[:-1], TONE, 0.0, 0.5e-9)
    with pytest.raises(BadRecord):
        fundamental(time, signal(time), -TONE, 0.0, 0.5e-9)
