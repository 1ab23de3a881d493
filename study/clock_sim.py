"""Clock path transient runs"""

import math
import os
import pathlib
import queue
import re
import shutil
import subprocess
import threading
from dataclasses import dataclass

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "netlist" / "clock_path.spice"
SCHEMATIC = ROOT / "xschem" / "clock_path.sch"
STUDY_DIR = ROOT / "build" / "study"
NGSPICE = "ngspice"
PDK = "ihp-sg13g2"

# corners of the specification: MOS section and temperature
CORNERS = {
    "tt": ("mos_tt", 27),
    "ss_hot": ("mos_ss", 125),
    "ss_cold": ("mos_ss", -40),
    "ff_cold": ("mos_ff", -40),
    "sf_cold": ("mos_sf", -40),
}

# cell ports and the device under study
PORTS = ("CLK", "P1T", "P1B", "P2", "VDDL", "VDDH", "VSS")
PULL_DOWN = "XM1A"
PULL_DOWN_MODEL = "sg13_hv_nmos"
NOMINAL_WIDTH_UM = 16.0
NOMINAL_FINGERS = 4
SMALLEST_FINGER_UM = 0.39
GRID_UM = 0.005

# stimulus and loads
VDDH = 3.3
HALF_PERIOD = 10e-9
CLK_DELAY = 1e-9
CLK_EDGE = 50e-12
MAX_STEP = 2e-12
LOADS_FF = {"p1t": 40, "p1b": 48, "p2": 20}

MAX_JOBS = 8
RUN_TIMEOUT_S = 300


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    corner: str
    vddl: float
    clk_high: float
    width_um: float = NOMINAL_WIDTH_UM
    fingers: int = NOMINAL_FINGERS
    cycles: float = 0.5

    @property
    def stop(self):
        return CLK_DELAY + 2 * HALF_PERIOD * self.cycles + 0.5e-9

    def label(self):
        return (f"{self.corner} VDDL {self.vddl:.1f} V CLK {self.clk_high:.1f} V "
                f"M1A {format_um(self.width_um)} um/{self.fingers}")


@dataclass
class Trace:
    time: numpy.ndarray
    clk: numpy.ndarray
    p1t: numpy.ndarray


