"""Drawn schematics against their generator"""

import pathlib
import shutil
import subprocess

import pytest

from cerise_shift import schematic

ROOT = pathlib.Path(__file__).resolve().parents[1]

CELLS = ["select_l", "select_s", "hold_logic", "top_switch"] + [f"slice_{units}" for units in (16, 8, 4, 2, 1)]
DRAWN = [f"xschem/{cell}.{kind}" for cell in CELLS for kind in ("sch", "sym")] + [
         "xschem/iq_channel.sch", "xschem/iq_channel.sym", "benches/iq_codes.sch", "benches/iq_codes_direct.sch",
         "benches/iq_order.sch", "benches/iq_sfdr.sch", "benches/iq_ripple.sch", "benches/iq_ripple_hv.sch"]
FAULTS = sorted((ROOT / "tests/faults").glob("*.patch"))


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("drawn")
    (folder / "xschem").mkdir()
    (folder / "benches").mkdir()
    schematic.write_all(folder)
    schematic.write_benches(folder)
    return folder


@pytest.mark.parametrize("path", DRAWN)
def test_committed_file_is_the_generator_output(drawn, path):
    print(f"comparing {path}")
    assert (ROOT / path).read_text() == (drawn / path).read_text(), f"run python3 -m cerise_shift.schematic: {path}"


def test_symbol_pins_follow_the_schematic_ports():
    pins = [name for name, _, _ in schematic.symbol_pins("xschem/iq_channel.sym")]
    assert pins == [port for port, _ in schematic.CHANNEL_PORTS]


def test_unconnected_pin_is_refused():
    sheet = schematic.Sheet("test")
    with pytest.raises(ValueError, match="unconnected"):
        sheet.place("xschem/tgate_1u.sym", "X1", {"A": "a", "B": "b", "EN": "en", "ENB": "enb", "VDDH": "vddh"})


def test_pwl_changes_only_during_hold():
    # cycle k holds its value from the hold of cycle k - 1, 12 ns into that period
    text = schematic.pwl(["0", "0", "1.2", "1.2", "0"])
    print(text)
    assert text == "PWL(0 0 32n 0 32.1n 1.2 72n 1.2 72.1n 0)"


def patched_paths(patch):
    """Project paths that a patch for patch -p1 touches, read from its +++ lines"""
    paths = []
    for line in patch.read_text().splitlines():
        if line.startswith("+++ "):
            name = line[4:].split("\t")[0].strip()
            paths.append(name.split("/", 1)[1])
    return paths


@pytest.mark.parametrize("patch", FAULTS, ids=lambda path: path.stem)
def test_fault_patch_applies_to_the_project(tmp_path, patch):
    # A patch that no longer applies would leave signoff's fault run without its fault.
    paths = patched_paths(patch)
    assert paths, f"{patch.name} touches no file"
    for path in paths:
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)

        # copy every file that exists, so that a patch that creates one still applies
        if (ROOT / path).exists():
            print(f"copying {path}")
            shutil.copy2(ROOT / path, tmp_path / path)
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60)
    print(result.stdout, end="")
    assert result.returncode == 0, result.stdout + result.stderr
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")
