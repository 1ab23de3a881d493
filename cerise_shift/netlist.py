"""Transistor count of a hierarchical netlist"""

import argparse
import pathlib
import re
import sys

# kit device models that count as transistors, and those that do not
MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
OTHER_MODELS = ("cap_cmim", "rsil", "rppd", "rhigh")


class NetlistError(Exception):
    pass


def subcircuits(text):
    """Body lines of every .subckt, by lower-case name, with continuation lines joined"""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    bodies, current = {}, None
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"line {number}: .subckt {fields[1]} inside .subckt {current}")
            current = fields[1].lower()
            bodies[current] = []
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"line {number}: .ends outside a subcircuit")
            current = None
        elif current is not None:
            bodies[current].append(fields)
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return bodies


def multiplier(fields):
    for field in fields:
        match = re.fullmatch(r"m=(\d+)", field.lower())
        if match:
            return int(match.group(1))
    return 1


def count(bodies, name, seen=()):
    """Transistors of one subcircuit and everything below it; a multiplier m counts m devices"""
    name = name.lower()
    if name not in bodies:
        raise NetlistError(f"no subcircuit {name}")
    if name in seen:
        raise NetlistError(f"subcircuit {name} contains itself")
    total = 0
    for fields in bodies[name]:
        element = fields[0][0].lower()
        if element == "m":
            total += multiplier(fields)
        elif element == "x":
            positional = [field.lower() for field in fields[1:] if "=" not in field]
            if not positional:
                raise NetlistError(f"{fields[0]} in {name} names no subcircuit")
            model = positional[-1]
            if model in MOS_MODELS:
                total += multiplier(fields)
            elif model in bodies:
                total += multiplier(fields) * count(bodies, model, (*seen, name))
            elif model not in OTHER_MODELS:
                raise NetlistError(f"{fields[0]} in {name} calls {model}, neither a kit device nor a subcircuit here")
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=pathlib.Path)
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    try:
        total = count(subcircuits(args.netlist.read_text()), args.cell)
    except (OSError, NetlistError) as error:
        print(f"{args.netlist}: {error}", file=sys.stderr)
        return 1
    print(f"{args.cell}: {total} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
