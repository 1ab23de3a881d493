"""GDS read-back of the signed-off cells"""

import klayout.db as db
import pytest

from cerise_shift.cells import CELLS

MOS_PORTS = ("B", "D", "G", "S")
TGATE_PORTS = ("A", "B", "EN", "ENB", "VDDH", "VSS")
SELECT_PORTS = ("P1BD", "P1BDB", "SEL", "SELB", "VDDH", "VSS", "X", "XB", "Y", "YB")
SLICE_PORTS = ("P1BD", "P1BDB", "TQ", "TQB", "RQ", "RQB", "AP", "AN", "BP", "BN", "HOLD", "VCM", "PB", "NB",
               "SEL_OD", "SELB_OD", "SEL_OC", "SELB_OC", "SEL_XD", "SELB_XD", "SEL_XC", "SELB_XC", "VDDH", "VSS")

# the channel's ports and the inner nets that its testbenches probe
CHANNEL_LABELS = (("AP", "AN", "BP", "BN", "OP", "ON", "CLK", "VCM", "VCMT", "VDDL", "VDDH", "VSS", "P1T", "HOLD")
                  + tuple(f"{word}{bit}" for word in "TR" for bit in range(6))
                  + tuple(f"{kind}{bit}_{source}" for bit in range(6) for source in ("OD", "OC", "XD", "XC")
                          for kind in ("SEL", "SELB")))

# expected ports and fingers of every cell
EXPECTED = {
    "nmos_hv_f4": {"ports": MOS_PORTS, "nmos": 4, "pmos": 0},
    "pmos_hv_f4": {"ports": MOS_PORTS, "nmos": 0, "pmos": 4},
    "nmos_hv_f10": {"ports": MOS_PORTS, "nmos": 10, "pmos": 0},
    "pmos_hv_f10": {"ports": MOS_PORTS, "nmos": 0, "pmos": 10},
    "tgate_1u": {"ports": TGATE_PORTS, "nmos": 1, "pmos": 1},
    "tgate_2u": {"ports": TGATE_PORTS, "nmos": 2, "pmos": 2},
    "tgate_4u": {"ports": TGATE_PORTS, "nmos": 4, "pmos": 4},
    "tgate_8u": {"ports": TGATE_PORTS, "nmos": 8, "pmos": 8},
    "tgate_16u": {"ports": TGATE_PORTS, "nmos": 16, "pmos": 16},
    "nmos_hv_ring": {"ports": MOS_PORTS, "nmos": 4, "pmos": 0},
    "pmos_hv_ring": {"ports": MOS_PORTS, "nmos": 0, "pmos": 4},
    "nmos_hv_min": {"ports": MOS_PORTS, "nmos": 1, "pmos": 0},
    "pmos_hv_min": {"ports": MOS_PORTS, "nmos": 0, "pmos": 1},
    "nmos_hv_m2m2": {"ports": MOS_PORTS, "nmos": 2, "pmos": 0},
    "pmos_hv_g2": {"ports": MOS_PORTS, "nmos": 0, "pmos": 1},
    "nmos_hv_ring_min": {"ports": MOS_PORTS, "nmos": 1, "pmos": 0},
    "pmos_hv_ring_min": {"ports": MOS_PORTS, "nmos": 0, "pmos": 1},
    "nmos_lv_f2": {"ports": MOS_PORTS, "nmos": 2, "pmos": 0, "thin": 2},
    "pmos_lv_f2": {"ports": MOS_PORTS, "nmos": 0, "pmos": 2, "thin": 2},
    "nmos_hv_pair": {"ports": ("B", "DA", "DB", "GA", "GB", "S"), "nmos": 10, "pmos": 0},
    "pmos_hv_pair": {"ports": ("B", "DA", "DB", "GA", "GB", "S"), "nmos": 0, "pmos": 6},
    "level_shifter": {"ports": ("IN", "OUT", "OUTB", "VDDL", "VDDH", "VSS"), "nmos": 11, "pmos": 7, "thin": 2},
    "clock_path": {"ports": ("CLK", "P1T", "P1B", "P2", "VDDL", "VDDH", "VSS"), "nmos": 25, "pmos": 24, "thin": 2},
    "ls_code": {"ports": ("D", "Q", "QB", "VDDL", "VDDH", "VSS"), "nmos": 9, "pmos": 9, "thin": 2},
    "select_s": {"ports": SELECT_PORTS, "nmos": 6, "pmos": 6},
    "select_l": {"ports": SELECT_PORTS, "nmos": 6, "pmos": 15},
    "hold_logic": {"ports": ("HOLD", "P1B", "P1BD", "P1BDB", "P2", "VDDH", "VSS"), "nmos": 14, "pmos": 22},
    "top_switch": {"ports": ("P1T", "TOP", "VCMT", "VSS"), "nmos": 8, "pmos": 0},
    "mim_unit": {"ports": ("BOT", "TOP"), "nmos": 0, "pmos": 0},
    "mim_array": {"ports": ("B16", "B1A", "B1B", "B2", "B4", "B8", "BD", "TOP", "VSS"), "nmos": 0, "pmos": 0},
    "slice_16": {"ports": SLICE_PORTS, "nmos": 160, "pmos": 188},
    "slice_8": {"ports": SLICE_PORTS, "nmos": 92, "pmos": 124},
    "slice_4": {"ports": SLICE_PORTS, "nmos": 58, "pmos": 56},
    "slice_2": {"ports": SLICE_PORTS, "nmos": 42, "pmos": 40},
    "slice_1": {"ports": SLICE_PORTS, "nmos": 34, "pmos": 32},
    "iq_channel": {"ports": CHANNEL_LABELS, "nmos": 583, "pmos": 626, "thin": 26},
}

