"""Clock path studies"""

import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "study"))

import clock_sim as sim  # noqa: E402
import ratio_margin  # noqa: E402
import samples  # noqa: E402
import supply_sweep  # noqa: E402
from clock_sim import StudyError  # noqa: E402

NETLIST = """** sch_path: clock_path.sch
.subckt clock_path CLK P1T P1B P2 VDDL VDDH VSS
*.PININFO CLK:I P1T:O P1B:O P2:O VDDL:B VDDH:B VSS:B
XM2A X Y VDDH VDDH sg13_hv_pmos w=0.78u l=0.80u ng=2 m=1
XM1A X CLK VSS VSS sg13_hv_nmos w=16u l=0.45u ng=4 m=1
XM1B Y CLKB VSS VSS sg13_hv_nmos w=16u l=0.45u ng=4 m=1
.ends
"""
M1A = "XM1A X CLK VSS VSS sg13_hv_nmos w=16u l=0.45u ng=4 m=1"

# netlists that the substitution must refuse
GARBLED = {
    "no M1A": NETLIST.replace(M1A + "\n", ""),
    "two M1A": NETLIST.replace(M1A, M1A + "\n" + M1A),
    "no w": NETLIST.replace(M1A, M1A.replace(" w=16u", "")),
    "two ng": NETLIST.replace(M1A, M1A + " ng=2"),
    "continuation": NETLIST.replace(M1A, M1A.replace(" ng=4 m=1", "\n+ ng=4 m=1")),
    "wrong model": NETLIST.replace(M1A, M1A.replace("sg13_hv_nmos", "sg13_hv_pmos")),
    "no ends": NETLIST.replace(".ends\n", ""),
    "other ports": NETLIST.replace("CLK P1T P1B P2", "CLK P1B P1T P2"),
    "other cell": NETLIST.replace(".subckt clock_path", ".subckt ls_code"),
    "empty": "",
}

# widths per finger, one grid step past the limit and exactly at it
WIDTHS = [
    ((0.385, 1), False), ((0.39, 1), True), ((0.77, 2), False), ((0.78, 2), True),
    ((0.392, 1), False), ((16.0, 0), False),
]

PICO = 1e-12
NANO = 1e-9


# width substitution

def changed_lines(before, after):
    return [(old, new) for old, new in zip(before.splitlines(), after.splitlines()) if old != new]


def test_substitution_changes_only_m1a():
    result = sim.set_pull_down_width(NETLIST, 1.17, 1)
    print(f"substituted: {changed_lines(NETLIST, result)}")
    assert len(result.splitlines()) == len(NETLIST.splitlines())
    assert changed_lines(NETLIST, result) == [(M1A, "XM1A X CLK VSS VSS sg13_hv_nmos w=1.17u l=0.45u ng=1 m=1")]


def test_substitution_of_the_built_netlist():
    assert sim.NETLIST.is_file(), f"{sim.NETLIST} missing, build it with `make build/netlist/clock_path.spice`"
    text = sim.NETLIST.read_text()
    assert sim.set_pull_down_width(text, 16.0, 4) == text
    changed = changed_lines(text, sim.set_pull_down_width(text, 2.34, 1))
    assert len(changed) == 1 and changed[0][1].split()[0] == "XM1A"
    assert "w=2.34u" in changed[0][1] and "ng=1" in changed[0][1]


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_substitution_refuses_garbled_netlist(case):
    with pytest.raises(StudyError) as error:
        sim.set_pull_down_width(GARBLED[case], 2.0, 1)
    print(f"{case}: {error.value}")


@pytest.mark.parametrize("width, accepted", WIDTHS, ids=[f"{w}um-{n}" for (w, n), _ in WIDTHS])
def test_substitution_width_limits(width, accepted):
    if accepted:
        assert f"w={sim.format_um(width[0])}u" in sim.set_pull_down_width(NETLIST, *width)
    else:
        with pytest.raises(StudyError):
            sim.set_pull_down_width(NETLIST, *width)


def test_width_grid():
    grid = ratio_margin.width_grid()
    assert grid[0] == (0.39, 1) and grid[-1] == (16.0, 4)
    assert all(a[0] < b[0] for a, b in zip(grid, grid[1:]))
    for width, fingers in grid:
        sim.check_width(width, fingers)
        assert width / fingers <= ratio_margin.FINGER_MAX_UM + 1e-9

    with pytest.raises(StudyError):
        ratio_margin.width_grid(1)


