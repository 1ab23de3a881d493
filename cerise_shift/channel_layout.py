"""Channel layout"""

import klayout.db as db

from cerise_shift.draw import layer, set_ports, snap, snap_up, straps
from cerise_shift.mesh import Cuts, free_spans, inside
from cerise_shift.schematic import GROUPS, SOURCES
from cerise_shift.strip import RING_WIDTH
from cerise_shift.tech import RULES
from cerise_shift.wiring import METALS, SPACE, TOP_VIA_PAD, VIA, VIA_PAD, Placed, RoutingError, Wiring

# row of driver cells, in um; five exits share the gap after the clock path, three the others
CODE_GAP = 3.0
CLOCK_GAP = 4.2
EXIT_MARGIN = 0.6
EXIT_PITCH = 0.6
PIN_DROP = 2.5
PIN_LENGTH = 1.0

# supply rails above and below the row; the VDDL rail lies above the aprons of the ring tops
RAIL = 0.6
RAIL_GAP = 1.0
STRAP = 0.6
VDDL_RAIL = 1.2

# a riser on two vias side by side
RISER = snap(2 * VIA + RULES["Vn.b"] + 2 * RULES["Vn.c1"])

# routing band between the row and the column
WIRE = 0.3
TRACK_PITCH = 0.6
BAND_MARGIN = 1.0
TRACK_WIDTH = {"VSS": 0.6, "VCM": 0.5, "P1T": 0.5, "VCMT": 0.5}

# lane of vertical buses left of the column, from the column outwards
LANE_CLEAR = 1.0
LANE_SPACE = 0.3
BUS_WIDTH = {"VSS": 1.0, "VDDH": 1.0, "AP": 0.5, "AN": 0.5, "BP": 0.5, "BN": 0.5, "VCM": 0.5}
SHARED_NETS = ("VSS", "VDDH", "AP", "AN", "BP", "BN", "VCM", "HOLD", "P1BD", "P1BDB")
CODE_PORTS = ("TQ", "TQB", "RQ", "RQB")

# column of group slices, bottom to top in the order of the array's taps
SLICE_GAP = 1.0
SLICE_BITS = (5, 4, 3, 2, 1, 0)

# bottom-plate routes between each array and the column
PLATE_WIDTH = {"B16": 1.0, "B8": 0.8}
PLATE_DEFAULT = 0.5
PLATE_SPACE = 0.3
PLATE_DROP = 0.4
PLATE_MARGIN = 1.0

# top plate and switch below each array
SWITCH_GAP = 1.0
SWITCH_EXIT = 0.6
FRAME_DROP = 2.6

# VCMT runs on a TopMetal1 trunk from one switch to the other, well below the top plate's pad on each switch
VCMT_WIDTH = 8.0
VCMT_CLEAR = 4.0
VCMT_LANDING = 2.0

# supply mesh, in um: plates of Metal2 to Metal5 below the row and above each ring top, TopMetal1 straps over them,
# and TopMetal2 trunks from the straps of the row up to those of the slices, VSS and VDDH side by side
APRON = 2.2
STRAP_MARGIN = 0.5
TRUNK = 4.0
TRUNK_SPACE = 2.0
TRUNK_REACH = TRUNK + TRUNK_SPACE / 2 + 1.0
BRIDGE = 3.0

# A plate of the mesh keeps KEEP_OUT from the wires of the nets that set the order of the switches, because a few fF
# on P2, driven by a 1 um NMOS, delay HOLD by tens of ps.
TIMED_NETS = ("P1T", "P1B", "P2", "HOLD", "P1BD", "P1BDB")
KEEP_OUT = 2.0

# input and VCM trunks over the lane, and the TopMetal1 from each slice's strap out to them
INPUT_TRUNK = 2.4
INPUT_NETS = ("VCM", "AP", "AN", "BP", "BN")


def iq_channel(layout, make, name="iq_channel"):
    """One channel: the P-side array left of the column of group slices, the N-side array mirrored at the right,
    each top-plate switch below the outer corner of its array, and the row of driver cells under a routing band
    below the column. make(name) returns a signed-off cell of the layout by name."""
    cell = layout.create_cell(name)
    wiring = Wiring(cell)
    cells = {key: make(key) for key in ("mim_array", "top_switch", "clock_path", "hold_logic", "ls_code")}
    slices = {bit: make(f"slice_{units}") for bit, (_, units) in GROUPS.items()}

    # row, rails, band and column heights
    row = _place_row(cells)
    plan = _plan(cells, slices, row)

    # place every cell
    placed = {}
    for key, (cell_ref, trans) in row["cells"].items():
        placed[key] = wiring.place(cell_ref, trans)
    for bit in SLICE_BITS:
        placed[f"slice{bit}"] = wiring.place(slices[bit], plan["slices"][bit])
    for side in ("P", "N"):
        placed[f"array{side}"] = wiring.place(cells["mim_array"], plan["arrays"][side])
        placed[f"switch{side}"] = wiring.place(cells["top_switch"], plan["switches"][side])

    # wiring
    ports = {}
    band = Band(wiring, plan["band"])
    _row_wiring(wiring, placed, row, plan, band, ports)
    lane = _lane(wiring, placed, plan, band, ports)
    for side in ("P", "N"):
        _plates(wiring, placed, side)
        _switch(wiring, placed, band, side, ports)
        _array_supplies(wiring, placed, band, side)
    _vcmt(wiring, placed, band, ports)
    tracks = band.draw(ports)
    _inner_labels(wiring, placed, lane, tracks)

    # supply mesh and input trunks, whose cuts keep their space to every cut drawn so far
    cuts = Cuts(cell)
    row_straps = _row_mesh(wiring, cuts, placed, row, plan, ports)
    _supply_trunks(wiring, cuts, placed, row_straps)
    _input_trunks(wiring, cuts, placed, plan, ports)

    set_ports(cell, ports)
    for net, (layer_name, port_box) in ports.items():
        wiring.label(net, layer_name, port_box)
    return cell


