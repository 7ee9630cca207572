import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .compression import at_drive, compression
from .errors import MeasurementError, NoCompression
from .fundamental import fundamental
from .settle import AGREEING, settle
from .wrdata import read_wrdata

FREQUENCY = 60e9
SOURCE_OHM = 50.0
LOAD_OHM = 50.0
WINDOW = 1e-9
LIMIT = 30e-9
STEP = 0.25e-12  # 67 points a period, so the fifth harmonic still has 13
# The tolerance error of each time point adds up over the 120k points of a level and moves the bias. At the default
# reltol a level near P1dB moved by 0.6 dB between steps of 1 and 0.125 ps. At 1e-5, 0.5 and 0.25 ps agree within
# 0.01 dB.
RELTOL = 1e-5
TOLERANCE_DB = 0.05
TOLERANCE_V = 5e-3

# The small-signal level comes first. Four levels 2.5 dB apart, from -17 to -9.5 dBm, bracket the chain's input P1dB
# (near -12 dBm at tt) with room either way, and linear interpolation across 2.5 dB reads OP1dB at most 0.3 dB low on a
# Rapp curve. The last two go 7 and 12 dB past it, for Psat and for drivers that sit 3 dB or more below their own
# compression at the chain's P1dB.
LEVELS_DBM = (-35.0, -17.0, -14.5, -12.0, -9.5, -5.0, 0.0)

# Early stop in ngspice uses slightly tighter bounds than the judge, because its trapezoid integral of the record
# differs from the judge's uniform projection in the last few thousandths of a dB.
CONTROL_SHARE = 0.8

CIRCUITS = ("match_in", "match_12", "match_23", "match_34", "match_out", "emitter_return", "copper_band")
DRIVERS = (1, 2, 3)
PROBES = ["v(rfout)", "v(xdut.c4)", "i(vrail)"] + [f"v(xdut.{node}{stage})" for stage in DRIVERS for node in "bc"]
NGSPICE_ERROR = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|"
                           r"is not a valid .* line|undefined parameter|unable to open|too (few|many) parameters")


@dataclass(frozen=True)
class Level:
    drive_dbm: float
    pout_dbm: float
    pdc_mw: float
    vce_peak_v: float
    base_dbv: tuple  # driver base fundamentals
    collector_dbv: tuple  # driver collector fundamentals
    settled_ns: float
    cpu_s: float


