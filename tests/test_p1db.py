import math
import os
import tomllib
from pathlib import Path

import numpy as np
import pytest

from copperband import BadRecord, MeasurementError, NoCompression, NotSettled
from copperband import p1db
from copperband.compression import compression

ROOT = Path(__file__).resolve().parents[1]
KNEE_1DB = 5 * math.log10(10 ** 0.2 - 1)  # -1.1646 dB


def write_record(folder, output_amplitude, feed_ma=24.0, rail_amplitude=0.0, settle_ns=3, stop_ns=7):
    """A level's record whose output grows linearly to its final amplitude at settle_ns."""
    step = 1 / p1db.FREQUENCY / 64
    time = np.arange(int(round(stop_ns * 1e-9 / step)) + 1) * step
    angle = 2 * np.pi * p1db.FREQUENCY * time
    growth = np.where(time < settle_ns * 1e-9 - 1e-15, 0.5 + 0.5 * time / (settle_ns * 1e-9), 1.0)
    columns = {
        "time": time,
        "v(rfout)": output_amplitude * growth * np.sin(angle),
        "v(xdut.c4)": 1.2 + 0.3 * growth * np.sin(angle),
        "i(vrail)": -0.080 + rail_amplitude * np.sin(angle),
        p1db.FEED: -feed_ma * 1e-3 + 0.01 * np.sin(angle),
    }
    for stage in p1db.STAGES:
        columns[f"v(xdut.b{stage})"] = 0.85 + 0.01 * stage * np.sin(angle)
        if stage < 4:
            columns[f"v(xdut.c{stage})"] = 1.2 + 0.05 * stage * np.sin(angle)
    lines = [" ".join(columns)] + [" ".join(f"{value:.10e}" for value in row) for row in zip(*columns.values())]
    (folder / "record.txt").write_text("\n".join(lines) + "\n")


def write_short(folder, amplitude, stop_ns=2):
    step = 1 / p1db.FREQUENCY / 64
    time = np.arange(int(round(stop_ns * 1e-9 / step)) + 1) * step
    output = amplitude * np.sin(2 * np.pi * p1db.FREQUENCY * time)
    lines = ["time v(rfout)"] + [f"{t:.10e} {v:.10e}" for t, v in zip(time, output)]
    (folder / "record.txt").write_text("\n".join(lines) + "\n")


def rapp(pin_dbm, gain_db=12.0, psat_dbm=4.0, p=2):
    """Rapp AM-AM curve in power, as the compression tests use it."""
    linear = 10 ** ((np.asarray(pin_dbm, dtype=float) + gain_db) / 10)
    saturation = 10 ** (psat_dbm / 10)
    return 10 * np.log10(linear / (1 + (linear / saturation) ** p) ** (1 / p))


def rapp_ip1db(gain_db=12.0, psat_dbm=4.0, p=2):
    return psat_dbm + 10 / p * math.log10(10 ** (0.1 * p) - 1) - gain_db


def level(drive, base, collector, pout=0.0, vce=1.3, idc=20.0):
    return p1db.Level(drive, pout, 90.0, vce, tuple(base), tuple(collector), idc, -20.0, 5.0, 1.0)


# DECKS

def test_trim_bits():
    assert p1db.trim_bits(0) == (0, 0, 0)
    assert p1db.trim_bits(1) == (1, 0, 0)
    assert p1db.trim_bits(6) == (0, 1, 1)
    assert p1db.trim_bits(3) == (1, 1, 0)
    assert p1db.trim_bits(7) == (1, 1, 1)


@pytest.mark.parametrize("code", [-1, 8, 2.5, "3", None])
def test_trim_bits_of_a_bad_code(code):
    with pytest.raises(BadRecord):
        p1db.trim_bits(code)


def test_deck_drive_and_parts():
    text = p1db.deck(-10.0, Path("/h/header.spice"), Path("/h/cells.spice"), ROOT, 6)
    assert "sin(0 0.2 6e+10)" in text  # 0.1 mW available from 50 ohm is 0.2 V peak open-circuit
    for name in p1db.CIRCUITS:
        assert f'.include "{ROOT}/circuits/{name}.spice"' in text
    assert '.include "/h/header.spice"' in text and '.include "/h/cells.spice"' in text
    for line in ("Vrail vsup 0 dc {vdd}", "Lbond vsup bond 1n", "Rbond bond vcc 0.2", "Rsource drive rfin 50",
                 "Rload rfout 0 50", "xdut rfin rfout vcc 0 trim0 trim1 trim2 copper_band", "set num_threads=1",
                 "Etrim0 trim0 0 vsup 0 0", "Etrim1 trim1 0 vsup 0 1", "Etrim2 trim2 0 vsup 0 1",
                 ".options reltol=0.0001 klu"):
        assert line in text.splitlines()
    assert "stop when time > 1e-09" in text and "resume" in text and "tran 5e-13 3e-08 0 5e-13" in text
    body = "\n".join(line for line in text.splitlines() if not line.startswith(".include"))
    assert "trim_search" not in text and "temp" not in body.lower()
    assert f"save {' '.join(p1db.PROBES)}" in text and "i(l.xdut.xmout.xfeed.l1)" in p1db.PROBES
    assert "v(xdut.b4)" in p1db.PROBES and len(set(p1db.PROBES)) == len(p1db.PROBES)


