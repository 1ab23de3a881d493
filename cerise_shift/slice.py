"""Group slice of a channel"""

from dataclasses import dataclass

import klayout.db as db

from cerise_shift.draw import (
    ParameterError, box, draw_ports, layer, ports, set_ports, set_straps, snap, snap_down, snap_up, via1_row,
)
from cerise_shift.mesh import Cuts, free_spans, inside
from cerise_shift.route import METALS, STEP, VIA, VIA_INSET, WIRE, Router, RoutingError
from cerise_shift.schematic import COMPLEMENT, SOURCES
from cerise_shift.strip import RING_WIDTH
from cerise_shift.tech import RULES

# The channel runs its input buses beside the left edge, so within CLEAR um of it the slice holds no Metal3 or
# Metal4 but the pin stubs.
CLEAR = 1.5

# placement, in um
TGATE_GAP = 1.0
SPINE_GAP = 1.8
ROW_GAP = 0.8
INNER_GAP = 1.8
SELECT_GAP = 1.0

# Every check keeps the wide-metal space (M1.e, Mn.e), because the rails and ring sides are 0.4 um wide.
SPACE = RULES["M2.e"]
METAL1_SPACE = RULES["M1.e"]

# wiring, in um
LANE_PITCH = 0.55
REACH = 3.0
JOG_REACH = 8.0
JOG_STARTS = 5
JOG_STRIDE = 5
PIN_VIA_X = CLEAR + WIRE / 2 + STEP

# nets on lanes above the selects and below them, each with a pin stub at the left edge
CODE_NETS = ("P1BD", "P1BDB", "TQ", "TQB", "RQ", "RQB")
ANALOG_NETS = ("AP", "AN", "BP", "BN", "VCM", "HOLD")

# TopMetal1 straps, in um. A strap that a TopMetal2 trunk lands on is as wide as a TopVia2 with its enclosure, and
# the VSS strap overlaps its rail by VSS_OVERLAP.
INPUTS = ("AP", "AN", "BP", "BN")
LANDING = RULES["TV2.a"] + 2 * RULES["TV2.c"]
TM1_SPACE = RULES["TM1.b"]
VSS_OVERLAP = 0.25

# feeds of the straps, in um: Metal4 and Metal5 bars over a port, Metal3 pads of the feeds on it, a Metal2 strap
# raised above the port by the first of STRAP_RISES that leaves it no shorter, Metal5 risers and pads under three
# TopVia1, one riser in every RISER_PITCH of a bar and one pad in every PAD_PITCH of a rail
BAR = 0.8
FEED = 0.7
STRAP_RISES = (0.45, 0.3, 0.15, 0.0)
FEED_PITCH = 1.6
RISER = 3 * RULES["TV1.a"] + 2 * RULES["TV1.b"] + 2 * RULES["TV1.c"]
TOP_PAD = RULES["TV1.a"] + 2 * RULES["TV1.c"]
RISER_PITCH = 12.0
PAD_PITCH = 4.0

# a strip laid over a rail may leave TRIM of the rail's edge free for a lane that passes close
TRIM = 0.05

# The Metal2 strap over a port clears the VDDH line beside it by the plain space (Mn.b), because neither is wide.
STRAP_SPACE = RULES["Mn.b"] + 0.01


