"""Reduced channel netlist against Magic's full netlist"""

import json
import pathlib
import re
import shutil
import sys
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "study"))

import reduction_proof as proof  # noqa: E402
from channel_runs import RunError  # noqa: E402
from reduction_proof import Job, Point  # noqa: E402

ROWS = {row.name: row for row in proof.channel_rows(proof.load_configuration())}

# a figure of each compared quantity on the passing side of its row, far from the limit
PASSING = {
    "phase_err_deg": ("phase_error", 0.5),
    "gain_err_db": ("gain_error", 0.1),
    "memory_pct": ("memory", 0.02),
    "sfdr_db": ("sfdr", 70.0),
    "order_ps": ("plate_order", 150.0),
    "spur_dbfs": ("ripple_spur", -60.0),
}
FLOORS = {"full": -100.0, "reduced": -100.0}

FULL_NETLIST = """* iq_channel, extracted by Magic
.subckt iq_channel A B VSS
X0 a__1 g VSS VSS sg13_hv_nmos w=1u l=0.45u
X1 a__2 g VSS VSS sg13_hv_nmos w=1u l=0.45u
R0 a__1 a__2 12.5
.ends iq_channel
"""
REDUCED_NETLIST = """* iq_channel, reduced by cerise_shift.reduce
.subckt iq_channel A B VSS
X0 a g VSS VSS sg13_hv_nmos w=1u l=0.45u m=2
.ends iq_channel
"""
LOG = "Total analysis time (seconds) = 118.4\nTransient iterations = 7329\nTransient timepoints = 2154\n"
LIMITS = """[[corner]]
name = "tt"

[[corner]]
name = "slow"

[[corner]]
name = "fast"

[[spec]]
name = "skew"
figure = "timing.skew_ps"
max = 15
cell = "iq_sampler"
"""
CONFIGURATION = """include = "{limits}"

[vars]
channel_netlist = "build/extracted/iq_channel.rc.spice"

[[cell]]
name = "iq_channel"
extracted = "$channel_netlist"

[[bench]]
name = "order"
deck = "{order}"

[[bench]]
name = "ripple"
deck = "{ripple}"

[[spec]]
name = "plate_order"
figure = "order.order_ps"
min = 50
cell = "iq_channel"

[[spec]]
name = "low_supply"
figure = "order.order_ps"
min = 50
cell = "iq_channel"
corners = ["slow", "fast"]
at = {{vdd = 1.0}}

[[spec]]
name = "ripple_spur"
figure = "ripple.spur_dbfs"
max = -54
cell = "iq_channel"
corners = ["tt"]
"""
RIPPLE_DECK = """* Channel ripple testbench
Vddl_ripple vddl vddl_dc SIN(0 0.1 4687500)
Vddl vddl_dc 0 PWL(0 0 1n {vdd})
Vddh vddh 0 PWL(0 0 1n {vddh})
Vap ap ap_cm SIN(0 0.5 23437500 0 0 0)
Vap_cm ap_cm 0 PWL(0 0 1n 1.65)
.tran 0.2n 662n uic
"""


def verdict(row, full, reduced, floors=None):
    passed, text = proof.judge(row, full, reduced, floors)
    print(f"{row.name}: full {full:g}, reduced {reduced:g}, floors {floors}: {text}")
    return passed, text


# tolerances

@pytest.mark.parametrize("figure", sorted(PASSING))
@pytest.mark.parametrize("sign", (1, -1), ids=("reduced above", "reduced below"))
def test_figure_just_inside_its_tolerance_agrees(figure, sign):
    name, value = PASSING[figure]
    row = ROWS[name]
    tolerance = proof.TOLERANCES[row.bench][figure]
    floors = FLOORS if row.bench in proof.FLOOR_BENCHES else None
    assert verdict(row, value, value + sign * 0.99 * tolerance, floors)[0]
    assert verdict(row, value + sign * 0.99 * tolerance, value, floors)[0]


