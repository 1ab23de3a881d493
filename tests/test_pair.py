"""Matched pair checks and placement"""

import math

import klayout.db as db
import pytest

from cerise_shift.draw import ParameterError, ports
from cerise_shift.primitives import matched_pair
from cerise_shift.primitives.pair import diffusion_nets

# base arguments of every model
HV_NMOS = {"model": "sg13_hv_nmos", "w_um": 1.0, "l_um": 0.45, "fingers": 2}
HV_PMOS = {**HV_NMOS, "model": "sg13_hv_pmos", "l_um": 0.40}
LV_NMOS = {**HV_NMOS, "model": "sg13_lv_nmos", "l_um": 0.13}
LV_PMOS = {**HV_NMOS, "model": "sg13_lv_pmos", "l_um": 0.13}
MODELS = (("hv_nmos", HV_NMOS), ("hv_pmos", HV_PMOS), ("lv_nmos", LV_NMOS), ("lv_pmos", LV_PMOS))
S_ENDED = {**HV_NMOS, "fingers": 4, "pattern": "AABBBBAA"}

# limits, one step past and exactly at
MIN_LENGTHS = {"hv_nmos": (0.445, 0.45, "Gat.a3"), "hv_pmos": (0.395, 0.40, "Gat.a4"),
               "lv_nmos": (0.125, 0.13, "Gat.a1"), "lv_pmos": (0.125, 0.13, "Gat.a2")}
LIMITS = [
    *((f"{label}-w_um", base, "w_um", 0.385, 0.39, "M1.d") for label, base in MODELS),
    *((f"{label}-l_um", base, "l_um", *MIN_LENGTHS[label]) for label, base in MODELS),
    ("fingers", HV_NMOS, "fingers", 0, 2, "fingers 0 is below 1"),
    ("fingers-odd", HV_NMOS, "fingers", 3, 4, "whole number of periods"),
    ("fingers-s_ended_period", S_ENDED, "fingers", 2, 4, "whole number of periods"),
    ("fingers-s_ended_half_period", S_ENDED, "fingers", 6, 8, "whole number of periods"),
]

# garbled values of every checked parameter
NUMBERS = [("string", "1.0"), ("none", None), ("nan", math.nan), ("infinite", math.inf), ("bool", True)]
COUNTS = [("string", "2"), ("none", None), ("nan", math.nan), ("infinite", math.inf), ("bool", True), ("float", 2.0),
          ("fraction", 1.5)]
GARBLED = [
    *((f"w_um-{label}", HV_NMOS, "w_um", value) for label, value in NUMBERS),
    ("w_um-off_grid", HV_NMOS, "w_um", 1.002),
    *((f"l_um-{label}", HV_NMOS, "l_um", value) for label, value in NUMBERS),
    ("l_um-off_grid", HV_NMOS, "l_um", 0.452),
    *((f"fingers-{label}", HV_NMOS, "fingers", value) for label, value in COUNTS),
    ("fingers-one", HV_NMOS, "fingers", 1),
    ("model-unknown", HV_NMOS, "model", "sg13_hv_cmos"),
    ("model-kind_only", HV_NMOS, "model", "nmos"),
    ("model-nokit", HV_NMOS, "model", "nokit_hv_nmos"),
    ("model-upper_case", HV_NMOS, "model", "SG13_HV_NMOS"),
    ("model-none", HV_NMOS, "model", None),
    ("model-nan", HV_NMOS, "model", math.nan),
    ("model-list", HV_NMOS, "model", ["sg13_hv_nmos"]),
    ("pattern-none", HV_NMOS, "pattern", None),
    ("pattern-empty", HV_NMOS, "pattern", ""),
    ("pattern-lower_case", HV_NMOS, "pattern", "abba"),
    ("pattern-other_letter", HV_NMOS, "pattern", "ABCA"),
    ("pattern-spaces", HV_NMOS, "pattern", "A BB A"),
    ("pattern-list", HV_NMOS, "pattern", ["A", "B", "B", "A"]),
    ("pattern-bool", HV_NMOS, "pattern", True),
    ("pattern-number", HV_NMOS, "pattern", 1221),
]

# patterns refused for their order, with the reason
PATTERNS = [
    ("more_a", "AABA", "equal counts"),
    ("more_b", "ABBB", "equal counts"),
    ("a_only", "AA", "equal counts"),
    ("centroid_a_first", "ABAB", "common centroid"),
    ("centroid_b_first", "BABA", "common centroid"),
    ("centroid_two", "AB", "common centroid"),
    ("no_assignment", "ABABBABA", "source/drain assignment"),
    ("no_assignment_b_first", "BABAABAB", "source/drain assignment"),
]


def cases(rows, pick):
    return [pytest.param(*pick(row), id=row[0]) for row in rows]


def refused(layout, kwargs):
    """Call with refused arguments and return the error, checking that no cell was created"""
    before = layout.cells()
    with pytest.raises(ParameterError) as caught:
        matched_pair(layout, **kwargs)
    assert layout.cells() == before, "a refused call created a cell"
    return str(caught.value)


