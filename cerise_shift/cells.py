"""Signed-off primitive cells"""

import klayout.db as db

from cerise_shift.blocks import clock_path, hold_logic, ls_code, select
from cerise_shift.channel_layout import iq_channel
from cerise_shift.draw import atomic, core_box, count, draw_ports, ports, set_ports
from cerise_shift.primitives.guard_ring import RING_CLEARANCE
from cerise_shift.primitives.level_shifter import level_shifter
from cerise_shift.primitives.mim import mim_array, mim_unit
from cerise_shift.primitives import hv_mos, matched_pair, mos, nwell_ring, substrate_ring, transmission_gate
from cerise_shift.schematic import HOLD_PER_UNIT, SLICE_UNITS, TOP_SWITCH, _fingers
from cerise_shift.slice import group_slice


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


def top_switch(layout, name="top_switch"):
    """Top-plate switch of one side, from TOP to VCMT while P1T is high"""
    w_um, fingers = TOP_SWITCH
    return switch(layout, name, w_um, fingers, {"D": "TOP", "G": "P1T", "S": "VCMT", "B": "VSS"})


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
