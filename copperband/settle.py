from dataclasses import dataclass

import numpy as np

from .errors import NotSettled
from .fundamental import fundamental, record


@dataclass(frozen=True)
class Settled:
    start: float  # the later window of the first agreeing pair
    stop: float
    amplitude: float  # output fundamental, peak
    collector_peak: float
    amplitude_step_db: float  # change from the window before
    collector_step: float


def settle(time, output, collector, frequency, window=1e-9, tolerance_db=0.05, tolerance_v=5e-3, limit=30e-9):
    """The first window whose output fundamental and peak collector voltage agree with the window before it.

    Windows are laid end to end from the record's start. Only windows that end within the record and within limit
    (measured from the record's start) count.
    """
    time, output, collector = record(time, output, collector)
    end = min(time[-1], time[0] + limit)
    count = int(np.floor((end - time[0]) / window + 1e-9))

    before = None
    steps = []
    for index in range(count):
        start = time[0] + index * window
        stop = start + window
        tone = fundamental(time, output, frequency, start, stop)
        inside = (time >= start) & (time <= stop)
        peak = float(np.max(collector[inside]))
        if before is not None:
            step_db = _db_step(before[0], tone.amplitude)
            step_v = abs(peak - before[1])
            steps.append((step_db, step_v))
            if step_db <= tolerance_db and step_v <= tolerance_v:
                return Settled(float(start), float(stop), tone.amplitude, peak, step_db, step_v)
        before = (tone.amplitude, peak)

    if not steps:
        raise NotSettled(f"the record ({end - time[0]:g} s) holds fewer than two windows of {window:g} s")
    step_db, step_v = steps[-1]
    raise NotSettled(f"no two successive windows agree within {end - time[0]:g} s; the last pair differs by "
                     f"{step_db:.3g} dB and {step_v * 1e3:.3g} mV")


def _db_step(first, second):
    if first <= 0 or second <= 0:
        return float("inf")
    return abs(20 * np.log10(second / first))
