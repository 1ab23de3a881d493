#!/usr/bin/env python3
"""Clock path edges against VDDL"""

import argparse
import csv
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import clock_sim as sim
from clock_sim import StudyError

SWEEP_VDDL = (1.1, 1.2, 1.3)
SWEEP_CLK_HIGH = 1.2
TRACKING_VDDL = 1.0
TRACKING_CORNERS = ("ss_hot", "ss_cold", "sf_cold")
TRACKING_CLK_HIGH = (1.2, 1.0)


def sensitivity(low, high, span_mv):
    """Change of the delay in ps per mV of VDDL, or None when either edge is missing"""
    if low is None or high is None:
        return None
    return (high - low) * 1e12 / span_mv


def measure(run, workers, netlist, tracking):
    trace = workers.simulate(run, netlist)
    delay = (sim.tracking_delay if tracking else sim.sampling_delay)(trace, run.clk_high)
    edge = "tracking" if tracking else "sampling"
    text = sim.format_ps(delay, 2, "no edge" if tracking else "no flip")
    print(f"{run.label()}: {edge} {text}{'' if delay is None else ' ps'}", flush=True)
    return delay


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sampling-edge and tracking-edge delay of clock_path against VDDL")
    parser.add_argument("--netlist", type=pathlib.Path, default=sim.NETLIST)
    parser.add_argument("--out", type=pathlib.Path, default=sim.STUDY_DIR)
    parser.add_argument("--jobs", type=int, default=sim.MAX_JOBS)
    args = parser.parse_args(argv)

    # list the runs
    sweep = [sim.Run(corner, vddl, SWEEP_CLK_HIGH) for corner in sim.CORNERS for vddl in SWEEP_VDDL]
    tracking = [sim.Run(corner, TRACKING_VDDL, clk_high, cycles=1.0)
                for corner in TRACKING_CORNERS for clk_high in TRACKING_CLK_HIGH]

    try:
        netlist = sim.load_netlist(args.netlist, sim.SCHEMATIC if args.netlist == sim.NETLIST else None)
        workers = sim.Workers(args.out / "supply_sweep", args.jobs)
        print(f"supply sweep of clock_path: {len(sweep)} sampling runs and {len(tracking)} tracking runs, "
              f"{args.jobs} at once", flush=True)
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = [pool.submit(measure, run, workers, netlist, False) for run in sweep]
            futures += [pool.submit(measure, run, workers, netlist, True) for run in tracking]
            delays = [future.result() for future in futures]
    except StudyError as error:
        print(f"supply_sweep: error: {error}", file=sys.stderr)
        return 1
    sampling = dict(zip(((run.corner, run.vddl) for run in sweep), delays))
    tracked = dict(zip(((run.corner, run.clk_high) for run in tracking), delays[len(sweep):]))
    span_mv = (SWEEP_VDDL[-1] - SWEEP_VDDL[0]) * 1000

    # sampling edge table
    header = ["corner"] + [f"delay at VDDL {vddl:.1f} V (ps)" for vddl in SWEEP_VDDL] + ["ps/mV, 1.1 to 1.3 V"]
    rows = []
    for corner in sim.CORNERS:
        values = [sampling[corner, vddl] for vddl in SWEEP_VDDL]
        slope = sensitivity(values[0], values[-1], span_mv)
        rows.append([corner] + [sim.format_ps(value, 2) for value in values]
                    + ["no flip" if slope is None else f"{slope:+.4f}"])
    print(f"\nsampling edge, CLK 0 to {SWEEP_CLK_HIGH:.1f} V")
    sim.print_table(header, rows)
    args.out.mkdir(parents=True, exist_ok=True)
    sweep_path = args.out / "supply_sweep.csv"
    with open(sweep_path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner"] + [f"delay_vddl_{vddl:.1f}_ps" for vddl in SWEEP_VDDL]
                        + ["sensitivity_ps_per_mv"])
        writer.writerows(rows)

    # tracking edge table
    header = ["corner"] + [f"CLK 0 to {clk_high:.1f} V (ps)" for clk_high in TRACKING_CLK_HIGH]
    rows = [[corner] + [sim.format_ps(tracked[corner, clk_high], 1, "no edge") for clk_high in TRACKING_CLK_HIGH]
            for corner in TRACKING_CORNERS]
    print(f"\ntracking edge at VDDL {TRACKING_VDDL:.1f} V")
    sim.print_table(header, rows)
    tracking_path = args.out / "tracking_edge.csv"
    with open(tracking_path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner"] + [f"delay_clk_{clk_high:.1f}_ps" for clk_high in TRACKING_CLK_HIGH])
        writer.writerows(rows)
    print(f"\nwrote {sweep_path} and {tracking_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
