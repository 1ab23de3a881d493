"""Multi-finger MOS"""

from cerise_shift.draw import (
    ParameterError, at_least, at_most, box, cell_name, contact_row, count, draw_ports, on_grid, set_ports, snap, snap_up,
    via1_row,
)
from cerise_shift.tech import MIN_LENGTH, MODELS, OXIDE_RULES, RULES

STRAP_LAYERS = ("Metal1", "Metal2")

# offsets of the finger pattern, in um
END_DIFFUSION = RULES["Cnt.c"] + RULES["Cnt.a"] + RULES["Cnt.f"]
INNER_DIFFUSION = RULES["Cnt.a"] + 2 * RULES["Cnt.f"]
STRIPE = 0.26
NARROW_STRIPE = RULES["Cnt.a"]
NARROW_VIA_STRIPE = RULES["V1.a"] + 2 * RULES["V1.c"]
GATE_BAR_GAP = 0.25
GATE_BAR = RULES["Cnt.a"] + 2 * RULES["Cnt.d"]

# a gate strap shorter than this is widened about the fingers, for one contact and the Metal1 area
MIN_GATE_STRAP = snap_up(max(RULES["Cnt.a"] + 2 * RULES["Cnt.d"], RULES["M1.d"] / (GATE_BAR - 0.04)) + 0.05)
BOTTOM_BAR = (-0.55, -0.25)
M2_BAR = 0.30
TIE_BOTTOM = -1.05
TIE = RULES["Cnt.a"] + 2 * RULES["Cnt.c"]

# lowest via centre in a diffusion stripe, Metal1 end cap included
VIA_MARGIN = 0.02 + RULES["M1.c1"] + RULES["V1.a"] / 2

# a stripe that only carries a via must still meet the Metal1 area rule
MIN_WIDTH_ONE_M2 = snap_up(max(2 * VIA_MARGIN, RULES["M1.d"] / STRIPE + 0.04))
MIN_WIDTH_TWO_M2 = snap_up(2 * VIA_MARGIN + M2_BAR + RULES["M2.b"])

# the far end of a finger must stay within 20 um of the tie strip (LU.a, LU.b)
MAX_WIDTH_TIED = 19.0


def hv_mos(layout, kind, w_um, l_um, fingers, source_layer="Metal1", drain_layer="Metal2", gate_layer="Metal1",
           tie=True, drain_y_um=None, pins=True, name=None, narrow=False):
    """sg13_hv_nmos or sg13_hv_pmos with w_um per finger, gate strap on top and an optional body tie below"""
    if not isinstance(kind, str) or kind not in ("nmos", "pmos"):
        raise ParameterError(f"kind must be nmos or pmos, not {kind!r}")
    return mos(layout, f"sg13_hv_{kind}", w_um, l_um, fingers, source_layer, drain_layer, gate_layer, tie, drain_y_um,
               pins, name, narrow)


