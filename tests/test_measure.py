"""Testbench post-processing"""

import os
import pathlib
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from cerise_shift import figures, measure

from conftest import run_module, waveform, write_wrdata

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT_SPICEINIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"

PS = 1e-12
NS = 1e-9
STEP = 5 * PS

# limits of the rows, read where they are kept
ROWS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff/primitives.toml").read_text())["spec"]}


# synthetic traces

def triangles(time, pulses, width=200 * PS):
    """Current made of triangular pulses, each given by its start time and charge"""
    current = np.zeros_like(time)
    for start, charge in pulses:
        peak = 2 * charge / width
        current += np.interp(time, [start, start + width / 2, start + width], [0.0, peak, 0.0], left=0, right=0)
    return current


CLOCK_RISES = (5 * NS, 25 * NS)
CLOCK_FALLS = (15 * NS, 35 * NS)
PERIOD = 20 * NS

# charge of the supply pulses at each CLK rise and fall, in C
VDDH_CHARGE = (0.8e-12, 0.4e-12)
VDDL_CHARGE = (0.06e-12, 0.04e-12)


def clock_columns(sample=230 * PS, track=900 * PS, p1b_lag=300 * PS, p2_lag=400 * PS, p2_fall=300 * PS,
                  p1b_track=950 * PS, transition=100 * PS, low_shift=0.0, high_shift=0.0, vdd=1.2, vddh=3.3,
                  charge_scale=1.0, warmup_sample=None, stop=45 * NS, edges=None):
    """Columns of a clock bench run, edges given from the CLK edges of each cycle or listed in edges"""
    time = np.arange(0.0, stop + STEP / 2, STEP)
    rises = [t for t in CLOCK_RISES if t < stop]
    falls = [t for t in CLOCK_FALLS if t < stop]
    samples = [sample if warmup_sample is None else warmup_sample, sample][:len(rises)]

    # place the phases after the CLK edges
    def phase(lag, tracking):
        return sorted([r + s + lag for r, s in zip(rises, samples)] + [f + tracking for f in falls])

    phases = {
        "v(p1t)": phase(0.0, track),
        "v(p1b)": phase(p1b_lag, p1b_track),
        "v(p2)": phase(p1b_lag + p2_lag, p2_fall),
        "v(p1t_low)": phase(low_shift, track),
        "v(p1t_high)": phase(high_shift, track),
    }
    phases.update(edges or {})

    # draw the supply pulses at each CLK edge
    vddh_pulses = [(t, VDDH_CHARGE[0] * charge_scale) for t in rises] + \
                  [(t, VDDH_CHARGE[1] * charge_scale) for t in falls]
    vddl_pulses = [(t, VDDL_CHARGE[0] * charge_scale) for t in rises] + \
                  [(t, VDDL_CHARGE[1] * charge_scale) for t in falls]
    return {
        "time": time,
        "v(clk)": waveform(time, vdd, False, sorted(rises + falls), 40 * PS),
        "v(vddl)": np.full_like(time, vdd),
        "v(vddh)": np.full_like(time, vddh),
        "v(p1t)": waveform(time, vddh, True, phases["v(p1t)"], transition),
        "v(p1b)": waveform(time, vddh, True, phases["v(p1b)"], transition),
        "v(p2)": waveform(time, vddh, False, phases["v(p2)"], transition),
        "i(Vddl)": -triangles(time, vddl_pulses),
        "i(Vddh)": -triangles(time, vddh_pulses),
        "v(p1t_low)": waveform(time, vddh, True, phases["v(p1t_low)"], transition),
        "v(p1t_high)": waveform(time, vddh, True, phases["v(p1t_high)"], transition),
        "v(vddl_low)": np.full_like(time, 1.1),
        "v(vddl_high)": np.full_like(time, 1.3),
    }


