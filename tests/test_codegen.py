"""Phase-shifter control codes"""

import json
import math
import os
import pathlib
import re
import subprocess
import sys

import pytest

from cerise_shift import codegen

ROOT = pathlib.Path(__file__).resolve().parents[1]
APPENDIX = ROOT / "tests" / "fixtures" / "appendix_a1.txt"
KEYS = {"phase_deg", "n1", "n2", "t", "r_i", "r_q", "ideal_phase_deg", "ideal_gain"}


def run(*args):
    path = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
    return subprocess.run([sys.executable, "-m", "cerise_shift.codegen", *args], cwd=ROOT,
                          env=dict(os.environ, PYTHONPATH=path), capture_output=True, text=True, timeout=60)


def six_bits(word):
    """Six-bit form of an all-zero or all-one word of any width"""
    assert set(word) in ({"0"}, {"1"}), f"word {word} is neither all zero nor all one"
    return word[0] * 6


def parse_listing(text):
    """Angle and channels of a listing in the layout of Appendix A.1, scaled to 32 units"""
    angle, channels = None, []
    for line in text.splitlines():
        if line.startswith("#"):
            continue
        if match := re.fullmatch(r"Angle of arrival: (\S+)", line):
            angle = float(match.group(1))
        elif match := re.fullmatch(r"Channel (\d+): (\S+) degree", line):
            channels.append({"number": int(match.group(1)), "phase_deg": float(match.group(2))})
        elif match := re.fullmatch(r"Capacitor assignment: C1: (\d+) C2: (\d+)", line):
            channels[-1]["c1"], channels[-1]["c2"] = int(match.group(1)), int(match.group(2))
        elif match := re.fullmatch(r"T_I code: ([01]+), T_Q code ([01]+)", line):
            channels[-1]["t_i"], channels[-1]["t_q"] = match.groups()
        elif match := re.fullmatch(r"R_I code: ([01]+), R_Q code ([01]+)", line):
            channels[-1]["r_i"], channels[-1]["r_q"] = match.groups()

    # scale the assignment and the words to 32 units
    for channel in channels:
        total = channel["c1"] + channel["c2"]
        assert total % 32 == 0, f"channel {channel['number']} has {total} units"
        channel["n1"], channel["n2"] = channel["c1"] * 32 // total, channel["c2"] * 32 // total
        for key in ("t_i", "t_q", "r_i", "r_q"):
            channel[key] = six_bits(channel[key])
    return angle, channels


def as_listing(entry, number):
    return {"number": number, "phase_deg": entry.phase_deg, "n1": entry.n1, "n2": entry.n2,
            "t_i": entry.t, "t_q": entry.t, "r_i": entry.r_i, "r_q": entry.r_q}


KEEP = ("number", "phase_deg", "n1", "n2", "t_i", "t_q", "r_i", "r_q")


def test_appendix_a1():
    angle, channels = parse_listing(APPENDIX.read_text())
    print(f"Appendix A.1: angle {angle}, {len(channels)} channels")
    assert angle == 30.0 and len(channels) == 4

    # compare the generator with every channel of the report
    codes = codegen.array_codes(angle, len(channels), 0.5)
    for number, (channel, entry) in enumerate(zip(channels, codes), start=1):
        expected = {key: channel[key] for key in KEEP}
        print(f"channel {number}: report {expected}")
        assert as_listing(entry, number) == expected

    # compare the printed listing the same way
    result = run("--angle", "30", "--elements", "4", "--spacing", "0.5")
    assert result.returncode == 0, result.stderr
    printed_angle, printed = parse_listing(result.stdout)
    assert printed_angle == angle
    assert [{key: channel[key] for key in KEEP} for channel in printed] == \
           [{key: channel[key] for key in KEEP} for channel in channels]
    assert all(line in result.stdout for line in ("// ----- Capacitor DAC Control Code -----",
                                                   "// Configuration for AoA=30 degree",
                                                   "Gain compensation: 1.000"))
    print("listing printed by the command matches too")


