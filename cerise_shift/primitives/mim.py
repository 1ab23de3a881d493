"""Unit cap_cmim array"""

import hashlib
import math
import re

import klayout.db as db

from cerise_shift.draw import (
    ParameterError, at_least, at_most, atomic, box, cell_name, count, cut_row, draw_ports, set_ports, snap,
)
from cerise_shift.tech import RULES

UNIT_SIDE_UM = 5.72

# plates and contacts
MARGIN = RULES["MIM.c"]
STRAP = RULES["TM1.a"]
VIA = RULES["Vn.a"]
VIA_END = RULES["V4.c1"]
TAB_HALF = 0.50

# The kit's Magic deck keeps Via4 0.81 um from a MIM (its MIM.i), so the bottom plate is contacted on a tab.
VIA4_TO_MIM = 0.81
TAB_DEPTH = snap(VIA4_TO_MIM + VIA + VIA_END)

# wiring below TopMetal1
WIRE = 0.24
TRACK_PITCH = 0.48
TRACK_MARGIN = 0.15
BUS_OFFSET = 0.60
BRIDGE = 2.0
MIN_BUS = 1.0

# MIM to MIM gaps: a column gap keeps between plates the Metal5 space beside a wide line (Mn.e), as every plate is
# wider than 0.39 um, a row gap holds a tab and five tracks, and the left gap holds the TopMetal1 bar of TOP about
# 1.7 um clear of the plates on either side
COLUMN_GAP = snap(2 * MARGIN + RULES["Mn.e"])
ROW_GAP = 3.80
LEFT_GAP = 6.20

# The ring joins the dummy top plates along the outer edges of the dummies, as far from TOP as the ring allows.
RING_VIA_INSET = RULES["MIM.d"] + RULES["TV1.a"] / 2

# smallest unit that holds its strap inside the MIM
MIN_SIDE = snap(STRAP + 2 * RULES["MIM.d"])

# rows from the top, MSB group first, the two single units at the centre
DEFAULT_GROUPS = (
    "B16 B16 B8  B16 B16 B8  B16 B16",
    "B8  B16 B4  B2  B1B B4  B16 B8",
    "B8  B16 B4  B1A B2  B4  B16 B8",
    "B16 B16 B8  B16 B16 B8  B16 B16",
)

RESERVED = ("TOP", "BD", "VSS")


# cmim_core of the kit: area term scaled by the corner's cap section (0.9 bcs, 1.1 wcs), perimeter term fixed
AREA_FF_PER_UM2 = 1.5
EDGE_AF_PER_UM = 40.0


def unit_capacitance_ff(side_um, area_factor=1.0):
    """Capacitance of one square unit from the kit's cmim_core model"""
    return area_factor * AREA_FF_PER_UM2 * side_um * side_um + 4 * side_um * EDGE_AF_PER_UM * 1e-3


@atomic
def mim_unit(layout, side_um=UNIT_SIDE_UM, pins=True, top_contact=True, name=None):
    """One square cap_cmim unit with its plate straps: a Metal5 bottom plate contacted on a tab down to Metal4,
    and a TopMetal1 strap across the MIM over a row of TopVia1 (left out for a dummy, which the ring contacts)"""
    side = _side(side_um)
    name = name or cell_name("mim_unit", s=side, pins=int(bool(pins)), top=int(bool(top_contact)))
    if layout.has_cell(name):
        return layout.cell(name)
    cell = layout.create_cell(name)
    centre = snap(side / 2)

    # capacitor and bottom plate
    box(cell, "MIM", 0, 0, side, side)
    plate = box(cell, "Metal5", -MARGIN, -MARGIN, side + MARGIN, side + MARGIN)

    # bottom-plate tab with two Via4 down to a Metal4 pad
    box(cell, "Metal5", centre - TAB_HALF, -TAB_DEPTH, centre + TAB_HALF, -MARGIN)
    offset = (VIA + RULES["Vn.b"]) / 2
    for x in (centre - offset, centre + offset):
        box(cell, "Via4", x - VIA / 2, -TAB_DEPTH + VIA_END, x + VIA / 2, -TAB_DEPTH + VIA_END + VIA)
    box(cell, "Metal4", centre - TAB_HALF, -TAB_DEPTH, centre + TAB_HALF, -TAB_DEPTH + VIA + 2 * VIA_END)

    port_map = {"BOT": ("Metal5", plate)}
    if top_contact:
        strap = box(cell, "TopMetal1", -MARGIN, centre - STRAP / 2, side + MARGIN, centre + STRAP / 2)
        _top_vias(cell, 0, side, centre)
        port_map = {"TOP": ("TopMetal1", strap)} | port_map
    set_ports(cell, port_map)
    if pins:
        draw_ports(cell, port_map)
    return cell