def format_um(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


# netlist

def load_netlist(path=NETLIST, schematic=SCHEMATIC):
    """Text of the clock_path netlist, refused when missing, stale or not the expected cell"""
    path = pathlib.Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no netlist, build it with `make build/netlist/clock_path.spice`")
    if schematic is not None and pathlib.Path(schematic).is_file() \
            and pathlib.Path(schematic).stat().st_mtime > path.stat().st_mtime:
        raise StudyError(f"{path}: older than {schematic}, rebuild it with `make build/netlist/clock_path.spice`")
    text = path.read_text()
    set_pull_down_width(text, NOMINAL_WIDTH_UM, NOMINAL_FINGERS)
    return text


def check_width(width_um, fingers):
    if not isinstance(fingers, int) or fingers < 1:
        raise StudyError(f"M1A: {fingers!r} fingers, expected a whole number of at least 1")
    per_finger = width_um / fingers
    if per_finger < SMALLEST_FINGER_UM - 1e-9:
        raise StudyError(f"M1A: {format_um(per_finger)} um per finger is below the smallest finger of "
                         f"{SMALLEST_FINGER_UM} um")
    steps = per_finger / GRID_UM
    if abs(steps - round(steps)) > 1e-6:
        raise StudyError(f"M1A: {per_finger:g} um per finger is off the {GRID_UM * 1000:g} nm grid")


def set_pull_down_width(netlist, width_um, fingers):
    """Copy of the netlist with only M1A's total w and ng changed"""
    check_width(width_um, fingers)
    lines = netlist.splitlines()
    lowered = [line.strip().lower() for line in lines]

    # find the cell
    headers = [i for i, line in enumerate(lowered) if line.startswith(".subckt")]
    if len(headers) != 1 or lines[headers[0]].split()[1:] != ["clock_path", *PORTS]:
        raise StudyError(f"netlist: expected exactly one '.subckt clock_path {' '.join(PORTS)}'")
    ends = [i for i, line in enumerate(lowered) if line.split()[:1] == [".ends"]]
    if len(ends) != 1 or ends[0] < headers[0]:
        raise StudyError("netlist: expected exactly one .ends after the .subckt line")

    # find the device line
    matches = [i for i in range(headers[0] + 1, ends[0]) if lowered[i].split()[:1] == [PULL_DOWN.lower()]]
    if len(matches) != 1:
        raise StudyError(f"netlist: {len(matches)} lines of {PULL_DOWN}, expected exactly one")
    index = matches[0]
    if index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
        raise StudyError(f"netlist: {PULL_DOWN} continues on a '+' line, which this study does not edit")
    tokens = lines[index].split()
    if len(tokens) < 6 or tokens[5] != PULL_DOWN_MODEL:
        raise StudyError(f"netlist: {PULL_DOWN} is not an {PULL_DOWN_MODEL} with four nodes: {lines[index]!r}")

    # replace w and ng
    for key, value in (("w", f"{format_um(width_um)}u"), ("ng", str(fingers))):
        positions = [k for k, token in enumerate(tokens) if token.lower().startswith(key + "=")]
        if len(positions) != 1:
            raise StudyError(f"netlist: {PULL_DOWN} has {len(positions)} '{key}=' parameters, expected one")
        tokens[positions[0]] = f"{key}={value}"
    lines[index] = " ".join(tokens)
    return "\n".join(lines) + "\n"


# deck

def model_dir(pdk_root):
    return pathlib.Path(pdk_root) / PDK / "libs.tech" / "ngspice" / "models"


def spiceinit(pdk_root):
    return pathlib.Path(pdk_root) / PDK / "libs.tech" / "ngspice" / ".spiceinit"


def deck(run, pdk_root):
    section, temperature = CORNERS[run.corner]
    models = model_dir(pdk_root)
    high_width = HALF_PERIOD - CLK_EDGE
    loads = "\n".join(f"C{node} {node} 0 {value}f" for node, value in LOADS_FF.items())
    return f"""* clock_path {run.label()}
.lib {models}/cornerMOSlv.lib {section}
.lib {models}/cornerMOShv.lib {section}
.temp {temperature}
.include clock_path.spice

Vvddh vddh 0 {VDDH}
Vvddl vddl 0 {run.vddl}
Vclk clk 0 pulse(0 {run.clk_high} {CLK_DELAY:g} {CLK_EDGE:g} {CLK_EDGE:g} {high_width:g} {2 * HALF_PERIOD:g})
X1 clk p1t p1b p2 vddl vddh 0 clock_path
{loads}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {MAX_STEP:g} {run.stop:g}
wrdata trace.txt v(clk) v(p1t)
.endc
.end
"""


# ngspice output

def read_trace(path):
    """CLK and P1T against time from a wrdata file, refused when missing or garbled"""
    path = pathlib.Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no ngspice output")
    lines = path.read_text().splitlines()
    expected = ["time", "v(clk)", "v(p1t)"]
    if not lines or lines[0].split() != expected:
        raise StudyError(f"{path}: header {lines[0] if lines else ''!r}, expected {' '.join(expected)!r}")

    # parse rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != len(expected) or not all(math.isfinite(value) for value in values):
            raise StudyError(f"{path}:{number}: unparsed line {line!r}")
        rows.append(values)
    if len(rows) < 2:
        raise StudyError(f"{path}: {len(rows)} data rows")

    data = numpy.array(rows)
    if numpy.any(numpy.diff(data[:, 0]) < 0):
        raise StudyError(f"{path}: time runs backwards")
    return Trace(time=data[:, 0], clk=data[:, 1], p1t=data[:, 2])


def error_lines(log):
    return [line.strip() for line in log.splitlines()
            if re.search(r"\berror\b|timestep too small|aborted|interrupted", line, re.IGNORECASE)]


# edges

def crossing(time, values, level, rising, after=-math.inf):
    """Time of the first crossing of level in the given direction after a time, or None"""
    before, now = values[:-1], values[1:]
    hits = (before < level) & (now >= level) if rising else (before > level) & (now <= level)
    for i in numpy.flatnonzero(hits):
        moment = time[i] + (level - before[i]) * (time[i + 1] - time[i]) / (now[i] - before[i])
        if moment > after:
            return float(moment)
    return None


def clk_rise(trace, clk_high):
    moment = crossing(trace.time, trace.clk, clk_high / 2, rising=True)
    if moment is None:
        raise StudyError("no CLK rise in the trace, so the stimulus is broken")
    return moment


def sampling_delay(trace, clk_high, window=HALF_PERIOD):
    """CLK rise to P1T fall through VDDH/2, or None when P1T does not fall within the window"""
    start = clk_rise(trace, clk_high)
    if numpy.interp(start, trace.time, trace.p1t) < VDDH / 2:
        raise StudyError("P1T is not high at the CLK rise, so the latch did not start in tracking")
    end = crossing(trace.time, trace.p1t, VDDH / 2, rising=False, after=start)
    if end is None or end - start > window:
        return None
    return end - start


def tracking_delay(trace, clk_high, window=HALF_PERIOD):
    """CLK fall to P1T rise through VDDH/2, or None when P1T is not low at the fall or does not rise in time"""
    rise = clk_rise(trace, clk_high)
    start = crossing(trace.time, trace.clk, clk_high / 2, rising=False, after=rise)
    if start is None:
        raise StudyError("no CLK fall in the trace, so the stimulus is broken")
    if numpy.interp(start, trace.time, trace.p1t) > VDDH / 2:
        return None
    end = crossing(trace.time, trace.p1t, VDDH / 2, rising=True, after=start)
    if end is None or end - start > window:
        return None
    return end - start


# parallel runs

class Workers:
    """Run folders under one study folder, each used by one ngspice run at a time"""

    def __init__(self, study_dir, jobs=MAX_JOBS, pdk_root=None):
        if not 1 <= jobs <= MAX_JOBS:
            raise StudyError(f"{jobs} jobs, expected 1 to {MAX_JOBS}")
        self.pdk_root = pathlib.Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
        self.jobs = jobs
        self.stopped = threading.Event()
        self.lock = threading.Lock()
        self.failure = None
        self.free = queue.Queue()

        # check the kit and the tool
        for path in (model_dir(self.pdk_root) / "cornerMOSlv.lib", model_dir(self.pdk_root) / "cornerMOShv.lib",
                     spiceinit(self.pdk_root)):
            if not path.is_file():
                raise StudyError(f"{path}: missing from the PDK (PDK_ROOT={self.pdk_root})")
        if shutil.which(NGSPICE) is None:
            raise StudyError(f"{NGSPICE} is not on the path")

        # make one folder per worker
        for number in range(jobs):
            folder = pathlib.Path(study_dir) / f"worker{number}"
            folder.mkdir(parents=True, exist_ok=True)
            shutil.copy(spiceinit(self.pdk_root), folder / ".spiceinit")
            self.free.put(folder)

    def simulate(self, run, netlist):
        """Trace of one run. A failed run keeps its folder as it is and stops every later run."""
        if self.stopped.is_set():
            raise StudyError(f"stopped after an earlier failure: {self.failure}")
        folder = self.free.get()
        try:
            trace = simulate_in(folder, run, netlist, self.pdk_root)
        except BaseException as error:
            with self.lock:
                if not self.stopped.is_set():
                    self.failure = error
                    self.stopped.set()
            raise
        self.free.put(folder)
        return trace


def simulate_in(folder, run, netlist, pdk_root):
    folder = pathlib.Path(folder)
    (folder / "clock_path.spice").write_text(set_pull_down_width(netlist, run.width_um, run.fingers))
    (folder / "deck.spice").write_text(deck(run, pdk_root))
    (folder / "trace.txt").unlink(missing_ok=True)

    # run ngspice on one thread
    environment = dict(os.environ, PDK=PDK, PDK_ROOT=str(pdk_root), OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([NGSPICE, "-b", "deck.spice"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    except FileNotFoundError:
        raise StudyError(f"{NGSPICE} is not on the path") from None
    except subprocess.TimeoutExpired:
        raise StudyError(f"{run.label()}: ngspice timed out after {RUN_TIMEOUT_S} s in {folder}") from None
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)

    # refuse failed runs
    errors = error_lines(log)
    if result.returncode != 0 or errors:
        first = errors[0] if errors else "no error line"
        raise StudyError(f"{run.label()}: ngspice exit {result.returncode} ({first}), see {folder / 'ngspice.log'}")
    trace = read_trace(folder / "trace.txt")
    if trace.time[-1] < run.stop * (1 - 1e-6):
        raise StudyError(f"{run.label()}: transient stopped at {trace.time[-1]:.4g} s of {run.stop:.4g} s")
    return trace


# tables

def format_ps(delay, digits=1, missing="no flip"):
    return missing if delay is None else f"{delay * 1e12:.{digits}f}"


def print_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    for line in (header, ["-" * width for width in widths], *rows):
        print("  ".join(str(cell).rjust(width) for cell, width in zip(line, widths)))
