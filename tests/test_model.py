import cmath
import math
from dataclasses import asdict, fields

import numpy as np
import pytest

from copperband import BadRecord, MeasurementError
from copperband import model, p1db, rapp

STEP = 0.25e-12
OMEGA = 2 * np.pi * model.FREQUENCY

# OUTPUT STAGE RECORD
OUTPUT_V = (0.31, 0.52, 0.70, 0.81)
OUTPUT_RAD = (0.20, 0.25, 0.32, 0.41)
COLLECTOR_DC_V = (1.20, 1.18, 1.15, 1.11)
HARMONIC_V = ((0.40, 0.10, 0.05), (0.55, 0.14, 0.07), (0.62, 0.18, 0.09), (0.66, 0.22, 0.12))
HARMONIC_RAD = (2.60, -1.10, 0.70)
RAIL_A = (0.031, 0.034, 0.039, 0.045)
# Linear interpolation of 0.25 ps samples reads a tone of frequency f low by (pi f STEP)^2 / 3, 0.67 % at 180 GHz
PHASOR_WITHIN = 8e-3
# A crest between two 0.25 ps samples is missed by at most sum(|V_k| k^2) (OMEGA STEP / 2)^2 / 2, 1.4 mV here
PEAK_WITHIN = 2e-3

STAGE_LOG = """Reset re-loads circuit * copper-band output stage
stage_vc_op_v = 1.2100
stage_irail_op_a = 0.0300
stage_gain_db = 9.8700
Total analysis time (seconds) = 41
"""

CHAIN_LOG = """trim search: code 0 gives 17.1 dB at the lower band edge
trim search: code 5 gives 17.85 dB at the lower band edge
trim_code = 5
search_temp_c = 27
search_vdd_v = 1.2
trim_s21_low_db = 17.85
Reset re-loads circuit * copper-band trim search for p1db
chain_gain_db = 24.31
chain_phase_deg = -112.5
Total elapsed time (seconds) = 2.5
"""


def stepped(time, values, hold=model.STAGE_HOLD, rise=model.STAGE_RISE):
    """Per-level values held over each level and ramped in rise after it, as the staircase drive steps."""
    knots, points = [], []
    for index, value in enumerate(values):
        knots += [index * hold + (rise if index else 0.0), (index + 1) * hold]
        points += [value, value]
    return np.interp(time, knots, points)


def stage_record():
    time = np.arange(int(round(len(model.STAGE_DBM) * model.STAGE_HOLD / STEP)) + 1) * STEP
    angle = OMEGA * time
    collector = stepped(time, COLLECTOR_DC_V)
    for order, phase in zip(model.HARMONICS, HARMONIC_RAD):
        collector += stepped(time, [level[order - 1] for level in HARMONIC_V]) * np.cos(order * angle + phase)
    return {
        "time": time,
        "v(rfout)": stepped(time, OUTPUT_V) * np.sin(angle + stepped(time, OUTPUT_RAD)),
        "v(c4)": collector,
        "i(vsup)": -stepped(time, RAIL_A) + 0.004 * np.cos(angle),
    }


def crest(dc, magnitudes):
    angle = np.linspace(0, 2 * np.pi, 200001)
    return dc + sum(value * np.cos(order * angle + phase)
                    for order, value, phase in zip(model.HARMONICS, magnitudes, HARMONIC_RAD)).max()


# STAIRCASE

def test_open_circuit_voltage():
    assert model.open_circuit_v(0.0) == pytest.approx(math.sqrt(0.4), rel=1e-12)
    assert model.open_circuit_v(10.0) == pytest.approx(2 * rapp.amplitude_v(10.0), rel=1e-12)


def test_staircase():
    levels = (-7.0, -4.0, -1.0, 2.0)
    words = [float(word) for word in model.staircase(levels, hold=1.5e-9, rise=20e-12).split()]
    assert len(words) == 4 * len(levels)
    points = list(zip(words[0::2], words[1::2]))
    times = [time for time, _ in points]
    assert times == pytest.approx([0.0, 1.5e-9, 1.52e-9, 3e-9, 3.02e-9, 4.5e-9, 4.52e-9, 6e-9], rel=1e-6, abs=1e-18)
    assert points[0][0] == 0.0
    for index, level in enumerate(levels):
        assert points[2 * index][1] == pytest.approx(model.open_circuit_v(level), rel=1e-5)
        assert points[2 * index + 1][1] == points[2 * index][1]
    assert points[4][1] == pytest.approx(math.sqrt(0.4) * 10 ** (-1 / 20), rel=1e-5)