def test_deck_stops_when_three_windows_agree():
    text = p1db.deck(-10.0, Path("/h/header.spice"), Path("/h/cells.spice"), ROOT, 0)
    assert ("if step_db <= 0.04 and reach_db <= 0.04 and before_db <= 0.04 and step_v <= 0.004 and reach_v <= 0.004 "
            "and before_v <= 0.004") in text
    assert "if k >= 3" in text
    assert "let reach_db = abs(20*log10(amplitude/amplitude_2))" in text
    assert "let before_db = abs(20*log10(amplitude_1/amplitude_2))" in text


def test_deck_judges_from_the_earliest_window():
    text = p1db.deck(-10.0, Path("/h/header.spice"), Path("/h/cells.spice"), ROOT, 5, earliest=8e-9)
    assert "if k >= 8" in text and "if k >= 3" not in text
    assert "tran 5e-13 3e-08 0 5e-13" in text


@pytest.mark.parametrize("earliest, first", [(0.0, 3), (2e-9, 3), (3e-9, 3), (4e-9, 4), (8e-9, 8), (7.5e-9, 8)])
def test_first_judged(earliest, first):
    assert p1db.first_judged(earliest) == first


def test_coarse_deck_is_short_and_unjudged():
    text = p1db.deck(-18.0, Path("/h/header.spice"), Path("/h/cells.spice"), ROOT, 5, windows=2)
    assert "tran 5e-13 2e-09 0 5e-13" in text
    assert "stop when" not in text and "resume" not in text
    assert "wrdata record.txt v(rfout)\n" in text
    assert "Etrim0 trim0 0 vsup 0 1" in text and "Etrim2 trim2 0 vsup 0 1" in text


def test_search_deck():
    text = p1db.search_deck(Path("/h/header.spice"), Path("/h/cells.spice"), ROOT)
    lines = text.splitlines()
    for line in ("VSUP vsup 0 dc {vdd}", "VSRC src 0 dc 0", "VP1 rfin src dc 0 ac 1 portnum 1 z0 50",
                 "VP2 rfout 0 dc 0 ac 0 portnum 2 z0 50", "xdut rfin rfout vcc 0 trim0 trim1 trim2 copper_band"):
        assert line in lines
    search = lines.index(f'.include "{ROOT}/benches/trim_search.inc"')
    assert search > lines.index("xdut rfin rfout vcc 0 trim0 trim1 trim2 copper_band")
    # the include straps the trim pins and sets the temperature; the deck must do neither
    body = "\n".join(line for line in lines if not line.startswith(".include"))
    assert "etrim" not in body.lower() and "temp" not in body.lower()
    assert "tran" not in text and lines[-1] == ".end"
    assert "klu" not in text  # the level decks alone take KLU; an operating point of the search stays on Sparse


# TRIM SEARCH LOG

SEARCH_LOG = """trim search: code 0 gives 17.1 dB at the lower band edge
trim search: code 5 gives 17.85 dB at the lower band edge
Reset re-loads circuit * copper-band trim search for p1db
trim_code = 5
search_temp_c = 27
search_vdd_v = 1.2
trim_s21_low_db = 17.85
Total analysis time (seconds) = 0
Total elapsed time (seconds) = 2.5
CPU of the ngspice process, user and system (seconds) = 1.5
"""


def test_read_search():
    found = p1db.read_search(SEARCH_LOG)
    assert (found.code, found.temp_c, found.vdd_v, found.s21_low_db, found.cpu_s) == (5, 27.0, 1.2, 17.85, 1.5)


@pytest.mark.parametrize("old, new", [
    ("trim_code = 5\n", ""),
    ("search_temp_c = 27\n", ""),
    ("search_vdd_v = 1.2\n", ""),
    ("trim_code = 5", "trim_code = -1"),
    ("trim_code = 5", "trim_code = 8"),
    ("trim_code = 5", "trim_code = 2.5"),
    ("trim_code = 5", "trim_code = five"),
    ("trim_code = 5", "trim_code ="),
    ("search_temp_c = 27", "search_temp_c = nan"),
    ("search_vdd_v = 1.2", "search_vdd_v = 1.2 V"),
    ("trim_s21_low_db = 17.85", "trim_s21_low_db = inf"),
    ("trim_code = 5\n", "trim_code = 5\ntrim_code = 5\n"),
])
def test_read_search_missing_or_garbled(old, new):
    assert old in SEARCH_LOG
    with pytest.raises(BadRecord):
        p1db.read_search(SEARCH_LOG.replace(old, new))


def test_read_search_of_an_empty_log():
    with pytest.raises(BadRecord):
        p1db.read_search("")


# ONE LEVEL FROM ITS RECORD

def test_measure_power_rail_and_feed(tmp_path):
    write_record(tmp_path, 0.5, feed_ma=24.0, settle_ns=3)
    found = p1db.measure(tmp_path, -12.0, 1.2, f"Total analysis time (seconds) = 30\n{p1db.CPU_LINE}12.5\n")
    assert found.pout_dbm == pytest.approx(10 * math.log10(0.5 ** 2 / 100 / 1e-3), abs=0.01)
    assert found.pdc_mw == pytest.approx(96.0, rel=1e-6)
    assert found.vce_peak_v == pytest.approx(1.5, abs=1e-3)
    assert found.s4_idc_ma == pytest.approx(24.0, rel=1e-6)
    assert found.settled_ns == pytest.approx(6.0)  # windows 3 to 5 are the first three that agree
    assert found.cpu_s == 12.5
    assert found.collector_dbv[2] - found.collector_dbv[0] == pytest.approx(20 * math.log10(3), abs=0.01)
    assert found.base_dbv[3] - found.base_dbv[0] == pytest.approx(20 * math.log10(4), abs=0.01)
    assert found.collector_dbv[3] == pytest.approx(20 * math.log10(0.3), abs=0.01)
    # from 1 to 2 ns the output grows from 0.667 to 0.833 of its final amplitude, 0.75 on average
    assert found.early_dbv == pytest.approx(20 * math.log10(0.5 * 0.75), abs=0.01)


