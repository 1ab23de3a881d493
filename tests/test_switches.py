"""Switch cells of the channel"""

import klayout.db as db
import pytest

from cerise_shift.cells import hold_switch, top_switch
from cerise_shift.draw import ParameterError, ports
from cerise_shift.schematic import HOLD_PER_UNIT, SLICE_UNITS, TOP_SWITCH, _fingers

TEXT_LAYERS = ((8, 25), (10, 25))


def flat(cell, number):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(number, 0)))


def gates(cell):
    return list((flat(cell, 5) & flat(cell, 1)).merged().each())


def top_labels(cell):
    layout = cell.layout()
    return sorted(shape.text.string for text_layer in TEXT_LAYERS
                  for shape in cell.shapes(layout.layer(*text_layer)).each() if shape.is_text())


@pytest.mark.parametrize("units", SLICE_UNITS)
def test_hold_switch_sizes(layout, units):
    cell = hold_switch(layout, units)
    found = gates(cell)

    # fingers, total width and length as the slice schematic has them
    assert cell.name == f"hold_switch_{units}u"
    assert len(found) == _fingers(HOLD_PER_UNIT * units)
    assert sum(gate.bbox().height() for gate in found) * layout.dbu == pytest.approx(HOLD_PER_UNIT * units)
    assert all(gate.bbox().width() * layout.dbu == pytest.approx(0.45) for gate in found)
    assert top_labels(cell) == ["B", "D", "G", "S"]


def test_top_switch_matches_schematic(layout):
    cell = top_switch(layout)
    found = gates(cell)
    w_um, fingers = TOP_SWITCH

    assert cell.name == "top_switch"
    assert len(found) == fingers
    assert sum(gate.bbox().height() for gate in found) * layout.dbu == pytest.approx(w_um)
    assert top_labels(cell) == ["P1T", "TOP", "VCMT", "VSS"]


def test_switch_ties_its_own_body(layout):
    cell = top_switch(layout)
    tie = flat(cell, 1) & flat(cell, 14)

    # the p+ tie lies under the VSS port and no ring is drawn
    assert not tie.is_empty()
    assert tie.count() == 1
    assert ports(cell)["VSS"][0] == "Metal1"


def test_hold_switch_drawn_twice_is_one_cell(layout):
    first = hold_switch(layout, 4)
    second = hold_switch(layout, 4)

    assert first.cell_index() == second.cell_index()
    assert sum(1 for cell in layout.each_cell() if cell.name.startswith("hold_switch")) == 1


@pytest.mark.parametrize("units", [0, -2, 1.5, "4", None, True, 11],
                         ids=["zero", "negative", "fraction", "string", "none", "bool", "off_grid_per_finger"])
def test_garbled_units_refused_and_nothing_written(layout, units):
    with pytest.raises(ParameterError):
        hold_switch(layout, units)

    assert sum(1 for _ in layout.each_cell()) == 0
