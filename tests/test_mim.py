"""MIM array checks"""

import math

import klayout.db as db
import pytest

from cerise_shift.draw import ParameterError, layer, ports
from cerise_shift.primitives import mim
from cerise_shift.primitives.mim import (
    DEFAULT_GROUPS, check_centroids, group_sizes, mim_array, mim_unit, parse_groups, unit_capacitance_ff,
)
from cerise_shift.tech import RULES

GROUP_PORTS = ["B16", "B8", "B4", "B2", "B1A", "B1B"]
RING_PORTS = ["BD", "VSS"]

# five groups in each row fill the row gap, six are one too many
FIVE_GROUPS = ("A B C D E", "E D C B A")
SIX_GROUPS = ("A B C D E F", "F E D C B A")

# layers from a group bus down to the bottom plates of its units
BUS_TO_MIM = ("Metal4", "Via3", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "MIM")
STRAP_TO_MIM = ("TopMetal1", "TopVia1", "MIM")


def flat(cell, name):
    return db.Region(cell.begin_shapes_rec(layer(cell.layout(), name)))


def mim_boxes(cell):
    """MIM shapes of a cell in um, flattened"""
    found = []
    shapes = cell.begin_shapes_rec(layer(cell.layout(), "MIM"))
    while not shapes.at_end():
        assert shapes.shape().is_box()
        found.append(shapes.shape().dbbox().transformed(shapes.dtrans()))
        shapes.next()
    return found


def reached(cell, port, chain):
    """Shapes on the last layer of chain that connect to a port through the layers of chain"""
    _, port_box = ports(cell)[port]
    found = db.Region(port_box.to_itype(cell.layout().dbu))
    for name in chain:
        found = flat(cell, name).interacting(found)
    return found


def doubled_centres(region):
    """Centres of the shapes of a region, doubled to stay on whole database units"""
    return [(box.left + box.right, box.bottom + box.top) for box in (polygon.bbox() for polygon in region.each())]


def cell_count(layout):
    return sum(1 for _ in layout.each_cell())


def refused(layout, generator, **kwargs):
    """Call with refused arguments and return the error, checking that no cell was created"""
    before = cell_count(layout)
    with pytest.raises(ParameterError) as caught:
        generator(layout, **kwargs)
    assert cell_count(layout) == before, "a refused call left a cell behind"
    print(f"{generator.__name__} refused: {caught.value}")
    return str(caught.value)


def swapped(groups, *pairs):
    """A copy of a map with the names at pairs of (line, column) positions exchanged"""
    grid = [line.split() for line in groups]
    for (line_a, column_a), (line_b, column_b) in pairs:
        grid[line_a][column_a], grid[line_b][column_b] = grid[line_b][column_b], grid[line_a][column_a]
    return tuple(" ".join(names) for names in grid)


def mirrored(groups):
    return tuple(" ".join(reversed(line.split())) for line in reversed(groups))


def centroid_check(groups):
    rows, columns = len(groups), len(groups[0].split())
    check_centroids(parse_groups(groups, rows, columns), rows, columns)


# default array

# Yield rather than return, so that the layout, which owns the cell, outlives the tests.
@pytest.fixture(scope="module")
def default_array():
    layout = db.Layout()
    layout.dbu = 0.001
    yield mim_array(layout)


def test_default_units_and_ports(default_array):
    boxes = mim_boxes(default_array)
    print(f"{len(boxes)} MIM shapes")

    # count units and check their size
    assert len(boxes) == 32 + 28
    assert all(math.isclose(box.width(), 5.72) and math.isclose(box.height(), 5.72) for box in boxes)

    # check ports and group sizes
    assert sorted(ports(default_array)) == sorted(["TOP", *GROUP_PORTS, *RING_PORTS])
    sizes = group_sizes(default_array)
    print(f"groups {sizes}")
    assert list(sizes.items()) == [("B16", 16), ("B8", 8), ("B4", 4), ("B2", 2), ("B1A", 1), ("B1B", 1)]
    assert sum(sizes.values()) == 32


def test_top_and_ring_reach_their_own_units(default_array):
    active = reached(default_array, "TOP", STRAP_TO_MIM)
    dummies = reached(default_array, "VSS", STRAP_TO_MIM)
    print(f"TOP reaches {active.count()} MIM, VSS {dummies.count()}")

    assert active.count() == 32
    assert dummies.count() == 28
    assert (active & dummies).is_empty()