def test_measure_feed_that_drives_the_rail(tmp_path):
    write_record(tmp_path, 0.5, feed_ma=-24.0)
    with pytest.raises(MeasurementError):
        p1db.measure(tmp_path, -12.0, 1.2, "")


def test_measure_unsettled(tmp_path):
    write_record(tmp_path, 0.5, settle_ns=40, stop_ns=30)
    with pytest.raises(NotSettled):
        p1db.measure(tmp_path, -12.0, 1.2, "")


@pytest.mark.parametrize("probe", ["v(xdut.c4)", "v(xdut.b4)", p1db.FEED])
def test_measure_missing_probe(tmp_path, probe):
    write_record(tmp_path, 0.5)
    text = (tmp_path / "record.txt").read_text().replace(probe, "v(xdut.c5)", 1)
    (tmp_path / "record.txt").write_text(text)
    with pytest.raises(BadRecord):
        p1db.measure(tmp_path, -12.0, 1.2, "")


def test_measure_coarse(tmp_path):
    write_short(tmp_path, 0.25)
    found = p1db.measure_coarse(tmp_path, -18.0, f"Total analysis time (seconds) = 45\n{p1db.CPU_LINE}30\n")
    assert found.output_dbv == pytest.approx(20 * math.log10(0.25), abs=1e-3)
    assert (found.drive_dbm, found.cpu_s) == (-18.0, 30.0)


def test_measure_coarse_short_or_missing(tmp_path):
    write_short(tmp_path, 0.25, stop_ns=1.5)
    with pytest.raises(MeasurementError):
        p1db.measure_coarse(tmp_path, -18.0, "")
    write_short(tmp_path, 0.25)
    text = (tmp_path / "record.txt").read_text().replace("v(rfout)", "v(rfin)", 1)
    (tmp_path / "record.txt").write_text(text)
    with pytest.raises(BadRecord):
        p1db.measure_coarse(tmp_path, -18.0, "")


def test_cpu_seconds():
    # ngspice's own times run on the wall clock and are not read
    assert p1db.cpu_seconds(f"Total analysis time (seconds) = 80\n{p1db.CPU_LINE}41.5\n") == 41.5
    assert math.isnan(p1db.cpu_seconds("Total analysis time (seconds) = 3\nTotal elapsed time (seconds) = 1.2\n"))
    assert math.isnan(p1db.cpu_seconds("no usage printed"))


def test_simulate_writes_the_process_cpu_under_its_log(monkeypatch, tmp_path):
    # a stand-in ngspice that spins for a while on the CPU and prints one line
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/usr/bin/env python3\nimport time\nend = time.process_time() + 0.3\n"
                    "while time.process_time() < end:\n    pass\nprint('done = 1')\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    text = p1db.simulate(tmp_path, "deck.sp", record=False)
    assert text.splitlines()[0] == "done = 1" and text.splitlines()[-1].startswith(p1db.CPU_LINE)
    assert 0.25 <= p1db.cpu_seconds(text) < 5
    assert (tmp_path / "ngspice.log").read_text() == text


# COARSE PASS AND PLACEMENT

def test_knee_offset():
    assert p1db.knee_offset(1.0) == pytest.approx(KNEE_1DB, abs=1e-12)
    assert KNEE_1DB == pytest.approx(-1.1646, abs=1e-4)
    # the knee offset rises by 1 dB for each dB of drive on a Rapp curve
    drives = np.array([-20.0, -15.0, -10.0])
    drops = 12.0 + drives - rapp(drives)
    assert np.diff(p1db.knee_offset(drops)) == pytest.approx([5.0, 5.0], abs=1e-9)


def test_coarse_drops():
    small = p1db.Level(-40.0, -28.0, 95.0, 1.2, (0,) * 4, (0,) * 4, 23.0, -38.0, 4.0, 35.0)
    coarse = [p1db.Coarse(-18.0, -16.0, 30.0), p1db.Coarse(-12.0, -10.5, 30.0)]
    # small-signal gain of 2 dB in dBV against dBm; the coarse levels show 2 and 1.5
    assert p1db.coarse_drops(small, coarse) == pytest.approx([0.0, 0.5], abs=1e-12)


@pytest.mark.parametrize("ip1db", [-25.5, -21.3, -18.0, -15.2, -9.9, -6.0, -4.4, -1.0, 2.0])
def test_estimate_on_a_rapp_curve(ip1db):
    drives = np.array(p1db.COARSE_DBM)
    psat = ip1db + 12.0 - 10 * math.log10(math.sqrt(10 ** 0.2 - 1))
    assert rapp_ip1db(psat_dbm=psat) == pytest.approx(ip1db, abs=1e-9)
    drops = 12.0 + drives - rapp(drives, psat_dbm=psat)
    assert p1db.estimate_ip1db(drives, drops) == pytest.approx(ip1db, abs=1e-6)


@pytest.mark.parametrize("p, within", [(1, 1.7), (3, 1.3), (4, 2.5)])
def test_estimate_on_other_curves(p, within):
    # every P1dB from -25 to +1 dBm stays well inside the 3.75 dB that the fine levels allow
    drives = np.array(p1db.COARSE_DBM)
    for ip1db in np.arange(-25.0, 1.01, 0.25):
        psat = ip1db + 12.0 - 10 / p * math.log10(10 ** (0.1 * p) - 1)
        drops = 12.0 + drives - rapp(drives, psat_dbm=psat, p=p)
        assert abs(p1db.estimate_ip1db(drives, drops) - ip1db) < within


