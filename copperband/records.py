import argparse
import math
import re
import resource
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from . import model, p1db, rapp
from .compression import _levels, at_drive, compression
from .errors import BadRecord, MeasurementError, OutOfRange
from .fundamental import record as checked_record
from .wrdata import read_wrdata

CORNERS = {"tt": 1.2, "slow": 1.08, "fast": 1.32, "slow_cold": 1.08, "fast_hot": 1.32}  # supply, V
VCE_LIMIT = 1.6
JOBS = 2

# POWER SWEEP
# The drives run on a 0.5 dB grid from 30 dB below to 5 dB past the card's input P1dB. The sweep's own P1dB must
# then lie within 0.1 dB of the card's.
SWEEP_BELOW_DB = 30.0
SWEEP_ABOVE_DB = 5.0
SWEEP_STEP_DB = 0.5
CARD_AGREEMENT_DB = 0.1

# TWO TONES
# Each level runs 1 ns for the envelope filter (three poles of 50 ps) and then one envelope period, over which the
# tones and the third-order products are projected. Each tone's available power is set against the corner's input
# P1dB from the sweep.
TWO_TONE_CORNERS = ("tt", "slow")
SPACINGS = (10e6, 100e6)
TONE_OFFSETS_DB = (-25.0, -22.0, -19.0, -16.0, -13.0, -10.0, -7.0, -4.0, -1.0, 1.0)
SETTLE = 1e-9
BACKOFF_DB = 10.0
INTERCEPT_LEVELS = 3
SLOPE_RANGE = (1.5, 2.5)  # dB of IM3 per dB of tone power, for an intercept to be drawn
RAPP_AGREEMENT_DB = 0.1

SWEEP_COLUMNS = ("corner", "drive_dbm", "pout_dbm", "gain_db", "pae_pct", "vce_peak_v")
TWO_TONE_COLUMNS = ("corner", "spacing_mhz", "tone_dbm_in", "tone_dbm_out", "im3_dbc")
CARD = re.compile(r"^\.model\s+cband\s+copper_band_model\s+(.*)$")
SUPPLY = re.compile(r"(?im)^\s*\.param\s+vdd\s*=\s*(\S+)\s*$")


@dataclass(frozen=True)
class Crossing:
    drive_dbm: float
    pout_dbm: float


@dataclass(frozen=True)
class CornerFigures:
    corner: str
    vdd_v: float
    card_ip1db_dbm: float  # from the card's Rapp curve and gain
    ip1db_dbm: float  # from the sweep
    op1db_dbm: float
    gain_db: float
    psat_dbm: float  # highest output power in the sweep
    pae_peak_pct: float
    vce_p1db_v: float
    top_dbm: float
    vce_top_v: float
    crossing: Crossing  # None where the peak Vce never exceeds the limit


@dataclass(frozen=True)
class TwoToneLevel:
    tone_dbm_in: float  # each tone's available power
    tone_dbm_out: float  # mean of the two tones' output powers
    im3_dbc: float  # larger third-order product against the tone output
    rapp_im3_dbc: float  # the same from the card's AM-AM curve at baseband, nan where not worked out


@dataclass(frozen=True)
class Intercept:
    oip3_dbm: float
    slope: float  # dB of IM3 per dB of tone power over the levels used
    levels: int


# CARDS