# row

def _place_row(cells):
    """Row order and offsets: clock path, hold logic, then the T and R code shifters, every VSS ring side level"""
    order = [("clock", "clock_path"), ("hold", "hold_logic")]
    order += [(f"T{bit}", "ls_code") for bit in range(5, -1, -1)] + [(f"R{bit}", "ls_code") for bit in range(5, -1, -1)]
    gaps = {"clock": CLOCK_GAP}
    x = 0.0
    result = {"cells": {}, "order": [key for key, _ in order]}
    for key, cell_name in order:
        cell = cells[cell_name]
        vss_bottom = _port(cell, "VSS")[1].bottom
        trans = db.DTrans(db.DVector(snap(x - cell.dbbox().left), snap(-vss_bottom)))
        result["cells"][key] = (cell, trans)
        x = snap(x + cell.dbbox().width() + gaps.get(key, CODE_GAP))
    return result


def _port(cell, name):
    return Placed(cell, db.DTrans()).port(name)


def _plan(cells, slices, row):
    """Positions of the row, band, column, arrays and switches; every position follows from cell boxes and ports"""
    boxes = {key: cell.dbbox().transformed(trans) for key, (cell, trans) in row["cells"].items()}
    row_top = max(found.top for found in boxes.values())
    row_bottom = min(found.bottom for found in boxes.values())
    vddl_y = snap(row_top + APRON + SPACE["Metal3"] + VDDL_RAIL / 2)
    vddh_y = snap(vddl_y + VDDL_RAIL / 2 + RAIL_GAP + RAIL / 2)

    # band tracks, the array and switch nets at the top
    # The VCMT track shields HOLD from P1T, and its load on P1T keeps P1T from turning on early.
    tracks = ["VSS", "VCM", "P1T", "VCMT", "HOLD", "P1BD", "P1BDB"]
    tracks += [f"{word}{bit}" for bit in range(5, -1, -1) for word in CODE_PORTS]
    band_y = {}
    y = snap(vddh_y + RAIL / 2 + BAND_MARGIN)
    for net in reversed(tracks):
        band_y[net] = snap(y + TRACK_WIDTH.get(net, WIRE) / 2)
        y = snap(band_y[net] + TRACK_WIDTH.get(net, WIRE) / 2 + TRACK_PITCH - WIRE)

    # switches and arrays above the band
    array = cells["mim_array"]
    switch = cells["top_switch"]
    switch_bottom = snap(band_y["VSS"] + TRACK_WIDTH["VSS"] / 2 + BAND_MARGIN + 2 * SWITCH_EXIT)
    column_bottom = snap(switch_bottom + switch.dbbox().height() + SWITCH_GAP)

    # P-side array at the left, its plate routes and the lane, then the column
    array_box = array.dbbox()
    p_array = db.DTrans(db.DVector(-array_box.left, snap(column_bottom - array_box.bottom)))
    p_box = array_box.transformed(p_array)
    plate_span = _plate_span()
    lane_nets = list(SHARED_NETS) + [f"{word}{bit}" for bit in range(5, -1, -1) for word in CODE_PORTS]
    lane_width = sum(BUS_WIDTH.get(net, WIRE) + LANE_SPACE for net in lane_nets) - LANE_SPACE
    lane_left = snap(p_box.right + PLATE_MARGIN + plate_span + PLATE_MARGIN)
    column_left = snap_up(lane_left + lane_width + LANE_CLEAR)
    bus_x = {}
    x = snap(column_left - LANE_CLEAR)
    for net in lane_nets:
        width = BUS_WIDTH.get(net, WIRE)
        bus_x[net] = snap(x - width / 2)
        x = snap(x - width - LANE_SPACE)

    # slices stacked from the bottom of the column
    slice_trans = {}
    y = column_bottom
    for bit in SLICE_BITS:
        found = slices[bit].dbbox()
        slice_trans[bit] = db.DTrans(db.DVector(snap(column_left - found.left), snap(y - found.bottom)))
        y = snap(y + found.height() + SLICE_GAP)
    column_top = snap(y - SLICE_GAP)
    column_right = max(slices[bit].dbbox().transformed(slice_trans[bit]).right for bit in SLICE_BITS)

    # N-side array mirrored at the right of its plate routes
    n_left = snap(column_right + PLATE_MARGIN + plate_span + PLATE_MARGIN)
    n_array = db.DTrans(db.DTrans.M90, db.DVector(n_left + array_box.right, snap(column_bottom - array_box.bottom)))

    # each switch under its array's TOP port, its TopMetal1 pad below the middle of the port
    switches = {}
    arrays = {"P": p_array, "N": n_array}
    for side, trans in arrays.items():
        top_port = _port(array, "TOP")[1].transformed(trans)
        strap = switch.dbbox_per_layer(layer(switch.layout(), "TopMetal1"))
        mirror = db.DTrans.M90 if side == "N" else db.DTrans.R0
        centre = db.DTrans(mirror) * strap.center()
        top = switch.dbbox().transformed(db.DTrans(mirror)).top
        switches[side] = db.DTrans(mirror, db.DVector(snap(top_port.center().x - centre.x),
                                                      snap(column_bottom - SWITCH_GAP - top)))

    # Shift the row so that the clock path lies under the lane, which its exits then leave on the right. No exit
    # rises into the band under the lane, where the buses come down to their tracks.
    lane_right = bus_x[lane_nets[0]] + BUS_WIDTH["VSS"] / 2
    drop_x = _frame_x(array, p_array)
    clock_box = boxes["clock"]
    shift = max(snap(drop_x + 2.0 - clock_box.left), snap_up(lane_right + 2.0 - clock_box.right))
    row["cells"] = {key: (cell, db.DTrans(db.DVector(shift, 0)) * trans) for key, (cell, trans) in row["cells"].items()}

    return {
        "row_top": row_top, "row_bottom": row_bottom, "vddl_y": vddl_y, "vddh_y": vddh_y,
        "band": band_y, "column_bottom": column_bottom, "column_top": column_top, "column_left": column_left,
        "column_right": column_right, "bus_x": bus_x, "lane_nets": lane_nets, "slices": slice_trans,
        "arrays": arrays, "switches": switches, "row_left": clock_box.left + shift,
        "row_right": max(found.right for found in boxes.values()) + shift,
    }


