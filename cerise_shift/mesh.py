"""Via rows and free spans for straps"""

import klayout.db as db

from cerise_shift.draw import ARRAY_CUTS, box, layer, snap, snap_down, snap_up
from cerise_shift.tech import RULES

CUT_SPACE = {"Via1": RULES["V1.b"], "Via2": RULES["Vn.b"], "Via3": RULES["Vn.b"], "Via4": RULES["Vn.b"],
             "TopVia1": RULES["TV1.b"], "TopVia2": RULES["TV2.b"]}

# lower and upper metal of each cut, and the enclosure of a cut at the end of a strip
BETWEEN = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"), "Via3": ("Metal3", "Metal4"),
           "Via4": ("Metal4", "Metal5"), "TopVia1": ("Metal5", "TopMetal1"), "TopVia2": ("TopMetal1", "TopMetal2")}
END_ENCLOSURE = {"Via1": RULES["V1.c1"], "Via2": RULES["Vn.c1"], "Via3": RULES["Vn.c1"], "Via4": RULES["Vn.c1"],
                 "TopVia1": RULES["TV1.d"], "TopVia2": RULES["TV2.c"]}


# side of the square bins in which Cuts files the cuts, in database units
BIN = 2000


class Cuts:
    """The cuts of a cell and of its instances, kept up to date as cuts are added, so that each new cut keeps its
    space to all of them"""

    def __init__(self, cell):
        self.cell = cell
        self.dbu = cell.layout().dbu

        # File every cut in the square bins that its box touches, so that a new cut is compared with its neighbours
        # only; a region of all the cuts of the channel took seconds for each comparison.
        self.found = {name: {} for name in CUT_SPACE}
        for name in CUT_SPACE:
            for polygon in db.Region(cell.begin_shapes_rec(layer(cell.layout(), name))).each():
                self._file(name, polygon)

    @staticmethod
    def _bins(area):
        return [(i, j) for i in range(area.left // BIN, area.right // BIN + 1)
                for j in range(area.bottom // BIN, area.top // BIN + 1)]

    def _file(self, name, polygon):
        for key in self._bins(polygon.bbox()):
            self.found[name].setdefault(key, []).append(polygon)

    def place(self, name, x, y):
        """A cut centred at (x, y), if it keeps its space; return whether it was placed"""
        size = ARRAY_CUTS[name][0]
        cut = db.DBox(snap(x - size / 2), snap(y - size / 2), snap(x + size / 2), snap(y + size / 2))
        space = CUT_SPACE[name] - 1e-6
        window = cut.enlarged(space, space).to_itype(self.dbu)

        # a cut that shares area with the window is too near
        for key in self._bins(window):
            for polygon in self.found[name].get(key, ()):
                if polygon.bbox().touches(window) and not (db.Region(polygon) & db.Region(window)).is_empty():
                    return False
        box(self.cell, name, cut.left, cut.bottom, cut.right, cut.top)
        self._file(name, db.Polygon(cut.to_itype(self.dbu)))
        return True

    def row(self, name, left, right, y):
        """Cuts along a line, centred between left and right (their outer edges), one a pitch where there is room"""
        size, pitch, _ = ARRAY_CUTS[name]
        if right - left < size - 1e-9:
            return 0
        count = int((right - left - size) / pitch + 1e-9) + 1
        first = left + snap_down((right - left - size - (count - 1) * pitch) / 2) + size / 2
        return sum(self.place(name, first + k * pitch, y) for k in range(count))

    def grid(self, name, area):
        """Rows of cuts filling a box, at the pitch of an array across the rows"""
        size, _, pitch = ARRAY_CUTS[name]
        if area.height() < size - 1e-9:
            return 0
        count = int((area.height() - size) / pitch + 1e-9) + 1
        first = area.bottom + snap_down((area.height() - size - (count - 1) * pitch) / 2) + size / 2
        return sum(self.row(name, area.left, area.right, first + k * pitch) for k in range(count))


def inside(name, shape):
    """The part of a metal shape where cuts of a via layer keep their end enclosure"""
    margin = END_ENCLOSURE[name]
    return db.DBox(shape.left + margin, shape.bottom + margin, shape.right - margin, shape.top - margin)


def free_spans(region, band, space, dbu, minimum):
    """The x spans of a horizontal band in which a strip keeps space to every shape of a region, each at least
    minimum long"""
    window = db.Region(band.enlarged(space, space).to_itype(dbu))
    blocked = sorted((found.bbox().left * dbu - space, found.bbox().right * dbu + space)
                     for found in (region & window).each())
    spans = []
    x = band.left
    for low, high in blocked:
        if low > x:
            spans.append((x, min(low, band.right)))
        x = max(x, high)
    if x < band.right:
        spans.append((x, band.right))
    return [(snap_up(low), snap_down(high)) for low, high in spans if snap_down(high) - snap_up(low) >= minimum - 1e-9]