def test_active_units_point_symmetric(default_array):
    active = reached(default_array, "TOP", STRAP_TO_MIM)
    frame = active.bbox()
    x2, y2 = frame.left + frame.right, frame.bottom + frame.top
    centres = set(doubled_centres(active))

    # reflect every centre through the array centre
    assert len(centres) == 32
    assert {(2 * x2 - x, 2 * y2 - y) for x, y in centres} == centres
    print(f"32 active centres symmetric about ({x2 / 2000:g}, {y2 / 2000:g}) um")


@pytest.mark.parametrize("groups", [DEFAULT_GROUPS, FIVE_GROUPS], ids=["default", "five_groups"])
def test_group_centroids_from_geometry(layout, groups):
    cell = mim_array(layout, rows=len(groups), columns=len(groups[0].split()), groups=groups)
    active = reached(cell, "TOP", STRAP_TO_MIM)
    frame = active.bbox()
    x2, y2 = frame.left + frame.right, frame.bottom + frame.top

    # trace every bus to its units and compare the mean centre with the array centre
    seen = db.Region()
    for group, size in group_sizes(cell).items():
        units = reached(cell, group, BUS_TO_MIM)
        centres = doubled_centres(units)
        print(f"{group}: traced {len(centres)} MIM from the bus")
        assert len(centres) == size
        assert (units & seen).is_empty()
        if size > 1:
            assert sum(x for x, _ in centres) == size * x2
            assert sum(y for _, y in centres) == size * y2
        seen += units

    # single units together
    singles = [reached(cell, group, BUS_TO_MIM) for group, size in group_sizes(cell).items() if size == 1]
    if singles:
        centres = [centre for units in singles for centre in doubled_centres(units)]
        assert sum(x for x, _ in centres) == len(centres) * x2
        assert sum(y for _, y in centres) == len(centres) * y2
    assert (seen ^ active).is_empty()


def test_bus_order_follows_size(default_array):
    found = ports(default_array)
    lefts = [found[group][1].left for group in GROUP_PORTS]
    print(f"bus x {lefts}")

    assert lefts == sorted(lefts)


# common centroid on the map

ACCEPTED_MAPS = [
    ("default", DEFAULT_GROUPS),
    ("same_group_swap", swapped(DEFAULT_GROUPS, ((0, 0), (3, 7)))),
    ("mirrored", mirrored(DEFAULT_GROUPS)),
    ("b16_b8_swap_symmetric", swapped(DEFAULT_GROUPS, ((0, 1), (0, 2)), ((3, 5), (3, 6)))),
    ("singles_apart", ("A X Y A",)),
]

# maps refused with the group named first, each off centre in both directions
REFUSED_MAPS = [
    ("pair_left", ("A A X Y",), "group A"),
    ("pair_right", ("X Y A A",), "group A"),
    ("quad_up", ("A A", "A A", "X Y", "Z W"), "group A"),
    ("quad_down", ("X Y", "Z W", "A A", "A A"), "group A"),
    ("b16_b8_swap_left", swapped(DEFAULT_GROUPS, ((0, 1), (0, 2))), "group B16"),
    ("b16_b8_swap_right", swapped(DEFAULT_GROUPS, ((0, 5), (0, 6))), "group B16"),
    ("singles_both_above", swapped(DEFAULT_GROUPS, ((2, 3), (1, 3))), "group B2"),
    ("singles_both_below", swapped(DEFAULT_GROUPS, ((1, 4), (2, 4))), "group B2"),
]


@pytest.mark.parametrize("groups", [pytest.param(row[1], id=row[0]) for row in ACCEPTED_MAPS])
def test_centred_map_accepted(groups):
    centroid_check(groups)
    print(f"accepted {groups}")


@pytest.mark.parametrize("groups, reason", [pytest.param(row[1], row[2], id=row[0]) for row in REFUSED_MAPS])
def test_off_centre_map_refused(groups, reason):
    with pytest.raises(ParameterError) as caught:
        centroid_check(groups)
    print(f"refused {groups}: {caught.value}")

    assert reason in str(caught.value)


