import math
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from . import p1db, rapp
from .compression import at_drive, compression
from .errors import BadRecord, MeasurementError
from .fundamental import fundamental
from .wrdata import read_values, read_wrdata

FREQUENCY = 60e9
LOAD_OHM = 50.0
OSDI = Path("build/model/copper_band.osdi")

# OUTPUT STAGE RUN
# One transient from the operating point steps the drive at the third stage's source every 1.5 ns, and the last
# 0.3 ns of each step is read. At fast_hot the output stage's current takes about 2 ns to follow a step, and shorter
# steps read it compressed early (failure notes, Behavioural model). The levels bracket the pair's 1 dB point,
# which the sign-off runs found from -4.1 dBm (fast) to -0.2 dBm (a slow sample).
STAGE_DBM = (-5.5, -2.5, 0.5)
# A stage whose 1 dB point lies outside the levels gets another stepped run of as many levels, continuing from the
# top level upwards or from the bottom level downwards, at most twice.
STAGE_EXTRA_RUNS = 2
STAGE_HOLD = 1.5e-9
STAGE_READ = 0.3e-9
STAGE_RISE = 20e-12
STAGE_STEP = 0.5e-12
HARMONICS = (1, 2, 3)
STAGE_PROBES = ("v(rfout)", "v(c4)", "i(vsup)")

# MODEL RUN
# The model's envelope filter settles within 0.75 ns, so each level runs 2 ns and is read over its last 0.5 ns.
MODEL_TIME = 2e-9
MODEL_READ = 0.5e-9
MODEL_PROBES = ("v(rfout)", "v(vce)", "i(vsup)")

CHAIN_FIGURES = ("chain_gain_db", "chain_phase_deg")
STAGE_FIGURES = ("stage_gain_db", "stage_vc_op_v", "stage_irail_op_a")
JOBS = int(os.environ.get("P1DB_JOBS", "8"))


@dataclass(frozen=True)
class Chain:
    code: int
    temp_c: float
    vdd_v: float
    s21_low_db: float
    gain_db: float  # |S21| at 60 GHz, at the corner, on the code found
    phase_deg: float


@dataclass(frozen=True)
class StageLevel:
    drive_dbm: float
    output: complex  # phasor of v(rfout)
    collector: tuple  # phasors of v(c4) at 1, 2 and 3 times the carrier
    collector_dc_v: float
    collector_peak_v: float
    rail_a: float


@dataclass(frozen=True)
class Stage:
    gain_db: float  # small-signal, from the ac run
    collector_op_v: float
    rail_op_a: float
    levels: tuple


@dataclass(frozen=True)
class Parameters:
    gain_db: float
    phase_deg: float
    asat: float
    smooth: float
    idle: float
    rise1: float
    rise2: float
    vq: float
    drop1: float
    drop2: float
    h1_mag: float
    h1_deg: float
    h2_mag: float
    h2_deg: float
    h3_mag: float
    h3_deg: float

    def card(self, name="cband"):
        values = " ".join(f"{key}={value:.8g}" for key, value in asdict(self).items())
        return f".model {name} copper_band_model {values}"


@dataclass(frozen=True)
class ModelLevel:
    drive_dbm: float
    pout_dbm: float
    pdc_mw: float
    vce_peak_v: float


# CHAIN: TRIM SEARCH AND SMALL SIGNAL

def chain_deck(header, netlist, root):
    text = p1db.search_deck(header, netlist, root)
    ac = [
        ".control",
        "* S21 AT THE CARRIER, AT THE CORNER, ON THE CODE FOUND",
        "ac lin 3 59g 61g",
        "let s21 = 2*v(rfout)",
        "let s21_db = db(s21)",
        "let s21_angle = cph(s21)",
        "let chain_gain_db = s21_db[1]",
        "let chain_phase_deg = 180/pi*s21_angle[1]",
        "echo \"chain_gain_db = $&chain_gain_db\"",
        "echo \"chain_phase_deg = $&chain_phase_deg\"",
        "rusage",
        ".endc",
    ]
    head, tail = text.rsplit(".control\nrusage\n.endc\n", 1)
    return head + "\n".join(ac) + "\n" + tail


def read_chain(text):
    search = p1db.read_search(text)
    found = p1db.printed_once(text, CHAIN_FIGURES, "the chain's small-signal run")
    return Chain(search.code, search.temp_c, search.vdd_v, search.s21_low_db, found["chain_gain_db"],
                 found["chain_phase_deg"])


