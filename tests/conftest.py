"""Shared test fixtures"""

import os
import pathlib
import subprocess
import sys

import klayout.db as db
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
