"""RC reduction of extracted netlists"""

import math
import os
import pathlib
import re
import shutil
import subprocess

import numpy as np
import pytest

from cerise_shift.reduce import (RESET_NETS, ReduceError, main, matching, net_of, number, parse, port_resistances,
                                  reduce, summarise, write)

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

# let every elimination through, so that the tests see the arithmetic alone
NO_LIMIT = {"max_degree": 100, "fill": 10_000}

# the small cases have no reset path and no clock path
PLAIN = {"reset_nets": (), "clock_prefix": ""}

# options that give the reduction of the channel before the reset and clock rules
FORMER = {"merged_nets": ("VSS", "VDDH", "VDDL", "VCM"), "joined_nets": ("*",), "join_ohm": 50.0, **PLAIN}


def reduced(case, **options):
    """Reduced network of a case file, read back from the netlist that the command writes"""
    network = parse((CASES / case).read_text())
    graph, rename, report = reduce(network, **{**PLAIN, **options})
    text = write(network, graph, rename, "test")
    print(text, end="")
    return parse(text), report


def resistance(resistors, first, second):
    """DC resistance between two nodes of a resistor network"""
    nodes = sorted({node for a, b, _ in resistors for node in (a, b)})
    index = {node: i for i, node in enumerate(nodes)}
    laplacian = np.zeros((len(nodes), len(nodes)))
    for a, b, amount in resistors:
        i, j = index[a], index[b]
        laplacian[[i, j], [i, j]] += 1.0 / amount
        laplacian[i, j] -= 1.0 / amount
        laplacian[j, i] -= 1.0 / amount
    drive = np.zeros(len(nodes))
    drive[index[first]], drive[index[second]] = 1.0, -1.0
    voltages = np.linalg.pinv(laplacian) @ drive
    return voltages[index[first]] - voltages[index[second]]


def pairs(elements):
    return {frozenset((a, b)): amount for a, b, amount in elements}


def node_capacitance(network, node):
    return sum(amount for a, b, amount in network.capacitors if node in (a, b))


def run(capsys, *args):
    code = main([str(argument) for argument in args])
    output = capsys.readouterr()
    print(output.out + output.err, end="")
    return code, output.out, output.err


# arithmetic

def test_series_chain_reduces_to_its_sum():
    network, report = reduced("reduce_chain.spice", **NO_LIMIT)
    print(f"eliminated {report.eliminated}")
    assert report.eliminated == 2
    assert len(network.resistors) == 1
    assert network.resistors[0][2] == pytest.approx(60.0, rel=1e-9)


def test_star_node_gives_the_delta_of_hand_values():
    # Y to delta: R_AB = (10 x 20 + 20 x 40 + 40 x 10) / 40 = 35, R_AC = 1400 / 20 = 70, R_BC = 1400 / 10 = 140
    network, report = reduced("reduce_star.spice", **NO_LIMIT)
    resistors = pairs(network.resistors)
    print(f"resistors {resistors}")
    assert report.eliminated == 1
    assert resistors == {frozenset(("a", "b")): pytest.approx(35.0),
                         frozenset(("a", "c")): pytest.approx(70.0),
                         frozenset(("b", "c")): pytest.approx(140.0)}

    # 7 fF to X shared as 0.1 : 0.05 : 0.025 S
    capacitors = pairs(network.capacitors)
    assert capacitors == {frozenset(("a", "x")): pytest.approx(4e-15),
                          frozenset(("b", "x")): pytest.approx(2e-15),
                          frozenset(("c", "x")): pytest.approx(1e-15)}


def test_capacitance_and_resistance_are_conserved():
    before = parse((CASES / "reduce_mesh.spice").read_text())
    after, report = reduced("reduce_mesh.spice", **NO_LIMIT)
    print(f"eliminated {report.eliminated}, capacitance {report.capacitance}")
    assert report.eliminated == 5
    assert {a for a, b, _ in after.resistors} | {b for a, b, _ in after.resistors} == {"a", "b"}

    # total, and what each kept node carries
    total = sum(amount for *_, amount in before.capacitors)
    assert sum(amount for *_, amount in after.capacitors) == pytest.approx(total, rel=1e-12)
    assert report.capacitance[1] == pytest.approx(total, rel=1e-12)
    for node in ("x", "y"):
        assert node_capacitance(after, node) == pytest.approx(node_capacitance(before, node), rel=1e-12)

    # DC resistance between the ports
    assert resistance(after.resistors, "a", "b") == pytest.approx(resistance(before.resistors, "a", "b"), rel=1e-9)