# A full map has its mean unit position at the centre, so centred groups leave the singles centred too. Check the
# singles on their own with a placement that leaves sites empty.
@pytest.mark.parametrize("singles, accepted", [
    ([(3, 1), (4, 2)], True),
    ([(3, 2), (4, 1)], True),
    ([(3, 2), (4, 2)], False),
    ([(3, 1), (4, 1)], False),
    ([(2, 1), (4, 2)], False),
    ([(3, 1), (5, 2)], False),
])
def test_singles_together_centred(singles, accepted):
    placement = {f"S{k}": [site] for k, site in enumerate(singles)}
    print(f"singles at {singles}")
    if accepted:
        check_centroids(placement, 4, 8)
        return
    with pytest.raises(ParameterError, match="single units"):
        check_centroids(placement, 4, 8)


def test_array_refuses_off_centre_map(layout):
    groups = swapped(DEFAULT_GROUPS, ((0, 1), (0, 2)))

    assert "common-centroid" in refused(layout, mim_array, groups=groups)


# map syntax

BAD_MAPS = [
    ("three_rows", DEFAULT_GROUPS[:3], "3 rows"),
    ("five_rows", DEFAULT_GROUPS + DEFAULT_GROUPS[:1], "5 rows"),
    ("seven_names", ("B16 B16 B8 B16 B8 B16 B16",) + DEFAULT_GROUPS[1:], "7 units"),
    ("nine_names", ("B16 B16 B8 B16 B16 B8 B16 B16 B16",) + DEFAULT_GROUPS[1:], "9 units"),
    ("empty_row", ("",) + DEFAULT_GROUPS[1:], "0 units"),
    ("row_list", (DEFAULT_GROUPS[0].split(),) + DEFAULT_GROUPS[1:], "must be a string"),
    ("row_none", (None,) + DEFAULT_GROUPS[1:], "must be a string"),
    ("row_bytes", (DEFAULT_GROUPS[0].encode(),) + DEFAULT_GROUPS[1:], "must be a string"),
    *((f"reserved_{name}", (DEFAULT_GROUPS[0].replace("B8 ", f"{name} ", 1),) + DEFAULT_GROUPS[1:],
       "no usable port name") for name in ("TOP", "BD", "VSS")),
    ("leading_digit", (DEFAULT_GROUPS[0].replace("B8 ", "1B ", 1),) + DEFAULT_GROUPS[1:], "no usable port name"),
    ("dash", (DEFAULT_GROUPS[0].replace("B8 ", "B-1 ", 1),) + DEFAULT_GROUPS[1:], "no usable port name"),
    ("bare_string", " ".join(DEFAULT_GROUPS), "sequence"),
    ("none", None, "sequence"),
    ("number", 32, "sequence"),
]


@pytest.mark.parametrize("groups, reason", [pytest.param(row[1], row[2], id=row[0]) for row in BAD_MAPS])
def test_bad_map_refused(groups, reason):
    with pytest.raises(ParameterError) as caught:
        parse_groups(groups, 4, 8)
    print(f"parse_groups refused: {caught.value}")

    assert reason in str(caught.value)


def test_bare_string_refused_for_one_row():
    # a single row given as a bare string has the right shape otherwise
    with pytest.raises(ParameterError, match="sequence"):
        parse_groups("A A", 1, 2)
    print("bare string refused for a one-row array")


def test_map_parsed_bottom_row_first():
    placement = parse_groups(("A B", "C D"), 2, 2)
    print(f"placement {placement}")

    assert placement == {"A": [(0, 1)], "B": [(1, 1)], "C": [(0, 0)], "D": [(1, 0)]}


@pytest.mark.parametrize("name", ["top", "vss"])
def test_reserved_name_in_lower_case_refused(name):
    groups = (DEFAULT_GROUPS[0].replace("B8 ", f"{name} ", 1),) + DEFAULT_GROUPS[1:]
    print(f"group named {name}")

    with pytest.raises(ParameterError):
        parse_groups(groups, 4, 8)


@pytest.mark.parametrize("rows", [("b16 B16", "B16 b16"), ("B16 b16", "b16 B16")])
def test_groups_differing_only_in_case_refused(rows):
    print(f"map {rows}")

    with pytest.raises(ParameterError, match="differ only in case"):
        parse_groups(rows, 2, 2)


# generator parameters

GENERATORS = [pytest.param(mim_unit, id="unit"), pytest.param(mim_array, id="array")]

# side limits, one grid step past and exactly at
SIDE_LIMITS = [
    ("min_side", mim.MIN_SIDE - 0.005, mim.MIN_SIDE, "TM1.a"),
    ("max_side", 75.005, 75.0, "MIM.g"),
]

