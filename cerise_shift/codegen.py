"""Phase-shifter control codes"""

import argparse
import json
import math
import numbers
import sys
from dataclasses import asdict, dataclass, replace
from typing import NamedTuple

UNITS = 32
GROUPS = (16, 8, 4, 2, 1, 1)

# phases this close to a multiple of 90 degrees are taken as that multiple
SNAP_DEG = 1e-9


@dataclass(frozen=True)
class Code:
    """Control words of one phase, with the gain and phase that they give"""

    phase_deg: float
    n1: int
    n2: int
    t: str
    r_i: str
    r_q: str
    ideal_phase_deg: float
    ideal_gain: float


class Split(NamedTuple):
    """Units in C2 and the signs of the sine and cosine terms, each +1 or -1"""

    n2: int
    sin_sign: int
    cos_sign: int


def wrap_phase(phase_deg):
    """Phase in [0, 360) degrees, snapped onto a nearby multiple of 90"""
    if not math.isfinite(phase_deg):
        raise ValueError(f"phase must be finite, not {phase_deg}")
    phase = float(phase_deg) % 360.0
    nearest = 90.0 * round(phase / 90.0)
    if abs(phase - nearest) <= SNAP_DEG:
        phase = nearest
    if phase >= 360.0:
        phase = 0.0

    # add zero to turn -0.0 into 0.0
    return phase + 0.0


def exact_sin_cos(phase_deg):
    """Sine and cosine of a wrapped phase, exact at multiples of 90 degrees"""
    quarter = phase_deg / 90.0
    if quarter == int(quarter):
        return ((0.0, 1.0), (1.0, 0.0), (0.0, -1.0), (-1.0, 0.0))[int(quarter) % 4]
    radians = math.radians(phase_deg)
    return math.sin(radians), math.cos(radians)


def sign(value):
    return (value > 0) - (value < 0)


def round_half_away(value):
    """Round half away from zero, unlike the built-in round, which rounds half to even"""
    whole = math.floor(abs(value))
    step = whole + (1 if abs(value) - whole >= 0.5 else 0)
    return step if value >= 0 else -step


def c2_units(phase_deg):
    """Units that form C2 for a phase, from C2/C1 = |tan phi|"""
    sin_phi, cos_phi = exact_sin_cos(wrap_phase(phase_deg))
    return round_half_away(UNITS * abs(sin_phi) / (abs(sin_phi) + abs(cos_phi)))


def t_word(n2):
    """T word of both channels: binary n2 over the first five groups, all six at 32"""
    if not 0 <= n2 <= UNITS:
        raise ValueError(f"n2 must lie between 0 and {UNITS}, not {n2}")
    if n2 == UNITS:
        return "1" * len(GROUPS)
    return format(n2, "05b") + "0"


def r_words(t, sin_sign, cos_sign):
    """R words of the I and Q channels for a T word and the signs of sin phi and cos phi"""
    r_i, r_q = "", ""
    for bit in t:
        if bit == "0":
            crossed_i = crossed_q = cos_sign < 0
        else:
            crossed_i, crossed_q = sin_sign > 0, sin_sign < 0
        r_i += "1" if crossed_i else "0"
        r_q += "1" if crossed_q else "0"
    return r_i, r_q


def check_word(name, word):
    if len(word) != len(GROUPS) or set(word) - {"0", "1"}:
        raise ValueError(f"{name} word must be {len(GROUPS)} characters of 0 and 1, not {word!r}")


def decode(t, r_i, r_q):
    """Units in C2 and the signs that the T and R words encode

    A sign whose term has no units is returned as +1.
    """
    for name, word in (("T", t), ("R_I", r_i), ("R_Q", r_q)):
        check_word(name, word)

    # read n2 from T
    if t == "1" * len(GROUPS):
        n2 = UNITS
    elif t[-1] == "1":
        raise ValueError(f"T word {t} uses the sixth group without the other five")
    else:
        n2 = int(t[:-1], 2)

    # collect the crossing of every group
    c1_crossed = {(r_i[k], r_q[k]) for k, bit in enumerate(t) if bit == "0"}
    c2_crossed = {(r_i[k], r_q[k]) for k, bit in enumerate(t) if bit == "1"}

    # read the cosine sign from the C1 groups, crossed alike in both channels
    cos_sign = 1
    if c1_crossed:
        if c1_crossed not in ({("0", "0")}, {("1", "1")}):
            raise ValueError(f"C1 groups of T {t} are crossed unevenly in R_I {r_i} and R_Q {r_q}")
        cos_sign = -1 if c1_crossed == {("1", "1")} else 1

    # read the sine sign from the C2 groups, crossed in the I channel for a positive sine
    sin_sign = 1
    if c2_crossed:
        if c2_crossed not in ({("1", "0")}, {("0", "1")}):
            raise ValueError(f"C2 groups of T {t} are not crossed in exactly one of R_I {r_i} and R_Q {r_q}")
        sin_sign = 1 if c2_crossed == {("1", "0")} else -1

    return Split(n2, sin_sign, cos_sign)


def ideal(n2, sin_sign, cos_sign):
    """Phase in degrees and gain of a split with its signs"""
    n1 = UNITS - n2
    phase = math.degrees(math.atan2(n2 * sin_sign, n1 * cos_sign)) % 360.0
    gain = math.hypot(n1, n2) / UNITS
    return phase + 0.0, gain


def from_split(phase_deg, n2, sin_sign, cos_sign):
    """Code of a split, with its ideal phase and gain taken from the decoded words"""
    t = t_word(n2)
    r_i, r_q = r_words(t, sin_sign, cos_sign)
    decoded = decode(t, r_i, r_q)
    ideal_phase, ideal_gain = ideal(*decoded)
    return Code(phase_deg, UNITS - n2, n2, t, r_i, r_q, ideal_phase, ideal_gain)


