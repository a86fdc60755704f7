"""Tests of the simulation time report"""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / ".ci"))

import bench_times  # noqa: E402


def make_run(folder, seconds):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log.cmd").write_text("ngspice -b run.sp\n")
    (folder / "run.log").write_text("done\n")
    os.utime(folder / "run.log.cmd", (1000.0, 1000.0))
    os.utime(folder / "run.log", (1000.0 + seconds, 1000.0 + seconds))


def test_runs_add_up_by_bench(tmp_path):
    make_run(tmp_path / "bound/spec/efficiency/tt_a", 120)
    make_run(tmp_path / "bound/spec/efficiency/tt_b", 30)
    make_run(tmp_path / "bound/spec/por/tt", 6)
    totals = bench_times.bench_times(tmp_path)
    assert totals == {"bound/spec/efficiency": [2, 150.0], "bound/spec/por": [1, 6.0]}


def test_fault_log_around_its_runs_is_not_counted(tmp_path):
    make_run(tmp_path / "bound/faults/stuck/run/spec/holdoff/tt", 40)
    make_run(tmp_path / "bound/faults/stuck", 0)
    os.utime(tmp_path / "bound/faults/stuck/run.log", (1500.0, 1500.0))
    totals = bench_times.bench_times(tmp_path)
    assert totals == {"bound/faults/stuck/run/spec/holdoff": [1, 40.0]}


def test_table_puts_the_longest_first_in_either_order(tmp_path):
    runs = {"a": [1, 60.0], "b": [2, 600.0]}
    for order in (("a", "b"), ("b", "a")):
        text = bench_times.table({key: runs[key] for key in order})
        rows = text.splitlines()
        assert rows[2].startswith("| b | 2 | 10.0 | 300 |")
        assert rows[3].startswith("| a | 1 | 1.0 | 60 |")
        assert rows[4] == "| all | 3 | 11.0 | |"


def test_run_without_log_fails(tmp_path):
    folder = tmp_path / "bound/spec/efficiency/tt"
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("ngspice -b run.sp\n")
    with pytest.raises(FileNotFoundError):
        bench_times.bench_times(tmp_path)


def test_empty_tree_exits_nonzero(tmp_path):
    assert bench_times.main([str(tmp_path)]) == 1