def test_staircase_defaults():
    words = model.staircase().split()
    assert len(words) == 4 * len(model.STAGE_DBM)
    assert float(words[-2]) == pytest.approx(len(model.STAGE_DBM) * model.STAGE_HOLD, rel=1e-6)


# OUTPUT STAGE MEASUREMENT

def test_measure_stage():
    stage = model.measure_stage(stage_record(), STAGE_LOG)
    assert (stage.gain_db, stage.collector_op_v, stage.rail_op_a) == (9.87, 1.21, 0.03)
    assert len(stage.levels) == len(model.STAGE_DBM)
    for index, level in enumerate(stage.levels):
        assert level.drive_dbm == model.STAGE_DBM[index]
        expected = OUTPUT_V[index] * cmath.exp(1j * (OUTPUT_RAD[index] - math.pi / 2))
        assert abs(level.output - expected) < PHASOR_WITHIN * OUTPUT_V[index]
        assert abs(cmath.phase(level.output / expected)) < 1e-4
        for order, (found, magnitude, phase) in enumerate(zip(level.collector, HARMONIC_V[index], HARMONIC_RAD), 1):
            assert abs(found - magnitude * cmath.exp(1j * phase)) < PHASOR_WITHIN * magnitude, order
        assert level.collector_dc_v == pytest.approx(COLLECTOR_DC_V[index], abs=1e-6)
        assert level.collector_peak_v == pytest.approx(crest(COLLECTOR_DC_V[index], HARMONIC_V[index]),
                                                       abs=PEAK_WITHIN)
        assert level.rail_a == pytest.approx(RAIL_A[index], abs=1e-9)
    last = len(model.STAGE_DBM) - 1
    assert model.pout_dbm(stage.levels[last]) == pytest.approx(10 * math.log10(OUTPUT_V[last] ** 2 / 100 / 1e-3),
                                                               abs=0.01)


@pytest.mark.parametrize("probe", ["time", *model.STAGE_PROBES])
def test_measure_stage_missing_column(probe):
    record = stage_record()
    del record[probe]
    with pytest.raises(BadRecord):
        model.measure_stage(record, STAGE_LOG)


@pytest.mark.parametrize("old, new", [
    ("stage_gain_db = 9.8700\n", ""),
    ("stage_vc_op_v = 1.2100\n", ""),
    ("stage_irail_op_a = 0.0300\n", "stage_irail_op_a = 0.0300\nstage_irail_op_a = 0.0300\n"),
    ("stage_gain_db = 9.8700\n", "stage_gain_db = 9.8700\nstage_gain_db = 9.9\n"),
    ("stage_vc_op_v = 1.2100", "stage_vc_op_v = nan"),
    ("stage_gain_db = 9.8700", "stage_gain_db = 9.87 dB"),
])
def test_measure_stage_log(old, new):
    assert old in STAGE_LOG
    with pytest.raises(BadRecord):
        model.measure_stage(stage_record(), STAGE_LOG.replace(old, new))


def test_measure_stage_without_output():
    record = stage_record()
    record["v(rfout)"] = np.zeros_like(record["time"])
    with pytest.raises(MeasurementError):
        model.measure_stage(record, STAGE_LOG)


# FIT

STAGE_GAIN_DB = 10.0
STAGE_PSAT_DBM = 8.5
STAGE_SMOOTH = 2.2
IDLE, RISE1, RISE2 = 0.030, 0.021, -0.004
VQ, DROP1, DROP2 = 1.21, 0.09, 0.015
RATIO_BASE = (1.8 * cmath.exp(2.5j), 0.6 * cmath.exp(-0.9j), 0.35 * cmath.exp(1.3j))
RATIO_SLOPE = (-0.3 + 0.2j, 0.1 - 0.15j, 0.05 + 0.08j)  # per volt of output amplitude
CHAIN = model.Chain(5, 27.0, 1.2, 17.85, 24.31, -112.5)


def ratio(order, amplitude):
    return RATIO_BASE[order - 1] + RATIO_SLOPE[order - 1] * amplitude