def read_card(path):
    """The model's parameters from a card written by copperband.model, with every parameter present once."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BadRecord(f"{path}: can't be read ({error})") from None
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    match = CARD.match(lines[0]) if len(lines) == 1 else None
    if not match:
        raise BadRecord(f"{path}: not one .model line of copper_band_model")

    values = {}
    for word in match[1].split():
        name, equals, number = word.partition("=")
        if not equals or name in values:
            raise BadRecord(f"{path}: '{word}' is not a new name=value pair")
        try:
            values[name] = float(number)
        except ValueError:
            raise BadRecord(f"{path}: {name} is '{number}'") from None
        if not math.isfinite(values[name]):
            raise BadRecord(f"{path}: {name} is not finite")
    expected = {field.name for field in fields(model.Parameters)}
    if set(values) != expected:
        missing, unknown = sorted(expected - set(values)), sorted(set(values) - expected)
        raise BadRecord(f"{path}: missing {missing or 'none'}, unknown {unknown or 'none'}")
    return model.Parameters(**values)


def read_supply(path, corner):
    """The corner header's vdd, which must be the corner's supply."""
    path = Path(path)
    try:
        found = SUPPLY.findall(path.read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise BadRecord(f"{path}: can't be read ({error})") from None
    if len(found) != 1:
        raise BadRecord(f"{path}: sets vdd {len(found)} times, not once")
    try:
        vdd = float(found[0])
    except ValueError:
        raise BadRecord(f"{path}: vdd is '{found[0]}'") from None
    if not math.isclose(vdd, CORNERS[corner], abs_tol=1e-9):
        raise BadRecord(f"{path}: vdd is {vdd:g} V, not the {CORNERS[corner]:g} V of {corner}")
    return vdd


def corner_folder(cards, corner):
    return Path(cards) / "spec" / "model" / corner


def card_ip1db(params):
    """Input P1dB of the card's Rapp curve, the only compression in the model."""
    psat_dbm = 10 * math.log10(params.asat ** 2 / (2 * model.LOAD_OHM) / 1e-3)
    return psat_dbm + float(rapp.knee_db(1.0, params.smooth)) - params.gain_db


# POWER SWEEP

def sweep_drives(ip1db_dbm, below=SWEEP_BELOW_DB, above=SWEEP_ABOVE_DB, step=SWEEP_STEP_DB):
    low = math.floor((ip1db_dbm - below) / step) * step
    high = math.ceil((ip1db_dbm + above) / step) * step
    return tuple(low + index * step for index in range(round((high - low) / step) + 1))


def pae_pct(level):
    return 100 * (10 ** (level.pout_dbm / 10) - 10 ** (level.drive_dbm / 10)) / level.pdc_mw


def first_crossing(drive_dbm, pout_dbm, vce_v, limit=VCE_LIMIT):
    """Drive and output power where the peak Vce first exceeds the limit, linear in drive between the two levels
    that bracket it. None if no level exceeds it. The levels may come in any order."""
    drive = _levels(drive_dbm, "drive")
    pout = _levels(pout_dbm, "output power")
    vce = _levels(vce_v, "peak Vce")
    if not drive.size == pout.size == vce.size:
        raise BadRecord(f"{drive.size} drives against {pout.size} output powers and {vce.size} peaks")
    if drive.size < 2:
        raise BadRecord("fewer than two levels")
    order = np.argsort(drive, kind="stable")
    drive, pout, vce = drive[order], pout[order], vce[order]
    if np.any(np.diff(drive) == 0):
        raise BadRecord("a drive is repeated")

    above = np.flatnonzero(vce > limit)
    if above.size == 0:
        return None
    first = above[0]
    if first == 0:
        raise OutOfRange(f"the peak Vce is {vce[0]:.4g} V, past {limit:g} V, already at the lowest drive")
    share = (limit - vce[first - 1]) / (vce[first] - vce[first - 1])
    return Crossing(float(drive[first - 1] + share * (drive[first] - drive[first - 1])),
                    float(pout[first - 1] + share * (pout[first] - pout[first - 1])))


def corner_figures(corner, vdd, levels, card_ip1db_dbm):
    drives = [level.drive_dbm for level in levels]
    pouts = [level.pout_dbm for level in levels]
    peaks = [level.vce_peak_v for level in levels]
    found = compression(drives, pouts, [level.pdc_mw for level in levels], margin_db=p1db.MARGIN_DB)
    if abs(found.ip1db_dbm - card_ip1db_dbm) > CARD_AGREEMENT_DB:
        raise MeasurementError(f"{corner}: the sweep's input P1dB is {found.ip1db_dbm:.3f} dBm against "
                               f"{card_ip1db_dbm:.3f} dBm from the card")
    return CornerFigures(
        corner=corner, vdd_v=vdd, card_ip1db_dbm=card_ip1db_dbm, ip1db_dbm=found.ip1db_dbm,
        op1db_dbm=found.op1db_dbm, gain_db=found.gain_db, psat_dbm=found.psat_dbm, pae_peak_pct=found.pae_peak_pct,
        vce_p1db_v=at_drive(drives, peaks, found.ip1db_dbm), top_dbm=drives[-1], vce_top_v=peaks[-1],
        crossing=first_crossing(drives, pouts, peaks))


