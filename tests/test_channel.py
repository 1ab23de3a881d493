"""Channel testbench post-processing"""

import math
import pathlib
import tomllib
from dataclasses import dataclass

import numpy as np
import pytest

from cerise_shift import channel, codegen
from cerise_shift.figures import read_wrdata

from conftest import held_trace, memory_readings, run_main, run_module, waveform, within, write_wrdata

ROOT = pathlib.Path(__file__).resolve().parents[1]

PS = 1e-12
NS = 1e-9
PERIOD = 20 * NS

# limits of the rows and the own rows, read where they are kept
ROWS = {row["name"]: row for path in ("signoff/iq_sampler.limits.toml", "signoff/iq_sampler.toml")
        for row in tomllib.loads((ROOT / path).read_text())["spec"]}

VCM = 1.65
VCMT = 1.0
WEIGHTS = (16.0, 8.0, 4.0, 2.0, 1.0, 1.0)
SOURCE_OF_BITS = {("0", "0"): "OD", ("0", "1"): "OC", ("1", "0"): "XD", ("1", "1"): "XC"}

# AP, AN, BP and BN of each kind of cycle, in V
LEVELS = {
    "offset": (1.65, 1.65, 1.65, 1.65),
    "own": (2.15, 1.15, 1.65, 1.65),
    "other": (1.65, 1.65, 2.15, 1.15),
}


# synthetic channel

@dataclass
class Array:
    """Charge-sharing model of one channel, capacitors in units and C_p as a fraction of C_total"""

    p_caps: tuple = WEIGHTS
    n_caps: tuple = WEIGHTS
    parasitic: float = 0.0
    other_step: float = 1.0
    offset: tuple = (0.0, 0.0)
    on_stuck: bool = False
    swapped: bool = False

    def held(self, t, r, kind):
        """Held OP (N-side top plate) and ON (P-side top plate) of one cycle"""
        ap, an, bp, bn = LEVELS[kind]
        if kind == "other":
            bp, bn = VCM + self.other_step * (bp - VCM), VCM + self.other_step * (bn - VCM)
        p_source = {"OD": ap, "OC": an, "XD": bp, "XC": bn}
        n_source = {"OD": an, "OC": ap, "XD": bn, "XC": bp}
        sources = [SOURCE_OF_BITS[bits] for bits in zip(t, r)]

        # apply V_top - VCMT = -sum C_g (V_src - VCM) / (C_total + C_p) to each side
        def plate(caps, source):
            charge = sum(c * (source[s] - VCM) for c, s in zip(caps, sources))
            return VCMT - charge / (sum(caps) * (1 + self.parasitic))

        op = plate(self.n_caps, n_source) + self.offset[0]
        on = VCMT if self.on_stuck else plate(self.p_caps, p_source) + self.offset[1]
        return (on, op) if self.swapped else (op, on)


def codes_columns(held, stop=None, vdd=1.2, skip_cycles=(), step=0.25 * NS):
    """Columns of a codes bench run whose cycle k holds held[k], CLK low at 0"""
    return held_trace(held, PERIOD, stop, vdd, skip_cycles, step)


def codes_held(array):
    return [array.held(cycle.t, cycle.r, cycle.input) for cycle in channel.codes_schedule()]


def run(bench, path, capsys):
    """Exit code, figures, other printed lines and error text of the channel command"""
    return run_main(channel.main, bench, path, capsys)


@pytest.fixture
def codes(tmp_path, capsys):
    def measure_codes(array=None, **changes):
        columns = codes_columns(codes_held(array or Array()), **changes)
        code, values, notes, error = run("codes", write_wrdata(tmp_path / "codes.txt", columns), capsys)
        assert code == 0, error
        return values, notes
    return measure_codes


# codes and schedules

def test_words_of_the_sources():
    assert channel.words(("OD", "OC", "XD", "XC", "OD", "XC")) == ("001101", "010101")
    assert channel.group_sources("001101", "010101") == ("OD", "OC", "XD", "XC", "OD", "XC")
    for sources in (("OD",) * 5, ("OD",) * 5 + ("XX",)):
        with pytest.raises(ValueError):
            channel.words(sources)


