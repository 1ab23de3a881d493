"""Hand count of the array's top-plate parasitics"""

import math
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "study"))

import array_parasitics  # noqa: E402
from array_parasitics import (  # noqa: E402
    NetlistError, budget, channel_report, main, node_budget, read_channel, read_netlist, simulate_switch,
    switch_deck, value_of, worst_node,
)

GROUPS = {"B16": 16, "B8": 8, "B4": 4, "B2": 2, "B1A": 1, "B1B": 1}


def netlist(couplings, groups=GROUPS, extra=""):
    """A flat extracted array with the given capacitors on TOP"""
    lines = [".subckt mim_array TOP B16 B8 B4 B2 B1A B1B BD VSS"]
    number = 0
    for net, count in groups.items():
        for _ in range(count):
            lines.append(f"X{number} TOP {net} cap_cmim l=5.72u w=5.72u")
            number += 1
    lines += [f"X{number + k} VSS BD cap_cmim l=5.72u w=5.72u" for k in range(28)]
    lines += [f"Cw{k} {first} {second} {value}" for k, (first, second, value) in enumerate(couplings)]
    lines += ["Rsubstrate untied_substrate 0 1m", extra, ".ends mim_array"]
    return "\n".join(lines) + "\n"


def test_gain_against_hand_calculation():
    # 32 units of 1.5 fF/um^2 x 32.718 um^2 + 40 aF/um x 22.88 um = 49.993 fF give 1599.77 fF; with 16 fF of
    # C_p the gain is 20 log10(1599.77 / 1615.77) = -0.0864 dB
    units, couplings = read_netlist(netlist([("TOP", "untied_substrate", "10f"), ("VSS", "TOP", "6e-15")]))
    groups, parasitic, gain_db, errors = budget(units, couplings, 5.72, 1.0)
    print(f"C_p {parasitic * 1e15:.2f} fF, gain {gain_db:.4f} dB")
    assert parasitic == pytest.approx(16e-15)
    assert sum(groups.values()) == pytest.approx(1599.77e-15, abs=0.01e-15)
    assert gain_db == pytest.approx(-0.0864, abs=0.0002)
    assert max(abs(error) for error in errors.values()) < 1e-9


def test_corner_factor_scales_the_area_only():
    # at 0.9 of the area term a unit is 44.17 + 0.915 = 45.09 fF, 1442.8 fF for 32
    units, couplings = read_netlist(netlist([("TOP", "BD", "13f")]))
    groups, _, gain_db, _ = budget(units, couplings, 5.72, 0.9)
    print(f"C_total {sum(groups.values()) * 1e15:.1f} fF, gain {gain_db:.4f} dB")
    assert sum(groups.values()) == pytest.approx(1442.8e-15, abs=0.1e-15)
    assert gain_db == pytest.approx(20 * math.log10(1442.8 / 1455.8), abs=0.0002)


@pytest.mark.parametrize("heavier", ["B1A", "B1B"])
def test_weight_error_of_either_single_unit(heavier):
    # 0.5 fF more on one 50 fF unit is (50.49 / 1600.19) / (1 / 32) - 1 = +0.97 %, and the other single unit
    # reads -0.03 %, so the worst is the heavier one whichever it is
    units, couplings = read_netlist(netlist([("TOP", heavier, "0.5f")]))
    _, _, _, errors = budget(units, couplings, 5.72, 1.0)
    worst = max(errors, key=lambda net: abs(errors[net]))
    print(f"{heavier} heavier: worst {worst} {errors[worst]:+.3f} %")
    assert worst == heavier
    assert errors[heavier] == pytest.approx(0.97, abs=0.01)


def test_group_coupling_is_not_counted_as_parasitic():
    units, couplings = read_netlist(netlist([("B16", "TOP", "5f"), ("TOP", "untied_substrate", "1f")]))
    _, parasitic, _, _ = budget(units, couplings, 5.72, 1.0)
    print(f"C_p {parasitic * 1e15:.2f} fF")
    assert parasitic == pytest.approx(1e-15)


@pytest.mark.parametrize("text, value", [("1.5f", 1.5e-15), ("2e-15", 2e-15), ("3.25E-16", 3.25e-16), ("0.1p", 1e-13)])
def test_values(text, value):
    assert value_of(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["abc", "1.5ff", "", "1,5f"])
def test_garbled_values_fail(text):
    with pytest.raises(NetlistError):
        value_of(text)


@pytest.mark.parametrize("case, text", [
    ("a capacitor without a value", netlist([]).replace("Rsubstrate", "Cw9 TOP BD\nRsubstrate")),
    ("an unparsed element", netlist([], extra="M1 a b c d sg13_lv_nmos")),
    ("31 units on TOP", netlist([], groups={**GROUPS, "B16": 15})),
    ("no unit on TOP", ".subckt mim_array TOP\nCw0 TOP BD 1f\n.ends\n"),
    ("an empty file", ""),
])
def test_bad_netlists_fail(case, text):
    print(f"refusing {case}")
    with pytest.raises(NetlistError):
        read_netlist(text)


