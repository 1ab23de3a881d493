"""CPU cost of the channel testbench runs"""

import argparse
import math
import pathlib
import re
import sys
from typing import NamedTuple

ROOT = pathlib.Path(__file__).resolve().parents[1]
RUN_DIR = ROOT / "build" / "signoff" / "iq_sampler"

# lines that rusage time, traniter and tranpoints print
COST_LINES = {
    "cpu_s": re.compile(r"^Total analysis time \(seconds\) = (.*)$", re.M),
    "iterations": re.compile(r"^Transient iterations = (.*)$", re.M),
    "points": re.compile(r"^Transient timepoints = (.*)$", re.M),
}

# cycles of each channel testbench, the warm-up cycle included
CYCLES = {"codes": 42, "order": 5, "sfdr": 65, "ripple": 33, "ripple_hv": 33}


class CostError(Exception):
    pass


class Cost(NamedTuple):
    cpu_s: float
    iterations: int
    points: int


class Run(NamedTuple):
    bench: str
    point: str
    fault: str
    cost: Cost


def read_cost(path):
    """CPU seconds, Newton iterations and time points of one ngspice run, from its log"""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CostError(f"{path}: no ngspice log")
    text = path.read_text(errors="replace")
    values = {}
    for name, pattern in COST_LINES.items():
        found = pattern.findall(text)
        if len(found) != 1:
            raise CostError(f"{path}: {len(found)} lines of {pattern.pattern[1:].split(' =')[0]!r}, expected one")
        try:
            value = float(found[0])
        except ValueError:
            raise CostError(f"{path}: {name} {found[0]!r} is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise CostError(f"{path}: {name} {found[0]!r} is not a count or a time")
        values[name] = value
    return Cost(values["cpu_s"], int(values["iterations"]), int(values["points"]))


def find_runs(run_dir=RUN_DIR):
    """Every testbench run of a signoff run folder, with the fault it ran under ('' for none)"""
    run_dir = pathlib.Path(run_dir)
    logs = sorted(run_dir.rglob("spec/*/*/run.log"))
    if not logs:
        raise CostError(f"{run_dir}: no spec/BENCH/POINT/run.log, run signoff first")
    runs = []
    for log in logs:
        relative = log.relative_to(run_dir).parts

        # take a row's run from spec/ and a fault's from faults/NAME/run/spec/
        if len(relative) == 4:
            fault = ""
        elif len(relative) == 7 and relative[0] == "faults" and relative[2] == "run":
            fault = relative[1]
        else:
            raise CostError(f"{log}: neither spec/BENCH/POINT nor faults/NAME/run/spec/BENCH/POINT")
        runs.append(Run(relative[-3], relative[-2], fault, read_cost(log)))
    return runs


def total(runs):
    return sum(run.cost.cpu_s for run in runs)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the CPU seconds of every testbench run of a signoff run.")
    parser.add_argument("run_dir", nargs="?", type=pathlib.Path, default=RUN_DIR)
    args = parser.parse_args(argv)
    try:
        runs = find_runs(args.run_dir)
    except CostError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"{'testbench':10} {'run':14} {'fault':30} {'CPU s':>8} {'iterations':>10} {'points':>7} {'s a cycle':>9}")
    for run in runs:
        per_cycle = f"{run.cost.cpu_s / CYCLES[run.bench]:9.1f}" if run.bench in CYCLES else f"{'':9}"
        print(f"{run.bench:10} {run.point:14} {run.fault or '-':30} {run.cost.cpu_s:8.1f} {run.cost.iterations:10d} "
              f"{run.cost.points:7d} {per_cycle}")
    rows = [run for run in runs if not run.fault]
    faults = [run for run in runs if run.fault]
    print(f"rows {total(rows):.0f} s, faults {total(faults):.0f} s, all runs {total(runs):.0f} s "
          f"({total(runs) / 60:.1f} CPU minutes) in {len(runs)} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
