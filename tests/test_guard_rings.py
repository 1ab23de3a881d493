"""Guard-ring rule"""

import re

import klayout.db as db
import pytest

from cerise_shift.cells import ringed
from cerise_shift.draw import layer
from cerise_shift.primitives import hv_mos, mos, substrate_ring
from conftest import ROOT, run_module

COUNT = re.compile(r"guard rings: (\d+) devices?, (\d+) ringed, (\d+) exempt, (\d+) failing")

DRIVER_CELLS = ["level_shifter", "clock_path", "ls_code", "nmos_hv_ring", "pmos_hv_ring", "nmos_hv_ring_min",
                "pmos_hv_ring_min", "nmos_hv_pair", "pmos_hv_pair"]
SWITCH_CELLS = ["tgate_1u", "tgate_2u", "tgate_4u", "tgate_8u", "tgate_16u"]
BARE_CELLS = ["nmos_hv_f4", "pmos_hv_f4", "nmos_hv_min", "pmos_hv_min"]


def run(folder, *args):
    result = run_module("cerise_shift.guard_rings", [str(arg) for arg in args], folder)
    print(result.stdout, end="")
    print(result.stderr, end="")
    return result


def counts(result):
    """Devices, ringed, exempt and failing from the last line of a run"""
    last = result.stdout.splitlines()[-1]
    match = COUNT.fullmatch(last)
    assert match, f"no count line last: {last!r}"
    return tuple(int(value) for value in match.groups())


def failures(result):
    return [line for line in result.stdout.splitlines() if line.startswith("FAIL")]


def write(layout, top, tmp_path):
    path = tmp_path / f"{top.name}.gds"
    layout.write(str(path))
    return path


def device(layout, kind, tie=False):
    width = 1.0 if kind == "nmos" else 2.0
    length = 0.45 if kind == "nmos" else 0.40
    return hv_mos(layout, kind, width, length, 2, tie=tie, pins=False)


def activ_box(cell):
    return cell.dbbox_per_layer(layer(cell.layout(), "Activ"))


def wrap(layout, name, child, offset=(0.0, 0.0)):
    """A new cell named name holding one instance of child"""
    cell = layout.create_cell(name)
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(*offset)))
    return cell


# rings around one device

@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_ringed_device_passes(layout, tmp_path, kind):
    top = ringed(layout, "driver", kind, device(layout, kind))
    result = run(tmp_path, write(layout, top, tmp_path), "driver")

    assert result.returncode == 0
    assert counts(result) == (1, 1, 0, 0)


def test_ring_with_a_one_step_gap_fails(layout, tmp_path):
    top = ringed(layout, "driver", "nmos", device(layout, "nmos"))
    ring = next(instance.cell for instance in top.each_inst() if instance.cell.name.startswith("sub_ring"))

    # cut a 5 nm slot across the bottom side of the ring's Activ
    activ = layer(layout, "Activ")
    outline = ring.dbbox_per_layer(activ)
    slot = db.DBox(outline.center().x, outline.bottom - 0.1, outline.center().x + 0.005, outline.bottom + 1.0)
    cut = db.Region(ring.begin_shapes_rec(activ)) - db.Region(slot.to_itype(layout.dbu))
    ring.shapes(activ).clear()
    ring.shapes(activ).insert(cut)
    result = run(tmp_path, write(layout, top, tmp_path), "driver")

    assert result.returncode == 1
    assert counts(result) == (1, 0, 0, 1)
    assert "ring open" in failures(result)[0]


@pytest.mark.parametrize("kind, ring_kind", [("nmos", "pmos"), ("pmos", "nmos")], ids=["nmos_in_nwell", "pmos_in_sub"])
def test_ring_of_the_wrong_type_fails(layout, tmp_path, kind, ring_kind):
    top = ringed(layout, "driver", ring_kind, device(layout, kind))
    result = run(tmp_path, write(layout, top, tmp_path), "driver")

    assert result.returncode == 1
    assert counts(result) == (1, 0, 0, 1)
    assert f"{kind} in" in failures(result)[0]
    assert "ring of the wrong type" in failures(result)[0]


# inner right edge of the ring against the device's Activ, 5 nm clear, abutting and halfway across
CROSSING = [("clear", 0.005, 0), ("abutting", 0.0, 1), ("across", -0.5, 1)]


@pytest.mark.parametrize("offset, status", [row[1:] for row in CROSSING], ids=[row[0] for row in CROSSING])
def test_device_that_crosses_its_ring_fails(layout, tmp_path, offset, status):
    nmos = device(layout, "nmos")
    diffusion = activ_box(nmos)
    inner = db.DBox(diffusion.left - 0.6, diffusion.bottom - 0.6, diffusion.right + offset, diffusion.top + 0.6)
    top = wrap(layout, "driver", nmos)
    top.insert(db.DCellInstArray(substrate_ring(layout, inner, pins=False).cell_index(), db.DTrans()))
    result = run(tmp_path, write(layout, top, tmp_path), "driver")

    assert result.returncode == status
    if status:
        assert "device crosses its ring" in failures(result)[0]


