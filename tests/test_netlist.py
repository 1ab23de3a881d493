"""Transistor count of the channel netlist"""

import pathlib

import pytest

from cerise_shift.netlist import NetlistError, count, main, subcircuits

ROOT = pathlib.Path(__file__).resolve().parents[1]

HIERARCHY = """* two levels
.subckt inv A Y VDDH VSS
XMN Y A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMP Y A VDDH VDDH sg13_hv_pmos w=2u l=0.40u ng=2 m=1
.ends
.subckt top A Y VDDH VSS
X1 A B VDDH VSS inv
X2 B Y VDDH VSS inv m=3
XC1 Y VSS cap_cmim w=5.72e-6 l=5.72e-6 m=16
XM9 Y A
+ VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=2
.ends
"""


def test_count_through_the_hierarchy():
    # inv holds 2, so top holds 2 + 3 x 2 + 2 = 10; fingers (ng) do not count, m does
    total = count(subcircuits(HIERARCHY), "top")
    print(f"top: {total} transistors")
    assert total == 10


def test_channel_against_its_parts():
    # 2 top switches, 14 hold-logic devices, 12 hold switches, 24 selects of 12, 48 gates of 2,
    # 12 code shifters of 12 and a clock path of 32 with its shorted dummy: 2 + 14 + 12 + 288 + 96 + 144 + 32 = 588
    bodies = subcircuits((ROOT / "build/netlist/iq_channel.spice").read_text())
    names = ("select_l", "select_s", "tgate_1u", "ls_code", "clock_path", "hold_logic", "top_switch", "slice_16",
             "slice_1")
    parts = {name: count(bodies, name) for name in names}
    print(f"parts {parts}")
    assert parts == {"select_l": 12, "select_s": 12, "tgate_1u": 2, "ls_code": 12, "clock_path": 32, "hold_logic": 14,
                     "top_switch": 1, "slice_16": 4 * 12 + 8 * 2 + 2, "slice_1": 4 * 12 + 8 * 2 + 2}
    assert count(bodies, "iq_channel") == 588


@pytest.mark.parametrize("case, text", [
    ("an unknown model", HIERARCHY.replace("cap_cmim", "cap_mystery")),
    ("a missing .ends", HIERARCHY.rsplit(".ends", 1)[0]),
    ("a nested .subckt", HIERARCHY.replace(".ends\n.subckt top", ".subckt top", 1)),
    ("a stray .ends", ".ends\n" + HIERARCHY),
    ("a call without a name", HIERARCHY.replace("X1 A B VDDH VSS inv", "X1 w=1")),
])
def test_garbled_netlists_fail(case, text):
    print(f"refusing {case}")
    with pytest.raises(NetlistError):
        count(subcircuits(text), "top")


def test_unknown_cell_fails():
    with pytest.raises(NetlistError):
        count(subcircuits(HIERARCHY), "bottom")


def test_self_reference_fails():
    with pytest.raises(NetlistError):
        count(subcircuits(".subckt loop A\nX1 A loop\n.ends\n"), "loop")


def test_missing_file_fails(tmp_path, capsys):
    assert main([str(tmp_path / "absent.spice"), "top"]) == 1
    assert "absent.spice" in capsys.readouterr().err