def test_estimate_from_the_level_nearest_1_db():
    drives = [-22.0, -15.0, -8.0, -1.0]
    # below 1 dB throughout: the top level is nearer 1 dB than the one before it
    assert p1db.estimate_ip1db(drives, [0.0, 0.02, 0.15, 0.5]) == pytest.approx(
        -1.0 - float(p1db.knee_offset(0.5)) + KNEE_1DB, abs=1e-9)
    # past 1 dB throughout: the first level is nearer 1 dB than the one after it
    assert p1db.estimate_ip1db(drives, [1.5, 4.0, 8.0, 12.0]) == pytest.approx(
        -22.0 - float(p1db.knee_offset(1.5)) + KNEE_1DB, abs=1e-9)
    # a bracket whose lower level drops too little to be read
    assert p1db.estimate_ip1db(drives, [0.0, 0.05, 2.0, 6.0]) == pytest.approx(
        -8.0 - float(p1db.knee_offset(2.0)) + KNEE_1DB, abs=1e-9)


def test_estimate_interpolates_the_first_bracket():
    drives = [-24.0, -18.0, -12.0, -6.0]
    lower, upper = p1db.knee_offset([0.4, 2.5])
    expected = -18.0 + 6.0 * (KNEE_1DB - lower) / (upper - lower)
    assert p1db.estimate_ip1db(drives, [0.1, 0.4, 2.5, 0.5]) == pytest.approx(expected, abs=1e-9)
    assert -18.0 < expected < -12.0


def test_estimate_without_compression():
    with pytest.raises(NoCompression):
        p1db.estimate_ip1db([-24.0, -18.0, -12.0, -6.0], [0.0, -0.1, 0.02, 0.09])


@pytest.mark.parametrize("drives, drops", [
    ([-24.0, -18.0, -12.0, -6.0], [0.0, 0.2, float("nan"), 3.0]),
    ([-24.0, -18.0, -12.0], [0.0, 0.2, 1.4, 3.0]),
    ([-24.0, -12.0, -18.0, -6.0], [0.0, 0.2, 1.4, 3.0]),
    ([-24.0, -18.0, -18.0, -6.0], [0.0, 0.2, 1.4, 3.0]),
    ([-24.0], [2.0]),
    ([-24.0, "x"], [0.2, 2.0]),
])
def test_estimate_of_garbled_input(drives, drops):
    with pytest.raises(BadRecord):
        p1db.estimate_ip1db(drives, drops)


def test_placement():
    fine, high = p1db.placement(-15.0)
    assert fine == pytest.approx((-18.75, -17.25, -15.75, -14.25, -12.75, -11.25))
    assert high == pytest.approx((-7.0,))
    assert p1db.SMALL_SIGNAL_DBM < fine[0]


def test_placement_of_four_levels():
    fine, high = p1db.placement(-12.0, high=False, count=4)
    assert fine == pytest.approx((-14.25, -12.75, -11.25, -9.75)) and high == ()


def test_held_sweep_brackets_p1db_only_within_its_four_levels():
    centre = rapp_ip1db()
    fine, _ = p1db.placement(centre, high=False, count=4)

    def sweep(offset):
        return [level(drive, [0.0] * 4, [0.0] * 4, pout=float(rapp(drive)))
                for drive in (p1db.SMALL_SIGNAL_DBM, *(drive + offset for drive in fine))]

    assert p1db.chain_compression(sweep(0.0), 4).ip1db_dbm == pytest.approx(centre, abs=0.1)
    assert p1db.chain_compression(sweep(-2.0), 4).ip1db_dbm == pytest.approx(centre, abs=0.1)
    for offset in (2.5, -2.5):
        with pytest.raises(NoCompression):
            p1db.chain_compression(sweep(offset), 4)


def test_placement_too_near_the_small_signal_level():
    with pytest.raises(NoCompression):
        p1db.placement(p1db.SMALL_SIGNAL_DBM + 14.0)
    with pytest.raises(BadRecord):
        p1db.placement(float("nan"))


def rapp_levels(estimate, ip1db, gain_db=12.0):
    """Levels placed around an estimate on a Rapp curve whose input P1dB is ip1db."""
    psat = ip1db + gain_db - 10 * math.log10(math.sqrt(10 ** 0.2 - 1))
    fine, high = p1db.placement(estimate)
    drives = np.array([p1db.SMALL_SIGNAL_DBM, *fine, *high])
    pout = rapp(drives, gain_db=gain_db, psat_dbm=psat)
    return [level(drive, (drive,) * 4, (drive,) * 4, pout=out) for drive, out in zip(drives, pout)]


@pytest.mark.parametrize("error", [-3.6, -2.0, -0.75, 0.0, 0.4, 1.1, 2.9, 3.7])
def test_placement_reads_a_rapp_curve_within_0_1_db(error):
    levels = rapp_levels(-12.0 - error, -12.0)
    chain = p1db.chain_compression(levels)
    assert -0.1 < chain.ip1db_dbm - (-12.0) < 1e-4
    assert chain.gain_db == pytest.approx(12.0, abs=1e-4)


def test_worst_interpolation_error_on_a_rapp_curve():
    worst = 0.0
    for error in np.linspace(-0.75, 0.75, 61):
        chain = p1db.chain_compression(rapp_levels(-12.0 - error, -12.0))
        worst = min(worst, chain.ip1db_dbm + 12.0)
    assert -0.1 < worst < -0.05