# limits

def test_node_just_below_the_threshold_goes_and_one_just_above_stays():
    network, report = reduced("reduce_threshold.spice", threshold_ps=1.0, **NO_LIMIT)
    nodes = network.nodes()
    print(f"nodes {sorted(nodes)}")
    assert "fast__1" not in nodes
    assert "slow__1" in nodes


def test_degree_limit():
    # the star node has three resistors
    _, report = reduced("reduce_star.spice", max_degree=3, fill=10_000)
    assert report.eliminated == 1
    _, report = reduced("reduce_star.spice", max_degree=2, fill=10_000)
    assert report.eliminated == 0
    assert report.kept["degree"] == 1


def test_fill_limit():
    # the star node takes four pairs (A, B, C, X) and joins six (AB, AC, BC, AX, BX, CX)
    _, report = reduced("reduce_star.spice", max_degree=100, fill=2)
    assert report.eliminated == 1
    _, report = reduced("reduce_star.spice", max_degree=100, fill=1)
    assert report.eliminated == 0
    assert report.kept["fill"] == 1


def test_node_coupled_to_its_own_neighbour_stays():
    # sharing W__1's capacitor would put part of it between A and A
    network = parse(".subckt loop A B\nR1 A W__1 10\nR2 W__1 B 10\nC1 W__1 A 1f\n.ends loop\n")
    _, _, report = reduce(network, **PLAIN, **NO_LIMIT)
    assert report.eliminated == 0
    assert report.kept["coupled"] == 1
    assert report.capacitance == (pytest.approx(1e-15), pytest.approx(1e-15))


def test_port_probed_net_and_device_terminal_stay():
    network, report = reduced("reduce_keep.spice", threshold_ps=1e6, **NO_LIMIT)
    nodes = network.nodes()
    print(f"nodes {sorted(nodes)}")
    assert {"a", "b", "vddh", "vss", "p1t", "g__1"} <= nodes
    assert "b__3" not in nodes
    assert network.devices[0][1] == ["b", "g__1", "vss", "vss"]


# supply merging

def test_supply_networks_merge():
    before = parse((CASES / "reduce_supply.spice").read_text())
    network, report = reduced("reduce_supply.spice", merged_nets=("VSS", "VDDH"), threshold_ps=0.0)
    nodes = network.nodes()
    print(f"nodes {sorted(nodes)}, nets {report.nets}")

    # every piece is gone, and so is every resistor of the two nets
    assert not {"vss__1", "vss__2", "vddh__1"} & nodes
    assert all(not a.startswith(("vss", "vddh")) for a, b, _ in network.resistors)
    assert [terminals for _, terminals, _ in network.devices] == [["out__1", "in", "vss", "vss"],
                                                                  ["out", "in", "vddh", "vddh"]]

    # the capacitance stays, 3 fF of it now between VSS and VDDH
    assert sum(c for *_, c in network.capacitors) == pytest.approx(sum(c for *_, c in before.capacitors))
    assert pairs(network.capacitors)[frozenset(("vss", "vddh"))] == pytest.approx(3e-15)

    # VSS__1 is 50 ohm in parallel with 30 + 40, and VSS__2 40 ohm in parallel with 30 + 50
    vss, vddh = report.nets["VSS"], report.nets["VDDH"]
    assert (vss.nodes, vss.resistors, vss.merged) == (3, 3, True)
    assert vss.greatest == pytest.approx(50.0 * 70.0 / 120.0)
    assert vss.least == pytest.approx(40.0 * 80.0 / 120.0)
    assert (vddh.nodes, vddh.resistors, vddh.least, vddh.greatest) == (2, 1, pytest.approx(20.0), pytest.approx(20.0))