GARBLED_SIDES = [
    ("nan", math.nan), ("infinite", math.inf), ("negative_infinite", -math.inf), ("string", "5.72"),
    ("bool", True), ("none", None), ("off_grid", 5.7205), ("negative", -5.72),
]

# array counts, refused and at the limit
BAD_COUNTS = [
    ("rows_zero", {"rows": 0, "groups": ()}, "rows 0 is below 1"),
    ("columns_one", {"rows": 1, "columns": 1, "groups": ("A",)}, "columns 1 is below 2"),
    ("rows_fraction", {"rows": 2.5}, "whole number"),
    ("rows_float", {"rows": 4.0}, "whole number"),
    ("rows_bool", {"rows": True, "groups": ("A A A A A A A A",)}, "whole number"),
    ("columns_string", {"columns": "8"}, "whole number"),
    ("rows_none", {"rows": None}, "whole number"),
]


@pytest.mark.parametrize("generator", GENERATORS)
@pytest.mark.parametrize("past, rule", [pytest.param(row[1], row[3], id=row[0]) for row in SIDE_LIMITS])
def test_side_past_limit_refused(layout, generator, past, rule):
    assert rule in refused(layout, generator, side_um=past)


@pytest.mark.parametrize("generator", GENERATORS)
@pytest.mark.parametrize("at", [pytest.param(row[2], id=row[0]) for row in SIDE_LIMITS])
def test_side_at_limit_draws(layout, generator, at):
    cell = generator(layout, side_um=at)
    sides = {(round(box.width(), 6), round(box.height(), 6)) for box in mim_boxes(cell)}
    print(f"{generator.__name__} side {at}: MIM sides {sides}")

    assert sides == {(at, at)}


@pytest.mark.parametrize("generator", GENERATORS)
@pytest.mark.parametrize("value", [pytest.param(row[1], id=row[0]) for row in GARBLED_SIDES])
def test_garbled_side_refused(layout, generator, value):
    refused(layout, generator, side_um=value)


@pytest.mark.parametrize("kwargs, reason", [pytest.param(row[1], row[2], id=row[0]) for row in BAD_COUNTS])
def test_bad_count_refused(layout, kwargs, reason):
    assert reason in refused(layout, mim_array, **kwargs)


def test_smallest_array_draws(layout):
    cell = mim_array(layout, rows=1, columns=2, groups=("A A",))
    print(f"1 x 2 array: {len(mim_boxes(cell))} MIM, ports {sorted(ports(cell))}")

    assert len(mim_boxes(cell)) == 2 + 10
    assert sorted(ports(cell)) == ["A", "BD", "TOP", "VSS"]


def test_refused_after_drawn_keeps_cells(layout):
    kept = mim_array(layout)
    names = sorted(cell.name for cell in layout.each_cell())

    refused(layout, mim_array, side_um=mim.MIN_SIDE - 0.005)
    refused(layout, mim_unit, side_um=math.nan)
    assert sorted(cell.name for cell in layout.each_cell()) == names
    assert layout.cell(kept.name) is not None


# tracks in a row gap

def test_six_groups_in_a_row_refused(layout):
    centroid_check(SIX_GROUPS)

    # the map is centred, so only the tracks refuse it
    assert "6 groups" in refused(layout, mim_array, rows=2, columns=6, groups=SIX_GROUPS)


def test_five_groups_in_a_row_draw(layout):
    cell = mim_array(layout, rows=2, columns=5, groups=FIVE_GROUPS)
    print(f"five groups: {group_sizes(cell)}")

    assert group_sizes(cell) == {name: 2 for name in "ABCDE"}


def test_six_groups_refused_after_five_drawn(layout):
    mim_array(layout, rows=2, columns=5, groups=FIVE_GROUPS)

    refused(layout, mim_array, rows=2, columns=6, groups=SIX_GROUPS)


# array without the ring

def test_without_ring(layout):
    cell = mim_array(layout, dummy_ring=False)
    print(f"no ring: {len(mim_boxes(cell))} MIM, ports {sorted(ports(cell))}")

    assert len(mim_boxes(cell)) == 32
    assert sorted(ports(cell)) == sorted(["TOP", *GROUP_PORTS])
    assert reached(cell, "TOP", STRAP_TO_MIM).count() == 32