@pytest.mark.parametrize("error", [-4.0, 4.0, 6.0])
def test_p1db_outside_the_fine_levels_fails(error):
    with pytest.raises(NoCompression):
        p1db.chain_compression(rapp_levels(-12.0 - error, -12.0))


def test_vce_peak_at_the_chain_p1db():
    levels = rapp_levels(-12.0, -12.0)
    levels = [level(item.drive_dbm, item.base_dbv, item.collector_dbv, pout=item.pout_dbm, vce=1.2 + 0.01 * index)
              for index, item in enumerate(levels)]
    chain = p1db.chain_compression(levels)
    # P1dB falls between the third and fourth fine levels, 0.75 dB either side of -12 dBm
    share = (chain.ip1db_dbm - (-12.75)) / 1.5
    assert 0.0 < share < 1.0
    assert p1db.vce_peak(levels) == pytest.approx(1.23 + 0.01 * share, abs=1e-9)


# STAGE FIGURES

def staged_levels():
    """Stage k's gain falls by 0.1 k dB per level above the small-signal one, and S4's current by level."""
    drives = [-40.0, -14.0, -12.0, -10.0]
    levels = []
    for index, drive in enumerate(drives):
        base = [drive + 5.0 * stage for stage in p1db.STAGES]
        collector = [b + 10.0 - 0.1 * stage * index for b, stage in zip(base, p1db.STAGES)]
        levels.append(level(drive, base, collector, idc=20.0 + 2.0 * index))
    return levels


@pytest.mark.parametrize("stage, expected", [(1, 0.15), (2, 0.3), (3, 0.45), (4, 0.6)])
def test_stage_gain_drop(stage, expected):
    # -13 dBm lies halfway between the levels at -14 and -12 dBm, 1.5 level steps from the small-signal one
    assert p1db.stage_gain_drop(staged_levels(), stage, -13.0) == pytest.approx(expected, abs=1e-9)


def test_stage_gain_rise_is_a_negative_drop():
    levels = staged_levels()
    rising = [level(item.drive_dbm, item.collector_dbv, item.base_dbv) for item in levels]
    assert p1db.stage_gain_drop(rising, 2, -13.0) == pytest.approx(-0.3, abs=1e-9)


def test_current_rise():
    # 23 mA at -13 dBm against 20 mA at small signal
    assert p1db.current_rise(staged_levels(), -13.0) == pytest.approx(15.0, abs=1e-9)
    falling = [level(item.drive_dbm, item.base_dbv, item.collector_dbv, idc=30.0 - 2.0 * index)
               for index, item in enumerate(staged_levels())]
    assert p1db.current_rise(falling, -13.0) == pytest.approx(-10.0, abs=1e-9)


@pytest.mark.parametrize("value", [0.0, -3.0, float("nan")])
def test_current_rise_of_a_bad_current(value):
    levels = staged_levels()
    levels[2] = level(-12.0, levels[2].base_dbv, levels[2].collector_dbv, idc=value)
    with pytest.raises(BadRecord):
        p1db.current_rise(levels, -13.0)


def test_stage_gain_drop_of_a_garbled_level():
    levels = staged_levels()
    levels[2] = level(-12.0, levels[2].base_dbv, (float("nan"),) * 4)
    with pytest.raises(BadRecord):
        p1db.stage_gain_drop(levels, 3, -13.0)


def test_chain_compression_needs_every_fine_level():
    levels = rapp_levels(-12.0, -12.0)
    with pytest.raises(BadRecord):
        p1db.chain_compression(levels[:6])
    with pytest.raises(BadRecord):
        p1db.chain_compression(levels[:1] + levels[2:] + levels[1:2])


def test_stage_figures_outside_the_sweep():
    with pytest.raises(MeasurementError):
        p1db.stage_gain_drop(staged_levels(), 1, -8.0)
    with pytest.raises(MeasurementError):
        p1db.current_rise(staged_levels(), -41.0)


# DRIVER BACK-OFF

def test_backoff_of_a_compressing_driver():
    drives = [-35.0, -19.0, -16.0, -14.0, -12.0, -9.0, -6.0]
    base = [drive - 20 for drive in drives]
    drop = [0.0, 0.0, 0.1, 0.2, 0.4, 0.8, 1.6]
    collector = [b + 10 - d for b, d in zip(base, drop)]
    levels = [level(drive, [b] * 4, [c] * 4) for drive, b, c in zip(drives, base, collector)]
    # own 1 dB point at a base of -28.25 dBV and a collector of -19.25 dBV, against -24.2 dBV at -14 dBm drive
    assert p1db.backoff(levels, 2, -14.0) == pytest.approx(-19.25 - (-24.2), abs=1e-9)


def test_backoff_reads_its_own_stage():
    drives = [-35.0, -19.0, -16.0, -14.0, -12.0, -9.0, -6.0]
    base = [drive - 20 for drive in drives]
    drop = [0.0, 0.0, 0.1, 0.2, 0.4, 0.8, 1.6]
    compressing = [b + 10 - d for b, d in zip(base, drop)]
    linear = [b + 10 for b in base]
    levels = [level(drive, [b] * 4, [c, lin, lin, lin]) for drive, b, c, lin in zip(drives, base, compressing, linear)]
    assert p1db.backoff(levels, 1, -14.0) == pytest.approx(4.95, abs=1e-9)
    with pytest.raises(NoCompression):
        p1db.backoff(levels, 3, -14.0)


def test_backoff_of_a_driver_that_never_compresses():
    drives = [-35.0, -19.0, -16.0, -14.0, -12.0, -9.0, -6.0]
    levels = [level(drive, [drive - 20] * 4, [drive - 10] * 4) for drive in drives]
    with pytest.raises(NoCompression):
        p1db.backoff(levels, 1, -14.0)