def code_columns(q_rise=500 * PS, qb_fall=450 * PS, q_fall=480 * PS, qb_rise=520 * PS, vdd=1.2, vddh=3.3,
                 q_edges=None, qb_edges=None):
    """Columns of a code bench run, D up at 1 ns and back at 11 ns"""
    time = np.arange(0.0, 21 * NS + STEP / 2, STEP)
    up, down = 1 * NS, 11 * NS
    return {
        "time": time,
        "v(d)": waveform(time, vdd, False, [up, down], 40 * PS),
        "v(q)": waveform(time, vddh, False, [up + q_rise, down + q_fall] if q_edges is None else q_edges),
        "v(qb)": waveform(time, vddh, True, [up + qb_fall, down + qb_rise] if qb_edges is None else qb_edges),
        "v(vddl)": np.full_like(time, vdd),
        "v(vddh)": np.full_like(time, vddh),
    }


def run(bench, path, capsys):
    """Exit code, figures and error text of the figures command"""
    code = figures.main([bench, str(path)])
    output = capsys.readouterr()
    values = {}
    for line in output.out.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            values[match[1]] = float(match[2])
    return code, values, output.err


@pytest.fixture
def clock(tmp_path, capsys):
    def measure_clock(**changes):
        code, values, error = run("clock", write_wrdata(tmp_path / "clock_timing.txt", clock_columns(**changes)),
                                  capsys)
        assert code == 0, error
        return values
    return measure_clock


@pytest.fixture
def code_delay(tmp_path, capsys):
    def measure_code(**changes):
        code, values, error = run("code", write_wrdata(tmp_path / "ls_code_delay.txt", code_columns(**changes)),
                                  capsys)
        assert code == 0, error
        return values["delay_ps"]
    return measure_code


# crossings

def test_crossing_interpolates_between_points():
    time = np.array([0.0, 10.0, 20.0, 30.0])
    value = np.array([0.0, 1.0, 3.0, 0.0])
    assert measure.crossing(time, value, 2.0, "rise") == pytest.approx(15.0)
    assert measure.crossing(time, value, 2.0, "fall") == pytest.approx(20.0 + 10.0 / 3)
    assert measure.crossing(time, value, 2.0, "rise", after=16.0) is None
    assert measure.crossing(time, value, 4.0, "rise") is None


def test_crossing_refuses_unknown_direction():
    with pytest.raises(ValueError):
        measure.crossing([0.0, 1.0], [0.0, 1.0], 0.5, "up")


def test_event_thresholds_follow_the_switch():
    time = np.arange(0.0, 1001.0)
    gate = np.interp(time, [100.0, 900.0], [3.3, 0.0])
    assert measure.event(time, gate, 3.3, measure.STARTS_TO_OPEN) == pytest.approx(180.0)
    assert measure.event(time, gate, 3.3, measure.FULLY_OFF) == pytest.approx(820.0)
    assert measure.event(time, gate[::-1], 3.3, measure.STARTS_TO_CLOSE) == pytest.approx(180.0)


def test_order_rule_on_the_design_review_edge_pair():
    print("select 90 % at 0 ps, 10 % at 200 ps; next phase 10 % rising at 60 ps")
    time = np.arange(-500.0, 501.0)
    select = np.interp(time, [-25.0, 225.0], [3.3, 0.0])
    hold = np.interp(time, [35.0, 285.0], [0.0, 3.3])
    off = measure.event(time, select, 3.3, measure.FULLY_OFF)
    start = measure.event(time, hold, 3.3, measure.STARTS_TO_CLOSE)
    assert measure.event(time, select, 3.3, measure.STARTS_TO_OPEN) == pytest.approx(0.0)
    assert measure.order_margin([(off, start)]) == pytest.approx(-140.0)


def test_order_margin_is_missing_with_any_edge():
    assert measure.order_margin([(0.0, 100.0), (None, 50.0)]) is None
    assert measure.order_margin([(0.0, 100.0), (10.0, None)]) is None
    assert measure.order_margin([]) is None