class SliceRouter(Router):
    """Router that keeps Metal3 and Metal4 out of the band along the left edge, which only the pin stubs may enter"""

    def __init__(self, layout, clear=CLEAR):
        super().__init__(layout, SPACE)
        self.clear = clear

    def spacing(self, layer_name):
        return METAL1_SPACE if layer_name == "Metal1" else self.space

    def free(self, layer_name, shape, own=None):
        """Whether shape keeps its space to everything drawn on its layer, the shapes of the region own aside"""
        if self.kept_out(layer_name, shape):
            return False
        if own is None:
            return super().free(layer_name, shape)
        space = self.spacing(layer_name)
        grown = db.Region(shape.enlarged(space - 1e-6, space - 1e-6).to_itype(self.layout.dbu))
        return ((grown & self.metal[layer_name]) - own).is_empty()

    def kept_out(self, layer_name, shape):
        return layer_name in ("Metal3", "Metal4") and shape.left < self.clear - 1e-9

    def outside(self, port_box, reach=REACH):
        """Stub positions beside the port, on an extension of it, nearest the port first"""
        low = snap_up(port_box.left + VIA_INSET)
        high = port_box.right - VIA_INSET
        steps = int(round(reach / STEP))
        lefts = [snap(low - k * STEP) for k in range(1, steps + 1)]
        rights = [snap(max(high, low) + k * STEP) for k in range(1, steps + 1)]
        return sorted(lefts + rights, key=lambda x: (min(abs(x - low), abs(x - high)), x))

    def drop(self, cell, port, lane_y, lane_layer, taps=(), own=None):
        """Join a port to its lane with a vertical Metal3 stub and return the stub's x.

        The stub starts on the port or on an extension of it, or else beside it at the end of a Metal2 jog. taps
        are the x of Metal3 stubs of the same net that already end on the port with a via, and own holds them.
        """
        x = self._straight(cell, port, lane_y, taps, own)
        if x is None:
            x = self._jog(cell, port, lane_y, taps, own)
        if x is None:
            layer_name, port_box = port
            raise RoutingError(f"no free column from {layer_name} at {port_box} to the lane at y {lane_y:g}")
        self.via(cell, "Via2" if lane_layer == "Metal2" else "Via3", x, lane_y)
        return x

    def _straight(self, cell, port, lane_y, taps, own):
        layer_name, port_box = port
        y = port_box.center().y

        # continue a stub of the same net
        for x in taps:
            stub = self.stub_box(x, y, lane_y)
            if self.free("Metal3", stub, own):
                self.draw("Metal3", cell, stub)
                return x

        for x in self.candidates(port_box) + self.outside(port_box):
            stub = self.stub_box(x, y, lane_y)
            if not self.free("Metal3", stub):
                continue
            toward = lane_y
            if layer_name in ("Metal1", "Metal2"):
                toward = self.pad_direction(x, y, layer_name, "Metal3", lane_y)
                if toward is None:
                    continue
            extension = self.extension(x, port_box)
            if extension is not None and not self.extension_free(extension, port_box, layer_name):
                continue

            # extend the port, then stack up or down to the stub
            if extension is not None:
                self.draw(layer_name, cell, extension)
            if layer_name == "Metal4":
                self.via(cell, "Via3", x, y)
            else:
                self.stack(cell, x, y, layer_name, "Metal3", toward)
            self.draw("Metal3", cell, stub)
            return x
        return None

    def _jog(self, cell, port, lane_y, taps, own):
        layer_name, port_box = port
        if layer_name not in ("Metal1", "Metal4"):
            return None
        y = port_box.center().y
        steps = int(round(JOG_REACH / STEP))
        starts = list(taps) + self.candidates(port_box)[:JOG_STARTS] + self.outside(port_box)[::JOG_STRIDE]
        for start in starts:
            extension = self.extension(start, port_box) if start not in taps else None
            if extension is not None and not self.extension_free(extension, port_box, layer_name):
                continue

            # a Metal4 port steps down to Metal2 on a stub of its net or through a Metal3 pad of its own
            pad = None
            if layer_name == "Metal4" and start not in taps:
                pad = next((found for found in (self.pad_box(start, y, y + 1.0), self.pad_box(start, y, y - 1.0))
                            if self.free("Metal3", found)), None)
                if pad is None:
                    continue
            for direction in (-1, 1):
                for k in range(1, steps + 1):
                    x = snap(start + direction * k * STEP)
                    jog = db.DBox(min(start, x) - WIRE / 2, y - WIRE / 2, max(start, x) + WIRE / 2, y + WIRE / 2)
                    if not self.free("Metal2", jog):
                        break
                    stub = self.stub_box(x, y, lane_y)
                    if not self.free("Metal3", stub):
                        continue

                    # port to the jog, the jog, and up or down to the stub
                    if extension is not None:
                        self.draw(layer_name, cell, extension)
                    if layer_name == "Metal1":
                        self.via(cell, "Via1", start, y)
                    else:
                        if pad is not None:
                            self.via(cell, "Via3", start, y)
                            self.draw("Metal3", cell, pad)
                        self.via(cell, "Via2", start, y)
                    self.draw("Metal2", cell, jog)
                    self.via(cell, "Via2", x, y)
                    self.draw("Metal3", cell, stub)
                    return x
        return None

    def checked(self, layer_name, cell, shape, what, joins=()):
        """Draw a shape that keeps its space to everything drawn but the shapes joined to the boxes in joins"""
        if joins:
            dbu = self.layout.dbu
            merged = self.metal[layer_name].merged()
            others = merged - merged.interacting(db.Region([found.to_itype(dbu) for found in joins]))
            space = self.spacing(layer_name)
            grown = db.Region(shape.enlarged(space - 1e-6, space - 1e-6).to_itype(dbu))
            clear = (grown & others).is_empty() and not self.kept_out(layer_name, shape)
        else:
            clear = self.free(layer_name, shape)
        if not clear:
            raise RoutingError(f"{what} runs into other {layer_name}")
        return self.draw(layer_name, cell, shape)

    @staticmethod
    def via(cell, via_name, x, y):
        layout = cell.layout()
        cell.shapes(layer(layout, via_name)).insert(db.DBox(snap(x - VIA / 2), snap(y - VIA / 2), snap(x + VIA / 2),
                                                            snap(y + VIA / 2)))


class Placed:
    """A subcell instance with its ports in the slice's coordinates"""

    def __init__(self, cell, trans):
        self.cell = cell
        self.trans = trans

    def port(self, name):
        found = ports(self.cell).get(name)
        if found is None:
            raise ParameterError(f"{self.cell.name} has no port {name}")
        layer_name, port_box = found
        return layer_name, port_box.transformed(self.trans)

    def box(self):
        return self.cell.dbbox().transformed(self.trans)

    def region(self, layer_name):
        layout = self.cell.layout()
        found = db.Region(self.cell.begin_shapes_rec(layer(layout, layer_name)))
        return found.transformed(self.trans.to_itype(layout.dbu))