# bisection and pick of the narrowest width

def oracle(threshold_um):
    calls = []

    def delay_of(item):
        calls.append(item)
        return 1 * NANO / item[0] if item[0] >= threshold_um else None

    return delay_of, calls


@pytest.mark.parametrize("grid", [[(2.0, 1), (1.0, 1)], [(1.0, 1), (2.0, 1)]], ids=["wide-first", "narrow-first"])
@pytest.mark.parametrize("threshold, narrowest, failing", [(0.5, (1.0, 1), None), (1.5, (2.0, 1), (1.0, 1)),
                                                           (3.0, None, (2.0, 1))])
def test_bisection_of_two_widths(grid, threshold, narrowest, failing):
    delay_of, calls = oracle(threshold)
    records = ratio_margin.bisect_widths(grid, delay_of)
    assert ratio_margin.narrowest_flipping(records.items()) == (narrowest, failing)
    assert calls[0] == (2.0, 1)


@pytest.mark.parametrize("threshold", [0.39, 0.4, 1.0, 3.3, 15.9, 16.0, 17.0])
def test_bisection_on_the_grid(threshold):
    grid = ratio_margin.width_grid()
    delay_of, calls = oracle(threshold)
    records = ratio_margin.bisect_widths(list(reversed(grid)), delay_of)
    narrowest, failing = ratio_margin.narrowest_flipping(records.items())
    expected = next((item for item in grid if item[0] >= threshold), None)
    print(f"threshold {threshold} um: narrowest {narrowest}, widest failing {failing}, {len(calls)} runs")
    assert narrowest == expected
    assert len(calls) == len(set(calls)) <= 2 + math.ceil(math.log2(len(grid)))


@pytest.mark.parametrize("order", [1, -1], ids=["ascending", "descending"])
def test_narrowest_flipping_in_both_orders(order):
    records = [((0.5, 1), None), ((1.0, 1), 900 * PICO), ((2.0, 1), 300 * PICO)][::order]
    assert ratio_margin.narrowest_flipping(records) == ((1.0, 1), (0.5, 1))


@pytest.mark.parametrize("order", [1, -1], ids=["ascending", "descending"])
def test_narrowest_flipping_refuses_a_wider_failure(order):
    records = [((1.0, 1), 500 * PICO), ((2.0, 1), None)][::order]
    with pytest.raises(StudyError):
        ratio_margin.narrowest_flipping(records)


# flip decision on traces

def trace(p1t_points, clk_fall=11 * NANO, stop=23 * NANO):
    time = numpy.arange(0, stop, 1 * PICO)
    clk = numpy.interp(time, [0, 1.0 * NANO, 1.05 * NANO, clk_fall, clk_fall + 50 * PICO],
                       [0, 0, 1.2, 1.2, 0])
    points = sorted(p1t_points.items())
    p1t = numpy.interp(time, [0] + [t for t, _ in points], [3.3] + [v for _, v in points])
    return sim.Trace(time=time, clk=clk, p1t=p1t)


def falling(at, width=100 * PICO):
    return {at - width / 2: 3.3, at + width / 2: 0.0}


CLK_RISE = 1.025 * NANO
CLK_FALL = 11.025 * NANO


@pytest.mark.parametrize("delay, flips", [(400 * PICO, True), (10 * NANO - 2 * PICO, True),
                                          (10 * NANO + 2 * PICO, False)], ids=["400ps", "inside", "past"])
def test_sampling_flip_decision(delay, flips):
    result = sim.sampling_delay(trace(falling(CLK_RISE + delay), clk_fall=30 * NANO, stop=25 * NANO), 1.2)
    if flips:
        assert result == pytest.approx(delay, abs=0.01 * PICO)
    else:
        assert result is None


def test_sampling_without_the_edge_is_no_flip():
    assert sim.sampling_delay(trace({5 * NANO: 2.0, 6 * NANO: 3.3}), 1.2) is None


def test_sampling_refuses_a_missing_clk_rise():
    flat = trace(falling(2 * NANO))
    flat.clk[:] = 0.0
    with pytest.raises(StudyError):
        sim.sampling_delay(flat, 1.2)


