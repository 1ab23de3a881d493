"""Generator parameter checks"""

import math

import klayout.db as db
import pytest

from cerise_shift.draw import ParameterError
from cerise_shift.primitives import hv_mos, mos, nwell_ring, substrate_ring, transmission_gate

# base arguments of each generator
NMOS = {"kind": "nmos", "w_um": 1.0, "l_um": 0.45, "fingers": 2}
PMOS = {**NMOS, "kind": "pmos", "l_um": 0.40}
ONE_M2_SOURCE = {**NMOS, "source_layer": "Metal2", "drain_layer": "Metal1"}
TWO_M2 = {**NMOS, "source_layer": "Metal2", "drain_layer": "Metal2"}
LV_NMOS = {"model": "sg13_lv_nmos", "w_um": 1.0, "l_um": 0.13, "fingers": 2}
LV_PMOS = {**LV_NMOS, "model": "sg13_lv_pmos"}
TGATE = {"w_n_um": 1.4, "w_p_um": 2.8, "fingers": 1}
TGATE_TWO = {**TGATE, "fingers": 2}
RING = {"inner_box": db.DBox(0, 0, 2.0, 1.0)}
RINGS = (("substrate_ring", substrate_ring), ("nwell_ring", nwell_ring))

# limits, one grid step past and exactly at
LIMITS = [
    ("hv_mos-nmos-l_um", hv_mos, NMOS, "l_um", 0.445, 0.45, "Gat.a3"),
    ("hv_mos-pmos-l_um", hv_mos, PMOS, "l_um", 0.395, 0.40, "Gat.a4"),
    ("hv_mos-one_m2_drain-w_um", hv_mos, NMOS, "w_um", 0.385, 0.39, "M1.d"),
    ("hv_mos-one_m2_source-w_um", hv_mos, ONE_M2_SOURCE, "w_um", 0.385, 0.39, "M1.d"),
    ("hv_mos-pmos-w_um", hv_mos, PMOS, "w_um", 0.385, 0.39, "M1.d"),
    ("hv_mos-two_m2-w_um", hv_mos, TWO_M2, "w_um", 0.835, 0.84, "M2.b"),
    ("hv_mos-fingers", hv_mos, NMOS, "fingers", 0, 1, "fingers"),
    ("hv_mos-nmos-w_um-max", hv_mos, NMOS, "w_um", 19.005, 19.0, "LU.b"),
    ("hv_mos-pmos-w_um-max", hv_mos, PMOS, "w_um", 19.005, 19.0, "LU.a"),
    ("hv_mos-drain_y_um-low", hv_mos, NMOS, "drain_y_um", 0.160, 0.165, "V1.c1"),
    ("hv_mos-drain_y_um-high", hv_mos, NMOS, "drain_y_um", 0.840, 0.835, "V1.c1"),
    ("mos-lv_nmos-l_um", mos, LV_NMOS, "l_um", 0.125, 0.13, "Gat.a1"),
    ("mos-lv_pmos-l_um", mos, LV_PMOS, "l_um", 0.125, 0.13, "Gat.a2"),
    ("mos-lv_nmos-w_um", mos, LV_NMOS, "w_um", 0.385, 0.39, "M1.d"),
    ("mos-lv_pmos-w_um", mos, LV_PMOS, "w_um", 0.385, 0.39, "M1.d"),
    ("mos-lv_nmos-w_um-max", mos, LV_NMOS, "w_um", 19.005, 19.0, "LU.b"),
    ("mos-lv_pmos-w_um-max", mos, LV_PMOS, "w_um", 19.005, 19.0, "LU.a"),
    ("mos-lv_nmos-fingers", mos, LV_NMOS, "fingers", 0, 1, "fingers"),
    ("mos-hv_nmos-l_um", mos, {**LV_NMOS, "model": "sg13_hv_nmos"}, "l_um", 0.445, 0.45, "Gat.a3"),
    ("tgate-w_n_um", transmission_gate, TGATE, "w_n_um", 0.385, 0.39, "M1.d"),
    ("tgate-w_p_um", transmission_gate, TGATE, "w_p_um", 0.385, 0.39, "M1.d"),
    ("tgate-two_fingers-w_n_um", transmission_gate, TGATE_TWO, "w_n_um", 0.77, 0.78, "M1.d"),
    ("tgate-two_fingers-w_p_um", transmission_gate, TGATE_TWO, "w_p_um", 0.77, 0.78, "M1.d"),
    ("tgate-l_n_um", transmission_gate, TGATE, "l_n_um", 0.445, 0.45, "Gat.a3"),
    ("tgate-l_p_um", transmission_gate, TGATE, "l_p_um", 0.395, 0.40, "Gat.a4"),
    ("tgate-fingers", transmission_gate, TGATE, "fingers", 0, 1, "fingers"),
]
for ring_name, ring in RINGS:
    LIMITS += [
        (f"{ring_name}-width_um", ring, RING, "width_um", 0.295, 0.30, "Cnt.a, Cnt.c"),
        (f"{ring_name}-contact_pitch_um", ring, RING, "contact_pitch_um", 0.335, 0.34, "Cnt.a, Cnt.b"),
        (f"{ring_name}-contact_pitch_um-max", ring, RING, "contact_pitch_um", 6.005, 6.0, "LU.d1"),
        (f"{ring_name}-inner_box-width", ring, RING, "inner_box", db.DBox(0, 0, 0.695, 1.0), db.DBox(0, 0, 0.7, 1.0), "pSD.l"),
        (f"{ring_name}-inner_box-height", ring, RING, "inner_box", db.DBox(0, 0, 1.0, 0.695), db.DBox(0, 0, 1.0, 0.7), "pSD.l"),
    ]