TWO_TERMINALS = """.subckt two A VCMT
R1 VCMT VCMT__1 10
R2 VCMT VCMT__2 30
X1 A A VCMT__1 A sg13_hv_nmos w=1u l=0.45u
X2 A A VCMT__2 A sg13_hv_nmos w=1u l=0.45u
"""


@pytest.mark.parametrize("order", [1, -1])
def test_net_summary_picks_least_and_greatest_in_either_order(order):
    lines = TWO_TERMINALS.splitlines()
    network = parse("\n".join([lines[0], *lines[1:][::order], ".ends two"]))
    terminals = {node for _, nodes, _ in network.devices for node in nodes}
    summary = summarise(network, "vcmt", terminals, merged=False)
    print(summary)
    assert (summary.least, summary.greatest, summary.median) == (pytest.approx(10.0), pytest.approx(30.0),
                                                                 pytest.approx(20.0))


def test_port_resistance_of_an_unreached_terminal_is_infinite():
    resistors = [("p", "near", 10.0), ("far", "other", 30.0)]
    assert port_resistances(resistors, "p", ["near", "far", "p"]) == [pytest.approx(10.0), math.inf, 0.0]
    assert port_resistances(resistors, "p", ["far", "near"]) == [math.inf, pytest.approx(10.0)]


def test_shown_net_is_reported_and_not_merged():
    network, report = reduced("reduce_supply.spice", merged_nets=("VSS",), threshold_ps=0.0, shown_nets=("VDDH",))
    assert report.nets["VDDH"].merged is False
    assert "vddh__1" in network.nodes()


# joined fingers

def body_case(case, reverse=False):
    """A case, with the lines inside its subcircuit in the file's order or reversed"""
    lines = (CASES / case).read_text().splitlines()
    start, end = next(i for i, line in enumerate(lines) if line.startswith(".subckt")), len(lines) - 1
    body = lines[start + 1:end]
    return "\n".join(lines[:start + 1] + (body[::-1] if reverse else body) + lines[end:]) + "\n"


def joined(text, join_ohm=50.0, **options):
    network = parse(text)
    options = {**PLAIN, "merged_nets": ("VSS",), "joined_nets": ("*",), "threshold_ps": 0.0, **options}
    graph, rename, report = reduce(network, join_ohm=join_ohm, **options)
    written = write(network, graph, rename, "test")
    print(written, end="")
    return parse(written), report


def parameters(rest):
    return {key: value for key, value in (item.split("=", 1) for item in rest[1:])}


def summary(network):
    """Name, terminals and finger count of each device, in the written order"""
    return [(name, terminals, int(parameters(rest).get("m", "1"))) for name, terminals, rest in network.devices]


@pytest.mark.parametrize("reverse", [False, True], ids=["file order", "reversed"])
def test_fingers_below_the_threshold_join_and_one_at_it_stays(reverse):
    network, report = joined(body_case("reduce_fingers.spice", reverse), 50.0)
    print(summary(network))

    # X1 and X2 meet and take the orientation of the first in the file; X3 differs in width; X4's source is 50 ohm
    # away, which is not below the threshold
    if reverse:
        assert summary(network) == [("X4", ["a", "g", "s__4", "vss"], 1), ("X3", ["a", "g", "s__1", "vss"], 1),
                                    ("X2", ["s__1", "g", "a", "vss"], 2)]
    else:
        assert summary(network) == [("X1", ["a", "g", "s__1", "vss"], 2), ("X3", ["a", "g", "s__1", "vss"], 1),
                                    ("X4", ["a", "g", "s__4", "vss"], 1)]
    assert report.devices == (4, 3)
    pair = next(parameters(rest) for _, _, rest in network.devices if parameters(rest).get("m") == "2")
    assert pair["w"] == "1u"

    # X2 is drawn from S to A, so its source geometry is X1's drain side: ad (1 + 5) / 2, as (2 + 3) / 2,
    # pd (4 + 12) / 2, ps (6 + 8) / 2 in X1's orientation, and the other way round in X2's
    geometry = [number(pair[key], 0) for key in ("ad", "as", "pd", "ps")]
    expected = [2.5e-12, 3e-12, 7e-6, 8e-6] if reverse else [3e-12, 2.5e-12, 8e-6, 7e-6]
    assert geometry == pytest.approx(expected)

    # the 50 ohm resistor stays, the 0.5 fF across joined pieces goes, and the rest of the capacitance stays
    assert network.resistors == [("s__1", "s__4", pytest.approx(50.0))]
    assert report.dropped == pytest.approx(0.5e-15)
    assert sum(c for *_, c in network.capacitors) == pytest.approx(6e-15)

    # ten resistors are shorted, and S__3 lies 49.9 + 30 ohm from S__1, which names the group
    assert report.joined == 10
    assert report.joined_ohm == (pytest.approx(79.9), "s__1")


