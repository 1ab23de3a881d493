"""Driver cells of the channel"""

from cerise_shift.primitives.level_shifter import SUPPLIES, add_level_shifter
from cerise_shift.primitives.mos import hv_mos
from cerise_shift.schematic import HOLD_SIZES, SELECT_SIZES, _fingers
from cerise_shift.strip import Strip

# a device in a series stack takes its source out sideways to a middle net, so it needs a wider gap
SERIES_GAP = 1.8


def _nmos(layout, w_um, fingers=1, l_um=0.45):
    return hv_mos(layout, "nmos", w_um, l_um, fingers, tie=False, pins=False)


def _pmos(layout, w_um, fingers=1, l_um=0.40):
    return hv_mos(layout, "pmos", w_um, l_um, fingers, tie=False, pins=False)


DEVICES = {"nmos": _nmos, "pmos": _pmos}


def _inverter(strip, input_net, output_net, n_um, p_um, n_fingers=1, p_fingers=1, n_l_um=0.45, p_l_um=0.40):
    strip.add("nmos", _nmos(strip.layout, n_um, n_fingers, n_l_um), {"G": input_net, "D": output_net}, rail="S")
    strip.add("pmos", _pmos(strip.layout, p_um, p_fingers, p_l_um), {"G": input_net, "D": output_net}, rail="S")


def _parallel(strip, row, inputs, output_net, w_um, fingers=1):
    """One device a input in a row, drains on output_net and sources on the row's ring"""
    for gate in inputs:
        strip.add(row, DEVICES[row](strip.layout, w_um, fingers), {"G": gate, "D": output_net}, rail="S")


def _series(strip, row, inputs, output_net, middle_nets, w_um, fingers=1):
    """Series stack in a row from output_net down to the ring, inputs[0] on the device next to the output"""
    above = output_net
    for k, gate in enumerate(inputs):
        device = DEVICES[row](strip.layout, w_um, fingers)
        if k + 1 < len(inputs):
            below = middle_nets[k]
            strip.add(row, device, {"G": gate, "D": above, "S": below}, gap_um=SERIES_GAP)
            above = below
        else:
            strip.add(row, device, {"G": gate, "D": above}, rail="S")


def _nand(strip, top_input, bottom_input, output_net, middle_net, n_um, p_top_um, p_bottom_um, p_top_fingers=1):
    """Two-input NAND, top_input on the NMOS next to the output"""
    layout = strip.layout
    _series(strip, "nmos", (top_input, bottom_input), output_net, (middle_net,), n_um)
    strip.add("pmos", _pmos(layout, p_top_um, p_top_fingers), {"G": top_input, "D": output_net}, rail="S")
    strip.add("pmos", _pmos(layout, p_bottom_um), {"G": bottom_input, "D": output_net}, rail="S")


def clock_path(layout, name="clock_path"):
    """CLK level shifter and the non-overlapping generator of P1T, P1B and P2"""
    strip = Strip(layout)

    # level shifter, CLK on the sampling-edge pull-down
    add_level_shifter(strip, {"IN": "CLK", "INB": "CLKB", "OUT": "Y", "OUTB": "X"},
                      pull_down=(4.0, 0.45, 4, "AABBBBAA"), pull_up=(0.39, 0.60, 2, "BAAB"),
                      inverter_n_um=1.0, inverter_p_um=2.0)

    # NAND gates on X and Y next to the level shifter, which keeps its outputs short
    _nand(strip, "X", "P2N", "N1", "M1", 2.0, 2.0, 2.0, p_top_fingers=2)
    _nand(strip, "Y", "P1BN", "N2", "M2", 2.0, 2.0, 2.0)

    # P1T = X and not P2, P2 = Y and not P1B
    _inverter(strip, "N1", "P1T", 2.0, 2.0, n_fingers=2, p_fingers=4)
    _inverter(strip, "P2", "P2N", 0.5, 1.0)
    _inverter(strip, "N2", "P2", 1.0, 2.0)
    _inverter(strip, "P1B", "P1BN", 0.5, 1.0)

    # P1B = not Y and not P2, so that the selects close as soon as P2 is off, not after the slow P1T rise
    _inverter(strip, "Y", "YB", 0.5, 1.0)
    _nand(strip, "P2N", "YB", "A3", "M3", 2.0, 2.0, 2.0)
    _inverter(strip, "A3", "P1B", 2.0, 2.0, n_fingers=2, p_fingers=2)

    return strip.build(name, SUPPLIES, ["CLK", "P1T", "P1B", "P2"], first=["X"], last=["Y"])


