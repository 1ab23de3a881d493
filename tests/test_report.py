"""Fixtures from the reference report"""

import os
import pathlib
import subprocess
import sys

import pytest

from cerise_shift import report

ROOT = pathlib.Path(__file__).resolve().parents[1]

SYNTHETIC = """# A report

## 2.2.2 Beamformer

Table 2.1: Capacitance versus resolution.

resolution\tC_tot\tC_unit
6\t0.067fF\t1.05aF
7\t0.271fF\t2.12aF

Text after the table.

### A.1 Control codes

```
Channel 1: 0.0 degree
Capacitor assignment: C1: 512 C2: 0
```

```
T_I code: 00000000, T_Q code 00000000
```

## A.2 Calibrated codes

Channel 1: 1.0 degree
"""


def run(*args):
    path = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
    return subprocess.run([sys.executable, "-m", "cerise_shift.report", *args], cwd=ROOT,
                          env=dict(os.environ, PYTHONPATH=path), capture_output=True, text=True, timeout=60)


def extract(tmp_path, section):
    """Lines that the command prints for a section of the synthetic report"""
    path = tmp_path / "report.md"
    path.write_text(SYNTHETIC)
    result = run(section, str(path))
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


def test_appendix(tmp_path):
    lines = extract(tmp_path, "appendix-a1")
    assert lines[0].startswith("# Extracted by `python3 -m cerise_shift.report appendix-a1 REPORT` from ")
    assert "Appendix A.1" in lines[0]
    assert lines[2:] == ["Channel 1: 0.0 degree", "Capacitor assignment: C1: 512 C2: 0", "",
                         "T_I code: 00000000, T_Q code 00000000"]


def test_table(tmp_path):
    lines = extract(tmp_path, "table-2-1")
    assert "Table 2.1" in lines[0]
    assert lines[2:] == ["resolution\tC_tot\tC_unit", "6\t0.067fF\t1.05aF", "7\t0.271fF\t2.12aF"]


@pytest.mark.parametrize("section, text", [
    ("appendix-a1", SYNTHETIC.replace("### A.1", "### B.1")),
    ("appendix-a1", SYNTHETIC.replace("## A.2", "## B.2")),
    ("table-2-1", SYNTHETIC.replace("Table 2.1:", "Table 2.2:")),
])
def test_missing_section(tmp_path, section, text):
    path = tmp_path / "report.md"
    path.write_text(text)
    result = run(section, str(path))
    print(f"{section}: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr


def test_missing_file(tmp_path):
    result = run("table-2-1", str(tmp_path / "absent.md"))
    print(f"absent report: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0 and result.stdout == ""


def test_fixture_headers():
    for name, section in (("appendix_a1.txt", "appendix-a1"), ("table_2_1.txt", "table-2-1")):
        first = (ROOT / "tests" / "fixtures" / name).read_text().splitlines()[0]
        print(f"{name}: {first}")
        assert first.startswith(f"# Extracted by `python3 -m cerise_shift.report {section} REPORT` from "
                                f"{report.TITLE}, ")
