"""Shared test fixtures"""

import os
import pathlib
import subprocess
import sys

import klayout.db as db
import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

# Put the work tree first on the path so that a bare pytest run finds the package without an install.
sys.path.insert(0, str(ROOT))


@pytest.fixture
def layout():
    result = db.Layout()
    result.dbu = 0.001
    return result


@pytest.fixture(scope="session")
def gds_dir(tmp_path_factory):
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
