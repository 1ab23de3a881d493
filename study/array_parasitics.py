"""Top-plate parasitics of the extracted unit array and channel"""

import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cerise_shift.primitives.mim import unit_capacitance_ff  # noqa: E402

NETLIST = ROOT / "build" / "extracted" / "mim_array.spice"
CHANNEL = ROOT / "build" / "extracted" / "iq_channel.spice"
STUDY_DIR = ROOT / "build" / "study" / "top_switch"
TOP = "TOP"
UNITS = 32

# top-plate nodes of the channel, the benches' load on each, and the channel's share of the C_p budget at ff_cold
NODES = ("OP", "ON")
LOAD = 10e-15
LIMIT = 32e-15

# the switch is simulated off (gate at VSS) with both diffusions at VCMT, the top plate's level when held
VCMT = 1.0
PROBE_HZ = 1e6
MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
NGSPICE = "ngspice"
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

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


def base_net(name):
    """The net that an RC-extracted piece belongs to (ON__label72xt1 is a piece of ON); Magic writes inner nets in
    lower case"""
    return name.split("__")[0].upper()


def read_channel(text, nodes=NODES):
    """Units under each group, capacitors to every other net and the MOS devices on each top-plate node of a flat
    RC-extracted channel"""
    result = {node: {"units": {}, "couplings": {}, "devices": []} for node in nodes}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].startswith("."):
            continue
        if fields[0].startswith("+"):
            raise NetlistError(f"line {number}: a continued line, which this reader does not join")
        kind = fields[0][0].upper()

        # count units by the group of their bottom plate
        if kind == "X" and "cap_cmim" in fields:
            if len(fields) < 4:
                raise NetlistError(f"line {number}: a cap_cmim without its two nets")
            top, bottom = base_net(fields[1]), base_net(fields[2])
            if top in result:
                units = result[top]["units"]
                units[bottom] = units.get(bottom, 0) + 1
            continue

        # keep every MOS with a diffusion on a node
        if kind == "X" and any(model in fields for model in MOS_MODELS):
            if len(fields) < 6 or fields[5] not in MOS_MODELS:
                raise NetlistError(f"line {number}: a MOS without its four nets and model")
            for node in {base_net(fields[1]), base_net(fields[3])} & set(result):
                result[node]["devices"].append(fields)
            continue
        if kind == "X" and {base_net(field) for field in fields[1:]} & set(result):
            raise NetlistError(f"line {number}: a device on a top-plate node that is neither a unit nor a MOS")

        # add up the capacitors between a node and other nets
        if kind == "C":
            if len(fields) < 4:
                raise NetlistError(f"line {number}: a capacitor without its value")
            first, second, value = base_net(fields[1]), base_net(fields[2]), value_of(fields[3])
            for node, other in ((first, second), (second, first)):
                if node in result and other != node:
                    couplings = result[node]["couplings"]
                    couplings[other] = couplings.get(other, 0.0) + value
            continue
        if kind in "RX":
            continue
        raise NetlistError(f"line {number}: unparsed element {fields[0]}")

    # every node holds a whole array and its switch
    for node, found in result.items():
        if sum(found["units"].values()) != UNITS:
            raise NetlistError(f"{sum(found['units'].values())} units on {node}, not {UNITS}")
        if not found["devices"]:
            raise NetlistError(f"no switch on {node}")
    return result