def test_missing_netlist_fails(tmp_path, capsys):
    assert main([str(tmp_path / "absent.spice")]) == 1
    assert "missing" in capsys.readouterr().err


def test_command_prints_every_corner(tmp_path):
    path = tmp_path / "mim_array.spice"
    path.write_text(netlist([("TOP", "untied_substrate", "10f")]))
    result = subprocess.run([sys.executable, str(ROOT / "study/array_parasitics.py"), str(path)],
                            capture_output=True, text=True, timeout=60)
    print(result.stdout)
    assert result.returncode == 0
    assert all(f"{corner}: C_total" in result.stdout for corner in ("tt", "ss_hot", "ff_cold"))


# extracted channel

SWITCH = [
    ("{node}__label7xt1", "p1t__label2xt6", "VCMT__label3xt4", "ad=0.475p pd=2.88u as=0.475p ps=2.88u"),
    ("VCMT__label3xt4", "p1t__label2xt6", "{node}__label7xt0", "ad=0.475p pd=2.88u as=0.475p ps=2.88u"),
    ("{node}__label7xt0", "p1t__label2xt6", "VCMT__label3xt3", "ad=0.475p pd=2.88u as=0.85p ps=5.68u"),
    ("VCMT__label3xt5", "p1t__label2xt6", "{node}__label7xt1", "ad=0.85p pd=5.68u as=0.475p ps=2.88u"),
]


def channel_netlist(couplings, nodes=("OP", "ON"), units=GROUPS, switch=True, extra=""):
    """A flat RC-extracted channel in Magic's naming: each node in pieces, inner nets in lower case"""
    lines = [".subckt iq_channel AP AN BP BN OP ON CLK VCM VCMT VDDL VDDH VSS"]
    number = 0
    for node in nodes:
        side = "p" if node == "ON" else "n"
        for group, count in units.items():
            bit = list(GROUPS).index(group)
            for k in range(count):
                lines.append(f"X{number} {node}__label7xt{k % 3} {side}b{5 - bit}__a_1_2t{k} cap_cmim l=5.72u w=5.72u")
                number += 1
        if switch:
            for drain, gate, source, areas in SWITCH:
                lines.append(f"X{number} {drain.format(node=node)} {gate} {source.format(node=node)} VSS__label1xt9 "
                             f"sg13_hv_nmos {areas} w=2.5u l=0.45u pre_layout=0")
                number += 1
    lines += [f"Cw{k} {first} {second} {value}" for k, (first, second, value) in enumerate(couplings)]
    lines += [f"Rw0 ON ON__label7xt1 70.2", extra, ".ends iq_channel"]
    return "\n".join(lines) + "\n"


def test_channel_split_against_hand_calculation():
    # ON sees 12 fF to VSS in two pieces and 1 fF to VCMT; with 11 fF of it in the array alone and 3 fF of switch,
    # C_p is 11 + 3 + 2 + 10 = 26 fF. At ff_cold a unit is 0.9 x 1.5 x 32.718 + 40e-3 x 22.88 = 45.085 fF, 1442.72 fF
    # for 32, and the gain is 20 log10(1442.72 / 1468.72) = -0.1551 dB.
    text = channel_netlist([("ON", "VSS", "7f"), ("ON__label7xt1", "VSS__label1xt3", "5e-15"),
                            ("vcmt__label3xn0", "ON__label7xt0", "1f"), ("ON__label7xt1", "ON__label7xt2", "9f")])
    found = read_channel(text)["ON"]
    parts, parasitic, gain_db = node_budget(found, 11e-15, 3e-15, 5.72, 0.9)
    print(", ".join(f"{name} {value * 1e15:.2f} fF" for name, value in parts.items()), f"gain {gain_db:.4f} dB")
    assert sum(found["units"].values()) == 32
    assert len(found["devices"]) == 4
    assert parts["wiring"] == pytest.approx(2e-15)
    assert parasitic == pytest.approx(26e-15)
    assert gain_db == pytest.approx(-0.1551, abs=0.0002)


def test_group_pieces_count_as_their_group():
    text = channel_netlist([("ON__label7xt0", "pb5__a_1_2t4", "4f"), ("ON", "VSS", "1f")])
    found = read_channel(text)["ON"]
    parts, _, _ = node_budget(found, 0.0, 0.0, 5.72, 1.0)
    print(f"coupling to PB5 {found['couplings']['PB5'] * 1e15:.2f} fF, wiring {parts['wiring'] * 1e15:.2f} fF")
    assert found["units"]["PB5"] == 16
    assert parts["wiring"] == pytest.approx(1e-15)