def _plate_span():
    """Width of the six vertical plate routes beside an array"""
    widths = [PLATE_WIDTH.get(port, PLATE_DEFAULT) for port, _ in GROUPS.values()]
    return sum(widths) + PLATE_SPACE * (len(widths) - 1)


def _frame_x(array, trans):
    """x of the VSS drop below an array, in the middle of the dummy frame's inner side"""
    return snap(_port(array, "VSS")[1].transformed(trans).center().x)


class Band:
    """Horizontal Metal3 tracks between the row and the column, one for each net, drawn from end to end"""

    def __init__(self, wiring, heights):
        self.wiring = wiring
        self.y = heights
        self.ends = {net: [] for net in heights}

    def join_from_above(self, net, x):
        """A vertical Metal4 wire that comes down to the track lands on it through Via3"""
        self.wiring.via(net, "Metal3", "Metal4", x, self.y[net])
        self.ends[net].append(x)

    def join_from_below(self, net, x):
        """A vertical Metal5 wire that comes up to the track lands on it through Via4 and Via3"""
        self.wiring.stack(net, "Metal3", "Metal5", x, self.y[net])
        self.ends[net].append(x)

    def draw(self, ports):
        tracks = {}
        for net, y in self.y.items():
            ends = self.ends[net]
            if len(ends) < 2:
                raise RoutingError(f"the track of {net} has {len(ends)} ends")
            tracks[net] = self.wiring.line(net, "Metal3", (min(ends), y), (max(ends), y), TRACK_WIDTH.get(net, WIRE))
        return tracks