def synthetic_stage(drives=model.STAGE_DBM):
    """An output stage on a known Rapp curve, with harmonic ratios linear and rail and collector DC quartic in the
    output amplitude."""
    levels = []
    for index, drive in enumerate(drives):
        pout = float(rapp.output_dbm(drive, STAGE_GAIN_DB, STAGE_PSAT_DBM, STAGE_SMOOTH))
        amplitude = rapp.amplitude_v(pout)
        output = amplitude * cmath.exp(1j * (0.4 + 0.03 * index))
        collector = tuple(ratio(order, amplitude) * output ** order for order in model.HARMONICS)
        square = amplitude ** 2
        levels.append(model.StageLevel(drive, output, collector, VQ - DROP1 * square - DROP2 * square ** 2,
                                       1.6 + 0.05 * drive, IDLE + RISE1 * square + RISE2 * square ** 2))
    return model.Stage(STAGE_GAIN_DB, VQ, IDLE, tuple(levels))


def test_parameters():
    params, curve = model.parameters(CHAIN, synthetic_stage())
    ip1db = STAGE_PSAT_DBM + float(rapp.knee_db(1.0, STAGE_SMOOTH)) - STAGE_GAIN_DB
    assert model.STAGE_DBM[0] < ip1db < model.STAGE_DBM[-1]
    assert curve.op1db_dbm == pytest.approx(ip1db + STAGE_GAIN_DB - 1.0, abs=1e-3)
    assert (params.gain_db, params.phase_deg) == (24.31, -112.5)
    assert params.asat == pytest.approx(rapp.amplitude_v(STAGE_PSAT_DBM), rel=2e-4)  # 1e-3 dB in Psat
    assert params.smooth == pytest.approx(STAGE_SMOOTH, rel=1e-3)
    assert (params.idle, params.rise1, params.rise2) == pytest.approx((IDLE, RISE1, RISE2), abs=1e-9)
    assert (params.vq, params.drop1, params.drop2) == pytest.approx((VQ, DROP1, DROP2), abs=1e-9)
    anchor = rapp.amplitude_v(ip1db + STAGE_GAIN_DB - 1.0)
    for order in model.HARMONICS:
        expected = ratio(order, anchor)
        assert getattr(params, f"h{order}_mag") == pytest.approx(abs(expected), rel=1e-4)
        assert getattr(params, f"h{order}_deg") == pytest.approx(math.degrees(cmath.phase(expected)), abs=1e-3)
    # the anchor is the stage's OP1dB amplitude, not Psat's
    assert abs(ratio(1, rapp.amplitude_v(STAGE_PSAT_DBM)) - ratio(1, anchor)) > 0.01


def test_parameters_in_any_order():
    stage = synthetic_stage()
    reverse = model.Stage(stage.gain_db, stage.collector_op_v, stage.rail_op_a, stage.levels[::-1])
    rising, rising_curve = model.parameters(CHAIN, stage)
    falling, falling_curve = model.parameters(CHAIN, reverse)
    assert falling_curve == rising_curve
    assert asdict(falling) == pytest.approx(asdict(rising), rel=1e-9, abs=1e-12)


def test_stage_vce_peak():
    stage = synthetic_stage()
    _, curve = model.parameters(CHAIN, stage)
    assert model.stage_vce_peak(stage, curve) == pytest.approx(1.6 + 0.05 * curve.ip1db_dbm, abs=1e-9)


def test_card():
    params, _ = model.parameters(CHAIN, synthetic_stage())
    card = params.card()
    words = card.split()
    assert words[:3] == [".model", "cband", "copper_band_model"]
    values = dict(word.split("=") for word in words[3:])
    assert list(values) == [field.name for field in fields(model.Parameters)]
    for name, value in asdict(params).items():
        assert float(values[name]) == pytest.approx(value, rel=1e-7)
    assert params.card("other").startswith(".model other copper_band_model ")


# MODEL RUN

def model_record(amplitude=0.6, rail_a=0.075, vce_dc=1.25, vce_swing=0.9):
    time = np.arange(int(round(model.MODEL_TIME / STEP)) + 1) * STEP
    angle = OMEGA * time
    growth = np.minimum(1.0, 0.5 + time / 1.5e-9)
    return {
        "time": time,
        "v(rfout)": amplitude * growth * np.cos(angle + 0.3),
        "v(vce)": vce_dc + vce_swing * growth * np.cos(angle - 2.8),
        "i(vsup)": -rail_a + 0.01 * np.sin(angle),
    }


def test_measure_model():
    found = model.measure_model(model_record(), -12.0, 1.2)
    assert found.drive_dbm == -12.0
    assert found.pout_dbm == pytest.approx(10 * math.log10(0.6 ** 2 / 100 / 1e-3), abs=0.01)
    assert found.pdc_mw == pytest.approx(90.0, rel=1e-6)
    assert found.vce_peak_v == pytest.approx(2.15, abs=PEAK_WITHIN)


