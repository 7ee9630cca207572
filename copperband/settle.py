from dataclasses import dataclass

import numpy as np

from .errors import NotSettled
from .fundamental import fundamental, record

AGREEING = 3  # windows that must agree pairwise


@dataclass(frozen=True)
class Window:
    start: float
    stop: float
    amplitude: float  # output fundamental, peak
    collector_peak: float


@dataclass(frozen=True)
class Settled:
    start: float  # the last of the agreeing windows
    stop: float
    amplitude: float  # output fundamental, peak
    collector_peak: float
    spread_db: float  # largest output difference among the agreeing windows
    spread_v: float  # largest collector-peak difference among them


def windows(time, output, collector, frequency, window=1e-9, limit=30e-9):
    """Output fundamental and peak collector voltage of each window, laid end to end from the record's start.

    Only windows that end within the record and within limit (measured from the record's start) are returned.
    """
    time, output, collector = record(time, output, collector)
    end = min(time[-1], time[0] + limit)
    count = int(np.floor((end - time[0]) / window + 1e-9))
    found = []
    for index in range(count):
        start = time[0] + index * window
        stop = start + window
        tone = fundamental(time, output, frequency, start, stop)
        inside = (time >= start) & (time <= stop)
        found.append(Window(float(start), float(stop), tone.amplitude, float(np.max(collector[inside]))))
    return found


def settle(time, output, collector, frequency, window=1e-9, tolerance_db=0.05, tolerance_v=5e-3, limit=30e-9,
           earliest=0.0):
    """The first window that agrees with each of the two windows before it, in output fundamental and peak collector
    voltage, among the windows that end at or after earliest (measured from the record's start).

    Two windows astride a crest of a ringing envelope can agree exactly. Any three successive windows of a ring of
    5 ns period spread by at least 0.65 of its amplitude, whatever its phase, so they agree only once the ring is
    within 1.5 tolerances. Slower rings weaken this (0.29 of the amplitude at 8 ns, 0.19 at 10 ns).
    """
    laid = windows(time, output, collector, frequency, window, limit)
    if len(laid) < AGREEING:
        span = laid[-1].stop - laid[0].start if laid else 0.0
        raise NotSettled(f"the record ({span:g} s) holds fewer than {AGREEING} windows of {window:g} s")

    if not 0 <= earliest <= limit:
        raise NotSettled(f"the earliest end of a settled window ({earliest:g} s) lies outside 0 to {limit:g} s")
    first = max(AGREEING, int(np.ceil(earliest / window - 1e-9)))
    if len(laid) < first:
        raise NotSettled(f"the record ends before {earliest:g} s, where its windows are first judged")

    for index in range(first - 1, len(laid)):
        group = laid[index - AGREEING + 1:index + 1]
        spread_db, spread_v = spread(group)
        if spread_db <= tolerance_db and spread_v <= tolerance_v:
            last = group[-1]
            return Settled(last.start, last.stop, last.amplitude, last.collector_peak, spread_db, spread_v)

    raise NotSettled(f"no {AGREEING} successive windows agree within {laid[-1].stop - laid[0].start:g} s; the last "
                     f"{AGREEING} differ by up to {spread_db:.3g} dB and {spread_v * 1e3:.3g} mV")


def spread(group):
    """Largest pairwise differences of a group of windows, in dB of output fundamental and in volts of peak."""
    amplitudes = np.array([item.amplitude for item in group])
    peaks = np.array([item.collector_peak for item in group])
    if np.any(amplitudes <= 0):
        return float("inf"), float(np.ptp(peaks))
    return float(20 * np.log10(amplitudes.max() / amplitudes.min())), float(np.ptp(peaks))