# TWO TONES

def two_tone_netlist(params, tone_dbm, spacing, vdd):
    amplitude = model.open_circuit_v(tone_dbm)
    return "\n".join([
        f"* copper-band model, two tones of {tone_dbm:+.3f} dBm available each, {spacing / 1e6:g} MHz apart",
        params.card(),
        f"VSUP vcc 0 dc {vdd:.6g}",
        f"Vlow drive middle dc 0 sin(0 {amplitude:.8g} {model.FREQUENCY - spacing / 2:.12g})",
        f"Vhigh middle 0 dc 0 sin(0 {amplitude:.8g} {model.FREQUENCY + spacing / 2:.12g})",
        "Rsource drive rfin 50",
        "Nmodel rfin rfout vcc vce cband",
        f"Rload rfout 0 {model.LOAD_OHM:g}",
        ".end",
    ]) + "\n"


def projection(time, value, frequencies, start, stop, samples_per_period=64):
    """Peak amplitudes of several frequencies over exactly start to stop.

    The window must hold a whole number of half periods of every frequency, which makes tones on the two-tone grid
    orthogonal over it. The record is interpolated linearly onto a uniform grid.
    """
    time, value = checked_record(time, value)
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    if not np.all(np.isfinite(frequencies) & (frequencies > 0)):
        raise BadRecord("a frequency is not a positive number")
    span = stop - start
    if not span > 0:
        raise OutOfRange(f"the window {start:g} to {stop:g} s is empty")
    slack = 1e-6 / frequencies.max()
    if start < time[0] - slack or stop > time[-1] + slack:
        raise OutOfRange(f"the record ({time[0]:g} to {time[-1]:g} s) doesn't cover {start:g} to {stop:g} s")
    halves = 2 * frequencies * span
    if np.any(np.abs(halves - np.round(halves)) > 1e-6):
        raise OutOfRange(f"{span:g} s is not a whole number of half periods of every frequency")

    # PROJECTION
    count = int(math.ceil(samples_per_period * frequencies.max() * span))
    grid = start + np.arange(count) * (span / count)
    samples = np.interp(grid, time, value)
    # Sums of products rather than np.dot, whose BLAS threads would spin on every core beside the two ngspice jobs
    amplitudes = []
    for frequency in frequencies:
        angle = 2 * np.pi * frequency * grid
        amplitudes.append(2.0 / count * math.hypot(np.sum(samples * np.cos(angle)), np.sum(samples * np.sin(angle))))
    return np.array(amplitudes)


def measure_two_tone(record, tone_dbm, spacing, settle=SETTLE, periods=1, center=model.FREQUENCY):
    missing = [name for name in ("time", "v(rfout)") if name not in record]
    if missing:
        raise BadRecord(f"the two-tone record lacks {', '.join(missing)}")
    stop = settle + periods / spacing
    offsets = np.array([-1.5, -0.5, 0.5, 1.5]) * spacing
    lower_product, lower, upper, upper_product = projection(record["time"], record["v(rfout)"], center + offsets,
                                                            settle, stop)
    if not (lower > 0 and upper > 0):
        raise MeasurementError(f"the model gives no tone output at {tone_dbm:+g} dBm a tone")
    product = max(lower_product, upper_product)
    if not product > 0:
        raise MeasurementError(f"the model gives no third-order product at {tone_dbm:+g} dBm a tone")
    tone = math.sqrt((lower ** 2 + upper ** 2) / 2)
    return TwoToneLevel(tone_dbm, 10 * math.log10(tone ** 2 / (2 * model.LOAD_OHM) / 1e-3),
                        20 * math.log10(product / tone), float("nan"))


def rapp_im3(params, tone_dbm, points=4096):
    """IM3 in dBc of the card's AM-AM curve, worked out on the two-tone envelope alone. The curve has no AM-PM and
    the envelope filter only delays the envelope at these spacings, so the model should give the same."""
    angle = 2 * np.pi * np.arange(points) / points
    envelope = 2 * rapp.amplitude_v(tone_dbm) * np.cos(angle)
    gain = 10 ** (params.gain_db / 20)
    squared = (gain * envelope / params.asat) ** 2
    output = gain * envelope / (1 + squared ** params.smooth) ** (0.5 / params.smooth)
    spectrum = np.abs(np.fft.rfft(output))
    return float(20 * math.log10(spectrum[3] / spectrum[1]))


