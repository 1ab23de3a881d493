"""Top-plate parasitics of the extracted unit array"""

import argparse
import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cerise_shift.primitives.mim import unit_capacitance_ff  # noqa: E402

NETLIST = ROOT / "build" / "extracted" / "mim_array.spice"
TOP = "TOP"
UNITS = 32

# area factor of cap_cmim in the cap section of each corner
AREA_FACTOR = {"tt": 1.0, "ss_hot": 1.1, "ff_cold": 0.9}

SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(Exception):
    pass


def value_of(text):
    """A SPICE number in F, with or without a scale suffix"""
    match = re.fullmatch(r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)([afpnum]?)", text)
    if not match:
        raise NetlistError(f"not a capacitance: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def read_netlist(text):
    """The units under each group and every capacitor on TOP, from a flat extracted subcircuit"""
    units, couplings = {}, {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].startswith("."):
            continue
        kind = fields[0][0].upper()

        # count units by the net of their bottom plate
        if kind == "X" and "cap_cmim" in fields:
            if len(fields) < 4:
                raise NetlistError(f"line {number}: a cap_cmim without its two nets")
            top, bottom = fields[1], fields[2]
            if top == TOP:
                units[bottom] = units.get(bottom, 0) + 1
            continue

        # add up the capacitors that touch TOP
        if kind == "C":
            if len(fields) < 4:
                raise NetlistError(f"line {number}: a capacitor without its value")
            first, second, value = fields[1], fields[2], value_of(fields[3])
            if TOP in (first, second) and first != second:
                other = second if first == TOP else first
                couplings[other] = couplings.get(other, 0.0) + value
            continue
        if kind in "RX":
            continue
        raise NetlistError(f"line {number}: unparsed element {fields[0]}")
    if not units:
        raise NetlistError("no cap_cmim unit has its top plate on TOP")
    if sum(units.values()) != UNITS:
        raise NetlistError(f"{sum(units.values())} units on TOP, not {UNITS}")
    return units, couplings


def budget(units, couplings, side_um, area_factor):
    """Each group's capacitance, C_p, the gain in dB and each group's weight error in %"""
    unit = unit_capacitance_ff(side_um, area_factor) * 1e-15
    groups = {net: count * unit + couplings.get(net, 0.0) for net, count in units.items()}
    parasitic = sum(value for net, value in couplings.items() if net not in units)
    total = sum(groups.values())
    gain_db = 20 * math.log10(total / (total + parasitic))
    errors = {net: 100 * ((groups[net] / total) / (units[net] / UNITS) - 1) for net in units}
    return groups, parasitic, gain_db, errors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", type=pathlib.Path, default=NETLIST)
    parser.add_argument("--side-um", type=float, default=5.72)
    args = parser.parse_args(argv)
    if not args.netlist.is_file():
        print(f"{args.netlist} is missing; run signoff extract first", file=sys.stderr)
        return 1
    try:
        units, couplings = read_netlist(args.netlist.read_text())
    except NetlistError as error:
        print(f"{args.netlist}: {error}", file=sys.stderr)
        return 1

    # list what TOP sees
    print(f"capacitance on TOP in {args.netlist}")
    for net, value in sorted(couplings.items(), key=lambda item: -item[1]):
        role = f"group of {units[net]}" if net in units else "C_p"
        print(f"  {net:18s} {value * 1e15:8.3f} fF  {role}")

    # gain and weights at each corner
    for corner, factor in AREA_FACTOR.items():
        groups, parasitic, gain_db, errors = budget(units, couplings, args.side_um, factor)
        worst = max(errors, key=lambda net: abs(errors[net]))
        print(f"{corner}: C_total {sum(groups.values()) * 1e12:.4f} pF, C_p {parasitic * 1e15:.2f} fF, "
              f"gain {gain_db:.4f} dB, worst weight error {errors[worst]:+.3f} % ({worst})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