def test_no_join_keeps_every_finger():
    network, report = joined(body_case("reduce_fingers.spice"), 0.0)
    assert report.devices == (4, 4)
    assert report.joined == 0
    assert all("m" not in parameters(rest) for _, _, rest in network.devices)


def test_join_just_above_a_resistor_takes_it():
    network, report = joined(body_case("reduce_fingers.spice"), 50.001)
    assert report.devices == (4, 2)
    assert network.resistors == []


@pytest.mark.parametrize("supply_ohm, devices, kept", [(10.0, 2, 1), (9.9, 2, 2), (10.001, 1, 0)])
def test_supply_pieces_join_only_below_their_own_threshold(supply_ohm, devices, kept):
    # VSS__1 lies 9.9 ohm and VSS__2 10 ohm from the port, while D joins below the signal threshold of 50 ohm; a
    # resistor at the threshold stays
    network = parse((CASES / "reduce_supply_join.spice").read_text())
    graph, rename, report = reduce(network, merged_nets=(), threshold_ps=0.0, join_ohm=50.0, supply_nets=("VSS",),
                                   supply_ohm=supply_ohm, joined_nets=("*",), **PLAIN)
    written = parse(write(network, graph, rename, "test"))
    print([terminals for _, terminals, _ in written.devices], written.resistors)
    assert len(written.devices) == devices
    assert all(terminals[0] == "d" for _, terminals, _ in written.devices)
    assert len(written.resistors) == kept


def test_resistor_between_two_nets_fails():
    with pytest.raises(ReduceError, match="joins nets a and b"):
        joined((CASES / "reduce_two_nets.spice").read_text(), 50.0, merged_nets=())


@pytest.mark.parametrize("option", ["--join-ohm", "--supply-ohm"])
@pytest.mark.parametrize("value", ["-1", "nan"])
def test_join_that_is_not_a_resistance_fails(tmp_path, capsys, option, value):
    target = tmp_path / "out.spice"
    code, _, err = run(capsys, CASES / "reduce_fingers.spice", target, f"{option}={value}")
    assert code == 2
    assert "is not a resistance" in err
    assert not target.exists()


