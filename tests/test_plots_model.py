"""Tests of the model record readers behind the datasheet's curves"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc" / "plots"))

import model  # noqa: E402
import sheet  # noqa: E402

SWEEP_HEADER = "vstore_v,vpk_v,pin_uw,pout_uw,eta_pct\n"
START_HEADER = "time_s,vstore_v,pgood,comp_en,turn_ons\n"


def write(path, text):
    path.write_text(text)
    return path


# Sweep tables

def test_sweep_reads_known_values_and_blank_efficiency(tmp_path):
    path = write(tmp_path / "sweep.csv", SWEEP_HEADER + "1.5,1.80,48.11,46.78,97.25\n1.5,1.40,0.00,-0.15,\n")
    rows = model.read_table(path, model.SWEEP_COLUMNS, blank=["eta_pct"])
    assert rows[0] == {"vstore_v": 1.5, "vpk_v": 1.8, "pin_uw": 48.11, "pout_uw": 46.78, "eta_pct": 97.25}
    assert rows[1]["pout_uw"] == -0.15
    assert rows[1]["eta_pct"] is None


def test_sweep_groups_by_store_and_sorts_by_amplitude_in_both_orders(tmp_path):
    lines = ["1.5,1.80,48.11,46.78,97.25", "1.1,1.40,35.78,33.70,94.18", "1.5,1.60,9.59,9.35,97.49",
             "1.1,1.80,124.53,110.73,88.92"]
    for ordered in (lines, lines[::-1]):
        path = write(tmp_path / "sweep.csv", SWEEP_HEADER + "".join(line + "\n" for line in ordered))
        groups = model.split_by_store(model.read_table(path, model.SWEEP_COLUMNS, blank=["eta_pct"]))
        assert list(groups) == [1.1, 1.5]
        assert [row["vpk_v"] for row in groups[1.5]] == [1.6, 1.8]
        assert [row["pout_uw"] for row in groups[1.1]] == [33.70, 110.73]


def test_blank_field_fails_where_not_allowed(tmp_path):
    path = write(tmp_path / "sweep.csv", SWEEP_HEADER + "1.5,1.40,0.00,,\n")
    with pytest.raises(sheet.RunError):
        model.read_table(path, model.SWEEP_COLUMNS, blank=["eta_pct"])


@pytest.mark.parametrize("text", [
    "",
    "vstore,vpk_v,pin_uw,pout_uw,eta_pct\n1.5,1.8,48,46,97\n",
    SWEEP_HEADER,
    SWEEP_HEADER + "1.5,1.8,48,46\n",
    SWEEP_HEADER + "1.5,1.8,48,forty,97\n",
    SWEEP_HEADER + "1.5,1.8,48,nan,97\n",
])
def test_garbled_sweep_fails(tmp_path, text):
    path = write(tmp_path / "sweep.csv", text)
    with pytest.raises(sheet.RunError):
        model.read_table(path, model.SWEEP_COLUMNS, blank=["eta_pct"])


def test_missing_record_fails(tmp_path):
    with pytest.raises(sheet.RunError):
        model.read_table(tmp_path / "none.csv", model.SWEEP_COLUMNS)
    with pytest.raises(sheet.RunError):
        model.read_made_by(tmp_path / "none.run")


# Cold starts

def test_first_pgood_time_is_the_first_high_sample(tmp_path):
    path = write(tmp_path / "start.csv", START_HEADER + "0.000,0.0,0,0,0\n0.001,0.52,0,0,0\n0.002,0.81,1,0,0\n"
                 "0.003,0.80,1,1,1\n0.004,0.78,0,0,1\n")
    rows = model.read_table(path, model.START_COLUMNS)
    assert model.first_time(rows, "pgood") == 0.002
    assert model.first_time(rows, "comp_en") == 0.003


def test_pgood_that_never_rises_gives_none_and_a_level_that_is_not_binary_fails(tmp_path):
    path = write(tmp_path / "start.csv", START_HEADER + "0.000,0.0,0,0,0\n0.001,0.52,0,0,0\n")
    assert model.first_time(model.read_table(path, model.START_COLUMNS), "pgood") is None
    path = write(tmp_path / "start.csv", START_HEADER + "0.000,0.0,0.5,0,0\n")
    with pytest.raises(sheet.RunError):
        model.first_time(model.read_table(path, model.START_COLUMNS), "pgood")


def test_made_by_needs_one_line_with_its_commit(tmp_path):
    path = write(tmp_path / "a.run", "make model-sweep on commit ec17462\n")
    assert model.read_made_by(path) == "make model-sweep on commit ec17462"
    for text in ("", "make model-sweep\n", "make model-sweep on commit a\nmore on commit b\n"):
        with pytest.raises(sheet.RunError):
            model.read_made_by(write(tmp_path / "b.run", text))
