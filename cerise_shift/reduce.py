"""RC reduction of an extracted cell"""

import argparse
import fnmatch
import heapq
import math
import pathlib
import re
import sys
from dataclasses import dataclass, field

import numpy as np

# nets whose resistor network is shorted to one node, none unless asked
MERGED_NETS = ()

# Nets of the reset path (the top plates, the bottom plates of both arrays, the inputs and the top-plate reference)
# keep every piece, resistor and device, because the memory is exponential in the reset time constant.
RESET_NETS = ("OP", "ON", "PB*", "NB*", "AP", "AN", "BP", "BN", "VCMT")

# Every device with a terminal on a net of the clock path's instance stays a device of its own, because the kit's MOS
# subcircuits draw mismatch per instance in netlist order and m does not scale the width and length term.
CLOCK_PREFIX = "xclk_"

# nets whose pieces are shorted and whose fingers are joined, none until a second simulation allows them
JOINED_NETS = ()

THRESHOLD_PS = 1.0
MAX_DEGREE = 6

# resistors below this are shorted inside a net that --join allows, which joins the fingers that Magic writes as
# devices of their own; fingers whose terminals then meet become one device with m fingers
JOIN_OHM = 50.0

# supply nets that are not merged keep their resistor networks, which carry the drop of the drivers' current, so
# their pieces are joined only across much smaller resistors
SUPPLY_NETS = ("VSS", "VDDH")
SUPPLY_OHM = 0.0

# the diffusion geometry of a device, which a joined device takes as the mean of its fingers
GEOMETRY = ("ad", "as", "pd", "ps")

# Sharing a piece's coupling capacitors among its neighbours adds node pairs, which cost more CPU than the piece
# saves, so by default a piece is eliminated only when the network gains no pairs.
FILL = 0

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)

# terminals of each device letter, None for a subcircuit call whose model is its last positional field
DEVICE_TERMINALS = {"x": None, "m": 4}


class ReduceError(Exception):
    pass


@dataclass
class Network:
    """One subcircuit of R, C and device lines, with nodes keyed in lower case as ngspice reads them"""

    name: str
    ports: list
    header: list
    devices: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    spelling: dict = field(default_factory=dict)

    def node(self, name):
        key = name.lower()
        self.spelling.setdefault(key, name)
        return key

    def nodes(self):
        result = set(self.ports)
        for _, terminals, _ in self.devices:
            result.update(terminals)
        for first, second, _ in self.resistors + self.capacitors:
            result.update((first, second))
        return result


def number(text, line):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ReduceError(f"line {line}: {text!r} is not a number")
    result = float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)
    if not math.isfinite(result):
        raise ReduceError(f"line {line}: {text!r} is not a finite number")
    return result


def net_of(node):
    """Net of a node, where a piece NET__* belongs to NET"""
    return node.split("__", 1)[0]


def is_piece(node):
    return "__" in node


def parse(text):
    """The one subcircuit of a flat extracted netlist"""
    lines = []
    for line_number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+"):
            if not lines:
                raise ReduceError(f"line {line_number}: continuation with no line before it")
            lines[-1][1].append(line)
            lines[-1][2].extend(line[1:].split())
        else:
            lines.append((line_number, [line], line.split()))

    network = None
    ended = False
    for line_number, physical, fields in lines:
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()

        # subcircuit frame
        if keyword == ".subckt":
            if network is not None:
                raise ReduceError(f"line {line_number}: a second .subckt")
            if len(fields) < 2:
                raise ReduceError(f"line {line_number}: .subckt without a name")
            network = Network(fields[1], [], physical)
            network.ports = [network.node(port) for port in fields[2:] if "=" not in port]
            continue
        if keyword == ".ends":
            if network is None or ended:
                raise ReduceError(f"line {line_number}: .ends outside a subcircuit")
            ended = True
            continue
        if keyword == ".end" and ended:
            continue
        if network is None or ended:
            raise ReduceError(f"line {line_number}: {fields[0]} outside the subcircuit")

        # resistors and capacitors
        letter = keyword[0]
        if letter in "rc":
            if len(fields) != 4:
                raise ReduceError(f"line {line_number}: expected '{fields[0]} node node value', got {len(fields)} fields")
            first, second = network.node(fields[1]), network.node(fields[2])
            amount = number(fields[3], line_number)
            if first == second:
                raise ReduceError(f"line {line_number}: {fields[0]} has both ends on {fields[1]}")
            if letter == "r" and amount <= 0:
                raise ReduceError(f"line {line_number}: resistor {fields[0]} of {fields[3]} ohm")
            if letter == "c" and amount < 0:
                raise ReduceError(f"line {line_number}: negative capacitor {fields[0]}")
            (network.resistors if letter == "r" else network.capacitors).append((first, second, amount))
            continue

        # devices
        if letter not in DEVICE_TERMINALS:
            raise ReduceError(f"line {line_number}: cannot read {fields[0]!r}")
        positional = [index for index, item in enumerate(fields[1:], start=1) if "=" not in item]
        count = DEVICE_TERMINALS[letter]
        count = len(positional) - 1 if count is None else count
        if count < 1 or positional[:count + 1] != list(range(1, count + 2)):
            raise ReduceError(f"line {line_number}: device {fields[0]} lacks its terminals or model")
        terminals = [network.node(item) for item in fields[1:count + 1]]
        network.devices.append((fields[0], terminals, fields[count + 1:]))

    if network is None:
        raise ReduceError("no .subckt in the netlist")
    if not ended:
        raise ReduceError(f"subcircuit {network.name} has no .ends")
    return network


