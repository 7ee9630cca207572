import math
from pathlib import Path

import numpy as np
import pytest

from copperband import MeasurementError, NoCompression, NotSettled
from copperband import p1db

ROOT = Path(__file__).resolve().parents[1]


def write_record(folder, output_amplitude, rail_amplitude=0.0, settle_ns=3, stop_ns=6):
    """A level's record whose output steps to its final amplitude at settle_ns."""
    step = 1 / p1db.FREQUENCY / 64
    time = np.arange(int(round(stop_ns * 1e-9 / step)) + 1) * step
    angle = 2 * np.pi * p1db.FREQUENCY * time
    growth = np.where(time < settle_ns * 1e-9 - 1e-15, 0.5 + 0.5 * time / (settle_ns * 1e-9), 1.0)
    columns = {
        "time": time,
        "v(rfout)": output_amplitude * growth * np.sin(angle),
        "v(xdut.c4)": 1.2 + 0.3 * growth * np.sin(angle),
        "i(vrail)": -0.080 + rail_amplitude * np.sin(angle),
    }
    for stage in p1db.DRIVERS:
        columns[f"v(xdut.b{stage})"] = 0.85 + 0.01 * stage * np.sin(angle)
        columns[f"v(xdut.c{stage})"] = 1.2 + 0.05 * stage * np.sin(angle)
    lines = [" ".join(columns)] + [" ".join(f"{value:.10e}" for value in row) for row in zip(*columns.values())]
    (folder / "record.txt").write_text("\n".join(lines) + "\n")


def level(drive, base, collector):
    return p1db.Level(drive, 0.0, 90.0, 1.3, tuple(base), tuple(collector), 5.0, 1.0)


# DECK

def test_deck_drive_and_parts():
    text = p1db.deck(-10.0, Path("/h/header.spice"), Path("/h/cells.spice"), ROOT)
    assert "sin(0 0.2 6e+10)" in text  # 0.1 mW available from 50 ohm is 0.2 V peak open-circuit
    for name in p1db.CIRCUITS:
        assert f'.include "{ROOT}/circuits/{name}.spice"' in text
    assert '.include "/h/header.spice"' in text and '.include "/h/cells.spice"' in text
    for line in ("Vrail vsup 0 dc {vdd}", "Lbond vsup bond 1n", "Rbond bond vcc 0.2", "Rsource drive rfin 50",
                 "Rload rfout 0 50", "xdut rfin rfout vcc 0 trim0 trim1 trim2 copper_band", "set num_threads=1"):
        assert line in text
    assert "stop when time > 1e-09" in text and "resume" in text and "tran 2.5e-13 3e-08 0 2.5e-13" in text


def test_deck_stops_when_three_windows_agree():
    text = p1db.deck(-10.0, Path("/h/header.spice"), Path("/h/cells.spice"), ROOT)
    assert ("if step_db <= 0.04 and reach_db <= 0.04 and before_db <= 0.04 and step_v <= 0.004 and reach_v <= 0.004 "
            "and before_v <= 0.004") in text
    assert "if k > 2" in text
    assert "let reach_db = abs(20*log10(amplitude/amplitude_2))" in text
    assert "let before_db = abs(20*log10(amplitude_1/amplitude_2))" in text


def test_levels_bracket_and_reach():
    assert p1db.LEVELS_DBM[0] <= -30
    assert list(p1db.LEVELS_DBM) == sorted(p1db.LEVELS_DBM)
    assert len(p1db.LEVELS_DBM) == 7
    assert p1db.LEVELS_DBM[1] <= -16 and p1db.LEVELS_DBM[-2] >= -8 and p1db.LEVELS_DBM[-1] >= p1db.LEVELS_DBM[-2] + 3


# ONE LEVEL FROM ITS RECORD

def test_measure_power_and_rail(tmp_path):
    write_record(tmp_path, 0.5, settle_ns=3)
    found = p1db.measure(tmp_path, -12.0, 1.2, "Total analysis time (seconds) = 12.5\n")
    assert found.pout_dbm == pytest.approx(10 * math.log10(0.5 ** 2 / 100 / 1e-3), abs=0.01)
    assert found.pdc_mw == pytest.approx(96.0, rel=1e-6)
    assert found.vce_peak_v == pytest.approx(1.5, abs=1e-3)
    assert found.settled_ns == pytest.approx(6.0)  # windows 3 to 5 are the first three that agree
    assert found.cpu_s == 12.5
    assert found.collector_dbv[2] - found.collector_dbv[0] == pytest.approx(20 * math.log10(3), abs=0.01)


def test_measure_unsettled(tmp_path):
    write_record(tmp_path, 0.5, settle_ns=40, stop_ns=30)
    with pytest.raises(NotSettled):
        p1db.measure(tmp_path, -12.0, 1.2, "")


