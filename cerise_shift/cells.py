"""Signed-off primitive cells"""

import klayout.db as db

from cerise_shift.blocks import clock_path, hold_logic, ls_code, select
from cerise_shift.channel_layout import iq_channel
from cerise_shift.draw import (
    atomic, box, contact_row, core_box, count, draw_ports, layer, ports, set_ports, snap, via_array,
)
from cerise_shift.primitives.guard_ring import RING_CLEARANCE
from cerise_shift.primitives.level_shifter import level_shifter
from cerise_shift.primitives.mos import TIE
from cerise_shift.primitives.mim import mim_array, mim_unit
from cerise_shift.primitives import hv_mos, matched_pair, mos, nwell_ring, substrate_ring, transmission_gate
from cerise_shift.schematic import HOLD_PER_UNIT, SLICE_UNITS, TOP_SWITCH, _fingers
from cerise_shift.slice import group_slice
from cerise_shift.tech import RULES


def ringed_mos(layout, name, kind, w_um, l_um, fingers, ring_width_um=0.4):
    """hv MOS without its own tie, inside a substrate ring (nmos) or an n-well ring (pmos)"""
    return ringed(layout, name, kind, hv_mos(layout, kind, w_um, l_um, fingers, tie=False, pins=False), ring_width_um)


def ringed(layout, name, kind, device, ring_width_um=0.4):
    """Device cell drawn without its own tie or pins, inside a substrate ring (nmos) or an n-well ring (pmos)"""
    cell = layout.create_cell(name)
    inner = core_box(device).enlarged(RING_CLEARANCE, RING_CLEARANCE)
    make_ring = substrate_ring if kind == "nmos" else nwell_ring
    ring = make_ring(layout, inner, width_um=ring_width_um, pins=False)
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
    cell.insert(db.DCellInstArray(ring.cell_index(), db.DTrans()))
    port_map = dict(ports(device))
    port_map["B"] = ports(ring)["B"]
    set_ports(cell, port_map)
    draw_ports(cell, port_map)
    return cell


# transmission gate of one capacitor unit
TGATE_W_N = 1.85
TGATE_W_P = 3.7


def group_tgate(layout, units):
    """Transmission gate of a group of capacitor units, one finger of the 1-unit gate for each unit"""
    w_n_um = round(units * TGATE_W_N, 3)
    w_p_um = round(units * TGATE_W_P, 3)
    return transmission_gate(layout, w_n_um, w_p_um, units, name=f"tgate_{units}u")


@atomic
def switch(layout, name, w_um, fingers, port_names):
    """hv NMOS switch of total width w_um with its own p+ tie, its D, G, S and B ports renamed by port_names"""
    if layout.has_cell(name):
        return layout.cell(name)
    device = hv_mos(layout, "nmos", round(w_um / fingers, 6), 0.45, fingers, pins=False)
    cell = layout.create_cell(name)
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
    port_map = {port_names[terminal]: found for terminal, found in ports(device).items()}
    set_ports(cell, port_map)
    draw_ports(cell, port_map)
    return cell


# top-plate switch, in um: the source plate below the device, its via arrays below a gap, and the tie below them
SOURCE_GAP = 4.0
SOURCE_STACK = 2.2
TIE_SPACE = 0.25

# vias in the column on each drain stripe, the stripes in the middle whose columns go on up to Metal5, and the rows
# of TopVia1 over them
DRAIN_VIAS = 3
UPPER_COLUMNS = 2
TOP_VIA_ROWS = 2


