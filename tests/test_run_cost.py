"""CPU cost of the channel testbench runs"""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "study"))

import run_cost  # noqa: E402
from run_cost import CostError  # noqa: E402

LOG = """Using KLU as Direct Linear Solver
No. of Data Rows : 2147
Total analysis time (seconds) = 77.8056

Transient iterations = 9248

Transient timepoints = 2698
"""


def write_log(folder, text=LOG):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_cost_is_read_from_the_run_log(tmp_path):
    write_log(tmp_path / "run")
    cost = run_cost.read_cost(tmp_path / "run" / "run.log")
    print(cost)
    assert cost == run_cost.Cost(pytest.approx(77.8056), 9248, 2698)


@pytest.mark.parametrize("text, message", [
    (LOG.replace("Total analysis time (seconds) = 77.8056\n", ""), "0 lines of 'Total analysis time"),
    (LOG.replace("Transient iterations = 9248\n", ""), "0 lines of 'Transient iterations'"),
    (LOG.replace("Transient timepoints = 2698\n", ""), "0 lines of 'Transient timepoints'"),
    (LOG + "Total analysis time (seconds) = 1\n", "2 lines of 'Total analysis time"),
    (LOG.replace("= 77.8056", "= 77.8s"), "is not a number"),
    (LOG.replace("= 9248", "= -1"), "is not a count"),
    ("", "0 lines"),
])
def test_garbled_run_log_fails(tmp_path, text, message):
    write_log(tmp_path / "run", text)
    with pytest.raises(CostError, match=message):
        run_cost.read_cost(tmp_path / "run" / "run.log")


def test_missing_run_log_fails(tmp_path):
    with pytest.raises(CostError, match="no ngspice log"):
        run_cost.read_cost(tmp_path / "run.log")


def test_runs_are_found_by_testbench_point_and_fault(tmp_path):
    write_log(tmp_path / "spec/order/tt")
    write_log(tmp_path / "spec/order/ss_hot_vdd_1.0")
    write_log(tmp_path / "faults/drive_order_reversed/run/spec/sfdr/ff_cold")
    (tmp_path / "faults/drive_order_reversed/run.log").write_text("patch applied\n")
    runs = run_cost.find_runs(tmp_path)
    print(runs)
    assert sorted((run.bench, run.point, run.fault) for run in runs) == [
        ("order", "ss_hot_vdd_1.0", ""), ("order", "tt", ""), ("sfdr", "ff_cold", "drive_order_reversed")]
    assert run_cost.total(runs) == pytest.approx(3 * 77.8056)


def test_run_in_an_unknown_folder_fails(tmp_path):
    write_log(tmp_path / "spec/order/tt")
    write_log(tmp_path / "other/spec/order/tt")
    with pytest.raises(CostError, match="neither spec"):
        run_cost.find_runs(tmp_path)


def test_run_folder_without_runs_fails(tmp_path):
    with pytest.raises(CostError, match="no spec/BENCH/POINT/run.log"):
        run_cost.find_runs(tmp_path)


def test_one_garbled_log_fails_the_whole_count(tmp_path):
    write_log(tmp_path / "spec/order/tt")
    write_log(tmp_path / "spec/order/ff_cold", LOG.replace("Transient iterations = 9248\n", ""))
    with pytest.raises(CostError, match="Transient iterations"):
        run_cost.find_runs(tmp_path)