def parse_groups(groups, rows, columns):
    """Return {group: [(column, row), ...]} from rows of names given top row first, row 0 being the bottom"""
    if isinstance(groups, str) or not hasattr(groups, "__len__"):
        raise ParameterError(f"groups must be a sequence of {rows} rows of names, not {groups!r}")
    if len(groups) != rows:
        raise ParameterError(f"groups has {len(groups)} rows, the array {rows}")
    placement = {}
    for index, line in enumerate(groups):
        if not isinstance(line, str):
            raise ParameterError(f"row {index} of groups must be a string of names, not {line!r}")
        names = line.split()
        if len(names) != columns:
            raise ParameterError(f"row {index} of groups has {len(names)} units, the array {columns} columns")
        for column, group in enumerate(names):
            if not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", group) or group.upper() in RESERVED:
                raise ParameterError(f"{group!r} is no usable port name for a group")
            placement.setdefault(group, []).append((column, rows - 1 - index))

    # Netlists ignore case, so two names that differ only in case would be one net.
    folded = {}
    for group in placement:
        if folded.setdefault(group.upper(), group) != group:
            raise ParameterError(f"groups {folded[group.upper()]!r} and {group!r} differ only in case")
    return placement


def check_centroids(placement, rows, columns):
    """Refuse a map in which a group of two or more units, or the single units together, is off the centre"""
    def centred(units):
        return (sum(2 * column for column, _ in units) == len(units) * (columns - 1)
                and sum(2 * row for _, row in units) == len(units) * (rows - 1))

    for group, units in placement.items():
        if len(units) > 1 and not centred(units):
            raise ParameterError(f"group {group} is not common-centroid about the array centre")
    singles = [units[0] for units in placement.values() if len(units) == 1]
    if singles and not centred(singles):
        raise ParameterError("the single units together are not centred on the array")