def deck(level_dbm, header, netlist, root):
    amplitude = np.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (level_dbm / 10))  # open-circuit peak for this available power
    includes = [header, netlist] + [root / "circuits" / f"{name}.spice" for name in CIRCUITS]
    windows = round(LIMIT / WINDOW)
    tolerance_db = f"{CONTROL_SHARE * TOLERANCE_DB:.6g}"
    tolerance_v = f"{CONTROL_SHARE * TOLERANCE_V:.6g}"
    agree = " and ".join([f"{name}_db <= {tolerance_db}" for name in ("step", "reach", "before")]
                         + [f"{name}_v <= {tolerance_v}" for name in ("step", "reach", "before")])
    lines = [f"* copper-band p1db at {level_dbm:+.1f} dBm available, {FREQUENCY / 1e9:g} GHz"]
    lines += [f'.include "{path}"' for path in includes]
    lines += [
        f".options reltol={RELTOL:g}",
        "",
        "* RAIL THROUGH THE BOND WIRE",
        "Vrail vsup 0 dc {vdd}",
        "Lbond vsup bond 1n",
        "Rbond bond vcc 0.2",
        "",
        "* SOURCE AND LOAD",
        f"Vdrive drive 0 dc 0 sin(0 {amplitude:.6g} {FREQUENCY:.6g})",
        f"Rsource drive rfin {SOURCE_OHM:g}",
        f"Rload rfout 0 {LOAD_OHM:g}",
        "",
        "Etrim0 trim0 0 vsup 0 0",
        "Etrim1 trim1 0 vsup 0 0",
        "Etrim2 trim2 0 vsup 0 0",
        "xdut rfin rfout vcc 0 trim0 trim1 trim2 copper_band",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=10",
        "save " + " ".join(PROBES),
        f"let omega = 2*pi*{FREQUENCY:.6g}",
        f"let span = {WINDOW:.6g}",
        f"let last = {windows}",
        "let k = 1",
        "let settled = 0",
        "let amplitude_1 = 0",
        "let amplitude_2 = 0",
        "let peak_1 = 0",
        "let peak_2 = 0",
        "",
        "* RUN ONE WINDOW AT A TIME",
        "* A window is settled when it agrees with each of the two before it.",
        f"stop when time > {WINDOW:.6g}",
        f"tran {STEP:.6g} {LIMIT:.6g} 0 {STEP:.6g}",
        "while k <= last",
        "  let window_start = (k - 1)*span",
        "  let window_stop = k*span",
        "  let in_phase = v(rfout)*cos(omega*time)",
        "  let quadrature = v(rfout)*sin(omega*time)",
        "  meas tran projection_i integ in_phase from=$&window_start to=$&window_stop",
        "  meas tran projection_q integ quadrature from=$&window_start to=$&window_stop",
        "  meas tran peak max v(xdut.c4) from=$&window_start to=$&window_stop",
        "  let amplitude = 2*sqrt(projection_i^2 + projection_q^2)/span",
        f"  if k > {AGREEING - 1}",
        "    let step_db = abs(20*log10(amplitude/amplitude_1))",
        "    let reach_db = abs(20*log10(amplitude/amplitude_2))",
        "    let before_db = abs(20*log10(amplitude_1/amplitude_2))",
        "    let step_v = abs(peak - peak_1)",
        "    let reach_v = abs(peak - peak_2)",
        "    let before_v = abs(peak_1 - peak_2)",
        "    echo window $&k step $&step_db dB $&step_v V, reach $&reach_db dB $&reach_v V",
        f"    if {agree}",
        "      let settled = k",
        "      break",
        "    end",
        "  end",
        "  let amplitude_2 = amplitude_1",
        "  let amplitude_1 = amplitude",
        "  let peak_2 = peak_1",
        "  let peak_1 = peak",
        "  if k = last",
        "    break",
        "  end",
        "  let k = k + 1",
        "  let next_stop = k*span",
        "  delete all",
        "  if k < last",
        "    stop when time > $&next_stop",
        "  end",
        "  resume",
        "end",
        "echo control_settled_window = $&settled",
        "wrdata record.txt " + " ".join(PROBES),
        "rusage",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder):
    """Run one level's deck in its folder. Returns the log's text, and raises on any ngspice failure."""
    log = folder / "ngspice.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", "level.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              env=os.environ | {"OMP_NUM_THREADS": "1"})
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise MeasurementError(f"ngspice exited with {done.returncode}; see {log}")
    if found := NGSPICE_ERROR.search(text):
        raise MeasurementError(f"ngspice reported '{found[0].strip()}'; see {log}")
    if not (folder / "record.txt").is_file():
        raise MeasurementError(f"ngspice wrote no record; see {log}")
    return text


def measure(folder, drive_dbm, vdd, text):
    """One level's figures over its settled window, as judged on the written record."""
    record = read_wrdata(folder / "record.txt")
    missing = [name for name in ["time", *PROBES] if name not in record]
    if missing:
        raise MeasurementError(f"{folder / 'record.txt'} lacks {', '.join(missing)}")
    time = record["time"]
    settled = settle(time, record["v(rfout)"], record["v(xdut.c4)"], FREQUENCY, WINDOW, TOLERANCE_DB, TOLERANCE_V, LIMIT)

    def tone(name):
        return fundamental(time, record[name], FREQUENCY, settled.start, settled.stop)

    pout_w = settled.amplitude ** 2 / (2 * LOAD_OHM)
    pdc_mw = -vdd * tone("i(vrail)").mean * 1e3
    if pdc_mw <= 0:
        raise MeasurementError(f"the rail delivers no power at {drive_dbm:g} dBm")
    cpu = re.findall(r"Total analysis time \(seconds\) = (\S+)", text)
    return Level(
        drive_dbm=drive_dbm,
        pout_dbm=10 * np.log10(pout_w / 1e-3),
        pdc_mw=pdc_mw,
        vce_peak_v=settled.collector_peak,
        base_dbv=tuple(_dbv(tone(f"v(xdut.b{stage})").amplitude) for stage in DRIVERS),
        collector_dbv=tuple(_dbv(tone(f"v(xdut.c{stage})").amplitude) for stage in DRIVERS),
        settled_ns=settled.stop * 1e9,
        cpu_s=float(cpu[-1]) if cpu else float("nan"),
    )


def run_level(folder, drive_dbm, vdd, header, netlist, root):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "level.sp").write_text(deck(drive_dbm, header, netlist, root))
    (folder / "record.txt").unlink(missing_ok=True)
    text = simulate(folder)
    return measure(folder, drive_dbm, vdd, text)


