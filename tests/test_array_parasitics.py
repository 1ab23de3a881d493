"""Hand count of the array's top-plate parasitics"""

import math
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "study"))

from array_parasitics import NetlistError, budget, main, read_netlist, value_of  # noqa: E402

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
