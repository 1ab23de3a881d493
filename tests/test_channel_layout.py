"""Channel layout and its wiring"""

import klayout.db as db
import pytest

from cerise_shift.cells import build
from cerise_shift.draw import layer, ports
from cerise_shift.schematic import CHANNEL_PORTS, GROUPS
from cerise_shift.wiring import RoutingError, Wiring

SPACE_UM = 0.24


@pytest.fixture(scope="module")
def channel():
    layout, cell = build("iq_channel")
    print(f"iq_channel {cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um")
    return layout, cell


def own(layout, cell, layer_name):
    """Merged shapes of one layer drawn in the cell itself, not in its subcells"""
    return db.Region(cell.shapes(layer(layout, layer_name))).merged()


def instances(cell, name):
    return [inst for inst in cell.each_inst() if inst.cell.name == name]


# wiring

@pytest.fixture
def wiring(layout):
    return Wiring(layout.create_cell("top"))


@pytest.mark.parametrize("gap, passes", [(SPACE_UM, True), (SPACE_UM - 0.005, False)])
def test_space_between_nets(wiring, gap, passes):
    wiring.wire("A", "Metal3", db.DBox(0, 0, 5, 0.3))
    shape = db.DBox(0, 0.3 + gap, 5, 0.6 + gap)
    print(f"gap {gap:.3f} um: {'passes' if passes else 'refused'}")
    if passes:
        wiring.wire("B", "Metal3", shape)
    else:
        with pytest.raises(RoutingError):
            wiring.wire("B", "Metal3", shape)


def test_same_net_may_overlap(wiring):
    wiring.wire("A", "Metal4", db.DBox(0, 0, 5, 0.3))
    wiring.wire("A", "Metal4", db.DBox(4, 0, 4.3, 5))


def test_placed_metal_only_where_joined(layout, wiring):
    block = layout.create_cell("block")
    block.shapes(layer(layout, "Metal2")).insert(db.DBox(0, 0, 2, 0.3))
    wiring.place(block, db.DTrans())
    with pytest.raises(RoutingError):
        wiring.wire("A", "Metal2", db.DBox(1, 0, 1.3, 3))
    wiring.wire("A", "Metal2", db.DBox(1, 0, 1.3, 3), joins=[db.DBox(0, 0, 2, 0.3)])


def test_cut_near_a_placed_cut_is_refused(layout, wiring):
    block = layout.create_cell("block")
    block.shapes(layer(layout, "Via2")).insert(db.DBox(0, 0, 0.19, 0.19))
    wiring.place(block, db.DTrans())
    with pytest.raises(RoutingError):
        wiring.cut("Via2", 0.5, 0.095)
    wiring.cut("Via2", 0.505, 0.095)


def test_diagonal_space_is_euclidean(wiring):
    # corners 0.2 um apart in x and y are 0.28 um apart, more than the space
    wiring.wire("A", "Metal3", db.DBox(0, 0, 1, 1))
    wiring.wire("B", "Metal3", db.DBox(1.2, 1.2, 2, 2))


# channel

def test_ports_follow_the_symbol(channel):
    _, cell = channel
    assert sorted(ports(cell)) == sorted(port for port, _ in CHANNEL_PORTS)


def test_plate_routes_apart(channel):
    layout, cell = channel
    metal4, metal5 = own(layout, cell, "Metal4"), own(layout, cell, "Metal5")
    arrays = {inst.dcplx_trans.is_mirror(): inst for inst in instances(cell, "mim_array")}
    slices = [inst for inst in cell.each_inst() if inst.cell.name.startswith("slice_")]
    plates = db.Region()
    for array in arrays.values():
        plates += db.Region(array.cell.begin_shapes_rec(layer(layout, "MIM"))).transformed(array.cplx_trans)
    routes = []
    for side, array in (("P", arrays[False]), ("N", arrays[True])):
        for port, _ in GROUPS.values():
            # the bus steps down on Metal4 to a Via4, where its route starts
            bus = ports(array.cell)[port][1].transformed(array.dcplx_trans)
            step = metal4.interacting(db.Region(bus.to_itype(layout.dbu))).bbox().to_dtype(layout.dbu)
            start = db.DBox(bus.center().x - 0.01, step.bottom + 0.1, bus.center().x + 0.01, step.bottom + 0.12)
            touching = metal5.interacting(db.Region(start.to_itype(layout.dbu)))
            assert touching.count() == 1, f"{side} side {port} has {touching.count()} Metal5 routes"
            route = touching[0]
            assert (db.Region(route) & plates).is_empty(), f"{side} side {port} runs over a top plate"
            routes.append(route)
    print(f"{len(routes)} plate routes, each its own Metal5 shape")

    # no two routes share a shape, and each reaches exactly one slice pin
    assert len({route.to_s() for route in routes}) == 12
    for route in routes:
        pins = [inst for inst in slices for name in ("PB", "NB")
                if db.Region(route).interacting(db.Region(
                    ports(inst.cell)[name][1].transformed(inst.dcplx_trans).to_itype(layout.dbu))).count()]
        assert len(pins) == 1


def test_top_plate_wiring_stays_short(channel):
    layout, cell = channel

    # the channel's own TopMetal1 on each top plate, from the array's TOP bar to the switch
    top_metal = own(layout, cell, "TopMetal1")
    for node in ("ON", "OP"):
        pin = ports(cell)[node][1]
        found = top_metal.interacting(db.Region(pin.to_itype(layout.dbu)))
        area = found.area() * layout.dbu ** 2
        print(f"{node}: {area:.2f} um2 of TopMetal1 outside the array")
        assert found.count() == 1
        assert area < 12.0