def test_backoff_bound_of_a_driver_that_never_compresses():
    drives = [-35.0, -19.0, -16.0, -14.0, -12.0, -9.0, -6.0]
    levels = [level(drive, [drive - 20] * 4, [drive - 10] * 4) for drive in drives]
    # the top level's collector is -16 dBV, against -24 dBV at -14 dBm drive and -19 dBV at -9 dBm
    assert p1db.backoff_bound(levels, 1, -14.0) == pytest.approx(8.0, abs=1e-9)
    assert p1db.backoff_bound(levels, 1, -9.0) == pytest.approx(3.0, abs=1e-9)


def test_backoff_bound_needs_a_rising_collector():
    drives = [-35.0, -19.0, -16.0, -14.0, -12.0, -9.0, -6.0]
    collector = [drive - 10 for drive in drives]
    collector[-1] = collector[-2] - 0.5
    levels = [level(drive, [drive - 20] * 4, [c] * 4) for drive, c in zip(drives, collector)]
    with pytest.raises(MeasurementError):
        p1db.backoff_bound(levels, 1, -14.0)


# COMMAND

GAIN_DB = 12.0
PSAT_DBM = 4.0
IP1DB_DBM = rapp_ip1db(GAIN_DB, PSAT_DBM)  # -9.1646 dBm
FAST_CODE = 3
STAGE_SHARE = (0.1, 0.2, 0.3, 0.4)  # each stage's share of the chain's gain drop


class Amplifier:
    """A Rapp chain whose gain rises by 1 dB per trim code, with stage drops and S4 current that follow its own."""

    def __init__(self, found_code=FAST_CODE, fail_drive=None):
        self.found_code = found_code
        self.fail_drive = fail_drive
        self.runs = []
        self.earliest = set()

    def gain(self, code):
        return GAIN_DB + code - self.found_code

    def drop(self, drive, code):
        return self.gain(code) + drive - float(rapp(drive, self.gain(code), PSAT_DBM))

    def search(self, folder, header, netlist, root):
        return p1db.Search(self.found_code, 27.0, 1.2, 17.9, 1.0)

    def coarse(self, folder, drive, code, header, netlist, root):
        self.runs.append(("coarse", code, drive))
        return p1db.Coarse(drive, float(rapp(drive, self.gain(code), PSAT_DBM)) - 10.0, 10.0)

    def level(self, folder, drive, code, vdd, header, netlist, root, earliest=0.0):
        self.runs.append(("level", code, drive))
        self.earliest.add((drive == p1db.SMALL_SIGNAL_DBM, earliest))
        if self.fail_drive is not None and drive > self.fail_drive:
            raise NotSettled("no three successive windows agree")
        pout = float(rapp(drive, self.gain(code), PSAT_DBM))
        drop = self.drop(drive, code)
        base = [drive + 5.0 * stage for stage in p1db.STAGES]
        collector = [b + 10.0 - share * drop for b, share in zip(base, STAGE_SHARE)]
        return p1db.Level(drive, pout, 100.0 + 5.0 * drop, 1.2 + 0.1 * drop + 0.05 * code, tuple(base),
                          tuple(collector), 20.0 * (1 + 0.05 * drop), pout - 10.0, 5.0, 40.0)


def command_environment(monkeypatch, tmp_path, amplifier, corner="tt"):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("*\n")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(p1db, "run_search", amplifier.search)
    monkeypatch.setattr(p1db, "run_coarse", amplifier.coarse)
    monkeypatch.setattr(p1db, "run_level", amplifier.level)


def printed_figures(text):
    found = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


def test_main_without_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert p1db.main() == 1
    assert "=" not in capsys.readouterr().out


def test_main_prints_figures(monkeypatch, tmp_path, capsys):
    amplifier = Amplifier()
    command_environment(monkeypatch, tmp_path, amplifier)
    assert p1db.main() == 0
    printed = capsys.readouterr()
    figures = printed_figures(printed.out)
    assert "cpu of this corner: 361 s" in printed.err  # search, four coarse and eight levels

    assert (figures["trim_code"], figures["search_temp_c"], figures["search_vdd_v"]) == (FAST_CODE, 27.0, 1.2)
    assert figures["trim_s21_low_db"] == 17.9
    assert -0.1 < figures["ip1db_dbm"] - IP1DB_DBM <= 0.0
    assert figures["op1db_dbm"] == pytest.approx(figures["ip1db_dbm"] + GAIN_DB - 1.0, abs=2e-4)
    assert figures["gain_db"] == pytest.approx(GAIN_DB, abs=1e-3)
    # at the chain's 1 dB point the interpolated drop is exactly 1 dB, so each stage shows its share
    for stage, share in zip(p1db.STAGES, STAGE_SHARE):
        assert figures[f"gain_drop_s{stage}_db"] == pytest.approx(share, abs=2e-4)
    assert figures["driver_drop_db"] == pytest.approx(0.6, abs=2e-4)
    assert figures["vce_peak_v"] == pytest.approx(1.3 + 0.05 * FAST_CODE, abs=2e-4)
    assert figures["s4_idc_rise_pct"] == pytest.approx(5.0, abs=2e-4)
    assert figures["psat_dbm"] == pytest.approx(float(rapp(IP1DB_DBM + 8.0, GAIN_DB, PSAT_DBM)), abs=2e-4)

    # the small-signal level, six fine levels 1.5 dB apart around the estimate, and one above them
    drives = [figures[f"drive_level{index}_dbm"] for index in range(8)]
    assert drives[0] == p1db.SMALL_SIGNAL_DBM
    assert np.diff(drives[1:7]) == pytest.approx([1.5] * 5, abs=2e-4)
    assert (drives[1] + drives[6]) / 2 == pytest.approx(IP1DB_DBM, abs=2e-4)
    assert drives[7:] == pytest.approx([IP1DB_DBM + 8.0], abs=2e-4)
    assert figures["s4_idc_level0_ma"] == pytest.approx(20.0, abs=2e-4)
    assert "drive_level8_dbm" not in figures and "vce_peak_code0_v" not in figures
    for stage in p1db.DRIVERS:
        assert f"backoff_s{stage}_db" in figures

    assert sorted({code for _, code, _ in amplifier.runs}) == [FAST_CODE]
    coarse = sorted(drive for kind, _, drive in amplifier.runs if kind == "coarse")
    assert coarse == list(p1db.COARSE_DBM)


