import numpy as np
import pytest

from copperband import BadRecord, NotSettled
from copperband.settle import Window, settle, spread, windows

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

def old_rule(time, output, collector, tolerance_db=0.05, tolerance_v=5e-3):
    """The rule this package used before: the first window that agrees with the one before it alone."""
    laid = windows(time, output, collector, TONE)
    for before, after in zip(laid, laid[1:]):
        if (abs(20 * np.log10(after.amplitude / before.amplitude)) <= tolerance_db
                and abs(after.collector_peak - before.collector_peak) <= tolerance_v):
            return after
    return None


def test_settles_where_three_agree():
    amplitudes = [0.2, 0.3, 0.35, 0.37, 0.371, 0.3711, 0.3711]
    peaks = [1.30, 1.40, 1.45, 1.46, 1.461, 1.461, 1.461]
    found = settle(*stepped(amplitudes, peaks), TONE)
    # windows 3 to 5 agree pairwise; windows 3 and 4 alone would have satisfied the old rule a window earlier
    assert (found.start, found.stop) == pytest.approx((5e-9, 6e-9))
    assert found.amplitude == pytest.approx(0.3711, rel=5e-3)
    assert found.collector_peak == pytest.approx(1.461, abs=1e-6)
    assert found.spread_db == pytest.approx(20 * np.log10(0.3711 / 0.37), abs=2e-3)
    assert found.spread_v == pytest.approx(1e-3, abs=1e-6)
    assert old_rule(*stepped(amplitudes, peaks)).start == pytest.approx(4e-9)


# EARLIEST JUDGED WINDOW

def thermal_tail(stop_ns, tail_db, sign=1):
    """Windows that settle at 3 ns and then drift by tail_db more with a 10 ns time constant."""
    count = int(stop_ns)
    drift = [sign * tail_db * (1 - np.exp(-max(index - 2, 0) / 10)) for index in range(count)]
    amplitudes = [0.37 * 10 ** (value / 20) for value in drift]
    amplitudes[:2] = [0.2, 0.3]
    return stepped(amplitudes, [1.46] * count), amplitudes


@pytest.mark.parametrize("sign", [1, -1])
def test_earliest_moves_the_judged_window(sign):
    record, amplitudes = thermal_tail(12, 0.15, sign)
    early = settle(*record, TONE)
    late = settle(*record, TONE, earliest=8e-9)
    assert (early.start, early.stop) == pytest.approx((4e-9, 5e-9))
    assert (late.start, late.stop) == pytest.approx((7e-9, 8e-9))
    assert late.amplitude == pytest.approx(amplitudes[7], rel=5e-3)
    # the tail goes on moving the read after three windows first agree
    assert sign * 20 * np.log10(late.amplitude / early.amplitude) > 0.03


def test_earliest_below_three_windows_changes_nothing():
    record, _ = thermal_tail(12, 0.15)
    assert settle(*record, TONE, earliest=2e-9) == settle(*record, TONE)


def test_earliest_past_the_record():
    record, _ = thermal_tail(7, 0.15)
    with pytest.raises(NotSettled):
        settle(*record, TONE, earliest=8e-9)


@pytest.mark.parametrize("earliest", [-1e-9, 31e-9])
def test_earliest_outside_the_limit(earliest):
    record, _ = thermal_tail(12, 0.15)
    with pytest.raises(NotSettled):
        settle(*record, TONE, earliest=earliest)


def test_amplitude_first_then_collector():
    amplitudes = [0.2, 0.3, 0.37, 0.37, 0.37, 0.37, 0.37, 0.37]
    peaks = [1.30, 1.40, 1.42, 1.44, 1.45, 1.46, 1.462, 1.462]
    found = settle(*stepped(amplitudes, peaks), TONE)
    assert found.start == pytest.approx(7e-9)


def test_collector_first_then_amplitude():
    amplitudes = [0.2, 0.3, 0.32, 0.34, 0.355, 0.365, 0.366, 0.366]
    peaks = [1.30, 1.46, 1.46, 1.46, 1.46, 1.46, 1.46, 1.46]
    found = settle(*stepped(amplitudes, peaks), TONE)
    assert found.start == pytest.approx(7e-9)


def test_first_and_third_window_must_agree():
    # Each step up to window 4 is 0.04 dB and 4 mV, within tolerance, but windows two apart differ by 0.08 dB and
    # 8 mV. Windows 3 to 5 are the first three within 0.05 dB and 5 mV of each other.
    amplitudes = [0.37 * 10 ** (0.04 * min(index, 4) / 20) for index in range(8)]
    peaks = [1.46 + 0.004 * min(index, 4) for index in range(8)]
    assert settle(*stepped(amplitudes, peaks), TONE).start == pytest.approx(5e-9)
    assert settle(*stepped(amplitudes, [1.46] * 8), TONE).start == pytest.approx(5e-9)
    assert settle(*stepped([0.37] * 8, peaks), TONE).start == pytest.approx(5e-9)
    assert old_rule(*stepped(amplitudes, peaks)).start == pytest.approx(1e-9)


