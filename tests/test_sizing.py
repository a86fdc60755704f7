"""Tests of the device fits, the geometric program and the sizing bench"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))

import check  # noqa: E402
import fit  # noqa: E402
import program  # noqa: E402
from measure import MeasureError, delays, error_percent, parse_measures, worst_error  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SWEEP = ROOT / "sizing" / "sweep_tt.csv"
SIZES = ROOT / "sizing" / "comparator_sizes.json"


@pytest.fixture(scope="module")
def models():
    return fit.load_models(SWEEP)


# Fits

def test_fit_recovers_known_exponents():
    generator = np.random.default_rng(7)
    variables = generator.uniform([0.42, 0.5, 2e-9], [8.0, 8.0, 50e-9], size=(40, 3))
    values = 3.2e-4 * variables[:, 0] ** 0.55 * variables[:, 1] ** -1.3 * variables[:, 2] ** 0.92
    model = fit.fit_monomial(variables, values)
    assert model.coefficient == pytest.approx(3.2e-4, rel=1e-9)
    assert model.exponents == pytest.approx((0.55, -1.3, 0.92), abs=1e-9)
    assert model.worst_error < 1e-9


def test_fit_with_noise_stays_close():
    generator = np.random.default_rng(11)
    variables = generator.uniform([0.42, 0.5, 2e-9], [8.0, 8.0, 50e-9], size=(200, 3))
    noise = np.exp(generator.normal(0, 0.01, size=200))
    values = 0.7 * variables[:, 0] ** -0.1 * variables[:, 1] ** 0.04 * variables[:, 2] ** 0.09 * noise
    model = fit.fit_monomial(variables, values)
    assert model.exponents == pytest.approx((-0.1, 0.04, 0.09), abs=0.01)


def test_fit_refuses_non_positive_data():
    with pytest.raises(ValueError, match="positive"):
        fit.fit_monomial([[1, 1, 1], [2, 1, 1], [1, 2, 1], [1, 1, 2], [2, 2, 2]], [1, 2, 0, 4, 5])


# Sweep file

def test_committed_sweep_reads_and_fits(models):
    assert set(models) == {"nfet", "pfet"}
    assert models["nfet"]["gms_s"].exponents[2] == pytest.approx(1.0, abs=0.1)


def test_garbled_sweep_fails_clearly():
    with pytest.raises(fit.SweepError, match=r"row 5 holds a field that is not a number"):
        fit.read_sweep(CASES / "garbled_sweep.csv")


def test_garbled_sweep_makes_program_exit_nonzero(tmp_path):
    status = program.main(["--sweep", str(CASES / "garbled_sweep.csv"), "--output", str(tmp_path / "out.json")])
    assert status != 0
    assert not (tmp_path / "out.json").exists()


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(fit.SweepError, match="no such sweep file"):
        fit.read_sweep(tmp_path / "absent.csv")


def test_short_row_fails(tmp_path):
    lines = (CASES / "garbled_sweep.csv").read_text().splitlines()
    path = tmp_path / "short.csv"
    path.write_text("\n".join(lines[:5] + lines[6:]) + "\n")
    with pytest.raises(fit.SweepError, match="row 5 has 9 fields, expected 12"):
        fit.read_sweep(path)


# Program

def test_infeasible_specification_is_reported(models):
    spec = program.Specification(sigma=0.2e-3)
    with pytest.raises(program.Infeasible, match="no sizing meets"):
        program.solve(models, spec, starts=4)


def test_infeasible_specification_exits_nonzero(tmp_path):
    status = program.main(["--delay", "20e-9", "--output", str(tmp_path / "out.json")])
    assert status == 1
    assert not (tmp_path / "out.json").exists()


def test_committed_sizes_meet_the_specification(models):
    result = json.loads(SIZES.read_text())
    assert result["generated_by"].startswith("python3 sizing/program.py")
    for name, value in result["constraints"].items():
        assert value <= 1.0, name
    comparator = program.Comparator(models, program.Specification(**result["specification"]))
    x = [result["design"][name] for name in program.NAMES]
    assert comparator.evaluate(x)["idle_current"] == pytest.approx(result["prediction"]["idle_current"], rel=1e-5)


def test_written_sizes_ignore_the_last_bits():
    result = json.loads(SIZES.read_text())
    text = program.written(result)
    for scale in (1 + 4e-15, 1 - 4e-15, 1 + 1e-12, 1 - 1e-12):
        moved = json.loads(json.dumps(result), parse_float=lambda value: float(value) * scale)
        assert program.written(moved) == text, scale


def test_written_sizes_keep_six_digits():
    text = program.written({"delay": 8.917485139407747e-06, "wide": 7.500000000000001e-09, "count": 8, "zero": 0.0})
    assert json.loads(text) == {"delay": 8.91749e-06, "wide": 7.5e-09, "count": 8, "zero": 0.0}
    assert program.written({"delay": 8.917485139407736e-06}) == program.written({"delay": 8.917485139407747e-06})


def test_netlist_carries_the_program_sizes():
    devices = json.loads(SIZES.read_text())["devices"]
    netlist = (ROOT / "spice" / "bound_comparator.spice").read_text()
    for name, size in devices.items():
        match = re.search(rf"^{name} .* W=(\S+) L=(\S+) nf=(\d+) ", netlist, re.M)
        assert match, name
        assert (float(match[1]), float(match[2]), int(match[3])) == (size["W"], size["L"], size["nf"]), name


def test_common_gate_step_current_matches_simulation(tmp_path, models):
    design = json.loads(SIZES.read_text())["design"]
    wn, ln, current = design["wn"], design["ln"], design["pair_current"]
    ad, pd = 0.29 * wn, 2 * (wn + 0.29)
    device = f"sky130_fd_pr__nfet_01v8 W={wn} L={ln} nf=1 ad={ad:.4g} as={ad:.4g} pd={pd:.4g} ps={pd:.4g}"
    deck = tmp_path / "stage.sp"
    deck.write_text(f"""* One common-gate stage
.lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
iref 0 g {current}
xref g g 0 0 {device}
xsense d g s 0 {device}
ed d 0 g 0 1
vs s 0 0
.control
set num_threads=1
dc vs -0.01 0.01 0.01
print i(ed)
.endc
.end
""")
    print("running one common-gate stage in ngspice")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout[-2000:]
    rows = re.findall(r"^\d+\s+(\S+)\s+(\S+)", run.stdout, re.M)
    simulated = {round(float(v) * 1e3): -float(i) for v, i in rows}
    assert set(simulated) == {-10, 0, 10}
    slope = models["nfet"]["gms_s"](wn, ln, current) / current
    for millivolts in (-10, 10):
        step = simulated[millivolts] / simulated[0] - 1
        model = math.exp(-millivolts * 1e-3 * slope) - 1
        assert model == pytest.approx(step, rel=0.05), millivolts


# Measurements of the sizing bench

OUTPUT = """Circuit: * Sized comparator against the program
iq_a = -2.2808e-08
gate_rise_s = 0.000152817
gate_fall_s = 0.000507401
"""


def test_measures_known_answer():
    figures = parse_measures(OUTPUT, check.NAMES)
    assert figures == {"iq_a": -2.2808e-08, "gate_rise_s": 0.000152817, "gate_fall_s": 0.000507401}
    result = delays(figures, 150e-6, 500e-6)
    assert result["turn_on_delay"] == pytest.approx(2.817e-6, rel=1e-9)
    assert result["turn_off_delay"] == pytest.approx(7.401e-6, rel=1e-9)


def test_missing_measure_fails():
    with pytest.raises(MeasureError, match="missing figures: gate_fall_s"):
        parse_measures(OUTPUT.replace("gate_fall_s", "gate_fail_s"), check.NAMES)


def test_garbled_measure_fails():
    with pytest.raises(MeasureError, match="not a number"):
        parse_measures(OUTPUT.replace("0.000152817", "0.0001.5"), check.NAMES)


def test_failed_meas_fails():
    text = OUTPUT.replace("gate_fall_s = 0.000507401", "meas tran fall failed!\ngate_fall_s = 0.000507401")
    with pytest.raises(MeasureError, match="failed"):
        parse_measures(text, check.NAMES)


def test_duplicate_measure_fails():
    with pytest.raises(MeasureError, match="twice"):
        parse_measures(OUTPUT + "gate_rise_s = 1e-4\n", check.NAMES)


def test_swapped_edges_fail():
    with pytest.raises(MeasureError, match="fell before it rose"):
        delays({"gate_rise_s": 507e-6, "gate_fall_s": 152e-6}, 150e-6, 500e-6)
    with pytest.raises(MeasureError, match="before the input step"):
        delays({"gate_rise_s": 149e-6, "gate_fall_s": 507e-6}, 150e-6, 500e-6)


def test_error_percent_known_answer():
    assert error_percent(2.0, 1.0) == pytest.approx(100.0)
    assert error_percent(1.0, 2.0) == pytest.approx(50.0)
    assert error_percent(1.1, 1.0) == pytest.approx(10.0)
    with pytest.raises(MeasureError):
        error_percent(-1.0, 1.0)


def test_worst_edge_in_both_orders():
    predicted = {"turn_on_delay": 2e-6, "turn_off_delay": 8e-6}
    on_worse = {"turn_on_delay": 2.4e-6, "turn_off_delay": 8.4e-6}
    off_worse = {"turn_on_delay": 2.1e-6, "turn_off_delay": 6.4e-6}
    names = ["turn_on_delay", "turn_off_delay"]
    assert worst_error(on_worse, predicted, names) == (pytest.approx(20.0), "turn_on_delay")
    assert worst_error(off_worse, predicted, names) == (pytest.approx(20.0), "turn_off_delay")
    assert worst_error(on_worse, predicted, names[::-1]) == (pytest.approx(20.0), "turn_on_delay")


# Bench command

def test_check_needs_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert check.main() != 0


def test_check_fails_when_the_simulation_fails(tmp_path, monkeypatch):
    header = tmp_path / "header.sp"
    header.write_text(f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt\n")
    netlist = tmp_path / "netlist.sp"
    netlist.write_text("* no comparator here\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    print("running the sizing bench on a netlist without the comparator")
    assert check.main() != 0