class Graph:
    """Conductances and capacitances between nodes, parallel elements summed"""

    def __init__(self):
        self.conductance = {}
        self.capacitance = {}

    @staticmethod
    def _add(table, first, second, amount):
        table.setdefault(first, {})
        table.setdefault(second, {})
        table[first][second] = table[first].get(second, 0.0) + amount
        table[second][first] = table[second].get(first, 0.0) + amount

    def add_conductance(self, first, second, amount):
        self._add(self.conductance, first, second, amount)

    def add_capacitance(self, first, second, amount):
        self._add(self.capacitance, first, second, amount)

    def time_constant(self, node):
        total = sum(self.conductance.get(node, {}).values())
        return sum(self.capacitance.get(node, {}).values()) / total if total > 0 else math.inf

    def joined(self, first, second):
        return second in self.conductance.get(first, {}) or second in self.capacitance.get(first, {})

    def fill_in(self, node):
        """Node pairs that eliminating the node joins for the first time, less the pairs that go with it"""
        resistive = list(self.conductance[node])
        coupled = list(self.capacitance.get(node, {}))
        new = set()
        for i, first in enumerate(resistive):
            for second in resistive[i + 1:] + coupled:
                if not self.joined(first, second):
                    new.add(frozenset((first, second)))
        return len(new) - len(set(resistive) | set(coupled))

    def eliminate(self, node):
        """Replace a node by conductances and capacitances among its resistive neighbours"""
        neighbours = list(self.conductance.pop(node).items())
        couplings = list(self.capacitance.pop(node, {}).items())
        for other, _ in neighbours:
            del self.conductance[other][node]
        for other, _ in couplings:
            del self.capacitance[other][node]
        total = sum(amount for _, amount in neighbours)

        # star to mesh
        for i, (first, first_amount) in enumerate(neighbours):
            for second, second_amount in neighbours[i + 1:]:
                self.add_conductance(first, second, first_amount * second_amount / total)

        # share each coupling among the neighbours
        for other, amount in couplings:
            for neighbour, neighbour_amount in neighbours:
                self.add_capacitance(neighbour, other, amount * neighbour_amount / total)

    @staticmethod
    def pairs(table):
        return [(first, second, amount) for first, row in table.items() for second, amount in row.items()
                if first < second]

    def nodes(self):
        return {node for table in (self.conductance, self.capacitance) for node, row in table.items() if row}


@dataclass
class Report:
    nodes: tuple = (0, 0)
    resistors: tuple = (0, 0)
    capacitors: tuple = (0, 0)
    capacitance: tuple = (0.0, 0.0)
    nets: dict = field(default_factory=dict)
    eliminated: int = 0
    joined: int = 0
    joined_ohm: tuple = (0.0, "")
    dropped: float = 0.0
    devices: tuple = (0, 0)
    kept: dict = field(default_factory=lambda: {"degree": 0, "fill": 0, "coupled": 0})
    protected: dict = field(default_factory=lambda: {"reset": 0, "clock": 0})
    allowed: int = 0


