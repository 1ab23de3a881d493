"""Netted wires between placed cells"""

import klayout.db as db

from cerise_shift.draw import box, layer, ports, snap, snap_up, via_array
from cerise_shift.tech import RULES

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3",
        ("Metal4", "Metal5"): "Via4", ("Metal5", "TopMetal1"): "TopVia1", ("TopMetal1", "TopMetal2"): "TopVia2"}

# spaces kept to every other net, with the wide-metal space (M1.e, Mn.e) everywhere
SPACE = {"Metal1": RULES["M1.e"], "Metal2": RULES["M2.e"], "Metal3": RULES["M2.e"], "Metal4": RULES["M2.e"],
         "Metal5": RULES["M2.e"], "TopMetal1": RULES["TM1.b"], "TopMetal2": RULES["TM2.b"]}

# cuts and their enclosures: a square pad of the lower and the upper metal around each cut, larger inside a stack
# where the pad is a shape of its own (M2.d to M5.d)
VIA = RULES["Vn.a"]
VIA_PAD = snap(VIA + 2 * RULES["Vn.c1"])
STACK_PAD = snap_up(RULES["M2.d"] ** 0.5)
TOP_VIA = RULES["TV1.a"]
TOP_VIA_PAD = {"Metal5": snap(TOP_VIA + 2 * RULES["TV1.c"]), "TopMetal1": RULES["TM1.a"]}
CUTS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
CUT_SPACE = {"Via1": RULES["V1.b"], "Via2": RULES["Vn.b"], "Via3": RULES["Vn.b"], "Via4": RULES["Vn.b"],
             "TopVia1": RULES["TV1.b"], "TopVia2": RULES["TV2.b"]}


class RoutingError(RuntimeError):
    """A wire runs into a shape of another net"""


class Placed:
    """A cell placed in the parent, with its ports and bounding box in the parent's coordinates"""

    def __init__(self, cell, trans):
        self.cell = cell
        self.trans = trans

    def port(self, name):
        layer_name, port_box = ports(self.cell)[name]
        return layer_name, port_box.transformed(self.trans)

    def box(self):
        return self.cell.dbbox().transformed(self.trans)

    def shapes(self, layer_name):
        """Merged shapes of one layer, flattened into the parent, in database units"""
        layout = self.cell.layout()
        region = db.Region(self.cell.begin_shapes_rec(layer(layout, layer_name)))
        return region.transformed(self.trans.to_itype(layout.dbu)).merged()


