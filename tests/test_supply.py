"""Wiring resistance of supply nets"""

import math
import pathlib
import re

import pytest

from cerise_shift.reduce import parse
from cerise_shift.supply import count_net, main, mos_terminals

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run(capsys, *args):
    code = main([str(argument) for argument in args])
    output = capsys.readouterr()
    print(output.out + output.err, end="")
    return code, output.out, output.err


def counted(text, net):
    network = parse(text)
    count = count_net(network, net, mos_terminals(network))
    print(count)
    return count


def case(name, reverse=False):
    """A case file, with the lines inside its subcircuit in the file's order or reversed"""
    lines = (CASES / name).read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(".subckt"))
    body = lines[start + 1:-1]
    return "\n".join(lines[:start + 1] + (body[::-1] if reverse else body) + lines[-1:]) + "\n"


# arithmetic

@pytest.mark.parametrize("reverse", [False, True], ids=["file order", "reversed"])
def test_series_and_parallel_resistance_and_the_worst_device(reverse):
    # X1 is 4 ohm from VSS, X2 4 + 6 = 10 ohm, and the drain of X3 10 + 12 / 2 = 16 ohm
    count = counted(case("supply_mesh.spice", reverse), "VSS")
    assert [(name, node) for name, _, node in count.devices] == [("X3", "VSS__3"), ("X2", "VSS__2"),
                                                                 ("X1", "VSS__1")]
    assert [ohm for _, ohm, _ in count.devices] == pytest.approx([16.0, 10.0, 4.0])
    assert (count.net, count.pieces, count.resistors) == ("VSS", 4, 4)


@pytest.mark.parametrize("reverse", [False, True], ids=["file order", "reversed"])
def test_loop_gives_the_parallel_paths(reverse):
    # VDDH__1 is 30 ohm in parallel with 20 + 10, and VDDH__2 20 ohm in parallel with 30 + 10
    count = counted(case("supply_mesh.spice", reverse), "VDDH")
    assert [name for name, _, _ in count.devices] == ["X4", "X5"]
    assert [ohm for _, ohm, _ in count.devices] == pytest.approx([15.0, 20.0 * 40.0 / 60.0])


def test_body_and_gate_terminals_do_not_count():
    # X2 has only its gate and X3 only its body on VSS
    count = counted(case("supply_body.spice"), "VSS")
    assert count.devices == [("X1", pytest.approx(5.0), "VSS__1")]


# command

def test_command_passes_within_the_limit(capsys):
    code, out, _ = run(capsys, CASES / "supply_mesh.spice", "--limit", "16")
    assert code == 0
    assert "VSS: 3 devices, 4 pieces, 4 resistors, worst 16.000 ohm at X3 (VSS__3)" in out
    assert "VDDH: 2 devices, 3 pieces, 3 resistors, worst 15.000 ohm at X4 (VDDH__1)" in out
    assert out.count("PASS") == 2


def test_command_lists_every_device_over_the_limit(capsys):
    code, out, _ = run(capsys, CASES / "supply_mesh.spice")
    assert code == 1
    assert "VSS: FAIL, 1 of 3 devices over 10 ohm" in out
    assert "VDDH: FAIL, 2 of 2 devices over 10 ohm" in out
    listed = re.findall(r"^  (X\d+) +([\d.]+) ohm", out, re.MULTILINE)
    assert listed == [("X3", "16.000"), ("X4", "15.000"), ("X5", "13.333")]


@pytest.mark.parametrize("net, code", [("VSS", 0), ("VDDH", 1)])
def test_limit_is_at_most_ten_ohm(capsys, net, code):
    # VSS reaches its driver through 5 + 4.99 = 9.99 ohm, and VDDH through 5 + 5.01 = 10.01 ohm
    result, out, _ = run(capsys, CASES / "supply_limit.spice", "--net", net)
    assert result == code
    assert ("PASS" in out) == (code == 0)


def test_nets_given_replace_the_default(capsys):
    code, out, _ = run(capsys, CASES / "supply_mesh.spice", "--net", "OUT", "--limit", "3")
    assert code == 0
    assert "OUT: 5 devices, 2 pieces, 1 resistor, worst 3.000 ohm at X1 (OUT__1)" in out
    assert "VSS" not in out.split("\n", 1)[1]