# garbled values of every checked parameter
NUMBERS = [("string", "1.0"), ("none", None), ("nan", math.nan), ("infinite", math.inf), ("bool", True)]
COUNTS = [("string", "2"), ("none", None), ("nan", math.nan), ("bool", True), ("float", 2.0), ("fraction", 1.5)]
GARBLED = [
    *((f"hv_mos-w_um-{label}", hv_mos, NMOS, "w_um", value) for label, value in NUMBERS),
    ("hv_mos-w_um-off_grid", hv_mos, NMOS, "w_um", 1.002),
    *((f"hv_mos-l_um-{label}", hv_mos, NMOS, "l_um", value) for label, value in NUMBERS),
    ("hv_mos-l_um-off_grid", hv_mos, NMOS, "l_um", 0.452),
    *((f"hv_mos-fingers-{label}", hv_mos, NMOS, "fingers", value) for label, value in COUNTS),
    *((f"hv_mos-drain_y_um-{label}", hv_mos, NMOS, "drain_y_um", value) for label, value in NUMBERS if value is not None),
    ("hv_mos-drain_y_um-off_grid", hv_mos, NMOS, "drain_y_um", 0.502),
    ("hv_mos-kind-unknown", hv_mos, NMOS, "kind", "cmos"),
    ("hv_mos-kind-upper_case", hv_mos, NMOS, "kind", "NMOS"),
    ("hv_mos-kind-none", hv_mos, NMOS, "kind", None),
    ("hv_mos-kind-nan", hv_mos, NMOS, "kind", math.nan),
    ("hv_mos-kind-bool", hv_mos, NMOS, "kind", True),
    ("hv_mos-kind-list", hv_mos, NMOS, "kind", ["nmos"]),
    ("mos-model-unknown", mos, LV_NMOS, "model", "sg13_lv_cmos"),
    ("mos-model-kind_only", mos, LV_NMOS, "model", "nmos"),
    ("mos-model-nokit", mos, LV_NMOS, "model", "nokit_lv_nmos"),
    ("mos-model-none", mos, LV_NMOS, "model", None),
    ("mos-model-list", mos, LV_NMOS, "model", ["sg13_lv_nmos"]),
    *((f"mos-lv-w_um-{label}", mos, LV_NMOS, "w_um", value) for label, value in NUMBERS),
    ("mos-lv-l_um-off_grid", mos, LV_NMOS, "l_um", 0.132),
    *((f"mos-lv-fingers-{label}", mos, LV_NMOS, "fingers", value) for label, value in COUNTS),
    ("hv_mos-source_layer-unknown", hv_mos, NMOS, "source_layer", "Metal3"),
    ("hv_mos-source_layer-none", hv_mos, NMOS, "source_layer", None),
    ("hv_mos-source_layer-bool", hv_mos, NMOS, "source_layer", True),
    ("hv_mos-drain_layer-unknown", hv_mos, NMOS, "drain_layer", "Via1"),
    ("hv_mos-drain_layer-lower_case", hv_mos, NMOS, "drain_layer", "metal2"),
    ("hv_mos-drain_layer-none", hv_mos, NMOS, "drain_layer", None),
    ("hv_mos-gate_layer-unknown", hv_mos, NMOS, "gate_layer", "GatPoly"),
    ("hv_mos-gate_layer-none", hv_mos, NMOS, "gate_layer", None),
    ("hv_mos-both_metal1", hv_mos, {**NMOS, "source_layer": "Metal1"}, "drain_layer", "Metal1"),
    ("hv_mos-drain_y_um-metal1_drain", hv_mos, ONE_M2_SOURCE, "drain_y_um", 0.5),
    ("hv_mos-drain_y_um-two_m2", hv_mos, TWO_M2, "drain_y_um", 0.5),
    *((f"tgate-w_n_um-{label}", transmission_gate, TGATE, "w_n_um", value) for label, value in NUMBERS),
    ("tgate-w_n_um-off_grid", transmission_gate, TGATE, "w_n_um", 1.402),
    ("tgate-w_n_um-off_grid_per_finger", transmission_gate, TGATE_TWO, "w_n_um", 1.405),
    *((f"tgate-w_p_um-{label}", transmission_gate, TGATE, "w_p_um", value) for label, value in NUMBERS),
    ("tgate-w_p_um-off_grid", transmission_gate, TGATE, "w_p_um", 2.802),
    ("tgate-w_p_um-off_grid_per_finger", transmission_gate, TGATE_TWO, "w_p_um", 2.805),
    *((f"tgate-l_n_um-{label}", transmission_gate, TGATE, "l_n_um", value) for label, value in NUMBERS),
    ("tgate-l_n_um-off_grid", transmission_gate, TGATE, "l_n_um", 0.452),
    *((f"tgate-l_p_um-{label}", transmission_gate, TGATE, "l_p_um", value) for label, value in NUMBERS),
    ("tgate-l_p_um-off_grid", transmission_gate, TGATE, "l_p_um", 0.402),
    *((f"tgate-fingers-{label}", transmission_gate, TGATE, "fingers", value) for label, value in COUNTS),
]
for ring_name, ring in RINGS:
    GARBLED += [
        *((f"{ring_name}-width_um-{label}", ring, RING, "width_um", value) for label, value in NUMBERS),
        (f"{ring_name}-width_um-off_grid", ring, RING, "width_um", 0.402),
        *((f"{ring_name}-contact_pitch_um-{label}", ring, RING, "contact_pitch_um", value) for label, value in NUMBERS),
        (f"{ring_name}-contact_pitch_um-off_grid", ring, RING, "contact_pitch_um", 0.342),
        (f"{ring_name}-inner_box-none", ring, RING, "inner_box", None),
        (f"{ring_name}-inner_box-tuple", ring, RING, "inner_box", (0, 0, 2.0, 1.0)),
        (f"{ring_name}-inner_box-integer_box", ring, RING, "inner_box", db.Box(0, 0, 2000, 1000)),
        (f"{ring_name}-inner_box-empty", ring, RING, "inner_box", db.DBox()),
        (f"{ring_name}-inner_box-off_grid", ring, RING, "inner_box", db.DBox(0, 0, 2.0012, 1.0)),
    ]