def test_second_map_of_same_size_draws_its_own_cell(layout):
    mim_array(layout)
    renamed = tuple(line.replace("B16", "C16") for line in DEFAULT_GROUPS)
    cell = mim_array(layout, groups=renamed)
    print(f"second map: {group_sizes(cell)}")

    assert "C16" in group_sizes(cell)


# unit capacitance

def test_unit_capacitance():
    # 1.5 fF/um^2 x 5.72^2 um^2 = 49.08 fF, 40 aF/um x 22.88 um = 0.915 fF, so 49.99 fF in all
    typical = unit_capacitance_ff(5.72)

    # 0.9 x 49.08 fF = 44.17 fF, with the same 0.915 fF edge, so 45.09 fF
    least = unit_capacitance_ff(5.72, area_factor=0.9)
    print(f"unit {typical:.3f} fF, at area factor 0.9 {least:.3f} fF")

    assert abs(typical - 49.99) < 0.01
    assert abs(least - 45.09) < 0.01


# rules read back from the flattened layers

@pytest.mark.parametrize("dummy_ring", [True, False], ids=["ring", "no_ring"])
def test_vias_against_mim(layout, dummy_ring):
    cell = mim_array(layout, dummy_ring=dummy_ring)
    capacitors = flat(cell, "MIM")
    top_vias = flat(cell, "TopVia1")
    via4 = flat(cell, "Via4")
    print(f"{capacitors.count()} MIM, {top_vias.count()} TopVia1, {via4.count()} Via4")

    # enclosure of TopVia1 by MIM (MIM.d)
    assert (top_vias.sized(360) - capacitors).is_empty()

    # at least one TopVia1 on every MIM (MIM.h)
    assert capacitors.not_interacting(top_vias).is_empty()

    # Use overlapping rather than interacting, because a Via4 exactly 0.81 um away is allowed and touches when sized.
    assert via4.sized(810).overlapping(capacitors).is_empty()


# Metal5 beside a wide line (Mn.e): 0.24 um between lines of which one is wider than 0.39 um, over a run of more
# than 1.0 um; every bottom plate is such a line. This reads wide lines against wide lines only.
WIDE_UM = 0.39
RUN_UM = 1.0


def wide_line_spaces(region):
    """Facing edges of two lines wider than WIDE_UM that are closer than Mn.e over a run of more than RUN_UM,
    for a region in database units of 1 nm"""
    half = round(WIDE_UM / 2 * 1000)
    wide = region.merged().sized(-half).sized(half)
    return wide.space_check(round(RULES["Mn.e"] * 1000), False, db.Metrics.Euclidian, None,
                            round(RUN_UM * 1000) + 1, None)


@pytest.mark.parametrize("width, space, run, found", [
    (0.40, 0.235, 1.01, True),
    (0.40, 0.24, 1.01, False),
    (0.40, 0.235, 1.0, False),
    (0.39, 0.235, 1.01, False),
], ids=["space_past_limit", "space_at_limit", "run_at_limit", "width_at_limit"])
def test_wide_line_space_read_back(width, space, run, found):
    """Two lines side by side, each of the given width, facing over the given run"""
    nm = [round(value * 1000) for value in (width, space, run)]
    region = db.Region([db.Box(0, 0, nm[0], nm[2]), db.Box(nm[0] + nm[1], 0, 2 * nm[0] + nm[1], nm[2])])
    pairs = wide_line_spaces(region)
    print(f"width {width} um, space {space} um, run {run} um: {pairs.count()} pairs")
    assert (pairs.count() > 0) == found


def test_plates_keep_wide_line_space(default_array):
    pairs = wide_line_spaces(flat(default_array, "Metal5"))
    print(f"{pairs.count()} Metal5 pairs closer than Mn.e")
    assert pairs.is_empty()


# The built mim_array is the default array above; the channel places two of them among its own Metal5.
def test_channel_keeps_wide_line_space(gds_dir):
    built = db.Layout()
    built.read(str(gds_dir / "iq_channel.gds"))
    cell = built.cell("iq_channel")
    assert cell is not None, "iq_channel.gds holds no cell iq_channel"
    assert built.dbu == pytest.approx(0.001)
    pairs = wide_line_spaces(flat(cell, "Metal5"))
    print(f"iq_channel: {pairs.count()} Metal5 pairs closer than Mn.e")
    assert pairs.is_empty()
