"""Guard-ring rule"""

import argparse
import pathlib
import re
import sys
from dataclasses import dataclass, field

import klayout.db as db

from cerise_shift.tech import LAYERS

# cells whose hv devices are switches, which need no ring, matched against every cell of the instance path
SWITCH_CELLS = (r"tgate_\d+u", r"top_switch", r"hold_switch_\d+u")

GDS_HEADER = b"\x00\x06\x00\x02"

# how far beside a gate the source and drain implant is read, in um
SIDE_UM = 0.05

RING_FOR = {"nmos": "substrate", "pmos": "n-well"}


class RuleError(Exception):
    """The rule cannot run on its input"""


@dataclass
class Ring:
    kind: str
    hull: db.Region
    holes: list
    bbox: db.Box
    closed: bool


@dataclass
class Device:
    kind: str
    bbox: db.Box
    diffusion: db.Region
    cells: list = field(default_factory=list)
    paths: list = field(default_factory=list)
    status: str = ""
    reason: str = ""


def is_switch_cell(name):
    return any(re.fullmatch(pattern, name) for pattern in SWITCH_CELLS)


def read_top(path, top_name):
    """Layout and top cell of a GDS file, or RuleError"""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    with path.open("rb") as stream:
        header = stream.read(len(GDS_HEADER))
    if header != GDS_HEADER:
        raise RuleError(f"{path}: not a GDS file (no GDS header record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable GDS ({error})") from error
    cell = layout.cell(top_name)
    if cell is None:
        raise RuleError(f"{path}: no cell {top_name}")
    return layout, cell


def flat(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def find_rings(activ, psd, nwell):
    """Every tap polygon of both kinds, closed loops with their holes and open ones by their box"""
    taps = {"substrate": (activ & psd) - nwell, "n-well": (activ & nwell) - psd}
    rings = []
    for kind, region in taps.items():
        for polygon in region.each_merged():
            holes = [db.Region(db.Polygon(list(polygon.each_point_hole(n)))) for n in range(polygon.holes())]
            hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
            rings.append(Ring(kind, hull, holes, polygon.bbox(), bool(holes)))
    return rings


def find_devices(layout, cell, activ, poly, psd, hv_gates):
    """Every diffusion island that holds an hv gate, with the cells that hold its gate shapes"""
    devices = []
    for island in activ.each_merged():
        island_region = db.Region(island)
        gates = hv_gates & island_region
        if gates.is_empty():
            continue

        # Take the type from the implant beside the gates, not from the well, because an n-well ring lays its
        # well over an NMOS drawn inside it.
        sides = (gates.sized(round(SIDE_UM / layout.dbu)) & island_region) - poly
        if sides.is_empty():
            sides = island_region - poly
        kind = "pmos" if 2 * (sides & psd).area() > sides.area() else "nmos"
        devices.append((Device(kind, island.bbox(), island_region), gates))

    # attribute every gate shape to the device it lies on
    index = layout.find_layer(*LAYERS["GatPoly"])
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_polygon() or shape.is_box() or shape.is_path():
            polygon = shape.polygon.transformed(shapes.trans())
            for device, gates in devices:
                if not polygon.bbox().overlaps(gates.bbox()):
                    continue
                if (db.Region(polygon) & gates).is_empty():
                    continue
                path = [cell.name] + [layout.cell(element.cell_inst().cell_index).name for element in shapes.path()]
                holder = shapes.cell().name
                if holder not in device.cells:
                    device.cells.append(holder)
                device.paths.append(path + [holder])
        shapes.next()
    return [device for device, _ in devices]


def judge(device, rings):
    """Status and reason of one device"""
    if device.paths and all(any(is_switch_cell(name) for name in path) for path in device.paths):
        switch = next(name for name in device.paths[0] if is_switch_cell(name))
        return "exempt", f"switch in {switch}"
    needed = RING_FOR[device.kind]
    crosses, wrong, open_needed, open_other = False, False, False, False
    for ring in rings:
        if not ring.bbox.overlaps(device.bbox):
            continue
        if not ring.closed:
            if ring.bbox.contains(device.bbox.p1) and ring.bbox.contains(device.bbox.p2):
                open_needed = open_needed or ring.kind == needed
                open_other = open_other or ring.kind != needed
            continue
        inside = any((device.diffusion - hole).is_empty() for hole in ring.holes)
        if inside and ring.kind == needed:
            return "ringed", f"in its {needed} ring"
        if inside:
            wrong = True
        elif not (device.diffusion & ring.hull).is_empty():
            crosses = True
    if crosses:
        return "failing", "device crosses its ring"
    if wrong:
        return "failing", "ring of the wrong type"
    if open_needed:
        return "failing", "ring open"
    if open_other:
        return "failing", "ring of the wrong type"
    return "failing", "no ring"


def check(layout, cell):
    """Every hv device under cell, judged against the rings around it"""
    activ = flat(layout, cell, "Activ")
    poly = flat(layout, cell, "GatPoly")
    psd = flat(layout, cell, "pSD")
    nwell = flat(layout, cell, "NWell")
    oxide = flat(layout, cell, "ThickGateOx")
    hv_gates = poly & activ & oxide
    rings = find_rings(activ, psd, nwell)
    devices = find_devices(layout, cell, activ, poly, psd, hv_gates)
    for device in devices:
        device.status, device.reason = judge(device, rings)
    devices.sort(key=lambda device: (device.bbox.center().y, device.bbox.center().x))
    return devices


def line(device, dbu):
    centre = device.bbox.center()
    label = {"ringed": "pass", "exempt": "exempt", "failing": "FAIL"}[device.status]
    return (f"{label:<6} {device.kind} in {','.join(device.cells)} at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um: "
            f"{device.reason}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cerise_shift.guard_rings",
                                     description="Fail every sg13_hv device that no guard ring of its type encloses.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("top", help="top cell, checked with all its subcells")
    args = parser.parse_args(argv)
    try:
        layout, cell = read_top(args.gds, args.top)
    except RuleError as error:
        print(f"guard rings: {error}", file=sys.stderr)
        return 2

    devices = check(layout, cell)
    for device in devices:
        print(line(device, layout.dbu))
    counts = {status: sum(device.status == status for device in devices) for status in ("ringed", "exempt", "failing")}
    noun = "device" if len(devices) == 1 else "devices"
    print(f"guard rings: {len(devices)} {noun}, {counts['ringed']} ringed, {counts['exempt']} exempt, "
          f"{counts['failing']} failing")

    # fail a cell with no hv device, because the rule then judged nothing
    if not devices:
        print(f"guard rings: no sg13_hv device in {args.top}, nothing was checked", file=sys.stderr)
        return 1
    return 1 if counts["failing"] else 0


if __name__ == "__main__":
    sys.exit(main())