@atomic
def mim_array(layout, side_um=UNIT_SIDE_UM, rows=4, columns=8, groups=DEFAULT_GROUPS, dummy_ring=True, name=None):
    """Binary-weighted groups of cap_cmim units, common-centroid about the array centre, in a ring of dummy units.
    Top plates are joined on TopMetal1 rows and brought out at the bottom left (TOP); each group's bottom plates are
    joined on Metal3 tracks to a Metal4 bus on the right. Dummy bottom plates go to BD and dummy top plates to VSS."""
    side = _side(side_um)
    rows = count("rows", rows)
    columns = count("columns", columns, minimum=2)
    placement = parse_groups(groups, rows, columns)
    check_centroids(placement, rows, columns)
    order = sorted(placement, key=lambda group: (-len(placement[group]), group))
    digest = hashlib.sha1("/".join(" ".join(line.split()) for line in groups).encode()).hexdigest()[:8]
    name = name or cell_name("mim_array", s=side, r=rows, c=columns, ring=int(bool(dummy_ring)), map=digest)
    if layout.has_cell(name):
        return layout.cell(name)

    unit = mim_unit(layout, side, pins=False)
    dummy = mim_unit(layout, side, pins=False, top_contact=False)
    cell = layout.create_cell(name)
    centre = snap(side / 2)
    pitch_x = snap(side + COLUMN_GAP)
    pitch_y = snap(side + ROW_GAP)

    def x_of(column):
        if column < 0:
            return -snap(LEFT_GAP + side)
        return snap(column * pitch_x)

    def y_of(row):
        return snap(row * pitch_y)

    def strap_band(row):
        return y_of(row) + centre - STRAP / 2, y_of(row) + centre + STRAP / 2

    # place units, the ring one step outside the array
    sites = [(column, row) for row in range(rows) for column in range(columns)]
    dummies = []
    if dummy_ring:
        dummies = [(column, row) for row in range(-1, rows + 1) for column in range(-1, columns + 1)
                   if not (0 <= column < columns and 0 <= row < rows)]
    for column, row in sites:
        cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(x_of(column), y_of(row))))
    for column, row in dummies:
        cell.insert(db.DCellInstArray(dummy.cell_index(), db.DTrans(x_of(column), y_of(row))))

    # join top plates along each row
    for row in range(rows):
        low, high = strap_band(row)
        for column in range(columns - 1):
            box(cell, "TopMetal1", x_of(column) + side + MARGIN, low, x_of(column + 1) - MARGIN, high)

    # join the rows over the left edge of the first column, clear of the tracks
    over = STRAP / 2 - RING_VIA_INSET
    box(cell, "TopMetal1", x_of(0) - over, strap_band(0)[0], x_of(0) + STRAP - over, strap_band(rows - 1)[1])

    # bar of TOP from the first row down through the left gap
    bar_right = snap(x_of(0) - MARGIN - RULES["TM1.b"])
    bar_left = snap(bar_right - STRAP)
    bottom = y_of(-1 if dummy_ring else 0) - TAB_DEPTH
    low, high = strap_band(0)
    box(cell, "TopMetal1", bar_left, bottom, bar_right, high)
    box(cell, "TopMetal1", bar_right, low, x_of(0) - MARGIN, high)
    port_map = {"TOP": ("TopMetal1", db.DBox(bar_left, bottom, bar_right, bottom + STRAP))}

    # bottom-plate tracks below each row, one per group, out to the buses
    edge = x_of(columns if dummy_ring else columns - 1) + side + MARGIN
    bus_x = {group: snap(edge + BUS_OFFSET + WIRE / 2 + k * TRACK_PITCH) for k, group in enumerate(order)}
    bus_span = {}
    limit = ROW_GAP - TAB_DEPTH - TRACK_MARGIN - WIRE / 2
    for row in range(rows):
        row_units = sorted((column, group) for group, units in placement.items() for column, r in units if r == row)
        row_groups = list(dict.fromkeys(group for _, group in row_units))
        if TRACK_MARGIN + WIRE / 2 + (len(row_groups) - 1) * TRACK_PITCH > limit + 1e-9:
            raise ParameterError(f"row {row} holds {len(row_groups)} groups, more than the row gap has tracks for")
        channel = y_of(row) - ROW_GAP
        for k, group in enumerate(row_groups):
            track_y = snap(channel + TRACK_MARGIN + WIRE / 2 + k * TRACK_PITCH)
            stubs = [snap(x_of(column) + centre) for column, g in row_units if g == group]
            box(cell, "Metal3", min(stubs) - VIA / 2 - VIA_END, track_y - WIRE / 2,
                bus_x[group] + VIA / 2 + VIA_END, track_y + WIRE / 2)
            for x in stubs + [bus_x[group]]:
                box(cell, "Via3", x - VIA / 2, track_y - VIA / 2, x + VIA / 2, track_y + VIA / 2)
            for x in stubs:
                box(cell, "Metal4", x - WIRE / 2, track_y - VIA / 2 - VIA_END, x + WIRE / 2, y_of(row) - TAB_DEPTH + VIA)
            low, high = bus_span.get(group, (track_y, track_y))
            bus_span[group] = (min(low, track_y), max(high, track_y))
    for group in order:
        low, high = bus_span[group]
        bus = box(cell, "Metal4", bus_x[group] - WIRE / 2, min(low - VIA / 2 - VIA_END, high - MIN_BUS),
                  bus_x[group] + WIRE / 2, high + VIA / 2 + VIA_END)
        port_map[group] = ("Metal4", bus)

    if dummy_ring:
        port_map.update(_ring(cell, side, rows, columns, x_of, y_of))
    set_ports(cell, port_map)
    draw_ports(cell, port_map)
    cell.set_property("groups", " ".join(f"{group}:{len(placement[group])}" for group in order))
    return cell


