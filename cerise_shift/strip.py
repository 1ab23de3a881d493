"""Ringed device strip with a routing channel"""

import klayout.db as db

from cerise_shift.draw import box, core_box, draw_ports, layer, ports, set_ports, snap, snap_up
from cerise_shift.primitives.guard_ring import RING_CLEARANCE, nwell_ring, substrate_ring
from cerise_shift.route import METALS, SPACE, STEP, VIA, VIA_INSET, WIRE, Router, RoutingError
from cerise_shift.tech import RULES

# placement, in um
DEVICE_GAP = 1.0
RING_WIDTH = 0.4
CHANNEL_MARGIN = 0.8
TRACK_PITCH = 0.9

# a thin device keeps TGO.b from the ring's thick oxide (TGO.c past the ring), and a thin PMOS well keeps NW.b1
# from the ring's well (NW.e1 past the ring) with its own NW.c
THIN_GAP = {
    "nmos": snap_up(RULES["TGO.c"] + RULES["TGO.b"] + 0.1),
    "pmos": snap_up(RULES["NW.e1"] + RULES["NW.b1"] + RULES["NW.c"] + 0.1),
}

# tracks and stubs
MIN_TRACK = 0.60
STUB_LAYER = {"nmos": "Metal3", "pmos": "Metal5"}


def reach(gap_um):
    """How far a port may be extended past its device into a gap, keeping SPACE to a neighbour's extension"""
    return snap((gap_um - SPACE) / 2 - 0.05)


