"""Interdigitated matched pair"""

from cerise_shift.draw import (
    ParameterError, at_least, box, cell_name, contact_row, count, draw_ports, set_ports, snap, snap_up, via1_row,
)
from cerise_shift.primitives.mos import END_DIFFUSION, GATE_BAR, INNER_DIFFUSION, M2_BAR, MIN_WIDTH_ONE_M2, STRIPE
from cerise_shift.tech import MIN_LENGTH, MODELS, OXIDE_RULES, RULES

# GatPoly space (Gat.b), which tech.RULES does not list
GATE_SPACE = 0.18

# Metal1 end of a stripe inside the strip, Cnt.c less M1.c1
STRIPE_INSET = RULES["Cnt.c"] - RULES["M1.c1"]

# offsets beyond the strip edge of each device's side, in um
BAR_GAP = RULES["Gat.c"] + GATE_SPACE
ISLAND = snap_up(max(RULES["M1.d"] / STRIPE, RULES["V1.a"] + 2 * RULES["V1.c1"]))
ISLAND_CENTRE = BAR_GAP + GATE_BAR / 2
DRAIN_BAR_GAP = snap(ISLAND_CENTRE + ISLAND / 2 + RULES["M1.b"])
DRAIN_BAR = 0.30

# the S stripes stay inside the strip with one Via1 each, so they set the smallest width as in mos
MIN_WIDTH = MIN_WIDTH_ONE_M2

DEVICES = ("A", "B")