@pytest.mark.parametrize("heavier", ["OP", "ON"])
def test_worse_node_in_either_order(heavier, tmp_path, capsys):
    lighter = "ON" if heavier == "OP" else "OP"
    path = tmp_path / "iq_channel.spice"
    path.write_text(channel_netlist([(heavier, "VSS", "14f"), (lighter, "VSS", "13f")]))
    code = channel_report(path, 11e-15, 5.72, lambda devices, node: 3e-15)
    output = capsys.readouterr().out
    print(output)
    assert code == 0
    assert f"worst node {heavier}: C_p 27.00 fF" in output


def test_worst_node_picks_the_larger():
    budgets = {"OP": ({}, 27e-15, -0.15), "ON": ({}, 28e-15, -0.16)}
    assert worst_node(budgets) == "ON"
    assert worst_node(dict(reversed(list(budgets.items())))) == "ON"


@pytest.mark.parametrize("extracted, passes", [("18.99f", True), ("19.01f", False)])
def test_limit_of_the_channel(extracted, passes, tmp_path, capsys):
    # 19 fF on the node, 11 fF of it in the array, with 3 fF of switch and 10 fF of load make 32 fF, the limit
    path = tmp_path / "iq_channel.spice"
    path.write_text(channel_netlist([("ON", "VSS", extracted), ("OP", "VSS", "12f")]))
    code = channel_report(path, 11e-15, 5.72, lambda devices, node: 3e-15)
    print(capsys.readouterr().out)
    assert (code == 0) == passes


@pytest.mark.parametrize("case, text", [
    ("no OP", channel_netlist([("ON", "VSS", "1f")], nodes=("ON",))),
    ("no switch", channel_netlist([("ON", "VSS", "1f")], switch=False)),
    ("31 units on each node", channel_netlist([], units={**GROUPS, "B16": 15})),
    ("a garbled value", channel_netlist([("ON", "VSS", "1,5f")])),
    ("a capacitor without a value", channel_netlist([], extra="Cw9 ON VSS")),
    ("a MOS without its model", channel_netlist([], extra="X99 ON p1t VCMT VSS")),
    ("a continued line", channel_netlist([], extra="+ w=2.5u")),
    ("an empty file", ""),
])
def test_bad_channel_netlists_fail(case, text):
    print(f"refusing {case}")
    with pytest.raises(NetlistError):
        read_channel(text)


def test_missing_channel_fails(tmp_path, capsys):
    array = tmp_path / "mim_array.spice"
    array.write_text(netlist([("TOP", "untied_substrate", "10f")]))
    assert main([str(array), "--channel", str(tmp_path / "absent.spice")]) == 1
    assert "missing" in capsys.readouterr().err


def test_switch_deck_drives_the_node_pieces():
    devices = read_channel(channel_netlist([]))["OP"]["devices"]
    deck = switch_deck(devices, "OP", "mos_ff", -40)
    print(deck)
    assert ".lib" in deck and "mos_ff" in deck and ".temp -40" in deck
    assert deck.count(" top gate vcmt 0 sg13_hv_nmos") == 2
    assert deck.count(" vcmt gate top 0 sg13_hv_nmos") == 2
    assert "ad=0.85p pd=5.68u" in deck


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(array_parasitics, "NGSPICE", "ngspice-not-installed")
    devices = read_channel(channel_netlist([]))["OP"]["devices"]
    with pytest.raises(NetlistError):
        simulate_switch(devices, "OP", folder=tmp_path)


@pytest.mark.ngspice
def test_switch_against_drain_area(tmp_path):
    # Hand count at tt for the four fingers on the node, reverse-biased by 1 V (the model's zero-bias values over
    # (1 + V / vbir) ^ p): bottom 0.859 fF/um2 x 0.791 over 1.9 um2 = 1.291 fF, STI edge 24.56 aF/um x 0.923 over
    # 11.52 um = 0.261 fF, gate edge 13.85 aF/um x 0.875 over 10 um = 0.121 fF, and the full overlap 3.453e-11 /
    # 7.4256e-9 x 5.387e-8 = 0.2505 fF/um over 10 um = 2.505 fF, 4.18 fF in all. The overlap is depleted with the
    # gate 1 V below the drain, so the model must give less, but not half of it.
    devices = read_channel(channel_netlist([]))["OP"]["devices"]
    simulated = simulate_switch(devices, "OP", section="mos_tt", temperature=27, folder=tmp_path)
    print(f"switch {simulated * 1e15:.3f} fF by simulation, 4.18 fF by hand")
    assert 0.7 * 4.18e-15 < simulated < 4.18e-15