def test_tolerances_are_those_given():
    high = 0.37 * 10 ** (0.07 / 20)
    amplitudes = [0.3, 0.37, 0.37, high, high, high]
    peaks = [1.4, 1.46, 1.46, 1.46, 1.46, 1.46]
    assert settle(*stepped(amplitudes, peaks), TONE).start == pytest.approx(5e-9)
    assert settle(*stepped(amplitudes, peaks), TONE, tolerance_db=0.1).start == pytest.approx(3e-9)
    peaks = [1.4, 1.46, 1.46, 1.468, 1.468, 1.468]
    amplitudes = [0.3, 0.37, 0.37, 0.37, 0.37, 0.37]
    assert settle(*stepped(amplitudes, peaks), TONE).start == pytest.approx(5e-9)
    assert settle(*stepped(amplitudes, peaks), TONE, tolerance_v=10e-3).start == pytest.approx(3e-9)


# RINGING CREST

def crest(stop=30e-9, decay=6e-9):
    """An envelope that rings with a 6 ns period and crests exactly at 3 ns, in output and collector alike."""
    time = np.arange(int(round(stop / STEP)) + 1) * STEP
    ring = np.exp(-time / decay) * np.cos(2 * np.pi * (time - 3e-9) / 6e-9)
    carrier = np.cos(2 * np.pi * TONE * time)
    output = 0.4 * (1 + 0.05 * ring) * carrier
    collector = 1.45 + 0.05 * ring - 0.25 * (1 - carrier)
    return time, output, collector


def test_windows_astride_a_crest():
    laid = windows(*crest(), TONE)
    # windows 2 and 3 lie either side of the crest at 3 ns and agree within 0.04 dB and 1 mV
    assert abs(20 * np.log10(laid[3].amplitude / laid[2].amplitude)) < 0.04
    assert laid[3].collector_peak == pytest.approx(laid[2].collector_peak, abs=1e-3)
    assert 20 * np.log10(laid[3].amplitude / 0.4) > 0.15


def test_old_rule_takes_the_crest():
    taken = old_rule(*crest())
    assert taken.start == pytest.approx(3e-9)
    assert 20 * np.log10(taken.amplitude / 0.4) > 0.15  # read high by more than three tolerances


def test_crest_is_not_taken():
    found = settle(*crest(), TONE)
    # Any three successive windows of this record spread by at least 0.83 of the ring's amplitude, 0.36 dB times
    # exp(-t / 6 ns), which is within 0.05 dB only after 11.8 ns.
    assert found.start >= 11e-9
    assert abs(20 * np.log10(found.amplitude / 0.4)) < 0.05
    assert abs(found.collector_peak - 1.45) < 5e-3


def test_any_three_windows_of_a_5_ns_ring_spread():
    time = np.arange(int(round(8e-9 / STEP)) + 1) * STEP
    carrier = np.cos(2 * np.pi * TONE * time)
    narrowest_three, narrowest_two = np.inf, np.inf
    for phase in np.linspace(0, 2 * np.pi, 24, endpoint=False):
        ring = 0.01 * np.cos(2 * np.pi * time / 5e-9 + phase)
        laid = windows(time, (1 + ring) * carrier, 1.45 + 0 * time, TONE)
        amplitudes = np.array([item.amplitude for item in laid]) - 1
        for index in range(len(laid) - 2):
            narrowest_three = min(narrowest_three, np.ptp(amplitudes[index:index + 3]))
            narrowest_two = min(narrowest_two, np.ptp(amplitudes[index:index + 2]))
    assert 0.64 * 0.01 < narrowest_three < 0.66 * 0.01
    assert narrowest_two < 0.02 * 0.01


def test_crest_of_a_slow_decay_never_settles():
    with pytest.raises(NotSettled):
        settle(*crest(decay=40e-9), TONE)
    assert old_rule(*crest(decay=40e-9)).start == pytest.approx(3e-9)


def test_ringing_that_has_died_out():
    found = settle(*ringing(30e-9, 1.5e-9), TONE)
    assert found.stop <= 15e-9


# SPREAD, EITHER ORDER

@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0), (2, 0, 1)])
def test_spread_takes_the_widest_pair(order):
    amplitudes = [0.40, 0.41, 0.405]
    peaks = [1.450, 1.452, 1.446]
    group = [Window(0.0, 1e-9, amplitudes[index], peaks[index]) for index in order]
    spread_db, spread_v = spread(group)
    assert spread_db == pytest.approx(20 * np.log10(0.41 / 0.40), abs=1e-12)
    assert spread_v == pytest.approx(0.006, abs=1e-12)


def test_spread_of_a_window_without_output():
    group = [Window(0.0, 1e-9, 0.4, 1.45), Window(1e-9, 2e-9, 0.0, 1.45), Window(2e-9, 3e-9, 0.4, 1.45)]
    assert spread(group)[0] == float("inf")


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
    assert settle(*record, TONE, limit=40e-9).start == pytest.approx(34e-9)


def test_two_agreeing_windows_are_too_few():
    time, output, collector = stepped([0.37, 0.37], [1.46, 1.46])
    with pytest.raises(NotSettled):
        settle(time, output, collector, TONE)


def test_empty_output_is_not_settled():
    time, output, collector = stepped([0.0] * 5, [1.46] * 5)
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
