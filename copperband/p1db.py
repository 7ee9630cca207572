import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .compression import _levels, at_drive, compression
from .errors import BadRecord, MeasurementError, NoCompression
from .fundamental import fundamental
from .settle import AGREEING, settle
from .wrdata import read_wrdata

FREQUENCY = 60e9
SOURCE_OHM = 50.0
LOAD_OHM = 50.0
WINDOW = 1e-9
LIMIT = 30e-9
STEP = 0.5e-12  # 33 points a period
# Against steps of 0.25 ps at reltol 1e-5, these settings read a level's output within 0.005 dB and the collector
# peak 3 to 5 mV low (fast_hot, code 1, at 1.60 and 1.72 V), for 40% of the CPU. At the default reltol a level near
# P1dB moved by 0.6 dB between steps of 1 and 0.125 ps.
RELTOL = 1e-4
TOLERANCE_DB = 0.05
TOLERANCE_V = 5e-3

# Early stop in ngspice uses slightly tighter bounds than the judge, because its trapezoid integral of the record
# differs from the judge's uniform projection in the last few thousandths of a dB.
CONTROL_SHARE = 0.8

# LEVEL PLACEMENT
# Coarse levels 7 dB apart leave every input P1dB from -25 to +2 dBm within 3.5 dB of one of them, where the gain
# drop lies between 0.25 and 3 dB and reads well on a short record. They run beside the small-signal level, which
# must sit at least 15 dB below P1dB. Their drop is read over 1 to 2 ns, against the small-signal level over the same
# window, before the bias has finished moving, which reads the drop low. The estimate came out 0.8 dB above the
# measured P1dB at tt and 0.5 dB above it at slow.
SMALL_SIGNAL_DBM = -40.0
COARSE_DBM = (-22.0, -15.0, -8.0, -1.0)
COARSE_WINDOWS = 2
TRUSTED_DROP_DB = 0.1  # twice the settle tolerance
MARGIN_DB = 15.0
# Six fine levels 1.5 dB apart are centred on the estimate. Linear interpolation across 1.5 dB reads P1dB at most
# 0.08 dB low on a Rapp curve (p = 2), and the estimate may be 3.75 dB off before P1dB leaves the six. One level
# 8 dB above the estimate reaches Psat and the drivers' own compression. A second one at 12 dB would cost about
# 190 s of CPU at tt, for 0.2 dB more of Psat on a Rapp curve.
FINE_STEP_DB = 1.5
FINE_COUNT = 6
HIGH_OFFSETS_DB = (8.0,)

# The high level serves Psat and the driver back-offs, whose rows are judged at these corners only
HIGH_CORNERS = ("tt", "slow")

# Codes that the breakdown bench (--low-codes) sweeps beside the found one, for the output stage's peak Vce. They
# take the found code's estimate of input P1dB, moved by the difference of small-signal gain, since the output stage
# sets the output P1dB and its current changes little between neighbouring codes.
LOW_CODES = (0, 1)

# A held code (--held-code) is swept in place of the found one, and its levels are judged only from 8 ns on. Its
# row has a margin of tenths of a dB, and the cells' temperature (time constant near 10 ns) still moves a level
# after three 1 ns windows first agree at 4 to 5 ns. Its own coarse pass has placed the estimate within 0.3 dB of
# P1dB at slow, so four fine levels (2.25 dB either way) serve it, at two thirds of the cost of six.
HELD_EARLIEST = 8e-9
HELD_FINE_COUNT = 4

# At most this many ngspice processes run at once, each on one thread
JOBS = int(os.environ.get("P1DB_JOBS", "8"))

CIRCUITS = ("match_in", "match_12", "match_23", "match_34", "match_out", "emitter_return", "copper_band")
STAGES = (1, 2, 3, 4)
DRIVERS = (1, 2, 3)
FEED = "i(l.xdut.xmout.xfeed.l1)"  # S4 collector feed, positive towards the rail
PROBES = (["v(rfout)", "v(xdut.c4)", "i(vrail)", FEED]
          + [f"v(xdut.{node}{stage})" for stage in STAGES for node in "bc" if (node, stage) != ("c", 4)])
SEARCH_FIGURES = ("trim_code", "search_temp_c", "search_vdd_v", "trim_s21_low_db")
NGSPICE_ERROR = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|"
                           r"is not a valid .* line|undefined parameter|unable to open|too (few|many) parameters")