def test_configurations_move_one_group_each():
    table = channel.configurations()
    print(f"{len(table)} configurations")
    assert len(table) == 19 and len(set(table)) == 19
    assert table[0] == ("OD",) * 6
    for group in range(6):
        for source in ("OC", "XD", "XC"):
            index = channel.configuration_index(group, source)
            assert table[index] == ("OD",) * group + (source,) + ("OD",) * (5 - group)
    assert table[1] == ("OC", "OD", "OD", "OD", "OD", "OD")
    assert table[18] == ("OD", "OD", "OD", "OD", "OD", "XC")


def test_codes_schedule():
    schedule = channel.codes_schedule()
    assert len(schedule) == 42
    assert channel.WARM_UP == 1
    assert schedule[0] == (0, "offset", "000000", "000000", "warm-up")
    assert schedule[1] == (0, "offset", "000000", "000000", "offset")
    for index, sources in enumerate(channel.configurations()):
        t, r = channel.words(sources)
        assert schedule[2 + 2 * index] == (index, "own", t, r, "response")
        assert schedule[3 + 2 * index] == (index, "other", t, r, "response")
    assert schedule[39] == (18, "other", "000001", "000001", "response")
    assert schedule[40] == (0, "own", "000000", "000000", "memory")
    assert schedule[41] == (0, "offset", "000000", "000000", "memory")
    assert channel.measured_cycles() == schedule[1:]


def test_input_levels_of_the_bench():
    for kind, (ap, an, bp, bn) in LEVELS.items():
        assert channel.INPUTS[kind] == pytest.approx({"ap": ap, "an": an, "bp": bp, "bn": bn})


def test_order_schedule_toggles_every_select_once():
    schedule = channel.order_schedule()
    assert schedule == [("000000", "000000"), ("000000", "000000"), ("111111", "111111"),
                        ("000000", "111111"), ("111111", "000000")]
    assert channel.selects_on("000000", "000000")[0] == "sel5_od"
    assert channel.selects_on("111111", "000000")[-1] == "sel0_xd"

    # count every select over the measured cycles
    used = [name for word in schedule[1:] for name in channel.selects_on(*word)]
    assert sorted(used) == sorted(channel.SELECTS)
    assert len(set(used)) == len(used) == 24


# complex gain of ideal tables

def ideal_tables(weights=WEIGHTS):
    """Own and other responses of every configuration: signed C1 weights and signed C2 weights"""
    own, other = np.zeros((19, 3)), np.zeros((19, 3))
    for index, sources in enumerate(channel.configurations()):
        own[index] = sum(w * {"OD": 1, "OC": -1}.get(s, 0) for w, s in zip(weights, sources)) / sum(weights)
        other[index] = sum(w * {"XD": 1, "XC": -1}.get(s, 0) for w, s in zip(weights, sources)) / sum(weights)
    return own, other


def test_ideal_tables_give_each_code_its_ideal_gain_and_phase():
    gains = channel.code_gains(*ideal_tables())
    codes = codegen.all_codes()
    expected = np.array([entry.ideal_gain * np.exp(1j * math.radians(entry.ideal_phase_deg)) for entry in codes])
    print(f"{gains.shape[1]} codes in {gains.shape[0]} roles against gain x exp(j phi)")
    for role in range(2):
        for measurement in range(3):
            assert np.allclose(gains[role, :, measurement], expected, atol=1e-12)
    assert np.max(np.abs(channel.phase_errors(gains))) < 1e-9
    assert np.max(np.abs(channel.gain_errors(gains))) < 1e-9


def test_role_sign_of_the_other_input():
    assert channel.complex_gain(0.0, -1.0, "I") == 1j
    assert channel.complex_gain(0.0, 1.0, "Q") == 1j
    with pytest.raises(ValueError):
        channel.complex_gain(1.0, 0.0, "X")


# worst over codes, roles and measurements in both orders

@pytest.mark.parametrize("larger, smaller", [
    ((0, 5, 0), (1, 9, 0)),
    ((1, 9, 0), (0, 5, 0)),
    ((0, 40, 1), (0, 40, 2)),
    ((0, 40, 2), (0, 40, 1)),
], ids=["I role worse", "Q role worse", "SP worse", "SN worse"])
def test_worst_takes_the_largest_magnitude(larger, smaller):
    print(f"-3 at {larger}, +2 at {smaller}")
    errors = np.zeros((2, 128, 3))
    errors[larger] = -3.0
    errors[smaller] = 2.0
    assert channel.worst(errors) == (3.0, larger)