@atomic
def top_switch(layout, name="top_switch"):
    """Top-plate switch of one side, from TOP to VCMT while P1T is high.

    The device has narrow stripes. Every drain stripe carries a column of Via1 to a Metal2 stripe on the drain bar,
    and the middle stripes carry the column on up to a Metal5 plate, where TopVia1 joins a TopMetal1 pad for the top
    plate. The sources join a
    Metal1 plate below the device, whose lower part holds via arrays up to Metal4 for VCMT, and the tie lies below
    it. Each metal above Metal1 on the top plate costs C_p, so the upper columns and the source arrays are kept few
    and apart.
    """
    if layout.has_cell(name):
        return layout.cell(name)
    w_um, fingers = TOP_SWITCH
    finger_um = round(w_um / fingers, 6)
    device = hv_mos(layout, "nmos", finger_um, 0.45, fingers, tie=False, pins=False, narrow=True)
    cell = layout.create_cell(name)
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
    device_ports = ports(device)
    length = device.dbbox_per_layer(layer(layout, "Activ")).right
    dbu = layout.dbu

    # drain stripes, found under the vias of the drain bar, and the via heights along them
    drain = device_ports["D"][1]
    centres = sorted(snap(via.bbox().center().x * dbu) for via in db.Region(
        device.begin_shapes_rec(layer(layout, "Via1"))).each())
    half_cut = RULES["V1.a"] / 2
    reach = half_cut + RULES["V1.c1"]
    low, high = 0.02 + reach, finger_um - 0.02 - reach
    pitch = RULES["V1.a"] + RULES["V1.b"]
    middle = snap(drain.center().y)
    heights = [snap(middle + k * pitch) for k in range(-20, 21) if low - 1e-9 <= middle + k * pitch <= high + 1e-9]
    skip = (len(heights) - DRAIN_VIAS) // 2
    heights = heights[skip:skip + DRAIN_VIAS]
    first = (len(centres) - UPPER_COLUMNS) // 2
    upper = centres[first:first + UPPER_COLUMNS]

    # via columns on every drain stripe up to Metal2, and on the middle ones up to Metal5
    stripe = RULES["V1.a"] + 2 * RULES["V1.c"]
    bottom, top = heights[0] - reach, heights[-1] + reach
    for x in centres:
        metals = ("Metal2", "Metal3", "Metal4") if x in upper else ("Metal2",)
        vias = ("Via1", "Via2", "Via3", "Via4") if x in upper else ("Via1",)
        for metal in metals:
            box(cell, metal, x - stripe / 2, bottom, x + stripe / 2, top)
        for y in heights:
            for via in vias:
                if via != "Via1" or abs(y - middle) > 1e-9:
                    box(cell, via, x - half_cut, y - half_cut, x + half_cut, y + half_cut)

    # Metal5 plate over the upper columns, with TopVia1 and the TopMetal1 pad of the top plate in its middle
    box(cell, "Metal5", upper[0] - stripe / 2, bottom, upper[-1] + stripe / 2, top)
    x = snap((upper[0] + upper[-1]) / 2)
    cut_bottom = bottom + RULES["TV1.c"]
    cuts = db.DBox(x - RULES["TV1.a"] / 2, cut_bottom, x + RULES["TV1.a"] / 2,
                   cut_bottom + TOP_VIA_ROWS * (RULES["TV1.a"] + RULES["TV1.b"]) - RULES["TV1.b"])
    box(cell, "Metal5", cuts.left - RULES["TV1.c"], bottom, cuts.right + RULES["TV1.c"], cuts.top + RULES["TV1.c"])
    via_array(cell, "TopVia1", cuts)
    box(cell, "TopMetal1", x - RULES["TM1.a"] / 2, cuts.bottom - RULES["TV1.d"], x + RULES["TM1.a"] / 2,
        cuts.top + RULES["TV1.d"])

    # source plate below the device, with via arrays up to Metal4 in its lower part
    source = device_ports["S"][1]
    plate = box(cell, "Metal1", source.left, source.top - SOURCE_GAP - SOURCE_STACK, source.right, source.top)
    stack = db.DBox(plate.left, plate.bottom, plate.right, plate.bottom + SOURCE_STACK)
    for metal, via in (("Metal2", "Via1"), ("Metal3", "Via2"), ("Metal4", "Via3")):
        box(cell, metal, stack.left, stack.bottom, stack.right, stack.top)
        via_array(cell, via, stack.enlarged(-RULES["V1.c1"], -RULES["V1.c1"]))

    # tie strip below the source plate, under the thick oxide of the device
    tie_top = snap(plate.bottom - TIE_SPACE + 0.02)
    tie_bottom = snap(tie_top - TIE)
    box(cell, "Activ", 0, tie_bottom, length, tie_top)
    contact_row(cell, RULES["Cnt.c"], length - RULES["Cnt.c"], snap((tie_bottom + tie_top) / 2))
    body = box(cell, "Metal1", 0, tie_bottom + 0.02, length, tie_top - 0.02)
    box(cell, "pSD", -0.1, tie_bottom - 0.1, length + 0.1, tie_top + 0.1)
    oxide = device.dbbox_per_layer(layer(layout, "ThickGateOx"))
    box(cell, "ThickGateOx", oxide.left, tie_bottom - RULES["TGO.c"], oxide.right, oxide.top)

    port_map = {"TOP": device_ports["D"], "P1T": device_ports["G"], "VCMT": ("Metal1", plate), "VSS": ("Metal1", body)}
    set_ports(cell, port_map)
    draw_ports(cell, port_map)
    return cell


def hold_switch(layout, units):
    """Hold switch of a group of capacitor units, with the group's width and fingers in the slice schematic"""
    units = count("units", units)
    w_um = units * HOLD_PER_UNIT
    return switch(layout, f"hold_switch_{units}u", w_um, _fingers(w_um), {"D": "D", "G": "G", "S": "S", "B": "B"})