@dataclass(frozen=True)
class Level:
    drive_dbm: float
    pout_dbm: float
    pdc_mw: float
    vce_peak_v: float
    base_dbv: tuple  # stage base fundamentals, S1 to S4
    collector_dbv: tuple  # stage collector fundamentals, S1 to S4
    s4_idc_ma: float  # drawn by the collector
    early_dbv: float  # output fundamental over the coarse pass's last window
    settled_ns: float
    cpu_s: float


@dataclass(frozen=True)
class Coarse:
    drive_dbm: float
    output_dbv: float  # output fundamental over the last window
    cpu_s: float


@dataclass(frozen=True)
class Search:
    code: int
    temp_c: float
    vdd_v: float
    s21_low_db: float
    cpu_s: float


# DECKS

def trim_bits(code):
    """Gains of ETRIM0 to ETRIM2 for a trim code, where code = 4*TRIM2 + 2*TRIM1 + TRIM0."""
    if code not in range(8):
        raise BadRecord(f"trim code {code!r} is not 0 to 7")
    return code & 1, (code >> 1) & 1, (code >> 2) & 1


def _includes(header, netlist, root):
    paths = [header, netlist] + [root / "circuits" / f"{name}.spice" for name in CIRCUITS]
    return [f'.include "{path}"' for path in paths]


