"""Drawing helpers"""

import functools
import json
import math

import klayout.db as db

from cerise_shift.tech import GRID_UM, LAYERS, RULES


class ParameterError(ValueError):
    """A generator parameter is garbled or breaks a layout rule"""


def atomic(generator):
    """Delete every cell that a failed generator call created, so that a refused call leaves the layout as it was"""
    @functools.wraps(generator)
    def wrapper(layout, *args, **kwargs):
        before = {cell.cell_index() for cell in layout.each_cell()}
        try:
            return generator(layout, *args, **kwargs)
        except Exception:
            created = [cell.cell_index() for cell in layout.each_cell() if cell.cell_index() not in before]
            for index in created:
                layout.delete_cell(index)
            raise
    return wrapper


def snap(value_um):
    return round(round(value_um / GRID_UM) * GRID_UM, 6)


def snap_down(value_um):
    return round(math.floor(value_um / GRID_UM + 1e-9) * GRID_UM, 6)


def snap_up(value_um):
    return round(math.ceil(value_um / GRID_UM - 1e-9) * GRID_UM, 6)


def number(name, value):
    """Return value as a float, refusing anything that is not a finite number"""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{name} must be a number in um, not {value!r}")
    if not math.isfinite(value):
        raise ParameterError(f"{name} must be finite, not {value!r}")
    return float(value)


def on_grid(name, value):
    value = number(name, value)
    if abs(value - snap(value)) > 1e-9:
        raise ParameterError(f"{name} {value:g} um is off the {GRID_UM * 1000:g} nm grid")
    return snap(value)


def at_least(name, value, minimum, rule):
    value = number(name, value)
    if value < minimum - 1e-9:
        raise ParameterError(f"{name} {value:g} um is below {minimum:g} um ({rule})")
    return on_grid(name, value)


def at_most(name, value, maximum, rule):
    value = number(name, value)
    if value > maximum + 1e-9:
        raise ParameterError(f"{name} {value:g} um is above {maximum:g} um ({rule})")
    return value


def count(name, value, minimum=1):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ParameterError(f"{name} must be a whole number, not {value!r}")
    if value < minimum:
        raise ParameterError(f"{name} {value} is below {minimum}")
    return value


def layer(layout, name):
    number_, datatype = LAYERS[name]
    return layout.layer(number_, datatype)


def box(cell, layer_name, left, bottom, right, top):
    shape = db.DBox(snap(left), snap(bottom), snap(right), snap(top))
    cell.shapes(layer(cell.layout(), layer_name)).insert(shape)
    return shape


def cut_row(cell, layer_name, size, space, start, end, across, vertical=False, pitch=None):
    """Place square cuts centred in the interval start..end at the cross position across"""
    pitch = pitch if pitch is not None else size + space
    length = end - start
    if length < size - 1e-9:
        return 0
    n = int(math.floor((length - size) / pitch + 1e-9)) + 1
    first = start + snap_down((length - (size + (n - 1) * pitch)) / 2)
    for i in range(n):
        low = first + i * pitch
        if vertical:
            box(cell, layer_name, across - size / 2, low, across + size / 2, low + size)
        else:
            box(cell, layer_name, low, across - size / 2, low + size, across + size / 2)
    return n


# cut size and the pitch of an array across x and y, with the wider space of an array of more than three rows and
# columns (V1.b1, Vn.b1) along y
ARRAY_CUTS = {
    "Via1": (RULES["V1.a"], RULES["V1.a"] + RULES["V1.b"], RULES["V1.a"] + RULES["V1.b1"]),
    **{f"Via{k}": (RULES["Vn.a"], RULES["Vn.a"] + RULES["Vn.b"], RULES["Vn.a"] + RULES["Vn.b1"]) for k in (2, 3, 4)},
    "TopVia1": (RULES["TV1.a"], RULES["TV1.a"] + RULES["TV1.b"], RULES["TV1.a"] + RULES["TV1.b"]),
    "TopVia2": (RULES["TV2.a"], RULES["TV2.a"] + RULES["TV2.b"], RULES["TV2.a"] + RULES["TV2.b"]),
}


def via_array(cell, layer_name, area):
    """Fill a box with as many cuts of a via layer as its array rules allow, and return their count"""
    size, pitch_x, pitch_y = ARRAY_CUTS[layer_name]
    return cut_array(cell, layer_name, size, pitch_x, pitch_y, area)


def cut_array(cell, layer_name, size, pitch_x, pitch_y, area):
    """Place square cuts on a grid centred in a box, as many as fit, and return their count"""
    columns = int(math.floor((area.width() - size) / pitch_x + 1e-9)) + 1
    rows = int(math.floor((area.height() - size) / pitch_y + 1e-9)) + 1
    if area.width() < size - 1e-9 or area.height() < size - 1e-9:
        return 0
    left = area.left + snap_down((area.width() - size - (columns - 1) * pitch_x) / 2)
    bottom = area.bottom + snap_down((area.height() - size - (rows - 1) * pitch_y) / 2)
    for i in range(columns):
        for j in range(rows):
            x, y = left + i * pitch_x, bottom + j * pitch_y
            box(cell, layer_name, x, y, x + size, y + size)
    return columns * rows


def contact_row(cell, start, end, across, vertical=False, pitch=None):
    return cut_row(cell, "Cont", RULES["Cnt.a"], RULES["Cnt.b"], start, end, across, vertical, pitch)


def via1_row(cell, start, end, across, vertical=False):
    return cut_row(cell, "Via1", RULES["V1.a"], RULES["V1.b"], start, end, across, vertical)


def set_ports(cell, ports):
    """Store port boxes on the cell as (layer, DBox) in um"""
    table = {name: [layer_name, [found.left, found.bottom, found.right, found.top]] for name, (layer_name, found) in ports.items()}
    cell.set_property("ports", json.dumps(table))


def ports(cell):
    text = cell.property("ports")
    if text is None:
        return {}
    return {name: (layer_name, db.DBox(*coords)) for name, (layer_name, coords) in json.loads(text).items()}


def set_straps(cell, straps):
    """Store the straps of each net that a parent may land on, as lists of (layer, DBox) in um"""
    table = {net: [[layer_name, [found.left, found.bottom, found.right, found.top]] for layer_name, found in shapes]
             for net, shapes in straps.items()}
    cell.set_property("straps", json.dumps(table))


def straps(cell):
    text = cell.property("straps")
    if text is None:
        return {}
    return {net: [(layer_name, db.DBox(*coords)) for layer_name, coords in shapes]
            for net, shapes in json.loads(text).items()}


def draw_ports(cell, port_map):
    """Draw a pin shape and a label for every port of the cell, in the cell itself"""
    for name, (layer_name, port_box) in port_map.items():
        cell.shapes(layer(cell.layout(), layer_name + ".pin")).insert(port_box)
        cell.shapes(layer(cell.layout(), layer_name + ".text")).insert(db.DText(name, db.DTrans(port_box.center().x, port_box.center().y)))


def core_box(cell):
    """Bounding box of the conducting layers, the clearance reference for rings"""
    result = db.DBox()
    for name in ("Activ", "GatPoly", "Metal1", "Metal2"):
        result += cell.dbbox_per_layer(layer(cell.layout(), name))
    return result


def cell_name(prefix, **values):
    parts = [prefix]
    for key, value in values.items():
        text = f"{value:g}" if isinstance(value, float) else str(value)
        parts.append(f"{key}{text.replace('.', 'p').replace('-', 'm')}")
    return "_".join(parts)
