"""Transmission gate"""

import klayout.db as db

from cerise_shift.draw import (
    ParameterError, at_least, atomic, box, cell_name, count, draw_ports, layer, number, ports, set_ports, snap,
)
from cerise_shift.primitives.mos import MIN_WIDTH_ONE_M2, hv_mos

# Activ to Activ between the NMOS and the PMOS well, NW.d1 plus NW.c1 and a margin
DEVICE_GAP = 1.3


@atomic
def transmission_gate(layout, w_n_um=1.4, w_p_um=2.8, fingers=1, l_n_um=0.45, l_p_um=0.40, pins=True, name=None):
    """hv NMOS and hv PMOS side by side, sources joined on Metal1 (A) and drains on Metal2 (B)"""
    fingers = count("fingers", fingers)
    w_n_um = number("w_n_um", w_n_um)
    w_p_um = number("w_p_um", w_p_um)
    finger_n = _per_finger("w_n_um", w_n_um, fingers)
    finger_p = _per_finger("w_p_um", w_p_um, fingers)
    name = name or cell_name("tgate_hv", n=w_n_um, p=w_p_um, f=fingers, ln=l_n_um, lp=l_p_um, pins=int(bool(pins)))
    if layout.has_cell(name):
        return layout.cell(name)

    # size both devices with the drains at one height
    drain_y = snap(min(finger_n, finger_p) / 2)
    nmos = hv_mos(layout, "nmos", finger_n, l_n_um, fingers, drain_y_um=drain_y, pins=False)
    pmos = hv_mos(layout, "pmos", finger_p, l_p_um, fingers, drain_y_um=drain_y, pins=False)
    cell = layout.create_cell(name)

    # place devices
    nmos_length = nmos.dbbox_per_layer(layer(layout, "Activ")).right
    pmos_x = snap(nmos_length + DEVICE_GAP)
    cell.insert(db.DCellInstArray(nmos.cell_index(), db.DTrans(0, 0)))
    cell.insert(db.DCellInstArray(pmos.cell_index(), db.DTrans(pmos_x, 0)))
    n_ports = ports(nmos)
    p_ports = {key: (layer_name, found.moved(db.DVector(pmos_x, 0))) for key, (layer_name, found) in ports(pmos).items()}

    # join sources and drains
    source_n, source_p = n_ports["S"][1], p_ports["S"][1]
    source = box(cell, "Metal1", source_n.left, source_n.bottom, source_p.right, source_n.top)
    drain_n, drain_p = n_ports["D"][1], p_ports["D"][1]
    drain = box(cell, "Metal2", drain_n.left, drain_n.bottom, drain_p.right, drain_n.top)

    # merge the thick oxide of both devices
    oxide_layer = layer(layout, "ThickGateOx")
    oxide = nmos.dbbox_per_layer(oxide_layer) + pmos.dbbox_per_layer(oxide_layer).moved(db.DVector(pmos_x, 0))
    box(cell, "ThickGateOx", oxide.left, oxide.bottom, oxide.right, oxide.top)

    port_map = {
        "A": ("Metal1", source),
        "B": ("Metal2", drain),
        "EN": n_ports["G"],
        "ENB": p_ports["G"],
        "VSS": n_ports["B"],
        "VDDH": p_ports["B"],
    }
    set_ports(cell, port_map)
    if pins:
        draw_ports(cell, port_map)
    return cell


def _per_finger(label, total_um, fingers):
    per_finger = total_um / fingers
    if abs(per_finger - snap(per_finger)) > 1e-9:
        raise ParameterError(f"{label} {total_um:g} um over {fingers} fingers is off the 5 nm grid")
    return at_least(f"{label} per finger", snap(per_finger), MIN_WIDTH_ONE_M2, "M1.d and V1.c1 in a diffusion stripe")
