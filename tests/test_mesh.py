"""Via cuts that keep their space to the cuts already drawn"""

import klayout.db as db
import pytest

from cerise_shift.draw import ARRAY_CUTS, box, layer
from cerise_shift.mesh import BIN, CUT_SPACE, Cuts

SIZE = ARRAY_CUTS["Via1"][0]
SPACE = CUT_SPACE["Via1"]


# layouts of the cells made here, kept alive for the cells that point into them
LAYOUTS = []


def new_cell():
    layout = db.Layout()
    layout.dbu = 0.001
    LAYOUTS.append(layout)
    return layout.create_cell("top")


def count(cell, name="Via1"):
    return db.Region(cell.begin_shapes_rec(layer(cell.layout(), name))).count()


@pytest.mark.parametrize("gap, placed", [(SPACE, True), (SPACE - 0.005, False)],
                         ids=["at the space", "just inside the space"])
def test_second_cut_keeps_the_space(gap, placed):
    cell = new_cell()
    cuts = Cuts(cell)
    assert cuts.place("Via1", 1.0, 1.0)
    assert cuts.place("Via1", 1.0 + SIZE + gap, 1.0) == placed
    assert count(cell) == 1 + placed


def test_cut_of_an_instance_counts():
    # a cut drawn in a child cell before the Cuts are made blocks a new cut next to it
    cell = new_cell()
    child = cell.layout().create_cell("child")
    box(child, "Via1", 0.0, 0.0, SIZE, SIZE)
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(5.0, 5.0))))
    cuts = Cuts(cell)
    assert not cuts.place("Via1", 5.0 + SIZE / 2 + SIZE + SPACE - 0.01, 5.0 + SIZE / 2)
    assert cuts.place("Via1", 5.0 + SIZE / 2 + SIZE + SPACE + 0.01, 5.0 + SIZE / 2)


@pytest.mark.parametrize("first", [0, 1], ids=["left cut first", "right cut first"])
def test_neighbour_across_a_bin_edge_is_found(first):
    # two cuts on either side of the edge of a bin, too near each other, in both orders
    edge = BIN * 0.001
    centres = [edge - SIZE / 2 - 0.01, edge + SIZE / 2 + SPACE / 2]
    cell = new_cell()
    cuts = Cuts(cell)
    assert cuts.place("Via1", centres[first], 1.0)
    assert not cuts.place("Via1", centres[1 - first], 1.0)


def test_other_via_layer_does_not_block():
    cell = new_cell()
    cuts = Cuts(cell)
    assert cuts.place("Via1", 1.0, 1.0)
    assert cuts.place("Via2", 1.0, 1.0)
    assert (count(cell, "Via1"), count(cell, "Via2")) == (1, 1)