@pytest.mark.parametrize("ringed_first", [True, False], ids=["ringed_first", "loose_first"])
def test_one_loose_device_of_two_fails(layout, tmp_path, ringed_first):
    ringed_cell = ringed(layout, "driver_ringed", "nmos", device(layout, "nmos"))
    loose = device(layout, "nmos", tie=True)

    # swap both the drawing order and the places of the two devices
    placed = [(ringed_cell, 0.0), (loose, 20.0)] if ringed_first else [(loose, 0.0), (ringed_cell, 20.0)]
    top = layout.create_cell("driver")
    for cell, x in placed:
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, 0.0)))
    result = run(tmp_path, write(layout, top, tmp_path), "driver")

    loose_x = 20.0 if ringed_first else 0.0
    assert result.returncode == 1
    assert counts(result) == (2, 1, 0, 1)
    assert len(failures(result)) == 1
    position = float(re.search(r"at \((\S+),", failures(result)[0]).group(1))
    assert loose_x < position < loose_x + activ_box(loose).right


# switch cells

@pytest.mark.parametrize("name", ["tgate_1u", "tgate_16u", "top_switch", "hold_switch_2u"])
def test_switch_device_passes_without_a_ring(layout, tmp_path, name):
    switch = wrap(layout, name, device(layout, "nmos", tie=True))
    top = wrap(layout, "slice", switch)
    result = run(tmp_path, write(layout, top, tmp_path), "slice")

    assert result.returncode == 0
    assert counts(result) == (1, 0, 1, 0)


def test_switch_cell_counts_at_any_depth(layout, tmp_path):
    inner = wrap(layout, "switch_core", device(layout, "pmos", tie=True))
    top = wrap(layout, "slice", wrap(layout, "tgate_1u", inner))
    result = run(tmp_path, write(layout, top, tmp_path), "slice")

    assert result.returncode == 0
    assert counts(result) == (1, 0, 1, 0)


@pytest.mark.parametrize("name", ["driver", "tgate_1", "my_tgate_1u", "tgate_1u_copy", "top_switch_2"])
def test_same_device_in_another_cell_fails(layout, tmp_path, name):
    switch = wrap(layout, name, device(layout, "nmos", tie=True))
    top = wrap(layout, "slice", switch)
    result = run(tmp_path, write(layout, top, tmp_path), "slice")

    assert result.returncode == 1
    assert counts(result) == (1, 0, 0, 1)
    assert "no ring" in failures(result)[0]


def test_cell_without_hv_device_fails(layout, tmp_path):
    top = wrap(layout, "logic", mos(layout, "sg13_lv_nmos", 1.0, 0.13, 2, pins=False))
    result = run(tmp_path, write(layout, top, tmp_path), "logic")

    assert result.returncode == 1
    assert counts(result) == (0, 0, 0, 0)
    assert "nothing was checked" in result.stderr


# inputs the rule cannot read

def test_missing_gds_fails(tmp_path):
    result = run(tmp_path, tmp_path / "absent.gds", "driver")

    assert result.returncode == 2
    assert "no such file" in result.stderr
    assert result.stdout == ""


def test_missing_top_cell_fails(layout, tmp_path):
    top = ringed(layout, "driver", "nmos", device(layout, "nmos"))
    result = run(tmp_path, write(layout, top, tmp_path), "absent_cell")

    assert result.returncode == 2
    assert "no cell absent_cell" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("content", [b"", b"not a layout\n", b"\x00\x06\x00\x02\x00\x03\x00"],
                         ids=["empty", "text", "truncated"])
def test_file_that_is_no_gds_fails(tmp_path, content):
    path = tmp_path / "driver.gds"
    path.write_bytes(content)
    result = run(tmp_path, path, "driver")

    assert result.returncode == 2
    assert re.search(r"not a GDS file|unreadable GDS", result.stderr)
    assert result.stdout == ""


@pytest.mark.parametrize("args", [[], ["only.gds"], ["a.gds", "top", "extra"]], ids=["none", "one", "three"])
def test_wrong_arguments_fail(tmp_path, args):
    result = run(tmp_path, *args)

    assert result.returncode == 2
    assert "usage" in result.stderr


# built cells

@pytest.mark.parametrize("cell", DRIVER_CELLS)
def test_built_driver_cell_passes(gds_dir, cell):
    result = run(ROOT, gds_dir / f"{cell}.gds", cell)

    devices, ringed_count, exempt, failing = counts(result)
    assert result.returncode == 0
    assert devices > 0
    assert (ringed_count, exempt, failing) == (devices, 0, 0)


@pytest.mark.parametrize("cell", SWITCH_CELLS)
def test_built_switch_cell_is_exempt(gds_dir, cell):
    result = run(ROOT, gds_dir / f"{cell}.gds", cell)

    assert result.returncode == 0
    assert counts(result) == (2, 0, 2, 0)


@pytest.mark.parametrize("cell", BARE_CELLS)
def test_built_bare_device_fails(gds_dir, cell):
    # A bare primitive is tied but not ringed, which is why it is left out of the make target.
    result = run(ROOT, gds_dir / f"{cell}.gds", cell)

    assert result.returncode == 1
    assert counts(result) == (1, 0, 0, 1)