def search_deck(header, netlist, root):
    # The header carries the corner's .temp. The search include sets its own temperature and rail in its control
    # block, so nothing here may override them.
    lines = ["* copper-band trim search for p1db"]
    lines += _includes(header, netlist, root)
    lines += [
        "",
        "* RAIL THROUGH THE BOND WIRE",
        "VSUP vsup 0 dc {vdd}",
        "Lbond vsup bond 1n",
        "Rbond bond vcc 0.2",
        "",
        "* PORTS",
        "VSRC src 0 dc 0",
        "VP1 rfin src dc 0 ac 1 portnum 1 z0 50",
        "VP2 rfout 0 dc 0 ac 0 portnum 2 z0 50",
        "xdut rfin rfout vcc 0 trim0 trim1 trim2 copper_band",
        f'.include "{root / "benches" / "trim_search.inc"}"',
        "",
        ".control",
        "rusage",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def deck(level_dbm, header, netlist, root, code, windows=None, earliest=0.0):
    """One level's deck. Without windows it runs one window at a time until three agree, among those that end at or
    after earliest, or LIMIT is reached; with windows it writes a short record of v(rfout) alone, which is not
    judged as settled."""
    amplitude = np.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (level_dbm / 10))  # open-circuit peak for this available power
    bits = trim_bits(code)
    lines = [f"* copper-band p1db at {level_dbm:+.2f} dBm available, {FREQUENCY / 1e9:g} GHz, trim code {code}"]
    lines += _includes(header, netlist, root)
    lines += [
        f".options reltol={RELTOL:g} klu",  # a quarter less CPU than Sparse on the drawn bias core, same figures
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
        "* TRIM PINS",
        *(f"Etrim{pin} trim{pin} 0 vsup 0 {bit}" for pin, bit in enumerate(bits)),
        "xdut rfin rfout vcc 0 trim0 trim1 trim2 copper_band",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=10",
    ]
    if windows is not None:
        lines += [
            "save v(rfout)",
            f"tran {STEP:.6g} {windows * WINDOW:.6g} 0 {STEP:.6g}",
            "wrdata record.txt v(rfout)",
            "rusage",
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n"

    tolerance_db = f"{CONTROL_SHARE * TOLERANCE_DB:.6g}"
    tolerance_v = f"{CONTROL_SHARE * TOLERANCE_V:.6g}"
    agree = " and ".join([f"{name}_db <= {tolerance_db}" for name in ("step", "reach", "before")]
                         + [f"{name}_v <= {tolerance_v}" for name in ("step", "reach", "before")])
    lines += [
        "save " + " ".join(PROBES),
        f"let omega = 2*pi*{FREQUENCY:.6g}",
        f"let span = {WINDOW:.6g}",
        f"let last = {round(LIMIT / WINDOW)}",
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
        f"  if k >= {first_judged(earliest)}",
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


def first_judged(earliest):
    """Number of the first window whose group of agreeing windows is judged, counting from one."""
    return max(AGREEING, math.ceil(earliest / WINDOW - 1e-9))


# RUNS

# ngspice's "Total analysis time" runs on the wall clock: two copies of one level sharing one core each read 56 s,
# twice their 28.6 s of CPU. The CPU of a run is therefore taken from the system when ngspice exits, and written
# as the last line of its log.
CPU_LINE = "CPU of the ngspice process, user and system (seconds) = "


def simulate(folder, name, record=True):
    """Run one deck in its folder. Returns the text of its standard output, with the process's CPU as its last
    line, and raises on any ngspice failure.

    Standard error goes to a file of its own: ngspice buffers its standard output, so a note on standard error
    could land inside a printed figure in one shared file.
    """
    log = folder / "ngspice.log"
    notes = folder / "ngspice.err"
    with open(log, "w") as stream, open(notes, "w") as errors:
        process = subprocess.Popen(["ngspice", "-b", name], cwd=folder, stdout=stream, stderr=errors,
                                   env=os.environ | {"OMP_NUM_THREADS": "1"})
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    with open(log, "a") as stream:
        stream.write(f"{CPU_LINE}{usage.ru_utime + usage.ru_stime:.2f}\n")
    text = log.read_text(errors="replace")
    if process.returncode != 0:
        raise MeasurementError(f"ngspice exited with {process.returncode}; see {log} and {notes}")
    for path, content in ((log, text), (notes, notes.read_text(errors="replace"))):
        if found := NGSPICE_ERROR.search(content):
            raise MeasurementError(f"ngspice reported '{found[0].strip()}'; see {path}")
    if record and not (folder / "record.txt").is_file():
        raise MeasurementError(f"ngspice wrote no record; see {log}")
    return text


def cpu_seconds(text):
    """The CPU of a run, from the line that simulate writes under its log."""
    found = re.findall(rf"{re.escape(CPU_LINE)}(\S+)", text)
    try:
        return float(found[-1])
    except (IndexError, ValueError):
        return float("nan")


def printed_once(text, names, what):
    """Figures that a log must print exactly once each, as finite numbers."""
    found = {}
    for name in names:
        words = re.findall(rf"(?im)^\s*{name}\s*=\s*(.*?)\s*$", text)
        if len(words) != 1:
            raise BadRecord(f"{what} printed {name} {len(words)} times, not once")
        try:
            value = float(words[0])
        except ValueError:
            value = float("nan")
        if not math.isfinite(value):
            raise BadRecord(f"{what} printed {name} as '{words[0]}'")
        found[name] = value
    return found


def read_search(text):
    """The trim search's figures from its log. Each must be printed exactly once, as a finite number."""
    found = printed_once(text, SEARCH_FIGURES, "the trim search")
    code = found["trim_code"]
    if code != round(code) or round(code) not in range(8):
        raise BadRecord(f"the trim search chose code {code:g}, not one of 0 to 7")
    return Search(round(code), found["search_temp_c"], found["search_vdd_v"], found["trim_s21_low_db"],
                  cpu_seconds(text))


def run_search(folder, header, netlist, root):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "search.sp").write_text(search_deck(header, netlist, root))
    return read_search(simulate(folder, "search.sp", record=False))


def _read(folder, names):
    record = read_wrdata(folder / "record.txt")
    missing = [name for name in ["time", *names] if name not in record]
    if missing:
        raise BadRecord(f"{folder / 'record.txt'} lacks {', '.join(missing)}")
    return record


def early_window():
    """The coarse pass's last window, which every level's record also covers."""
    return (COARSE_WINDOWS - 1) * WINDOW, COARSE_WINDOWS * WINDOW


def measure(folder, drive_dbm, vdd, text, earliest=0.0):
    """One level's figures over its settled window, as judged on the written record."""
    record = _read(folder, PROBES)
    time = record["time"]
    settled = settle(time, record["v(rfout)"], record["v(xdut.c4)"], FREQUENCY, WINDOW, TOLERANCE_DB, TOLERANCE_V, LIMIT,
                     earliest)

    def tone(name, start=settled.start, stop=settled.stop):
        return fundamental(time, record[name], FREQUENCY, start, stop)

    pout_w = settled.amplitude ** 2 / (2 * LOAD_OHM)
    pdc_mw = -vdd * tone("i(vrail)").mean * 1e3
    if pdc_mw <= 0:
        raise MeasurementError(f"the rail delivers no power at {drive_dbm:g} dBm")
    s4_idc_ma = -tone(FEED).mean * 1e3
    if s4_idc_ma <= 0:
        raise MeasurementError(f"S4's collector draws no current at {drive_dbm:g} dBm")
    return Level(
        drive_dbm=drive_dbm,
        pout_dbm=10 * np.log10(pout_w / 1e-3),
        pdc_mw=pdc_mw,
        vce_peak_v=settled.collector_peak,
        base_dbv=tuple(_dbv(tone(f"v(xdut.b{stage})").amplitude) for stage in STAGES),
        collector_dbv=tuple(_dbv(tone(f"v(xdut.c{stage})").amplitude) for stage in STAGES),
        s4_idc_ma=s4_idc_ma,
        early_dbv=_dbv(tone("v(rfout)", *early_window()).amplitude),
        settled_ns=settled.stop * 1e9,
        cpu_s=cpu_seconds(text),
    )


def measure_coarse(folder, drive_dbm, text):
    record = _read(folder, ["v(rfout)"])
    output = fundamental(record["time"], record["v(rfout)"], FREQUENCY, *early_window())
    return Coarse(drive_dbm, _dbv(output.amplitude), cpu_seconds(text))


def run_level(folder, drive_dbm, code, vdd, header, netlist, root, earliest=0.0):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "level.sp").write_text(deck(drive_dbm, header, netlist, root, code, earliest=earliest))
    (folder / "record.txt").unlink(missing_ok=True)
    return measure(folder, drive_dbm, vdd, simulate(folder, "level.sp"), earliest)