def matched_pair(layout, model, w_um, l_um, fingers, pattern="ABBA", pins=True, name=None):
    """Devices A and B of one model on one strip in a common-centroid pattern, with a dummy finger at each end"""
    if not isinstance(model, str) or model not in MODELS:
        raise ParameterError(f"model must be one of {', '.join(MODELS)}, not {model!r}")
    kind, oxide = MODELS[model]
    w_um = at_least("w_um", w_um, MIN_WIDTH, "M1.d and V1.c1 in a diffusion stripe")
    rule, min_length = MIN_LENGTH[model]
    l_um = at_least("l_um", l_um, min_length, rule)
    fingers = count("fingers", fingers)
    _check_pattern(pattern)
    per_period = pattern.count("A")
    if fingers % per_period:
        raise ParameterError(f"fingers {fingers} is not a whole number of periods of {pattern} "
                             f"({per_period} fingers of each device)")
    sequence = pattern * (fingers // per_period)
    nets = diffusion_nets(sequence)
    if nets is None:
        raise ParameterError(f"pattern {pattern} repeated to {fingers} fingers has no source/drain assignment, "
                             "a run of one device between fingers of the other must be even")

    name = name or cell_name(f"pair_{kind}_{oxide}", w=w_um, l=l_um, f=fingers, p=pattern, pins=int(bool(pins)))
    if layout.has_cell(name):
        return layout.cell(name)
    cell = layout.create_cell(name)

    # finger and diffusion positions, dummies first and last
    roles = ["dummy", *sequence, "dummy"]
    nets = ["S", *nets, "S"]
    total = len(roles)
    pitch = snap(l_um + INNER_DIFFUSION)
    length = snap(2 * END_DIFFUSION + total * l_um + (total - 1) * INNER_DIFFUSION)
    lefts = [snap(END_DIFFUSION + k * pitch) for k in range(total)]
    centres = [snap(END_DIFFUSION - RULES["Cnt.f"] - RULES["Cnt.a"] / 2 + j * pitch) for j in range(total + 1)]
    span_left, span_right = lefts[1], snap(lefts[-2] + l_um)
    bar_top = snap(BAR_GAP + GATE_BAR)
    ports = {}

    def side(device, near, far):
        """Return the y interval near..far beyond the strip edge of the device's side, A above and B below"""
        if device == "A":
            return snap(w_um + near), snap(w_um + far)
        return snap(-far), snap(-near)

    # diffusion
    box(cell, "Activ", 0, 0, length, w_um)

    # gate fingers, each reaching its own bar or, for the dummies, a head on the A side
    for role, left in zip(roles, lefts):
        if role == "A":
            box(cell, "GatPoly", left, -RULES["Gat.c"], left + l_um, w_um + BAR_GAP)
        elif role == "B":
            box(cell, "GatPoly", left, -BAR_GAP, left + l_um, w_um + RULES["Gat.c"])
        else:
            box(cell, "GatPoly", left, -RULES["Gat.c"], left + l_um, w_um + bar_top)

    # Tie each dummy gate to the S diffusion outside it. Where the pattern ends on a drain, the dummy is an off device
    # between that drain and S, which the schematic must hold because LVS keeps it.
    head_bottom, head_top = side("A", BAR_GAP, bar_top)
    for centre, left in ((centres[0], lefts[0]), (centres[-1], lefts[-1])):
        box(cell, "GatPoly", min(centre - GATE_BAR / 2, left), head_bottom, max(centre + GATE_BAR / 2, left + l_um),
            head_top)
        contact_row(cell, centre - RULES["Cnt.a"] / 2, centre + RULES["Cnt.a"] / 2, w_um + ISLAND_CENTRE)

    # gate bars with contact islands at the inner S diffusions
    inner_sources = [centre for centre, net in zip(centres, nets) if net == "S" and span_left < centre < span_right]
    for device in DEVICES:
        bottom, top = side(device, BAR_GAP, bar_top)
        box(cell, "GatPoly", span_left, bottom, span_right, top)
        island_bottom, island_top = side(device, ISLAND_CENTRE - ISLAND / 2, ISLAND_CENTRE + ISLAND / 2)
        middle = snap((bottom + top) / 2)
        for centre in inner_sources:
            box(cell, "Metal1", centre - STRIPE / 2, island_bottom, centre + STRIPE / 2, island_top)
            contact_row(cell, centre - RULES["Cnt.a"] / 2, centre + RULES["Cnt.a"] / 2, middle)
            via1_row(cell, centre - RULES["V1.a"] / 2, centre + RULES["V1.a"] / 2, middle)
        ports[f"G{device}"] = ("Metal2", box(cell, "Metal2", span_left, middle - M2_BAR / 2, span_right,
                                              middle + M2_BAR / 2))

    # diffusion stripes, drains out to their own side and sources on Metal2 across the middle
    source_y = snap(w_um / 2)
    for j, (centre, net) in enumerate(zip(centres, nets)):
        bottom, top = STRIPE_INSET, w_um - STRIPE_INSET
        if net == "DA":
            top = side("A", 0, DRAIN_BAR_GAP + DRAIN_BAR)[1]
        elif net == "DB":
            bottom = side("B", 0, DRAIN_BAR_GAP + DRAIN_BAR)[0]
        elif j in (0, total):
            top = side("A", 0, ISLAND_CENTRE + ISLAND / 2)[1]
        box(cell, "Metal1", centre - STRIPE / 2, bottom, centre + STRIPE / 2, top)
        contact_row(cell, RULES["Cnt.c"], w_um - RULES["Cnt.c"], centre, vertical=True)
        if net == "S":
            via1_row(cell, centre - RULES["V1.a"] / 2, centre + RULES["V1.a"] / 2, source_y)
    source = box(cell, "Metal2", centres[0] - STRIPE / 2, source_y - M2_BAR / 2, centres[-1] + STRIPE / 2,
                 source_y + M2_BAR / 2)
    ports["S"] = ("Metal2", source)

    # drain bars of one span for both devices
    drains = [centre for centre, net in zip(centres, nets) if net != "S"]
    for device in DEVICES:
        bottom, top = side(device, DRAIN_BAR_GAP, DRAIN_BAR_GAP + DRAIN_BAR)
        bar = box(cell, "Metal1", drains[0] - STRIPE / 2, bottom, drains[-1] + STRIPE / 2, top)
        ports[f"D{device}"] = ("Metal1", bar)

    # implant and well
    oxide_rules = OXIDE_RULES[oxide]
    if kind == "pmos":
        implant = RULES[oxide_rules["gate_implant"]] + 0.02
        box(cell, "pSD", -0.2, -implant, length + 0.2, w_um + implant)
        well = RULES[oxide_rules["well"]]
        box(cell, "NWell", -well, -well, length + well, w_um + well)

    # thick oxide over the whole pair
    if oxide == "hv":
        margin = RULES["TGO.c"]
        box(cell, "ThickGateOx", -margin, -bar_top - margin, length + margin, w_um + bar_top + margin)

    ports = {key: ports[key] for key in ("DA", "DB", "GA", "GB", "S")}
    set_ports(cell, ports)
    if pins:
        draw_ports(cell, ports)
    return cell


def _check_pattern(pattern):
    """Refuse a pattern of other letters, of unequal counts or with two centroids"""
    if not isinstance(pattern, str) or not pattern or set(pattern) - set(DEVICES):
        raise ParameterError(f"pattern must be a string of the letters A and B, not {pattern!r}")
    count_a, count_b = pattern.count("A"), pattern.count("B")
    if count_a != count_b:
        raise ParameterError(f"pattern {pattern} has {count_a} A and {count_b} B fingers, "
                             "a matched pair needs equal counts")

    # compare index sums, which equal counts turn into centroids
    sum_a = sum(i for i, letter in enumerate(pattern) if letter == "A")
    sum_b = sum(i for i, letter in enumerate(pattern) if letter == "B")
    if sum_a != sum_b:
        raise ParameterError(f"pattern {pattern} puts the A centroid at finger {sum_a / count_a:g} and the B centroid "
                             f"at finger {sum_b / count_b:g}, a common centroid needs them equal")


def diffusion_nets(sequence):
    """Return the net (S, DA or DB) of every diffusion along the sequence, or None if no assignment exists"""
    nets = [None] * (len(sequence) + 1)

    # mark the common source between fingers of different devices
    for i in range(1, len(sequence)):
        if sequence[i - 1] != sequence[i]:
            nets[i] = "S"

    # spread along every run, each finger with S on one side and its own drain on the other
    changed = True
    while changed:
        changed = False
        for i, device in enumerate(sequence):
            left, right = nets[i], nets[i + 1]
            if (left is None) != (right is None):
                known = left or right
                nets[i if left is None else i + 1] = f"D{device}" if known == "S" else "S"
                changed = True

    for i, device in enumerate(sequence):
        if {nets[i], nets[i + 1]} != {"S", f"D{device}"}:
            return None
    return nets