@pytest.mark.parametrize("scale, expected", [(0.009, 180.0), (0.011, 0.0)])
def test_dead_measurement_counts_as_180_degrees(scale, expected):
    print(f"SN of code 70 in the Q role at {scale:.1%} of its ideal gain")
    gains = channel.code_gains(*ideal_tables())
    gains[1, 70, 2] *= scale
    errors = channel.phase_errors(gains)
    assert errors[1, 70, 2] == pytest.approx(expected, abs=1e-9)
    errors[1, 70, 2] = 0.0
    assert np.max(np.abs(errors)) < 1e-9


def test_dead_zero_code_takes_its_measurement():
    print("SP of the 0 degree code in the I role at zero")
    gains = channel.code_gains(*ideal_tables())
    gains[0, 0, 1] = 0.0
    errors = channel.phase_errors(gains)
    assert np.all(errors[0, :, 1] == 180.0)
    errors[0, :, 1] = 0.0
    assert np.max(np.abs(errors)) < 1e-9


# codes figures against hand values

def test_ideal_array(codes):
    print("ideal array, C_p = 0")
    values, _ = codes()
    assert values["phase_err_deg"] == pytest.approx(0.0, abs=1e-6)
    assert values["phase_err_diff_deg"] == pytest.approx(0.0, abs=1e-6)
    assert values["gain_err_db"] == pytest.approx(0.0, abs=1e-6)
    assert values["memory_pct"] == pytest.approx(0.0, abs=1e-6)


def test_warm_up_cycle_is_skipped(tmp_path, capsys):
    print("warm-up cycle 1.9 mV off the offset cycle on OP and -2.4 mV on ON")
    held = codes_held(Array(offset=(0.004, -0.006)))
    held[0] = (held[0][0] + 0.0019, held[0][1] - 0.0024)
    code, values, _, error = run("codes", write_wrdata(tmp_path / "codes.txt", codes_columns(held)), capsys)
    assert code == 0, error
    assert values["phase_err_deg"] == pytest.approx(0.0, abs=1e-6)
    assert values["gain_err_db"] == pytest.approx(0.0, abs=1e-6)
    assert values["memory_pct"] == pytest.approx(0.0, abs=1e-6)


def test_parasitic_capacitance_lowers_the_gain(codes):
    print("C_p of 2 % of C_total on each side")
    values, _ = codes(Array(parasitic=0.02, offset=(0.013, -0.021)))

    # Every code's gain is its ideal gain times C_total / (C_total + C_p) = 1 / 1.02,
    # so the gain error is |20 log10(1 / 1.02)| = 0.17200 dB for all 128 codes.
    assert values["gain_err_db"] == pytest.approx(0.17200, abs=1e-4)
    assert values["phase_err_deg"] == pytest.approx(0.0, abs=1e-6)


def test_stuck_plate_shows_as_phase_error(codes):
    print("ON stops moving, OP still samples")
    values, notes = codes(Array(on_stuck=True))
    assert values["phase_err_deg"] == 180.0
    assert values["phase_err_diff_deg"] == pytest.approx(0.0, abs=1e-6)
    assert values["gain_err_db"] == pytest.approx(20 * math.log10(2), abs=1e-4)
    assert any("single-ended ON" in note for note in notes)


def test_swapped_outputs_show_as_phase_error(codes):
    print("OP and ON taken the wrong way round (design review C3)")
    values, notes = codes(Array(swapped=True))
    assert values["zero_phase_deg"] == pytest.approx(180.0, abs=1e-6)
    assert values["phase_err_deg"] == pytest.approx(180.0, abs=1e-6)
    assert any("0 degree code reads" in note for note in notes)


@pytest.mark.parametrize("p_scale, n_scale, side", [(1.04, 1.02, "ON"), (1.02, 1.04, "OP")])
def test_codes_take_the_worse_plate(codes, p_scale, n_scale, side):
    print(f"MSB group {p_scale:g} on the P side, {n_scale:g} on the N side")
    scaled = {scale: (16.0 * scale,) + WEIGHTS[1:] for scale in (p_scale, n_scale)}
    values, notes = codes(Array(p_caps=scaled[p_scale], n_caps=scaled[n_scale]))
    larger, _ = codes(Array(p_caps=scaled[max(p_scale, n_scale)]))
    smaller, _ = codes(Array(p_caps=scaled[min(p_scale, n_scale)]))
    print(f"worst {values['phase_err_deg']:.4f} deg, larger alone {larger['phase_err_deg']:.4f}, "
          f"smaller alone {smaller['phase_err_deg']:.4f}")
    assert values["phase_err_deg"] == pytest.approx(larger["phase_err_deg"], abs=1e-6)
    assert values["phase_err_deg"] > 1.5 * smaller["phase_err_deg"]
    assert values["phase_err_diff_deg"] < values["phase_err_deg"]
    assert any(f"single-ended {side}" in note for note in notes if note.startswith("worst phase"))