@dataclass
class Side:
    """The gates of one side in rows, the lower first, with their inputs, the hold switch, plate spine and straps"""
    hold: Placed
    gates: dict
    rows: list
    inputs: dict
    spine_x: float
    vddh_x: float
    vss_x: float


def _at(cell, left, y, mirror=False):
    """A placement of cell with its bounding box's left edge at left and its origin at height y"""
    bbox = cell.dbbox()
    if mirror:
        return Placed(cell, db.DTrans(db.DTrans.M90, db.DVector(snap(left + bbox.right), y)))
    return Placed(cell, db.DTrans(db.DVector(snap(left - bbox.left), y)))


def group_slice(layout, name, select_cell, tgate_cell, hold_cell):
    """One group's four select drivers between its P-side and N-side transmission gates and hold switches.

    The P side lies left of the selects and the N side, mirrored, right of them. Code and select nets run on lanes
    above the selects and analog nets on lanes below them, every input with a Metal3 pin stub at the left edge.
    """
    for found, names in ((select_cell, ("P1BD", "P1BDB", "X", "Y", "XB", "YB", "SEL", "SELB")),
                         (tgate_cell, ("A", "B", "EN", "ENB", "VSS", "VDDH")), (hold_cell, ("D", "G", "S", "B"))):
        missing = [port_name for port_name in names if port_name not in ports(found)]
        if missing:
            raise ParameterError(f"{found.name} has no port {' '.join(missing)}")
    cell = layout.create_cell(name)
    router = SliceRouter(layout)
    selects, sides, rails, right_edge = _place(layout, select_cell, tgate_cell, hold_cell)

    # instances, and their metal as obstacles
    for item in [*selects.values(), *(item for side in sides.values() for item in (side.hold, *side.gates.values()))]:
        cell.insert(db.DCellInstArray(item.cell.cell_index(), item.trans))
        for layer_name in METALS:
            router.metal[layer_name] += item.region(layer_name)

    # supplies, each with a pin stub at the left edge on its rail
    port_map = {}
    for bottom, top in rails.values():
        router.draw("Metal1", cell, db.DBox(0, bottom, right_edge, top))
    for side in sides.values():
        _supplies(router, cell, side, rails)
    for net, inward in (("VSS", 1.0), ("VDDH", -1.0)):
        port_map[net] = ("Metal3", _pin(router, cell, snap(sum(rails[net]) / 2), "Metal1", inward))

    # bottom plates
    for plate, side, edge in (("PB", sides["P"], 0.0), ("NB", sides["N"], right_edge)):
        port_map[plate] = ("Metal5", _plate(router, cell, side, edge, plate))

    # lanes above everything drawn so far and below it, with the pin stubs of their inputs
    top = max(router.metal[name].bbox().top for name in METALS[1:]) * layout.dbu
    bottom = min(router.metal[name].bbox().bottom for name in METALS[1:]) * layout.dbu
    lanes = _lanes(CODE_NETS, [f"{kind}_{source}" for source in SOURCES for kind in ("SEL", "SELB")],
                   snap_up(top + SPACE + WIRE / 2), LANE_PITCH)
    lanes.update(_lanes(ANALOG_NETS, [], snap(bottom - SPACE - WIRE / 2), -LANE_PITCH))
    columns = {net: [] for net in lanes}
    for net in CODE_NETS + ANALOG_NETS:
        port_map[net] = ("Metal3", _pin(router, cell, lanes[net][0], lanes[net][1]))
        columns[net].append(PIN_VIA_X)

    # select ports, each on a column of its own
    for source, (_, _, x_net, y_net) in SOURCES.items():
        nets = {"P1BD": "P1BD", "P1BDB": "P1BDB", "X": x_net, "Y": y_net, "XB": COMPLEMENT[x_net],
                "YB": COMPLEMENT[y_net], "SEL": f"SEL_{source}", "SELB": f"SELB_{source}"}
        for port_name, net in nets.items():
            port = selects[source].port(port_name)
            columns[net].append(router.drop(cell, port, *lanes[net], *_taps(router, selects[source], port)))

    # gate and hold switch ports, the upper row first, because the columns of the lower row pass it
    for side in sides.values():
        for source in reversed(list(SOURCES)):
            for port_name, net in (("EN", f"SEL_{source}"), ("ENB", f"SELB_{source}")):
                columns[net].append(router.drop(cell, side.gates[source].port(port_name), *lanes[net]))
        for source, net in side.inputs.items():
            columns[net].append(router.drop(cell, side.gates[source].port("A"), *lanes[net]))
        for port_name, net in (("S", "VCM"), ("G", "HOLD")):
            columns[net].append(router.drop(cell, side.hold.port(port_name), *lanes[net]))

    # lanes from their first column to their last
    lane_boxes = {}
    for net, (y, lane_layer) in lanes.items():
        left = min(columns[net]) - WIRE / 2 - STEP
        right = max(columns[net]) + WIRE / 2 + STEP
        lane = router.checked(lane_layer, cell, db.DBox(left, y - WIRE / 2, right, y + WIRE / 2), f"the lane of {net}")
        lane_boxes[net] = lane
        port_map.setdefault(net, (lane_layer, lane))

    # straps on the upper metals
    found_straps = _mesh(router, cell, selects, sides, rails, lane_boxes)

    # origin at the lower left corner
    shift = db.DVector(0, -cell.dbbox().bottom)
    cell.transform(db.DTrans(shift))
    port_map = {net: (layer_name, found.moved(shift)) for net, (layer_name, found) in port_map.items()}
    set_ports(cell, port_map)
    draw_ports(cell, port_map)
    set_straps(cell, {net: [(layer_name, found.moved(shift)) for layer_name, found in shapes]
                      for net, shapes in found_straps.items()})
    return cell