def group_sizes(cell):
    """Units of each group of an array cell, MSB first"""
    text = cell.property("groups") or ""
    return {group: int(size) for group, size in (item.split(":") for item in text.split())}


def _ring(cell, side, rows, columns, x_of, y_of):
    """Join the dummy bottom plates on Metal5 (BD) and their top plates on TopMetal1 (VSS), leaving the bottom-left
    gap open for the bar of TOP"""
    centre = snap(side / 2)
    half = BRIDGE / 2

    # bottom plates, around the ring but for the gap of TOP
    for row in (-1, rows):
        first = 0 if row == -1 else -1
        for column in range(first, columns):
            box(cell, "Metal5", x_of(column) + side + MARGIN, y_of(row) + centre - half,
                x_of(column + 1) - MARGIN, y_of(row) + centre + half)
    for column in (-1, columns):
        for row in range(-1, rows):
            box(cell, "Metal5", x_of(column) + centre - half, y_of(row) + side + MARGIN,
                x_of(column) + centre + half, y_of(row + 1) - MARGIN)

    # top plates on a frame along the outer edges, open at the bottom left for TOP
    left, right = x_of(-1), x_of(columns) + side
    low, high = y_of(-1), y_of(rows) + side
    over = STRAP / 2 - RING_VIA_INSET
    reach = STRAP / 2 + RING_VIA_INSET
    frame = {
        "top": box(cell, "TopMetal1", left - over, high - reach, right + over, high + over),
        "bottom": box(cell, "TopMetal1", x_of(0), low - over, right + over, low + reach),
        "left": box(cell, "TopMetal1", left - over, low - over, left + reach, high + over),
        "right": box(cell, "TopMetal1", right - reach, low - over, right + over, high + over),
    }
    for column in range(-1, columns + 1):
        _top_vias(cell, x_of(column), x_of(column) + side, high - RING_VIA_INSET)
        if column >= 0:
            _top_vias(cell, x_of(column), x_of(column) + side, low + RING_VIA_INSET)
    for row in range(-1, rows):
        _top_vias(cell, y_of(row), y_of(row) + side, left + RING_VIA_INSET, vertical=True)
        if row >= 0:
            _top_vias(cell, y_of(row), y_of(row) + side, right - RING_VIA_INSET, vertical=True)

    corner = db.DBox(x_of(columns) - MARGIN, y_of(-1) - MARGIN, x_of(columns) + side + MARGIN,
                     y_of(-1) + side + MARGIN)
    return {"BD": ("Metal5", corner), "VSS": ("TopMetal1", frame["right"])}


def _top_vias(cell, start, end, across, vertical=False):
    """A row of TopVia1 over a MIM that spans start..end, kept MIM.d inside it"""
    inset = RULES["MIM.d"]
    cut_row(cell, "TopVia1", RULES["TV1.a"], RULES["TV1.b"], start + inset, end - inset, across, vertical)


def _side(side_um):
    side = at_least("side_um", side_um, MIN_SIDE, "TM1.a strap inside the MIM with MIM.d")
    at_most("side_um", side, math.sqrt(RULES["MIM.g"]), "MIM.g")
    return side