def code(phase_deg):
    """Code of one phase shift in degrees"""
    phase = wrap_phase(phase_deg)
    sin_phi, cos_phi = exact_sin_cos(phase)
    return from_split(phase, c2_units(phase), sign(sin_phi), sign(cos_phi))


def element_phases(angle_deg, elements, spacing):
    """Phase of every element of a uniform linear array, spacing in wavelengths"""
    if not (math.isfinite(angle_deg) and -90.0 <= angle_deg <= 90.0):
        raise ValueError(f"angle of arrival must lie between -90 and 90 degrees, not {angle_deg}")
    if isinstance(elements, bool) or not isinstance(elements, numbers.Integral) or elements < 1:
        raise ValueError(f"elements must be a whole number of at least 1, not {elements!r}")
    if not (math.isfinite(spacing) and spacing > 0):
        raise ValueError(f"spacing must be above zero, not {spacing}")

    step = -360.0 * spacing * math.sin(math.radians(angle_deg))
    return [wrap_phase(k * step) for k in range(elements)]


def array_codes(angle_deg, elements, spacing):
    return [code(phase) for phase in element_phases(angle_deg, elements, spacing)]


def all_codes():
    """The 128 codes of a full turn, in order of ideal phase from 0 degrees"""
    quadrants = (
        (range(0, UNITS), 1, 1),
        (range(UNITS, 0, -1), 1, -1),
        (range(0, UNITS), -1, -1),
        (range(UNITS, 0, -1), -1, 1),
    )
    codes = []
    for units, sin_sign, cos_sign in quadrants:
        for n2 in units:
            entry = from_split(0.0, n2, sin_sign, cos_sign)
            codes.append(replace(entry, phase_deg=entry.ideal_phase_deg))

    # check that the turn is complete and in order
    phases = [entry.ideal_phase_deg for entry in codes]
    if len({(entry.t, entry.r_i, entry.r_q) for entry in codes}) != 4 * UNITS:
        raise RuntimeError("the codes of a full turn are not distinct")
    if any(later <= earlier for earlier, later in zip(phases, phases[1:])):
        raise RuntimeError("the ideal phase does not increase over the turn")
    return codes


# printing

def array_text(angle_deg, codes):
    vector = []
    for entry in codes:
        sin_phi, cos_phi = exact_sin_cos(entry.phase_deg)
        vector.append(f"{cos_phi + 0.0:.3f}{sin_phi + 0.0:+.3f}j")
    lines = [
        "// ----- Capacitor DAC Control Code -----",
        f"// Configuration for AoA={angle_deg:g} degree",
        f"Angle of arrival: {float(angle_deg)}",
        f"Phase shift for antenna array: [{' '.join(vector)}]",
    ]
    for number, entry in enumerate(codes, start=1):
        lines += [
            "",
            f"Channel {number}: {entry.phase_deg:.1f} degree",
            f"Gain compensation: {1.0 / entry.ideal_gain:.3f}",
            f"Capacitor assignment: C1: {entry.n1} C2: {entry.n2}",
            f"T_I code: {entry.t}, T_Q code {entry.t}",
            f"R_I code: {entry.r_i}, R_Q code {entry.r_q}",
        ]
    lines.append("// -----")
    return "\n".join(lines)


def all_text(codes):
    lines = [f"{'index':>5} {'phase':>8} {'n1':>3} {'n2':>3} {'T':>6} {'R_I':>6} {'R_Q':>6} {'gain':>6}"]
    for index, entry in enumerate(codes):
        lines.append(f"{index:5d} {entry.ideal_phase_deg:8.3f} {entry.n1:3d} {entry.n2:3d} "
                     f"{entry.t:>6} {entry.r_i:>6} {entry.r_q:>6} {entry.ideal_gain:6.4f}")
    return "\n".join(lines)


# option types, each refusing what the array cannot take

def finite(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"not a finite number: {text!r}")
    return value


def angle(text):
    value = finite(text)
    if not -90.0 <= value <= 90.0:
        raise argparse.ArgumentTypeError(f"angle {value:g} degrees lies outside -90 to 90")
    return value


def positive_spacing(text):
    value = finite(text)
    if value <= 0:
        raise argparse.ArgumentTypeError(f"spacing {value:g} must be above zero")
    return value


def element_count(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a whole number: {text!r}") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"elements {value} must be at least 1")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cerise_shift.codegen",
                                     description="Print the T and R words of every element for an angle of arrival.")
    parser.add_argument("--angle", type=angle, help="angle of arrival in degrees, -90 to 90")
    parser.add_argument("--elements", type=element_count, default=4, help="number of array elements (4)")
    parser.add_argument("--spacing", type=positive_spacing, default=0.5,
                        help="element spacing in wavelengths (0.5)")
    parser.add_argument("--all", action="store_true", help="print the 128 codes of a full turn instead")
    parser.add_argument("--json", action="store_true", help="print JSON instead of text")
    args = parser.parse_args(argv)
    if args.angle is None and not args.all:
        parser.error("give --angle or --all")

    # print the full turn
    if args.all:
        codes = all_codes()
        if args.json:
            print(json.dumps([{"index": index, **asdict(entry)} for index, entry in enumerate(codes)], indent=1))
        else:
            print(all_text(codes))
        return 0

    # print the codes of the array
    codes = array_codes(args.angle, args.elements, args.spacing)
    if args.json:
        print(json.dumps([asdict(entry) for entry in codes], indent=1))
    else:
        print(array_text(args.angle, codes))
    return 0


if __name__ == "__main__":
    sys.exit(main())