# straps

def _mesh(router, cell, selects, sides, rails, lanes):
    """TopMetal1 straps of the supplies, the inputs and VCM, and the vias that feed them from below.

    VSS and VDDH run on straps over the selects, fed from the rails, which are laminated on Metal2 to Metal5 over the
    selects' ring sides. Each input runs on a strap across the slice, fed from Metal4 and Metal5 bars over the A port
    of each of its gates. VCM runs on a Metal5 lane along the bottom, fed from the hold switches, and has a
    TopMetal1 pad at the left edge. Return the straps of each net.
    """
    cuts = Cuts(cell)
    heights = _strap_heights(rails)
    bounds = (CLEAR, max(side.hold.box().right for side in sides.values()))
    found = {}

    # supplies over the selects
    left = min(placed.box().left for placed in selects.values())
    right = max(placed.box().right for placed in selects.values())
    vias = {"VSS": snap(heights["VSS"][1] - RULES["TV1.d"] - RULES["TV1.a"] / 2),
            "VDDH": snap(sum(heights["VDDH"]) / 2)}
    for net in ("VSS", "VDDH"):
        bottom, top = heights[net]
        for placed in selects.values():

            # The VDDH laminate keeps to the lower edge of its rail, away from the code and select lanes above it.
            low, high = rails[net]
            if net == "VDDH":
                high = snap(low + VIA + 2 * RULES["V1.c"])
            _laminate(router, cell, cuts, db.DBox(placed.box().left, low, placed.box().right, high), vias[net])
        found[net] = [("TopMetal1", box(cell, "TopMetal1", left - RULES["TV1.d"], bottom, right + RULES["TV1.d"], top))]

    # inputs, each across the slice from the left edge to its last gate
    ends = {}
    for side in sides.values():
        for source, gate in side.gates.items():
            net = side.inputs[source]
            _input_bars(router, cell, cuts, gate.port("A")[1], heights[net], bounds)
            ends[net] = max(ends.get(net, 0.0), gate.box().right)
    for net in INPUTS:
        bottom, top = heights[net]
        found[net] = [("TopMetal1", box(cell, "TopMetal1", 0, bottom, ends[net], top))]

    # VCM on Metal5 along the bottom, above its Metal4 lane and clear of the HOLD lane below that, under the VSS
    # strap's pads across the selects and taller beside them, joined to the hold switches, with a TopMetal1 pad beside
    # the selects at the left edge
    dbu = cell.layout().dbu
    floor = snap(lanes["VCM"].top + SPACE)
    width = max(shape.right for shape in lanes.values())
    middle = db.DBox(0, floor, width, snap_down(vias["VSS"] - TOP_PAD / 2 - SPACE))
    beside = [db.DBox(0, floor, left - SPACE, heights["VSS"][1]), db.DBox(right + SPACE, floor, width,
                                                                         heights["VSS"][1])]
    strips = []
    for band in beside:
        strips += [router.draw("Metal5", cell, db.DBox(low, band.bottom, high, band.top))
                   for low, high in free_spans(router.metal["Metal5"], band, SPACE, dbu, RISER)]
    own = db.Region([shape.to_itype(dbu) for shape in strips])
    strips += [router.draw("Metal5", cell, db.DBox(low, middle.bottom, high, middle.top))
               for low, high in free_spans(router.metal["Metal5"] - own, middle, SPACE, dbu, RISER)]
    for side in sides.values():
        _hold_bars(router, cell, cuts, side.hold.port("S")[1], floor, strips, bounds)
    pad = box(cell, "TopMetal1", 0, floor, snap(left - RULES["TV1.d"] - TM1_SPACE), heights["VSS"][1])
    for strip in strips:
        overlap = strip & pad
        if overlap.width() > 0 and overlap.height() > 0:
            cuts.grid("TopVia1", overlap.enlarged(-RULES["TV1.d"], -RULES["TV1.d"]))
    found["VCM"] = [("TopMetal1", pad)]
    return found