def port_resistances(resistors, port, terminals):
    """DC resistance from the port to each terminal through the given resistors, infinite where none leads"""
    neighbours = {}
    for first, second, amount in resistors:
        neighbours.setdefault(first, []).append(second)
        neighbours.setdefault(second, []).append(first)

    # nodes that the port reaches
    reached, frontier = {port}, [port]
    while frontier:
        for other in neighbours.get(frontier.pop(), []):
            if other not in reached:
                reached.add(other)
                frontier.append(other)
    nodes = sorted(reached - {port})
    index = {node: i for i, node in enumerate(nodes)}

    # ground the port and drive each reached terminal with 1 A
    laplacian = np.zeros((len(nodes), len(nodes)))
    for first, second, amount in resistors:
        for node, other in ((first, second), (second, first)):
            if node in index:
                laplacian[index[node], index[node]] += 1.0 / amount
                if other in index:
                    laplacian[index[node], index[other]] -= 1.0 / amount
    driven = [node for node in dict.fromkeys(terminals) if node in index]
    drive = np.zeros((len(nodes), len(driven)))
    drive[[index[node] for node in driven], range(len(driven))] = 1.0
    voltages = np.linalg.solve(laplacian, drive) if driven else drive
    found = {node: float(voltages[index[node], k]) for k, node in enumerate(driven)}
    return [0.0 if node == port else found.get(node, math.inf) for node in terminals]


@dataclass
class NetSummary:
    """Pieces and resistors of one net, and the resistance from its port to its device terminals in ohm"""

    nodes: int
    resistors: int
    least: float
    median: float
    greatest: float
    merged: bool


def summarise(network, net, terminals, merged):
    own = [(first, second, amount) for first, second, amount in network.resistors
           if net_of(first) == net and net_of(second) == net]
    pieces = {node for node in network.nodes() if net_of(node) == net}
    shared = sorted(node for node in terminals if net_of(node) == net)
    resistances = port_resistances(own, net, shared) if shared else [math.nan]
    return NetSummary(len(pieces), len(own), min(resistances), float(np.median(resistances)), max(resistances), merged)


def matching(nets, patterns, option, reset=frozenset()):
    """Nets that the patterns name, case-insensitive, less those of the reset path; a pattern that names no net, or
    only nets of the reset path, fails"""
    found = set()
    for pattern in patterns:
        named = {net for net in nets if fnmatch.fnmatchcase(net, pattern.lower())}
        if not named:
            raise ReduceError(f"{option} {pattern} matches no net of the netlist")
        if not named - reset:
            raise ReduceError(f"{option} {pattern} names only nets of the reset path")
        found |= named - reset
    return found


def join_pieces(resistors, limit, rename):
    """Map of each piece joined by resistors below the limit of its net to one node of its group, a port or net name
    where the group holds one, and the greatest resistance from a group's node to its farthest piece with the node"""
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    shorted = []
    for first, second, amount in resistors:
        first, second = rename(first), rename(second)
        if first == second:
            continue
        if net_of(first) != net_of(second):
            if amount < max(limit(net_of(first)), limit(net_of(second))):
                raise ReduceError(f"a resistor of {amount:g} ohm joins nets {net_of(first)} and {net_of(second)}")
            continue
        if amount >= limit(net_of(first)):
            continue
        shorted.append((first, second, amount))
        first, second = find(first), find(second)
        if first == second:
            continue

        # a node that is no piece names the group, otherwise the least name, so that the output does not depend on
        # the order of the lines
        if is_piece(first) == is_piece(second):
            if not is_piece(first):
                raise ReduceError(f"a resistor of {amount:g} ohm joins {first} and {second}")
            first, second = sorted((first, second))
        elif is_piece(first):
            first, second = second, first
        parent[second] = first

    # resistance through the shorted resistors from each group's node to the farthest piece of the group
    groups = {}
    for first, second, amount in shorted:
        groups.setdefault(find(first), []).append((first, second, amount))
    greatest = (0.0, "")
    for node, own in groups.items():
        pieces = sorted({piece for first, second, _ in own for piece in (first, second)} - {node})
        greatest = max(greatest, (max(port_resistances(own, node, pieces)), node))
    target = {node: find(node) for node in parent if find(node) != node}
    return target, len(shorted), greatest


