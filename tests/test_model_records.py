"""Tests of the model records' readers"""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import records  # noqa: E402
from figures import MeasureError  # noqa: E402

MEASURED = "ein                 =  2.405518e-07 from=  2.50000e-03 to=  7.50000e-03\neta_pct = 97.2457\npout_uw = 46.7841\n"
SILENT = "efficiency: 0 turn-ons of MN1, 0 of MN2\nno input power was measured\n"


def make_runs(folder, skip=(), override=None):
    for store in records.STORES:
        for amplitude in records.TRANSISTOR_AMPLITUDES:
            if (store, amplitude) in skip:
                continue
            run = folder / "spec" / "efficiency" / f"tt_early_0.0_trim_0.0_vdd_{store}_vpk_{amplitude}"
            run.mkdir(parents=True)
            text = (override or {}).get((store, amplitude), MEASURED)
            (run / "run.log").write_text(text)


def test_transistor_points_read_each_run(tmp_path):
    make_runs(tmp_path, override={(1.5, 1.4): SILENT})
    points = records.transistor_points(tmp_path)
    assert len(points) == 10
    assert points[(1.1, 1.8)] == {"eta_pct": 97.2457, "pout_uw": 46.7841,
                                  "pin_uw": pytest.approx(48.11036, rel=1e-6)}
    assert points[(1.5, 1.4)] == {}


def test_transistor_points_refuse_a_run_without_figures(tmp_path):
    make_runs(tmp_path, override={(1.1, 1.6): "ngspice: timestep too small\n"})
    with pytest.raises(MeasureError, match="holds no efficiency"):
        records.transistor_points(tmp_path)


def test_transistor_points_refuse_a_missing_run(tmp_path):
    make_runs(tmp_path, skip={(1.5, 1.7)})
    with pytest.raises(MeasureError, match="1.7 V peak into 1.5 V"):
        records.transistor_points(tmp_path)


def test_transistor_points_refuse_a_figure_printed_twice(tmp_path):
    make_runs(tmp_path, override={(1.1, 1.4): MEASURED + "eta_pct = 90.0\n"})
    with pytest.raises(MeasureError, match="twice"):
        records.transistor_points(tmp_path)


def test_parameters_must_hold_every_block_figure(tmp_path):
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps({"RON_N": 272.0}))
    with pytest.raises(MeasureError, match="has no RON_P"):
        records.load_parameters(path)
    with pytest.raises(MeasureError, match="cannot read"):
        records.load_parameters(tmp_path / "absent.json")


@pytest.mark.parametrize("value, text", [(-0.0004, "0.00"), (-0.151, "-0.15"), (97.2457, "97.25"), (0.004, "0.00")])
def test_fixed_drops_negative_zero(value, text):
    assert records.fixed(value, 2) == text