@pytest.mark.parametrize("kwargs, reason", cases(LIMITS, lambda row: ({**row[1], row[2]: row[3]}, row[5])))
def test_past_limit_refused(layout, kwargs, reason):
    assert reason in refused(layout, kwargs)


@pytest.mark.parametrize("kwargs", cases(LIMITS, lambda row: ({**row[1], row[2]: row[4]},)))
def test_at_limit_draws(layout, kwargs):
    cell = matched_pair(layout, **kwargs)

    assert sorted(ports(cell)) == ["DA", "DB", "GA", "GB", "S"]


@pytest.mark.parametrize("kwargs", cases(GARBLED, lambda row: ({**row[1], row[2]: row[3]},)))
def test_garbled_refused(layout, kwargs):
    refused(layout, kwargs)


@pytest.mark.parametrize("pattern, reason", cases(PATTERNS, lambda row: (row[1], row[2])))
def test_bad_pattern_refused(layout, pattern, reason):
    fingers = max(pattern.count("A"), 1) * 2
    assert reason in refused(layout, {**HV_NMOS, "fingers": fingers, "pattern": pattern})


def test_refused_after_drawn_keeps_cells(layout):
    matched_pair(layout, **HV_NMOS)

    refused(layout, {**HV_NMOS, "w_um": 0.385})


@pytest.mark.parametrize("sequence, nets", [
    ("ABBA", ["DA", "S", "DB", "S", "DA"]),
    ("BAAB", ["DB", "S", "DA", "S", "DB"]),
    ("AABBBBAA", ["S", "DA", "S", "DB", "S", "DB", "S", "DA", "S"]),
    ("ABABBABA", None),
])
def test_diffusion_nets(sequence, nets):
    assert diffusion_nets(sequence) == nets


@pytest.mark.parametrize("pattern, fingers", [("ABBA", 2), ("BAAB", 2), ("ABBA", 4), ("AABBBBAA", 4)])
def test_bars_of_both_devices_match(layout, pattern, fingers):
    found = ports(matched_pair(layout, **{**HV_NMOS, "fingers": fingers, "pattern": pattern}))

    # compare spans in x of the A and B bars
    for first, second in (("DA", "DB"), ("GA", "GB")):
        assert (found[first][1].left, found[first][1].right) == (found[second][1].left, found[second][1].right)


def test_drawn_twice_returns_one_cell(layout):
    first = matched_pair(layout, **HV_NMOS)
    count = layout.cells()

    assert matched_pair(layout, **HV_NMOS) is first
    assert layout.cells() == count


# placement read back from the signed-off cells
PLACEMENT = [("pmos_hv_pair", "DABBAD"), ("nmos_hv_pair", "DAABBBBAAD")]


def flat(layout, layer, datatype):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(layer, datatype)))


def gate_poly(layout, port):
    """Return the GatPoly that the named Metal2 gate port reaches through Via1, Metal1 and Cont"""
    top = layout.top_cell()
    point = next(shape.text.trans.disp for shape in top.shapes(layout.layer(10, 25)).each()
                 if shape.is_text() and shape.text.string == port)
    metal2 = flat(layout, 10, 0).merged().interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
    vias = flat(layout, 19, 0).inside(metal2)
    metal1 = flat(layout, 8, 0).merged().interacting(vias)
    contacts = flat(layout, 6, 0).inside(metal1)
    return flat(layout, 5, 0).merged().interacting(contacts)


def fingers(gds_dir, name):
    """Return (left, right, device) of every gate along the strip, D for a dummy"""
    layout = db.Layout()
    layout.read(str(gds_dir / f"{name}.gds"))
    poly = {device: gate_poly(layout, f"G{device}") for device in "AB"}
    result = []
    for gate in (flat(layout, 5, 0) & flat(layout, 1, 0)).merged().each():
        found = [device for device, region in poly.items() if region.interacting(db.Region(gate)).count()]
        assert len(found) <= 1, f"gate at {gate.bbox()} reaches both gate bars"
        result.append((gate.bbox().left, gate.bbox().right, found[0] if found else "D"))
    return sorted(result)


@pytest.mark.parametrize("name, order", PLACEMENT)
def test_finger_order(gds_dir, name, order):
    found = "".join(device for _, _, device in fingers(gds_dir, name))
    print(f"{name}: {found}")

    assert found == order


@pytest.mark.parametrize("name", [name for name, _ in PLACEMENT])
def test_gate_centroids_equal(gds_dir, name):
    found = fingers(gds_dir, name)

    # sum left and right edges, twice the centre, to stay on whole database units
    sums = {device: sum(left + right for left, right, other in found if other == device) for device in "AB"}
    counts = {device: sum(1 for *_, other in found if other == device) for device in "AB"}
    print(f"{name}: A centroid {sums['A'] / counts['A'] / 2} dbu, B centroid {sums['B'] / counts['B'] / 2} dbu")

    assert counts["A"] == counts["B"]
    assert sums["A"] == sums["B"]