def _strap_heights(rails):
    """Bottom and top of each TopMetal1 strap: VSS just below its rail, then the inputs, then VDDH over its rail"""
    vss_top = snap(rails["VSS"][0] + VSS_OVERLAP)
    heights = {"VSS": (snap(vss_top - LANDING), vss_top)}
    y = snap(vss_top + TM1_SPACE)
    for net in INPUTS:
        heights[net] = (y, snap(y + LANDING))
        y = snap(y + LANDING + TM1_SPACE)
    bottom = max(y, snap(sum(rails["VDDH"]) / 2 - LANDING / 2))
    heights["VDDH"] = (bottom, snap(bottom + LANDING))
    return heights


def _laminate(router, cell, cuts, band, via_y):
    """Lay strips of Metal2 to Metal5 over a rail wherever they fit, join them with rows of vias, and carry the
    Metal5 strip out to rows of TopVia1 at via_y every PAD_PITCH"""
    dbu = cell.layout().dbu
    below = [(band.left, band.right)]
    for metal, via in (("Metal2", "Via1"), ("Metal3", "Via2"), ("Metal4", "Via3"), ("Metal5", "Via4")):

        # A lane may pass closer to the rail than its space, so a strip may leave the rail's edge free.
        strip, spans = max(((trimmed, free_spans(router.metal[metal], trimmed, SPACE, dbu,
                                                 max(2 * RULES["Vn.c1"] + VIA, RULES["M2.d"] / trimmed.height())))
                            for trimmed in _trimmed(band)), key=lambda found: sum(high - low for low, high in found[1]))
        for low, high in spans:
            router.draw(metal, cell, db.DBox(low, strip.bottom, high, strip.top))
        for low, high in spans:
            for under_low, under_high in below:
                start, end = max(low, under_low), min(high, under_high)
                cuts.row(via, start + RULES["Vn.c1"], end - RULES["Vn.c1"], snap(band.center().y))
        below = spans

    # pads down or up to the TopVia1 rows
    for low, high in below:
        x = snap(low + RISER / 2)
        while x + RISER / 2 <= high + 1e-9:
            pad = db.DBox(x - RISER / 2, min(band.bottom, via_y - TOP_PAD / 2), x + RISER / 2,
                          max(band.top, via_y + TOP_PAD / 2))
            own = db.Region(db.DBox(low, band.bottom, high, band.top).to_itype(dbu))
            if router.free("Metal5", pad, own=own):
                router.draw("Metal5", cell, pad)
                cuts.row("TopVia1", pad.left + RULES["TV1.c"], pad.right - RULES["TV1.c"], via_y)
            x = snap(x + PAD_PITCH)


def _trimmed(band):
    """The band and the band narrowed by TRIM at either edge or both, where it still encloses a via at its middle"""
    trims = (0.0, TRIM) if band.height() - 2 * TRIM >= VIA + 2 * RULES["V1.c"] - 1e-9 else (0.0,)
    return [db.DBox(band.left, band.bottom + low, band.right, band.top - high) for low in trims for high in trims]