def join_devices(devices, rename, allowed):
    """Devices whose four terminals meet after renaming, whose parameters agree and whose terminals the allowed
    function accepts, as one device with m of them and the mean diffusion geometry. The source and drain of a finger
    may be either way round. Every device line comes out at the position of its first finger, and a device that is
    not joined comes out as it went in."""
    swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
    groups = {}
    for position, (name, terminals, rest) in enumerate(devices):
        renamed = [rename(node) for node in terminals]
        parameters = [(key.lower(), value) for key, value in (item.split("=", 1) for item in rest if "=" in item)]
        keys = [key for key, _ in parameters]
        joinable = (len(terminals) == 4 and len(rest) == len(parameters) + 1 and "m" not in keys
                    and all(key in keys for key in GEOMETRY) and allowed(terminals))
        if not joinable:
            groups[(position,)] = [(name, renamed, rest, None, False)]
            continue

        # key each finger in one orientation, in which a finger drawn the other way round has its drain geometry
        # on the source side
        drain, gate, source, bulk = renamed
        flipped = source < drain
        if flipped:
            drain, source = source, drain
        fixed = tuple(sorted((key, value) for key, value in parameters if key not in GEOMETRY))
        groups.setdefault((rest[0], fixed, drain, gate, source, bulk), []).append(
            (name, renamed, rest, parameters, flipped))

    joined = []
    for members in groups.values():
        name, terminals, rest, parameters, flipped = members[0]
        if len(members) == 1:
            joined.append((name, terminals, rest))
            continue

        # mean geometry in the orientation of the first finger
        sums = dict.fromkeys(GEOMETRY, 0.0)
        for member_name, _, _, member_parameters, member_flipped in members:
            for key, value in member_parameters:
                if key in GEOMETRY:
                    sums[swap[key] if member_flipped != flipped else key] += number(value, member_name)
        items = [f"{key}={sums[key] / len(members):.6g}" if key in GEOMETRY else f"{key}={value}"
                 for key, value in parameters]
        joined.append((name, terminals, [rest[0], *items, f"m={len(members)}"]))
    return joined


def reduce(network, merged_nets=MERGED_NETS, threshold_ps=THRESHOLD_PS, max_degree=MAX_DEGREE, fill=FILL,
           shown_nets=(), join_ohm=0.0, supply_nets=(), supply_ohm=0.0, reset_nets=RESET_NETS,
           clock_prefix=CLOCK_PREFIX, joined_nets=JOINED_NETS):
    """Merge the named nets to one node each, join pieces of the allowed nets across resistors below join_ohm with
    the fingers that then meet, and eliminate fast inner nodes off the reset path, giving the graph, the renaming of
    device terminals and a report; the joined devices replace those of the network"""
    report = Report()
    before = network.nodes()
    terminals = {node for _, nodes, _ in network.devices for node in nodes}

    # nets of the reset path and the clock path, and the nets that may be merged or joined
    present = {net_of(node) for node in before}
    reset = matching(present, reset_nets, "--reset")
    clock = {net for net in present if net.startswith(clock_prefix.lower())} if clock_prefix else set()
    if clock_prefix and not clock:
        raise ReduceError(f"--clock-prefix {clock_prefix} starts no net of the netlist")
    merged = matching(present, merged_nets, "--merge", reset)
    allowed = matching(present, joined_nets, "--join", reset)

    # take a join threshold of 0 to join nothing, not even fingers that meet already
    if join_ohm <= 0:
        allowed = set()
    supply = {name.lower() for name in supply_nets}

    # map every node of a merged net to the net's own name
    target = {node: net_of(node) for node in before if net_of(node) in merged}

    # join the pieces of each allowed net across its smallest resistors
    def limit(net):
        if net not in allowed:
            return 0.0
        return supply_ohm if net in supply else join_ohm

    joined, report.joined, report.joined_ohm = join_pieces(network.resistors, limit,
                                                           lambda node: target.get(node, node))
    target = {node: joined.get(target.get(node, node), target.get(node, node)) for node in before}
    target = {node: other for node, other in target.items() if node != other}

    # resistance from each port to its devices, of the merged nets and of those asked for
    for net in sorted(merged) + sorted({name.lower() for name in shown_nets} & present - merged):
        network.node(net)
        report.nets[network.spelling[net]] = summarise(network, net, terminals, net in merged)

    def rename(node):
        return target.get(node, node)

    # build the graph
    graph = Graph()
    for first, second, amount in network.resistors:
        first, second = rename(first), rename(second)
        if first != second:
            graph.add_conductance(first, second, 1.0 / amount)
    for first, second, amount in network.capacitors:
        first, second = rename(first), rename(second)
        if first == second:
            if net_of(first) in merged:
                raise ReduceError(f"a capacitor of {amount:g} F joins two nodes of merged net {first}")
            report.dropped += amount
            continue
        graph.add_capacitance(first, second, amount)

    # eliminate the fastest candidate first, while one is below the threshold
    keep = set(network.ports) | {rename(node) for node in terminals}
    candidates = {node for node in graph.conductance if is_piece(node) and node not in keep
                  and net_of(node) not in reset}
    queue = [(graph.time_constant(node), node) for node in candidates]
    heapq.heapify(queue)
    while queue:
        time_constant, node = heapq.heappop(queue)
        if node not in candidates or time_constant != graph.time_constant(node):
            continue
        if time_constant >= threshold_ps * 1e-12:
            break
        candidates.discard(node)
        neighbours = list(graph.conductance[node])

        # keep nodes whose elimination would grow the matrix or lose capacitance
        if len(neighbours) > max_degree:
            report.kept["degree"] += 1
            continue
        if any(other in graph.conductance[node] for other in graph.capacitance.get(node, {})):
            report.kept["coupled"] += 1
            continue
        if graph.fill_in(node) > fill:
            report.kept["fill"] += 1
            continue

        graph.eliminate(node)
        report.eliminated += 1
        for neighbour in neighbours:
            if neighbour in candidates:
                heapq.heappush(queue, (graph.time_constant(neighbour), neighbour))

    # count the devices that stay alone for the reset path and the clock path
    for _, nodes, _ in network.devices:
        nets = [net_of(node) for node in nodes]
        if any(net in clock for net in nets):
            report.protected["clock"] += 1
        elif len(nets) == 4 and (nets[0] in reset or nets[2] in reset):
            report.protected["reset"] += 1

    # join the fingers whose terminals now meet, on allowed nets only
    def joinable(nodes):
        nets = [net_of(node) for node in nodes]
        if any(net in clock for net in nets) or nets[0] in reset or nets[2] in reset:
            return False
        return all(net in allowed for net in nets)

    devices = len(network.devices)
    network.devices = join_devices(network.devices, rename, joinable)
    report.devices = (devices, len(network.devices))
    report.allowed = len(allowed)

    # count what stays
    after = set(network.ports) | {rename(node) for node in terminals} | graph.nodes()
    report.nodes = (len(before), len(after))
    report.resistors = (len(network.resistors), len(graph.pairs(graph.conductance)))
    report.capacitors = (len(network.capacitors), len(graph.pairs(graph.capacitance)))
    report.capacitance = (sum(amount for *_, amount in network.capacitors),
                          sum(amount for *_, amount in graph.pairs(graph.capacitance)))
    return graph, rename, report


