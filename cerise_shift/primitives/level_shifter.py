"""Cross-coupled level shifter"""

from cerise_shift.draw import ParameterError, atomic, number
from cerise_shift.primitives.mos import mos
from cerise_shift.primitives.pair import matched_pair
from cerise_shift.strip import Strip

SUPPLIES = {"nmos": "VSS", "pmos": "VDDH", "thin": "VDDL"}


def add_level_shifter(strip, nets, pull_down=(4.0, 0.45, 4, "AABBBBAA"), pull_up=(0.39, 0.60, 2, "BAAB"),
                      inverter_n_um=1.0, inverter_p_um=2.0):
    """Place the level shifter's devices in a strip.

    nets maps IN, INB, OUT and OUTB to the strip's nets. pull_down and pull_up are (w per finger, l, fingers of each
    device, pattern) of the hv NMOS and hv PMOS matched pairs. IN drives pull-down A, whose drain is OUTB, directly,
    and the lv inverter on VDDL drives pull-down B from IN.
    """
    layout = strip.layout
    missing = [key for key in ("IN", "INB", "OUT", "OUTB") if key not in nets]
    if missing:
        raise ParameterError(f"nets must name {', '.join(missing)}")
    pull_down = _pair_sizes("pull_down", pull_down)
    pull_up = _pair_sizes("pull_up", pull_up)

    # lv input inverter
    inverter_n = mos(layout, "sg13_lv_nmos", inverter_n_um, 0.13, 1, pins=False)
    inverter_p = mos(layout, "sg13_lv_pmos", inverter_p_um, 0.13, 1, pins=False)
    strip.add_thin("nmos", inverter_n, {"G": nets["IN"], "D": nets["INB"]})
    strip.add_thin("pmos", inverter_p, {"G": nets["IN"], "D": nets["INB"]})

    # pull-down pair under the cross-coupled load pair
    down = matched_pair(layout, "sg13_hv_nmos", *pull_down, pins=False)
    up = matched_pair(layout, "sg13_hv_pmos", *pull_up, pins=False)
    strip.add("nmos", down, {"GA": nets["IN"], "GB": nets["INB"], "DA": nets["OUTB"], "DB": nets["OUT"]}, rail="S")
    strip.add("pmos", up, {"GA": nets["OUT"], "GB": nets["OUTB"], "DA": nets["OUTB"], "DB": nets["OUT"]}, rail="S")


@atomic
def level_shifter(layout, pull_down=(4.0, 0.45, 4, "AABBBBAA"), pull_up=(0.39, 0.60, 2, "BAAB"), inverter_n_um=1.0,
                  inverter_p_um=2.0, pins=True, name="level_shifter"):
    """Level shifter alone, ports IN, OUT, OUTB, VDDL, VDDH, VSS (OUT follows IN at 3.3 V)"""
    strip = Strip(layout)
    add_level_shifter(strip, {"IN": "IN", "INB": "INB", "OUT": "OUT", "OUTB": "OUTB"}, pull_down, pull_up,
                      inverter_n_um, inverter_p_um)
    return strip.build(name, SUPPLIES, ["IN", "OUT", "OUTB"], pins)


def _pair_sizes(label, sizes):
    if not isinstance(sizes, (tuple, list)) or len(sizes) != 4:
        raise ParameterError(f"{label} must be (w_um, l_um, fingers, pattern), not {sizes!r}")
    w_um, l_um, fingers, pattern = sizes
    return number(f"{label} w_um", w_um), number(f"{label} l_um", l_um), fingers, pattern