def _row_wiring(wiring, placed, row, plan, band, ports):
    """Supply rails, the exits of the row's nets to the band and to their pins, and the clock path to hold logic"""
    order = row["order"]
    boxes = {key: placed[key].box() for key in order}
    pin_y = snap(plan["row_bottom"] - PIN_DROP)

    # VSS rail on the substrate ring sides, from the P-side supply drop to the end of the row
    vss_sides = [placed[key].port("VSS")[1] for key in order]
    vss_y = snap(vss_sides[0].center().y)
    drop_x = _frame_x(placed["arrayP"].cell, placed["arrayP"].trans)
    wiring.wire("VSS", "Metal2", db.DBox(drop_x - RAIL / 2, vss_sides[0].bottom, plan["row_right"], vss_sides[0].top),
                joins=vss_sides)
    for side in vss_sides:
        wiring.cut_row("Via1", side)
    wiring.stack("VSS", "Metal2", "Metal4", drop_x, vss_y)
    ports["VSS"] = ("Metal2", db.DBox(drop_x - RAIL / 2, vss_sides[0].bottom, drop_x + PIN_LENGTH, vss_sides[0].top))

    # VDDH rail above the row, joined to the top side of each n-well ring by a Metal2 strap
    vddh_y = plan["vddh_y"]
    left, right = plan["row_left"], plan["row_right"]
    rail = wiring.line("VDDH", "Metal2", (left, vddh_y), (right, vddh_y), RAIL)
    ports["VDDH"] = ("Metal2", db.DBox(rail.left, rail.bottom, rail.left + PIN_LENGTH, rail.top))
    for key in order:
        ring_top = _ring_top(placed[key], "VDDH")
        wiring.wire("VDDH", "Metal2", ring_top, joins=[ring_top])
        wiring.cut_row("Via1", ring_top)
        x = snap(ring_top.center().x)
        wiring.line("VDDH", "Metal2", (x, snap(ring_top.bottom + STRAP / 2)), (x, vddh_y), STRAP, joins=[ring_top])

    # VDDL rail below it, joined to the tie of each thin PMOS by a Metal3 riser on two vias of each level
    vddl_y = plan["vddl_y"]
    rail = wiring.line("VDDL", "Metal3", (left, vddl_y), (right, vddl_y), VDDL_RAIL)
    ports["VDDL"] = ("Metal3", db.DBox(rail.left, rail.bottom, rail.left + PIN_LENGTH, rail.top))
    for key in order:
        if key == "hold":
            continue
        tie = placed[key].port("VDDL")[1]
        x, y = snap(tie.center().x), snap(tie.center().y)
        offset = (VIA + RULES["Vn.b"]) / 2
        for metal in ("Metal2", "Metal3"):
            wiring.wire("VDDL", metal, db.DBox(x - RISER / 2, y - VIA_PAD / 2, x + RISER / 2, y + VIA_PAD / 2),
                        joins=[tie])
        for dx in (-offset, offset):
            wiring.cut("Via1", x + dx, y)
            wiring.cut("Via2", x + dx, y)
        wiring.line("VDDL", "Metal3", (x, y), (x, vddl_y), RISER)

    # exits into the gaps, Metal4 along the track and Metal5 across the row
    def exit_x(key, side, slot):
        if side == "right":
            return snap(boxes[key].right + EXIT_MARGIN + slot * EXIT_PITCH)
        return snap(boxes[key].left - EXIT_MARGIN - slot * EXIT_PITCH)

    def to_band(key, port_name, net, side, slot):
        x, y = _side_exit(wiring, placed[key], port_name, net, exit_x(key, side, slot))
        wiring.line(net, "Metal5", (x, y), (x, band.y[net]), WIRE)
        band.join_from_below(net, x)

    def to_pin(key, port_name, net, side, slot):
        x, y = _side_exit(wiring, placed[key], port_name, net, exit_x(key, side, slot))
        wiring.line(net, "Metal5", (x, y), (x, pin_y), WIRE)
        ports[net] = ("Metal5", db.DBox(x - WIRE / 2, pin_y - WIRE / 2, x + WIRE / 2, pin_y - WIRE / 2 + PIN_LENGTH))

    # clock path: CLK from its pin, P1T to the band, P1B and P2 over to the hold logic
    to_pin("clock", "CLK", "CLK", "left", 0)
    to_band("clock", "P1T", "P1T", "right", 0)
    p1b_x, p1b_y = _side_exit(wiring, placed["clock"], "P1B", "P1B", exit_x("clock", "right", 1))
    p2_x, p2_y = _side_exit(wiring, placed["clock"], "P2", "P2", exit_x("clock", "right", 2))

    # hold logic: P1B meets its riser, P1BD and P1BDB go up to the band, HOLD to the band on the right
    hold_y = _side_exit(wiring, placed["hold"], "P1B", "P1B", p1b_x)[1]
    wiring.line("P1B", "Metal5", (p1b_x, p1b_y), (p1b_x, hold_y), WIRE)
    to_band("hold", "P1BD", "P1BD", "left", 0)
    to_band("hold", "P1BDB", "P1BDB", "left", 1)
    to_band("hold", "HOLD", "HOLD", "right", 0)

    # P2 of the hold logic sits mid-track, so it drops on Metal5 below the row and meets the clock path's P2 there
    p2_bottom = snap(plan["row_bottom"] - PIN_DROP / 2)
    hold_p2 = placed["hold"].port("P2")[1]
    x = _free_drop(wiring, "P2", hold_p2, p2_bottom)
    wiring.via("P2", "Metal4", "Metal5", x, hold_p2.center().y, joins=[hold_p2])
    wiring.line("P2", "Metal5", (x, hold_p2.center().y), (x, p2_bottom), WIRE)
    wiring.line("P2", "Metal5", (p2_x, p2_y), (p2_x, p2_bottom), WIRE)
    wiring.line("P2", "Metal5", (p2_x, p2_bottom), (x, p2_bottom), WIRE)

    # code shifters: D from its pin, Q and QB up to the band
    for word in ("T", "R"):
        for bit in range(5, -1, -1):
            key = f"{word}{bit}"
            to_pin(key, "D", key, "left", 0)
            to_band(key, "QB", f"{word}QB{bit}", "right", 0)
            to_band(key, "Q", f"{word}Q{bit}", "right", 1)


def _ring_top(placed, supply):
    """The outer side of the ring whose inner side is the supply port, as a Metal1 box"""
    port_box = placed.port(supply)[1]
    dbu = placed.cell.layout().dbu
    ring = placed.shapes("Metal1").interacting(db.Region(port_box.to_itype(dbu))).bbox().to_dtype(dbu)
    return db.DBox(port_box.left, ring.top - RING_WIDTH, port_box.right, ring.top)


def _side_exit(wiring, placed, port_name, net, x):
    """Extend a Metal4 track port along its height to x and stack Via4 on the end; return the via's centre"""
    layer_name, track = placed.port(port_name)
    if layer_name != "Metal4":
        raise RoutingError(f"{port_name} of {placed.cell.name} is on {layer_name}, not on a Metal4 track")
    y = snap(track.center().y)
    half = VIA_PAD / 2
    wiring.wire(net, "Metal4", db.DBox(min(track.left, x - half), track.bottom, max(track.right, x + half), track.top),
                joins=[track])
    wiring.via(net, "Metal4", "Metal5", x, y, joins=[track])
    return x, y


def _free_drop(wiring, net, track, bottom):
    """x on a Metal4 track from which a Metal5 wire of its net can run straight down to a height"""
    half = VIA_PAD / 2
    x = snap(track.center().x)
    steps = int((track.width() / 2 - half) / 0.05)
    for k in range(steps + 1):
        for candidate in (snap(x - k * 0.05), snap(x + k * 0.05)):
            shape = db.DBox(candidate - half, bottom - WIRE / 2, candidate + half, track.center().y + half)
            if not wiring.clash(net, "Metal5", shape):
                return candidate
    raise RoutingError(f"no free Metal5 column down from the track at {track}")


# lane and column