@pytest.mark.parametrize("first, second", [(100.0, 60.0), (60.0, 100.0)])
def test_order_margin_takes_the_least(first, second):
    assert measure.order_margin([(0.0, first), (0.0, second)]) == 60.0


def test_mean_power_of_a_known_charge():
    time = np.arange(0.0, 20.001, 0.001) * NS
    current = -triangles(time, [(2 * NS, 1e-12), (12 * NS, 0.5e-12)])
    supply = np.full_like(time, 3.3)
    expected = 3.3 * 1.5e-12 / (20 * NS)
    assert measure.mean_power(time, [(supply, current)], 0.0, 20 * NS) == pytest.approx(expected, rel=1e-6)
    with pytest.raises(ValueError):
        measure.mean_power(time, [(supply, current)], 0.0, 30 * NS)


# clock figures against hand values

def test_clock_figures_match_hand_values(clock):
    print("sampling 230 ps, tracking 900 ps, 1.3 V instance 0.2 ps slower, least order interval 150 ps")
    values = clock(high_shift=0.2 * PS, p1b_track=550 * PS)
    expected_power = 1e6 * (3.3 * sum(VDDH_CHARGE) + 1.2 * sum(VDDL_CHARGE)) / PERIOD
    assert values["sample_ps"] == pytest.approx(230.0, abs=0.01)
    assert values["delay_ps"] == pytest.approx(900.0, abs=0.01)
    assert values["supply_ps_per_mv"] == pytest.approx(0.2 / 200, abs=1e-6)
    assert values["order_ps"] == pytest.approx(150.0, abs=0.01)
    assert values["power_uw"] == pytest.approx(expected_power, rel=1e-4)


def test_clock_reads_the_measured_cycle(clock):
    values = clock(sample=230 * PS, warmup_sample=400 * PS)
    assert values["sample_ps"] == pytest.approx(230.0, abs=0.01)


def test_clock_thresholds_follow_the_supplies(clock):
    print("CLK and VDDL at 1.0 V")
    values = clock(vdd=1.0, sample=300 * PS)
    assert values["sample_ps"] == pytest.approx(300.0, abs=0.01)


def test_order_of_the_design_review_edge_pair_in_a_clock_run(clock):
    print("P1B 90 % to 10 % in 200 ps, P2 through 10 % rising 60 ps after P1B passes 90 %")
    values = clock(transition=200 * PS, p2_lag=60 * PS)
    assert values["order_ps"] == pytest.approx(-140.0, abs=0.01)


# worst, least and greatest in both orders

