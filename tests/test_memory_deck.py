"""Codes memory of a reset deck against a hand calculation"""

import math
import os
import pathlib
import shutil
import subprocess

import pytest

from cerise_shift import channel, measure
from cerise_shift.figures import read_wrdata
from cerise_shift.schematic import RAMP, pwl

from conftest import memory_readings, run_main

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "tests/cases/memory_reset.spice"

# reset path of each plate in the deck, the switch's ron counted
RESET_OHM = 1000.0 + 1.0
PLATE_FARAD = {"OP": 2.2e-12, "ON": 2.0e-12}
TAU = {plate: RESET_OHM * farad for plate, farad in PLATE_FARAD.items()}
SWITCH_THRESHOLD_V = 0.6

pytestmark = pytest.mark.ngspice


def schedule_text():
    """AP, AN, BP and BN sources and the .tran line of the codes testbench"""
    schedule = channel.codes_schedule()
    lines = [f"V{net} {net} 0 {pwl([f'{channel.INPUTS[cycle.input][net]:g}' for cycle in schedule])}"
             for net in ("ap", "an", "bp", "bn")]

    # Limit the step to 20 ps, so that the switch changes state within a fraction of each 50 ps CLK edge.
    stop_ns = len(schedule) * channel.PERIOD * 1e9 + 2
    lines.append(f".tran 10p {stop_ns:g}n 0 20p")
    return "\n".join(lines) + "\n"


def held_by_hand(share, first_window_s):
    """OP and ON of every cycle about the common mode, each keeping the share of its last held value and taking the
    rest from its target

    The deck starts from its operating point at t = 0, where the inputs are still 0 V, so each plate starts at -VCM.
    Over the first RAMP its target rises linearly to the first cycle's level; a plate of time constant tau then lags
    its target by slope * tau * (1 - e^(-RAMP/tau)), which decays as e^(-t/tau) until the switch opens at the end of
    the first window.
    """
    held = []
    for plate, net, tau in (("OP", "ap", TAU["OP"]), ("ON", "an", TAU["ON"])):
        first_level = channel.INPUTS[channel.codes_schedule()[0].input][net]
        slope = first_level / RAMP
        lag = slope * tau * (1.0 - math.exp(-RAMP / tau)) * math.exp(-(first_window_s - RAMP) / tau)
        value = first_level - channel.VCM - lag
        trace = [value]
        for cycle in channel.codes_schedule()[1:]:
            target = channel.INPUTS[cycle.input][net] - channel.VCM
            value = target + (value - target) * share[plate]
            trace.append(value)
        held.append(trace)
    return list(zip(*held))


def test_memory_of_the_reset_deck(tmp_path, capsys):
    shutil.copy(DECK, tmp_path / DECK.name)
    (tmp_path / "schedule.spice").write_text(schedule_text())

    # run ngspice on one thread, without any .spiceinit
    print(f"running ngspice on {DECK.name}")
    result = subprocess.run(["ngspice", "-b", "-n", DECK.name], cwd=tmp_path, env=dict(os.environ, OMP_NUM_THREADS="1"),
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]

    # read the figures as the codes testbench's post-processing prints them
    code, values, notes, error = run_main(channel.main, "codes", tmp_path / "codes.txt", capsys)
    assert code == 0, error
    measured = memory_readings(notes)

    # Take t as the time that the switch conducts before the common-mode memory cycle samples: from the CLK fall
    # through the switch threshold that ends the full-scale cycle's hold to the next CLK rise through it.
    trace = read_wrdata(tmp_path / "codes.txt", channel.COLUMNS["codes"])
    cycles = len(channel.codes_schedule())
    falls = measure.crossings(trace["time"], trace["v(clk)"], SWITCH_THRESHOLD_V, "fall")
    rises = measure.crossings(trace["time"], trace["v(clk)"], SWITCH_THRESHOLD_V, "rise")
    opens = channel.clock_edge(falls, (cycles - 1) * channel.PERIOD)
    closes = channel.clock_edge(rises, (cycles - 0.5) * channel.PERIOD)
    assert opens is not None and closes is not None
    reset_s = closes - opens
    print(f"reset window {reset_s * 1e9:.4f} ns")

    # The first window runs from t = 0, where the switch already conducts, to the first CLK rise through it.
    first_window_s = channel.clock_edge(rises, 0.5 * channel.PERIOD)
    assert first_window_s is not None

    # compute each plate's share e^(-t/RC), the held values and the shares less the offset cycle by hand
    share = {plate: math.exp(-reset_s / tau) for plate, tau in TAU.items()}
    held = held_by_hand(share, first_window_s)
    offset, full, after = held[channel.WARM_UP], held[-2], held[-1]
    differential = ((after[0] - offset[0]) - (after[1] - offset[1])) / ((full[0] - offset[0]) - (full[1] - offset[1]))
    expected = {"differential": 100 * differential,
                "single-ended OP": 100 * (after[0] - offset[0]) / (full[0] - offset[0]),
                "single-ended ON": 100 * (after[1] - offset[1]) / (full[1] - offset[1])}
    for name, value in expected.items():
        print(f"{name}: deck {measured[name]:+.5f} %, by hand {value:+.5f} %")
        assert measured[name] == pytest.approx(value, rel=0.02)
    assert values["memory_pct"] == pytest.approx(expected["single-ended OP"], rel=0.02)
    assert any(note.startswith("worst memory") and "single-ended OP" in note for note in notes)