def _lane(wiring, placed, plan, band, ports):
    """Vertical Metal4 buses left of the column, each from its track or rail up to the last slice that it feeds,
    with a Metal3 wire from each bus to the slice's pin stub"""
    reach = {}
    joins = {net: [] for net in plan["lane_nets"]}
    for bit in SLICE_BITS:
        found = placed[f"slice{bit}"]
        for port_name in ("VSS", "VDDH", "AP", "AN", "BP", "BN", "VCM", "HOLD", "P1BD", "P1BDB") + CODE_PORTS:
            net = f"{port_name}{bit}" if port_name in CODE_PORTS else port_name
            stub = found.port(port_name)[1]
            y = snap(stub.center().y)
            x = plan["bus_x"][net]
            wiring.wire(net, "Metal3", db.DBox(x - VIA_PAD / 2, stub.bottom, stub.left + WIRE, stub.top), joins=[stub])
            joins[net].append((x, y))
            reach[net] = (min(reach.get(net, (y, y))[0], y), max(reach.get(net, (y, y))[1], y))

    # buses, from the band, the VDDH rail or the lowest stub to the highest stub, or to the top edge for a pin
    buses = {}
    for net in plan["lane_nets"]:
        x = plan["bus_x"][net]
        width = BUS_WIDTH.get(net, WIRE)
        if net == "VDDH":
            bottom = plan["vddh_y"]
        else:
            bottom = band.y.get(net, reach[net][0])
        top = reach[net][1]
        bus = buses[net] = wiring.line(net, "Metal4", (x, bottom), (x, top), width)
        for stub_x, stub_y in joins[net]:
            wiring.via(net, "Metal3", "Metal4", stub_x, stub_y)
        if net == "VDDH":
            wiring.stack(net, "Metal2", "Metal4", x, bottom)
        elif net in band.y:
            band.join_from_above(net, x)
    return buses


# bottom plates

def _plates(wiring, placed, side):
    """Route each group's tap bus to its slice's plate pin on Metal5, without crossing another group's route.

    The buses step down on Metal4 to heights that rise from the innermost bus (B16) outwards, each below the bottom
    of every bus outside it, and run out on Metal5 at those heights. Routes that rise to their slice take vertical
    lanes nearer the array the higher their slice; routes that fall take them nearer the array the lower theirs.
    """
    array = placed[f"array{side}"]
    toward = 1 if side == "P" else -1
    buses = {port: array.port(port)[1] for port, _ in GROUPS.values()}
    order = [port for port, _ in GROUPS.values()]

    # tap heights, from the outermost bus inwards
    heights = {}
    above = None
    for port in reversed(order):
        width = PLATE_WIDTH.get(port, PLATE_DEFAULT)
        y = snap(buses[port].bottom - PLATE_DROP - VIA_PAD / 2)
        if above is not None:
            upper_port, upper_y = above
            y = min(y, snap(upper_y - (PLATE_WIDTH.get(upper_port, PLATE_DEFAULT) + width) / 2 - PLATE_SPACE))
        heights[port] = y
        above = (port, y)

    # plate pins and their heights
    pins = {}
    for bit, (port, _) in GROUPS.items():
        pin = placed[f"slice{bit}"].port("PB" if side == "P" else "NB")[1]
        pins[port] = pin

    # lanes from the array side: rising routes by falling pin height, then falling routes by rising pin height
    rising = sorted((port for port in order if pins[port].center().y >= heights[port]),
                    key=lambda port: -pins[port].center().y)
    falling = sorted((port for port in order if pins[port].center().y < heights[port]),
                     key=lambda port: pins[port].center().y)
    edge = array.box().right if side == "P" else array.box().left
    x = snap(edge + toward * PLATE_MARGIN)
    lanes = {}
    for port in rising + falling:
        width = PLATE_WIDTH.get(port, PLATE_DEFAULT)
        lanes[port] = snap(x + toward * width / 2)
        x = snap(x + toward * (width + PLATE_SPACE))

    # draw each route: Metal4 down the bus, Metal5 out, along the lane and across to the pin
    for port in order:
        net = f"{side}B{_bit(port)}"
        bus, y, width = buses[port], heights[port], PLATE_WIDTH.get(port, PLATE_DEFAULT)
        bus_x = snap(bus.center().x)
        wiring.wire(net, "Metal4", db.DBox(bus.left, y - VIA_PAD / 2, bus.right, bus.bottom + 0.1), joins=[bus])
        wiring.via(net, "Metal4", "Metal5", bus_x, y, joins=[bus], pads=("Metal5",))
        lane = lanes[port]
        start = bus_x - toward * VIA_PAD / 2
        wiring.wire(net, "Metal5", db.DBox(min(start, lane), y - width / 2, max(start, lane), y + width / 2))
        pin = pins[port]
        pin_y = snap(pin.center().y)
        wiring.line(net, "Metal5", (lane, y), (lane, pin_y), width)

        # across to the slice's edge, where the pin starts
        edge = pin.left + WIRE if side == "P" else pin.right - WIRE
        wiring.wire(net, "Metal5", db.DBox(min(lane, edge), pin_y - width / 2, max(lane, edge), pin_y + width / 2),
                    joins=[pin])


def _bit(port):
    return next(bit for bit, (name, _) in GROUPS.items() if name == port)


# switches and array supplies

