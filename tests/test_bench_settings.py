"""Channel testbench settings against the reference"""

import pathlib
import re
import sys
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "study"))

import bench_settings  # noqa: E402
import channel_runs  # noqa: E402
from bench_settings import SettingsError  # noqa: E402

# reference figures near those of the schematic
REFERENCE = {
    "codes": {"phase_err_deg": 0.0145, "gain_err_db": 0.0860, "zero_phase_deg": 0.001, "memory_pct": 0.0039},
    "order": {"order_ps": 110.7, "track_ps": 9334.4},
    "sfdr": {"sfdr_db": 72.94},
    "ripple": {"spur_dbfs": -99.66, "fundamental_dbfs": -0.09},
    "ripple_hv": {"spur_dbfs": -56.1, "fundamental_dbfs": -0.09},
}
FIGURES = [(bench, figure) for bench, figures in bench_settings.TOLERANCES.items() for figure in figures]

DECK = """* Channel codes testbench
Vclk clk 0 PULSE(0 {vdd} 10n 50p 50p 9.95n 20n)
.option reltol=1e-3 klu
.tran 1n 782n uic
.save v(clk) v(op) v(on)
.control
run
wrdata codes.txt v(clk) v(op) v(on)
.endc
"""


def shifted(bench, figure, amount):
    """The reference figures of a testbench with one figure moved by amount"""
    figures = dict(REFERENCE[bench])
    figures[figure] += amount
    return figures


def verdict(bench, reference, chosen, figure):
    row = {entry.figure: entry for entry in bench_settings.compare(bench, reference, chosen)}[figure]
    print(f"{bench} {figure}: reference {row.reference:g}, chosen {row.chosen:g}, difference {row.difference:+.6g} "
          f"against {row.tolerance:g}: {'agrees' if row.agrees else 'disagrees'}")
    return row.agrees


# agreement

@pytest.mark.parametrize("bench, figure", FIGURES)
@pytest.mark.parametrize("sign", (1, -1), ids=("chosen above", "chosen below"))
def test_figure_inside_tolerance_agrees(bench, figure, sign):
    tolerance = bench_settings.TOLERANCES[bench][figure]
    moved = shifted(bench, figure, sign * 0.99 * tolerance)
    assert verdict(bench, REFERENCE[bench], moved, figure)
    assert verdict(bench, moved, REFERENCE[bench], figure)


@pytest.mark.parametrize("bench, figure", FIGURES)
@pytest.mark.parametrize("sign", (1, -1), ids=("chosen above", "chosen below"))
def test_figure_just_past_tolerance_disagrees(bench, figure, sign):
    tolerance = bench_settings.TOLERANCES[bench][figure]
    moved = shifted(bench, figure, sign * 1.01 * tolerance)
    assert not verdict(bench, REFERENCE[bench], moved, figure)
    assert not verdict(bench, moved, REFERENCE[bench], figure)


def test_one_figure_off_leaves_the_others_agreeing():
    moved = shifted("codes", "gain_err_db", 0.03)
    rows = {row.figure: row.agrees for row in bench_settings.compare("codes", REFERENCE["codes"], moved)}
    print(rows)
    assert rows == {"phase_err_deg": True, "gain_err_db": False, "memory_pct": True}


def test_equal_figures_agree_with_no_difference():
    rows = bench_settings.compare("order", REFERENCE["order"], REFERENCE["order"])
    assert [(row.difference, row.agrees) for row in rows] == [(0.0, True)]


# missing and garbled figures

@pytest.mark.parametrize("bench, figure", FIGURES)
@pytest.mark.parametrize("side", ("reference", "chosen"))
def test_missing_figure_fails(bench, figure, side):
    figures = {name: value for name, value in REFERENCE[bench].items() if name != figure}
    pair = (figures, REFERENCE[bench]) if side == "reference" else (REFERENCE[bench], figures)
    with pytest.raises(SettingsError, match=f"no {figure} in the {side} run"):
        bench_settings.compare(bench, *pair)


@pytest.mark.parametrize("value", ("0.0145", float("nan"), float("inf"), None, True))
def test_garbled_figure_fails(value):
    figures = dict(REFERENCE["codes"], phase_err_deg=value)
    with pytest.raises(SettingsError, match="is not a number"):
        bench_settings.compare("codes", REFERENCE["codes"], figures)
    with pytest.raises(SettingsError, match="is not a number"):
        bench_settings.compare("codes", figures, REFERENCE["codes"])