def ls_code(layout, name="ls_code"):
    """Static code-bit level shifter with buffered outputs Q and QB"""
    strip = Strip(layout)
    add_level_shifter(strip, {"IN": "D", "INB": "DB", "OUT": "Y", "OUTB": "X"},
                      pull_down=(2.0, 0.45, 2, "ABBA"), pull_up=(0.39, 0.80, 2, "BAAB"),
                      inverter_n_um=0.5, inverter_p_um=1.0)
    _inverter(strip, "X", "Q", 0.5, 1.0)
    _inverter(strip, "Y", "QB", 0.5, 1.0)
    return strip.build(name, SUPPLIES, ["D", "Q", "QB"])


def _per_finger(w_um):
    """Width per finger and fingers of a device of total width w_um, split as its schematic is"""
    fingers = _fingers(w_um)
    return round(w_um / fingers, 6), fingers


def select(layout, name):
    """Gated select driver: SELB = nand(P1BD, X, Y) and SEL = nor(P1BDB, XB, YB), sized as its schematic"""
    nand_n, nand_p, nor_n, nor_p = (_per_finger(w_um) for w_um in SELECT_SIZES[name])
    strip = Strip(layout)

    # three-input NAND to SELB
    _series(strip, "nmos", ("P1BD", "X", "Y"), "SELB", ("NA1", "NA2"), *nand_n)
    _parallel(strip, "pmos", ("P1BD", "X", "Y"), "SELB", *nand_p)

    # three-input NOR to SEL, both rows in the same input order
    _parallel(strip, "nmos", ("YB", "XB", "P1BDB"), "SEL", *nor_n)
    _series(strip, "pmos", ("YB", "XB", "P1BDB"), "SEL", ("NO2", "NO1"), *nor_p)

    return strip.build(name, SUPPLIES, ["P1BD", "P1BDB", "X", "Y", "XB", "YB", "SEL", "SELB"], share=True)


def hold_logic(layout, name="hold_logic"):
    """P1B buffer for the selects, and HOLD = P2 and a delayed copy of P2"""
    strip = Strip(layout)

    # P1B buffer
    (buffer_n, n_fingers), (buffer_p, p_fingers) = (_per_finger(w_um) for w_um in HOLD_SIZES["buffer"])
    _inverter(strip, "P1B", "P1BDB", buffer_n, buffer_p, n_fingers, p_fingers)
    _inverter(strip, "P1BDB", "P1BD", buffer_n, buffer_p, n_fingers, p_fingers)

    # P2 delay on long channels
    delay_n, delay_p, delay_l = HOLD_SIZES["delay"]
    _inverter(strip, "P2", "P2B", delay_n, delay_p, n_l_um=delay_l, p_l_um=delay_l)
    _inverter(strip, "P2B", "P2D", delay_n, delay_p, n_l_um=delay_l, p_l_um=delay_l)

    # HOLD gate
    nand_n, nand_p = (_per_finger(w_um) for w_um in HOLD_SIZES["nand"])
    _series(strip, "nmos", ("P2", "P2D"), "HOLDB", ("HN",), *nand_n)
    _parallel(strip, "pmos", ("P2", "P2D"), "HOLDB", *nand_p)
    (driver_n, n_fingers), (driver_p, p_fingers) = (_per_finger(w_um) for w_um in HOLD_SIZES["driver"])
    _inverter(strip, "HOLDB", "HOLD", driver_n, driver_p, n_fingers, p_fingers)

    return strip.build(name, SUPPLIES, ["P1B", "P2", "P1BD", "P1BDB", "HOLD"], first=["HN"], share=True)