def _switch(wiring, placed, band, side, ports):
    """Carry the top plate on TopMetal1 from the array's TOP port down to the switch's pad, and the switch's gate and
    tie down to their tracks on Metal4"""
    top_net = "ON" if side == "P" else "OP"
    switch = placed[f"switch{side}"]
    outward = -1 if side == "P" else 1
    dbu = wiring.dbu

    # top plate: the array's bar continues down onto the switch's own TopMetal1 pad
    bar = placed[f"array{side}"].port("TOP")[1]
    pad = switch.shapes("TopMetal1").bbox().to_dtype(dbu)
    plate = wiring.wire(top_net, "TopMetal1", db.DBox(bar.left, pad.top - TOP_VIA_PAD["TopMetal1"], bar.right,
                                                      bar.bottom + 0.1), joins=[bar, pad])
    ports[top_net] = ("TopMetal1", db.DBox(plate.left, plate.bottom, plate.right, plate.bottom + TOP_VIA_PAD["TopMetal1"]))

    # gate on the side towards the column, tie on the outer side, each on a Metal1 extension
    box = switch.box()
    for port_name, net in (("P1T", "P1T"), ("VSS", "VSS")):
        port_box = switch.port(port_name)[1]
        direction = -outward if port_name == "P1T" else outward
        edge = box.right if direction > 0 else box.left
        x = snap(edge + direction * SWITCH_EXIT)
        y = snap(port_box.center().y)
        extension = db.DBox(min(port_box.left, x - VIA_PAD / 2), port_box.bottom, max(port_box.right, x + VIA_PAD / 2),
                            port_box.top)
        wiring.wire(net, "Metal1", extension, joins=[port_box])
        wiring.stack(net, "Metal1", "Metal4", x, y, joins=[port_box])
        wiring.line(net, "Metal4", (x, y), (x, band.y[net]), WIRE)
        band.join_from_above(net, x)


def _vcmt(wiring, placed, band, ports):
    """Join the source plates of both switches on a TopMetal1 trunk below them and on the band track.

    Each plate continues down on Metal4 to a landing on the trunk, with via arrays up to it, and on to the track. The
    trunk keeps VCMT_CLEAR from the top plate's pad on each switch, because every fF there adds to C_p.
    """
    dbu = wiring.dbu
    switches = [placed[f"switch{side}"] for side in ("P", "N")]
    pads = [switch.shapes("TopMetal1").bbox().to_dtype(dbu) for switch in switches]
    top = snap(min(pad.bottom for pad in pads) - VCMT_CLEAR)
    plates = [switch.port("VCMT")[1] for switch in switches]
    enclosure = TOP_VIA_PAD["TopMetal1"] / 2 - RULES["TV1.a"] / 2
    left = min(plate.left for plate in plates) - enclosure
    right = max(plate.right for plate in plates) + enclosure
    trunk = wiring.wire("VCMT", "TopMetal1", db.DBox(left, top - VCMT_WIDTH, right, top))
    ports["VCMT"] = ("TopMetal1", db.DBox(trunk.left, trunk.bottom, trunk.left + PIN_LENGTH, trunk.top))

    # each plate's Metal4 down to a landing on the trunk, with Via4 and TopVia1 arrays
    for switch, plate in zip(switches, plates):
        stack = switch.shapes("Metal4").interacting(db.Region(plate.to_itype(dbu))).bbox().to_dtype(dbu)
        landing = db.DBox(stack.left, top - enclosure - VCMT_LANDING, stack.right, top - enclosure)
        wiring.wire("VCMT", "Metal4", db.DBox(stack.left, landing.bottom, stack.right, stack.top), joins=[stack])
        wiring.wire("VCMT", "Metal5", landing)
        wiring.cut_array("Via4", landing.enlarged(-RULES["V4.c1"], -RULES["V4.c1"]))
        wiring.cut_array("TopVia1", landing.enlarged(-RULES["TV1.c"], -RULES["TV1.c"]))

        # Carry on down to the band track.
        x = snap(stack.center().x)
        wiring.line("VCMT", "Metal4", (x, landing.bottom), (x, band.y["VCMT"]), WIRE, joins=[stack])
        band.join_from_above("VCMT", x)


def _array_supplies(wiring, placed, band, side):
    """Drop the dummy top plates (VSS) and the dummy bottom plates (BD, to VCM) from the inner bottom corner of the
    array to their tracks; the P-side VSS drop goes on down to the row's VSS rail"""
    array = placed[f"array{side}"]
    bottom = array.box().bottom

    # VSS: the inner frame runs on down on TopMetal1 to a TopVia1 below the array
    frame = array.port("VSS")[1]
    x = _frame_x(array.cell, array.trans)
    via_y = snap(bottom - FRAME_DROP)
    half = TOP_VIA_PAD["TopMetal1"] / 2
    wiring.wire("VSS", "TopMetal1", db.DBox(frame.left, via_y - half, frame.right, frame.bottom + 0.1), joins=[frame])
    wiring.stack("VSS", "Metal4", "TopMetal1", x, via_y)
    if side == "P":
        end = placed["clock"].port("VSS")[1].center().y
    else:
        end = band.y["VSS"]
    wiring.line("VSS", "Metal4", (x, via_y), (x, end), WIRE * 2)
    band.join_from_above("VSS", x)

    # BD: the corner dummy's tab pad, straight down on Metal4
    corner = array.port("BD")[1]
    dbu = array.cell.layout().dbu
    pads = array.shapes("Metal4").interacting(db.Region(db.DBox(corner.left, bottom, corner.right, corner.bottom)
                                                        .to_itype(dbu)))
    if pads.is_empty():
        raise RoutingError(f"no tab pad under the BD corner of the {side}-side array")
    pad = pads.bbox().to_dtype(dbu)
    x = snap(pad.center().x)
    wiring.wire("VCM", "Metal4", db.DBox(x - WIRE / 2, band.y["VCM"], x + WIRE / 2, pad.top), joins=[pad])
    band.join_from_above("VCM", x)