def mos(layout, model, w_um, l_um, fingers, source_layer="Metal1", drain_layer="Metal2", gate_layer="Metal1",
        tie=True, drain_y_um=None, pins=True, name=None, narrow=False):
    """Any of the kit's four MOS models with w_um per finger, gate strap on top and an optional body tie below.

    With narrow, each diffusion stripe keeps only as much Metal1 as its contacts (a Metal1 strap) or its Via1 (a
    Metal2 strap) need, which leaves less capacitance between the stripes of source and drain.
    """
    if not isinstance(model, str) or model not in MODELS:
        raise ParameterError(f"model must be one of {', '.join(MODELS)}, not {model!r}")
    kind, oxide = MODELS[model]
    fingers = count("fingers", fingers)
    rule, min_length = MIN_LENGTH[model]
    l_um = at_least("l_um", l_um, min_length, rule)
    for label, value in (("source_layer", source_layer), ("drain_layer", drain_layer), ("gate_layer", gate_layer)):
        if value not in STRAP_LAYERS:
            raise ParameterError(f"{label} must be Metal1 or Metal2, not {value!r}")
    if source_layer == drain_layer == "Metal1":
        raise ParameterError("source_layer and drain_layer cannot both be Metal1, the gate strap takes the top side")
    if source_layer == drain_layer == "Metal2":
        w_um = at_least("w_um", w_um, MIN_WIDTH_TWO_M2, "M2.b between two Metal2 straps, V1.c1")
    else:
        w_um = at_least("w_um", w_um, MIN_WIDTH_ONE_M2, "M1.d and V1.c1 in a diffusion stripe")
    stripes = {"Metal1": NARROW_STRIPE, "Metal2": NARROW_VIA_STRIPE} if narrow else {"Metal1": STRIPE, "Metal2": STRIPE}
    if narrow:
        w_um = at_least("w_um", w_um, snap_up(RULES["M1.d"] / NARROW_STRIPE + 0.04), "M1.d in a narrow stripe")
    if tie:
        at_most("w_um", w_um, MAX_WIDTH_TIED, "LU.a, LU.b with a tie strip")
    if drain_y_um is not None:
        drain_y_um = on_grid("drain_y_um", drain_y_um)
        if drain_layer != "Metal2" or source_layer == "Metal2":
            raise ParameterError("drain_y_um applies only to a Metal2 drain beside a Metal1 source")
        if not VIA_MARGIN - 1e-9 <= drain_y_um <= w_um - VIA_MARGIN + 1e-9:
            raise ParameterError(f"drain_y_um {drain_y_um:g} um leaves the drain stripe (V1.c1)")
    name = name or cell_name(f"{kind}_{oxide}", w=w_um, l=l_um, f=fingers, s=source_layer[-1], d=drain_layer[-1], g=gate_layer[-1],
                             t=int(bool(tie)), y=drain_y_um if drain_y_um is not None else "c", pins=int(bool(pins)),
                             **({"n": 1} if narrow else {}))
    if layout.has_cell(name):
        return layout.cell(name)
    cell = layout.create_cell(name)

    pitch = snap(l_um + INNER_DIFFUSION)
    length = snap(2 * END_DIFFUSION + fingers * l_um + (fingers - 1) * INNER_DIFFUSION)
    gate_left = END_DIFFUSION
    gate_right = snap(END_DIFFUSION + (fingers - 1) * pitch + l_um)
    widen = max(0.0, snap_up((MIN_GATE_STRAP - (gate_right - gate_left)) / 2))
    gate_left, gate_right = gate_left - widen, gate_right + widen
    bar_bottom = snap(w_um + GATE_BAR_GAP)
    ports = {}

    # diffusion and gates
    box(cell, "Activ", 0, 0, length, w_um)
    for k in range(fingers):
        x = END_DIFFUSION + k * pitch
        box(cell, "GatPoly", x, -RULES["Gat.c"], x + l_um, bar_bottom)

    # gate strap
    box(cell, "GatPoly", gate_left, bar_bottom, gate_right, bar_bottom + GATE_BAR)
    contact_row(cell, gate_left + RULES["Cnt.d"], gate_right - RULES["Cnt.d"], bar_bottom + GATE_BAR / 2)
    gate = box(cell, "Metal1", gate_left, bar_bottom + 0.02, gate_right, bar_bottom + GATE_BAR - 0.02)
    if gate_layer == "Metal2":
        centre = bar_bottom + GATE_BAR / 2
        via1_row(cell, gate_left + RULES["V1.c1"], gate_right - RULES["V1.c1"], centre)

        # widen a short bar to the Metal2 area rule
        overhang = max(0.0, snap_up((RULES["M2.d"] / M2_BAR - (gate_right - gate_left)) / 2))
        gate = box(cell, "Metal2", gate_left - overhang, centre - M2_BAR / 2, gate_right + overhang, centre + M2_BAR / 2)
    ports["G"] = (gate_layer, gate)

    # diffusion stripes, sources even and drains odd
    centres = [snap(END_DIFFUSION - RULES["Cnt.f"] - RULES["Cnt.a"] / 2 + j * pitch) for j in range(fingers + 1)]
    terminals = {"S": (source_layer, centres[0::2]), "D": (drain_layer, centres[1::2])}
    m2_rows = {}
    if source_layer == "Metal2" and drain_layer == "Metal2":
        m2_rows = {"S": VIA_MARGIN, "D": snap(w_um - VIA_MARGIN)}
    elif drain_layer == "Metal2":
        m2_rows = {"D": drain_y_um if drain_y_um is not None else snap(w_um / 2)}
    else:
        m2_rows = {"S": snap(w_um / 2)}
    for terminal, (strap, stripe_centres) in terminals.items():
        stripe_bottom = BOTTOM_BAR[0] if strap == "Metal1" else 0.02
        stripe = stripes[strap]
        for centre in stripe_centres:
            box(cell, "Metal1", centre - stripe / 2, stripe_bottom, centre + stripe / 2, w_um - 0.02)
            contact_row(cell, RULES["Cnt.c"], w_um - RULES["Cnt.c"], centre, vertical=True)
        left, right = stripe_centres[0], stripe_centres[-1]
        if strap == "Metal1":
            bar = box(cell, "Metal1", left - stripe / 2, BOTTOM_BAR[0], right + stripe / 2, BOTTOM_BAR[1])
        else:
            y = m2_rows[terminal]
            for centre in stripe_centres:
                via1_row(cell, centre - RULES["V1.a"] / 2, centre + RULES["V1.a"] / 2, y)
            bar = box(cell, "Metal2", left - 0.25, y - M2_BAR / 2, right + 0.25, y + M2_BAR / 2)
        ports[terminal] = (strap, bar)

    # body tie
    tie_top = TIE_BOTTOM + TIE
    if tie:
        box(cell, "Activ", 0, TIE_BOTTOM, length, tie_top)
        contact_row(cell, RULES["Cnt.c"], length - RULES["Cnt.c"], TIE_BOTTOM + TIE / 2)
        body = box(cell, "Metal1", 0, TIE_BOTTOM + 0.02, length, tie_top - 0.02)
        ports["B"] = ("Metal1", body)
        if kind == "nmos":
            box(cell, "pSD", -0.1, TIE_BOTTOM - 0.1, length + 0.1, tie_top + 0.1)

    # implant and well
    active_bottom = TIE_BOTTOM if tie else 0.0
    oxide_rules = OXIDE_RULES[oxide]
    if kind == "pmos":
        implant = RULES[oxide_rules["gate_implant"]] + 0.02
        box(cell, "pSD", -0.2, -implant, length + 0.2, w_um + implant)
        well = RULES[oxide_rules["well"]]
        box(cell, "NWell", -well, active_bottom - well, length + well, w_um + well)

    # thick oxide over the whole device
    if oxide == "hv":
        margin = RULES["TGO.c"]
        box(cell, "ThickGateOx", -margin, active_bottom - margin, length + margin, bar_bottom + GATE_BAR + margin)

    set_ports(cell, ports)
    if pins:
        draw_ports(cell, {k: (v[0], v[1]) for k, v in ports.items()})
    return cell