def test_sampling_refuses_p1t_low_at_the_start():
    with pytest.raises(StudyError):
        sim.sampling_delay(trace(falling(0.5 * NANO)), 1.2)


def test_tracking_edge():
    edges = {**falling(CLK_RISE + 300 * PICO), CLK_FALL + 850 * PICO: 0.0, CLK_FALL + 950 * PICO: 3.3}
    assert sim.tracking_delay(trace(edges), 1.2) == pytest.approx(900 * PICO, abs=0.01 * PICO)


def test_tracking_without_the_edge():
    assert sim.tracking_delay(trace(falling(CLK_RISE + 300 * PICO)), 1.2) is None
    assert sim.tracking_delay(trace({}), 1.2) is None


@pytest.mark.parametrize("low, high, expected", [(232.99 * PICO, 232.71 * PICO, -0.0014),
                                                 (232.71 * PICO, 232.99 * PICO, 0.0014),
                                                 (None, 232.71 * PICO, None), (232.99 * PICO, None, None)])
def test_sensitivity(low, high, expected):
    result = supply_sweep.sensitivity(low, high, 200)
    assert result is None if expected is None else result == pytest.approx(expected)


# ngspice output

def write(path, text):
    path.write_text(text)
    return path


def test_read_trace(tmp_path):
    result = sim.read_trace(write(tmp_path / "trace.txt", " time v(clk) v(p1t)\n 0 0 3.3\n 1e-12 0.1 3.3\n"))
    assert list(result.time) == [0, 1e-12] and list(result.p1t) == [3.3, 3.3]


@pytest.mark.parametrize("text", [
    "",
    " time v(p1t) v(clk)\n 0 0 3.3\n 1e-12 0 3.3\n",
    " time v(clk) v(p1t)\n 0 0 3.3\n 1e-12 abc 3.3\n",
    " time v(clk) v(p1t)\n 0 0 3.3\n 1e-12 nan 3.3\n",
    " time v(clk) v(p1t)\n 0 0 3.3\n 1e-12 0\n",
    " time v(clk) v(p1t)\n 0 0 3.3\n",
    " time v(clk) v(p1t)\n 0 0 3.3\n 2e-12 0 3.3\n 1e-12 0 3.3\n",
], ids=["empty", "header", "text", "nan", "short", "one-row", "backwards"])
def test_read_trace_refuses_garbled_output(tmp_path, text):
    with pytest.raises(StudyError):
        sim.read_trace(write(tmp_path / "trace.txt", text))


def test_read_trace_refuses_missing_output(tmp_path):
    with pytest.raises(StudyError):
        sim.read_trace(tmp_path / "trace.txt")


def test_missing_netlist_stops_both_scripts(tmp_path, capsys):
    missing = ["--netlist", str(tmp_path / "clock_path.spice"), "--out", str(tmp_path / "out")]
    assert ratio_margin.main(missing) == 1
    assert supply_sweep.main(missing) == 1
    assert capsys.readouterr().err.count("no netlist") == 2
    assert not (tmp_path / "out").exists()


def test_missing_ngspice_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "NGSPICE", "ngspice-not-installed")
    with pytest.raises(StudyError, match="not on the path"):
        sim.Workers(tmp_path, 1)


# real runs

@pytest.fixture(scope="module")
def netlist():
    return sim.load_netlist()


def test_ngspice_error_stops_the_run(tmp_path, netlist):
    workers = sim.Workers(tmp_path, 1)
    broken = netlist.replace("XM1B Y CLKB VSS VSS sg13_hv_nmos", "XM1B Y CLKB VSS VSS sg13_hv_nmoz")
    with pytest.raises(StudyError, match="unknown subckt") as error:
        workers.simulate(sim.Run("tt", 1.2, 1.2), broken)
    print(error.value)
    with pytest.raises(StudyError, match="earlier failure"):
        workers.simulate(sim.Run("tt", 1.2, 1.2), netlist)


