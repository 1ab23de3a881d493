"""Group slices and their router"""

import klayout.db as db
import pytest

from cerise_shift.blocks import select
from cerise_shift.cells import build, group_tgate, hold_switch
from cerise_shift.draw import ParameterError, layer, ports, set_ports
from cerise_shift.route import METALS, RoutingError
from cerise_shift.slice import CLEAR, SliceRouter, group_slice

SLICES = ["slice_16", "slice_8", "slice_4", "slice_2", "slice_1"]
LEFT_PINS = ("AP", "AN", "BP", "BN", "P1BD", "P1BDB", "HOLD", "VCM", "TQ", "TQB", "RQ", "RQB", "VDDH", "VSS")
SELECTS = ("SEL_OD", "SELB_OD", "SEL_OC", "SELB_OC", "SEL_XD", "SELB_XD", "SEL_XC", "SELB_XC")


def router_with_cell(layout):
    return SliceRouter(layout), layout.create_cell("routed")


def port_on(router, cell, layer_name, box):
    """A drawn port of its own net"""
    return layer_name, router.draw(layer_name, cell, box)


def flat(layout, cell, layer_name):
    return db.Region(cell.begin_shapes_rec(layer(layout, layer_name)))


def assert_vias_landed(layout, cell):
    """Every via lies on metal below and above it"""
    for k, (below, above) in enumerate(zip(METALS, METALS[1:]), start=1):
        vias = flat(layout, cell, f"Via{k}")
        assert (vias - flat(layout, cell, below)).is_empty(), f"Via{k} off {below}"
        assert (vias - flat(layout, cell, above)).is_empty(), f"Via{k} off {above}"


# router

def test_overlap_is_refused(layout):
    router, cell = router_with_cell(layout)
    router.draw("Metal2", cell, db.DBox(5, 0, 6, 1))

    with pytest.raises(RoutingError, match="the lane of X runs into other Metal2"):
        router.checked("Metal2", cell, db.DBox(5.5, 0.5, 8, 0.8), "the lane of X")


def test_shapes_of_the_same_net_may_join(layout):
    router, cell = router_with_cell(layout)
    rail = router.draw("Metal1", cell, db.DBox(5, 0, 9, 0.4))

    router.checked("Metal1", cell, db.DBox(6, 0.4, 6.3, 3), "a strap", joins=[rail])


def test_nothing_but_pins_in_the_band_at_the_left_edge(layout):
    router, cell = router_with_cell(layout)

    assert not router.free("Metal3", db.DBox(CLEAR - 0.1, 0, CLEAR + 0.2, 1))
    assert not router.free("Metal4", db.DBox(0.2, 0, 0.5, 1))
    assert router.free("Metal2", db.DBox(0.2, 0, 0.5, 1))
    assert router.free("Metal3", db.DBox(CLEAR, 0, CLEAR + 0.3, 1))


def test_straight_column_over_the_port(layout):
    router, cell = router_with_cell(layout)
    port = port_on(router, cell, "Metal1", db.DBox(5, 0, 8, 0.3))

    x = router.drop(cell, port, 10.0, "Metal4")
    router.draw("Metal4", cell, db.DBox(x - 1, 9.85, x + 1, 10.15))

    assert 5 < x < 8
    assert not router.free("Metal3", db.DBox(x - 0.1, 5, x + 0.1, 5.1))
    assert_vias_landed(layout, cell)


def test_column_jogs_round_a_blocked_port(layout):
    router, cell = router_with_cell(layout)
    port = port_on(router, cell, "Metal1", db.DBox(5, 0, 5.5, 0.3))
    router.draw("Metal3", cell, db.DBox(0, 2, 9, 2.3))

    x = router.drop(cell, port, 10.0, "Metal4")
    router.draw("Metal4", cell, db.DBox(x - 1, 9.85, x + 1, 10.15))

    assert x > 9.2
    assert not router.free("Metal2", db.DBox(7, 0.1, 7.1, 0.2))
    assert_vias_landed(layout, cell)


def test_port_boxed_in_fails(layout):
    router, cell = router_with_cell(layout)
    port = port_on(router, cell, "Metal1", db.DBox(5, 0, 5.5, 0.3))
    for layer_name in ("Metal2", "Metal3"):
        router.draw(layer_name, cell, db.DBox(0, 2, 30, 2.3))
    router.draw("Metal2", cell, db.DBox(3, -1, 3.3, 1))
    router.draw("Metal2", cell, db.DBox(7.2, -1, 7.5, 1))
    router.draw("Metal1", cell, db.DBox(2, -0.1, 2.3, 0.4))
    router.draw("Metal1", cell, db.DBox(8.2, -0.1, 8.5, 0.4))

    with pytest.raises(RoutingError, match="no free column"):
        router.drop(cell, port, 10.0, "Metal4")


# slice generator

def slice_cells(layout, units):
    return select(layout, "select_s"), group_tgate(layout, units), hold_switch(layout, units)


def test_missing_port_is_refused(layout):
    select_cell, tgate_cell, hold_cell = slice_cells(layout, 1)
    set_ports(tgate_cell, {name: found for name, found in ports(tgate_cell).items() if name != "EN"})

    with pytest.raises(ParameterError, match="tgate_1u has no port EN"):
        group_slice(layout, "slice_broken", select_cell, tgate_cell, hold_cell)


def test_cell_without_ports_is_refused(layout):
    select_cell, tgate_cell, _ = slice_cells(layout, 1)
    bare = layout.create_cell("bare")

    with pytest.raises(ParameterError, match="bare has no port D G S B"):
        group_slice(layout, "slice_broken", select_cell, tgate_cell, bare)


# port contract

@pytest.fixture(scope="module", params=SLICES)
def built(request):
    layout, cell = build(request.param)
    return layout, cell


def test_inputs_end_on_stubs_at_the_left_edge(built):
    layout, cell = built
    found = ports(cell)
    left = cell.dbbox().left
    heights = []
    for net in LEFT_PINS:
        layer_name, stub = found[net]
        assert layer_name == "Metal3", net
        assert stub.left == pytest.approx(left), net
        assert stub.right >= left + CLEAR, net
        heights.append(stub.center().y)

    # every stub at its own height, at least a wire and a space apart
    heights.sort()
    assert min(upper - lower for lower, upper in zip(heights, heights[1:])) >= 0.5


def test_band_at_the_left_edge_holds_only_the_stubs(built):
    layout, cell = built
    left = cell.dbbox().left
    band = db.Region(db.DBox(left, cell.dbbox().bottom, left + CLEAR, cell.dbbox().top).to_itype(layout.dbu))
    stubs = db.Region([ports(cell)[net][1].to_itype(layout.dbu) for net in LEFT_PINS])

    assert ((flat(layout, cell, "Metal3") & band) - stubs).is_empty()
    assert (flat(layout, cell, "Metal4") & band).is_empty()


def test_plates_at_their_own_edges(built):
    layout, cell = built
    bbox = cell.dbbox()
    plate_p, plate_n = ports(cell)["PB"], ports(cell)["NB"]

    assert plate_p[0] == plate_n[0] == "Metal5"
    assert plate_p[1].left == pytest.approx(bbox.left)
    assert plate_n[1].right == pytest.approx(bbox.right)


def test_selects_labelled_on_lanes_in_the_top_cell(built):
    layout, cell = built
    labels = {shape.text.string for name in ("Metal2.text", "Metal4.text")
              for shape in cell.shapes(layer(layout, name)).each() if shape.is_text()}

    assert labels == set(SELECTS)