def _port_bars(router, cell, cuts, port, bounds):
    """Feed a Metal1 bar port from Metal4 and Metal5 bars over it, through a Metal2 strap with a row of Via1 on the
    port and feeds of Via2 and Via3 on Metal3 pads wherever these fit, all between the x of bounds. Return the Metal5
    bars."""
    dbu = cell.layout().dbu
    x = snap(port.center().x)
    left = max(min(port.left, x - RISER / 2), bounds[0])
    right = min(max(port.right, x + RISER / 2), bounds[1])

    # Metal2 strap over the port, clear of the VDDH line at the height of the ties below, and raised above the port
    # where that leaves it no shorter
    own = router.metal["Metal2"].interacting(db.Region(port.to_itype(dbu)))
    choices = []
    for rise in STRAP_RISES:
        strap = db.DBox(left, snap(port.bottom + RULES["Vn.c1"]), right, snap(port.top + rise))
        spans = free_spans(router.metal["Metal2"] - own, strap, STRAP_SPACE, dbu, VIA + 2 * RULES["V1.c1"])
        choices.append((sum(high - low for low, high in spans), strap, spans))
    longest = max(length for length, _, _ in choices)
    _, strap, spans = next(choice for choice in choices if choice[0] >= longest - 1e-9)
    for low, high in spans:
        router.draw("Metal2", cell, db.DBox(low, strap.bottom, high, strap.top))
        cuts.row("Via1", max(low, port.left) + RULES["V1.c1"], min(high, port.right) - RULES["V1.c1"],
                 snap(port.center().y))

    # the port's stripes, which rise from its bar, take a column of Via1 each under the raised strap
    stripes = router.metal["Metal1"].merged().interacting(db.Region(port.to_itype(dbu)))
    above = db.DBox(port.left, port.top, port.right, strap.top)
    for low, high in spans:
        area = db.Region(db.DBox(max(low, above.left), above.bottom, min(high, above.right), above.top).to_itype(dbu))
        for piece in (stripes & area).each():
            stripe = piece.bbox().to_dtype(dbu)
            if stripe.width() < stripe.height():
                _column(cuts, "Via1", stripe)

    # Metal4 and Metal5 bars over the strap where both fit, joined by Via4, at least as long as a riser
    y = snap(strap.center().y)
    bar = db.DBox(left, y - BAR / 2, right, y + BAR / 2)
    bars = []
    for low, high in free_spans(router.metal["Metal4"], bar, SPACE, dbu, BAR):
        for start, end in free_spans(router.metal["Metal5"], db.DBox(low, bar.bottom, high, bar.top), SPACE, dbu, BAR):
            shape = db.DBox(start, bar.bottom, end, bar.top)
            router.draw("Metal4", cell, shape)
            bars.append(router.draw("Metal5", cell, shape))
            cuts.grid("Via4", inside("Via4", shape))

    # feeds on Metal3 pads under the bars, as many as fit, two cuts wide or else one where the columns crowd, with
    # two rows of Via2 where the strap is tall enough
    offset = (VIA + RULES["Vn.b"]) / 2
    rows = (-offset, offset) if strap.height() >= 2 * offset + VIA + 2 * RULES["Vn.c"] - 1e-9 else (0.0,)
    for columns in ((-offset, offset), (0.0,)):
        width = FEED if len(columns) > 1 else WIRE
        for low, high in spans:
            for shape in bars:
                start, end = max(low, shape.left), min(high, shape.right)
                x = snap(start + width / 2)
                while x + width / 2 <= end + 1e-9:
                    pad = db.DBox(x - width / 2, y - FEED / 2, x + width / 2, y + FEED / 2)
                    if not router.free("Metal3", pad):
                        x = snap(x + STEP)
                        continue
                    router.draw("Metal3", cell, pad)
                    for dx in columns:
                        for dy in rows:
                            cuts.place("Via2", x + dx, y + dy)
                        for dy in (-offset, offset):
                            cuts.place("Via3", x + dx, y + dy)
                    x = snap(x + FEED_PITCH)

    # The port's own column to its lane takes Via3 to a bar wherever it passes under one.
    column = _column_of(router, cell, port)
    pieces = [db.DBox(low, strap.bottom, high, strap.top) for low, high in spans]
    for via, shapes in (("Via3", bars), ("Via2", pieces)):
        for shape in shapes:
            for piece in (column & db.Region(shape.to_itype(dbu))).each():
                _column(cuts, via, piece.bbox().to_dtype(dbu))
    return bars


def _column_of(router, cell, port):
    """The Metal3 column that joins a Metal1 port to its lane, found through the vias on the port's own Metal1"""
    dbu = cell.layout().dbu
    metal1 = router.metal["Metal1"].merged().interacting(db.Region(port.to_itype(dbu)))
    drawn = {name: db.Region(cell.shapes(layer(cell.layout(), name))) for name in ("Via1", "Via2")}
    metal2 = router.metal["Metal2"].interacting(drawn["Via1"] & metal1)
    return router.metal["Metal3"].interacting(drawn["Via2"].interacting(metal2))


def _column(cuts, via, found):
    """A column of cuts up the middle of a narrow upright box, with the end enclosure at its top and bottom"""
    bottom, top = found.bottom + RULES["Vn.c1"], found.top - RULES["Vn.c1"]
    pitch = VIA + RULES["Vn.b"]
    for k in range(int((top - bottom - VIA) / pitch + 1e-9) + 1 if top - bottom >= VIA - 1e-9 else 0):
        cuts.place(via, found.center().x, bottom + VIA / 2 + k * pitch)


def _input_bars(router, cell, cuts, port, strap, bounds):
    """Feed a gate's A port from its input's strap through risers on Metal5 with TopVia1 under the strap"""
    dbu = cell.layout().dbu
    via_y = snap(sum(strap) / 2)
    for bar in _port_bars(router, cell, cuts, port, bounds):
        count = max(1, round(bar.width() / RISER_PITCH))
        for k in range(count):
            x = snap(bar.left + (k + 0.5) * bar.width() / count)
            riser = db.DBox(x - RISER / 2, min(bar.bottom, via_y - TOP_PAD / 2), x + RISER / 2,
                            max(bar.top, via_y + TOP_PAD / 2))
            if router.free("Metal5", riser, own=db.Region(bar.to_itype(dbu))):
                router.draw("Metal5", cell, riser)
                cuts.row("TopVia1", riser.left + RULES["TV1.c"], riser.right - RULES["TV1.c"], via_y)


def _hold_bars(router, cell, cuts, port, floor, strips, bounds):
    """Feed a hold switch's S port from the VCM strips on Metal5 below it"""
    dbu = cell.layout().dbu
    for bar in _port_bars(router, cell, cuts, port, bounds):
        riser = db.DBox(bar.left, floor, bar.right, bar.top)
        own = db.Region([shape.to_itype(dbu) for shape in strips + [bar]])
        if router.free("Metal5", riser, own=own):
            router.draw("Metal5", cell, riser)