# superposition against direct runs

def direct_held(array, code_words, warm_up=0):
    """Held outputs of words run directly, after warm-up cycles on the first word at the common mode"""
    warm = [array.held(*code_words[0], "offset")] * warm_up
    return warm + [array.held(t, r, kind) for t, r in code_words for kind in ("offset", "own", "other")]


@pytest.mark.parametrize("role", ["I", "Q"])
def test_superposition_matches_direct_runs(tmp_path, role):
    rng = np.random.default_rng(7)
    array = Array(p_caps=tuple(WEIGHTS * rng.normal(1.0, 0.02, 6)), n_caps=tuple(WEIGHTS * rng.normal(1.0, 0.02, 6)),
                  parasitic=0.023, offset=(0.004, -0.006))
    codes = codegen.all_codes()
    chosen = [codes[index] for index in (16, 45, 70, 111)]
    code_words = [(entry.t, entry.r_i if role == "I" else entry.r_q) for entry in chosen]
    print(f"{role} role, codes at {', '.join(f'{entry.ideal_phase_deg:.1f}' for entry in chosen)} deg")

    # run the 19 configurations and the four codes directly
    superposed_path = write_wrdata(tmp_path / "codes.txt", codes_columns(codes_held(array)))
    direct_path = write_wrdata(tmp_path / "direct.txt", codes_columns(direct_held(array, code_words, channel.WARM_UP)))
    held = channel.held_outputs(read_wrdata(superposed_path, channel.COLUMNS["codes"]), 42, channel.WARM_UP)
    own, other = channel.configuration_responses(held)
    direct_trace = read_wrdata(direct_path, channel.COLUMNS["codes"])
    direct = channel.direct_gains(channel.held_outputs(direct_trace, 13, channel.WARM_UP), role)
    for (t, r), gains in zip(code_words, direct):
        superposed = channel.superposed_gains(own, other, t, r, role)
        print(f"T {t} R {r}: direct {gains[0]:.5f}, superposed {superposed[0]:.5f}")
        assert np.allclose(superposed, gains, atol=1e-9)


def test_direct_gains_of_the_ideal_array():
    entry = codegen.all_codes()[45]
    gains = channel.direct_gains(direct_held(Array(parasitic=0.02), [(entry.t, entry.r_q)]), "Q")
    expected = entry.ideal_gain / 1.02 * np.exp(1j * math.radians(entry.ideal_phase_deg))
    assert np.allclose(gains, expected, atol=1e-12)
    with pytest.raises(ValueError):
        channel.direct_gains(direct_held(Array(), [(entry.t, entry.r_q)])[:2], "Q")


# just inside and just past each limit

def limit(row):
    return ROWS[row].get("max", ROWS[row].get("min"))


def passes(row, value):
    return within(ROWS[row], value)


def other_step_phase(step):
    """Worst phase error in degrees with the other input scaled by step, over the splits of a quadrant"""
    return max(abs(math.degrees(math.atan2(step * n2, 32 - n2) - math.atan2(n2, 32 - n2))) for n2 in range(33))


def other_step_for(phase_deg):
    low, high = 1.0, 1.5
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if other_step_phase(middle) < phase_deg else (low, middle)
    return low


@pytest.mark.parametrize("offset, expected", [(-0.01, True), (0.01, False)])
def test_phase_limit(codes, offset, expected):
    target = limit("phase_error") + offset
    print(f"other input scaled for a worst phase error of {target:g} deg")
    values, _ = codes(Array(other_step=other_step_for(target)))
    assert values["phase_err_deg"] == pytest.approx(target, abs=1e-4)
    assert passes("phase_error", values["phase_err_deg"]) is expected