@pytest.mark.parametrize("figure", sorted(PASSING))
@pytest.mark.parametrize("sign", (1, -1), ids=("reduced above", "reduced below"))
def test_figure_just_past_its_tolerance_fails(figure, sign):
    name, value = PASSING[figure]
    row = ROWS[name]
    tolerance = proof.TOLERANCES[row.bench][figure]
    floors = FLOORS if row.bench in proof.FLOOR_BENCHES else None
    passed, text = verdict(row, value, value + sign * 1.01 * tolerance, floors)
    assert not passed and "outside" in text
    assert not verdict(row, value + sign * 1.01 * tolerance, value, floors)[0]


def test_every_channel_row_has_a_tolerance_and_the_memory_its_own():
    assert {row.figure for row in ROWS.values()} == set(PASSING)
    assert proof.TOLERANCES["codes"]["memory_pct"] == 0.01
    assert ROWS["memory"].maximum == 0.05


# limits

# values on either side of each limit, closer together than the tolerance
SIDES = [
    ("phase_error", 0.995, 1.005),
    ("memory", 0.049, 0.051),
    ("sfdr", 54.2, 53.8),
    ("plate_order", 50.5, 49.5),
    ("low_logic_supply", 50.5, 49.5),
    ("ripple_spur", -54.2, -53.8),
]


@pytest.mark.parametrize("name, passing, failing", SIDES)
def test_full_passing_and_reduced_failing_fails(name, passing, failing):
    row = ROWS[name]
    floors = FLOORS if row.bench in proof.FLOOR_BENCHES else None
    passed, text = verdict(row, passing, failing, floors)
    assert not passed
    assert "full passes the row and reduced fails it" in text


@pytest.mark.parametrize("name, passing, failing", SIDES)
def test_reduced_passing_and_full_failing_fails(name, passing, failing):
    row = ROWS[name]
    floors = FLOORS if row.bench in proof.FLOOR_BENCHES else None
    passed, text = verdict(row, failing, passing, floors)
    assert not passed
    assert "reduced passes the row and full fails it" in text


def test_both_failing_the_row_alike_agree():
    assert verdict(ROWS["phase_error"], 1.178, 1.180)[0]


# ripple floor

def test_spur_twenty_db_over_its_floor_is_compared_at_one_db():
    row = ROWS["ripple_spur"]
    assert verdict(row, -80.0, -80.99, FLOORS) == (True, "pass: agrees")
    passed, text = verdict(row, -80.0, -81.01, FLOORS)
    assert not passed and "outside 1" in text


@pytest.mark.parametrize("full, reduced", [(-80.0, -95.0), (-95.0, -80.0)], ids=("full over", "reduced over"))
def test_spur_over_the_floor_on_one_netlist_only_is_compared(full, reduced):
    passed, text = verdict(ROWS["ripple_spur"], full, reduced, FLOORS)
    assert not passed and "outside 1" in text


@pytest.mark.parametrize("full, reduced", [(-95.0, -85.0), (-85.0, -95.0), (-80.1, -80.1 - 9.0)])
def test_spur_on_the_floor_is_only_floor_checked(full, reduced):
    passed, text = verdict(ROWS["ripple_spur"], full, reduced, FLOORS)
    assert passed
    assert "only the floor rule holds" in text


def test_spur_floor_is_taken_from_its_own_netlist():
    row = ROWS["ripple_spur"]

    # 15 dB over its own floor, but 25 dB over the other netlist's
    assert verdict(row, -85.0, -95.0, {"full": -100.0, "reduced": -110.0})[0]
    assert not verdict(row, -85.0, -95.0, {"full": -110.0, "reduced": -100.0})[0]


@pytest.mark.parametrize("netlist", ("full", "reduced"))
def test_floor_just_under_twenty_db_below_the_limit_fails(netlist):
    row = ROWS["ripple_spur"]
    limit = row.maximum - proof.FLOOR_UNDER_LIMIT_DB
    floors = dict(FLOORS, **{netlist: limit + 0.1})
    passed, text = proof.judge_floor(row, floors)
    print(floors, text)
    assert limit == -74.0
    assert not passed and netlist in text
    assert proof.judge_floor(row, dict(FLOORS, **{netlist: limit}))[0]


