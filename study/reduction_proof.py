"""Reduced channel netlist against Magic's full netlist"""

import argparse
import hashlib
import itertools
import json
import pathlib
import re
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from typing import NamedTuple

import channel_runs
from channel_runs import CONFIG, ROOT, RunError, read_figures, relative, sim_command, simulate, write_if_changed, \
    write_variant
from run_cost import CostError, read_cost

PROOF_DIR = ROOT / "build" / "proof"
RUNS_DIR = PROOF_DIR / "runs"
FULL_NETLIST = ROOT / "build" / "extracted" / "magic" / "iq_channel.spice"
CELL = "iq_channel"
NETLISTS = ("full", "reduced")

# the settings comparison's tolerances, the memory's included
TOLERANCES = {bench: dict(figures) for bench, figures in channel_runs.TOLERANCES.items()}

# The spur of the ripple testbenches can lie on the numerical floor of the run, so they also run with no ripple.
# A floor must lie this far under the row's limit, and a spur is held to its tolerance only where it stands this far
# over its own floor on either netlist.
FLOOR_BENCHES = ("ripple", "ripple_hv")
FLOOR_UNDER_LIMIT_DB = 20.0
SPUR_OVER_FLOOR_DB = 20.0

# Give every run the time-outs of study/reduced_extraction.toml, because Magic's full netlist takes two to three
# times the CPU of the reduced one and a loaded machine stretches that further.
PATIENCE = 8

MAX_JOBS = 3

RIPPLE_SOURCE = re.compile(r"^(V\S*_ripple\s+(?:vddl|vddh)\s+\S+\s+SIN\(\s*0\s+)(\S+)(\s.*)$", re.M | re.I)
ELEMENT = re.compile(r"^[A-Za-z]")


class Row(NamedTuple):
    name: str
    bench: str
    figure: str
    minimum: float | None
    maximum: float | None
    corners: tuple
    at: tuple


class Point(NamedTuple):
    """One run of a testbench: a corner with the row's conditions, named as signoff names its folder"""

    bench: str
    corner: str
    changes: tuple = ()

    @property
    def label(self):
        return " ".join([self.corner, *(f"{name}={value}" for name, value in self.changes)])

    @property
    def folder(self):
        return re.sub(r"[^\w.+-]", "_", self.label)


class Job(NamedTuple):
    """One signoff sim command: a testbench at a corner on one netlist, with or without its ripple"""

    netlist: str
    bench: str
    corner: str
    floor: bool = False

    @property
    def deck_name(self):
        return "floor" if self.floor else "rows"

    def out(self, runs_dir):
        return runs_dir / self.netlist / (f"{self.bench}_floor" if self.floor else self.bench) / self.corner


class Line(NamedTuple):
    row: str
    point: str
    figure: str
    full: float | None
    reduced: float | None
    tolerance: float | None
    limit: str
    passed: bool
    verdict: str

    @property
    def difference(self):
        return None if self.full is None or self.reduced is None else self.reduced - self.full


# configuration

def load_configuration(path=CONFIG):
    """The configuration with the [[corner]] and [[spec]] entries of the files that it includes"""
    path = pathlib.Path(path)
    configuration = tomllib.loads(path.read_text())
    included = configuration.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        part = load_configuration(ROOT / name)
        for key in ("corner", "spec"):
            configuration[key] = part.get(key, []) + configuration.get(key, [])
    return configuration


def channel_rows(configuration):
    """Every row about the channel, with its corners and conditions as signoff runs them"""
    benches = {bench["name"] for bench in configuration.get("bench", [])}
    corners = tuple(corner["name"] for corner in configuration.get("corner", []))
    rows = []
    for spec in configuration.get("spec", []):
        if spec.get("cell") != CELL:
            continue
        bench, _, figure = spec.get("figure", "").partition(".")
        if bench not in benches:
            raise RunError(f"row {spec['name']}: no testbench {bench} in the configuration")
        if figure not in TOLERANCES.get(bench, {}):
            raise RunError(f"row {spec['name']}: no tolerance for {bench}.{figure}")
        if spec.get("samples"):
            raise RunError(f"row {spec['name']}: mismatch samples are not compared")
        if "min" not in spec and "max" not in spec:
            raise RunError(f"row {spec['name']}: no limit")
        if unknown := [name for name in spec.get("corners", []) if name not in corners]:
            raise RunError(f"row {spec['name']}: no corner {', '.join(unknown)}")
        at = tuple((name.lower(), tuple(value if isinstance(value, list) else [value]))
                   for name, value in sorted(spec.get("at", {}).items()))
        rows.append(Row(spec["name"], bench, figure, spec.get("min"), spec.get("max"),
                        tuple(spec.get("corners", corners)), at))
    if not rows:
        raise RunError(f"no row about {CELL} in the configuration")
    return rows