# supply mesh

def _spans(wiring, net, layer_name, band, minimum):
    """The x spans of a band where a plate of a net keeps its space on a layer, and KEEP_OUT from the wires of the
    timed nets on every layer"""
    others = wiring.others(net, layer_name)
    grow = round((KEEP_OUT - SPACE[layer_name]) / wiring.dbu)
    for metal in METALS:
        for timed in TIMED_NETS:
            if timed in wiring.drawn[metal]:
                others += wiring.drawn[metal][timed].sized(grow)
    return free_spans(others, band, SPACE[layer_name], wiring.dbu, minimum)


def _mesh_plates(wiring, cuts, net, band, joins=()):
    """Fill a band with plates of Metal2 to Metal5 wherever each keeps its space, joined by arrays of vias, and
    return the Metal5 plates. The Metal2 plate is one box, which must fit; Metal3 and Metal4 keep SPACE from the
    band's top, where the cells' own stubs may end."""
    plates = {"Metal2": [wiring.wire(net, "Metal2", band, joins)]}
    upper = db.DBox(band.left, band.bottom, band.right, band.top - SPACE["Metal3"])
    for metal in ("Metal3", "Metal4", "Metal5"):
        area = band if metal == "Metal5" else upper
        plates[metal] = [wiring.wire(net, metal, db.DBox(low, area.bottom, high, area.top))
                         for low, high in _spans(wiring, net, metal, area, APRON)]
    for via, lower, upper_metal in (("Via2", "Metal2", "Metal3"), ("Via3", "Metal3", "Metal4"),
                                    ("Via4", "Metal4", "Metal5")):
        for below in plates[lower]:
            for above in plates[upper_metal]:
                overlap = below & above
                if not overlap.empty() and overlap.width() > 0 and overlap.height() > 0:
                    cuts.grid(via, inside(via, overlap))
    for plate in plates["Metal5"]:
        cuts.grid("TopVia1", db.DBox(plate.left + RULES["TV1.c"], plate.bottom + RULES["TV1.c"],
                                     plate.right - RULES["TV1.c"], plate.top - RULES["TV1.c"]))
    return plates["Metal5"]


def _row_mesh(wiring, cuts, placed, row, plan, ports):
    """Plates under the VSS rail and over each ring top, fed from TopMetal1 straps: VSS along the bottom of the row,
    VDDH over the ring tops, and VDDL over its rail. Return the straps of VSS and VDDH for the trunks."""
    order = row["order"]
    vss_side = placed[order[0]].port("VSS")[1]
    drop_x = _frame_x(placed["arrayP"].cell, placed["arrayP"].trans)
    left, right = drop_x - RAIL / 2, plan["row_right"]

    # VSS: plates under the rail
    rail = db.DBox(left, vss_side.bottom, right, vss_side.top)
    apron = db.DBox(left, snap(rail.bottom - APRON), right, rail.bottom)
    _mesh_plates(wiring, cuts, "VSS", apron, joins=[rail])

    # Close the gap to the Metal4 drop from the P-side array, which ends just above the plates.
    wiring.wire("VSS", "Metal4", db.DBox(drop_x - WIRE, apron.top - SPACE["Metal4"], drop_x + WIRE, rail.center().y))

    # VDDH: plates over each ring top
    tops = {}
    for key in order:
        ring_top = _ring_top(placed[key], "VDDH")
        tops[key] = db.DBox(ring_top.left, ring_top.top, ring_top.right, snap(ring_top.top + APRON))
        _mesh_plates(wiring, cuts, "VDDH", tops[key], joins=[ring_top])

    # TopMetal1 straps over the plates: VSS, which carries the pin, and VDDH over the code shifters and the hold
    # logic and over the clock path. A TopMetal2 bridge joins the two VDDH straps over the gap between the clock path
    # and the hold logic, where P1B and P2 leave on Metal5.
    vss = wiring.wire("VSS", "TopMetal1", (apron + rail).enlarged(STRAP_MARGIN, STRAP_MARGIN))
    ports["VSS"] = ("TopMetal1", db.DBox(vss.left, vss.bottom, vss.left + PIN_LENGTH, vss.top))
    others = [top for key, top in tops.items() if key != "clock"]
    clock = tops["clock"].enlarged(STRAP_MARGIN, STRAP_MARGIN)
    strip = db.DBox(min(top.left for top in others), min(top.bottom for top in others), max(top.right for top in others),
                    max(top.top for top in others)).enlarged(STRAP_MARGIN, STRAP_MARGIN)
    straps = {"VSS": [vss], "VDDH": [wiring.wire("VDDH", "TopMetal1", clock), wiring.wire("VDDH", "TopMetal1", strip)]}
    ports["VDDH"] = ("TopMetal1", db.DBox(clock.left, clock.bottom, clock.left + PIN_LENGTH, clock.top))
    bridge = wiring.wire("VDDH", "TopMetal2", db.DBox(clock.right - BRIDGE, strip.bottom, strip.left + BRIDGE,
                                                      clock.top))
    for strap in straps["VDDH"]:
        _land(cuts, bridge, strap)

    # VDDL: the rail laminated up to Metal5 and a strap over it beside the clock path
    vddl = db.DBox(strip.left + STRAP_MARGIN, snap(plan["vddl_y"] - VDDL_RAIL / 2), right,
                   snap(plan["vddl_y"] + VDDL_RAIL / 2))
    below = [vddl]
    for metal, via in (("Metal4", "Via3"), ("Metal5", "Via4")):
        spans = [wiring.wire("VDDL", metal, db.DBox(low, vddl.bottom, high, vddl.top))
                 for low, high in _spans(wiring, "VDDL", metal, vddl, TOP_VIA_PAD["Metal5"])]
        for span in spans:
            for under in below:
                overlap = span & under
                if overlap.width() > 0:
                    cuts.row(via, overlap.left + RULES["Vn.c1"], overlap.right - RULES["Vn.c1"], vddl.center().y)
        below = spans
    for span in below:
        cuts.row("TopVia1", span.left + RULES["TV1.c"], span.right - RULES["TV1.c"], vddl.center().y)
    strap = wiring.wire("VDDL", "TopMetal1", vddl.enlarged(STRAP_MARGIN, (TOP_VIA_PAD["TopMetal1"] - VDDL_RAIL) / 2))
    ports["VDDL"] = ("TopMetal1", db.DBox(strap.left, strap.bottom, strap.left + PIN_LENGTH, strap.top))
    return straps