def test_floor_rule_needs_a_row_with_a_maximum():
    with pytest.raises(RunError, match="maximum alone"):
        proof.judge_floor(ROWS["sfdr"], FLOORS)


# run folders

@pytest.fixture
def files(tmp_path):
    """Netlists and decks of a proof in tmp_path, and a folder for its runs"""
    netlists = {"full": tmp_path / "full.spice", "reduced": tmp_path / "reduced.spice"}
    netlists["full"].write_text(FULL_NETLIST)
    netlists["reduced"].write_text(REDUCED_NETLIST)
    decks = {}
    for bench, floor in (("order", False), ("ripple", False), ("ripple", True)):
        decks[bench, floor] = tmp_path / f"{bench}{'_floor' if floor else ''}.spice"
        decks[bench, floor].write_text(f"* {bench} deck\n")
    return tmp_path / "runs", netlists, decks


def write_run(files, job, point, post, log=LOG, netlist=None, code=1):
    """A run folder as signoff sim leaves it, and the job record that the proof writes beside it"""
    runs_dir, netlists, decks = files
    out = job.out(runs_dir)
    folder = out / "spec" / job.bench / point.folder
    folder.mkdir(parents=True, exist_ok=True)
    cells = pathlib.Path(netlists[netlist or job.netlist]).read_text().splitlines()[1:]
    (folder / "cells.spice").write_text("\n".join([f"* The cells of bench {job.bench}",
                                                   "* iq_channel, extracted by the project", *cells]) + "\n")
    (folder / "post.log").write_text(post)
    (folder / "run.log").write_text(log)
    record = dict(proof.fingerprint(job, netlists, decks), command=["signoff", "sim"], exit=code, output="")
    (out / "job.json").write_text(json.dumps(record))
    return folder


ORDER_TT = Point("order", "tt")


def order_lines(files):
    lines = proof.collect([ROWS["plate_order"]._replace(corners=("tt",))], *files)
    for line in lines:
        print(line)
    return lines


def write_order_pair(files, full="order_ps = 146.4\n", reduced="order_ps = 149.9\n"):
    write_run(files, Job("full", "order", "tt"), ORDER_TT, full)
    write_run(files, Job("reduced", "order", "tt"), ORDER_TT, reduced)


def test_runs_of_both_netlists_are_compared(files):
    write_order_pair(files)
    [line] = order_lines(files)
    assert line.passed
    assert (line.full, line.reduced, line.difference) == (146.4, 149.9, pytest.approx(3.5))


def test_missing_run_folder_fails(files):
    write_order_pair(files)
    shutil.rmtree(files[0] / "reduced/order/tt/spec/order/tt")
    [line] = order_lines(files)
    assert not line.passed
    assert "reduced: " in line.verdict and "no run folder" in line.verdict


def test_job_never_run_fails(files):
    write_run(files, Job("full", "order", "tt"), ORDER_TT, "order_ps = 146.4\n")
    [line] = order_lines(files)
    assert not line.passed and "not run" in line.verdict


@pytest.mark.parametrize("post, message", [
    ("order_ps = 14O.2\n", "is not a number"),
    ("order_ps = nan\n", "is not finite"),
    ("least order interval 146.4 ps\n", "no order_ps in the reduced run"),
    ("order_ps = 146.4\norder_ps = 146.4\n", "printed twice"),
])
def test_garbled_or_missing_figure_fails(files, post, message):
    write_order_pair(files, reduced=post)
    [line] = order_lines(files)
    assert not line.passed and message in line.verdict


def test_missing_post_log_fails(files):
    write_order_pair(files)
    (files[0] / "full/order/tt/spec/order/tt/post.log").unlink()
    [line] = order_lines(files)
    assert not line.passed and "no post-script log" in line.verdict