def test_body_terminal_far_away_passes(capsys):
    code, out, _ = run(capsys, CASES / "supply_body.spice", "--net", "VSS")
    assert code == 0
    assert "VSS: 1 device, 4 pieces, 3 resistors, worst 5.000 ohm at X1 (VSS__1)" in out


# drivers

@pytest.mark.parametrize("reverse", [False, True], ids=["file order", "reversed"])
def test_driver_count_keeps_only_the_devices_that_drive_the_named_nets(tmp_path, capsys, reverse):
    # X3 drives MID at 16 ohm, so the whole net fails at 10 ohm; the drivers of OUT are X2 (6 ohm) and X1 (4 ohm)
    path = tmp_path / "supply_drivers.spice"
    path.write_text(case("supply_drivers.spice", reverse))
    code, out, _ = run(capsys, path, "--net", "VSS", "--driver", "out")
    assert code == 0
    assert "VSS: 2 devices driving out, 4 pieces, 3 resistors, worst 6.000 ohm at X2 (VSS__3)" in out
    assert "VSS: PASS" in out


def test_driver_over_the_limit_fails(capsys):
    code, out, _ = run(capsys, CASES / "supply_drivers.spice", "--net", "VSS", "--driver", "M*", "--driver", "OUT")
    assert code == 1
    assert "VSS: 3 devices driving M* OUT" in out
    assert re.findall(r"^  (X\d+) +([\d.]+) ohm", out, re.MULTILINE) == [("X3", "16.000")]


def test_driver_pattern_that_names_no_driven_net_fails(capsys):
    # IN is only a gate, so no device drives it from VSS
    code, out, err = run(capsys, CASES / "supply_drivers.spice", "--net", "VSS", "--driver", "IN")
    assert code == 2
    assert "--driver (on VSS) IN matches no net" in err
    assert "PASS" not in out


# faults

def test_open_terminal_fails(capsys):
    code, out, _ = run(capsys, CASES / "supply_open.spice", "--net", "VSS", "--limit", "1000")
    assert code == 1
    assert "worst open at X2 (VSS__2)" in out
    assert "1 with no resistor path from the port (open)" in out
    assert re.search(r"^  X2 +open  VSS__2$", out, re.MULTILINE)


@pytest.mark.parametrize("case_name, args, message", [
    ("supply_no_port.spice", ["--net", "VSS"], "VSS is not a port of noport"),
    ("supply_body.spice", ["--net", "IN"], "no MOS source or drain lies on IN"),
    ("supply_garbled.spice", [], "expected 'R2 node node value'"),
    ("supply_two_nets.spice", [], "joins VSS__1 and OUT__1, which lie on different nets"),
    ("supply_hierarchy.spice", [], "X1 calls inverter, which is no kit device"),
    ("supply_terminals.spice", [], "X1 has 3 terminals"),
    ("missing.spice", [], "No such file"),
    ("supply_mesh.spice", ["--limit", "-1"], "--limit -1 is not a resistance"),
    ("supply_mesh.spice", ["--limit", "nan"], "--limit nan is not a resistance"),
])
def test_input_that_cannot_be_counted_fails(capsys, case_name, args, message):
    code, out, err = run(capsys, CASES / case_name, *args)
    assert code == 2
    assert message in err
    assert "PASS" not in out


def test_one_net_that_cannot_be_counted_fails_the_run(capsys):
    code, out, err = run(capsys, CASES / "supply_body.spice", "--net", "VSS", "--net", "IN")
    assert code == 2
    assert "VSS: PASS" in out
    assert "supply_body.spice: no MOS source or drain lies on IN" in err


# the channel

def test_channel_reaches_every_supply_device():
    network = parse((ROOT / "build/extracted/magic/iq_channel.spice").read_text())
    terminals = mos_terminals(network)
    for net in ("VSS", "VDDH", "VDDL", "VCM", "VCMT", "AP", "AN", "BP", "BN"):
        count = count_net(network, net, terminals)
        name, worst, node = count.worst()
        print(f"{net}: {len(count.devices)} devices, worst {worst:.3f} ohm at {name} ({node})")
        assert count.devices
        assert math.isfinite(worst)
