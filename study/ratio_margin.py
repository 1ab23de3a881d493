#!/usr/bin/env python3
"""Ratio margin of the sampling-edge pull-down"""

import argparse
import csv
import math
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import clock_sim as sim
from clock_sim import StudyError

VDDL_VALUES = (1.2, 1.0)
FINGER_MAX_UM = 4.0
GRID_POINTS = 65
NOMINAL = (sim.NOMINAL_WIDTH_UM, sim.NOMINAL_FINGERS)


@dataclass
class Margin:
    corner: str
    vddl: float
    narrowest: tuple
    widest_failing: tuple
    delay_narrowest: float
    delay_nominal: float
    runs: int


def width_grid(points=GRID_POINTS):
    """(total width in um, fingers) from the smallest finger to the nominal M1A in geometric steps"""
    if points < 2:
        raise StudyError(f"{points} grid points, expected at least 2")
    grid = {}
    ratio = sim.NOMINAL_WIDTH_UM / sim.SMALLEST_FINGER_UM
    for k in range(points - 1):
        target = sim.SMALLEST_FINGER_UM * ratio ** (k / (points - 1))
        fingers = max(1, math.ceil(target / FINGER_MAX_UM - 1e-9))
        per_finger = max(sim.SMALLEST_FINGER_UM, round(target / fingers / sim.GRID_UM) * sim.GRID_UM)
        grid[round(per_finger * fingers, 4)] = fingers
    grid[NOMINAL[0]] = NOMINAL[1]
    return sorted(grid.items())


def bisect_widths(grid, delay_of):
    """Delays by width from a bisection between the widest and the narrowest grid point"""
    grid = sorted(grid)
    records = {}

    def flips(index):
        records[grid[index]] = delay_of(grid[index])
        return records[grid[index]] is not None

    # check both ends
    low, high = 0, len(grid) - 1
    if not flips(high) or high == low or flips(low):
        return records

    # halve the bracket a fixed number of times
    for _ in range(math.ceil(math.log2(len(grid)))):
        if high - low <= 1:
            break
        middle = (low + high) // 2
        if flips(middle):
            high = middle
        else:
            low = middle
    if high - low > 1:
        raise StudyError(f"bisection left {grid[low]} to {grid[high]} open")
    return records


def narrowest_flipping(records):
    """Narrowest flipping and widest failing (width, fingers) of (width, fingers) and delay pairs"""
    ordered = sorted(records)
    flipping = [item for item, delay in ordered if delay is not None]
    failing = [item for item, delay in ordered if delay is None]
    if flipping and failing and flipping[0] < failing[-1]:
        raise StudyError(f"M1A of {sim.format_um(flipping[0][0])} um flips but {sim.format_um(failing[-1][0])} um "
                         f"does not, so the bisection does not hold")
    return (flipping[0] if flipping else None), (failing[-1] if failing else None)


def margin_of(corner, vddl, grid, workers, netlist):
    def delay_of(item):
        run = sim.Run(corner, vddl, clk_high=vddl, width_um=item[0], fingers=item[1])
        delay = sim.sampling_delay(workers.simulate(run, netlist), vddl)
        print(f"{run.label()}: {sim.format_ps(delay)}{'' if delay is None else ' ps'}", flush=True)
        return delay

    records = bisect_widths(grid, delay_of)
    narrowest, widest_failing = narrowest_flipping(records.items())
    return Margin(corner, vddl, narrowest, widest_failing,
                  records.get(narrowest), records[NOMINAL], len(records))


# table

def margin_text(margin):
    if margin.narrowest is None:
        return "below 1"
    ratio = sim.NOMINAL_WIDTH_UM / margin.narrowest[0]
    return f"at least {ratio:.1f}" if margin.widest_failing is None else f"{ratio:.1f}"


def width_text(item):
    return "none" if item is None else f"{sim.format_um(item[0])}/{item[1]}"


HEADER = ["corner", "VDDL (V)", "narrowest M1A (um/fingers)", "widest failing (um/fingers)",
          "margin 16/W", "delay at narrowest (ps)", "delay at 16 um (ps)", "runs"]


def rows(margins):
    return [[m.corner, f"{m.vddl:.1f}", width_text(m.narrowest), width_text(m.widest_failing), margin_text(m),
             sim.format_ps(m.delay_narrowest), sim.format_ps(m.delay_nominal), str(m.runs)] for m in margins]


def write_csv(path, margins):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "vddl_v", "narrowest_um", "narrowest_fingers", "widest_failing_um",
                         "margin", "delay_narrowest_ps", "delay_nominal_ps", "runs"])
        for m in margins:
            writer.writerow([m.corner, m.vddl,
                             "none" if m.narrowest is None else sim.format_um(m.narrowest[0]),
                             "" if m.narrowest is None else m.narrowest[1],
                             "none" if m.widest_failing is None else sim.format_um(m.widest_failing[0]),
                             margin_text(m), sim.format_ps(m.delay_narrowest), sim.format_ps(m.delay_nominal),
                             m.runs])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Narrowest sampling-edge pull-down M1A that still flips clock_path")
    parser.add_argument("--netlist", type=pathlib.Path, default=sim.NETLIST)
    parser.add_argument("--out", type=pathlib.Path, default=sim.STUDY_DIR)
    parser.add_argument("--jobs", type=int, default=sim.MAX_JOBS)
    parser.add_argument("--points", type=int, default=GRID_POINTS, help="grid points from 0.39 to 16 um")
    args = parser.parse_args(argv)

    try:
        # read the netlist and set up the run folders
        netlist = sim.load_netlist(args.netlist, sim.SCHEMATIC if args.netlist == sim.NETLIST else None)
        grid = width_grid(args.points)
        workers = sim.Workers(args.out / "ratio_margin", args.jobs)
        print(f"ratio margin of M1A over {len(grid)} widths from {sim.format_um(grid[0][0])} to "
              f"{sim.format_um(grid[-1][0])} um, {args.jobs} runs at once", flush=True)

        # bisect every corner and supply
        conditions = [(corner, vddl) for corner in sim.CORNERS for vddl in VDDL_VALUES]
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = [pool.submit(margin_of, corner, vddl, grid, workers, netlist) for corner, vddl in conditions]
            margins = [future.result() for future in futures]
    except StudyError as error:
        print(f"ratio_margin: error: {error}", file=sys.stderr)
        return 1

    # report
    print()
    sim.print_table(HEADER, rows(margins))
    csv_path = args.out / "ratio_margin.csv"
    write_csv(csv_path, margins)
    print(f"wrote {csv_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
