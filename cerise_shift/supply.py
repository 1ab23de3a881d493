"""Wiring resistance of supply nets"""

import argparse
import math
import pathlib
import sys
from dataclasses import dataclass

from cerise_shift.netlist import MOS_MODELS, OTHER_MODELS
from cerise_shift.reduce import ReduceError, matching, net_of, parse, port_resistances

NETS = ("VSS", "VDDH")
LIMIT_OHM = 10.0


@dataclass
class NetCount:
    """Resistance in ohm from a net's port to the farthest source or drain of each MOS device on the net"""

    net: str
    pieces: int
    resistors: int
    devices: list
    drives: dict

    def worst(self):
        return self.devices[0]

    def over(self, limit):
        return [device for device in self.devices if device[1] > limit]


def mos_terminals(network):
    """Drain and source node of every MOS device, by device name"""
    result = {}
    for name, terminals, rest in network.devices:
        model = rest[0].lower()
        if model in MOS_MODELS:
            if len(terminals) != 4:
                raise ReduceError(f"MOS device {name} has {len(terminals)} terminals, not D G S B")
            result[name] = (terminals[0], terminals[2])
        elif model not in OTHER_MODELS:
            raise ReduceError(f"device {name} calls {rest[0]}, which is no kit device of a flat netlist")
    return result


def check_resistors(network):
    # Refuse a resistor between two nets, because every piece of a net must carry the net's name for the count to
    # find all of its paths.
    for first, second, amount in network.resistors:
        if net_of(first) != net_of(second):
            spell = network.spelling
            raise ReduceError(f"a resistor of {amount:g} ohm joins {spell[first]} and {spell[second]}, which lie on "
                              f"different nets")


def count_net(network, net, terminals):
    key = net.lower()
    if key not in network.ports:
        raise ReduceError(f"{net} is not a port of {network.name}, so it has no port node")

    # resistors and device terminals of the net
    own = [(first, second, amount) for first, second, amount in network.resistors if net_of(first) == key]
    on_net = {name: [node for node in nodes if net_of(node) == key] for name, nodes in terminals.items()}
    on_net = {name: nodes for name, nodes in on_net.items() if nodes}
    if not on_net:
        raise ReduceError(f"no MOS source or drain lies on {net}")

    # resistance from the port to each terminal
    nodes = sorted({node for found in on_net.values() for node in found})
    resistance = dict(zip(nodes, port_resistances(own, key, nodes)))

    # farthest terminal of each device, worst device first, and the net that each device drives from it: that of its
    # other source or drain terminal
    devices = []
    drives = {}
    for name, found in on_net.items():
        node = max(found, key=lambda item: resistance[item])
        devices.append((name, resistance[node], network.spelling[node]))
        drives[name] = {net_of(other) for other in terminals[name] if net_of(other) != key} or {key}
    devices.sort(key=lambda device: (-device[1], device[0]))
    pieces = {node for first, second, _ in own for node in (first, second)} | set(nodes) | {key}
    return NetCount(network.spelling[key], len(pieces), len(own), devices, drives)


def drivers(count, patterns):
    """The count of a net cut to the devices that drive a net named by the patterns, worst first; a pattern that
    names no net driven from this net fails"""
    driven = {net for nets in count.drives.values() for net in nets}
    chosen = matching(driven, patterns, f"--driver (on {count.net})")
    devices = [device for device in count.devices if count.drives[device[0]] & chosen]
    return NetCount(count.net, count.pieces, count.resistors, devices,
                    {name: count.drives[name] for name, _, _ in devices})


def plural(number, word):
    return f"{number} {word}" if number == 1 else f"{number} {word}s"


def ohm(value):
    return "open" if math.isinf(value) else f"{value:.3f} ohm"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=pathlib.Path, help="Magic's flat RC netlist of one cell")
    parser.add_argument("--net", action="append", metavar="NET",
                        help=f"net to count, once for each net (default {' '.join(NETS)})")
    parser.add_argument("--limit", type=float, default=LIMIT_OHM,
                        help="greatest resistance from the port to a device, in ohm (default %(default)g)")
    parser.add_argument("--driver", action="append", metavar="PATTERN",
                        help="count only the devices whose other source or drain lies on a net that the shell "
                        "pattern names, case-insensitive (P1T, SEL*), once for each pattern; every pattern must "
                        "name a net driven from each counted net")
    args = parser.parse_args(argv)
    nets = list(dict.fromkeys(args.net or NETS))

    # read the netlist
    try:
        if not math.isfinite(args.limit) or args.limit <= 0:
            raise ReduceError(f"--limit {args.limit:g} is not a resistance")
        network = parse(args.source.read_text())
        check_resistors(network)
        terminals = mos_terminals(network)
    except (OSError, UnicodeDecodeError, ReduceError) as error:
        print(f"{args.source}: {error}", file=sys.stderr)
        return 2
    print(f"{network.name}: {plural(len(network.resistors), 'resistor')}, {plural(len(terminals), 'MOS device')}, "
          f"limit {args.limit:g} ohm")

    # count each net
    code = 0
    counts = []
    for net in nets:
        try:
            count = count_net(network, net, terminals)
            if args.driver:
                count = drivers(count, args.driver)
        except ReduceError as error:
            print(f"{args.source}: {error}", file=sys.stderr)
            code = 2
            continue
        name, worst, node = count.worst()
        driving = f" driving {' '.join(args.driver)}" if args.driver else ""
        print(f"{count.net}: {plural(len(count.devices), 'device')}{driving}, {plural(count.pieces, 'piece')}, "
              f"{plural(count.resistors, 'resistor')}, worst {ohm(worst)} at {name} ({node})")
        counts.append(count)

    # list every device over the limit
    for count in counts:
        over = count.over(args.limit)
        if not over:
            print(f"{count.net}: PASS, every device within {args.limit:g} ohm")
            continue
        code = max(code, 1)
        opens = sum(1 for _, resistance, _ in over if math.isinf(resistance))
        print(f"{count.net}: FAIL, {len(over)} of {len(count.devices)} devices over {args.limit:g} ohm"
              + (f", {opens} with no resistor path from the port (open)" if opens else ""))
        for name, resistance, node in over:
            print(f"  {name:<8} {ohm(resistance):>14}  {node}")
    return code


if __name__ == "__main__":
    sys.exit(main())