@pytest.mark.parametrize("log, message", [
    ("Error: Timestep too small\n", "0 lines of 'Total analysis time"),
    (LOG.replace("= 118.4", "= lots"), "is not a number"),
])
def test_unreadable_ngspice_log_fails(files, log, message):
    write_order_pair(files)
    write_run(files, Job("full", "order", "tt"), ORDER_TT, "order_ps = 146.4\n", log=log)
    [line] = order_lines(files)
    assert not line.passed and message in line.verdict


def test_run_on_the_other_netlist_fails(files):
    write_order_pair(files)
    write_run(files, Job("full", "order", "tt"), ORDER_TT, "order_ps = 146.4\n", netlist="reduced")
    [line] = order_lines(files)
    assert not line.passed and "where the full netlist has 3" in line.verdict


def test_run_on_an_older_netlist_fails(files):
    write_order_pair(files)
    files[1]["reduced"].write_text(REDUCED_NETLIST.replace("m=2", "m=2 ad=1p"))
    [line] = order_lines(files)
    assert not line.passed and "run it again" in line.verdict


def test_signoff_sim_that_ran_nothing_fails(files):
    write_order_pair(files)
    write_run(files, Job("reduced", "order", "tt"), ORDER_TT, "order_ps = 149.9\n", code=2)
    [line] = order_lines(files)
    assert not line.passed and "exited with 2" in line.verdict


def write_ripple(files, spurs, floors):
    point = Point("ripple", "tt")
    for netlist in proof.NETLISTS:
        write_run(files, Job(netlist, "ripple", "tt"), point, f"spur_dbfs = {spurs[netlist]}\n")
        if floors.get(netlist) is not None:
            write_run(files, Job(netlist, "ripple", "tt", True), point, f"spur_dbfs = {floors[netlist]}\n")


def ripple_lines(files):
    lines = proof.collect([ROWS["ripple_spur"]._replace(corners=("tt",))], *files)
    for line in lines:
        print(line)
    return lines


def test_ripple_runs_are_read_with_their_floors(files):
    write_ripple(files, {"full": -99.7, "reduced": -97.1}, {"full": -100.2, "reduced": -98.8})
    spur, floor = ripple_lines(files)
    assert (spur.figure, floor.figure) == ("spur_dbfs", "spur_dbfs floor")
    assert spur.passed and "on the floor" in spur.verdict
    assert floor.passed and floor.limit == "max -74"
    assert (floor.full, floor.reduced) == (-100.2, -98.8)


@pytest.mark.parametrize("netlist", ("full", "reduced"))
def test_missing_floor_run_fails_the_spur_and_the_floor(files, netlist):
    floors = dict(FLOORS, **{netlist: None})
    write_ripple(files, {"full": -99.7, "reduced": -97.1}, floors)
    spur, floor = ripple_lines(files)
    assert not spur.passed and "no floor" in spur.verdict
    assert not floor.passed and f"{netlist}: " in floor.verdict and "not run" in floor.verdict


def test_report_exits_with_zero_only_when_every_line_passes(files, capsys):
    rows = [ROWS["plate_order"]._replace(corners=("tt",))]
    jobs = proof.jobs_of(rows)
    write_order_pair(files)
    assert proof.report(rows, list(ROWS.values()), jobs, *files) == 0
    output = capsys.readouterr().out
    print(output)
    assert "every compared figure agrees, at 1 of the" in output
    assert re.search(r"full +rows +order +tt +118\.4 +7329", output)

    write_order_pair(files, reduced="order_ps = 151.5\n")
    assert proof.report(rows, list(ROWS.values()), jobs, *files) == 1
    output = capsys.readouterr().out
    print(output)
    assert "1 of 1 lines fail: plate_order tt order_ps" in output


# jobs

def write_configuration(folder, order="order.spice", ripple="ripple.spice", limits=LIMITS):
    """A channel configuration and its limits file in folder"""
    (folder / "channel.limits.toml").write_text(limits)
    path = folder / "channel.toml"
    path.write_text(CONFIGURATION.format(limits=folder / "channel.limits.toml", order=order, ripple=ripple))
    return path


