"""Wires and via stacks"""

import klayout.db as db

from cerise_shift.draw import box, snap, snap_up
from cerise_shift.tech import RULES

WIRE = 0.30
VIA = RULES["Vn.a"]
PAD_LENGTH = 0.50
SPACE = RULES["Mn.b"]
STEP = 0.05
VIA_INSET = VIA / 2 + RULES["Vn.c1"]
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")


class RoutingError(RuntimeError):
    """The router found no legal place for a connection"""


class Router:
    """Drawn metal of one cell, with straight wires and via stacks that keep a spacing to everything drawn"""

    def __init__(self, layout, space=SPACE):
        self.layout = layout
        self.space = space
        self.metal = {name: db.Region() for name in METALS}

    def draw(self, layer_name, cell, shape):
        drawn = box(cell, layer_name, shape.left, shape.bottom, shape.right, shape.top)
        self.metal[layer_name].insert(drawn.to_itype(self.layout.dbu))
        return drawn

    def spacing(self, layer_name):
        return self.space

    def free(self, layer_name, shape):
        space = self.spacing(layer_name)
        grown = db.Region(shape.enlarged(space - 1e-6, space - 1e-6).to_itype(self.layout.dbu))
        return (grown & self.metal[layer_name]).is_empty()

    def stack(self, cell, x, y, bottom, top, toward_y):
        """Vias from metal bottom to metal top at (x, y), with a pad on each metal between"""
        first, last = METALS.index(bottom), METALS.index(top)
        for k in range(first, last):
            box(cell, f"Via{k + 1}", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
            if k + 1 < last:
                self.draw(METALS[k + 1], cell, self.pad_box(x, y, toward_y))

    def pad_direction(self, x, y, bottom, top, track_y):
        """The way the pads of a via stack can run, along the stub first and then away from it, or None"""
        first, last = METALS.index(bottom), METALS.index(top)
        for toward_y in (track_y, 2 * y - track_y):
            pad = self.pad_box(x, y, toward_y)
            if all(self.free(METALS[k], pad) for k in range(first + 1, last)):
                return toward_y
        return None

    @staticmethod
    def candidates(port_box):
        """Stub positions inside the port, nearest its centre first"""
        low = snap_up(port_box.left + VIA_INSET)
        high = port_box.right - VIA_INSET
        if high < low - 1e-9:
            return [snap(port_box.center().x)]
        steps = int(round((high - low) / STEP + 1e-6)) + 1
        centre = (low + high) / 2
        return sorted((snap(low + k * STEP) for k in range(steps)), key=lambda x: (abs(x - centre), x))

    @staticmethod
    def extension(x, port_box):
        """The box that widens the port to enclose a via at x, or None if it already does"""
        left = min(port_box.left, x - VIA_INSET)
        right = max(port_box.right, x + VIA_INSET)
        if left > port_box.left - 1e-9 and right < port_box.right + 1e-9:
            return None
        return db.DBox(left, port_box.bottom, right, port_box.top)

    def extension_free(self, extension, port_box, layer_name, joins=()):
        """Whether an extension of a port keeps its space to everything but the shapes joined to the port or to joins"""
        dbu = self.layout.dbu
        space = self.spacing(layer_name)
        grown = db.Region(extension.enlarged(space - 1e-6, space - 1e-6).to_itype(dbu))

        # shapes joined to the port are its own net
        merged = self.metal[layer_name].merged()
        own = db.Region([found.to_itype(dbu) for found in (port_box, *joins)])
        others = merged - merged.interacting(own)
        return (grown & others).is_empty()

    @staticmethod
    def stub_box(x, y, track_y):
        low, high = sorted((y, track_y))
        return db.DBox(x - WIRE / 2, low - WIRE / 2, x + WIRE / 2, high + WIRE / 2)

    @staticmethod
    def pad_box(x, y, toward_y):
        """Pad of a via stack, running from the via along its stub, with the narrow enclosure behind the via"""
        behind = VIA / 2 + 0.005
        if toward_y >= y:
            return db.DBox(x - WIRE / 2, y - behind, x + WIRE / 2, y - behind + PAD_LENGTH)
        return db.DBox(x - WIRE / 2, y + behind - PAD_LENGTH, x + WIRE / 2, y + behind)