def run_coarse(folder, drive_dbm, code, header, netlist, root):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "level.sp").write_text(deck(drive_dbm, header, netlist, root, code, windows=COARSE_WINDOWS))
    (folder / "record.txt").unlink(missing_ok=True)
    return measure_coarse(folder, drive_dbm, simulate(folder, "level.sp"))


# PLACEMENT

def knee_offset(drop_db):
    """Drive above the knee of a Rapp curve (p = 2) at which its gain has dropped by drop_db, in dB.

    The curve is Pout = G Pin / (1 + (G Pin / Psat)^2)^(1/2) in power, whose drop is 5 log10(1 + x^2) dB at
    x = G Pin / Psat, so this is 10 log10(x), which rises with the drive in dB at a slope of exactly one.
    """
    drop = np.asarray(drop_db, dtype=float)
    return 5 * np.log10(10 ** (drop / 5) - 1)


def coarse_drops(small, coarse):
    """Gain drop of each coarse level against the small-signal level, both over the coarse pass's last window."""
    small_gain = small.early_dbv - small.drive_dbm
    return [small_gain - (level.output_dbv - level.drive_dbm) for level in coarse]


def estimate_ip1db(drives_dbm, drops_db):
    """Input P1dB from a few coarse levels and their gain drops.

    Across the first pair of levels that brackets 1 dB of drop, the Rapp knee offset of each drop is interpolated
    linearly in drive, which is exact on any Rapp curve with p = 2. Without such a pair, or when the lower level
    drops less than TRUSTED_DROP_DB, the level whose drop is nearest 1 dB is followed along a Rapp curve.
    """
    drives = _levels(drives_dbm, "coarse drive")
    drops = _levels(drops_db, "coarse drop")
    if drives.size != drops.size or drives.size < 2:
        raise BadRecord(f"{drives.size} coarse drives against {drops.size} drops")
    if np.any(np.diff(drives) <= 0):
        raise BadRecord("coarse drives are not strictly rising")
    usable = np.flatnonzero(drops >= TRUSTED_DROP_DB)
    if usable.size == 0:
        raise NoCompression(f"the gain drops at most {drops.max():.3g} dB up to {drives[-1]:g} dBm in the coarse pass")

    target = float(knee_offset(1.0))
    over = np.flatnonzero(drops >= 1.0)
    if over.size and over[0] > 0 and drops[over[0] - 1] >= TRUSTED_DROP_DB:
        upper = over[0]
        lower_knee, upper_knee = knee_offset(drops[[upper - 1, upper]])
        share = (target - lower_knee) / (upper_knee - lower_knee)
        return float(drives[upper - 1] + share * (drives[upper] - drives[upper - 1]))

    knees = knee_offset(drops[usable])
    nearest = usable[np.argmin(np.abs(knees - target))]
    return float(drives[nearest] - knee_offset(drops[nearest]) + target)


