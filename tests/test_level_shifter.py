"""Level-shifter parameter checks"""

import math

import klayout.db as db
import pytest

from cerise_shift.draw import ParameterError, ports
from cerise_shift.primitives.level_shifter import level_shifter
from cerise_shift.primitives.mos import mos

BASE = {
    "pull_down": (4.0, 0.45, 4, "AABBBBAA"),
    "pull_up": (0.39, 0.80, 2, "BAAB"),
    "inverter_n_um": 1.0,
    "inverter_p_um": 2.0,
}

# limits, one grid step past and exactly at
LIMITS = [
    ("pull_down-w_um", "pull_down", (0.385, 0.45, 2, "ABBA"), (0.39, 0.45, 2, "ABBA"), "M1.d"),
    ("pull_down-l_um", "pull_down", (2.0, 0.445, 2, "ABBA"), (2.0, 0.45, 2, "ABBA"), "Gat.a3"),
    ("pull_up-w_um", "pull_up", (0.385, 0.80, 2, "BAAB"), (0.39, 0.80, 2, "BAAB"), "M1.d"),
    ("pull_up-l_um", "pull_up", (0.39, 0.395, 2, "BAAB"), (0.39, 0.40, 2, "BAAB"), "Gat.a4"),
    ("inverter_n_um", "inverter_n_um", 0.385, 0.39, "M1.d"),
    ("inverter_p_um", "inverter_p_um", 0.385, 0.39, "M1.d"),
]

# garbled values of every parameter
GARBLED = [
    ("pull_down-none", "pull_down", None),
    ("pull_down-short", "pull_down", (4.0, 0.45, 4)),
    ("pull_down-string", "pull_down", "4.0 0.45 4 ABBA"),
    ("pull_down-w_nan", "pull_down", (math.nan, 0.45, 4, "ABBA")),
    ("pull_down-w_string", "pull_down", ("4.0", 0.45, 4, "ABBA")),
    ("pull_down-fingers_float", "pull_down", (4.0, 0.45, 4.0, "ABBA")),
    ("pull_down-fingers_odd", "pull_down", (4.0, 0.45, 3, "ABBA")),
    ("pull_down-pattern_lopsided", "pull_down", (4.0, 0.45, 4, "AABB")),
    ("pull_up-l_infinite", "pull_up", (0.39, math.inf, 2, "BAAB")),
    ("pull_up-l_off_grid", "pull_up", (0.39, 0.802, 2, "BAAB")),
    ("pull_up-pattern_none", "pull_up", (0.39, 0.80, 2, None)),
    ("inverter_n_um-none", "inverter_n_um", None),
    ("inverter_n_um-bool", "inverter_n_um", True),
    ("inverter_p_um-nan", "inverter_p_um", math.nan),
    ("inverter_p_um-off_grid", "inverter_p_um", 2.002),
]


def cell_count(layout):
    return sum(1 for _ in layout.each_cell())


@pytest.mark.parametrize("parameter, past, rule", [pytest.param(row[1], row[2], row[4], id=row[0]) for row in LIMITS])
def test_past_limit_refused_and_nothing_written(layout, parameter, past, rule):
    before = cell_count(layout)
    with pytest.raises(ParameterError) as caught:
        level_shifter(layout, **{**BASE, parameter: past})

    assert rule in str(caught.value)
    assert cell_count(layout) == before


@pytest.mark.parametrize("parameter, at", [pytest.param(row[1], row[3], id=row[0]) for row in LIMITS])
def test_at_limit_draws(layout, parameter, at):
    cell = level_shifter(layout, **{**BASE, parameter: at})

    assert sorted(ports(cell)) == ["IN", "OUT", "OUTB", "VDDH", "VDDL", "VSS"]


@pytest.mark.parametrize("parameter, value", [pytest.param(row[1], row[2], id=row[0]) for row in GARBLED])
def test_garbled_refused_and_nothing_written(layout, parameter, value):
    before = cell_count(layout)
    with pytest.raises(ParameterError):
        level_shifter(layout, **{**BASE, parameter: value})

    assert cell_count(layout) == before


def test_refusal_keeps_cells_drawn_before(layout):
    # draw a device first, then refuse a level shifter that would reuse it
    kept = mos(layout, "sg13_lv_nmos", 1.0, 0.13, 1, pins=False)
    with pytest.raises(ParameterError):
        level_shifter(layout, **{**BASE, "inverter_p_um": 0.2})

    assert layout.cell(kept.name) is not None
    assert cell_count(layout) == 1


def test_thin_devices_outside_thick_oxide(layout):
    cell = level_shifter(layout, **BASE)
    flat = lambda number: db.Region(cell.begin_shapes_rec(layout.layer(number, 0)))
    gates = (flat(5) & flat(1)).merged()

    # the lv inverter is the only pair of gates outside ThickGateOx
    assert gates.outside(flat(44)).count() == 2
