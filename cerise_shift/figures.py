"""Figures of the clock and code testbenches"""

import argparse
import os
import pathlib
import sys

import numpy as np

from cerise_shift import measure

DATA_FILES = {"clock": "clock_timing.txt", "code": "ls_code_delay.txt"}

COLUMNS = {
    "clock": ("time", "v(clk)", "v(vddl)", "v(vddh)", "v(p1t)", "v(p1b)", "v(p2)", "i(vddl)", "i(vddh)",
              "v(p1t_low)", "v(p1t_high)", "v(vddl_low)", "v(vddl_high)"),
    "code": ("time", "v(d)", "v(q)", "v(qb)", "v(vddl)", "v(vddh)"),
}


class DataError(Exception):
    pass


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames"""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such data file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise DataError(f"{path}: empty data file")

    # map the header names to columns
    names = [name.lower() for name in lines[0].split()]
    missing = [name for name in columns if name not in names]
    if missing:
        raise DataError(f"{path}: no column {', '.join(missing)} in the header")

    # parse every row, refusing any that is short or not numeric
    rows = [line.split() for line in lines[1:]]
    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(names):
            raise DataError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
    try:
        data = np.array(rows, dtype=float).reshape(-1, len(names))
    except ValueError:
        number = next(number for number, fields in enumerate(rows, start=2) if not all(map(is_number, fields)))
        raise DataError(f"{path}:{number}: not a number in {lines[number - 1].strip()!r}") from None
    if len(data) < 2:
        raise DataError(f"{path}: {len(data)} data rows, too few for a transient")
    if not np.all(np.isfinite(data)):
        raise DataError(f"{path}: the data holds nan or inf")
    if np.any(np.diff(data[:, names.index("time")]) <= 0):
        raise DataError(f"{path}: time does not increase on every row")
    return {name: data[:, names.index(name)] for name in columns}


def level(trace, name):
    """Mean level of a supply node"""
    value = float(np.mean(trace[name]))
    if value <= 0:
        raise DataError(f"{name} is {value:g} V, not a supply")
    return value


def report_missing(time, trace, nodes, level_v):
    """Print how often each output crossed its mid level, beside the failing figures"""
    counts = []
    for node in nodes:
        rises = len(measure.crossings(time, trace[node], level_v, "rise"))
        falls = len(measure.crossings(time, trace[node], level_v, "fall"))
        counts.append(f"{node} {rises} up {falls} down")
    print(f"missing edge, crossings of {level_v:g} V: {', '.join(counts)}")


def run_levels(trace):
    """Time axis, run length in ps, and the VDDL and VDDH levels of a trace"""
    time = trace["time"]
    return time, (time[-1] - time[0]) * 1e12, level(trace, "v(vddl)"), level(trace, "v(vddh)")


def clock_figures(trace):
    """sample_ps, delay_ps, supply_ps_per_mv, order_ps and power_uw of the clock bench"""
    time, run_ps, vdd, vddh = run_levels(trace)

    # find the measured cycle, the last CLK rise that a fall follows
    rises = measure.crossings(time, trace["v(clk)"], vdd / 2, "rise")
    falls = measure.crossings(time, trace["v(clk)"], vdd / 2, "fall")
    if len(rises) < 2:
        raise DataError(f"CLK rises {len(rises)} times, and the bench needs a warm-up and a measured cycle")
    followed = [t for t in rises if np.any(falls > t)]
    if not followed:
        raise DataError("no CLK fall follows a CLK rise")
    clock_rise = followed[-1]
    clock_fall = float(falls[falls > clock_rise][0])
    period = rises[-1] - rises[-2]

    # time the sampling and tracking edges at VDDH/2
    def sampling(node):
        return measure.delay(clock_rise, measure.crossing(time, trace[node], vddh / 2, "fall", clock_rise))

    sample = sampling("v(p1t)")
    track = measure.delay(clock_fall, measure.crossing(time, trace["v(p1t)"], vddh / 2, "rise", clock_fall))
    sample_low = sampling("v(p1t_low)")
    sample_high = sampling("v(p1t_high)")

    # time each phase by the event it marks
    def at(node, threshold, after):
        return measure.event(time, trace[node], vddh, threshold, after)

    order = measure.order_margin([
        (at("v(p1t)", measure.FULLY_OFF, clock_rise), at("v(p1b)", measure.STARTS_TO_OPEN, clock_rise)),
        (at("v(p1b)", measure.FULLY_OFF, clock_rise), at("v(p2)", measure.STARTS_TO_CLOSE, clock_rise)),
        (at("v(p2)", measure.FULLY_OFF, clock_fall), at("v(p1t)", measure.STARTS_TO_CLOSE, clock_fall)),
        (at("v(p2)", measure.FULLY_OFF, clock_fall), at("v(p1b)", measure.STARTS_TO_CLOSE, clock_fall)),
    ])

    # average the main instance's supply power over one period
    # Start the window a quarter period before the measured CLK rise, so that both of its
    # ends fall where the supplies carry only leakage.
    start = clock_rise - period / 4
    if start + period > time[-1]:
        raise DataError(f"the run ends at {time[-1] * 1e9:g} ns, before one whole period of the measured cycle")
    power = measure.mean_power(
        time, [(trace["v(vddl)"], trace["i(vddl)"]), (trace["v(vddh)"], trace["i(vddh)"])],
        start, start + period)

    # replace every missing edge by a value that fails its row
    delay = None if sample is None or track is None else max(sample, track)
    supply = measure.delay(sample_low, sample_high)
    supply_step_mv = (level(trace, "v(vddl_high)") - level(trace, "v(vddl_low)")) * 1e3
    if supply_step_mv <= 0:
        raise DataError(f"VDDL of the high instance is {supply_step_mv:g} mV above that of the low one")
    if None in (delay, supply, order):
        report_missing(time, trace, ("v(p1t)", "v(p1b)", "v(p2)", "v(p1t_low)", "v(p1t_high)"), vddh / 2)
    return {
        "sample_ps": run_ps if sample is None else sample * 1e12,
        "delay_ps": run_ps if delay is None else delay * 1e12,
        "supply_ps_per_mv": run_ps if supply is None else abs(supply) * 1e12 / supply_step_mv,
        "order_ps": -run_ps if order is None else order * 1e12,
        "power_uw": power * 1e6,
    }


def code_figures(trace):
    """delay_ps of the code bench, the worst of the four output edges"""
    time, run_ps, vdd, vddh = run_levels(trace)

    # find the D step up and back
    rise = measure.crossing(time, trace["v(d)"], vdd / 2, "rise")
    fall = None if rise is None else measure.crossing(time, trace["v(d)"], vdd / 2, "fall", rise)
    if rise is None or fall is None:
        raise DataError("D does not step up and back through vdd/2")

    # time each output edge from its D edge
    delays = [
        measure.delay(rise, measure.crossing(time, trace["v(q)"], vddh / 2, "rise", rise)),
        measure.delay(rise, measure.crossing(time, trace["v(qb)"], vddh / 2, "fall", rise)),
        measure.delay(fall, measure.crossing(time, trace["v(q)"], vddh / 2, "fall", fall)),
        measure.delay(fall, measure.crossing(time, trace["v(qb)"], vddh / 2, "rise", fall)),
    ]
    if None in delays:
        report_missing(time, trace, ("v(q)", "v(qb)"), vddh / 2)
        return {"delay_ps": run_ps}
    return {"delay_ps": max(delays) * 1e12}


FIGURES = {"clock": clock_figures, "code": code_figures}


def default_path(file_name):
    folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    return pathlib.Path(folder) / file_name


def run_command(prog, description, figures, columns, data_files, argv=None):
    """Parse the command line, read the bench's wrdata file and print its figures as name = value"""
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("bench", choices=sorted(figures))
    parser.add_argument("file", nargs="?", type=pathlib.Path,
                        help="wrdata file, by default in $SIGNOFF_DIR or else the current folder")
    args = parser.parse_args(argv)
    path = args.file or default_path(data_files[args.bench])

    try:
        trace = read_wrdata(path, columns[args.bench])
        values = figures[args.bench](trace)
    except DataError as error:
        print(f"{prog.split('.')[-1]} {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    return run_command("python3 -m cerise_shift.figures", "Print the figures of a testbench from its wrdata file.",
                       FIGURES, COLUMNS, DATA_FILES, argv)


if __name__ == "__main__":
    sys.exit(main())