def cases(rows, pick):
    return [pytest.param(*pick(row), id=row[0]) for row in rows]


def arguments(base, parameter, value):
    return {**base, parameter: value}


@pytest.mark.parametrize(
    "generator, kwargs, rule",
    cases(LIMITS, lambda row: (row[1], arguments(row[2], row[3], row[4]), row[6])),
)
def test_past_limit_refused(layout, generator, kwargs, rule):
    with pytest.raises(ParameterError) as caught:
        generator(layout, **kwargs)
    assert rule in str(caught.value)


@pytest.mark.parametrize(
    "generator, kwargs",
    [pytest.param(row[1], arguments(row[2], row[3], row[5]), id=row[0]) for row in LIMITS],
)
def test_at_limit_draws(layout, generator, kwargs):
    cell = generator(layout, **kwargs)

    assert isinstance(cell, db.Cell)
    assert not cell.dbbox().empty()


@pytest.mark.parametrize(
    "generator, kwargs",
    cases(GARBLED, lambda row: (row[1], arguments(row[2], row[3], row[4]))),
)
def test_garbled_refused(layout, generator, kwargs):
    with pytest.raises(ParameterError):
        generator(layout, **kwargs)


# pins setting of a cell drawn twice
TEXT_LAYERS = ((8, 25), (10, 25))


def texts(layout, cell):
    return sum(cell.shapes(layout.layer(*text_layer)).size() for text_layer in TEXT_LAYERS)


@pytest.mark.parametrize(
    "generator, kwargs",
    [pytest.param(hv_mos, NMOS, id="hv_mos"), pytest.param(transmission_gate, TGATE, id="tgate")],
)
def test_pins_after_pinless_draws_labels(layout, generator, kwargs):
    generator(layout, **kwargs, pins=False)
    cell = generator(layout, **kwargs, pins=True)

    assert texts(layout, cell) > 0


def test_tgate_devices_carry_no_labels(layout):
    # draw the tgate NMOS on its own first, with pins
    hv_mos(layout, "nmos", 1.4, 0.45, 1, drain_y_um=0.7)
    cell = transmission_gate(layout, **TGATE)

    for child in cell.each_child_cell():
        assert texts(layout, layout.cell(child)) == 0


@pytest.mark.parametrize("model", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_one_finger_lv_gate_is_contacted(layout, model):
    cell = mos(layout, model, 0.39, 0.13, 1)
    flat = lambda number: db.Region(cell.begin_shapes_rec(layout.layer(number, 0)))

    # contacts on poly, and the Metal1 strap over them large enough for M1.d
    poly_contacts = flat(6) & (flat(5) - flat(1))
    strap = flat(8).interacting(poly_contacts).merged()
    assert poly_contacts.count() >= 1
    assert strap.area() * 1e-6 >= 0.09


@pytest.mark.parametrize("kwargs", [{**TGATE, "l_p_um": 0.395}, {**TGATE, "l_n_um": 0.445}, {**TGATE, "w_p_um": 0.385}],
                         ids=["l_p_um", "l_n_um", "w_p_um"])
def test_refused_tgate_leaves_no_cell(layout, kwargs):
    with pytest.raises(ParameterError):
        transmission_gate(layout, **kwargs)

    assert sum(1 for _ in layout.each_cell()) == 0