@pytest.mark.parametrize("sample, track, expected", [(2400, 900, 2400), (300, 2200, 2200)])
def test_clock_delay_takes_the_later_edge(clock, sample, track, expected):
    assert clock(sample=sample * PS, track=track * PS)["delay_ps"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("low, high", [(0.0, 30.0), (30.0, 0.0)])
def test_supply_sensitivity_in_both_orders(clock, low, high):
    assert clock(low_shift=low * PS, high_shift=high * PS)["supply_ps_per_mv"] == pytest.approx(0.15, abs=1e-5)


# each interval of the order margin in turn the least, the others 200 ps or more
ORDER_CASES = {
    "p1t off to p1b opening": dict(p1b_lag=140 * PS),
    "p1b off to p2 closing": dict(p2_lag=140 * PS),
    "p2 off to p1t closing": dict(p2_fall=400 * PS, track=540 * PS, p1b_track=1000 * PS),
    "p2 off to p1b closing": dict(p2_fall=400 * PS, track=1000 * PS, p1b_track=540 * PS),
}


@pytest.mark.parametrize("case", ORDER_CASES)
def test_order_takes_the_least_interval(clock, case):
    assert clock(**ORDER_CASES[case])["order_ps"] == pytest.approx(40.0, abs=0.01)


CODE_CASES = {
    "d rise to q rise": dict(q_rise=900 * PS),
    "d rise to qb fall": dict(qb_fall=900 * PS),
    "d fall to q fall": dict(q_fall=900 * PS),
    "d fall to qb rise": dict(qb_rise=900 * PS),
}


@pytest.mark.parametrize("case", CODE_CASES)
def test_code_delay_takes_the_worst_edge(code_delay, case):
    assert code_delay(**CODE_CASES[case]) == pytest.approx(900.0, abs=0.01)


def test_code_delay_matches_hand_values(code_delay):
    assert code_delay(q_rise=500 * PS, qb_fall=450 * PS, q_fall=480 * PS, qb_rise=520 * PS) == \
        pytest.approx(520.0, abs=0.01)


# just inside and just past each limit

def limit(row):
    return ROWS[row].get("max", ROWS[row].get("min"))


def passes(row, value):
    spec = ROWS[row]
    return ("max" not in spec or value <= spec["max"]) and ("min" not in spec or value >= spec["min"])


@pytest.mark.parametrize("offset, expected", [(-0.5, True), (0.5, False)])
def test_clock_delay_limit(clock, offset, expected):
    values = clock(track=(limit("clock_delay") + offset) * PS)
    assert passes("clock_delay", values["delay_ps"]) is expected


@pytest.mark.parametrize("offset, expected", [(-0.5, True), (0.5, False)])
def test_clock_low_supply_limit(clock, offset, expected):
    values = clock(vdd=1.0, sample=(limit("clock_low_supply") + offset) * PS)
    assert passes("clock_low_supply", values["delay_ps"]) is expected


@pytest.mark.parametrize("offset, expected", [(0.5, True), (-0.5, False)])
def test_clock_order_limit(clock, offset, expected):
    values = clock(p1b_lag=(limit("clock_order") + offset + 100) * PS)
    assert passes("clock_order", values["order_ps"]) is expected


@pytest.mark.parametrize("offset, expected", [(-0.001, True), (0.001, False)])
def test_clock_supply_limit(clock, offset, expected):
    shift = (limit("clock_sample_supply") + offset) * 200
    values = clock(high_shift=shift * PS)
    assert passes("clock_sample_supply", values["supply_ps_per_mv"]) is expected


@pytest.mark.parametrize("offset, expected", [(-0.5, True), (0.5, False)])
def test_clock_power_limit(clock, offset, expected):
    nominal = 1e6 * (3.3 * sum(VDDH_CHARGE) + 1.2 * sum(VDDL_CHARGE)) / PERIOD
    values = clock(charge_scale=(limit("clock_power") + offset) / nominal)
    assert passes("clock_power", values["power_uw"]) is expected


@pytest.mark.parametrize("offset, expected", [(-0.5, True), (0.5, False)])
def test_code_delay_limit(code_delay, offset, expected):
    assert passes("ls_code_delay", code_delay(qb_rise=(limit("ls_code_delay") + offset) * PS)) is expected


# missing edges fail their rows

RUN_PS = 45000.0


def test_missing_sampling_edge(clock):
    print("P1T never falls on the measured cycle")
    values = clock(edges={"v(p1t)": [5.23 * NS, 15.9 * NS]})
    assert values["sample_ps"] == RUN_PS
    assert values["delay_ps"] == RUN_PS
    assert not passes("clock_delay", values["delay_ps"])


def test_missing_tracking_edge(clock):
    print("P1T never closes after the measured CLK fall")
    values = clock(edges={"v(p1t)": [5.23 * NS, 15.9 * NS, 25.23 * NS]})
    assert values["sample_ps"] == pytest.approx(230.0, abs=0.01)
    assert values["delay_ps"] == RUN_PS
    assert values["order_ps"] == -RUN_PS
    assert not passes("clock_order", values["order_ps"])
    assert not passes("clock_low_supply", values["delay_ps"])


@pytest.mark.parametrize("instance", ["low", "high"])
def test_missing_edge_of_a_supply_instance(clock, instance):
    print(f"the {instance} supply instance never flips")
    values = clock(edges={f"v(p1t_{instance})": [5.23 * NS, 15.9 * NS]})
    assert values["supply_ps_per_mv"] == RUN_PS
    assert not passes("clock_sample_supply", values["supply_ps_per_mv"])


def test_missing_hold_edge(tmp_path, capsys):
    print("P2 never rises")
    path = write_wrdata(tmp_path / "clock_timing.txt", clock_columns(edges={"v(p2)": []}))
    assert figures.main(["clock", str(path)]) == 0
    output = capsys.readouterr().out
    assert f"order_ps = {-RUN_PS:g}" in output
    assert "v(p2) 0 up 0 down" in output
    assert "power_uw = 204" in output


@pytest.mark.parametrize("q_edges, qb_edges", [
    ([], None),
    (None, []),
    ([1.5 * NS], None),
    (None, [1.5 * NS]),
], ids=["q stuck low", "qb stuck high", "q never falls", "qb never rises"])
def test_missing_code_edge(code_delay, q_edges, qb_edges):
    value = code_delay(q_edges=q_edges, qb_edges=qb_edges)
    assert value == 21000.0
    assert not passes("ls_code_delay", value)


# inputs that cannot be read

def garbled(path, text):
    path.write_text(text)
    return path


@pytest.mark.parametrize("case", ["missing", "empty", "header only", "no p2 column", "not a number",
                                  "short row", "nan", "time backwards", "one clock cycle"])
def test_unreadable_clock_data_fails(tmp_path, capsys, case):
    path = tmp_path / "clock_timing.txt"
    good = write_wrdata(tmp_path / "good.txt", clock_columns()).read_text().splitlines()
    if case == "empty":
        garbled(path, "")
    elif case == "header only":
        garbled(path, good[0] + "\n")
    elif case == "no p2 column":
        columns = clock_columns()
        del columns["v(p2)"]
        write_wrdata(path, columns)
    elif case == "not a number":
        garbled(path, "\n".join(good[:100] + [good[100].replace("e", "x", 1)] + good[101:]))
    elif case == "short row":
        garbled(path, "\n".join(good[:-1] + [" ".join(good[-1].split()[:4])]))
    elif case == "nan":
        garbled(path, "\n".join(good[:100] + [good[100].replace(good[100].split()[4], "nan")] + good[101:]))
    elif case == "time backwards":
        garbled(path, "\n".join(good[:100] + [good[102], good[101], good[100]] + good[103:]))
    elif case == "one clock cycle":
        write_wrdata(path, clock_columns(stop=22 * NS))
    code, values, error = run("clock", path, capsys)
    print(f"{case}: {error.strip()}")
    assert code != 0
    assert values == {}
    assert error.strip()


def test_code_without_a_d_step_fails(tmp_path, capsys):
    columns = code_columns()
    columns["v(d)"] = np.zeros_like(columns["time"])
    code, values, error = run("code", write_wrdata(tmp_path / "ls_code_delay.txt", columns), capsys)
    assert code != 0 and values == {}
    assert "D does not step" in error


def command(args, folder, signoff_dir=None):
    return run_module("cerise_shift.figures", args, folder, signoff_dir)


def test_command_fails_without_its_data_file(tmp_path):
    result = command(["clock"], tmp_path)
    assert result.returncode != 0
    assert "no such data file" in result.stderr
    assert result.stdout == ""


def test_command_reads_the_run_folder(tmp_path):
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    write_wrdata(run_folder / "ls_code_delay.txt", code_columns())
    result = command(["code"], tmp_path, signoff_dir=run_folder)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "delay_ps = 520"


# second simulations on the schematic netlist

FIXED_SUPPLY_DECK = """* clock path at a fixed VDDL
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.param vdd=1.2 vddh=3.3
.include {netlist}
Vclk clk 0 PULSE(0 {{vdd}} 5n 50p 50p 9.95n 20n)
Vddl vddl 0 dc {vddl}
Vddh vddh 0 dc {{vddh}}
Xdut clk p1t p1b p2 vddl vddh 0 clock_path
Cp1t p1t 0 40f
Cp1b p1b 0 48f
Cp2 p2 0 20f
.option reltol=1e-5
.tran 10p 26n
.control
run
meas tran sample trig v(clk) val=0.6 rise=2 targ v(p1t) val=1.65 fall=2
.endc
"""


def ngspice(folder, deck_name):
    """Run one deck in its own folder, on one thread, with the kit's .spiceinit"""
    shutil.copy(KIT_SPICEINIT, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as spiceinit:
        spiceinit.write("set num_threads=1\n")
    environment = dict(os.environ, PDK_ROOT=str(KIT_SPICEINIT.parents[3]), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=600)
    return result.returncode, result.stdout + result.stderr


@pytest.fixture(scope="module")
def simulations(tmp_path_factory):
    bench = ROOT / "build/bench/clock_timing.spice"
    netlist = ROOT / "build/netlist/clock_path.spice"
    for path in (bench, netlist, KIT_SPICEINIT):
        assert path.is_file(), f"{path} is missing (run make first)"
    assert shutil.which("ngspice"), "ngspice is not on the path"

    # write the bench, the bench with 100 fF more on P1T, and one deck for each fixed VDDL
    text = bench.read_text()
    loaded = text.replace("Cp1t p1t 0 40f m=1\n", "Cp1t p1t 0 40f m=1\nCextra p1t 0 100f\n", 1)
    assert loaded != text, "no Cp1t line in the clock bench"
    decks = {"bench": text, "loaded": loaded}
    for vddl in ("1.1", "1.3"):
        decks[f"vddl_{vddl}"] = FIXED_SUPPLY_DECK.format(netlist=netlist, vddl=vddl)
    folders = {}
    for name, deck in decks.items():
        folders[name] = tmp_path_factory.mktemp(name)
        (folders[name] / "deck.spice").write_text(deck)

    # run the four decks side by side
    print(f"running ngspice on {', '.join(decks)}")
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        results = dict(zip(decks, pool.map(lambda name: ngspice(folders[name], "deck.spice"), decks)))
    for name, (code, log) in results.items():
        assert code == 0, f"ngspice failed on {name}:\n{log[-2000:]}"
    return folders, results


def bench_figures(folder):
    trace = figures.read_wrdata(folder / "clock_timing.txt", figures.COLUMNS["clock"])
    return figures.clock_figures(trace)


@pytest.mark.ngspice
def test_supply_sensitivity_against_separate_runs(simulations):
    folders, results = simulations
    delays = {}
    for vddl in ("1.1", "1.3"):
        match = re.search(r"^sample\s*=\s*(\S+)", results[f"vddl_{vddl}"][1], re.MULTILINE)
        assert match, f"no sample measure at VDDL {vddl} V"
        delays[vddl] = float(match[1]) * 1e12
    expected = abs(delays["1.3"] - delays["1.1"]) / 200
    measured = bench_figures(folders["bench"])["supply_ps_per_mv"]
    print(f"sampling delay {delays['1.1']:.3f} ps at 1.1 V, {delays['1.3']:.3f} ps at 1.3 V: "
          f"{expected:.6f} ps/mV by separate runs, {measured:.6f} ps/mV by the bench")
    assert measured == pytest.approx(expected, abs=0.03 / 200)


@pytest.mark.ngspice
def test_power_against_added_load(simulations):
    folders, _ = simulations
    nominal = bench_figures(folders["bench"])["power_uw"]
    loaded = bench_figures(folders["loaded"])["power_uw"]
    expected = 100e-15 * 3.3 ** 2 * 50e6 * 1e6
    print(f"power {nominal:.2f} uW, {loaded:.2f} uW with 100 fF more on P1T: "
          f"{loaded - nominal:.2f} uW against {expected:.2f} uW")
    assert loaded - nominal == pytest.approx(expected, rel=0.03)
