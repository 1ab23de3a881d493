"""Clock path and code shifter of the channel"""

from cerise_shift.primitives.level_shifter import SUPPLIES, add_level_shifter
from cerise_shift.primitives.mos import hv_mos
from cerise_shift.strip import Strip

# the series NMOS of a NAND takes its source out sideways, so it needs a wider gap
NAND_GAP = 1.8


def _nmos(layout, w_um, fingers=1):
    return hv_mos(layout, "nmos", w_um, 0.45, fingers, tie=False, pins=False)


def _pmos(layout, w_um, fingers=1):
    return hv_mos(layout, "pmos", w_um, 0.40, fingers, tie=False, pins=False)


def _inverter(strip, input_net, output_net, n_um, p_um, n_fingers=1, p_fingers=1):
    strip.add("nmos", _nmos(strip.layout, n_um, n_fingers), {"G": input_net, "D": output_net}, rail="S")
    strip.add("pmos", _pmos(strip.layout, p_um, p_fingers), {"G": input_net, "D": output_net}, rail="S")


def _nand(strip, top_input, bottom_input, output_net, middle_net, n_um, p_top_um, p_bottom_um, p_top_fingers=1):
    """Two-input NAND, top_input on the NMOS next to the output"""
    layout = strip.layout
    strip.add("nmos", _nmos(layout, n_um), {"G": top_input, "D": output_net, "S": middle_net}, gap_um=NAND_GAP)
    strip.add("nmos", _nmos(layout, n_um), {"G": bottom_input, "D": middle_net}, rail="S")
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

    # P1B follows P1T through a delay
    _inverter(strip, "P1T", "A1", 0.5, 1.0)
    _inverter(strip, "A1", "A2", 0.5, 1.0)
    _inverter(strip, "A2", "A3", 1.0, 2.0)
    _inverter(strip, "A3", "P1B", 2.0, 2.0, p_fingers=2)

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