# label layer and the pin and drawn layers under it
METALS = {(8, 25): ((8, 2), (8, 0)), (10, 25): ((10, 2), (10, 0)), (30, 25): ((30, 2), (30, 0)),
          (50, 25): ((50, 2), (50, 0)), (67, 25): ((67, 2), (67, 0)), (126, 25): ((126, 2), (126, 0))}

NAMES = sorted(EXPECTED)


@pytest.fixture(scope="module")
def layouts(gds_dir):
    result = {}
    for name in NAMES:
        layout = db.Layout()
        layout.read(str(gds_dir / f"{name}.gds"))
        result[name] = layout
    return result


def flat(layout, layer, datatype):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(layer, datatype)))


def gates(layout):
    return (flat(layout, 5, 0) & flat(layout, 1, 0)).merged()


def labels(layout):
    top = layout.top_cell()
    return [
        (shape.text.string, text_layer, shape.text.trans.disp.to_p())
        for text_layer in METALS
        for shape in top.shapes(layout.layer(*text_layer)).each()
        if shape.is_text()
    ]


def covers(region, point):
    return any(polygon.inside(point) for polygon in region.each_merged())


def test_table_matches_cells():
    assert sorted(CELLS) == NAMES


@pytest.mark.parametrize("name", NAMES)
def test_top_cell_name(layouts, name):
    top_cells = layouts[name].top_cells()

    assert [cell.name for cell in top_cells] == [name]


@pytest.mark.parametrize("name", NAMES)
def test_port_labels(layouts, name):
    found = sorted(text for text, _, _ in labels(layouts[name]))

    assert found == sorted(EXPECTED[name]["ports"])


@pytest.mark.parametrize("name", NAMES)
def test_labels_on_pin_and_metal(layouts, name):
    layout = layouts[name]
    for text, text_layer, point in labels(layout):
        pin_layer, drawn_layer = METALS[text_layer]
        assert covers(flat(layout, *pin_layer), point), f"{text} is off its pin shape"
        assert covers(flat(layout, *drawn_layer), point), f"{text} is off drawn metal"


@pytest.mark.parametrize("name", NAMES)
def test_gate_count(layouts, name):
    expected = EXPECTED[name]["nmos"] + EXPECTED[name]["pmos"]

    assert gates(layouts[name]).count() == expected


@pytest.mark.parametrize("name", NAMES)
def test_thick_oxide_covers_hv_gates(layouts, name):
    layout = layouts[name]
    thin = gates(layout).outside(flat(layout, 44, 0))

    assert thin.count() == EXPECTED[name].get("thin", 0)


@pytest.mark.parametrize("name", NAMES)
def test_well_and_implant_over_gates(layouts, name):
    layout = layouts[name]
    nwell = flat(layout, 31, 0)
    all_gates = gates(layout)

    # split gates by the well
    nmos_gates = all_gates.outside(nwell)
    pmos_gates = all_gates.inside(nwell)

    assert nmos_gates.count() == EXPECTED[name]["nmos"]
    assert pmos_gates.count() == EXPECTED[name]["pmos"]
    assert (pmos_gates - flat(layout, 14, 0)).is_empty()