@pytest.mark.parametrize("offset, expected", [(-0.001, True), (0.001, False)])
def test_gain_limit(codes, offset, expected):
    target = limit("gain_error") + offset
    values, _ = codes(Array(parasitic=10 ** (target / 20) - 1))
    assert values["gain_err_db"] == pytest.approx(target, abs=1e-5)
    assert passes("gain_error", values["gain_err_db"]) is expected


# memory cycles

def memory_columns(op_share, on_share, array=None, **changes):
    """Columns of a codes run whose last cycle keeps op_share and on_share, in percent, of the full-scale cycle"""
    held = codes_held(array or Array(offset=(0.013, -0.021)))
    offset, full = held[channel.WARM_UP], held[-2]
    held[-1] = tuple(level + share / 100 * (reading - level)
                     for level, reading, share in zip(offset, full, (op_share, on_share)))
    return codes_columns(held, **changes)


@pytest.fixture
def memory(tmp_path, capsys):
    def measure_memory(op_share, on_share, **changes):
        path = write_wrdata(tmp_path / "codes.txt", memory_columns(op_share, on_share, **changes))
        code, values, notes, error = run("codes", path, capsys)
        assert code == 0, error
        return values, notes
    return measure_memory


@pytest.mark.parametrize("offset, expected", [(-0.001, True), (0.001, False)])
def test_memory_limit(memory, offset, expected):
    target = limit("memory") + offset
    print(f"both plates keep {target:g} % of the full-scale cycle")
    values, notes = memory(target, target)
    assert values["memory_pct"] == pytest.approx(target, abs=1e-9)
    assert passes("memory", values["memory_pct"]) is expected

    # keep the other figures of the codes testbench as they were
    assert values["phase_err_deg"] == pytest.approx(0.0, abs=1e-6)
    assert values["gain_err_db"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("op_share, on_share, side", [
    (0.04, 0.03, "OP"),
    (0.03, 0.04, "ON"),
    (-0.04, 0.03, "OP"),
    (0.03, -0.04, "ON"),
], ids=["OP worse", "ON worse", "OP worse and negative", "ON worse and negative"])
def test_memory_takes_the_worse_plate(memory, op_share, on_share, side):
    print(f"OP keeps {op_share:+g} %, ON keeps {on_share:+g} %")
    values, notes = memory(op_share, on_share)
    readings = memory_readings(notes)

    # The plates move by the same 0.5 V in opposite directions, so the differential share is their mean.
    assert readings["single-ended OP"] == pytest.approx(op_share, abs=1e-9)
    assert readings["single-ended ON"] == pytest.approx(on_share, abs=1e-9)
    assert readings["differential"] == pytest.approx((op_share + on_share) / 2, abs=1e-9)
    assert values["memory_pct"] == pytest.approx(0.04, abs=1e-9)
    assert any(note.startswith("worst memory -0.04 %" if min(op_share, on_share) < 0 else "worst memory +0.04 %")
               and f"single-ended {side}" in note for note in notes)


def test_memory_of_a_plate_that_does_not_move(codes):
    print("ON stops moving, so its memory cannot be read")
    values, notes = codes(Array(on_stuck=True))
    assert memory_readings(notes)["single-ended ON"] == 100.0
    assert values["memory_pct"] == 100.0
    assert not passes("memory", values["memory_pct"])


@pytest.mark.parametrize("cycle", [40, 41], ids=["full-scale cycle", "common-mode cycle"])
def test_missing_memory_cycle(memory, cycle):
    print(f"CLK skips cycle {cycle}")
    values, notes = memory(0.01, 0.01, skip_cycles=(cycle,))
    assert values["memory_pct"] == CODES_RUN_PS
    assert not passes("memory", values["memory_pct"])
    assert any(f"cycle {cycle} " in note for note in notes)


@pytest.mark.parametrize("case", ["not a number", "nan on OP", "short row", "time steps back"])
def test_garbled_memory_cycle_is_refused(tmp_path, capsys, case):
    path = tmp_path / "codes.txt"
    lines = write_wrdata(tmp_path / "good.txt", memory_columns(0.01, 0.01)).read_text().splitlines()

    # garble the row at 835 ns, inside the hold of the common-mode memory cycle
    row = 1 + round(835 * NS / (0.25 * NS))
    fields = lines[row].split()
    assert float(fields[0]) == pytest.approx(835 * NS)
    if case == "not a number":
        fields[2] = fields[2].replace("e", "x", 1)
    elif case == "nan on OP":
        fields[2] = "nan"
    elif case == "short row":
        fields = fields[:3]
    elif case == "time steps back":
        fields[0] = lines[row - 2].split()[0]
    garbled(path, "\n".join(lines[:row] + [" ".join(fields)] + lines[row + 1:]))
    code, values, _, error = run("codes", path, capsys)
    print(f"{case}: {error.strip()}")
    assert code == 1
    assert values == {}
    assert error.strip()


# missing cycles and unreadable codes data

CODES_RUN_PS = 842000.0


def test_missing_last_cycle(codes):
    print("run ends after 41 CLK falls")
    values, notes = codes(stop=830 * NS)
    assert values == {"phase_err_deg": 830000.0, "gain_err_db": 830000.0, "phase_err_diff_deg": 830000.0,
                      "zero_phase_deg": 830000.0, "memory_pct": 830000.0}
    assert any("cycle 41" in note and "41 times" in note for note in notes)
    assert not passes("phase_error", values["phase_err_deg"])
    assert not passes("gain_error", values["gain_err_db"])
    assert not passes("memory", values["memory_pct"])


def test_missing_middle_cycle(codes):
    print("CLK skips cycle 20")
    values, notes = codes(skip_cycles=(20,))
    assert values["phase_err_deg"] == CODES_RUN_PS
    assert values["gain_err_db"] == CODES_RUN_PS
    assert any("cycle 20 " in note for note in notes)


def garbled(path, text):
    path.write_text(text)
    return path


@pytest.mark.parametrize("case", ["missing", "empty", "no on column", "not a number", "short row", "clock flat"])
def test_unreadable_codes_data_fails(tmp_path, capsys, case):
    path = tmp_path / "codes.txt"
    columns = codes_columns(codes_held(Array()))
    good = write_wrdata(tmp_path / "good.txt", columns).read_text().splitlines()
    if case == "empty":
        garbled(path, "")
    elif case == "no on column":
        del columns["v(on)"]
        write_wrdata(path, columns)
    elif case == "not a number":
        garbled(path, "\n".join(good[:100] + [good[100].replace("e", "x", 1)] + good[101:]))
    elif case == "short row":
        garbled(path, "\n".join(good[:-1] + [" ".join(good[-1].split()[:3])]))
    elif case == "clock flat":
        columns["v(clk)"] = np.zeros_like(columns["time"])
        write_wrdata(path, columns)
    code, values, _, error = run("codes", path, capsys)
    print(f"{case}: {error.strip()}")
    assert code == 1
    assert values == {}
    assert error.strip()


# synthetic order runs

# 50 % point of each gate edge after the CLK edge that causes it, in s
LAGS = {
    ("p1t", "sample"): 500 * PS, ("p1t", "track"): 800 * PS,
    ("hold", "sample"): 1100 * PS, ("hold", "track"): 500 * PS,
    ("sel", "sample"): 800 * PS, ("sel", "track"): 800 * PS,
}
ORDER_STOP = 100 * NS
ORDER_RUN_PS = 100000.0


def order_columns(changes=None, transition=100 * PS, vdd=1.2, vddh=3.3):
    """Columns of an order bench run

    Each change maps (gate, cycle, phase) to the 50 % lag and the 10-90 % transition of that
    edge, or to None where the gate does not move.
    """
    changes = changes or {}
    schedule = channel.order_schedule()
    cycles = range(len(schedule))

    # name whether each switch conducts while tracking and while holding
    def conducts(gate, cycle, phase):
        if gate == "p1t":
            return phase == "track"
        if gate == "hold":
            return phase == "hold"
        select = gate.replace("selb", "sel")
        return phase == "track" and select in channel.selects_on(*schedule[cycle])

    # corners of each gate, which toggles where its state changes
    corners = {}
    gates = ["p1t", "hold"] + [gate for name in channel.SELECTS for gate in (name, channel.complement(name))]
    for gate in gates:
        high, low = (0.0, vddh) if gate.startswith("selb") else (vddh, 0.0)
        level = high if conducts(gate, 0, "track") else low
        points = [(0.0, level)]
        for cycle in cycles:
            steps = [("sample", (cycle + 0.5) * PERIOD, conducts(gate, cycle, "hold"))]
            if cycle + 1 < len(schedule):
                steps.append(("track", (cycle + 1) * PERIOD, conducts(gate, cycle + 1, "track")))
            for phase, clock, on in steps:
                kind = "sel" if gate.startswith("sel") else gate
                key = (gate, cycle if phase == "sample" else cycle + 1, phase)
                edge = changes.get(key, (LAGS[kind, phase], transition))
                target = high if on else low
                if edge is None or target == level:
                    continue
                lag, width = edge
                span = width / 0.8
                points += [(clock + lag - span / 2, level), (clock + lag + span / 2, target)]
                level = target
        points.append((ORDER_STOP, level))
        corners[gate] = points

    # sample every trace on one grid that holds every corner
    clock_edges = sorted([(k + 0.5) * PERIOD for k in cycles] + [k * PERIOD for k in cycles if k])
    grid = {t for points in corners.values() for t, _ in points} | set(np.arange(0.0, ORDER_STOP, NS))
    time = np.array(sorted(t for t in grid if 0.0 <= t <= ORDER_STOP))
    columns = {
        "time": time,
        "v(clk)": waveform(time, vdd, False, clock_edges),
        "v(vddh)": np.full_like(time, vddh),
    }
    for gate, points in corners.items():
        columns[f"v(xdut.{gate})"] = np.interp(time, *zip(*points))
    return columns


@pytest.fixture
def order(tmp_path, capsys):
    def measure_order(changes=None, **options):
        path = write_wrdata(tmp_path / "order.txt", order_columns(changes, **options))
        code, values, notes, error = run("order", path, capsys)
        assert code == 0, error
        return values, notes
    return measure_order


def test_nominal_order_run(order):
    print("every interval 200 ps")
    values, _ = order()
    assert values["order_ps"] == pytest.approx(200.0, abs=0.01)

    # P1T passes 90 % rising 850 ps after the CLK fall and 90 % falling 450 ps after the CLK rise
    assert values["track_ps"] == pytest.approx(10000.0 - 850.0 + 450.0, abs=0.01)


def test_order_matches_hand_values(order):
    print("P1T falls with a 250 ps edge centred 500 ps after the CLK rise")
    changes = {("p1t", cycle, "sample"): (500 * PS, 250 * PS) for cycle in range(5)}
    values, notes = order(changes)

    # P1T is fully off at 500 + 250 / 2 = 625 ps and the selects start to turn off at
    # 800 - 100 / 2 = 750 ps, so the margin is 125 ps. P1T rises through 90 % at 800 + 50 = 850 ps
    # after the CLK fall and falls through 90 % at 10000 + 500 - 125 = 10375 ps, so it is fully on for 9525 ps.
    assert values["order_ps"] == pytest.approx(125.0, abs=0.01)
    assert values["track_ps"] == pytest.approx(9525.0, abs=0.01)
    assert any("p1t fully off" in note for note in notes)


def test_order_of_the_design_review_edge_pair(order):
    print("select 90 % at 0 ps, 10 % at 200 ps; hold 10 % rising at 60 ps")
    values, notes = order({("sel3_xc", 2, "sample"): (850 * PS, 200 * PS), ("hold", 2, "sample"): (860 * PS, 100 * PS)})
    assert values["order_ps"] == pytest.approx(-140.0, abs=0.01)
    assert any("sel3_xc fully off to hold" in note for note in notes)


WORSE_GATE_CASES = {
    "nmos fully off late": ({("sel0_oc", 3, "sample"): (900 * PS, 100 * PS)}, 100.0),
    "pmos fully off late": ({("selb0_oc", 3, "sample"): (900 * PS, 100 * PS)}, 100.0),
    "nmos starts to turn off early": ({("sel0_oc", 3, "sample"): (650 * PS, 100 * PS)}, 50.0),
    "pmos starts to turn off early": ({("selb0_oc", 3, "sample"): (650 * PS, 100 * PS)}, 50.0),
    "nmos starts to turn on early": ({("sel0_oc", 3, "track"): (620 * PS, 100 * PS)}, 20.0),
    "pmos starts to turn on early": ({("selb0_oc", 3, "track"): (620 * PS, 100 * PS)}, 20.0),
}


@pytest.mark.parametrize("case", WORSE_GATE_CASES)
def test_order_takes_the_worse_gate(order, case):
    changes, expected = WORSE_GATE_CASES[case]
    values, _ = order(changes)
    assert values["order_ps"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("first, last", [(120.0, 80.0), (80.0, 120.0)])
def test_order_takes_the_least_cycle(order, first, last):
    print(f"select off to hold {first:g} ps in cycle 1, {last:g} ps in cycle 4")
    changes = {("hold", 1, "sample"): ((850 + first + 50) * PS, 100 * PS),
               ("hold", 4, "sample"): ((850 + last + 50) * PS, 100 * PS)}
    assert order(changes)[0]["order_ps"] == pytest.approx(80.0, abs=0.01)


@pytest.mark.parametrize("first, last", [(300.0, 400.0), (400.0, 300.0)])
def test_track_takes_the_least_cycle(order, first, last):
    changes = {("p1t", 2, "sample"): (first * PS, 100 * PS), ("p1t", 4, "sample"): (last * PS, 100 * PS)}
    values, _ = order(changes)
    assert values["track_ps"] == pytest.approx(10000.0 - 850.0 + 250.0, abs=0.01)


@pytest.mark.parametrize("offset, expected", [(0.5, True), (-0.5, False)])
def test_order_limit(order, offset, expected):
    margin = limit("plate_order") + offset
    values, _ = order({("hold", 3, "sample"): ((850 + margin + 50) * PS, 100 * PS)})
    assert values["order_ps"] == pytest.approx(margin, abs=0.01)
    assert passes("plate_order", values["order_ps"]) is expected


MISSING_ORDER_CASES = {
    "hold never closes after the last sample": ({("hold", 4, "sample"): None}, "hold does not rise"),
    "p1t never opens": ({("p1t", 2, "sample"): None}, "p1t does not fall"),
    "select never turns on": ({("sel5_xd", 4, "track"): None}, "sel5_xd does not rise"),
    "select pmos gate never turns off": ({("selb1_oc", 3, "sample"): None}, "selb1_oc does not rise"),
}


@pytest.mark.parametrize("case", MISSING_ORDER_CASES)
def test_missing_order_edge(order, case):
    changes, message = MISSING_ORDER_CASES[case]
    values, notes = order(changes)
    assert values["order_ps"] == -ORDER_RUN_PS
    assert not passes("plate_order", values["order_ps"])
    assert any(message in note for note in notes)


def test_missing_track_edge(order):
    print("P1T stays open after the CLK fall of cycle 4")
    values, notes = order({("p1t", 4, "track"): None})
    assert values["order_ps"] == -ORDER_RUN_PS
    assert values["track_ps"] == -ORDER_RUN_PS


def test_missing_clock_edge(tmp_path, capsys):
    print("CLK stays low from its fall at 60 ns")
    columns = order_columns()
    columns["v(clk)"][columns["time"] > 62 * NS] = 0.0
    code, values, notes, _ = run("order", write_wrdata(tmp_path / "order.txt", columns), capsys)
    assert code == 0
    assert values == {"order_ps": -ORDER_RUN_PS, "track_ps": -ORDER_RUN_PS}
    assert any("CLK does not rise near 70 ns" in note for note in notes)
    assert any("CLK does not fall near 80 ns" in note for note in notes)


@pytest.mark.parametrize("case", ["no selb2_xd column", "not a number", "missing"])
def test_unreadable_order_data_fails(tmp_path, capsys, case):
    path = tmp_path / "order.txt"
    columns = order_columns()
    if case == "no selb2_xd column":
        del columns["v(xdut.selb2_xd)"]
        write_wrdata(path, columns)
    elif case == "not a number":
        lines = write_wrdata(tmp_path / "good.txt", columns).read_text().splitlines()
        garbled(path, "\n".join(lines[:50] + [lines[50].replace("e", "x", 1)] + lines[51:]))
    code, values, _, error = run("order", path, capsys)
    print(f"{case}: {error.strip()}")
    assert code == 1
    assert values == {}
    assert error.strip()


# command line

def command(args, folder, signoff_dir=None):
    return run_module("cerise_shift.channel", args, folder, signoff_dir)


def test_command_reads_the_run_folder(tmp_path):
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    write_wrdata(run_folder / "order.txt", order_columns())
    result = command(["order"], tmp_path, signoff_dir=run_folder)
    print(result.stdout, end="")
    assert result.returncode == 0, result.stderr
    assert "order_ps = 200" in result.stdout


def test_command_fails_without_its_data_file(tmp_path):
    result = command(["codes"], tmp_path)
    assert result.returncode == 1
    assert "no such data file" in result.stderr
    assert result.stdout == ""