def switch_deck(devices, node, section, temperature):
    """ngspice deck that drives the node with a 1 V AC source over VCMT, the switch off, and prints its capacitance"""
    models = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    lines = [f"* top-plate switch on {node}", f".lib {models}/cornerMOShv.lib {section}", f".temp {temperature}"]
    for k, fields in enumerate(devices):
        nets = ["top" if base_net(fields[1]) == node else "vcmt", "gate",
                "top" if base_net(fields[3]) == node else "vcmt", "0"]
        lines.append(" ".join([f"X{k}", *nets, *fields[5:]]))
    lines += [f"Vtop top 0 dc {VCMT} ac 1", "Vgate gate 0 0", f"Vvcmt vcmt 0 {VCMT}", ".control",
              f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}", f"let cap = -imag(i(vtop)) / (2 * pi * {PROBE_HZ:g})",
              "print cap", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate_switch(devices, node, section="mos_ff", temperature=-40, folder=STUDY_DIR):
    """Capacitance that the off switch adds to a node, by an AC run of its extracted devices"""
    if shutil.which(NGSPICE) is None:
        raise NetlistError(f"{NGSPICE} is not on the path")
    run_dir = pathlib.Path(folder) / f"{node.lower()}_{section}"
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "switch.spice").write_text(switch_deck(devices, node, section, temperature))
    # the kit's .spiceinit, with ngspice held to one thread
    kit = (PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (run_dir / ".spiceinit").write_text(kit + "set num_threads=1\n")
    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
    result = subprocess.run([NGSPICE, "-b", "switch.spice"], cwd=run_dir, env=environment, capture_output=True,
                            text=True, timeout=300)
    match = re.search(r"^cap\s*=\s*(\S+)", result.stdout, re.MULTILINE)
    if result.returncode != 0 or match is None:
        raise NetlistError(f"ngspice gave no capacitance for the switch on {node} (see {run_dir})")
    return float(match[1])


def node_budget(found, array_parasitic, switch, side_um, area_factor):
    """C_p of one top-plate node, split into the array, the switch, the wiring and the load, and the gain it gives"""
    units, couplings = found["units"], found["couplings"]
    unit = unit_capacitance_ff(side_um, area_factor) * 1e-15
    total = sum(count * unit + couplings.get(net, 0.0) for net, count in units.items())
    extracted = sum(value for net, value in couplings.items() if net not in units)
    parts = {"array": array_parasitic, "switch": switch, "wiring": extracted - array_parasitic, "load": LOAD}
    parasitic = sum(parts.values())
    return parts, parasitic, 20 * math.log10(total / (total + parasitic))


def worst_node(budgets):
    """The node with the most C_p"""
    return max(budgets, key=lambda node: budgets[node][1])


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
    parser.add_argument("--channel", nargs="?", type=pathlib.Path, const=CHANNEL,
                        help="also split C_p of each top-plate node of the extracted channel, at ff_cold")
    args = parser.parse_args(argv)
    for path in [args.netlist] + ([args.channel] if args.channel else []):
        if not path.is_file():
            print(f"{path} is missing; run signoff extract first", file=sys.stderr)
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
    if args.channel is None:
        return 0
    array_parasitic = sum(value for net, value in couplings.items() if net not in units)
    return channel_report(args.channel, array_parasitic, args.side_um, simulate_switch)


def channel_report(path, array_parasitic, side_um, simulate):
    """Print C_p of each top-plate node at ff_cold with its split, and fail when the worse node is over the limit"""
    try:
        nodes = read_channel(pathlib.Path(path).read_text())
        switches = {node: simulate(found["devices"], node) for node, found in nodes.items()}
    except NetlistError as error:
        print(f"{path}: {error}", file=sys.stderr)
        return 1
    print(f"C_p of each top-plate node in {path} at ff_cold, in fF")
    print(f"  {'node':6s} {'array':>7s} {'switch':>7s} {'wiring':>7s} {'load':>7s} {'total':>7s}  gain")
    budgets = {}
    for node, found in nodes.items():
        budgets[node] = node_budget(found, array_parasitic, switches[node], side_um, AREA_FACTOR["ff_cold"])
        parts, parasitic, gain_db = budgets[node]
        figures = " ".join(f"{parts[name] * 1e15:7.2f}" for name in ("array", "switch", "wiring", "load"))
        print(f"  {node:6s} {figures} {parasitic * 1e15:7.2f}  {gain_db:.4f} dB")
    worst = worst_node(budgets)
    parasitic = budgets[worst][1]
    verdict = "within" if parasitic <= LIMIT else "over"
    print(f"worst node {worst}: C_p {parasitic * 1e15:.2f} fF, {verdict} the limit of {LIMIT * 1e15:g} fF, "
          f"gain {budgets[worst][2]:.4f} dB at ff_cold")
    return 0 if parasitic <= LIMIT else 1


if __name__ == "__main__":
    sys.exit(main())