def run_chain(folder, header, netlist, root):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "chain.sp").write_text(chain_deck(header, netlist, root))
    return read_chain(p1db.simulate(folder, "chain.sp", record=False))


# OUTPUT STAGE ALONE

def open_circuit_v(drive_dbm, source_ohm=50.0):
    """Peak open-circuit voltage of a source that has this available power."""
    return math.sqrt(8 * source_ohm * 1e-3 * 10 ** (drive_dbm / 10))


def staircase(levels_dbm=STAGE_DBM, hold=STAGE_HOLD, rise=STAGE_RISE):
    points = []
    for index, level in enumerate(levels_dbm):
        amplitude = open_circuit_v(level)
        start = index * hold
        points.append((start + (rise if index else 0.0), amplitude))
        points.append((start + hold, amplitude))
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def stage_deck(header, netlist, root, code, levels_dbm=STAGE_DBM):
    bits = p1db.trim_bits(code)
    stop = len(levels_dbm) * STAGE_HOLD
    lines = [f"* copper-band output stage driven by the third stage, drive stepped from {levels_dbm[0]:+g} to "
             f"{levels_dbm[-1]:+g} dBm, trim code {code}"]
    lines += [f'.include "{path}"' for path in (header, netlist, *(root / "circuits" / f"{name}.spice" for name in
                                                                  ("match_23", "match_34", "match_out", "emitter_return")))]
    lines += [
        f".options reltol={p1db.RELTOL:g}",
        "",
        "VSUP vsup 0 dc {vdd}",
        *(f"Etrim{pin} trim{pin} 0 vsup 0 {bit}" for pin, bit in enumerate(bits)),
        "",
        "* DRIVE",
        "* The envelope steps between levels in 20 ps. VAC serves the ac run only.",
        f"Venv envelope 0 pwl({staircase(levels_dbm)})",
        f"Bdrive carrier 0 V = v(envelope)*sin(2*pi*{FREQUENCY:.6g}*time)",
        "VAC drive carrier dc 0 ac 1",
        f'.include "{root / "benches" / "output_stage.inc"}"',
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=10",
        "op",
        "let stage_vc_op_v = v(c4)",
        "let stage_irail_op_a = -i(vsup)",
        "echo \"stage_vc_op_v = $&stage_vc_op_v\"",
        "echo \"stage_irail_op_a = $&stage_irail_op_a\"",
        "ac lin 3 59g 61g",
        "let stage_s21_db = db(2*v(rfout))",
        "let stage_gain_db = stage_s21_db[1]",
        "echo \"stage_gain_db = $&stage_gain_db\"",
        "save " + " ".join(STAGE_PROBES),
        f"tran {STAGE_STEP:.6g} {stop:.6g} 0 {STAGE_STEP:.6g}",
        "wrdata record.txt " + " ".join(STAGE_PROBES),
        "rusage",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def phasor(time, value, frequency, start, stop):
    tone = fundamental(time, value, frequency, start, stop)
    return tone.amplitude * np.exp(1j * tone.phase), tone.mean


def measure_stage(record, text, levels_dbm=STAGE_DBM, hold=STAGE_HOLD, read=STAGE_READ):
    missing = [name for name in ("time", *STAGE_PROBES) if name not in record]
    if missing:
        raise BadRecord(f"the output stage's record lacks {', '.join(missing)}")
    found = p1db.printed_once(text, STAGE_FIGURES, "the output stage's run")
    time = record["time"]
    levels = []
    for index, drive in enumerate(levels_dbm):
        stop = (index + 1) * hold
        start = stop - read
        output, _ = phasor(time, record["v(rfout)"], FREQUENCY, start, stop)
        collector = tuple(complex(phasor(time, record["v(c4)"], harmonic * FREQUENCY, start, stop)[0])
                          for harmonic in HARMONICS)
        _, collector_dc = phasor(time, record["v(c4)"], FREQUENCY, start, stop)
        _, rail = phasor(time, record["i(vsup)"], FREQUENCY, start, stop)
        inside = (time >= start) & (time <= stop)
        if not abs(output) > 0:
            raise MeasurementError(f"the output stage gives no output at {drive:+g} dBm")
        levels.append(StageLevel(drive, complex(output), collector, float(collector_dc),
                                 float(np.max(record["v(c4)"][inside])), float(-rail)))
    return Stage(found["stage_gain_db"], found["stage_vc_op_v"], found["stage_irail_op_a"], tuple(levels))


# Options of the output stage's runs, in the order tried. A run that stops on a time step too small is repeated
# with the next. Mismatch samples have stopped within the first femtoseconds on a node of the bias core's trim logic
# or an output-stage emitter; 1e12 ohm from every node to ground got each through with the trapezoidal rule, and
# gear got the earlier ones through.
STAGE_RETRIES = (("the trapezoidal rule", "trapezoidal", ""),
                 ("1e12 ohm from every node to ground", "rshunt", "rshunt=1e12"),
                 ("gear", "gear", "method=gear"))


def run_stage(folder, header, netlist, root, code, levels_dbm=STAGE_DBM):
    folder.mkdir(parents=True, exist_ok=True)
    deck = stage_deck(header, netlist, root, code, levels_dbm)
    options = f".options reltol={p1db.RELTOL:g}"
    for index, (_, _, extra) in enumerate(STAGE_RETRIES):
        (folder / "stage.sp").write_text(deck.replace(options, f"{options} {extra}".rstrip()))
        (folder / "record.txt").unlink(missing_ok=True)
        try:
            text = p1db.simulate(folder, "stage.sp")
            break
        except MeasurementError:
            if index + 1 == len(STAGE_RETRIES) or not stepped_out(folder) or deck.count(options) != 1:
                raise
            what, log, _ = STAGE_RETRIES[index]
            (folder / "ngspice.log").replace(folder / f"ngspice_{log}.log")
            print(f"model: {folder}: time step too small with {what}, run again with {STAGE_RETRIES[index + 1][0]}",
                  file=sys.stderr)
    return measure_stage(read_wrdata(folder / "record.txt"), text, levels_dbm)


def stepped_out(folder):
    return any("Timestep too small" in (folder / name).read_text(errors="replace")
               for name in ("ngspice.log", "ngspice.err") if (folder / name).is_file())


def extension(stage, levels_dbm=STAGE_DBM):
    """Levels of the next stepped run when the stage's 1 dB point lies outside its levels, or None when they
    bracket it. Upwards the run starts at the top level, downwards it ends at the bottom one."""
    ordered = sorted(stage.levels, key=lambda level: level.drive_dbm)
    drops = [stage.gain_db - (pout_dbm(level) - level.drive_dbm) for level in ordered]
    spacing = levels_dbm[1] - levels_dbm[0]
    count = len(levels_dbm)
    if max(drops) < 1.0:
        top = ordered[-1].drive_dbm
        return tuple(top + spacing * index for index in range(count))
    if drops[0] >= 1.0:
        bottom = ordered[0].drive_dbm
        return tuple(bottom - spacing * (count - 1 - index) for index in range(count))
    return None


def run_stages(folder, header, netlist, root, code):
    """The stepped runs of the output stage, merged, until their levels bracket its 1 dB point. A level run twice
    keeps the earlier run's reading, which the staircase reached from a neighbouring level rather than from the
    operating point."""
    stage = run_stage(folder / "stage", header, netlist, root, code)
    for extra in range(1, STAGE_EXTRA_RUNS + 1):
        levels = extension(stage)
        if levels is None:
            break
        drives = [level.drive_dbm for level in stage.levels]
        print(f"the output stage's 1 dB point lies outside {min(drives):+g} to {max(drives):+g} dBm; stepping "
              f"again from {levels[0]:+g} to {levels[-1]:+g} dBm", file=sys.stderr)
        more = run_stage(folder / f"stage_{extra}", header, netlist, root, code, levels)
        kept = {level.drive_dbm: level for level in more.levels}
        kept.update({level.drive_dbm: level for level in stage.levels})
        stage = Stage(stage.gain_db, stage.collector_op_v, stage.rail_op_a,
                      tuple(kept[drive] for drive in sorted(kept)))
    return stage


def pout_dbm(level):
    return 10 * math.log10(abs(level.output) ** 2 / (2 * LOAD_OHM) / 1e-3)


# FIT

def parameters(chain, stage):
    """The model's parameters from the chain's small-signal run and the output stage's stepped run."""
    drives = [level.drive_dbm for level in stage.levels]
    curve = rapp.fit(drives, [pout_dbm(level) for level in stage.levels], stage.gain_db)
    amplitudes = [abs(level.output) for level in stage.levels]
    anchor = rapp.amplitude_v(curve.op1db_dbm)

    # RAIL AND COLLECTOR DC, WITH THE OPERATING POINT AT ZERO DRIVE
    idle, rise1, rise2 = rapp.power_series([0.0, *amplitudes], [stage.rail_op_a,
                                                                *(level.rail_a for level in stage.levels)])
    vq, drop1, drop2 = rapp.power_series([0.0, *amplitudes], [stage.collector_op_v,
                                                              *(level.collector_dc_v for level in stage.levels)])

    # COLLECTOR HARMONICS OVER POWERS OF THE OUTPUT PHASOR, AT THE STAGE'S 1 dB POINT
    ratios = []
    for order in HARMONICS:
        values = [level.collector[order - 1] / level.output ** order for level in stage.levels]
        ratios.append(rapp.at_amplitude(amplitudes, values, anchor))
    return Parameters(
        gain_db=chain.gain_db, phase_deg=chain.phase_deg, asat=rapp.amplitude_v(curve.psat_dbm),
        smooth=curve.smooth, idle=idle, rise1=rise1, rise2=rise2, vq=vq, drop1=-drop1, drop2=-drop2,
        h1_mag=abs(ratios[0]), h1_deg=math.degrees(np.angle(ratios[0])),
        h2_mag=abs(ratios[1]), h2_deg=math.degrees(np.angle(ratios[1])),
        h3_mag=abs(ratios[2]), h3_deg=math.degrees(np.angle(ratios[2])),
    ), curve


def stage_vce_peak(stage, curve):
    """The stage's own collector peak at its 1 dB drive, read from the transistors' record."""
    return at_drive([level.drive_dbm for level in stage.levels], [level.collector_peak_v for level in stage.levels],
                    curve.ip1db_dbm)


# MODEL RUNS

def model_netlist(params, drive_dbm, vdd):
    return "\n".join([
        f"* copper-band model at {drive_dbm:+.3f} dBm available",
        params.card(),
        f"VSUP vcc 0 dc {vdd:.6g}",
        f"Vdrive drive 0 dc 0 sin(0 {open_circuit_v(drive_dbm):.8g} {FREQUENCY:.6g})",
        "Rsource drive rfin 50",
        "Nmodel rfin rfout vcc vce cband",
        f"Rload rfout 0 {LOAD_OHM:g}",
        ".end",
    ]) + "\n"


def model_runner(osdi, netlist_name, stop=MODEL_TIME, step=STAGE_STEP):
    return "\n".join([
        "* copper-band model run",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=10",
        f"osdi {osdi}",
        f"source {netlist_name}",
        "save " + " ".join(MODEL_PROBES),
        f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        "wrdata record.txt " + " ".join(MODEL_PROBES),
        ".endc",
        ".end",
    ]) + "\n"


def measure_model(record, drive_dbm, vdd, stop=MODEL_TIME, read=MODEL_READ):
    missing = [name for name in ("time", *MODEL_PROBES) if name not in record]
    if missing:
        raise BadRecord(f"the model's record lacks {', '.join(missing)}")
    time = record["time"]
    start = stop - read
    output = fundamental(time, record["v(rfout)"], FREQUENCY, start, stop)
    rail = fundamental(time, record["i(vsup)"], FREQUENCY, start, stop)
    inside = (time >= start) & (time <= stop)
    if not output.amplitude > 0:
        raise MeasurementError(f"the model gives no output at {drive_dbm:+g} dBm")
    pdc_mw = -vdd * rail.mean * 1e3
    if not pdc_mw > 0:
        raise MeasurementError(f"the model's rail delivers no power at {drive_dbm:+g} dBm")
    return ModelLevel(drive_dbm, 10 * math.log10(output.amplitude ** 2 / (2 * LOAD_OHM) / 1e-3), pdc_mw,
                      float(np.max(record["v(vce)"][inside])))


def run_model_level(folder, osdi, params, drive_dbm, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model.cir").write_text(model_netlist(params, drive_dbm, vdd))
    (folder / "run.sp").write_text(model_runner(osdi, "model.cir"))
    (folder / "record.txt").unlink(missing_ok=True)
    p1db.simulate(folder, "run.sp")
    return measure_model(read_wrdata(folder / "record.txt"), drive_dbm, vdd)


def model_sweep(pool, folder, osdi, params, drives, vdd):
    jobs = [(f"model level {drive:+.2f} dBm",
             pool.submit(run_model_level, folder / f"level_{index}", osdi, params, drive, vdd))
            for index, drive in enumerate(drives)]
    return p1db._gather(jobs, "model levels")


def model_figures(levels):
    """OP1dB and the collector peak at the 1 dB drive of a model sweep, as the transistor bench reads them."""
    drives = [level.drive_dbm for level in levels]
    chain = compression(drives, [level.pout_dbm for level in levels], [level.pdc_mw for level in levels],
                        margin_db=p1db.MARGIN_DB)
    return {
        "op1db_dbm": chain.op1db_dbm,
        "ip1db_dbm": chain.ip1db_dbm,
        "gain_db": chain.gain_db,
        "psat_dbm": chain.psat_dbm,
        "pae_peak_pct": chain.pae_peak_pct,
        "vce_peak_v": at_drive(drives, [level.vce_peak_v for level in levels], chain.ip1db_dbm),
    }


def model_drives(params, curve):
    """The transistor bench's placement around the model's own input P1dB: one small-signal level, six fine
    levels and the high one."""
    estimate = curve.op1db_dbm + 1.0 - params.gain_db
    fine, high = p1db.placement(estimate)
    return (p1db.SMALL_SIGNAL_DBM, *fine, *high)


# BENCH

def search(folder, header, netlist, root):
    chain = run_chain(folder / "chain", header, netlist, root)
    print(f"trim search: code {chain.code}, {chain.s21_low_db:.3f} dB at {chain.temp_c:g} C and {chain.vdd_v:g} V; "
          f"S21 at 60 GHz {chain.gain_db:.3f} dB, {chain.phase_deg:.2f} deg", file=sys.stderr)
    return chain


def build(pool, folder, header, netlist, root, osdi, vdd, chain=None):
    """Every step of the model at one corner and sample, after the trim search unless its chain run is given.
    Returns the chain, stage, parameters, curve and the model's figures."""
    if chain is None:
        chain = search(folder, header, netlist, root)
    stage = run_stages(folder, header, netlist, root, chain.code)
    for level in stage.levels:
        print(f"output stage {level.drive_dbm:+5.1f} dBm: pout {pout_dbm(level):7.3f} dBm, collector dc "
              f"{level.collector_dc_v:.4f} V, peak {level.collector_peak_v:.4f} V, rail {level.rail_a * 1e3:.2f} mA",
              file=sys.stderr)
    params, curve = parameters(chain, stage)
    print(f"rapp: psat {curve.psat_dbm:.3f} dBm, p {curve.smooth:.3f}, output stage OP1dB {curve.op1db_dbm:.3f} dBm, "
          f"largest drop error {curve.residual_db:.3f} dB", file=sys.stderr)
    (folder / "model.card").write_text(params.card() + "\n")
    levels = model_sweep(pool, folder / "model", osdi, params, model_drives(params, curve), vdd)
    for level in levels:
        print(f"model {level.drive_dbm:+6.2f} dBm: pout {level.pout_dbm:7.3f} dBm, pdc {level.pdc_mw:7.2f} mW, "
              f"vce peak {level.vce_peak_v:.4f} V", file=sys.stderr)
    return chain, stage, params, curve, model_figures(levels)


def setting():
    vdd = float(p1db._environment("SIGNOFF_VDD"))
    header = Path(p1db._environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(p1db._environment("SIGNOFF_NETLIST")).resolve()
    folder = Path(p1db._environment("SIGNOFF_DIR")).resolve()
    root = Path.cwd()
    osdi = (root / OSDI).resolve()
    needed = [header, netlist, osdi, root / "benches" / "trim_search.inc", root / "benches" / "output_stage.inc",
              *(root / "circuits" / f"{name}.spice" for name in p1db.CIRCUITS)]
    for path in needed:
        if not path.is_file():
            raise MeasurementError(f"{path} is missing" + (" (make model builds it)" if path == osdi else ""))
    return vdd, header, netlist, folder, root, osdi


def children_cpu():
    """User and system CPU of every ngspice run that this process has waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    try:
        vdd, header, netlist, folder, root, osdi = setting()
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            chain, stage, params, curve, figures = build(pool, folder / "model", header, netlist, root, osdi, vdd)
        found = {
            "trim_code": float(chain.code),
            "search_temp_c": chain.temp_c,
            "search_vdd_v": chain.vdd_v,
            "trim_s21_low_db": chain.s21_low_db,
            "chain_gain_db": chain.gain_db,
            "stage_op1db_dbm": curve.op1db_dbm,
            "stage_vce_peak_v": stage_vce_peak(stage, curve),
            "rapp_psat_dbm": curve.psat_dbm,
            "rapp_p": curve.smooth,
            "rapp_residual_db": curve.residual_db,
            **figures,
        }
        for name, value in found.items():
            print(f"{name} = {value:.4f}")
        print(f"cpu of this corner: {children_cpu():.0f} s", file=sys.stderr)
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