def test_unknown_testbench_fails():
    with pytest.raises(SettingsError, match="no tolerance"):
        bench_settings.compare("timing", {}, {})


# post-script and ngspice logs

def test_figures_are_read_from_the_post_log(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("least order interval 110.7 ps from hold fully off to p1t starting to turn on in cycle 4\n"
                   "order_ps = 110.67\ntrack_ps = 9334.43\n")
    assert bench_settings.read_figures(log) == {"order_ps": 110.67, "track_ps": 9334.43}


@pytest.mark.parametrize("text, message", [
    ("order_ps = 110.6x\n", "is not a number"),
    ("order_ps = nan\n", "is not finite"),
    ("order_ps = 110.67\norder_ps = 110.67\n", "printed twice"),
])
def test_garbled_post_log_fails(tmp_path, text, message):
    log = tmp_path / "post.log"
    log.write_text(text)
    with pytest.raises(SettingsError, match=message):
        bench_settings.read_figures(log)


def test_missing_post_log_fails(tmp_path):
    with pytest.raises(SettingsError, match="no post-script log"):
        bench_settings.read_figures(tmp_path / "post.log")


# run folders

def write_run(folder, deck, post="order_ps = 110.67\n"):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(".option seed=1 \n" + deck)
    (folder / "post.log").write_text(post)
    (folder / "run.log").write_text("Total analysis time (seconds) = 77.8\nTransient iterations = 9248\n"
                                    "Transient timepoints = 2698\n")


def test_run_with_the_expected_settings_is_read(tmp_path):
    write_run(tmp_path / "tt", DECK)
    run = bench_settings.read_run(tmp_path / "tt", bench_settings.settings_lines(DECK))
    print(run)
    assert run["figures"] == {"order_ps": 110.67}
    assert run["cost"]["iterations"] == 9248


def test_run_with_other_settings_is_refused(tmp_path):
    write_run(tmp_path / "tt", bench_settings.reference_deck(DECK, "codes"))
    with pytest.raises(SettingsError, match="ends its settings"):
        bench_settings.read_run(tmp_path / "tt", bench_settings.settings_lines(DECK))


def test_run_without_its_post_log_is_refused(tmp_path):
    write_run(tmp_path / "tt", DECK)
    (tmp_path / "tt" / "post.log").unlink()
    with pytest.raises(SettingsError, match="no post-script log"):
        bench_settings.read_run(tmp_path / "tt", bench_settings.settings_lines(DECK))


# reference decks

def test_reference_deck_puts_back_the_reference_settings():
    text = bench_settings.reference_deck(DECK, "codes")
    print(text)
    assert bench_settings.settings_lines(text) == [".option reltol=1e-4", ".tran 0.2n 782n uic"]
    assert "wrdata codes.txt v(clk) v(op) v(on)" in text


def test_reference_deck_of_the_order_testbench_keeps_its_finer_step():
    text = bench_settings.reference_deck(DECK, "order")
    assert bench_settings.settings_lines(text) == [".option reltol=1e-4", ".tran 0.1n 782n uic"]


@pytest.mark.parametrize("deck, message", [
    (DECK.replace(".tran 1n 782n uic\n", ""), "0 '.tran"),
    (DECK.replace(".option reltol=1e-3 klu\n", ""), "0 .option"),
    (DECK.replace(".option reltol=1e-3 klu\n", ".option reltol=1e-3\n.option klu\n"), "2 .option"),
    (DECK.replace(" uic", ""), "0 '.tran"),
])
def test_deck_without_exactly_one_setting_line_is_refused(deck, message):
    with pytest.raises(SettingsError, match=message):
        bench_settings.reference_deck(deck, "codes")


def test_candidate_deck_changes_the_options_and_keeps_the_save():
    text = bench_settings.candidate_deck(DECK, "codes", "reltol=1e-4 klu")
    assert bench_settings.settings_lines(text) == [".option reltol=1e-4 klu", ".tran 1n 782n uic",
                                                   ".save v(clk) v(op) v(on)"]
    text = bench_settings.candidate_deck(DECK, "codes", "reltol=3e-4 klu", "0.5n")
    assert bench_settings.settings_lines(text)[:2] == [".option reltol=3e-4 klu", ".tran 0.5n 782n uic"]


def test_candidate_deck_without_a_tran_line_is_refused():
    with pytest.raises(SettingsError, match="exactly one .option line"):
        bench_settings.candidate_deck(DECK.replace(".tran 1n 782n uic\n", ""), "codes", "reltol=1e-4 klu")


def test_candidates_of_other_settings_run_in_other_folders():
    first = bench_settings.candidate("reltol=1e-4 klu")
    second = bench_settings.candidate("reltol=1e-4 klu", "1n")
    print(first.folder, second.folder)
    assert len({first.folder, second.folder, "reference", "chosen"}) == 4

    # signoff takes a configuration's name from its file and refuses other characters
    assert all(re.fullmatch(r"[\w.+-]+", variant.folder) for variant in (first, second))


# configurations

def test_variant_configuration_keeps_the_netlist_variable():
    configuration = tomllib.loads((ROOT / "signoff/iq_sampler.toml").read_text())
    decks = {"order": "build/settings/chosen/iq_order.spice"}
    text = channel_runs.variant_config("chosen settings", configuration, decks)
    print(text)
    written = tomllib.loads(text)

    # signoff refuses -D channel_netlist=PATH when [vars] has no such entry
    assert written["vars"] == configuration["vars"]
    assert [bench["deck"] for bench in written["bench"]] == ["build/settings/chosen/iq_order.spice"]
    assert written["cell"] == configuration["cell"]


# numerical floor of the ripple testbenches

RIPPLE_DECK = """* Channel ripple testbench
Vddl_ripple vddl vddl_dc SIN(0 0.1 4.6875meg)
Vddl vddl_dc 0 PWL(0 0 1n {vdd})
.option reltol=1e-4
.tran 0.2n 662n uic
"""


def floor_points(*floors):
    return [bench_settings.Floor("ripple", corner, "spur_dbfs", -74.0) for corner, _ in floors]


def floor_figures(*floors):
    return {("ripple", corner): {"spur_dbfs": value} for corner, value in floors}


def test_floor_points_are_every_corner_of_the_ripple_rows_twenty_db_under_the_limit():
    points = bench_settings.floor_points()
    print(points)
    assert {point.corner for point in points if point.bench == "ripple"} == {"tt", "ss_hot", "ss_cold", "ff_cold",
                                                                            "sf_cold"}
    assert all(point.limit == -74.0 for point in points)


def test_floor_just_under_its_limit_passes_and_just_over_fails():
    floors = (("tt", -74.01), ("ss_hot", -73.99))
    rows, worst = bench_settings.judge_floors(floor_points(*floors), floor_figures(*floors))
    print(rows)
    assert [row["passes"] for row in rows] == [True, False]
    assert worst["corner"] == "ss_hot"


@pytest.mark.parametrize("floors", ((("tt", -96.0), ("ss_hot", -80.0)), (("tt", -80.0), ("ss_hot", -96.0))),
                         ids=("second higher", "first higher"))
def test_highest_floor_is_picked_in_both_orders(floors):
    _, worst = bench_settings.judge_floors(floor_points(*floors), floor_figures(*floors))
    print(worst)
    assert worst["floor"] == -80.0


def test_missing_floor_run_fails():
    floors = (("tt", -96.0), ("ss_hot", -90.0))
    with pytest.raises(SettingsError, match="no run with no ripple"):
        bench_settings.judge_floors(floor_points(*floors), floor_figures(floors[0]))


@pytest.mark.parametrize("value", (float("nan"), "garbled", None))
def test_garbled_floor_fails(value):
    floors = (("tt", value),)
    with pytest.raises(SettingsError, match="not a number"):
        bench_settings.judge_floors(floor_points(*floors), floor_figures(*floors))


def test_floor_variant_zeroes_the_ripple_after_the_candidate_settings():
    variant = bench_settings.floor_variant(bench_settings.candidate("reltol=3e-4 klu"))
    text = variant.deck(RIPPLE_DECK, "ripple")
    print(text)
    assert "SIN(0 0 4.6875meg)" in text
    assert ".option reltol=3e-4 klu" in text
    assert variant.folder == "floor_candidate_reltol_3e-4_klu"
