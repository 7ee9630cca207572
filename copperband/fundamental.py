from dataclasses import dataclass

import numpy as np

from .errors import BadRecord, OutOfRange


@dataclass(frozen=True)
class Tone:
    amplitude: float  # peak, in the record's unit
    phase: float  # radians, as in amplitude * cos(2 pi f t + phase)
    mean: float  # average over the same whole periods
    start: float
    stop: float  # end of the whole periods used


def record(time, *columns):
    """Check a sampled record: 1-D, equal lengths, finite, time strictly rising."""
    arrays = [np.asarray(column, dtype=float) for column in (time, *columns)]
    if any(array.ndim != 1 for array in arrays) or len({array.size for array in arrays}) != 1:
        raise BadRecord("the record's columns are not 1-D and of one length")
    if arrays[0].size < 2:
        raise BadRecord("the record has fewer than two samples")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise BadRecord("the record holds a value that is not finite")
    if np.any(np.diff(arrays[0]) <= 0):
        raise BadRecord("time does not rise at every sample")
    return arrays


def fundamental(time, value, frequency, start, stop, samples_per_period=64):
    """Amplitude and phase of one frequency over the whole periods that fit from start to stop.

    The record need not be uniform. It is interpolated linearly onto a uniform grid and projected onto cos and sin.
    """
    time, value = record(time, value)
    if not (np.isfinite(frequency) and frequency > 0):
        raise BadRecord(f"frequency {frequency!r} is not a positive number")
    period = 1.0 / frequency
    periods = int(np.floor((stop - start) / period + 1e-6))
    if periods < 1:
        raise OutOfRange(f"the window {start:g} to {stop:g} s is shorter than one period of {period:g} s")
    end = start + periods * period
    slack = 1e-6 * period
    if start < time[0] - slack or end > time[-1] + slack:
        raise OutOfRange(f"the record ({time[0]:g} to {time[-1]:g} s) doesn't cover {start:g} to {end:g} s")

    # PROJECTION
    count = periods * samples_per_period
    grid = start + np.arange(count) * (period / samples_per_period)
    samples = np.interp(grid, time, value)
    angle = 2 * np.pi * frequency * grid
    cosine = 2.0 / count * np.dot(samples, np.cos(angle))
    sine = 2.0 / count * np.dot(samples, np.sin(angle))
    return Tone(float(np.hypot(cosine, sine)), float(np.arctan2(-sine, cosine)), float(np.mean(samples)), float(start), float(end))