def _place(layout, select_cell, tgate_cell, hold_cell):
    """Selects in a row between the two sides, with the supply rails on the ring sides of the selects"""
    select_metal = select_cell.dbbox_per_layer(layer(layout, "Metal1"))
    rails = {"VSS": (select_metal.bottom, select_metal.bottom + RING_WIDTH),
             "VDDH": (select_metal.top - RING_WIDTH, select_metal.top)}

    # lower row of gates just above the VSS rail, and the upper row with room for its VSS line between them
    tie_bottom = min(ports(tgate_cell)["VSS"][1].bottom, ports(tgate_cell)["VDDH"][1].bottom,
                     ports(hold_cell)["B"][1].bottom)
    lower_y = snap_up(rails["VSS"][1] + SPACE - tie_bottom)
    row_pitch = snap_up(tgate_cell.dbbox().height() + ROW_GAP)
    if row_pitch + tie_bottom - 2 * SPACE - WIRE < tgate_cell.dbbox_per_layer(layer(layout, "Metal1")).top:
        raise RoutingError(f"no room for a VSS line between two rows of {tgate_cell.name}")
    heights = (lower_y, snap(lower_y + row_pitch))
    column_pitch = tgate_cell.dbbox().width() + TGATE_GAP

    # P side from the left edge: hold switch, plate spine, two columns of gates
    hold = _at(hold_cell, CLEAR, lower_y)
    left = hold.box().right + SPINE_GAP
    gates = {source: _at(tgate_cell, left + (k % 2) * column_pitch, heights[k // 2])
             for k, source in enumerate(SOURCES)}
    right = max(gate.box().right for gate in gates.values())
    sides = {"P": _side(hold, gates, snap(hold.box().right + SPINE_GAP / 2), right, 1)}

    # selects
    selects = {}
    for source in SOURCES:
        selects[source] = _at(select_cell, right + (INNER_GAP if not selects else SELECT_GAP), 0.0)
        right = selects[source].box().right

    # N side, mirrored
    left = right + INNER_GAP
    gates = {source: _at(tgate_cell, left + (1 - k % 2) * column_pitch, heights[k // 2], mirror=True)
             for k, source in enumerate(SOURCES)}
    right = max(gate.box().right for gate in gates.values())
    hold = _at(hold_cell, right + SPINE_GAP, lower_y, mirror=True)
    sides["N"] = _side(hold, gates, snap(right + SPINE_GAP / 2), left, -1)
    return selects, sides, rails, hold.box().right


def _side(hold, gates, spine_x, inner_edge, direction):
    """The side whose gates end at inner_edge, with its straps beyond that edge in the direction of the selects"""
    rows = [[gate for gate in gates.values() if abs(gate.trans.disp.y - height) < 1e-9]
            for height in sorted({gate.trans.disp.y for gate in gates.values()})]
    inputs = {source: SOURCES[source][0 if direction > 0 else 1] for source in SOURCES}
    return Side(hold, gates, rows, inputs, spine_x, snap(inner_edge + direction * INNER_GAP / 3),
                snap(inner_edge + direction * 2 * INNER_GAP / 3))


def _pin(router, cell, y, lane_layer, inward=1.0):
    """A pin stub at the left edge at height y, joined to a Metal4 lane or a Metal1 rail, its pad inward if it can"""
    stub = router.draw("Metal3", cell, db.DBox(0, y - WIRE / 2, PIN_VIA_X + WIRE / 2, y + WIRE / 2))
    if lane_layer == "Metal4":
        router.via(cell, "Via3", PIN_VIA_X, y)
        return stub
    toward = router.pad_direction(PIN_VIA_X, y, lane_layer, "Metal3", y + inward)
    if toward is None:
        raise RoutingError(f"no room for the pin stack at y {y:g}")
    router.stack(cell, PIN_VIA_X, y, lane_layer, "Metal3", toward)
    return stub


def _supplies(router, cell, side, rails):
    """Tie every gate and hold switch to VSS and VDDH, through lines under each row and straps beside the selects"""
    vss_lines = []
    vddh_lines = []
    for k, row in enumerate(side.rows):

        # VSS ties strapped down on Metal1 to the rail or to a line under the row
        ties = [gate.port("VSS")[1] for gate in row] + ([side.hold.port("B")[1]] if k == 0 else [])
        if k == 0:
            line_top = rails["VSS"][1]
        else:
            line_top = snap(min(tie.bottom for tie in ties) - SPACE)
            left = min(min(tie.left for tie in ties), side.vss_x - WIRE / 2)
            right = max(max(tie.right for tie in ties), side.vss_x + WIRE / 2)
            vss_lines.append(router.checked("Metal1", cell, db.DBox(left, line_top - WIRE, right, line_top),
                                            "the VSS line of a row"))
        for tie in ties:
            router.draw("Metal1", cell, db.DBox(tie.left, line_top, tie.right, tie.bottom))

        # VDDH ties joined on a Metal2 line over them
        ties = [gate.port("VDDH")[1] for gate in row]
        y = snap(ties[0].center().y)
        left = min(min(tie.left for tie in ties), side.vddh_x - WIRE / 2)
        right = max(max(tie.right for tie in ties), side.vddh_x + WIRE / 2)
        vddh_lines.append(router.checked("Metal2", cell, db.DBox(left, y - WIRE / 2, right, y + WIRE / 2),
                                         "the VDDH line of a row"))
        for tie in ties:
            via1_row(cell, tie.left + RULES["V1.c1"], tie.right - RULES["V1.c1"], y)

    # straps beside the selects, VSS on Metal1 down to its rail and VDDH on Metal2 up to its rail
    x = side.vss_x
    rail = db.DBox(x - WIRE, rails["VSS"][0], x + WIRE, rails["VSS"][1])
    top = max(line.top for line in vss_lines)
    router.checked("Metal1", cell, db.DBox(x - WIRE / 2, rails["VSS"][1], x + WIRE / 2, top), "the VSS strap",
                   joins=[rail, *vss_lines])
    x = side.vddh_x
    bottom = min(line.bottom for line in vddh_lines)
    router.checked("Metal2", cell, db.DBox(x - WIRE / 2, bottom, x + WIRE / 2, rails["VDDH"][1]), "the VDDH strap",
                   joins=vddh_lines)
    router.via(cell, "Via1", x, snap(sum(rails["VDDH"]) / 2))


def _plate(router, cell, side, edge, plate):
    """Join the B ports of a side's gates and the D port of its hold switch on a Metal3 spine, with a Metal5 pin"""
    x = side.spine_x
    ends = []

    # join the columns of each row on Metal2 and run the outer B port to the spine
    for row in side.rows:
        plates = sorted((gate.port("B")[1] for gate in row), key=lambda found: found.left)
        for left, right in zip(plates, plates[1:]):
            bridge = db.DBox(left.right, left.bottom, right.left, left.top)
            router.checked("Metal2", cell, bridge, f"the {plate} bridge", joins=[left, right])
        outer = min(plates, key=lambda found: abs(found.center().x - x))
        ends.append(_to_spine(router, cell, ("Metal2", outer), x, plate))

    # the hold switch's D joins the lower row on Metal2 where the two lie too close for a via each
    lower = ends[0][1]
    drain = _to_spine(router, cell, side.hold.port("D"), x, plate, joins=[lower])
    if abs(drain[1].center().y - lower.center().y) < WIRE + SPACE:
        router.draw("Metal2", cell, db.DBox(x - WIRE / 2, min(drain[1].bottom, lower.bottom), x + WIRE / 2,
                                            max(drain[1].top, lower.top)))
    else:
        ends.append(drain)
    for y, _ in ends:
        router.via(cell, "Via2", x, y)

    # spine and pin
    heights = [y for y, _ in ends]
    y = snap(sum(heights[:2]) / 2)
    router.checked("Metal3", cell, router.stub_box(x, min(heights), max(heights)), f"the {plate} spine")
    toward = router.pad_direction(x, y, "Metal3", "Metal5", y + 1.0)
    if toward is None:
        raise RoutingError(f"no room for the {plate} pin stack")
    router.stack(cell, x, y, "Metal3", "Metal5", toward)
    left, right = sorted((edge, x + (VIA_INSET if edge < x else -VIA_INSET)))
    return router.checked("Metal5", cell, db.DBox(left, y - WIRE / 2, right, y + WIRE / 2), f"the {plate} pin")


def _to_spine(router, cell, port, x, plate, joins=()):
    """Extend a Metal2 port to the spine at x, and return its height and the extended port"""
    layer_name, port_box = port
    extension = router.extension(x, port_box)
    if extension is None:
        return snap(port_box.center().y), port_box
    if not router.extension_free(extension, port_box, layer_name, joins):
        raise RoutingError(f"no room to run {plate} from {port_box} to its spine")
    return snap(port_box.center().y), router.draw(layer_name, cell, extension)


def _taps(router, placed, port):
    """The x of the Via3 that join Metal3 stubs of a subcell to a Metal4 port, and those stubs"""
    dbu = router.layout.dbu
    vias = placed.region("Via3") & db.Region(port[1].to_itype(dbu))
    taps = sorted(snap(via.bbox().center().x * dbu) for via in vias.each())
    return taps, router.metal["Metal3"].interacting(vias)


def _lanes(pinned, others, first_y, pitch):
    """Height and metal of each net's lane.

    Pinned nets take Metal4 at heights of their own, because each has a pin stub at that height. The others take
    Metal2 at the same heights and then both metals at the heights beyond.
    """
    lanes = {net: (snap(first_y + k * pitch), "Metal4") for k, net in enumerate(pinned)}
    slots = []
    k = 0
    while len(slots) < len(others):
        slots.append((snap(first_y + k * pitch), "Metal2"))
        if k >= len(pinned):
            slots.append((snap(first_y + k * pitch), "Metal4"))
        k += 1
    lanes.update(zip(others, slots))
    return lanes
