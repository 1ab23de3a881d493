"""Channel testbench settings against the reference"""

import argparse
import json
import math
import re
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from typing import NamedTuple

from channel_runs import CONFIG, ROOT, TOLERANCES, read_figures, sim_command, write_variant
from channel_runs import RunError as SettingsError
from channel_runs import simulate as run_command
from reduction_proof import FLOOR_BENCHES, FLOOR_UNDER_LIMIT_DB, channel_rows, floor_deck, floor_limit, load_configuration
from run_cost import CostError, read_cost

STUDY_DIR = ROOT / "build" / "settings"
RUNS_DIR = STUDY_DIR / "runs"

# corners compared: tt and the extreme corner with the least margin on the schematic
CORNERS = {
    "codes": ("tt", "ff_cold"),
    "order": ("tt", "ff_cold"),
    "sfdr": ("tt", "ss_hot"),
    "ripple": ("tt", "ss_hot"),
    "ripple_hv": ("tt", "ss_hot"),
}

# settings of the testbenches before the cut
REFERENCE_OPTIONS = "reltol=1e-4"
REFERENCE_STEPS = {"order": "0.1n"}
REFERENCE_STEP = "0.2n"

# ngspice jobs at once, each signoff sim on one core
MAX_JOBS = 3

TRAN = re.compile(r"^\.tran (\S+) (\S+)(?: 0 (\S+))? uic$", re.M)
OPTION = re.compile(r"^\.options? .*$", re.M)
SAVE = re.compile(r"^\.save .*\n", re.M)


class Agreement(NamedTuple):
    figure: str
    reference: float
    chosen: float
    difference: float
    tolerance: float
    agrees: bool


# decks and configurations

def reference_deck(text, bench):
    """The testbench deck with its .option, .tran and .save lines put back to the reference settings"""
    options = OPTION.findall(text)
    trans = TRAN.findall(text)
    if len(options) != 1:
        raise SettingsError(f"{bench}: {len(options)} .option lines in the deck, expected exactly one")
    if len(trans) != 1:
        raise SettingsError(f"{bench}: {len(trans)} '.tran STEP STOP uic' lines in the deck, expected exactly one")
    stop = trans[0][1]
    step = REFERENCE_STEPS.get(bench, REFERENCE_STEP)
    text = OPTION.sub(f".option {REFERENCE_OPTIONS}", text)
    text = TRAN.sub(f".tran {step} {stop} uic", text)
    return SAVE.sub("", text)


def candidate_deck(text, bench, options, step=None):
    """The testbench deck with other options, and another .tran step where one is given"""
    found = TRAN.findall(text)
    if len(OPTION.findall(text)) != 1 or len(found) != 1:
        raise SettingsError(f"{bench}: the deck needs exactly one .option line and one '.tran STEP STOP uic' line")
    text = OPTION.sub(f".option {options}", text)
    return TRAN.sub(f".tran {step or found[0][0]} {found[0][1]} uic", text)


def settings_lines(text):
    """The .option, .tran and .save lines of a deck, which tell the runs of one variant from another"""
    return [line for line in text.splitlines() if re.match(r"\.(options?|tran|save) ", line)]


class Variant(NamedTuple):
    """Settings of one set of runs: a name, a folder and the change made to each testbench deck"""

    name: str
    folder: str
    deck: object


REFERENCE = Variant("reference", "reference", reference_deck)
CHOSEN = Variant("chosen", "chosen", lambda text, bench: text)


def candidate(options, step=None):
    label = options + (f" step {step}" if step else "")
    folder = "candidate_" + re.sub(r"[^\w.+-]+", "_", label)
    return Variant(f"candidate {label}", folder, lambda text, bench: candidate_deck(text, bench, options, step))


def floor_variant(variant):
    """A variant's decks of the ripple testbenches with the ripple amplitude at zero, in a folder of their own"""
    return Variant(f"{variant.name} with no ripple", f"floor_{variant.folder}",
                   lambda text, bench: floor_deck(variant.deck(text, bench), bench))