def intercept(tone_dbm_in, tone_dbm_out, im3_dbc, count=INTERCEPT_LEVELS, slope_range=SLOPE_RANGE):
    """Output-referred IP3 from the lowest levels, with the tone line at a slope of one and the products at three.
    The levels may come in any order."""
    inputs = _levels(tone_dbm_in, "tone input")
    outputs = _levels(tone_dbm_out, "tone output")
    products = _levels(im3_dbc, "IM3")
    if not inputs.size == outputs.size == products.size:
        raise BadRecord(f"{inputs.size} tone inputs against {outputs.size} outputs and {products.size} IM3 values")
    if inputs.size < count or count < 2:
        raise BadRecord(f"{inputs.size} levels, fewer than the {max(count, 2)} an intercept needs")
    if np.any(products >= 0):
        raise BadRecord("an IM3 value is not below the tones")
    order = np.argsort(inputs, kind="stable")[:count]
    inputs, outputs, products = inputs[order], outputs[order], products[order]
    if np.any(np.diff(inputs) == 0):
        raise BadRecord("a tone level is repeated")

    slope = float(np.polyfit(inputs, products, 1)[0])
    if not slope_range[0] <= slope <= slope_range[1]:
        raise MeasurementError(f"IM3 rises {slope:.2f} dB per dB over the lowest {count} levels, outside "
                               f"{slope_range[0]:g} to {slope_range[1]:g}, so no intercept is drawn")
    return Intercept(float(np.mean(outputs - products / 2)), slope, count)