def slice_cell(layout, units):
    """Group slice of an N-unit group, with the select driver of its size, which slices in one layout share"""
    select_name = "select_l" if units >= 8 else "select_s"
    select_cell = layout.cell(select_name) if layout.has_cell(select_name) else select(layout, select_name)
    return group_slice(layout, f"slice_{units}", select_cell, group_tgate(layout, units), hold_switch(layout, units))


def channel(layout):
    """One channel of the sampler, from the signed-off cells, each built once in the layout"""
    def make(name):
        return layout.cell(name) if layout.has_cell(name) else CELLS[name](layout)

    return iq_channel(layout, make)


CELLS = {
    "nmos_hv_f4": lambda layout: hv_mos(layout, "nmos", 1.0, 0.45, 4, name="nmos_hv_f4"),
    "pmos_hv_f4": lambda layout: hv_mos(layout, "pmos", 2.0, 0.40, 4, name="pmos_hv_f4"),
    "nmos_hv_f10": lambda layout: hv_mos(layout, "nmos", 1.0, 0.45, 10, name="nmos_hv_f10"),
    "pmos_hv_f10": lambda layout: hv_mos(layout, "pmos", 2.0, 0.40, 10, name="pmos_hv_f10"),
    "tgate_1u": lambda layout: group_tgate(layout, 1),
    "tgate_2u": lambda layout: group_tgate(layout, 2),
    "tgate_4u": lambda layout: group_tgate(layout, 4),
    "tgate_8u": lambda layout: group_tgate(layout, 8),
    "tgate_16u": lambda layout: group_tgate(layout, 16),
    "nmos_hv_ring": lambda layout: ringed_mos(layout, "nmos_hv_ring", "nmos", 1.0, 0.45, 4),
    "pmos_hv_ring": lambda layout: ringed_mos(layout, "pmos_hv_ring", "pmos", 2.0, 0.40, 4),
    "nmos_lv_f2": lambda layout: mos(layout, "sg13_lv_nmos", 1.0, 0.13, 2, name="nmos_lv_f2"),
    "pmos_lv_f2": lambda layout: mos(layout, "sg13_lv_pmos", 2.0, 0.13, 2, name="pmos_lv_f2"),
    "nmos_hv_pair": lambda layout: ringed(layout, "nmos_hv_pair", "nmos", matched_pair(
        layout, "sg13_hv_nmos", 4.0, 0.45, 4, pattern="AABBBBAA", pins=False)),
    "pmos_hv_pair": lambda layout: ringed(layout, "pmos_hv_pair", "pmos", matched_pair(
        layout, "sg13_hv_pmos", 0.39, 0.80, 2, pattern="ABBA", pins=False)),
    "level_shifter": lambda layout: level_shifter(layout, name="level_shifter"),
    "clock_path": clock_path,
    "ls_code": ls_code,
    "select_s": lambda layout: select(layout, "select_s"),
    "select_l": lambda layout: select(layout, "select_l"),
    "hold_logic": hold_logic,
    "top_switch": top_switch,
    "mim_unit": lambda layout: mim_unit(layout, name="mim_unit"),
    "mim_array": lambda layout: mim_array(layout, name="mim_array"),
    **{f"slice_{units}": lambda layout, units=units: slice_cell(layout, units) for units in SLICE_UNITS},
    "iq_channel": channel,

    # smallest sizes that the parameter checks let through
    "nmos_hv_min": lambda layout: hv_mos(layout, "nmos", 0.39, 0.45, 1, name="nmos_hv_min"),
    "pmos_hv_min": lambda layout: hv_mos(layout, "pmos", 0.39, 0.40, 1, source_layer="Metal2",
                                         drain_layer="Metal1", name="pmos_hv_min"),
    "pmos_hv_g2": lambda layout: hv_mos(layout, "pmos", 0.39, 0.40, 1, gate_layer="Metal2", name="pmos_hv_g2"),
    "nmos_hv_m2m2": lambda layout: hv_mos(layout, "nmos", 0.84, 0.45, 2, source_layer="Metal2",
                                          drain_layer="Metal2", name="nmos_hv_m2m2"),
    "nmos_hv_ring_min": lambda layout: ringed_mos(layout, "nmos_hv_ring_min", "nmos", 0.39, 0.45, 1, 0.30),
    "pmos_hv_ring_min": lambda layout: ringed_mos(layout, "pmos_hv_ring_min", "pmos", 0.39, 0.40, 1, 0.30),
}


def build(name):
    """Return a new layout holding the named cell and its subcells"""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = CELLS[name](layout)
    return layout, cell
