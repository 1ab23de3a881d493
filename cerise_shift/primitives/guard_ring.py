"""Substrate and n-well guard rings"""

import klayout.db as db

from cerise_shift.draw import ParameterError, at_least, at_most, box, cell_name, contact_row, draw_ports, on_grid, set_ports
from cerise_shift.tech import RULES

MIN_WIDTH = RULES["Cnt.a"] + 2 * RULES["Cnt.c"]
MIN_PITCH = RULES["Cnt.a"] + RULES["Cnt.b"]
IMPLANT_OVERLAP = 0.1

# clearance from a device's conducting layers to the inner edge of its ring
RING_CLEARANCE = 0.6

# keep every point of the tap within 6 um of a contact (LU.d, LU.d1)
MAX_PITCH = 6.0

# the implant hole of a substrate ring must be 0.5 um square (pSD.l) and wider than pSD.b
MIN_INNER = 2 * IMPLANT_OVERLAP + max(RULES["pSD.b"], RULES["pSD.l"] ** 0.5)


def substrate_ring(layout, inner_box, width_um=0.4, contact_pitch_um=0.34, pins=True, name=None):
    """p+ tap ring in the substrate whose inner Activ edge is inner_box"""
    return _ring(layout, "sub", inner_box, width_um, contact_pitch_um, pins, name)


def nwell_ring(layout, inner_box, width_um=0.4, contact_pitch_um=0.34, pins=True, name=None):
    """n+ tap ring in an n-well that covers the ring and everything inside it"""
    return _ring(layout, "nwell", inner_box, width_um, contact_pitch_um, pins, name)


def _ring(layout, kind, inner_box, width_um, contact_pitch_um, pins, name):
    if not isinstance(inner_box, db.DBox) or inner_box.empty():
        raise ParameterError(f"inner_box must be a non-empty klayout.db.DBox in um, not {inner_box!r}")
    width_um = at_least("width_um", width_um, MIN_WIDTH, "Cnt.a, Cnt.c")
    contact_pitch_um = at_least("contact_pitch_um", contact_pitch_um, MIN_PITCH, "Cnt.a, Cnt.b")
    at_most("contact_pitch_um", contact_pitch_um, MAX_PITCH, "LU.d, LU.d1")
    edges = [on_grid(f"inner_box {side}", value) for side, value in
             (("left", inner_box.left), ("bottom", inner_box.bottom), ("right", inner_box.right), ("top", inner_box.top))]
    inner = db.DBox(*edges)
    if min(inner.width(), inner.height()) < MIN_INNER - 1e-9:
        raise ParameterError(f"inner_box must be at least {MIN_INNER:g} um on each side (pSD.b, pSD.l of the implant hole)")
    name = name or cell_name(f"{kind}_ring", x=inner.left, y=inner.bottom, w=inner.width(), h=inner.height(),
                             r=width_um, p=contact_pitch_um, pins=int(bool(pins)))
    if layout.has_cell(name):
        return layout.cell(name)
    cell = layout.create_cell(name)
    outer = inner.enlarged(width_um, width_um)

    # tap ring in Activ and Metal1
    sides = [
        db.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
        db.DBox(outer.left, inner.top, outer.right, outer.top),
        db.DBox(outer.left, inner.bottom, inner.left, inner.top),
        db.DBox(inner.right, inner.bottom, outer.right, inner.top),
    ]
    for side in sides:
        box(cell, "Activ", side.left, side.bottom, side.right, side.top)
        box(cell, "Metal1", side.left, side.bottom, side.right, side.top)

    # contacts, rows first and columns between them
    half = width_um / 2
    enclosure = RULES["Cnt.c"]
    contact_row(cell, outer.left + enclosure, outer.right - enclosure, outer.bottom + half, pitch=contact_pitch_um)
    contact_row(cell, outer.left + enclosure, outer.right - enclosure, outer.top - half, pitch=contact_pitch_um)
    column_start = outer.bottom + half + RULES["Cnt.a"] / 2 + RULES["Cnt.b"]
    column_end = outer.top - half - RULES["Cnt.a"] / 2 - RULES["Cnt.b"]
    for x in (outer.left + half, outer.right - half):
        contact_row(cell, column_start, column_end, x, vertical=True, pitch=contact_pitch_um)

    # implant or well, and thick oxide over all
    if kind == "sub":
        implant = IMPLANT_OVERLAP
        box(cell, "pSD", outer.left - implant, outer.bottom - implant, outer.right + implant, inner.bottom + implant)
        box(cell, "pSD", outer.left - implant, inner.top - implant, outer.right + implant, outer.top + implant)
        box(cell, "pSD", outer.left - implant, inner.bottom + implant, inner.left + implant, inner.top - implant)
        box(cell, "pSD", inner.right - implant, inner.bottom + implant, outer.right + implant, inner.top - implant)
    else:
        well = RULES["NW.e1"]
        box(cell, "NWell", outer.left - well, outer.bottom - well, outer.right + well, outer.top + well)
    oxide = RULES["TGO.c"]
    box(cell, "ThickGateOx", outer.left - oxide, outer.bottom - oxide, outer.right + oxide, outer.top + oxide)

    port_map = {"B": ("Metal1", db.DBox(outer.left, outer.bottom, outer.right, inner.bottom))}
    set_ports(cell, port_map)
    if pins:
        draw_ports(cell, port_map)
    return cell
