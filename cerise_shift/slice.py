"""Group slice of a channel"""

from dataclasses import dataclass

import klayout.db as db

from cerise_shift.draw import ParameterError, draw_ports, layer, ports, set_ports, snap, snap_up, via1_row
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
    for net, (y, lane_layer) in lanes.items():
        left = min(columns[net]) - WIRE / 2 - STEP
        right = max(columns[net]) + WIRE / 2 + STEP
        lane = router.checked(lane_layer, cell, db.DBox(left, y - WIRE / 2, right, y + WIRE / 2), f"the lane of {net}")
        port_map.setdefault(net, (lane_layer, lane))

    # origin at the lower left corner
    shift = db.DVector(0, -cell.dbbox().bottom)
    cell.transform(db.DTrans(shift))
    port_map = {net: (layer_name, found.moved(shift)) for net, (layer_name, found) in port_map.items()}
    set_ports(cell, port_map)
    draw_ports(cell, port_map)
    return cell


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