def ngspice_currents(folder, deck):
    """Currents that one single-threaded ngspice run of the deck prints"""
    shutil.copy(CASES / deck, folder / "run.sp")
    kit = (PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(kit + "set num_threads=1\n")
    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    print(f"running ngspice on {deck}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True,
                            timeout=120)
    print(result.stdout[-2000:], result.stderr[-2000:])
    return dict(re.findall(r"(i\(v\w+\)) = (\S+)", result.stdout))


@pytest.mark.ngspice
def test_multiplier_equals_the_fingers_it_joins(tmp_path):
    # One finger of 1 um with m=4 against one device of 4 um in 4 fingers with four times the geometry, and one
    # finger alone: ngspice must give the same current for the first two and a quarter of it for the third.
    currents = ngspice_currents(tmp_path, "reduce_multiplier.sp")
    assert set(currents) == {"i(vjoined)", "i(vfingers)", "i(vone)"}
    joined_current, fingers, one = (float(currents[key]) for key in ("i(vjoined)", "i(vfingers)", "i(vone)"))
    assert joined_current == pytest.approx(fingers, rel=1e-5)
    assert joined_current == pytest.approx(4 * one, rel=1e-5)


@pytest.mark.ngspice
def test_reduced_netlist_runs_in_ngspice_and_draws_the_full_current(tmp_path):
    # The joined pair loses 10 ohm of D in series with each finger, which moves the current by well under 1 %.
    text = (CASES / "reduce_order.spice").read_text()
    network = parse(text)
    graph, rename, report = reduce(network, joined_nets=("*",), join_ohm=50.0, **PLAIN)
    assert report.devices == (5, 4)
    written = write(network, graph, rename, "order, reduced").replace("order D G VSS", "order_reduced D G VSS")
    (tmp_path / "order_full.spice").write_text(text)
    (tmp_path / "order_reduced.spice").write_text(written.replace(".ends order", ".ends order_reduced"))
    currents = ngspice_currents(tmp_path, "reduce_order_deck.sp")
    assert set(currents) == {"i(vfull)", "i(vreduced)"}
    full, reduced_current = float(currents["i(vfull)"]), float(currents["i(vreduced)"])
    print(f"full {full:.6g} A, reduced {reduced_current:.6g} A")
    assert full < -1e-5
    assert reduced_current == pytest.approx(full, rel=1e-2)


# reset path

@pytest.mark.parametrize("patterns", [("PB0",), ("pb*",), ("P?0", "D")], ids=["name", "pattern", "two patterns"])
def test_reset_net_keeps_its_pieces_resistors_and_devices(patterns):
    before = parse((CASES / "reduce_reset.spice").read_text())
    network, report = joined(body_case("reduce_reset.spice"), reset_nets=patterns, threshold_ps=1.0, **NO_LIMIT)
    protected = {"pb0", "d"} if "D" in patterns else {"pb0"}
    print(f"reset nets {sorted(protected)}, {summary(network)}")

    # every piece and resistor of the reset path, and both of its fingers as they were written
    def own(resistors):
        return {pair: amount for pair, amount in pairs(resistors).items() if net_of(min(pair)) in protected}

    assert {node for node in before.nodes() if net_of(node) in protected} <= network.nodes()
    assert own(network.resistors) == pytest.approx(own(before.resistors))
    assert len(own(before.resistors)) == 4 * len(protected)
    assert network.devices[:2] == before.devices[:2]
    assert report.protected["reset"] == (4 if "D" in patterns else 2)
    if "D" in patterns:
        assert network.devices == before.devices
        return

    # D beside it is joined and its inner piece eliminated
    assert summary(network)[2] == ("X3", ["d", "g", "vss", "vss"], 2)
    assert not {"d__1", "d__2", "d__3"} & network.nodes()
    assert report.eliminated == 1
    assert node_capacitance(network, "d") == pytest.approx(1e-18)


def test_without_a_reset_path_the_same_net_is_reduced():
    network, report = joined(body_case("reduce_reset.spice"), threshold_ps=1.0, **NO_LIMIT)
    print(summary(network))
    assert summary(network) == [("X1", ["pb0", "g", "vss", "vss"], 2), ("X3", ["d", "g", "vss", "vss"], 2)]
    assert report.eliminated == 2
    assert network.resistors == []


def test_reset_patterns_name_the_numbered_plates_and_nothing_else():
    nets = {"pb0", "pb5", "pb12", "p1b", "p1bd", "nb3", "pb", "vcm", "vcmt", "op", "on", "ap"}
    found = matching(nets, ("PB*", "NB?", "VCMT", "OP"), "--reset")
    print(sorted(found))
    assert found == {"pb0", "pb5", "pb12", "pb", "nb3", "vcmt", "op"}


@pytest.mark.parametrize("option", ["merged_nets", "joined_nets"])
def test_reset_net_cannot_be_merged_or_joined_by_name(option):
    network = parse((CASES / "reduce_reset.spice").read_text())
    with pytest.raises(ReduceError, match="PB0 names only nets of the reset path"):
        reduce(network, reset_nets=("PB*",), clock_prefix="", **{option: ("PB0",)})


# clock path

@pytest.mark.parametrize("prefix", ["xclk_", "XCLK_"])
def test_clock_path_device_with_a_joinable_twin_stays(prefix):
    before = parse((CASES / "reduce_clock.spice").read_text())
    network, report = joined(body_case("reduce_clock.spice"), clock_prefix=prefix)
    print(summary(network))

    # XCLKB does not start with the prefix, so X3 and X4 join; the pieces of N1 are still shorted
    assert summary(network) == [("X1", ["p1t", "xclk_n1", "vss", "vss"], 1),
                                ("X2", ["p1t", "xclk_n1", "vss", "vss"], 1), ("X3", ["out", "xclkb", "vss", "vss"], 2)]
    assert [rest for _, _, rest in network.devices[:2]] == [rest for _, _, rest in before.devices[:2]]
    assert report.protected["clock"] == 2


def test_without_a_clock_path_its_fingers_join():
    network, _ = joined(body_case("reduce_clock.spice"))
    assert [count for *_, count in summary(network)] == [2, 2]


# allowed nets

@pytest.mark.parametrize("allowed, devices, shorted", [
    (("A", "G", "S", "VSS"), 3, 10),
    (("?", "vss"), 3, 10),
    (("A", "G", "S"), 4, 10),
    (("A", "G", "VSS"), 4, 8),
    ((), 4, 0),
])
def test_fingers_join_only_where_every_net_is_allowed(allowed, devices, shorted):
    # the bulk of every finger is on the VSS port, and S needs its pieces shorted for X1 and X2 to meet
    network, report = joined(body_case("reduce_fingers.spice"), merged_nets=(), joined_nets=allowed)
    print(f"allowed {allowed}: {summary(network)}, shorted {report.joined}")
    assert report.devices == (4, devices)
    assert report.joined == shorted
    if "S" not in allowed and "?" not in allowed:
        assert {"s__1", "s__2", "s__3", "s__4"} <= network.nodes()


def test_merged_nets_do_not_allow_joining():
    # both fingers meet on the merged D and VSS, and join only when --join allows their nets
    network, report = joined(body_case("reduce_supply_join.spice"), merged_nets=("D", "VSS"), joined_nets=())
    assert report.devices == (2, 2)
    network, report = joined(body_case("reduce_supply_join.spice"), merged_nets=("D", "VSS"),
                             joined_nets=("D", "G", "VSS"))
    assert report.devices == (2, 1)


# instance order

def written_lines(text):
    """Device lines of a netlist by name, with their fields as written"""
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


@pytest.mark.parametrize("reverse", [False, True], ids=["file order", "reversed"])
def test_devices_keep_the_order_of_their_first_finger(reverse):
    text = body_case("reduce_order.spice", reverse)
    network = parse(text)
    graph, rename, report = reduce(network, joined_nets=("*",), join_ohm=50.0, threshold_ps=0.0, **PLAIN)
    written = write(network, graph, rename, "test")
    print(written, end="")
    after = parse(written)

    # the joined device stands where its first finger stood, in that finger's orientation
    if reverse:
        assert summary(after) == [("X5", ["g", "d", "vss", "vss"], 1), ("X4", ["vss", "g", "d", "vss"], 2),
                                  ("X3", ["vss", "g", "d", "vss"], 1), ("X1", ["d", "g", "vss", "vss"], 1)]
    else:
        assert summary(after) == [("X1", ["d", "g", "vss", "vss"], 1), ("X2", ["d", "g", "vss", "vss"], 2),
                                  ("X3", ["vss", "g", "d", "vss"], 1), ("X5", ["g", "d", "vss", "vss"], 1)]
    assert report.devices == (5, 4)

    # the devices that stay alone are written as they were read
    before_lines, after_lines = written_lines(text), written_lines(written)
    for name in ("X1", "X3", "X5"):
        assert after_lines[name] == before_lines[name]

    # X2 and X4 in the orientation of the first of them
    pair = parameters(after.devices[1][2])
    geometry = [number(pair[key], 0) for key in ("ad", "as", "pd", "ps")]
    expected = [2.5e-12, 3e-12, 7e-6, 8e-6] if reverse else [3e-12, 2.5e-12, 8e-6, 7e-6]
    assert geometry == pytest.approx(expected)


# command

def test_command_writes_the_reduced_netlist(tmp_path, capsys):
    target = tmp_path / "chain.rc.spice"
    code, out, _ = run(capsys, CASES / "reduce_chain.spice", target, "--max-degree", "100", "--fill", "10000",
                       "--join-ohm", "0", "--reset", "--clock-prefix", "")
    assert code == 0
    assert re.search(r"capacitance\s+8\.000 fF\s+8\.000 fF", out)
    text = target.read_text()
    assert text.splitlines()[1] == ".subckt chain A B X"
    assert parse(text).resistors == [("a", "b", pytest.approx(60.0))]


@pytest.mark.parametrize("case, message", [
    ("reduce_garbled.spice", "cannot read 'L1'"),
    ("reduce_no_subckt.spice", "outside the subcircuit"),
    ("missing.spice", "No such file"),
])
def test_bad_input_fails(tmp_path, capsys, case, message):
    target = tmp_path / "out.spice"
    code, out, err = run(capsys, CASES / case, target)
    assert code == 2
    assert message in err
    assert not target.exists()


@pytest.mark.parametrize("options, message", [
    ((), "--reset OP matches no net of the netlist"),
    (("--reset", "PB*", "QQ"), "--reset QQ matches no net of the netlist"),
    (("--reset", "PB*", "--clock-prefix", "xnone_"), "--clock-prefix xnone_ starts no net"),
    (("--reset", "PB*", "--clock-prefix", "", "--merge", "PB0"), "--merge PB0 names only nets of the reset path"),
    (("--reset", "PB*", "--clock-prefix", "", "--join", "*", "NOSUCH"), "--join NOSUCH matches no net"),
    (("--reset", "PB*", "--clock-prefix", "", "--join", "P*"), "--join P* names only nets of the reset path"),
])
def test_option_value_that_names_no_net_fails(tmp_path, capsys, options, message):
    # the defaults name the channel's nets, which the small case does not hold
    target = tmp_path / "out.spice"
    code, _, err = run(capsys, CASES / "reduce_reset.spice", target, *options)
    assert code == 2
    assert message in err
    assert not target.exists()


def test_command_keeps_the_reset_path(tmp_path, capsys):
    target = tmp_path / "reset.rc.spice"
    code, out, _ = run(capsys, CASES / "reduce_reset.spice", target, "--reset", "pb*", "--clock-prefix", "", "--join",
                       "*", "--max-degree", "100", "--fill", "10000")
    assert code == 0
    assert "2 devices on the reset path and 0 on the clock path stay alone, and 3 nets allow joining" in out
    assert re.search(r"devices\s+4\s+3", out)
    assert [name for name, _, _ in parse(target.read_text()).devices] == ["X1", "X2", "X3"]


def test_netlist_without_subckt_fails(tmp_path, capsys):
    source = tmp_path / "comments.spice"
    source.write_text("* nothing but a title\n")
    code, _, err = run(capsys, source, tmp_path / "out.spice")
    assert code == 2
    assert "no .subckt" in err


def test_value_that_is_not_a_number_fails(tmp_path, capsys):
    source = tmp_path / "value.spice"
    source.write_text(".subckt bad A B\nR1 A B 10x\n.ends bad\n")
    code, _, err = run(capsys, source, tmp_path / "out.spice")
    assert code == 2
    assert "'10x' is not a number" in err


# the channel

def test_channel_keeps_devices_ports_probes_and_capacitance():
    magic = ROOT / "build/extracted/magic/iq_channel.spice"
    reduced_path = ROOT / "build/extracted/iq_channel.rc.spice"
    before = parse(magic.read_text())
    after = parse(reduced_path.read_text())
    print(f"{len(before.devices)} devices, {len(before.nodes())} nodes before, {len(after.nodes())} after")

    # same subcircuit line; every finger of Magic's netlist stands in one device of the same model, width and
    # length, with its diffusion geometry kept in sum
    assert after.header == before.header
    print(f"{len(before.devices)} devices before, {len(after.devices)} after")
    assert 0 < len(after.devices) <= len(before.devices)

    def totals(devices):
        found = {}
        for _, _, rest in devices:
            values = {key.lower(): value for key, value in (item.split("=", 1) for item in rest[1:])}
            count = int(values.pop("m", "1"))
            key = (rest[0], values.get("w"), values.get("l"))
            geometry = [count * number(values[name], 0) for name in ("ad", "as", "pd", "ps") if name in values]
            entry = found.setdefault(key, [0, 0.0])
            entry[0] += count
            entry[1] += sum(geometry)
        return found

    joined_totals, magic_totals = totals(after.devices), totals(before.devices)
    assert joined_totals.keys() == magic_totals.keys()
    for key, (count, geometry) in magic_totals.items():
        assert joined_totals[key][0] == count
        assert joined_totals[key][1] == pytest.approx(geometry, rel=1e-5)

    # every net that a channel bench reads
    probes = set()
    for deck in (ROOT / "build/bench").glob("iq_*.spice"):
        probes |= {name.lower() for name in re.findall(r"v\(xdut\.(\w+)\)", deck.read_text())}
    print(f"{len(probes)} probed nets")
    assert len(probes) >= 50
    assert probes <= after.nodes()

    # the capacitance stays, but for what lay between pieces that are now one node
    total = sum(c for *_, c in before.capacitors)
    kept = sum(c for *_, c in after.capacitors)
    print(f"{total * 1e15:.3f} fF before, {kept * 1e15:.3f} fF after")
    assert kept == pytest.approx(total, rel=1e-3)


def test_channel_reduction_keeps_the_reset_path_the_clock_path_and_the_order():
    magic = ROOT / "build/extracted/magic/iq_channel.spice"
    before = parse(magic.read_text())
    network = parse(magic.read_text())
    graph, rename, report = reduce(network, **{**FORMER, "reset_nets": RESET_NETS, "clock_prefix": "xclk_"})
    after = parse(write(network, graph, rename, "test"))
    print(f"devices {report.devices}, nodes {report.nodes}, resistors {report.resistors}, kept {report.protected}")

    # the default patterns name exactly the reset nets of the channel
    nets = {net_of(node) for node in before.nodes()}
    reset = matching(nets, RESET_NETS, "--reset")
    print(f"reset nets {sorted(reset)}")
    assert reset == {"op", "on", "ap", "an", "bp", "bn", "vcmt", *(f"{side}b{k}" for side in "pn" for k in range(6))}

    # every piece and resistor of the reset path
    def own(network):
        return {pair: amount for pair, amount in pairs(network.resistors).items() if net_of(min(pair)) in reset}

    assert {node for node in before.nodes() if net_of(node) in reset} <= after.nodes()
    assert own(after) == pytest.approx(own(before), rel=1e-9)

    # every device on the reset path or the clock path stays alone with its parameters and its reset-path pieces
    def kept(nodes):
        nets = [net_of(node) for node in nodes]
        return any(net.startswith("xclk_") for net in nets) or (len(nets) == 4 and {nets[0], nets[2]} & reset)

    written = {name: (terminals, rest) for name, terminals, rest in after.devices}
    protected = [(name, terminals, rest) for name, terminals, rest in before.devices if kept(terminals)]
    assert len(protected) == report.protected["reset"] + report.protected["clock"] > 500
    for name, terminals, rest in protected:
        assert written[name][1] == rest
        assert [node for node in written[name][0] if net_of(node) in reset] == \
            [node for node in terminals if net_of(node) in reset]

    # the devices in Magic's order, some of them joined
    position = {name: index for index, (name, _, _) in enumerate(before.devices)}
    order = [position[name] for name, _, _ in after.devices]
    assert order == sorted(order)
    assert len(after.devices) < len(before.devices)
