"""Shared test fixtures"""

import os
import pathlib
import re
import subprocess
import sys

import klayout.db as db
import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

# Put the work tree first on the path so that a bare pytest run finds the package without an install.
sys.path.insert(0, str(ROOT))

from cerise_shift.cells import CELLS  # noqa: E402


@pytest.fixture
def layout():
    result = db.Layout()
    result.dbu = 0.001
    return result


@pytest.fixture(scope="session")
def gds_dir(tmp_path_factory):
    """Folder of every cell's GDS: the one that CERISE_SHIFT_GDS names, which make check and make test set to the
    build/gds/ that make all has just written, or else a fresh build of every cell"""
    given = os.environ.get("CERISE_SHIFT_GDS")
    if given:
        folder = pathlib.Path(given)
        assert sorted(path.stem for path in folder.glob("*.gds")) == sorted(CELLS), \
            f"CERISE_SHIFT_GDS={given} does not hold the GDS of every cell"
        return folder
    out_dir = tmp_path_factory.mktemp("gds")
    path = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))

    # run the build tool once for every cell
    result = subprocess.run(
        [sys.executable, "-m", "cerise_shift.build", str(out_dir)],
        cwd=ROOT, env=dict(os.environ, PYTHONPATH=path), capture_output=True, text=True, timeout=120,
    )
    assert result.returncode == 0, result.stderr
    return out_dir


def write_wrdata(path, columns):
    """Write columns as ngspice wrdata does with wr_singlescale and wr_vecnames"""
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    header = " ".join(f"{name:<19}" for name in names)
    np.savetxt(path, data, fmt="% .12e", header=header, comments=" ")
    return path


def run_module(module, args, folder, signoff_dir=None):
    """Run a project command as a subprocess, with $SIGNOFF_DIR set only when given"""
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
    if signoff_dir:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, "-m", module, *args], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=60)


def waveform(time, high, start_high, edges, transition=100e-12):
    """Piecewise-linear trace between 0 and high, each edge given by its 50 % time and 10-90 % transition"""
    span = transition / 0.8
    corner_times, corner_values = [time[0]], [high if start_high else 0.0]
    level = corner_values[0]
    for middle in edges:
        target = 0.0 if level else high
        corner_times += [middle - span / 2, middle + span / 2]
        corner_values += [level, target]
        level = target
    corner_times.append(time[-1])
    corner_values.append(level)
    return np.interp(time, corner_times, corner_values)


def held_trace(held, period=20e-9, stop=None, vdd=1.2, skip_cycles=(), step=0.25e-9):
    """Columns of a channel run whose cycle k holds OP and ON at held[k], CLK low at 0"""
    count = len(held)
    stop = count * period + 2e-9 if stop is None else stop
    time = np.arange(0.0, stop + step / 2, step)

    # drop the CLK rise and fall of a skipped cycle
    edges = []
    for k in range(count):
        if k not in skip_cycles:
            edges += [k * period + period / 2, (k + 1) * period]
    edges = [edge for edge in edges if edge < stop]

    # track away from every held level, and hold from just after sampling to just after the fall
    op = np.full_like(time, 1.2)
    on = np.full_like(time, 1.2)
    for k, (held_op, held_on) in enumerate(held):
        hold = (time >= k * period + period / 2 + 0.5e-9) & (time < (k + 1) * period + 0.5e-9)
        op[hold], on[hold] = held_op, held_on
    return {"time": time, "v(clk)": waveform(time, vdd, False, edges), "v(op)": op, "v(on)": on}


def run_main(main, bench, path, capsys):
    """Exit code, figures, other printed lines and error text of a figures command run in process"""
    code = main([bench, str(path)])
    output = capsys.readouterr()
    values, notes = {}, []
    for line in output.out.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            values[match[1]] = float(match[2])
        else:
            notes.append(line)
    print(output.out, end="")
    if output.err:
        print(output.err, end="")
    return code, values, notes, output.err


def memory_readings(notes):
    """Signed memory in percent of each measurement, from the memory line of the codes figures"""
    line = next(note for note in notes if note.startswith("memory: "))
    return {name: float(value) for name, value in re.findall(r"(\w[\w -]*?) ([-+][\d.e+-]+) %", line)}


def within(spec, value):
    """Whether a value meets a row's bounds"""
    return ("max" not in spec or value <= spec["max"]) and ("min" not in spec or value >= spec["min"])
