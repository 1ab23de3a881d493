"""Channel codes: superposition against direct runs on the schematic"""

import math
import os
import pathlib
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from cerise_shift import channel, codegen
from cerise_shift.figures import read_wrdata
from cerise_shift.schematic import DIRECT_PHASES, direct_words

ROOT = pathlib.Path(__file__).resolve().parents[1]
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_SPICEINIT = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"

# agreement asked of superposition
PHASE_DEG = 0.05
GAIN_DB = 0.01

# lines of the deck's rusage report
COST_LINES = ("Total analysis time", "Transient iterations", "Transient timepoints")

pytestmark = pytest.mark.ngspice


def simulate(folder, bench, data):
    """Run one testbench deck at tt on the schematic netlists and return its trace"""
    folder.mkdir()
    # the kit's .spiceinit, with ngspice held to one thread (it takes two by default, whatever OMP_NUM_THREADS says)
    (folder / ".spiceinit").write_text(KIT_SPICEINIT.read_text() + "set num_threads=1\n")
    shutil.copy(ROOT / "build/bench" / f"{bench}.spice", folder)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", f"{bench}.spice"], cwd=folder, env=environment, capture_output=True,
                            text=True, timeout=1800)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    print(f"{bench}: {[line for line in result.stdout.splitlines() if line.startswith(COST_LINES)]}")
    return read_wrdata(folder / data, channel.COLUMNS["codes"])


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel")
    with ThreadPoolExecutor(2) as pool:
        codes = pool.submit(simulate, folder / "codes", "iq_codes", "codes.txt")
        direct = pool.submit(simulate, folder / "direct", "iq_codes_direct", "codes_direct.txt")
        return codes.result(), direct.result()


def codes_held(trace):
    """Held outputs of the codes testbench after its warm-up"""
    return channel.held_outputs(trace, len(channel.codes_schedule()), channel.WARM_UP)


@pytest.fixture(scope="module")
def differences(runs):
    """Worst phase and gain difference between the superposed and the direct response of each code, role and
    measurement"""
    codes, direct = runs
    own, other = channel.configuration_responses(codes_held(codes))
    words = direct_words()
    held = channel.held_outputs(direct, channel.WARM_UP + 3 * len(words), channel.WARM_UP)
    worst_phase, worst_gain = 0.0, 0.0
    for index, word in enumerate(words):
        role = channel.ROLES[index % 2]
        measured = channel.direct_gains(held[3 * index:3 * index + 3], role)[0]
        superposed = channel.superposed_gains(own, other, word.t, word.r, role)
        for name, a, b in zip(channel.MEASUREMENTS, superposed, measured):
            phase = abs(channel.wrap_degrees(math.degrees(np.angle(a / b))))
            gain = abs(20 * math.log10(abs(a) / abs(b)))
            print(f"{DIRECT_PHASES[index // 2]:5g} deg {role} {name}: superposed {abs(a):.5f} at "
                  f"{math.degrees(np.angle(a)):8.3f} deg, direct {abs(b):.5f} at {math.degrees(np.angle(b)):8.3f} deg")
            worst_phase, worst_gain = max(worst_phase, phase), max(worst_gain, gain)
    print(f"worst difference {worst_phase:.4f} deg and {worst_gain:.5f} dB")
    return worst_phase, worst_gain


def test_superposition_phase_against_direct_runs(differences):
    worst_phase, _ = differences
    assert worst_phase <= PHASE_DEG


def test_superposition_gain_against_direct_runs(differences):
    _, worst_gain = differences
    assert worst_gain <= GAIN_DB


def test_zero_and_45_degree_gains_against_hand_calculation(runs):
    # The 0 degree code gives C_total / (C_total + C_p). With 32 units of 49.99 fF (1599.7 fF) and C_p of the
    # 10 fF load plus the junction and overlap of the 20 um top-plate switch at 0.3 to 0.6 fF a um (6 to 12 fF),
    # so 16 to 22 fF, that is 0.9864 to 0.9901. The 45 degree
    # code puts 16 units on each input, so its gain is sqrt(16^2 + 16^2) / 32 = 0.70711 of the 0 degree gain,
    # whatever C_p is.
    codes, _ = runs
    own, other = channel.configuration_responses(codes_held(codes))
    zero = codegen.code(0.0)
    half = codegen.code(45.0)
    gain_zero = channel.superposed_gains(own, other, zero.t, zero.r_i, "I")[0]
    gain_half = channel.superposed_gains(own, other, half.t, half.r_i, "I")[0]
    print(f"0 degree gain {abs(gain_zero):.5f}, 45 degree over 0 degree {abs(gain_half) / abs(gain_zero):.5f}")
    assert 1599.7 / (1599.7 + 22) < abs(gain_zero) < 1599.7 / (1599.7 + 16)
    assert abs(gain_half) / abs(gain_zero) == pytest.approx(math.sqrt(2) / 2, abs=0.002)