def placement(estimate_dbm, high=True, count=FINE_COUNT):
    """Drives of the fine and high levels around an estimate of input P1dB."""
    if not math.isfinite(estimate_dbm):
        raise BadRecord(f"the P1dB estimate {estimate_dbm!r} is not a number")
    if estimate_dbm - SMALL_SIGNAL_DBM < MARGIN_DB:
        raise NoCompression(f"the estimated input P1dB ({estimate_dbm:.2f} dBm) is less than {MARGIN_DB:g} dB above "
                            f"the small-signal level ({SMALL_SIGNAL_DBM:g} dBm)")
    offsets = FINE_STEP_DB * (np.arange(count) - (count - 1) / 2)
    fine = tuple(float(estimate_dbm + offset) for offset in offsets)
    high = tuple(float(estimate_dbm + offset) for offset in HIGH_OFFSETS_DB) if high else ()
    return fine, high


# FIGURES

def chain_compression(levels, fine_count=FINE_COUNT):
    """The chain's compression over all levels. Its 1 dB point must lie between the first and last fine level."""
    drives = [level.drive_dbm for level in levels]
    if len(drives) < fine_count + 1:
        raise BadRecord(f"{len(drives)} levels, fewer than the small-signal and {fine_count} fine levels")
    chain = compression(drives, [level.pout_dbm for level in levels], [level.pdc_mw for level in levels],
                        margin_db=MARGIN_DB)
    first, last = drives[1], drives[fine_count]
    if not first < chain.ip1db_dbm <= last:
        raise NoCompression(f"input P1dB at {chain.ip1db_dbm:.2f} dBm is not bracketed by the fine levels "
                            f"({first:.2f} to {last:.2f} dBm)")
    return chain


def stage_gain_drop(levels, stage, ip1db_dbm):
    """Drop of a stage's base-to-collector voltage gain from the small-signal level to the chain's P1dB drive."""
    index = STAGES.index(stage)
    gains = [level.collector_dbv[index] - level.base_dbv[index] for level in levels]
    return gains[0] - at_drive([level.drive_dbm for level in levels], gains, ip1db_dbm)


def current_rise(levels, ip1db_dbm):
    """Rise of S4's DC current from the small-signal level to the chain's P1dB drive, in percent."""
    currents = _levels([level.s4_idc_ma for level in levels], "S4 current")
    if np.any(currents <= 0):
        raise BadRecord("an S4 current is not positive")
    return 100 * (at_drive([level.drive_dbm for level in levels], currents, ip1db_dbm) / currents[0] - 1)


def backoff(levels, stage, ip1db_dbm):
    """How far a driver's collector fundamental at the chain's P1dB drive sits below its own 1 dB point, in dB.

    The driver's own compression is that of its base-to-collector voltage gain. A driver that never compresses
    within the sweep raises NoCompression, so it gets no figure.
    """
    index = STAGES.index(stage)
    base = [level.base_dbv[index] for level in levels]
    collector = [level.collector_dbv[index] for level in levels]
    own = compression(base, collector, unit="dBV")
    return own.op1db_dbm - at_drive([level.drive_dbm for level in levels], collector, ip1db_dbm)


def backoff_bound(levels, stage, ip1db_dbm):
    """A lower bound on the back-off of a driver that does not compress within the sweep.

    Its own 1 dB point lies beyond the top level, so its collector fundamental there is at least the one at the top
    level. The bound is that level's collector fundamental less the one at the chain's P1dB drive.
    """
    index = STAGES.index(stage)
    collector = [level.collector_dbv[index] for level in levels]
    if np.any(np.diff(collector) <= 0):
        raise MeasurementError(f"S{stage}'s collector fundamental does not rise with every level, so the sweep's "
                               "top is no bound on its compression")
    return collector[-1] - at_drive([level.drive_dbm for level in levels], collector, ip1db_dbm)


def vce_peak(levels, fine_count=FINE_COUNT):
    """Peak S4 collector voltage at the chain's P1dB drive."""
    chain = chain_compression(levels, fine_count)
    return at_drive([level.drive_dbm for level in levels], [level.vce_peak_v for level in levels], chain.ip1db_dbm)