def prepare(variants, configuration_path=CONFIG, benches=CORNERS):
    """Write the decks and configuration of each variant under build/settings/, and return the configurations"""
    configuration = tomllib.loads(configuration_path.read_text())
    paths = {}
    for variant in variants:
        path = STUDY_DIR / f"settings_{variant.folder}.toml"
        comment = f"{variant.name} settings of the channel testbenches, written by study/bench_settings.py"
        write_variant(configuration, benches, variant.deck, STUDY_DIR / variant.folder, path, comment)
        paths[variant.folder] = path
    return paths


# run folders

def output_dir(folder, bench, corner):
    return RUNS_DIR / folder / bench / corner


def run_folders(variant, bench, corner):
    """The run folders of a variant's testbench at a corner, the nominal run first"""
    spec = output_dir(variant.folder, bench, corner) / "spec" / bench
    nominal = spec / corner
    others = sorted(spec.glob(f"{corner}_*"))
    return [nominal] + others


def read_run(folder, expected_settings):
    """Figures and cost of one run, refused when its deck holds other settings"""
    deck = folder / "run.sp"
    if not deck.is_file():
        raise SettingsError(f"{folder}: no run.sp")

    # Compare only the end of the list, because signoff puts its own .option line for the seed ahead of the deck's.
    found = settings_lines(deck.read_text())
    if found[-len(expected_settings):] != expected_settings:
        raise SettingsError(f"{folder}: the deck ends its settings with {found}, not {expected_settings}")
    try:
        cost = read_cost(folder / "run.log")
    except CostError as error:
        raise SettingsError(str(error)) from None
    return {"figures": read_figures(folder / "post.log"), "cost": cost._asdict()}


# comparison

def compare(bench, reference, chosen, tolerances=TOLERANCES):
    """Each compared figure of a testbench in both runs, their difference and whether it is within tolerance"""
    if bench not in tolerances:
        raise SettingsError(f"no tolerance for testbench {bench}")
    rows = []
    for figure, tolerance in tolerances[bench].items():
        values = []
        for variant, figures in (("reference", reference), ("chosen", chosen)):
            if figure not in figures:
                raise SettingsError(f"{bench}: no {figure} in the {variant} run")
            value = figures[figure]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SettingsError(f"{bench}: {figure} = {value!r} in the {variant} run is not a number")
            values.append(float(value))
        difference = values[1] - values[0]
        rows.append(Agreement(figure, values[0], values[1], difference, tolerance, abs(difference) <= tolerance))
    return rows


# runs

def simulate(configuration, bench, corner, lock):
    """Run one testbench at one corner with signoff sim, which leaves its run folders"""
    out = output_dir(configuration.stem.removeprefix("settings_"), bench, corner)
    command = sim_command(configuration, bench, corner, out)
    code, output = run_command(command, lock)
    if code != 0:
        raise SettingsError(f"{' '.join(command)} exited with {code}:\n{output[-4000:]}")


def expected_settings(variant, bench):
    return settings_lines((STUDY_DIR / variant.folder / f"iq_{bench}.spice").read_text())


def finished(variant, bench, corner):
    """Whether a variant's testbench has run at a corner with its present settings"""
    try:
        for folder in run_folders(variant, bench, corner):
            read_run(folder, expected_settings(variant, bench))
    except SettingsError:
        return False
    return True


def run_all(paths, variants, points, rerun=False):
    """Run every testbench at its corners in each variant, both variants of a corner queued together"""
    jobs = [(variant, bench, corner) for bench, corner in points for variant in variants
            if rerun or not finished(variant, bench, corner)]
    lock = threading.Lock()
    with ThreadPoolExecutor(MAX_JOBS) as pool:
        futures = [pool.submit(simulate, paths[variant.folder], bench, corner, lock) for variant, bench, corner in jobs]
        for future in futures:
            future.result()