def points(row):
    """The runs of a row, in signoff's order"""
    names = [name for name, _ in row.at]
    return [Point(row.bench, corner, tuple(zip(names, values)))
            for corner in row.corners for values in itertools.product(*(values for _, values in row.at))]


def select(rows, benches=None, corners=None):
    """The rows of some testbenches, each at some of its corners only"""
    chosen = []
    for row in rows:
        kept = tuple(corner for corner in row.corners if not corners or corner in corners)
        if (not benches or row.bench in benches) and kept:
            chosen.append(row._replace(corners=kept))
    return chosen


def jobs_of(rows):
    """The signoff sim commands that the rows need, each point's full run ahead of its reduced one"""
    found = {}
    for row in rows:
        for point in points(row):
            for floor in (False, True) if row.bench in FLOOR_BENCHES else (False,):
                for netlist in NETLISTS:
                    found[Job(netlist, row.bench, point.corner, floor)] = None
    return list(found)


# decks and configurations

def floor_deck(text, bench):
    """The ripple testbench deck with the ripple amplitude at zero"""
    found = RIPPLE_SOURCE.findall(text)
    if len(found) != 1:
        raise RunError(f"{bench}: {len(found)} supply sources with a SIN ripple in the deck, expected exactly one")
    return RIPPLE_SOURCE.sub(lambda match: f"{match[1]}0{match[3]}", text)


def prepare(configuration_path, proof_dir):
    """Write the configurations of the rows and of the ripple floor, and return them with each job's deck"""
    proof_dir.mkdir(parents=True, exist_ok=True)
    configuration = tomllib.loads(pathlib.Path(configuration_path).read_text())

    # take the rows' configuration as it is, with longer time-outs
    rows = proof_dir / "rows.toml"
    write_if_changed(rows, "# The channel's configuration with longer time-outs, written by study/reduction_proof.py\n"
                           f'include = "{relative(configuration_path)}"\npatience = {PATIENCE}\n')

    # write the floor decks and their configuration
    benches = [bench["name"] for bench in configuration["bench"] if bench["name"] in FLOOR_BENCHES]
    floor = write_variant(configuration, benches, floor_deck, proof_dir / "floor", proof_dir / "floor.toml",
                          "Ripple testbenches with no ripple, written by study/reduction_proof.py",
                          {"patience": PATIENCE})
    decks = {}
    for bench in configuration["bench"]:
        decks[bench["name"], False] = ROOT / bench["deck"]
        if bench["name"] in FLOOR_BENCHES:
            decks[bench["name"], True] = proof_dir / "floor" / pathlib.Path(bench["deck"]).name
    return {"rows": rows, "floor": floor}, decks


def netlist_paths(configuration):
    """Magic's full netlist and the reduced one that the configuration names"""
    reduced = configuration.get("vars", {}).get("channel_netlist")
    if not reduced:
        raise RunError("the configuration's [vars] has no channel_netlist")
    return {"full": FULL_NETLIST, "reduced": ROOT / reduced}


# runs