def _supply_trunks(wiring, cuts, placed, row_straps):
    """TopMetal2 trunks of VSS and VDDH side by side, from the row's straps up across the slices' straps, with
    TopVia2 wherever a trunk crosses a strap of its net. The first pair crosses the selects of every slice, each
    further pair those of the slices that reach further right."""
    slices = [placed[f"slice{bit}"] for bit in SLICE_BITS]
    ranges = []
    for found in slices:
        strap = straps(found.cell)["VSS"][0][1].transformed(found.trans)
        ranges.append((strap.left + TRUNK_REACH, strap.right - TRUNK_REACH))
    centres = []
    edge = max(low for low, _ in ranges)
    for right in sorted({high for _, high in ranges}):
        if right - edge >= 2 * TRUNK + TRUNK_SPACE:
            centres.append(snap((edge + right) / 2))
            edge = snap(centres[-1] + 2 * TRUNK + 2 * TRUNK_SPACE)
    for centre in centres:
        for net, x in (("VSS", centre - (TRUNK + TRUNK_SPACE) / 2), ("VDDH", centre + (TRUNK + TRUNK_SPACE) / 2)):
            crossed = [found for found, (low, high) in zip(slices, ranges) if low <= centre <= high]
            landings = [strap for strap in row_straps[net] if strap.left < x < strap.right]
            landings += [shape.transformed(found.trans) for found in crossed for _, shape in straps(found.cell)[net]]
            trunk = wiring.wire(net, "TopMetal2", db.DBox(x - TRUNK / 2, min(shape.bottom for shape in landings),
                                                          x + TRUNK / 2, max(shape.top for shape in landings)))
            for landing in landings:
                _land(cuts, trunk, landing)


def _land(cuts, trunk, strap):
    """TopVia2 where a TopMetal2 trunk crosses a TopMetal1 strap"""
    overlap = trunk & strap
    cuts.grid("TopVia2", overlap.enlarged(-RULES["TV2.c"], -RULES["TV2.c"]))


def _input_trunks(wiring, cuts, placed, plan, ports):
    """TopMetal2 trunks of the inputs and VCM over the lane, each joined to its net's strap in every slice by
    TopMetal1 out from the slice's left edge; the pin of each is on that TopMetal1 of the top slice"""
    right = snap(plan["column_left"] - LANE_CLEAR)
    for k, net in enumerate(reversed(INPUT_NETS)):
        x = snap(right - INPUT_TRUNK / 2 - k * (INPUT_TRUNK + TRUNK_SPACE))
        landings = []
        for bit in SLICE_BITS:
            found = placed[f"slice{bit}"]
            for _, shape in straps(found.cell)[net]:
                strap = shape.transformed(found.trans)
                landings.append(wiring.wire(net, "TopMetal1", db.DBox(x - INPUT_TRUNK / 2 - STRAP_MARGIN, strap.bottom,
                                                                      strap.left + STRAP_MARGIN, strap.top),
                                            joins=[strap]))
        trunk = wiring.wire(net, "TopMetal2", db.DBox(x - INPUT_TRUNK / 2, min(shape.bottom for shape in landings),
                                                      x + INPUT_TRUNK / 2, max(shape.top for shape in landings)))
        for landing in landings:
            _land(cuts, trunk, landing)
        top = max(landings, key=lambda shape: shape.top)
        ports[net] = ("TopMetal1", db.DBox(top.left, top.bottom, top.left + PIN_LENGTH, top.top))


# labels of inner nets

def _inner_labels(wiring, placed, lane, tracks):
    """Label the selects of every slice and the nets that the testbenches probe, on metal in the top cell"""
    for bit in SLICE_BITS:
        found = placed[f"slice{bit}"]
        for source in SOURCES:
            for kind in ("SEL", "SELB"):
                layer_name, port_box = found.port(f"{kind}_{source}")
                label_box = db.DBox(port_box.left, port_box.bottom, min(port_box.right, port_box.left + PIN_LENGTH),
                                    port_box.top)
                wiring.cell.shapes(layer(wiring.layout, layer_name)).insert(label_box)
                wiring.label(f"{kind}{bit}_{source}", layer_name, label_box)
    hold = lane["HOLD"]
    wiring.label("HOLD", "Metal4", db.DBox(hold.left, hold.top - PIN_LENGTH, hold.right, hold.top))
    p1t = tracks["P1T"]
    middle = snap(p1t.center().x)
    wiring.label("P1T", "Metal3", db.DBox(middle - PIN_LENGTH / 2, p1t.bottom, middle + PIN_LENGTH / 2, p1t.top))