@pytest.mark.parametrize("corner", ["fast_hot", "slow_cold"])
def test_main_sweeps_only_the_found_code(monkeypatch, tmp_path, capsys, corner):
    amplifier = Amplifier()
    command_environment(monkeypatch, tmp_path, amplifier, corner=corner)
    assert p1db.main() == 0
    figures = printed_figures(capsys.readouterr().out)
    assert figures["vce_peak_v"] == pytest.approx(1.3 + 0.05 * FAST_CODE, abs=2e-4)
    assert not any(name.startswith("vce_peak_code") for name in figures)
    assert sorted({code for _, code, _ in amplifier.runs}) == [FAST_CODE]


@pytest.mark.parametrize("found_code, low_codes, swept", [(3, False, [3]), (0, False, [0]), (3, True, [3, 0, 1]),
                                                          (1, True, [1, 0]), (0, True, [0, 1])])
def test_swept_codes(found_code, low_codes, swept):
    assert p1db.swept_codes(found_code, low_codes) == swept


@pytest.mark.parametrize("found_code, low_codes, held", [(6, False, 5), (5, False, 5), (2, False, 5)])
def test_swept_codes_of_a_held_code(found_code, low_codes, held):
    assert p1db.swept_codes(found_code, low_codes, held) == [held]


def test_arguments():
    assert p1db.arguments([]).low_codes is False
    assert p1db.arguments([]).held_code is None
    assert p1db.arguments(["--low-codes"]).low_codes is True
    assert p1db.arguments(["--held-code", "5"]).held_code == 5
    for wrong in (["--low-code", "0"], ["--held-code", "8"], ["--held-code", "five"], ["--held-code"],
                  ["--low-codes", "--held-code", "5"]):
        with pytest.raises(SystemExit) as stop:
            p1db.arguments(wrong)
        assert stop.value.code != 0


@pytest.mark.parametrize("found_code", [6, 5, 4])
def test_main_sweeps_the_held_code_alone(monkeypatch, tmp_path, capsys, found_code):
    amplifier = Amplifier(found_code=found_code)
    command_environment(monkeypatch, tmp_path, amplifier, corner="slow")
    assert p1db.main(["--held-code", "5"]) == 0
    printed = capsys.readouterr()
    figures = printed_figures(printed.out)
    # the search, the held code's coarse pass, its small-signal level and four fine levels, with no high level
    assert f"cpu of this corner: {1 + 40 + 5 * 40} s" in printed.err
    drives = sorted(drive for kind, _, drive in amplifier.runs if kind == "level")
    assert len(drives) == 1 + p1db.HELD_FINE_COUNT == 5 and drives[0] == p1db.SMALL_SIGNAL_DBM
    assert np.diff(drives[1:]) == pytest.approx([p1db.FINE_STEP_DB] * 3, abs=1e-9)
    assert (drives[1] + drives[-1]) / 2 == pytest.approx(rapp_ip1db(amplifier.gain(5), PSAT_DBM), abs=0.1)
    assert {code for _, code, _ in amplifier.runs} == {5}
    assert [run[1] for run in amplifier.runs if run[0] == "coarse"] == [5] * len(p1db.COARSE_DBM)
    # the small-signal level is judged from the start, the others from HELD_EARLIEST on
    assert amplifier.earliest == {(True, 0.0), (False, p1db.HELD_EARLIEST)}
    assert figures["trim_code"] == found_code and figures["held_code"] == 5
    # the held code's own Rapp curve: its gain is that of code 5 and its saturation is the same
    gain = amplifier.gain(5)
    assert figures["gain_db"] == pytest.approx(gain, abs=0.01)
    assert figures["op1db_dbm"] == pytest.approx(rapp_ip1db(gain, PSAT_DBM) + gain - 1, abs=0.1)
    assert figures["vce_peak_v"] == pytest.approx(1.3 + 0.05 * 5, abs=2e-4)
    assert "psat_dbm" not in figures and not any(name.startswith("backoff") for name in figures)


def test_main_judges_from_the_start_without_a_held_code(monkeypatch, tmp_path, capsys):
    amplifier = Amplifier()
    command_environment(monkeypatch, tmp_path, amplifier, corner="slow")
    assert p1db.main() == 0
    assert "held_code" not in printed_figures(capsys.readouterr().out)
    assert amplifier.earliest == {(True, 0.0), (False, 0.0)}