def test_measure_missing_probe(tmp_path):
    write_record(tmp_path, 0.5)
    text = (tmp_path / "record.txt").read_text().replace("v(xdut.c4)", "v(xdut.c5)", 1)
    (tmp_path / "record.txt").write_text(text)
    with pytest.raises(MeasurementError):
        p1db.measure(tmp_path, -12.0, 1.2, "")


# DRIVER BACK-OFF

def test_backoff_of_a_compressing_driver():
    drives = [-35.0, -19.0, -16.0, -14.0, -12.0, -9.0, -6.0]
    base = [drive - 20 for drive in drives]
    drop = [0.0, 0.0, 0.1, 0.2, 0.4, 0.8, 1.6]
    collector = [b + 10 - d for b, d in zip(base, drop)]
    levels = [level(drive, [b] * 3, [c] * 3) for drive, b, c in zip(drives, base, collector)]
    # own 1 dB point at a base of -28.25 dBV and a collector of -19.25 dBV, against -24.2 dBV at -14 dBm drive
    assert p1db.backoff(levels, 2, -14.0) == pytest.approx(-19.25 - (-24.2), abs=1e-9)


def test_backoff_of_a_driver_that_never_compresses():
    drives = [-35.0, -19.0, -16.0, -14.0, -12.0, -9.0, -6.0]
    levels = [level(drive, [drive - 20] * 3, [drive - 10] * 3) for drive in drives]
    with pytest.raises(NoCompression):
        p1db.backoff(levels, 1, -14.0)


def test_backoff_bound_of_a_driver_that_never_compresses():
    drives = [-35.0, -19.0, -16.0, -14.0, -12.0, -9.0, -6.0]
    levels = [level(drive, [drive - 20] * 3, [drive - 10] * 3) for drive in drives]
    # the top level's collector is -16 dBV, against -24 dBV at -14 dBm drive and -19 dBV at -9 dBm
    assert p1db.backoff_bound(levels, 1, -14.0) == pytest.approx(8.0, abs=1e-9)
    assert p1db.backoff_bound(levels, 1, -9.0) == pytest.approx(3.0, abs=1e-9)


def test_backoff_bound_needs_a_rising_collector():
    drives = [-35.0, -19.0, -16.0, -14.0, -12.0, -9.0, -6.0]
    collector = [drive - 10 for drive in drives]
    collector[-1] = collector[-2] - 0.5
    levels = [level(drive, [drive - 20] * 3, [c] * 3) for drive, c in zip(drives, collector)]
    with pytest.raises(MeasurementError):
        p1db.backoff_bound(levels, 1, -14.0)


# COMMAND

def test_main_without_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert p1db.main() == 1
    assert "=" not in capsys.readouterr().out


def rapp_levels():
    drives = list(p1db.LEVELS_DBM)
    gains = [19.0, 18.9, 18.7, 18.3, 17.6, 15.5, 13.0]
    return [p1db.Level(drive, drive + gain, 100.0 + 5 * index, 1.3 + 0.02 * index,
                       (drive - 20,) * 3, (drive - 10,) * 3, 5.0, 1.0)
            for index, (drive, gain) in enumerate(zip(drives, gains))]


def command_environment(monkeypatch, tmp_path):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("*\n")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.chdir(ROOT)


def test_main_prints_figures(monkeypatch, tmp_path, capsys):
    command_environment(monkeypatch, tmp_path)
    by_drive = {level.drive_dbm: level for level in rapp_levels()}
    monkeypatch.setattr(p1db, "run_level", lambda folder, drive, *rest: by_drive[drive])
    assert p1db.main() == 0
    printed = capsys.readouterr()
    # 1 dB of drop at -12 + 0.3 / 0.7 * 2.5 dBm, where the gain is 18 dB
    assert "op1db_dbm = 7.0714" in printed.out
    assert "vce_peak_v = 1.3686" in printed.out
    assert "psat_dbm = 13.0000" in printed.out
    # S1 never compresses here: its collector rises from -20.93 dBV at the chain's 1 dB point to -10 dBV at the top
    assert "backoff_s1_db = 10.9286" in printed.out and "backoff_s1_is_bound = 1.0000" in printed.out
    assert "S1 does not compress" in printed.err


def test_main_fails_on_an_unsettled_level(monkeypatch, tmp_path, capsys):
    command_environment(monkeypatch, tmp_path)
    by_drive = {level.drive_dbm: level for level in rapp_levels()}

    def run_level(folder, drive, *rest):
        if drive == -9.5:
            raise NotSettled("no two successive windows agree")
        return by_drive[drive]

    monkeypatch.setattr(p1db, "run_level", run_level)
    assert p1db.main() == 1
    printed = capsys.readouterr()
    assert "=" not in printed.out
    assert "-9.5 dBm" in printed.err
