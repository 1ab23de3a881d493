"""kT/C limit of the capacitor array"""

import math
import os
import pathlib
import subprocess
import sys

import pytest

from cerise_shift import ktc

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "tests" / "fixtures" / "table_2_1.txt"


def run(*args):
    path = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
    return subprocess.run([sys.executable, "-m", "cerise_shift.ktc", *args], cwd=ROOT,
                          env=dict(os.environ, PYTHONPATH=path), capture_output=True, text=True, timeout=60)


def test_hand_calculation():
    # B = 10 by hand: k_B * 300 K = 4.142e-21 J and (2 * 1024 / 1 V)^2 = 4.194e6 V^-2,
    # so C_tot = 1.737e-14 F = 17.4 fF and C_unit = C_tot / 1024 = 17.0 aF.
    bits, total, unit = ktc.table()[10 - 6]
    print(f"B = {bits}: C_tot {total:.4g} F, C_unit {unit:.4g} F")
    assert bits == 10
    assert total == pytest.approx(1.737e-14, rel=1e-3)
    assert unit == pytest.approx(1.697e-17, rel=1e-3)


def test_table_2_1():
    reported = ktc.read_table(FIXTURE)
    rows, worst = ktc.compare(reported)
    for bits, total, reported_total, total_diff, unit, reported_unit, unit_diff in rows:
        print(f"B = {bits}: C_tot {total_diff:+.2%}, C_unit {unit_diff:+.2%}")
    difference, bits, name = ktc.check(reported)
    print(f"worst difference at 300 K: {difference:+.2%} ({name} at B = {bits})")
    assert len(rows) == 9
    assert abs(difference) <= 0.015


def test_beyond_tolerance(tmp_path):
    # raise the B = 12 total of the report by 2 %, from 277 fF to 282.54 fF
    text = FIXTURE.read_text()
    assert "12\t277fF\t" in text
    copy = tmp_path / "table_2_1.txt"
    copy.write_text(text.replace("12\t277fF\t", "12\t282.54fF\t"))
    reported = ktc.read_table(copy)
    with pytest.raises(ktc.TableError, match="B = 12"):
        ktc.check(reported)
    print("a row 2 % off fails the comparison")

    # check that the command fails on it too
    result = run("--fixture", str(copy))
    print(f"command on the changed copy: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0


@pytest.mark.parametrize("change", [
    ("12\t277fF\t", "12\t277\t"),
    ("12\t277fF\t", "12\t277 fX\t"),
    ("13\t1.11pF\t135aF\n", ""),
    ("14\t", "14.5\t"),
    ("SAR ADC resolution", "SAR ADC bits"),
    ("6\t0.067fF\t1.05aF", "6\t0.067fF"),
])
def test_garbled(tmp_path, change):
    copy = tmp_path / "table_2_1.txt"
    text = FIXTURE.read_text()
    assert change[0] in text
    copy.write_text(text.replace(*change))
    with pytest.raises(ktc.TableError):
        ktc.read_table(copy)
    result = run("--fixture", str(copy))
    print(f"{change[0]!r} -> {change[1]!r}: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0


def test_missing(tmp_path):
    with pytest.raises(ktc.TableError):
        ktc.read_table(tmp_path / "absent.txt")
    result = run("--fixture", str(tmp_path / "absent.txt"))
    print(f"absent fixture: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0


def test_array_noise():
    # 5.72 um square: 1.5 fF/um^2 * 32.72 um^2 + 40 aF/um * 22.88 um = 49.08 + 0.92 = 49.99 fF,
    # so 32 units hold 1.600 pF, kT/C = 2.589e-9 V^2 (50.9 uV rms) and a 0.5 V sine gives 76.8 dB.
    unit, total, noise, snr_db = ktc.array_noise()
    print(f"unit {unit * 1e15:.2f} fF, total {total * 1e12:.3f} pF, noise {noise * 1e6:.1f} uV, SNR {snr_db:.1f} dB")
    assert unit == pytest.approx(49.99e-15, abs=0.01e-15)
    assert total == pytest.approx(32 * unit)
    assert noise == pytest.approx(50.9e-6, abs=0.1e-6)
    assert snr_db == pytest.approx(76.8, abs=0.05)
    assert snr_db == pytest.approx(10 * math.log10(0.125 / noise**2))


def test_command():
    result = run()
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert "T = 300 K" in result.stdout
    assert "49.99 fF" in result.stdout and "50.9 uV" in result.stdout and "76.8 dB" in result.stdout

    # take another unit side
    result = run("--unit-um", "10")
    assert result.returncode == 0, result.stderr
    assert "151.60 fF" in result.stdout


@pytest.mark.parametrize("side", ["0", "-1", "nan", "inf", "abc"])
def test_bad_unit(side):
    result = run(f"--unit-um={side}")
    print(f"--unit-um={side}: exit {result.returncode}")
    assert result.returncode == 2 and result.stdout == ""