@pytest.mark.parametrize("probe", ["time", *model.MODEL_PROBES])
def test_measure_model_missing_column(probe):
    record = model_record()
    del record[probe]
    with pytest.raises(BadRecord):
        model.measure_model(record, -12.0, 1.2)


def test_measure_model_without_output_or_rail():
    with pytest.raises(MeasurementError):
        model.measure_model(model_record(amplitude=0.0), -12.0, 1.2)
    with pytest.raises(MeasurementError):
        model.measure_model(model_record(rail_a=-0.01), -12.0, 1.2)


# MODEL FIGURES

CHAIN_GAIN_DB = 24.0
CHAIN_PSAT_DBM = 14.0
# Linear interpolation across the 1.5 dB fine steps reads P1dB low on a Rapp curve of p = 2, by 0.0816 dB when it
# falls midway between two levels
INTERPOLATION_DB = 0.082
SMALL_SIGNAL_DB = 1e-5  # the -40 dBm level has already dropped 2.2e-6 dB


def model_levels(offset_db):
    ip1db = CHAIN_PSAT_DBM + float(rapp.knee_db(1.0, 2.0)) - CHAIN_GAIN_DB
    fine, high = p1db.placement(ip1db + offset_db)
    drives = (p1db.SMALL_SIGNAL_DBM, *fine, *high)
    pout = rapp.output_dbm(drives, CHAIN_GAIN_DB, CHAIN_PSAT_DBM, 2.0)
    levels = [model.ModelLevel(drive, float(power), 60.0 + 2.0 * (drive + 40), 1.4 + 0.03 * drive)
              for drive, power in zip(drives, pout)]
    return ip1db, levels


@pytest.mark.parametrize("offset_db", [-0.75, -0.4, 0.0, 0.3, 0.75, 1.2, -3.7, 3.7])
def test_model_figures(offset_db):
    ip1db, levels = model_levels(offset_db)
    figures = model.model_figures(levels)
    assert -INTERPOLATION_DB <= figures["op1db_dbm"] - (ip1db + CHAIN_GAIN_DB - 1.0) <= SMALL_SIGNAL_DB
    assert figures["op1db_dbm"] == pytest.approx(figures["ip1db_dbm"] + figures["gain_db"] - 1.0, abs=1e-12)
    assert figures["gain_db"] == pytest.approx(CHAIN_GAIN_DB, abs=1e-4)
    assert figures["vce_peak_v"] == pytest.approx(1.4 + 0.03 * figures["ip1db_dbm"], abs=1e-9)
    assert figures["vce_peak_v"] == pytest.approx(1.4 + 0.03 * ip1db, abs=0.03 * INTERPOLATION_DB)
    assert figures["psat_dbm"] == pytest.approx(levels[-1].pout_dbm, abs=1e-12)


def test_model_figures_without_compression():
    _, levels = model_levels(0.0)
    flat = [model.ModelLevel(level.drive_dbm, level.drive_dbm + CHAIN_GAIN_DB, level.pdc_mw, level.vce_peak_v)
            for level in levels]
    with pytest.raises(MeasurementError):
        model.model_figures(flat)


# CHAIN LOG

def test_read_chain():
    chain = model.read_chain(CHAIN_LOG)
    assert chain == model.Chain(5, 27.0, 1.2, 17.85, 24.31, -112.5)
    assert isinstance(chain.code, int)


@pytest.mark.parametrize("old, new", [
    ("trim_code = 5\n", ""),
    ("trim_s21_low_db = 17.85\n", ""),
    ("chain_gain_db = 24.31\n", ""),
    ("chain_phase_deg = -112.5\n", ""),
    ("trim_code = 5", "trim_code = 9"),
    ("search_vdd_v = 1.2", "search_vdd_v = 1.2 V"),
    ("chain_gain_db = 24.31", "chain_gain_db = inf"),
    ("chain_phase_deg = -112.5", "chain_phase_deg = -112.5 deg"),
    ("chain_phase_deg = -112.5", "chain_phase_deg ="),
    ("chain_gain_db = 24.31\n", "chain_gain_db = 24.31\nchain_gain_db = 24.31\n"),
])
def test_read_chain_missing_or_garbled(old, new):
    assert old in CHAIN_LOG
    with pytest.raises(BadRecord):
        model.read_chain(CHAIN_LOG.replace(old, new))


# LEVELS OF A FURTHER STEPPED RUN