def run_two_tone_level(folder, osdi, params, tone_dbm, spacing, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model.cir").write_text(two_tone_netlist(params, tone_dbm, spacing, vdd))
    (folder / "run.sp").write_text(model.model_runner(osdi, "model.cir", stop=SETTLE + 1 / spacing))
    record = folder / "record.txt"
    record.unlink(missing_ok=True)
    p1db.simulate(folder, "run.sp")
    level = measure_two_tone(read_wrdata(record), tone_dbm, spacing)

    # A 10 MHz record comes to about 15 MB, so it is removed once read. The deck and log stay for a rerun.
    record.unlink()
    return TwoToneLevel(level.tone_dbm_in, level.tone_dbm_out, level.im3_dbc, rapp_im3(params, tone_dbm))


def check_rapp(corner, spacing, levels, tolerance=RAPP_AGREEMENT_DB):
    worst = max(abs(level.im3_dbc - level.rapp_im3_dbc) for level in levels)
    if not worst <= tolerance:
        raise MeasurementError(f"{corner}, {spacing / 1e6:g} MHz: IM3 differs from the card's AM-AM curve by "
                               f"{worst:.3f} dB")
    return worst


# TABLES

def write_table(path, comment, columns, rows):
    lines = [f"# {comment}", ",".join(columns)] + [",".join(row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path, columns):
    """A generated table: its comment, and its columns by name, the corner as text and the rest as finite numbers."""
    path = Path(path)
    try:
        lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise BadRecord(f"{path}: can't be read ({error})") from None
    if not lines or not lines[0].startswith("# Generated by"):
        raise BadRecord(f"{path}: doesn't begin with the line that says how it was generated")
    if len(lines) < 3:
        raise BadRecord(f"{path}: no rows")
    header = lines[1].split(",")
    if header != list(columns):
        raise BadRecord(f"{path}: the columns are {', '.join(header)}, not {', '.join(columns)}")

    table = {name: [] for name in columns}
    for line in lines[2:]:
        words = line.split(",")
        if len(words) != len(columns):
            raise BadRecord(f"{path}: '{line}' has {len(words)} fields, not {len(columns)}")
        if words[0] not in CORNERS:
            raise BadRecord(f"{path}: '{words[0]}' is not a corner")
        table[columns[0]].append(words[0])
        for name, word in zip(columns[1:], words[1:]):
            try:
                value = float(word)
            except ValueError:
                raise BadRecord(f"{path}: {name} is '{word}'") from None
            if not math.isfinite(value):
                raise BadRecord(f"{path}: {name} is not finite")
            table[name].append(value)
    return lines[0][1:].strip(), {name: (values if name == columns[0] else np.array(values))
                                  for name, values in table.items()}


def sweep_rows(sweeps):
    for corner, levels in sweeps.items():
        for level in levels:
            yield (corner, f"{level.drive_dbm:.2f}", f"{level.pout_dbm:.4f}", f"{level.pout_dbm - level.drive_dbm:.4f}",
                   f"{pae_pct(level):.4f}", f"{level.vce_peak_v:.5f}")


def two_tone_rows(records):
    for (corner, spacing), levels in records.items():
        for level in levels:
            yield (corner, f"{spacing / 1e6:g}", f"{level.tone_dbm_in:.3f}", f"{level.tone_dbm_out:.4f}",
                   f"{level.im3_dbc:.4f}")


# RUNS

def usage():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return np.array([children.ru_utime + children.ru_stime, own.ru_utime + own.ru_stime, clock.monotonic()])


def run_sweeps(folder, osdi, cards, supplies, estimates):
    sweeps = {}
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        for corner, params in cards.items():
            sweeps[corner] = model.model_sweep(pool, folder / corner, osdi, params, sweep_drives(estimates[corner]),
                                               supplies[corner])
    return sweeps


def run_two_tones(folder, osdi, cards, supplies, figures, spacing):
    jobs = []
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        for corner in TWO_TONE_CORNERS:
            anchor = round(figures[corner].ip1db_dbm, 1)
            for index, offset in enumerate(TONE_OFFSETS_DB):
                tone = anchor + offset
                job = pool.submit(run_two_tone_level, folder / corner / f"{spacing / 1e6:g}MHz" / f"level_{index}",
                                  osdi, cards[corner], tone, spacing, supplies[corner])
                jobs.append((corner, f"{corner} two tones {spacing / 1e6:g} MHz apart at {tone:+.2f} dBm", job))
        levels = p1db._gather([(label, job) for _, label, job in jobs], "two-tone levels")
    records = {}
    for (corner, _, _), level in zip(jobs, levels):
        records.setdefault((corner, spacing), []).append(level)
    return records


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m copperband.records",
                                     description="Power sweeps and two-tone records of the copper-band model")
    parser.add_argument("cards", type=Path, help="output folder of a signoff sim run of the model bench")
    parser.add_argument("out", type=Path, help="folder for sweep.csv and two_tone.csv")
    parser.add_argument("--work", type=Path, default=Path("build/records/runs"), help="folder for the ngspice runs")
    args = parser.parse_args(argv)
    command = " ".join(["python -m copperband.records", *(sys.argv[1:] if argv is None else argv)])
    comment = f"Generated by `{command}` from the model cards of {args.cards}; do not edit"

    try:
        osdi = (Path.cwd() / model.OSDI).resolve()
        if not osdi.is_file():
            raise MeasurementError(f"{osdi} is missing (make model builds it)")
        cards = {corner: read_card(corner_folder(args.cards, corner) / "model" / "model.card") for corner in CORNERS}
        supplies = {corner: read_supply(corner_folder(args.cards, corner) / "header.spice", corner)
                    for corner in CORNERS}
        args.out.mkdir(parents=True, exist_ok=True)
        work = args.work.resolve()

        # POWER SWEEPS, WRITTEN BEFORE THEY ARE JUDGED
        started = usage()
        estimates = {corner: card_ip1db(params) for corner, params in cards.items()}
        sweeps = run_sweeps(work / "sweep", osdi, cards, supplies, estimates)
        sweep_cost = usage() - started
        write_table(args.out / "sweep.csv", comment, SWEEP_COLUMNS, sweep_rows(sweeps))
        figures = {corner: corner_figures(corner, supplies[corner], sweeps[corner], estimates[corner])
                   for corner in CORNERS}

        # TWO TONES, ONE SPACING AT A TIME FOR THE CPU OF EACH
        records, tone_costs = {}, {}
        for spacing in SPACINGS:
            started = usage()
            records.update(run_two_tones(work / "two_tone", osdi, cards, supplies, figures, spacing))
            tone_costs[spacing] = usage() - started
        records = {(corner, spacing): records[(corner, spacing)] for corner in TWO_TONE_CORNERS for spacing in SPACINGS}
        write_table(args.out / "two_tone.csv", comment, TWO_TONE_COLUMNS, two_tone_rows(records))
        agreement = {key: check_rapp(*key, levels) for key, levels in records.items()}
        intercepts = {key: intercept([level.tone_dbm_in for level in levels], [level.tone_dbm_out for level in levels],
                                     [level.im3_dbc for level in levels])
                      for key, levels in records.items()}
        summary(figures, records, intercepts, agreement, sweeps, sweep_cost, tone_costs)
    except MeasurementError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


def summary(figures, records, intercepts, agreement, sweeps, sweep_cost, tone_costs):
    print(f"POWER SWEEPS ({SWEEP_STEP_DB:g} dB steps from {SWEEP_BELOW_DB:g} dB below to {SWEEP_ABOVE_DB:g} dB past "
          f"the input P1dB)")
    print(f"{'corner':<10} {'vdd':>5} {'IP1dB':>7} {'card':>7} {'gain':>6} {'OP1dB':>6} {'Psat':>6} {'PAE':>5} "
          f"{'Vce P1dB':>8} {'top':>6} {'Vce top':>7}  first past {VCE_LIMIT:g} V")
    for found in figures.values():
        crossing = (f"{found.crossing.drive_dbm:+.2f} dBm in, {found.crossing.pout_dbm:+.2f} dBm out"
                    if found.crossing else "never")
        print(f"{found.corner:<10} {found.vdd_v:5.2f} {found.ip1db_dbm:7.2f} {found.card_ip1db_dbm:7.2f} "
              f"{found.gain_db:6.2f} {found.op1db_dbm:6.2f} {found.psat_dbm:6.2f} {found.pae_peak_pct:5.2f} "
              f"{found.vce_p1db_v:8.4f} {found.top_dbm:6.1f} {found.vce_top_v:7.4f}  {crossing}")
    fast_hot = figures["fast_hot"]
    if fast_hot.crossing:
        print(f"fast_hot: the peak Vce first exceeds {VCE_LIMIT:g} V at {fast_hot.crossing.drive_dbm:+.2f} dBm of "
              f"drive, {fast_hot.crossing.drive_dbm - fast_hot.ip1db_dbm:+.2f} dB from the input P1dB, with "
              f"{fast_hot.crossing.pout_dbm:+.2f} dBm out")
    else:
        print(f"fast_hot: the peak Vce stays at or below {VCE_LIMIT:g} V up to {fast_hot.top_dbm:+.1f} dBm of drive "
              f"({fast_hot.vce_top_v:.4f} V there)")

    print(f"TWO TONES (IM3 with each tone {BACKOFF_DB:g} dB below the input P1dB, OIP3 from the lowest "
          f"{INTERCEPT_LEVELS} levels)")
    for (corner, spacing), levels in records.items():
        backoff = figures[corner].ip1db_dbm - BACKOFF_DB
        im3 = at_drive([level.tone_dbm_in for level in levels], [level.im3_dbc for level in levels], backoff)
        found = intercepts[(corner, spacing)]
        print(f"{corner:<10} {spacing / 1e6:3g} MHz: IM3 {im3:6.2f} dBc at {backoff:+.2f} dBm a tone, "
              f"OIP3 {found.oip3_dbm:+.2f} dBm, IM3 rising {found.slope:.3f} dB per dB, "
              f"within {agreement[(corner, spacing)]:.3f} dB of the card's AM-AM curve")

    print("CPU")
    runs = sum(len(levels) for levels in sweeps.values())
    print(f"sweeps: {sweep_cost[0]:.1f} s of ngspice in {runs} runs, {sweep_cost[1]:.1f} s of Python, "
          f"{sweep_cost[2]:.0f} s wall")
    for spacing, cost in tone_costs.items():
        runs = sum(len(levels) for (_, key), levels in records.items() if key == spacing)
        print(f"two tones {spacing / 1e6:g} MHz apart: {cost[0]:.1f} s of ngspice in {runs} runs, "
              f"{cost[1]:.1f} s of Python, {cost[2]:.0f} s wall")


if __name__ == "__main__":
    sys.exit(main())