def test_nominal_sampling_delay_against_meas(tmp_path, netlist):
    workers = sim.Workers(tmp_path / "study", 1)
    study = sim.sampling_delay(workers.simulate(sim.Run("tt", 1.2, 1.2), netlist), 1.2)

    # time the same edge with a deck of its own and ngspice's .meas
    check = tmp_path / "check"
    check.mkdir()
    shutil.copy(sim.spiceinit(workers.pdk_root), check / ".spiceinit")
    (check / "clock_path.spice").write_text(netlist)
    models = sim.model_dir(workers.pdk_root)
    (check / "check.spice").write_text(f"""* clock_path sampling edge at tt, timed by .meas
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerMOShv.lib mos_tt
.temp 27
.include clock_path.spice
V1 vddh 0 3.3
V2 vddl 0 1.2
V3 clk 0 pwl(0 0 1n 0 1.05n 1.2)
X1 clk p1t p1b p2 vddl vddh 0 clock_path
C1 p1t 0 40f
C2 p1b 0 48f
C3 p2 0 20f
.tran 1p 2.5n
.meas tran sampling trig v(clk) val=0.6 rise=1 targ v(p1t) val=1.65 fall=1
.end
""")
    result = subprocess.run(["ngspice", "-b", "check.spice"], cwd=check, capture_output=True, text=True,
                            timeout=120, env=dict(os.environ, PDK=sim.PDK, PDK_ROOT=str(workers.pdk_root)))
    found = re.search(r"^sampling\s*=\s*(\S+)", result.stdout, re.MULTILINE)
    assert result.returncode == 0 and found, result.stdout + result.stderr
    meas = float(found.group(1))
    print(f"tt sampling delay: study {study / PICO:.2f} ps, .meas {meas / PICO:.2f} ps")
    assert study is not None
    assert study == pytest.approx(meas, abs=2 * PICO)



# Monte Carlo sample summary


def write_samples(folder, values, figure="sample_ps"):
    for k, value in enumerate(values, start=1):
        sample = folder / f"tt_sample_{k}"
        sample.mkdir()
        (sample / "post.log").write_text(f"{figure} = {value}\ndelay_ps = 1000\n")


def test_samples_summary_against_hand_calculation(tmp_path):
    print("summary of 2, 4, 4, 4, 5, 5, 7, 9")
    write_samples(tmp_path, [2, 4, 4, 4, 5, 5, 7, 9])
    result = samples.summary(samples.read_samples(tmp_path, "sample_ps"))

    # mean 5, sum of squares 32 over 7
    assert result["count"] == 8
    assert result["mean"] == pytest.approx(5.0)
    assert result["sigma"] == pytest.approx(math.sqrt(32 / 7))
    assert (result["least"], result["greatest"]) == (2, 9)


@pytest.mark.parametrize("values", [[1.0, 3.0], [3.0, 1.0]], ids=["rising", "falling"])
def test_samples_extremes_in_both_orders(tmp_path, values):
    write_samples(tmp_path, values)
    result = samples.summary(samples.read_samples(tmp_path, "sample_ps"))

    assert (result["least"], result["greatest"]) == (1.0, 3.0)


def test_samples_read_in_sample_order(tmp_path):
    write_samples(tmp_path, [float(k) for k in range(1, 12)])

    assert samples.read_samples(tmp_path, "sample_ps") == [float(k) for k in range(1, 12)]


def test_samples_histogram_holds_every_sample(tmp_path):
    values = [1.0, 1.1, 2.0, 3.5, 4.0]
    bins = samples.histogram(values, bins=3)

    assert sum(count for _, _, count in bins) == len(values)
    assert bins[0][0] == 1.0 and bins[-1][1] == pytest.approx(4.0)


@pytest.mark.parametrize("content", ["", "sample_ps = \n", "sample_ps = abc\n", "sample_ps = nan\n",
                                     "sample_ps = 1\nsample_ps = 2\n"],
                         ids=["empty", "blank", "garbled", "nan", "twice"])
def test_samples_garbled_log_refused(tmp_path, content):
    write_samples(tmp_path, [1.0, 2.0])
    (tmp_path / "tt_sample_2" / "post.log").write_text(content)

    with pytest.raises(samples.SampleError):
        samples.read_samples(tmp_path, "sample_ps")


def test_samples_missing_input_fails(tmp_path):
    with pytest.raises(samples.SampleError):
        samples.read_samples(tmp_path, "sample_ps")
    write_samples(tmp_path, [1.0])
    with pytest.raises(samples.SampleError):
        samples.summary(samples.read_samples(tmp_path, "sample_ps"))
    (tmp_path / "tt_sample_1" / "post.log").unlink()
    assert samples.main([str(tmp_path)]) == 1