def digest(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise RunError(f"{relative(path)}: missing, build it with make")
    return hashlib.sha256(path.read_bytes()).hexdigest()


def fingerprint(job, netlists, decks):
    return {"netlist": digest(netlists[job.netlist]), "deck": digest(decks[job.bench, job.floor])}


def read_record(job, runs_dir, netlists, decks):
    """The record of a finished job, refused when it is missing, failed or made on other files"""
    path = job.out(runs_dir) / "job.json"
    if not path.is_file():
        raise RunError(f"{relative(job.out(runs_dir))}: not run")
    try:
        record = json.loads(path.read_text())
        code = record["exit"]
        made = {key: record[key] for key in ("netlist", "deck")}
    except (ValueError, KeyError, TypeError):
        raise RunError(f"{relative(path)}: unreadable") from None

    # signoff sim exits with 1 when a row fails, and only a higher code means that nothing ran
    if code not in (0, 1):
        raise RunError(f"{relative(path)}: signoff sim exited with {code}: {record.get('output', '')[-300:]}")
    if made != fingerprint(job, netlists, decks):
        raise RunError(f"{relative(job.out(runs_dir))}: run on another netlist or deck, run it again")
    return record


def finished(job, runs_dir, netlists, decks):
    try:
        read_record(job, runs_dir, netlists, decks)
    except RunError:
        return False
    return True


def run_job(job, configurations, runs_dir, netlists, decks, lock):
    """Run one signoff sim command and record its exit code beside the run folders"""
    out = job.out(runs_dir)
    made = fingerprint(job, netlists, decks)
    command = sim_command(configurations[job.deck_name], job.bench, job.corner, out,
                          {"channel_netlist": relative(netlists[job.netlist])})

    # Remove the old record first, so that an interrupted run is never read as finished and signoff finds no file
    # that it did not write in a folder that it has not marked.
    (out / "job.json").unlink(missing_ok=True)
    code, output = simulate(command, lock)
    out.mkdir(parents=True, exist_ok=True)
    record = dict(made, command=command, exit=code, output=output[-4000:])
    (out / "job.json").write_text(json.dumps(record, indent=1) + "\n")
    return code


def run_all(jobs, configurations, runs_dir, netlists, decks, max_jobs=MAX_JOBS, rerun=False):
    """Run every job that has not finished on the present netlists and decks, max_jobs at once"""
    waiting = [job for job in jobs if rerun or not finished(job, runs_dir, netlists, decks)]
    print(f"{len(jobs) - len(waiting)} of {len(jobs)} jobs already finished, running {len(waiting)}, "
          f"{max_jobs} at once", flush=True)
    lock = threading.Lock()
    with ThreadPoolExecutor(max_jobs) as pool:
        futures = [pool.submit(run_job, job, configurations, runs_dir, netlists, decks, lock) for job in waiting]
        for future in futures:
            future.result()


def element_count(text, cell=CELL):
    """Devices, resistors and capacitors of one .subckt"""
    body = re.search(rf"^\.subckt {cell}\b.*?$(.*?)^\.ends\b", text, re.M | re.S | re.I)
    if not body:
        raise RunError(f"no .subckt {cell}")
    return sum(1 for line in body[1].splitlines() if ELEMENT.match(line))


def read_point(job, point, runs_dir, netlists, decks):
    """Figures and cost of one run, refused unless it ran on the job's netlist"""
    read_record(job, runs_dir, netlists, decks)
    folder = job.out(runs_dir) / "spec" / job.bench / point.folder
    if not folder.is_dir():
        raise RunError(f"{relative(folder)}: no run folder")

    # Count the elements of the netlist that signoff wrote for the run, so that a run on the other netlist is caught.
    cells = folder / "cells.spice"
    try:
        simulated = element_count(cells.read_text(errors="replace"))
    except (OSError, RunError) as error:
        raise RunError(f"{relative(cells)}: {error}") from None
    expected = element_count(pathlib.Path(netlists[job.netlist]).read_text(errors="replace"))
    if simulated != expected:
        raise RunError(f"{relative(cells)}: {simulated} elements, where the {job.netlist} netlist has {expected}")
    try:
        cost = read_cost(folder / "run.log")
    except CostError as error:
        raise RunError(str(error)) from None
    return read_figures(folder / "post.log"), cost


# comparison

def within(row, value):
    return (row.minimum is None or value >= row.minimum) and (row.maximum is None or value <= row.maximum)


def limit_text(row):
    return " ".join(([f"min {row.minimum:g}"] if row.minimum is not None else [])
                    + ([f"max {row.maximum:g}"] if row.maximum is not None else []))


def floor_limit(row):
    if row.maximum is None or row.minimum is not None:
        raise RunError(f"row {row.name}: the floor rule needs a row with a maximum alone")
    return row.maximum - FLOOR_UNDER_LIMIT_DB


def judge(row, full, reduced, floors=None):
    """Whether a reduced figure agrees with the full one, and why.

    floors holds the spur of each netlist with no ripple, for the testbenches whose spur may lie on the floor."""
    tolerance = TOLERANCES[row.bench][row.figure]
    difference = reduced - full
    sides = {name: within(row, value) for name, value in (("full", full), ("reduced", reduced))}
    if sides["full"] != sides["reduced"]:
        passing = "full" if sides["full"] else "reduced"
        failing = "reduced" if sides["full"] else "full"
        return False, f"FAIL: {passing} passes the row and {failing} fails it"
    if floors is not None:
        above = {"full": full - floors["full"], "reduced": reduced - floors["reduced"]}
        if max(above.values()) < SPUR_OVER_FLOOR_DB:
            return True, (f"pass: on the floor ({above['full']:+.1f} and {above['reduced']:+.1f} dB over it), "
                          "only the floor rule holds")
    if abs(difference) > tolerance:
        return False, f"FAIL: {difference:+.4g} is outside {tolerance:g}"
    return True, "pass: agrees"


def judge_floor(row, floors):
    """Whether the floor of both netlists lies far enough under the row's limit"""
    limit = floor_limit(row)
    high = [f"{name} {floors[name]:.2f}" for name in NETLISTS if floors[name] > limit]
    if high:
        return False, f"FAIL: floor over {limit:g} dBFS ({', '.join(high)})"
    return True, f"pass: both floors {FLOOR_UNDER_LIMIT_DB:g} dB or more under the limit"


def figure_of(row, runs, deck):
    """The row's figure in each netlist's run, and the errors met in place of the missing ones.

    runs maps each netlist to a dict of figures, or to the RunError met in reading its run."""
    values, errors = {}, []
    for netlist in NETLISTS:
        found = runs[netlist]
        if isinstance(found, RunError):
            errors.append(f"{netlist}: {found}")
        elif row.figure not in found:
            errors.append(f"{netlist}: no {row.figure} in the {netlist} run{deck}")
        else:
            values[netlist] = found[row.figure]
    return values, errors


def compare_point(row, point, runs, floor_runs=None):
    """The lines of one row at one point, the spur's floor line after the spur's own"""
    tolerance = TOLERANCES[row.bench][row.figure]
    values, errors = figure_of(row, runs, "")
    floors, floor_errors, lines = None, [], []

    # judge the floor of both netlists where the testbench has one
    if row.bench in FLOOR_BENCHES:
        floors, floor_errors = figure_of(row, floor_runs, " with no ripple")
        try:
            limit = f"max {floor_limit(row):g}"
            passed, verdict = (False, "FAIL: " + "; ".join(floor_errors)) if floor_errors else judge_floor(row, floors)
        except RunError as error:
            limit, passed, verdict = "-", False, f"FAIL: {error}"
        lines.append(Line(row.name, point.label, f"{row.figure} floor", floors.get("full"), floors.get("reduced"),
                          None, limit, passed, verdict))

    if errors:
        passed, verdict = False, "FAIL: " + "; ".join(errors)
    elif floor_errors:
        passed, verdict = False, "FAIL: no floor to judge the spur against"
    else:
        passed, verdict = judge(row, values["full"], values["reduced"], floors)
    lines.insert(0, Line(row.name, point.label, row.figure, values.get("full"), values.get("reduced"), tolerance,
                         limit_text(row), passed, verdict))
    return lines


def collect(rows, runs_dir, netlists, decks):
    """Every line of the comparison, reading each run once"""
    cache = {}

    def read(job, point):
        key = (job, point.folder)
        if key not in cache:
            try:
                cache[key] = read_point(job, point, runs_dir, netlists, decks)[0]
            except RunError as error:
                cache[key] = error
        return cache[key]

    lines = []
    for row in rows:
        for point in points(row):
            runs = {netlist: read(Job(netlist, row.bench, point.corner), point) for netlist in NETLISTS}
            floor_runs = None
            if row.bench in FLOOR_BENCHES:
                floor_runs = {netlist: read(Job(netlist, row.bench, point.corner, True), point) for netlist in NETLISTS}
            lines += compare_point(row, point, runs, floor_runs)
    return lines


# reports

def number(value):
    return "-" if value is None else f"{value:.4f}"


def print_table(lines):
    print(f"{'row':16} {'corner':16} {'figure':20} {'full':>10} {'reduced':>10} {'difference':>10} {'tolerance':>9} "
          f"{'limit':12} verdict")
    for line in lines:
        difference = "-" if line.difference is None else f"{line.difference:+.4f}"
        tolerance = "-" if line.tolerance is None else f"{line.tolerance:g}"
        print(f"{line.row:16} {line.point:16} {line.figure:20} {number(line.full):>10} {number(line.reduced):>10} "
              f"{difference:>10} {tolerance:>9} {line.limit:12} {line.verdict}")


def print_cost(jobs, rows, runs_dir):
    """CPU seconds of every run folder of the jobs, with the runs that no row compares marked"""
    compared = {(row.bench, point.folder) for row in rows for point in points(row)}
    totals = dict.fromkeys(NETLISTS, 0.0)
    count = 0
    print(f"{'netlist':8} {'deck':6} {'testbench':10} {'run':16} {'CPU s':>8} {'iterations':>10}")
    for job in jobs:
        logs = sorted((job.out(runs_dir) / "spec" / job.bench).glob("*/run.log"))
        if not logs:
            print(f"{job.netlist:8} {job.deck_name:6} {job.bench:10} {job.corner:16} {'no run':>8}")
        for log in logs:
            run = log.parent.name
            note = "" if (job.bench, run) in compared else " (no row at this point)"
            try:
                cost = read_cost(log)
            except CostError as error:
                print(f"{job.netlist:8} {job.deck_name:6} {job.bench:10} {run:16} {'?':>8} {'?':>10} {error}")
                continue
            totals[job.netlist] += cost.cpu_s
            count += 1
            print(f"{job.netlist:8} {job.deck_name:6} {job.bench:10} {run:16} {cost.cpu_s:8.1f} "
                  f"{cost.iterations:10d}{note}")
    whole = sum(totals.values())
    print(f"CPU of {count} runs: full {totals['full']:.0f} s, reduced {totals['reduced']:.0f} s, "
          f"{whole:.0f} s in all ({whole / 60:.1f} CPU minutes)")


def report(rows, all_rows, jobs, runs_dir, netlists, decks):
    """Print the comparison and the CPU of its runs, and return 0 only when every line passes"""
    lines = collect(rows, runs_dir, netlists, decks)
    print_table(lines)
    print_cost(jobs, rows, runs_dir)
    failed = [f"{line.row} {line.point} {line.figure}" for line in lines if not line.passed]
    if failed:
        print(f"{len(failed)} of {len(lines)} lines fail: {', '.join(failed)}")
        return 1
    compared = sum(len(points(row)) for row in rows)
    whole = sum(len(points(row)) for row in all_rows)
    if compared < whole:
        print(f"every compared figure agrees, at {compared} of the {whole} points of the channel rows")
    else:
        print("every figure of every channel row agrees at every corner")
    return 0


def main(argv=None):
    try:
        configuration = load_configuration()
        all_rows = channel_rows(configuration)
    except (OSError, ValueError, RunError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    benches = sorted({row.bench for row in all_rows})
    corners = [corner["name"] for corner in configuration["corner"]]

    parser = argparse.ArgumentParser(description="Run every channel row at each of its corners on Magic's full "
                                     "netlist and on the reduced one, and compare their figures. Runs that finished "
                                     "on the present netlists and decks are read, not run again.")
    parser.add_argument("--bench", action="append", choices=benches, help="compare only these testbenches")
    parser.add_argument("--corner", action="append", choices=corners, help="compare only at these corners")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help="signoff sim commands at once, each on one core")
    parser.add_argument("--rerun", action="store_true", help="run the chosen runs again")
    parser.add_argument("--report", action="store_true", help="only read the run folders of earlier runs")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs takes 1 or more")
    rows = select(all_rows, args.bench, args.corner)
    if not rows:
        parser.error("no row runs at the chosen testbenches and corners")
    jobs = jobs_of(rows)
    compared = sum(len(points(row)) for row in rows)
    whole = sum(len(points(row)) for row in all_rows)
    print(f"comparing {len(rows)} rows at {compared} of the {whole} points on Magic's full netlist and the reduced "
          f"one, in {len(jobs)} signoff sim jobs", flush=True)

    try:
        netlists = netlist_paths(configuration)
        configurations, decks = prepare(CONFIG, PROOF_DIR)
        if not args.report:
            run_all(jobs, configurations, RUNS_DIR, netlists, decks, args.jobs, args.rerun)
    except RunError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return report(rows, all_rows, jobs, RUNS_DIR, netlists, decks)


if __name__ == "__main__":
    sys.exit(main())