def collect(variants, points):
    """Figures, cost and agreement of every compared run, from the run folders"""
    reference, chosen = variants
    rows = []
    for bench, corner in points:
        runs = {variant: [(folder.name, read_run(folder, expected_settings(variant, bench)))
                          for folder in run_folders(variant, bench, corner)] for variant in variants}
        if [name for name, _ in runs[reference]] != [name for name, _ in runs[chosen]]:
            raise SettingsError(f"{bench} at {corner}: the variants ran at different points")
        for (point, first), (_, second) in zip(runs[reference], runs[chosen]):
            rows.append({"bench": bench, "point": point, "reference": first["cost"], "chosen": second["cost"],
                         "agreement": [row._asdict() for row in compare(bench, first["figures"], second["figures"])]})
    return rows


# numerical floor

class Floor(NamedTuple):
    bench: str
    corner: str
    figure: str
    limit: float


def floor_points(configuration_path=CONFIG):
    """Every corner of each row on a ripple testbench, with the highest floor that the row allows there"""
    points = []
    for row in channel_rows(load_configuration(configuration_path)):
        if row.bench not in FLOOR_BENCHES:
            continue
        if row.at:
            raise SettingsError(f"row {row.name}: the floor runs only at the nominal conditions of a corner")
        points += [Floor(row.bench, corner, row.figure, floor_limit(row)) for corner in row.corners]
    if not points:
        raise SettingsError("no row on a ripple testbench in the configuration")
    return points


def judge_floors(points, floors):
    """Each floor against its limit, and the floor that lies highest against its limit.

    floors maps each (bench, corner) of the points to the figures of its run with no ripple."""
    rows = []
    for point in points:
        figures = floors.get((point.bench, point.corner))
        if figures is None:
            raise SettingsError(f"{point.bench} at {point.corner}: no run with no ripple")
        value = figures.get(point.figure)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SettingsError(f"{point.bench} at {point.corner}: {point.figure} = {value!r} with no ripple is "
                                "not a number")
        rows.append({"bench": point.bench, "corner": point.corner, "floor": float(value), "limit": point.limit,
                     "passes": value <= point.limit})
    worst = max(rows, key=lambda row: row["floor"] - row["limit"])
    return rows, worst


def collect_floors(variant, points):
    """Figures and cost of the run with no ripple at each point"""
    floors, costs = {}, {}
    for point in points:
        folder = run_folders(variant, point.bench, point.corner)[0]
        found = read_run(folder, expected_settings(variant, point.bench))
        floors[point.bench, point.corner] = found["figures"]
        costs[point.bench, point.corner] = found["cost"]
    return floors, costs


def print_floors(rows, worst, costs):
    print(f"{'testbench':10} {'corner':8} {'floor dBFS':>10} {'max':>7} {'under limit':11} {'CPU s':>7}")
    for row in rows:
        print(f"{row['bench']:10} {row['corner']:8} {row['floor']:10.2f} {row['limit']:7g} "
              f"{'yes' if row['passes'] else 'NO':11} {costs[row['bench'], row['corner']]['cpu_s']:7.0f}")
    print(f"highest floor against its limit: {worst['bench']} at {worst['corner']}, {worst['floor']:.2f} dBFS "
          f"({worst['floor'] - worst['limit']:+.2f} dB from {worst['limit']:g})")


def main_floor(variant, bench_names, corner, report):
    """Run the ripple testbenches of a variant with no ripple at every corner of their rows, and judge the floor"""
    variant = floor_variant(variant)
    points = [point for point in floor_points() if (not bench_names or point.bench in bench_names)
              and corner in (None, point.corner)]
    if not points:
        raise SettingsError("no ripple row at the chosen testbenches and corner")
    print(f"floor of {variant.name} at {len(points)} corners, each at least {FLOOR_UNDER_LIMIT_DB:g} dB under its limit")
    paths = prepare([variant], benches=sorted({point.bench for point in points}))
    if not report:
        run_all(paths, [variant], [(point.bench, point.corner) for point in points])
    floors, costs = collect_floors(variant, points)
    rows, worst = judge_floors(points, floors)
    (STUDY_DIR / f"results_{variant.folder}.json").write_text(json.dumps(rows, indent=1) + "\n")
    print_floors(rows, worst, costs)
    misses = [f"{row['bench']} {row['corner']}" for row in rows if not row["passes"]]
    if misses:
        print(f"floor over its limit: {', '.join(misses)}")
        return 1
    print("every floor lies under its limit")
    return 0