def figures(levels, high=True, fine_count=FINE_COUNT):
    """Every figure of one sweep, in print order. Without the high level a sweep has no Psat, PAE or back-off."""
    chain = chain_compression(levels, fine_count)
    found = {
        "op1db_dbm": chain.op1db_dbm,
        "ip1db_dbm": chain.ip1db_dbm,
        "gain_db": chain.gain_db,
    }
    if high:
        found["psat_dbm"] = chain.psat_dbm
        found["pae_peak_pct"] = chain.pae_peak_pct
    found["vce_peak_v"] = vce_peak(levels, fine_count)

    # DRIVER BACK-OFF
    for stage in DRIVERS if high else ():
        try:
            found[f"backoff_s{stage}_db"] = backoff(levels, stage, chain.ip1db_dbm)
        except NoCompression as error:
            # A bound proves an "at least" row. It is printed under its own flag so that no table reads it as the
            # driver's back-off.
            found[f"backoff_s{stage}_db"] = backoff_bound(levels, stage, chain.ip1db_dbm)
            found[f"backoff_s{stage}_is_bound"] = 1.0
            print(f"backoff_s{stage}_db is a lower bound: S{stage} does not compress within the sweep ({error})",
                  file=sys.stderr)

    # STAGE GAIN DROP
    for stage in STAGES:
        found[f"gain_drop_s{stage}_db"] = stage_gain_drop(levels, stage, chain.ip1db_dbm)
    found["driver_drop_db"] = sum(found[f"gain_drop_s{stage}_db"] for stage in DRIVERS)

    # OUTPUT STAGE CURRENT
    for index, level in enumerate(levels):
        found[f"drive_level{index}_dbm"] = level.drive_dbm
        found[f"s4_idc_level{index}_ma"] = level.s4_idc_ma
    found["s4_idc_rise_pct"] = current_rise(levels, chain.ip1db_dbm)
    return found


def _dbv(amplitude):
    if not amplitude > 0:
        raise MeasurementError("a node carries no fundamental")
    return float(20 * np.log10(amplitude))


# SWEEP

def _gather(jobs, what):
    """Results of finished jobs, in order. Every failure is reported before one error is raised."""
    results, failures = [], []
    for label, job in jobs:
        try:
            results.append(job.result())
        except MeasurementError as error:
            failures.append(label)
            print(f"{label} failed: {error}", file=sys.stderr)
    if failures:
        raise MeasurementError(f"{len(failures)} of {len(jobs)} {what} failed ({', '.join(failures)})")
    return results


def small_signal_gain(level):
    return level.pout_dbm - level.drive_dbm


def report(levels, prefix):
    for level in levels:
        print(f"{prefix} {level.drive_dbm:+6.2f} dBm: pout {level.pout_dbm:7.3f} dBm, pdc {level.pdc_mw:7.2f} mW, "
              f"vce peak {level.vce_peak_v:.4f} V, s4 idc {level.s4_idc_ma:6.2f} mA, settled at "
              f"{level.settled_ns:.0f} ns, cpu {level.cpu_s:.1f} s", file=sys.stderr)


def sweeps(pool, bench, codes, vdd, header, netlist, root, high, earliest=0.0, fine_count=FINE_COUNT):
    """Levels of every code. The first code gets a coarse pass; the others take its estimate of input P1dB, moved
    by their difference of small-signal gain. Only the first code gets the high level, and only if high is set.
    Each code gets fine_count fine levels. Every level above the small-signal one is judged from earliest on. The
    small-signal level adds no heat to the cells, so it is judged from the start."""
    first, others = codes[0], codes[1:]

    # SMALL SIGNAL AND COARSE PASS
    small = [(f"code {code} small-signal level",
              pool.submit(run_level, bench / f"code_{code}" / "level_0", SMALL_SIGNAL_DBM, code, vdd, header,
                          netlist, root))
             for code in codes]
    coarse = [(f"code {first} coarse {drive:+.1f} dBm",
               pool.submit(run_coarse, bench / f"code_{first}" / f"coarse_{index}", drive, first, header, netlist,
                           root))
              for index, drive in enumerate(COARSE_DBM)]
    small = dict(zip(codes, _gather(small, "levels")))
    coarse = _gather(coarse, "coarse levels")
    drops = coarse_drops(small[first], coarse)
    for level, drop in zip(coarse, drops):
        print(f"code {first} coarse {level.drive_dbm:+6.1f} dBm: drop {drop:6.3f} dB over "
              f"{early_window()[0] * 1e9:g} to {early_window()[1] * 1e9:g} ns, cpu {level.cpu_s:.1f} s",
              file=sys.stderr)
    estimates = {first: estimate_ip1db([level.drive_dbm for level in coarse], drops)}
    for code in others:
        estimates[code] = estimates[first] + small_signal_gain(small[first]) - small_signal_gain(small[code])
    for code in codes:
        print(f"code {code} input P1dB estimate {estimates[code]:.2f} dBm", file=sys.stderr)

    # FINE AND HIGH LEVELS
    jobs = {}
    for code in codes:
        fine, top = placement(estimates[code], high=high and code == first, count=fine_count)
        jobs[code] = [(f"code {code} level {drive:+.2f} dBm",
                       pool.submit(run_level, bench / f"code_{code}" / f"level_{index}", drive, code, vdd, header,
                                   netlist, root, earliest))
                      for index, drive in enumerate((*fine, *top), start=1)]
    found = {}
    for code in codes:
        levels = [small[code]] + _gather(jobs[code], "levels")
        report(levels, "level" if code == first else f"code {code} at")
        found[code] = levels
    cpu = sum(level.cpu_s for levels in found.values() for level in levels) + sum(level.cpu_s for level in coarse)
    return found, cpu


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"${name} is not set; this bench runs under signoff")
    return value