def stage_with_drops(drops, drives=model.STAGE_DBM, gain_db=8.0):
    levels = []
    for drive, drop in zip(drives, drops):
        amplitude = rapp.amplitude_v(drive + gain_db - drop)
        levels.append(model.StageLevel(drive, complex(amplitude), (0j, 0j, 0j), 1.1, 1.2, 0.05))
    return model.Stage(gain_db, 1.1, 0.05, tuple(levels))


@pytest.mark.parametrize("order", [1, -1])
def test_extension(order):
    spacing = model.STAGE_DBM[1] - model.STAGE_DBM[0]
    count = len(model.STAGE_DBM)

    def arranged(drops):
        stage = stage_with_drops(drops)
        return model.Stage(stage.gain_db, stage.collector_op_v, stage.rail_op_a, stage.levels[::order])

    # Bracketed: no further run
    assert model.extension(arranged([0.3, 0.9, 1.6][:count] + [2.5] * (count - 3))) is None

    # Too little drop: upwards from the top level
    upwards = model.extension(arranged([0.1, 0.3, 0.8][:count] + [0.9] * (count - 3)))
    assert upwards == pytest.approx([model.STAGE_DBM[-1] + spacing * index for index in range(count)])

    # Past 1 dB at the bottom level: downwards, ending at it
    downwards = model.extension(arranged([1.2, 2.0, 3.1][:count] + [4.0] * (count - 3)))
    assert downwards == pytest.approx([model.STAGE_DBM[0] - spacing * (count - 1 - index) for index in range(count)])


class Stop(Exception):
    pass


def stopping_simulate(decks, stops):
    """A simulate that stops on a time step too small for its first stops runs, then raises Stop."""

    def simulate(folder, name, record=True):
        decks.append((folder / name).read_text())
        if len(decks) <= stops:
            (folder / "ngspice.log").write_text(f"run {len(decks)}\n")
            (folder / "ngspice.err").write_text("doAnalyses: TRAN:  Timestep too small; time = 1.52e-09\n")
            raise MeasurementError("ngspice exited with 1")
        raise Stop

    return simulate


def test_model_decks_stay_on_sparse(tmp_path):
    # KLU stopped the chain and the output-stage run on six mismatch samples, so only the p1db levels take it
    for deck in (model.chain_deck(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path),
                 model.stage_deck(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 5)):
        assert "klu" not in deck


def options_line(deck):
    return next(line for line in deck.splitlines() if line.startswith(".options"))


def test_run_stage_repeats_with_rshunt_on_a_time_step_too_small(monkeypatch, tmp_path, capsys):
    decks = []
    monkeypatch.setattr(p1db, "simulate", stopping_simulate(decks, 1))
    with pytest.raises(Stop):
        model.run_stage(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1)
    assert [options_line(deck) for deck in decks] == [".options reltol=0.0001", ".options reltol=0.0001 rshunt=1e12"]
    assert (tmp_path / "ngspice_trapezoidal.log").read_text() == "run 1\n"
    assert "run again with 1e12 ohm from every node to ground" in capsys.readouterr().err


def test_run_stage_repeats_with_gear_last(monkeypatch, tmp_path, capsys):
    decks = []
    monkeypatch.setattr(p1db, "simulate", stopping_simulate(decks, 2))
    with pytest.raises(Stop):
        model.run_stage(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1)
    assert [options_line(deck) for deck in decks][1:] == [".options reltol=0.0001 rshunt=1e12",
                                                          ".options reltol=0.0001 method=gear"]
    assert (tmp_path / "ngspice_trapezoidal.log").read_text() == "run 1\n"
    assert (tmp_path / "ngspice_rshunt.log").read_text() == "run 2\n"
    assert "run again with gear" in capsys.readouterr().err


def test_run_stage_fails_when_every_retry_stops(monkeypatch, tmp_path):
    decks = []
    monkeypatch.setattr(p1db, "simulate", stopping_simulate(decks, 3))
    with pytest.raises(MeasurementError):
        model.run_stage(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1)
    assert len(decks) == len(model.STAGE_RETRIES)


def test_run_stage_other_failures_are_not_repeated(monkeypatch, tmp_path):
    calls = []

    def simulate(folder, name, record=True):
        calls.append(name)
        (folder / "ngspice.err").write_text("Error: no such model\n")
        raise MeasurementError("ngspice exited with 1")

    monkeypatch.setattr(p1db, "simulate", simulate)
    with pytest.raises(MeasurementError):
        model.run_stage(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1)
    assert calls == ["stage.sp"]