# reports

def print_table(rows):
    print(f"{'testbench':10} {'run':12} {'figure':14} {'reference':>10} {'chosen':>10} {'difference':>11} "
          f"{'tolerance':>9} {'agrees':6} {'CPU s':>13} {'iterations':>13}")
    for row in rows:
        cpu = f"{row['reference']['cpu_s']:.0f}/{row['chosen']['cpu_s']:.0f}"
        iterations = f"{row['reference']['iterations']}/{row['chosen']['iterations']}"
        for entry in row["agreement"]:
            print(f"{row['bench']:10} {row['point']:12} {entry['figure']:14} {entry['reference']:10.4f} "
                  f"{entry['chosen']:10.4f} {entry['difference']:+11.4f} {entry['tolerance']:9g} "
                  f"{'yes' if entry['agrees'] else 'NO':6} {cpu:>13} {iterations:>13}")
    reference = sum(row["reference"]["cpu_s"] for row in rows)
    chosen = sum(row["chosen"]["cpu_s"] for row in rows)
    print(f"CPU of the compared runs: reference {reference:.0f} s, chosen {chosen:.0f} s ({chosen / reference:.2f})")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the channel testbenches with the reference and the chosen "
                                     "settings at tt and one extreme corner, and compare their figures. Runs that "
                                     "already hold results with the same settings are read, not run again.")
    parser.add_argument("--bench", action="append", choices=sorted(CORNERS), help="compare only these testbenches")
    parser.add_argument("--corner", help="compare only at this corner")
    parser.add_argument("--options", help="compare these options, in place of the chosen settings")
    parser.add_argument("--step", help="with --options, this .tran step (for example 1n)")
    parser.add_argument("--rerun", action="store_true", help="run every run again")
    parser.add_argument("--report", action="store_true", help="only read the run folders of earlier runs")
    parser.add_argument("--floor", action="store_true", help="run the ripple testbenches with no ripple at every "
                        "corner of their rows, and judge the numerical floor against each row's limit")
    args = parser.parse_args(argv)
    if args.step and not args.options:
        parser.error("--step needs --options")
    if args.floor:
        try:
            return main_floor(candidate(args.options, args.step) if args.options else CHOSEN, args.bench, args.corner,
                              args.report)
        except SettingsError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
    variants = (REFERENCE, candidate(args.options, args.step) if args.options else CHOSEN)
    points = [(bench, corner) for bench in args.bench or list(CORNERS) for corner in CORNERS[bench]
              if args.corner in (None, corner)]
    if not points:
        parser.error(f"no testbench is compared at {args.corner}")
    print(f"comparing {variants[1].name} with the reference settings ({REFERENCE_OPTIONS}, Sparse solver, "
          f"every vector saved) at {len(points)} corners")
    try:
        paths = prepare(variants)
        if not args.report:
            run_all(paths, variants, points, args.rerun)
        rows = collect(variants, points)
    except SettingsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # keep the table for the documents
    (STUDY_DIR / f"results_{variants[1].folder}.json").write_text(json.dumps(rows, indent=1) + "\n")
    print_table(rows)
    misses = [f"{row['bench']} {row['point']} {entry['figure']}" for row in rows for entry in row["agreement"]
              if not entry["agrees"]]
    if misses:
        print(f"outside tolerance: {', '.join(misses)}")
        return 1
    print("every compared figure agrees within its tolerance")
    return 0


if __name__ == "__main__":
    sys.exit(main())