@pytest.mark.parametrize("found_code, extra", [(FAST_CODE, [0, 1]), (1, [0]), (0, [1])])
def test_main_sweeps_the_low_codes_when_asked(monkeypatch, tmp_path, capsys, found_code, extra):
    amplifier = Amplifier(found_code=found_code)
    command_environment(monkeypatch, tmp_path, amplifier, corner="fast_hot")
    assert p1db.main(["--low-codes"]) == 0
    printed = capsys.readouterr()
    figures = printed_figures(printed.out)
    # the search, the found code's coarse pass, then seven levels for each code
    assert f"cpu of this corner: {1 + 40 + 7 * 40 * (1 + len(extra))} s" in printed.err
    assert figures["vce_peak_code0_v"] == pytest.approx(1.3, abs=2e-4)
    assert figures["vce_peak_code1_v"] == pytest.approx(1.35, abs=2e-4)
    assert figures["vce_peak_v"] == pytest.approx(1.3 + 0.05 * found_code, abs=2e-4)
    assert sorted({code for _, code, _ in amplifier.runs}) == sorted([found_code, *extra])
    # at fast_hot no code gets the high level, so Psat and the back-offs are not printed
    assert "psat_dbm" not in figures and not any(name.startswith("backoff") for name in figures)
    # only the found code gets a coarse pass; every code gets its small-signal level and six fine levels, centred on
    # its own P1dB because the estimate moves with the gain
    assert [run[1] for run in amplifier.runs if run[0] == "coarse"] == [found_code] * len(p1db.COARSE_DBM)
    for code in [found_code, *extra]:
        drives = sorted(drive for kind, level_code, drive in amplifier.runs if (kind, level_code) == ("level", code))
        assert len(drives) == 7 and drives[0] == p1db.SMALL_SIGNAL_DBM
        own = rapp_ip1db(amplifier.gain(code), PSAT_DBM)
        assert (drives[1] + drives[6]) / 2 == pytest.approx(own, abs=0.1)


def bench_rows(bench):
    config = tomllib.loads((ROOT / "signoff" / "copper_band.toml").read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    command = next(entry["command"] for entry in config["bench"] if entry["name"] == bench).split()
    assert command[:3] == ["python3", "-m", "copperband.p1db"]
    return command[3:], [row for row in limits["spec"] + config["spec"] if row["figure"].startswith(f"{bench}.")]


# make runs the p1db bench at tt, where signoff sim judges every row of the bench
@pytest.mark.parametrize("bench, every_row_at", [("p1db", "tt"), ("breakdown", None), ("held", None)])
def test_every_row_finds_its_figure(monkeypatch, tmp_path, capsys, bench, every_row_at):
    argv, rows = bench_rows(bench)
    assert rows
    corners = {corner for row in rows for corner in row["corners"]} | ({every_row_at} - {None})
    for corner in sorted(corners):
        (tmp_path / corner).mkdir()
        amplifier = Amplifier()
        command_environment(monkeypatch, tmp_path / corner, amplifier, corner=corner)
        assert p1db.main(argv) == 0
        printed = printed_figures(capsys.readouterr().out)
        judged = [row for row in rows if corner in row["corners"] or corner == every_row_at]
        missing = [row["name"] for row in judged if row["figure"].split(".", 1)[1] not in printed]
        assert not missing, f"{bench} at {corner} prints no figure for {missing}"
        assert amplifier.runs


def test_breakdown_rows_at_fast_hot_only():
    _, rows = bench_rows("breakdown")
    assert all(row["corners"] == ["fast_hot"] for row in rows)
    _, rows = bench_rows("held")
    assert all(row["corners"] == ["slow"] for row in rows)
    _, rows = bench_rows("p1db")
    assert not any("fast_hot" in row["corners"] for row in rows)


def test_main_fails_on_an_unsettled_level(monkeypatch, tmp_path, capsys):
    amplifier = Amplifier(fail_drive=IP1DB_DBM + 6.0)
    command_environment(monkeypatch, tmp_path, amplifier)
    assert p1db.main() == 1
    printed = capsys.readouterr()
    assert "=" not in printed.out
    assert f"{IP1DB_DBM + 8.0:+.2f} dBm failed" in printed.err


def test_main_fails_when_a_low_code_fails(monkeypatch, tmp_path, capsys):
    amplifier = Amplifier()
    command_environment(monkeypatch, tmp_path, amplifier, corner="fast_hot")
    level_of = amplifier.level

    def failing(folder, drive, code, *rest):
        if code == 0 and drive > -20:
            raise MeasurementError("ngspice exited with 1")
        return level_of(folder, drive, code, *rest)

    monkeypatch.setattr(p1db, "run_level", failing)
    assert p1db.main(["--low-codes"]) == 1
    assert "=" not in capsys.readouterr().out


def test_main_fails_on_a_garbled_search(monkeypatch, tmp_path, capsys):
    amplifier = Amplifier()
    command_environment(monkeypatch, tmp_path, amplifier)

    def garbled(folder, header, netlist, root):
        return p1db.read_search(SEARCH_LOG.replace("trim_code = 5", "trim_code = -1"))

    monkeypatch.setattr(p1db, "run_search", garbled)
    assert p1db.main() == 1
    printed = capsys.readouterr()
    assert "=" not in printed.out and "trim search chose code -1" in printed.err
    assert amplifier.runs == []


def test_main_fails_without_compression_in_the_coarse_pass(monkeypatch, tmp_path, capsys):
    amplifier = Amplifier()
    command_environment(monkeypatch, tmp_path, amplifier)
    monkeypatch.setattr(p1db, "run_coarse",
                        lambda folder, drive, code, *rest: p1db.Coarse(drive, drive + GAIN_DB - 10.0, 10.0))
    assert p1db.main() == 1
    printed = capsys.readouterr()
    assert "=" not in printed.out and "coarse pass" in printed.err