class Strip(Router):
    """hv devices in two ringed rows, NMOS below and PMOS mirrored above, with a Metal4 track for each net between them.

    An NMOS terminal reaches its track on a Metal3 stub and a PMOS terminal on a Metal5 stub. A rail terminal is
    strapped to its row's ring instead. A thin device with its own tie sits outside the ring of its row.
    """

    def __init__(self, layout):
        super().__init__(layout)
        self.entries = []

    def add(self, row, device, nets, rail=None, gap_um=DEVICE_GAP):
        """Place device next in the row ("nmos" or "pmos"); nets maps its ports to nets, and the rail port joins the ring"""
        self.entries.append({"row": row, "cell": device, "nets": dict(nets), "rail": rail, "gap": gap_um, "thin": False})

    def add_thin(self, row, device, nets, rail="S"):
        """Place a tied thin-oxide device left of the ring of the row; its rail port joins its tie"""
        self.entries.append({"row": row, "cell": device, "nets": dict(nets), "rail": rail, "gap": 0, "thin": True})

    def build(self, name, supplies, port_nets, pins=True, first=(), last=(), share=False):
        """Draw the strip as a new cell.

        supplies names the nets of the substrate ring ("nmos"), the n-well ring ("pmos") and a thin PMOS tie ("thin").
        port_nets lists the nets that become ports, besides the supplies. The tracks of the nets in first lie next
        to the NMOS row, those in last next to the PMOS row, and the rest between in order of first use. With share,
        nets whose devices lie apart share a track, within each of these three groups.
        """
        self._place(first, last, share)
        cell = self.layout.create_cell(name)
        for entry in self.entries:
            cell.insert(db.DCellInstArray(entry["cell"].cell_index(), entry["trans"]))
        port_map = {}

        # rings
        for row, make_ring in (("nmos", substrate_ring), ("pmos", nwell_ring)):
            ring = make_ring(self.layout, self.inner[row], width_um=RING_WIDTH, pins=False)
            cell.insert(db.DCellInstArray(ring.cell_index(), db.DTrans()))
            port_map[supplies[row]] = ports(ring)["B"]

        # obstacles on every metal, and straps to rings and ties
        self.metal = {name: db.Region() for name in METALS}
        for entry in self.entries:
            for name in ("Metal1", "Metal2"):
                self.metal[name] += self._flat(entry, name)
        for entry in self.entries:
            if entry["thin"]:
                self._thin_straps(cell, entry, port_map, supplies)
            elif entry["rail"] is not None:
                self._rail_strap(cell, entry)

        # terminals to tracks, then more rail straps where there is room
        stubs = {net: [] for net in self.tracks}
        for entry in self.entries:
            for port_name, net in entry["nets"].items():
                stubs[net].append(self._connect(cell, entry, port_name, self.tracks[net]))
        for entry in self.entries:
            if not entry["thin"] and entry["rail"] is not None:
                self._rail_strap(cell, entry, first=False)
        for net, y in self.tracks.items():
            left = min(stubs[net]) - WIRE / 2 - STEP
            right = max(max(stubs[net]) + WIRE / 2 + STEP, left + MIN_TRACK)
            track = db.DBox(left, y - WIRE / 2, right, y + WIRE / 2)
            if not self.free("Metal4", track):
                raise RoutingError(f"the track of {net} runs into another track")
            port_map[net] = ("Metal4", self.draw("Metal4", cell, track))

        labelled = [net for net in port_map if net in port_nets or net in supplies.values()]
        set_ports(cell, {net: port_map[net] for net in labelled})
        if pins:
            draw_ports(cell, {net: port_map[net] for net in labelled})
        return cell

    # placement

    def _place(self, first, last, share):
        hv = {row: [entry for entry in self.entries if entry["row"] == row and not entry["thin"]] for row in ("nmos", "pmos")}

        # rows left to right, the ring clearance counting as the gap at either end
        for row, entries in hv.items():
            right = None
            for k, entry in enumerate(entries):
                entry["core"] = core_box(entry["cell"])
                left = -entry["core"].left if right is None else right + entry["gap"] - entry["core"].left
                entry["dx"] = snap(left)
                right = entry["dx"] + entry["core"].right
                entry["reach"] = (reach(entry["gap"] if k else RING_CLEARANCE),
                                  reach(entries[k + 1]["gap"] if k + 1 < len(entries) else RING_CLEARANCE))

        # thin devices outside the left ring sides
        for entry in self.entries:
            if entry["thin"]:
                row = hv[entry["row"]]
                ring_left = snap(min(other["dx"] + other["core"].left for other in row) - RING_CLEARANCE) - RING_WIDTH
                entry["core"] = core_box(entry["cell"])
                entry["reach"] = (reach(DEVICE_GAP), reach(DEVICE_GAP))
                entry["dx"] = snap(ring_left - THIN_GAP[entry["row"]] - entry["core"].right)

        # channel tracks, one a net in order of first use, or packed from the left if shared
        middle = []
        for entry in self.entries:
            middle += [net for net in entry["nets"].values() if net not in middle and net not in (*first, *last)]
        groups = [list(first), middle, list(last)]
        if share:
            lanes = [lane for group in groups for lane in self._lanes(group)]
        else:
            lanes = [[net] for group in groups for net in group]
        nmos_top = max(entry["core"].top for entry in hv["nmos"])
        ring_span = RING_CLEARANCE + RING_WIDTH
        first_track = snap(nmos_top + ring_span + CHANNEL_MARGIN)
        self.tracks = {net: snap(first_track + k * TRACK_PITCH) for k, lane in enumerate(lanes) for net in lane}

        # mirror the PMOS row so that its lowest shape clears the last track
        pmos_bottom = first_track + (len(lanes) - 1) * TRACK_PITCH + CHANNEL_MARGIN + ring_span
        lift = snap_up(pmos_bottom + max(entry["core"].top for entry in hv["pmos"]))
        for entry in self.entries:
            entry["dy"] = lift if entry["row"] == "pmos" else 0.0
            entry["trans"] = self._trans(entry)

        # ring boxes
        self.inner = {}
        for row, entries in hv.items():
            found = db.DBox()
            for entry in entries:
                found += entry["core"].transformed(entry["trans"])
            inner = found.enlarged(RING_CLEARANCE, RING_CLEARANCE)
            self.inner[row] = db.DBox(snap(inner.left), snap(inner.bottom), snap(inner.right), snap(inner.top))
        self.outer = {row: inner.enlarged(RING_WIDTH, RING_WIDTH) for row, inner in self.inner.items()}

    def _lanes(self, nets):
        """Pack nets onto tracks from the left, each on the lowest track where its span keeps SPACE from the others"""
        spans = self._spans()
        lanes = []
        for net in sorted(nets, key=lambda net: spans[net][0]):
            low, high = spans[net]
            for lane in lanes:
                if all(low >= spans[other][1] + SPACE or high <= spans[other][0] - SPACE for other in lane):
                    lane.append(net)
                    break
            else:
                lanes.append([net])
        return lanes

    def _spans(self):
        """The widest x range that the track of each net can take, from its devices and their reaches"""
        spans = {}
        for entry in self.entries:
            left_reach, right_reach = entry["reach"]
            low = entry["dx"] + entry["core"].left - left_reach + VIA_INSET - WIRE / 2 - STEP
            high = max(entry["dx"] + entry["core"].right + right_reach - VIA_INSET + WIRE / 2 + STEP, low + MIN_TRACK)
            for net in entry["nets"].values():
                found = spans.get(net, (low, high))
                spans[net] = (min(found[0], low), max(found[1], high))
        return spans

    def _trans(self, entry):
        if entry["row"] == "pmos":
            return db.DTrans(db.DTrans.M0, db.DVector(entry["dx"], entry["dy"]))
        return db.DTrans(db.DVector(entry["dx"], entry["dy"]))

    def _port(self, entry, port_name):
        layer_name, port_box = ports(entry["cell"])[port_name]
        return layer_name, port_box.transformed(entry["trans"])

    def _flat(self, entry, layer_name):
        region = db.Region(entry["cell"].begin_shapes_rec(layer(self.layout, layer_name)))
        return region.transformed(entry["trans"].to_itype(self.layout.dbu))

    # straps

    def _ring_side(self, row):
        """The ring side away from the channel, as a Metal1 box"""
        outer, inner = self.outer[row], self.inner[row]
        if row == "pmos":
            return db.DBox(outer.left, inner.top, outer.right, outer.top)
        return db.DBox(outer.left, outer.bottom, outer.right, inner.bottom)

    def _rail_strap(self, cell, entry, first=True):
        layer_name, port_box = self._port(entry, entry["rail"])
        side = self._ring_side(entry["row"])

        # strap a Metal1 rail straight to the ring, a Metal2 rail through Metal3 stubs
        if layer_name == "Metal1" and not first:
            return
        if layer_name == "Metal1":
            if entry["row"] == "pmos":
                strap = db.DBox(port_box.left, port_box.top, port_box.right, side.bottom)
            else:
                strap = db.DBox(port_box.left, side.top, port_box.right, port_box.bottom)
            self.draw("Metal1", cell, strap)
            return

        # The first pass takes one stub, nearest the middle of the port. Once the terminals have their stubs, the
        # second pass adds one at every position still free, because each stub passes three single vias.
        y = port_box.center().y
        stubs = 0
        for x in self.candidates(port_box) if first else sorted(self.candidates(port_box)):
            stub = self.stub_box(x, y, side.center().y)
            pad_toward = self.pad_direction(x, side.center().y, "Metal1", "Metal3", y)
            if self.free("Metal3", stub) and pad_toward is not None and self.pad_direction(
                    x, y, layer_name, "Metal3", side.center().y) is not None:
                self.stack(cell, x, y, layer_name, "Metal3", side.center().y)
                self.stack(cell, x, side.center().y, "Metal1", "Metal3", pad_toward)
                self.draw("Metal3", cell, stub)
                stubs += 1
                if first:
                    return
        if first:
            raise RoutingError(f"no free place to strap {entry['rail']} of {entry['cell'].name} to its ring")

    def _thin_straps(self, cell, entry, port_map, supplies):
        body = self._port(entry, "B")[1]
        rail = self._port(entry, entry["rail"])[1]

        # join the rail port to the tie
        if entry["row"] == "pmos":
            self.draw("Metal1", cell, db.DBox(rail.left, rail.top, rail.right, body.bottom))
        else:
            self.draw("Metal1", cell, db.DBox(rail.left, body.top, rail.right, rail.bottom))

        # an NMOS tie joins the substrate ring, a PMOS tie is a supply of its own
        if entry["row"] == "nmos":
            self.draw("Metal1", cell, db.DBox(body.right, body.bottom, self.inner["nmos"].left, body.top))
        else:
            port_map[supplies["thin"]] = ("Metal1", body)

    # stubs

    def _connect(self, cell, entry, port_name, track_y):
        """Take one port to its track, NMOS on a Metal3 stub and PMOS on a Metal5 stub, and return the stub's x"""
        layer_name, port_box = self._port(entry, port_name)
        stub_layer = STUB_LAYER[entry["row"]]
        y = port_box.center().y
        device = entry["core"].transformed(entry["trans"])
        for x in self.candidates(port_box) + self._reaches(port_box, device, entry["reach"]):
            stub = self.stub_box(x, y, track_y)
            if not self.free(stub_layer, stub):
                continue
            pad_toward = self.pad_direction(x, y, layer_name, stub_layer, track_y)
            if pad_toward is None:
                continue
            extension = self.extension(x, port_box)
            if extension is not None and not self.extension_free(extension, port_box, layer_name):
                continue

            # extend the port if needed, stack from it to the stub, then the via to the track
            if extension is not None:
                self.draw(layer_name, cell, extension)
            self.stack(cell, x, y, layer_name, stub_layer, pad_toward)
            self.draw(stub_layer, cell, stub)
            via = "Via3" if stub_layer == "Metal3" else "Via4"
            box(cell, via, x - VIA / 2, track_y - VIA / 2, x + VIA / 2, track_y + VIA / 2)
            return x
        raise RoutingError(f"no free place for {port_name} of {entry['cell'].name}")

    def _reaches(self, port_box, device, reaches):
        """Stub positions past the device's sides, on an extension of the port, nearest the port first"""
        left_reach, right_reach = reaches
        lefts = [snap(device.left - left_reach + VIA_INSET + k * STEP)
                 for k in range(int(round((left_reach + device.width()) / STEP)) + 1)]
        rights = [snap(device.right + right_reach - VIA_INSET - k * STEP)
                  for k in range(int(round((right_reach + device.width()) / STEP)) + 1)]
        outside = [x for x in lefts + rights
                   if x < port_box.left + VIA_INSET - 1e-9 or x > port_box.right - VIA_INSET + 1e-9]
        return sorted(set(outside), key=lambda x: (min(abs(x - port_box.left), abs(x - port_box.right)), x))