def test_rows_points_and_jobs_come_from_the_configuration(tmp_path):
    path = write_configuration(tmp_path)
    rows = {row.name: row for row in proof.channel_rows(proof.load_configuration(path))}
    labels = {name: [point.label for point in proof.points(row)] for name, row in rows.items()}
    print(labels)
    assert "skew" not in rows
    assert labels["plate_order"][:3] == ["tt", "slow", "fast"]
    assert labels["low_supply"] == ["slow vdd=1.0", "fast vdd=1.0"]
    assert [point.folder for point in proof.points(rows["low_supply"])] == ["slow_vdd_1.0", "fast_vdd_1.0"]

    # one command a corner for both order rows, and the ripple with and without its ripple
    jobs = proof.jobs_of(rows.values())
    order = [Job(netlist, "order", corner) for corner in ("tt", "slow", "fast") for netlist in ("full", "reduced")]
    ripple = [Job(netlist, "ripple", "tt", floor) for floor in (False, True) for netlist in ("full", "reduced")]
    assert [job for job in jobs if job.bench == "order"] == order
    assert [job for job in jobs if job.bench == "ripple"] == ripple


def test_subset_keeps_only_the_chosen_testbenches_and_corners():
    rows = proof.select(ROWS.values(), ["order"], ["ss_hot"])
    print(rows)
    assert [(row.name, [point.label for point in proof.points(row)]) for row in rows] == [
        ("plate_order", ["ss_hot"]), ("low_logic_supply", ["ss_hot vdd=1.0"])]
    assert proof.select(ROWS.values(), ["ripple_hv"], ["ss_hot"]) == []


@pytest.mark.parametrize("change, message", [
    ('figure = "timing.skew_ps"\nmax = 15\ncell = "iq_channel"', "no testbench timing"),
    ('figure = "order.track_ps"\nmin = 50\ncell = "iq_channel"', "no tolerance for order.track_ps"),
    ('figure = "order.order_ps"\ncell = "iq_channel"', "no limit"),
    ('figure = "order.order_ps"\nmin = 50\ncell = "iq_channel"\ncorners = ["ss_hot"]', "no corner ss_hot"),
])
def test_row_that_cannot_be_compared_is_refused(tmp_path, change, message):
    limits = LIMITS.replace('figure = "timing.skew_ps"\nmax = 15\ncell = "iq_sampler"', change)
    path = write_configuration(tmp_path, limits=limits)
    with pytest.raises(RunError, match=message):
        proof.channel_rows(proof.load_configuration(path))


def test_finished_runs_are_not_run_again(files, monkeypatch):
    commands = []
    monkeypatch.setattr(proof, "simulate", lambda command, lock: commands.append(command) or (0, "done"))
    configurations = {"rows": ROOT / "build/proof/rows.toml", "floor": ROOT / "build/proof/floor.toml"}
    jobs = [Job("full", "order", "tt"), Job("reduced", "order", "tt")]
    proof.run_all(jobs, configurations, *files, max_jobs=2)
    print(commands)
    assert len(commands) == 2
    for command in commands:
        assert command[command.index("-j") + 1] == "1"
        assert any(word.startswith("channel_netlist=") for word in command)
    assert all(proof.finished(job, *files) for job in jobs)

    # run again only the job whose netlist changed, or every job when asked
    proof.run_all(jobs, configurations, *files)
    assert len(commands) == 2
    files[1]["full"].write_text(FULL_NETLIST.replace("12.5", "12.6"))
    assert not proof.finished(jobs[0], *files)
    proof.run_all(jobs, configurations, *files)
    assert len(commands) == 3
    assert f"channel_netlist={files[1]['full']}" in commands[2]
    proof.run_all(jobs, configurations, *files, rerun=True)
    assert len(commands) == 5

    # a changed deck runs both netlists again
    files[2]["order", False].write_text("* order deck, changed\n")
    assert not any(proof.finished(job, *files) for job in jobs)


# decks