def backoff(levels, stage, ip1db_dbm):
    """How far a driver's collector fundamental at the chain's P1dB drive sits below its own 1 dB point, in dB.

    The driver's own compression is that of its base-to-collector voltage gain. A driver that never compresses
    within the sweep raises NoCompression, so it gets no figure.
    """
    index = DRIVERS.index(stage)
    base = [level.base_dbv[index] for level in levels]
    collector = [level.collector_dbv[index] for level in levels]
    own = compression(base, collector, unit="dBV")
    return own.op1db_dbm - at_drive([level.drive_dbm for level in levels], collector, ip1db_dbm)


def backoff_bound(levels, stage, ip1db_dbm):
    """A lower bound on the back-off of a driver that does not compress within the sweep.

    Its own 1 dB point lies beyond the top level, so its collector fundamental there is at least the one at the top
    level. The bound is that level's collector fundamental less the one at the chain's P1dB drive.
    """
    index = DRIVERS.index(stage)
    collector = [level.collector_dbv[index] for level in levels]
    if np.any(np.diff(collector) <= 0):
        raise MeasurementError(f"S{stage}'s collector fundamental does not rise with every level, so the sweep's "
                               "top is no bound on its compression")
    return collector[-1] - at_drive([level.drive_dbm for level in levels], collector, ip1db_dbm)


def _dbv(amplitude):
    if amplitude <= 0:
        raise MeasurementError("a node carries no fundamental")
    return 20 * np.log10(amplitude)


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"${name} is not set; this bench runs under signoff")
    return value


def main():
    try:
        vdd = float(_environment("SIGNOFF_VDD"))
        header = Path(_environment("SIGNOFF_HEADER")).resolve()
        netlist = Path(_environment("SIGNOFF_NETLIST")).resolve()
        bench = Path(_environment("SIGNOFF_DIR")).resolve() / "p1db"
        root = Path.cwd()
        for path in (header, netlist, *(root / "circuits" / f"{name}.spice" for name in CIRCUITS)):
            if not path.is_file():
                raise MeasurementError(f"{path} is missing")

        # LEVELS, SIDE BY SIDE
        with ThreadPoolExecutor(max_workers=len(LEVELS_DBM)) as pool:
            jobs = [pool.submit(run_level, bench / f"level_{index}", drive, vdd, header, netlist, root)
                    for index, drive in enumerate(LEVELS_DBM)]
        levels, failures = [], []
        for drive, job in zip(LEVELS_DBM, jobs):
            try:
                level = job.result()
            except MeasurementError as error:
                failures.append(f"{drive:+.1f} dBm: {error}")
                print(f"level {drive:+6.1f} dBm failed: {error}", file=sys.stderr)
                continue
            levels.append(level)
            print(f"level {level.drive_dbm:+6.1f} dBm: pout {level.pout_dbm:7.3f} dBm, pdc {level.pdc_mw:7.2f} mW, "
                  f"vce peak {level.vce_peak_v:.4f} V, settled at {level.settled_ns:.0f} ns, cpu {level.cpu_s:.1f} s",
                  file=sys.stderr)
        if failures:
            raise MeasurementError(f"{len(failures)} of {len(LEVELS_DBM)} levels failed")

        # CHAIN FIGURES
        drives = [level.drive_dbm for level in levels]
        chain = compression(drives, [level.pout_dbm for level in levels], [level.pdc_mw for level in levels])
        figures = {
            "op1db_dbm": chain.op1db_dbm,
            "ip1db_dbm": chain.ip1db_dbm,
            "gain_db": chain.gain_db,
            "psat_dbm": chain.psat_dbm,
            "pae_peak_pct": chain.pae_peak_pct,
            "vce_peak_v": at_drive(drives, [level.vce_peak_v for level in levels], chain.ip1db_dbm),
        }

        # DRIVER BACK-OFF
        for stage in DRIVERS:
            try:
                figures[f"backoff_s{stage}_db"] = backoff(levels, stage, chain.ip1db_dbm)
            except NoCompression as error:
                # A bound proves an "at least" row. It is printed under its own flag so that no table reads it as
                # the driver's back-off.
                figures[f"backoff_s{stage}_db"] = backoff_bound(levels, stage, chain.ip1db_dbm)
                figures[f"backoff_s{stage}_is_bound"] = 1.0
                print(f"backoff_s{stage}_db is a lower bound: S{stage} does not compress within the sweep ({error})",
                      file=sys.stderr)

        for name, value in figures.items():
            print(f"{name} = {value:.4f}")
    except MeasurementError as error:
        print(f"p1db: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