class Wiring:
    """Metal drawn in one cell, by net, checked against the other nets and against the placed cells' metal"""

    def __init__(self, cell):
        self.cell = cell
        self.layout = cell.layout()
        self.dbu = self.layout.dbu
        self.foreign = {name: db.Region() for name in METALS + CUTS}
        self.drawn = {name: {} for name in METALS}

    def place(self, cell, trans):
        """Insert an instance and take its metal as obstacles"""
        self.cell.insert(db.DCellInstArray(cell.cell_index(), trans))
        placed = Placed(cell, trans)
        for name in METALS + CUTS:
            self.foreign[name] += placed.shapes(name)
        return placed

    def wire(self, net, layer_name, shape, joins=()):
        """Draw a box of a net, which may touch placed metal only where that metal meets one of the boxes in joins"""
        shape = db.DBox(snap(shape.left), snap(shape.bottom), snap(shape.right), snap(shape.top))
        clash = self.clash(net, layer_name, shape, joins)
        if clash:
            raise RoutingError(f"{net} on {layer_name} at {shape} runs into {clash}")
        drawn = box(self.cell, layer_name, shape.left, shape.bottom, shape.right, shape.top)
        self.drawn[layer_name].setdefault(net, db.Region()).insert(drawn.to_itype(self.dbu))
        return drawn

    def clash(self, net, layer_name, shape, joins=()):
        """What a box of a net would run into, measured as the rule deck does (Euclidean), or an empty string"""
        space = SPACE[layer_name]
        own = db.Region(shape.to_itype(self.dbu))
        window = db.Region(shape.enlarged(space, space).to_itype(self.dbu))
        for other, region in self.drawn[layer_name].items():
            if other != net and self._near(own, region & window, space):
                return f"{other}"
        nearby = self.foreign[layer_name] & window
        if joins and not nearby.is_empty():
            joined = db.Region([found.to_itype(self.dbu) for found in joins])
            nearby = nearby - self.foreign[layer_name].interacting(joined)
        if self._near(own, nearby, space):
            return f"placed {layer_name} at {nearby.bbox().to_dtype(self.dbu)}"
        return ""

    def others(self, net, layer_name):
        """Everything on a layer that a wire of a net must keep its space to: placed metal and other nets' wires"""
        found = self.foreign[layer_name].dup()
        for other, region in self.drawn[layer_name].items():
            if other != net:
                found += region
        return found

    def _near(self, own, others, space):
        """Whether any shape of others overlaps own or lies closer than space to it"""
        if others.is_empty():
            return False
        if not (own & others).is_empty() or not own.interacting(others).is_empty():
            return True
        return not own.separation_check(others, round(space / self.dbu)).is_empty()

    def via(self, net, lower, upper, x, y, joins=(), pads=None, inner=()):
        """A cut between two adjacent metals at (x, y), with a square pad on each metal, or on those named in pads;
        the metals in inner get the larger pad of a stack"""
        name = VIAS[(lower, upper)]
        if name == "TopVia1":
            size = TOP_VIA
            sizes = dict(TOP_VIA_PAD)
        else:
            size = VIA
            sizes = {lower: VIA_PAD, upper: VIA_PAD}
        for metal in inner:
            if metal in sizes:
                sizes[metal] = max(sizes[metal], STACK_PAD)
        for metal in pads or (lower, upper):
            half = sizes[metal] / 2
            self.wire(net, metal, db.DBox(x - half, y - half, x + half, y + half), joins)
        self.cut(name, x, y, size)

    def cut(self, name, x, y, size=VIA):
        """A via cut, which must keep its space to every placed cut"""
        cut = db.DBox(snap(x - size / 2), snap(y - size / 2), snap(x + size / 2), snap(y + size / 2))
        if not self.cut_free(name, cut):
            raise RoutingError(f"{name} at {cut} is too near a placed {name}")
        box(self.cell, name, cut.left, cut.bottom, cut.right, cut.top)

    def cut_free(self, name, cut):
        space = CUT_SPACE[name]
        grown = db.Region(cut.enlarged(space - 1e-6, space - 1e-6).to_itype(self.dbu))
        return (self.foreign[name] & grown).is_empty()

    def cut_array(self, name, area):
        """Fill a box with an array of cuts, which must keep its space to every placed cut"""
        if not self.cut_free(name, area):
            raise RoutingError(f"{name} array in {area} is too near a placed {name}")
        if not via_array(self.cell, name, area):
            raise RoutingError(f"no room for {name} in {area}")

    def cut_row(self, name, shape, pitch=0.5):
        """Cuts along the middle of a box, one a pitch, leaving out those too near a placed cut"""
        centre = shape.center()
        horizontal = shape.width() >= shape.height()
        start, end = (shape.left, shape.right) if horizontal else (shape.bottom, shape.top)
        placed = 0
        position = start + pitch / 2
        while position <= end - pitch / 2 + 1e-9:
            x, y = (position, centre.y) if horizontal else (centre.x, position)
            cut = db.DBox(snap(x - VIA / 2), snap(y - VIA / 2), snap(x + VIA / 2), snap(y + VIA / 2))
            if self.cut_free(name, cut):
                box(self.cell, name, cut.left, cut.bottom, cut.right, cut.top)
                placed += 1
            position += pitch
        if not placed:
            raise RoutingError(f"no room for {name} in {shape}")
        return placed

    def stack(self, net, bottom, top, x, y, joins=()):
        """Cuts from metal bottom up to metal top at (x, y)"""
        first, last = METALS.index(bottom), METALS.index(top)
        inner = METALS[first + 1:last]
        for k in range(first, last):
            self.via(net, METALS[k], METALS[k + 1], x, y, joins, inner=inner)

    def line(self, net, layer_name, start, end, width, joins=()):
        """A straight wire of a width between two points on a horizontal or a vertical, ends covered"""
        (x0, y0), (x1, y1) = start, end
        half = width / 2
        if abs(y0 - y1) < 1e-9:
            shape = db.DBox(min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
        elif abs(x0 - x1) < 1e-9:
            shape = db.DBox(x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)
        else:
            raise ValueError(f"{net}: {start} to {end} is neither horizontal nor vertical")
        return self.wire(net, layer_name, shape, joins)

    def label(self, net, layer_name, shape):
        """A pin shape and a text of a net on a drawn box of its metal"""
        self.cell.shapes(layer(self.layout, layer_name + ".pin")).insert(shape)
        centre = shape.center()
        self.cell.shapes(layer(self.layout, layer_name + ".text")).insert(db.DText(net, db.DTrans(centre.x, centre.y)))