def drawn_deck(name):
    """The testbench deck from build/bench, or its supply and tone sources as the schematic draws them"""
    deck = ROOT / "build/bench" / f"{name}.spice"
    if deck.is_file():
        return deck.read_text()
    schematic = (ROOT / "benches" / f"{name}.sch").read_text()
    sources = re.findall(r'\{name=(V\w+) value="([^"]*)"\}', schematic)
    assert sources, f"no sources in benches/{name}.sch"
    lines = [f"{source} {source.lower().removesuffix('_ripple')} 0 {value.replace(chr(92), '')}"
             for source, value in sources]
    return f"* {name}\n" + "\n".join(lines) + "\n"


@pytest.mark.parametrize("name, supply", [("iq_ripple", "vddl"), ("iq_ripple_hv", "vddh")])
def test_floor_deck_sets_the_ripple_amplitude_to_zero(name, supply):
    text = drawn_deck(name)
    floor = proof.floor_deck(text, name)
    changed = [(old, new) for old, new in zip(text.splitlines(), floor.splitlines()) if old != new]
    print(changed)
    assert len(text.splitlines()) == len(floor.splitlines())
    [(old, new)] = changed
    offset, amplitude, frequency = re.fullmatch(r"V\w+ \w+ \w+ SIN\((\S+) (\S+) (\S+)\)", old).groups()
    assert old.split()[1] == supply and float(amplitude) > 0
    assert new == old.replace(f"SIN({offset} {amplitude} {frequency})", f"SIN({offset} 0 {frequency})")


@pytest.mark.parametrize("deck, count", [
    (RIPPLE_DECK.replace("Vddl_ripple vddl vddl_dc SIN(0 0.1 4687500)\n", ""), 0),
    (RIPPLE_DECK.replace("Vddh vddh 0 PWL(0 0 1n {vddh})",
                         "Vddh_ripple vddh vddh_dc SIN(0 0.1 4687500)\nVddh vddh_dc 0 PWL(0 0 1n {vddh})"), 2),
])
def test_deck_without_exactly_one_ripple_source_is_refused(deck, count):
    with pytest.raises(RunError, match=f"{count} supply sources"):
        proof.floor_deck(deck, "ripple")


def test_floor_configuration_keeps_the_netlist_variable(tmp_path):
    order, ripple = tmp_path / "iq_order.spice", tmp_path / "iq_ripple.spice"
    order.write_text("* order deck\n")
    ripple.write_text(RIPPLE_DECK)
    path = write_configuration(tmp_path, order, ripple)
    configurations, decks = proof.prepare(path, tmp_path / "proof")
    text = configurations["floor"].read_text()
    print(text)
    floor = tomllib.loads(text)

    # -D channel_netlist=PATH is refused by signoff when [vars] has no such entry
    assert floor["vars"] == {"channel_netlist": "build/extracted/iq_channel.rc.spice"}
    assert floor["cell"][0]["extracted"] == "$channel_netlist"
    assert floor["patience"] == proof.PATIENCE
    assert [bench["name"] for bench in floor["bench"]] == ["ripple"]
    assert "Vddl_ripple vddl vddl_dc SIN(0 0 4687500)" in pathlib.Path(floor["bench"][0]["deck"]).read_text()
    assert decks["ripple", True] == tmp_path / "proof/floor/iq_ripple.spice"
    assert decks["order", False] == order
    assert tomllib.loads(configurations["rows"].read_text())["include"] == str(path)


def test_interrupted_run_is_not_read_as_finished(files, monkeypatch):
    job = Job("full", "order", "tt")
    write_run(files, job, ORDER_TT, "order_ps = 146.4\n")
    assert proof.finished(job, *files)

    def interrupted(command, lock):
        raise RunError("signoff is not on the path")

    monkeypatch.setattr(proof, "simulate", interrupted)
    configurations = {"rows": ROOT / "build/proof/rows.toml", "floor": ROOT / "build/proof/floor.toml"}
    with pytest.raises(RunError):
        proof.run_all([job], configurations, *files, rerun=True)
    assert not proof.finished(job, *files)