def write(network, graph, rename, title):
    def spell(node):
        return network.spelling.get(node, node)

    lines = [f"* {title}", *network.header]
    for name, terminals, rest in network.devices:
        lines.append(" ".join([name, *(spell(rename(node)) for node in terminals), *rest]))
    for index, (first, second, amount) in enumerate(graph.pairs(graph.conductance)):
        lines.append(f"R{index} {spell(first)} {spell(second)} {1.0 / amount:.10g}")
    for index, (first, second, amount) in enumerate(graph.pairs(graph.capacitance)):
        lines.append(f"C{index} {spell(first)} {spell(second)} {amount:.10g}")
    lines.append(f".ends {network.name}")
    return "\n".join(lines) + "\n"


def print_report(name, report, threshold_ps, max_degree, join_ohm=0.0):
    print(f"{name}: resistance from the port to each device terminal of a net, in ohm")
    print(f"  {'net':<8} {'nodes':>6} {'resistors':>10} {'least':>9} {'median':>9} {'greatest':>9}")
    for net, summary in report.nets.items():
        print(f"  {net:<8} {summary.nodes:6d} {summary.resistors:10d} {summary.least:9.4g} {summary.median:9.4g} "
              f"{summary.greatest:9.4g}  {'merged' if summary.merged else 'kept'}")
    kept = report.kept
    print(f"{name}: eliminated {report.eliminated} nodes below {threshold_ps:g} ps, kept {kept['degree']} of more than "
          f"{max_degree} resistors, {kept['fill']} that add node pairs, {kept['coupled']} coupled to a neighbour")
    protected = report.protected
    print(f"{name}: {protected['reset']} devices on the reset path and {protected['clock']} on the clock path stay "
          f"alone, and {report.allowed} nets allow joining")
    if report.joined:
        ohm, node = report.joined_ohm
        print(f"{name}: shorted {report.joined} resistors below {join_ohm:g} ohm, at most {ohm:.4g} ohm from a group's "
              f"node to its farthest piece (on {node}), and dropped {report.dropped * 1e15:.3f} fF between joined pieces")
    print(f"  {'':<12} {'before':>12} {'after':>12}")
    for label, (before, after) in (("nodes", report.nodes), ("resistors", report.resistors),
                                   ("capacitors", report.capacitors), ("devices", report.devices)):
        print(f"  {label:<12} {before:12d} {after:12d}")
    before, after = report.capacitance
    print(f"  {'capacitance':<12} {before * 1e15:9.3f} fF {after * 1e15:9.3f} fF")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=__doc__,
        epilog="A net is named without its piece suffix (VSS for VSS__label42xt376), case-insensitive. --reset, "
               "--merge and --join take shell patterns (PB* names PB0 to PB5). Each pattern must name a net of the "
               "netlist, and for --merge and --join one off the reset path. Nets of the reset path are never merged, "
               "joined or eliminated, and no device with its source or drain on one of them is joined, whatever the "
               "other options name. A device with a terminal on a net that starts with --clock-prefix is never "
               "joined. Fingers are joined only where every terminal lies on a net that --join allows.")
    parser.add_argument("source", type=pathlib.Path, help="flat RC netlist of one cell")
    parser.add_argument("target", type=pathlib.Path, help="reduced netlist to write")
    parser.add_argument("--reset", nargs="*", default=list(RESET_NETS), metavar="NET",
                        help=f"nets of the reset path, kept whole; give none to keep no net whole "
                             f"(default {' '.join(RESET_NETS)})")
    parser.add_argument("--clock-prefix", default=CLOCK_PREFIX, metavar="PREFIX",
                        help="start of the flattened nets of the clock path's instance, whose devices are never "
                             "joined; an empty string names no clock path (default %(default)s)")
    parser.add_argument("--merge", nargs="*", default=list(MERGED_NETS), metavar="NET",
                        help="nets whose resistors are shorted (default none)")
    parser.add_argument("--join", nargs="*", default=list(JOINED_NETS), metavar="NET",
                        help="nets whose resistors below --join-ohm are shorted and whose fingers may be joined "
                             "(default none)")
    parser.add_argument("--show", nargs="*", default=["VCMT"], metavar="NET",
                        help="nets to report without merging them (default VCMT)")
    parser.add_argument("--threshold-ps", type=float, default=THRESHOLD_PS,
                        help="eliminate inner nodes whose time constant is below this (default %(default)s)")
    parser.add_argument("--max-degree", type=int, default=MAX_DEGREE,
                        help="keep inner nodes with more resistors than this (default %(default)s)")
    parser.add_argument("--join-ohm", type=float, default=JOIN_OHM,
                        help="short resistors below this inside the --join nets and join the fingers that then meet; "
                             "0 joins nothing (default %(default)s)")
    parser.add_argument("--supply", nargs="*", default=list(SUPPLY_NETS), metavar="NET",
                        help=f"nets of --join whose pieces are joined only below --supply-ohm "
                             f"(default {' '.join(SUPPLY_NETS)})")
    parser.add_argument("--supply-ohm", type=float, default=SUPPLY_OHM,
                        help="join threshold of the --supply nets (default %(default)s)")
    parser.add_argument("--fill", type=int, default=FILL,
                        help="node pairs that one elimination may add beyond those it removes (default %(default)s)")
    args = parser.parse_args(argv)

    try:
        network = parse(args.source.read_text())
        for option, value in (("--join-ohm", args.join_ohm), ("--supply-ohm", args.supply_ohm)):
            if not math.isfinite(value) or value < 0:
                raise ReduceError(f"{option} {value:g} is not a resistance")
        graph, rename, report = reduce(network, merged_nets=args.merge, threshold_ps=args.threshold_ps,
                                       max_degree=args.max_degree, fill=args.fill, shown_nets=args.show,
                                       join_ohm=args.join_ohm, supply_nets=args.supply, supply_ohm=args.supply_ohm,
                                       reset_nets=args.reset, clock_prefix=args.clock_prefix,
                                       joined_nets=args.join)
    except (OSError, UnicodeDecodeError, ReduceError) as error:
        print(f"{args.source}: {error}", file=sys.stderr)
        return 2

    print_report(network.name, report, args.threshold_ps, args.max_degree, args.join_ohm)
    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text(write(network, graph, rename, f"{network.name}, reduced by cerise_shift.reduce"))
    print(f"wrote {args.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