def test_all_codes():
    codes = codegen.all_codes()
    print(f"{len(codes)} codes in a full turn")
    assert len(codes) == 128
    assert len({(entry.t, entry.r_i, entry.r_q) for entry in codes}) == 128

    # decode every code and check it against its quadrant
    quadrant_signs = ((1, 1), (1, -1), (-1, -1), (-1, 1))
    for index, entry in enumerate(codes):
        sin_sign, cos_sign = quadrant_signs[index // 32]
        decoded = codegen.decode(entry.t, entry.r_i, entry.r_q)
        assert decoded.n2 == entry.n2 and entry.n1 == 32 - entry.n2
        if entry.n2:
            assert decoded.sin_sign == sin_sign, f"code {index}"
        if entry.n1:
            assert decoded.cos_sign == cos_sign, f"code {index}"
        assert entry.ideal_gain == pytest.approx(math.hypot(entry.n1, entry.n2) / 32, abs=1e-12)
    print("every code decodes to its own n2 and quadrant signs")

    # check the turn
    phases = [entry.ideal_phase_deg for entry in codes]
    assert phases[0] == 0.0 and phases[32] == 90.0 and phases[64] == 180.0 and phases[96] == 270.0
    assert all(later > earlier for earlier, later in zip(phases, phases[1:]))
    assert phases[-1] < 360.0
    print(f"ideal phase rises from {phases[0]} to {phases[-1]:.3f} degrees")


@pytest.mark.parametrize("phase", [0.0, 90.0, 180.0, 270.0])
@pytest.mark.parametrize("offset", [-1e-6, 0.0, 1e-6])
def test_cardinal_phases(phase, offset):
    n2 = 32 if phase in (90.0, 270.0) else 0
    t = "111111" if n2 else "000000"
    r_i = {0.0: "000000", 90.0: "111111", 180.0: "111111", 270.0: "000000"}[phase]
    r_q = {0.0: "000000", 90.0: "000000", 180.0: "111111", 270.0: "111111"}[phase]
    entry = codegen.code(phase + offset)
    print(f"phase {phase} {offset:+g}: n2 {entry.n2}, T {entry.t}, R_I {entry.r_i}, R_Q {entry.r_q}, "
          f"ideal {entry.ideal_phase_deg}")
    assert (entry.n2, entry.t, entry.r_i, entry.r_q) == (n2, t, r_i, r_q)

    # compare the ideal phase on the circle, so that 0 and 360 agree
    error = (entry.ideal_phase_deg - phase + 180.0) % 360.0 - 180.0
    assert abs(error) < 1e-9 and 0.0 <= entry.ideal_phase_deg < 360.0


def test_phase_sweep():
    codes = {(entry.t, entry.r_i, entry.r_q) for entry in codegen.all_codes()}
    worst = 0.0
    for step in range(3600):
        phase = step * 0.1 + 0.05
        entry = codegen.code(phase)
        assert (entry.t, entry.r_i, entry.r_q) in codes
        error = (entry.ideal_phase_deg - phase + 180.0) % 360.0 - 180.0
        worst = max(worst, abs(error))
    print(f"worst ideal phase error over a turn in 0.1 degree steps: {worst:.3f} degrees")
    assert worst < 2.0


def test_rounding():
    print("n2 rounds half away from zero")
    assert codegen.round_half_away(0.5) == 1
    assert codegen.round_half_away(2.5) == 3
    assert codegen.round_half_away(0.49999999999999994) == 0
    assert codegen.round_half_away(-2.5) == -3


@pytest.mark.parametrize("words", [
    ("00000", "000000", "000000"),
    ("000002", "000000", "000000"),
    ("000001", "000000", "000000"),
    ("000000", "100000", "000000"),
    ("100000", "100000", "100000"),
])
def test_decode_refuses(words):
    print(f"decode refuses {words}")
    with pytest.raises(ValueError):
        codegen.decode(*words)


BAD = [
    ("--angle", "91"), ("--angle=-91",), ("--angle", "90.0001"),
    ("--angle", "nan"), ("--angle", "inf"), ("--angle=-inf",),
    ("--angle", "30", "--spacing", "nan"), ("--angle", "30", "--spacing", "inf"),
    ("--angle", "30", "--spacing=-inf"), ("--angle", "30", "--elements", "nan"),
    ("--angle", "30", "--elements", "inf"), ("--angle", "30", "--elements=-inf"),
    ("--angle", "30", "--elements", "0"), ("--angle", "30", "--elements", "-1"),
    ("--angle", "30", "--elements", "2.5"), ("--angle", "30", "--spacing", "0"),
    ("--angle", "30", "--spacing", "-0.5"), ("--angle", "abc"),
    ("--angle", "30", "--elements", "abc"), ("--angle", "30", "--spacing", "abc"),
    ("--elements", "4"),
]


@pytest.mark.parametrize("args", BAD, ids=" ".join)
def test_bad_input(args):
    result = run(*args)
    print(f"{' '.join(args)}: exit {result.returncode}, {result.stderr.strip().splitlines()[-1]}")
    assert result.returncode == 2
    assert result.stdout == ""
    assert "error" in result.stderr


def test_json():
    result = run("--angle", "30", "--elements", "4", "--spacing", "0.5", "--json")
    assert result.returncode == 0, result.stderr
    entries = json.loads(result.stdout)
    print(f"--json: {len(entries)} elements")
    assert len(entries) == 4
    for entry in entries:
        assert set(entry) == KEYS
        assert all(re.fullmatch(r"[01]{6}", entry[key]) for key in ("t", "r_i", "r_q"))
    assert [entry["phase_deg"] for entry in entries] == [0.0, 270.0, 180.0, 90.0]


def test_all():
    result = run("--all", "--json")
    assert result.returncode == 0, result.stderr
    entries = json.loads(result.stdout)
    print(f"--all --json: {len(entries)} codes")
    assert len(entries) == 128
    assert [entry["index"] for entry in entries] == list(range(128))
    for entry in entries:
        assert set(entry) == KEYS | {"index"}
        assert entry["phase_deg"] == entry["ideal_phase_deg"]

    # count the rows of the text table
    result = run("--all")
    assert result.returncode == 0, result.stderr
    rows = [line for line in result.stdout.splitlines() if re.match(r"\s*\d+\s", line)]
    print(f"--all: {len(rows)} rows")
    assert len(rows) == 128