def swept_codes(found, low_codes, held=None):
    """The held code alone when there is one, or else the found code first, then the low codes it is not when they
    are asked for."""
    if held is not None:
        return [held]
    return [found] + ([code for code in LOW_CODES if code != found] if low_codes else [])


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m copperband.p1db",
                                     description="Transistor P1dB of the whole amplifier on its trim code")
    codes = parser.add_mutually_exclusive_group()
    codes.add_argument("--low-codes", action="store_true",
                       help=f"also sweep codes {' and '.join(map(str, LOW_CODES))} and print their peak Vce")
    codes.add_argument("--held-code", type=int, choices=range(8), metavar="CODE",
                       help="sweep this code alone in place of the found one, each level judged from "
                            f"{HELD_EARLIEST * 1e9:g} ns on")
    return parser.parse_args(argv)


def main(argv=()):
    options = arguments(argv)
    low_codes, held = options.low_codes, options.held_code
    try:
        vdd = float(_environment("SIGNOFF_VDD"))
        header = Path(_environment("SIGNOFF_HEADER")).resolve()
        netlist = Path(_environment("SIGNOFF_NETLIST")).resolve()
        bench = Path(_environment("SIGNOFF_DIR")).resolve() / "p1db"
        corner = os.environ.get("SIGNOFF_CORNER", "")
        root = Path.cwd()
        for path in (header, netlist, root / "benches" / "trim_search.inc",
                     *(root / "circuits" / f"{name}.spice" for name in CIRCUITS)):
            if not path.is_file():
                raise MeasurementError(f"{path} is missing")

        # TRIM SEARCH
        search = run_search(bench / "search", header, netlist, root)
        print(f"trim search: code {search.code}, {search.s21_low_db:.3f} dB at {search.temp_c:g} C and "
              f"{search.vdd_v:g} V, cpu {search.cpu_s:.1f} s", file=sys.stderr)
        codes = swept_codes(search.code, low_codes, held)

        # LEVELS, SIDE BY SIDE
        high = corner in HIGH_CORNERS and held is None
        earliest, fine_count = (HELD_EARLIEST, HELD_FINE_COUNT) if held is not None else (0.0, FINE_COUNT)
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            swept, cpu = sweeps(pool, bench, codes, vdd, header, netlist, root, high, earliest, fine_count)
        found = {
            "trim_code": float(search.code),
            "search_temp_c": search.temp_c,
            "search_vdd_v": search.vdd_v,
            "trim_s21_low_db": search.s21_low_db,
            **({"held_code": float(held)} if held is not None else {}),
            **figures(swept[codes[0]], high, fine_count),
        }
        if low_codes:
            for code in LOW_CODES:
                found[f"vce_peak_code{code}_v"] = vce_peak(swept[code])
        cpu += search.cpu_s
        print(f"cpu of this corner: {cpu:.0f} s", file=sys.stderr)

        for name, value in found.items():
            print(f"{name} = {value:.4f}")
    except MeasurementError as error:
        print(f"p1db: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
