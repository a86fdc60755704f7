"""Tests of the model bench's figures and of the model's own blocks"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import figures  # noqa: E402
from figures import MeasureError  # noqa: E402

SLOPE = 1.3 * figures.thermal_voltage(25)


# Thresholds and delays from two ramps

def test_falling_edge_gives_threshold_and_delay():
    threshold, delay = -0.6e-3, 7.9e-6
    slow = (200.0, threshold - 200.0 * delay)
    fast = (1000.0, threshold - 1000.0 * delay)
    assert figures.threshold_and_delay(slow, fast, -1) == pytest.approx((threshold, delay), rel=1e-9)


def test_rising_edge_gives_threshold_and_delay():
    threshold, delay = 0.65e-3, 5.4e-6
    slow = (200.0, threshold + 200.0 * delay)
    fast = (1000.0, threshold + 1000.0 * delay)
    assert figures.threshold_and_delay(slow, fast, 1) == pytest.approx((threshold, delay), rel=1e-9)


def test_swapped_edge_fails():
    slow = (200.0, -0.6e-3 - 200.0 * 7.9e-6)
    fast = (1000.0, -0.6e-3 - 1000.0 * 7.9e-6)
    with pytest.raises(MeasureError, match="before its drain"):
        figures.threshold_and_delay(slow, fast, 1)


def test_rates_in_the_wrong_order_fail():
    with pytest.raises(MeasureError, match="do not separate"):
        figures.threshold_and_delay((1000.0, -9e-3), (200.0, -2e-3), -1)
    with pytest.raises(MeasureError, match="direction"):
        figures.threshold_and_delay((200.0, -2e-3), (1000.0, -9e-3), 0)


# Resistances

def test_channel_resistance_known_answer():
    assert figures.channel_resistance(0.02, 7.3485e-5) == pytest.approx(272.16, rel=1e-4)


@pytest.mark.parametrize("drain, current", [(-0.02, 7.3e-5), (0.02, -7.3e-5), (0.0, 1e-6), (0.01, 0.0)])
def test_channel_resistance_refuses_sign_or_zero(drain, current):
    with pytest.raises(MeasureError):
        figures.channel_resistance(drain, current)


def test_mos_diode_threshold_recovers_known_threshold():
    threshold, resistance, drive = 0.42, 272.0, 1.5
    gain = 1 / (resistance * figures.inversion_slope(drive, threshold, SLOPE))

    # Find the drop at which the known device carries 1 uA
    low, high = 0.0, 1.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        current = gain * (figures.inversion(middle, threshold, SLOPE) - figures.inversion(0, threshold, SLOPE))
        low, high = (middle, high) if current < 1e-6 else (low, middle)
    found = figures.mos_diode_threshold(resistance, drive, low, 1e-6, SLOPE)
    assert found == pytest.approx(threshold, abs=1e-6)


def test_mos_diode_threshold_moves_with_the_drop():
    lower = figures.mos_diode_threshold(272.0, 1.5, 0.30, 1e-6, SLOPE)
    higher = figures.mos_diode_threshold(272.0, 1.5, 0.40, 1e-6, SLOPE)
    assert higher - lower == pytest.approx(0.10, abs=0.02)


def test_mos_diode_threshold_refuses_a_drop_of_the_wrong_sign():
    with pytest.raises(MeasureError):
        figures.mos_diode_threshold(272.0, 1.5, -0.35, 1e-6, SLOPE)


# Efficiency error

@pytest.mark.parametrize("model, transistors", [(97.29, 95.25), (95.25, 97.29)])
def test_eta_error_is_the_distance_in_either_order(model, transistors):
    assert figures.eta_error(model, transistors) == pytest.approx(2.04, abs=1e-9)


@pytest.mark.parametrize("value", [0.0, -3.0, 120.0])
def test_eta_error_refuses_what_is_no_efficiency(value):
    with pytest.raises(MeasureError):
        figures.eta_error(value, 97.0)


# Parsing

def test_spice_figures_pass_the_gmin_warning():
    text = "Warning: Dynamic gmin stepping failed\neta_pct = 97.2457\npout_uw = 46.7841\n"
    assert figures.parse_spice(text, ["eta_pct", "pout_uw"]) == {"eta_pct": 97.2457, "pout_uw": 46.7841}


@pytest.mark.parametrize("text", [
    "eta_pct = 97.2\n",
    "eta_pct = 97.2\npout_uw = nan\n",
    "eta_pct = 97.2\npout_uw = 46.7\npout_uw = 46.8\n",
    "eta_pct = 97.2\npout_uw = 46.7\nError: transient op failed\n",
    "eta_pct = 97.2\npout_uw = 4x.7\n",
])
def test_spice_figures_refuse_missing_or_garbled(text):
    with pytest.raises(MeasureError):
        figures.parse_spice(text, ["eta_pct", "pout_uw"])


def test_model_figures_refuse_a_fatal_run():
    text = "eta_pct = 97.2\nFATAL: model/bound.sv:360: model: bridge did not converge at 0.003 s\n"
    with pytest.raises(MeasureError, match="model reported"):
        figures.parse_model(text, ["eta_pct"])


# Parameters from the block runs

def comparator_run(rate, timing, thresholds, delays, held):
    """Gate edge times that a comparator pair with the given thresholds and delays would give."""
    fall_start, rise_start = timing
    values = {}
    for index in (1, 2):
        (on_threshold, off_threshold), (on_delay, off_delay) = thresholds[index], delays[index]
        values[f"on{index}_s"] = fall_start + (bench.ABOVE - on_threshold) / rate + on_delay
        values[f"off{index}_s"] = rise_start + (off_threshold - bench.BELOW) / rate + off_delay
        values[f"held{index}_a"] = held[index]
    return values


def block_results(held=None):
    held = held or {1: 0.02 / 270.0, 2: 0.02 / 275.0}
    thresholds = {1: (-0.6e-3, 0.65e-3), 2: (-1.0e-3, 1.2e-3)}
    delays = {1: (7.9e-6, 5.4e-6), 2: (6.0e-6, 4.0e-6)}
    runs = []
    for rate in bench.RATES:
        _, timing = bench.comparator_deck("header", "netlist", 1.5, rate)
        runs.append((comparator_run(rate, timing, thresholds, delays, held), timing))
    return {
        "comparators": runs,
        "switch": {"pmos_a": 1.0035e-4, "diode_v": -0.3495},
        "control": {"iq_a": 95.25e-9, "start_s": 57e-6},
        "por": {"vrise_v": 0.8767, "vfall_v": 0.7656},
    }


def test_parameters_recover_each_comparator():
    parameters = bench.parameters_from_blocks(block_results(), 1.5, 25.0)
    assert parameters["VON1"] == pytest.approx(-0.6e-3, abs=1e-9)
    assert parameters["TON1"] == pytest.approx(7.9e-6, rel=1e-6)
    assert parameters["VOFF1"] == pytest.approx(0.65e-3, abs=1e-9)
    assert parameters["TOFF1"] == pytest.approx(5.4e-6, rel=1e-6)
    assert parameters["VON2"] == pytest.approx(-1.0e-3, abs=1e-9)
    assert parameters["TON2"] == pytest.approx(6.0e-6, rel=1e-6)
    assert parameters["VOFF2"] == pytest.approx(1.2e-3, abs=1e-9)
    assert parameters["TOFF2"] == pytest.approx(4.0e-6, rel=1e-6)
    assert parameters["RON_P"] == pytest.approx(99.65, rel=1e-3)
    assert parameters["IQ_ON"] == pytest.approx(95.25e-9)
    assert (parameters["VRISE"], parameters["VFALL"]) == (0.8767, 0.7656)


@pytest.mark.parametrize("held", [{1: 0.02 / 270.0, 2: 0.02 / 275.0}, {1: 0.02 / 275.0, 2: 0.02 / 270.0}])
def test_parameters_keep_the_higher_switch_resistance_in_either_order(held):
    parameters = bench.parameters_from_blocks(block_results(held), 1.5, 25.0)
    assert parameters["RON_N"] == pytest.approx(275.0, rel=1e-9)


@pytest.mark.parametrize("part, figure, value", [
    ("control", "iq_a", -95e-9),
    ("control", "start_s", 0.0),
    ("por", "vfall_v", 0.95),
])
def test_parameters_refuse_implausible_blocks(part, figure, value):
    results = block_results()
    results[part][figure] = value
    with pytest.raises(MeasureError):
        bench.parameters_from_blocks(results, 1.5, 25.0)


# Decks

def test_top_level_drops_the_schematic_includes():
    text = bench.top_level()
    assert ".subckt bound_top" in text
    assert ".include" not in text.lower()


def test_efficiency_deck_sets_the_compared_point():
    text = bench.efficiency_deck("/h/header.spice", "/h/cells.spice", 1.5)
    assert ".include /h/header.spice" in text and ".include /h/cells.spice" in text
    assert ".param vdd=1.5" in text and ".param vpk=1.8" in text
    assert ".param trim=0" in text and ".param early=0" in text
    assert "../spice/bound_top.spice" not in text


def test_efficiency_deck_fails_when_the_bench_changes(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "efficiency.sp").write_text("title\n.include bound_top.spice\n")
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    with pytest.raises(MeasureError, match="no longer includes"):
        bench.efficiency_deck("h", "n", 1.5)


def test_bench_outside_signoff_exits_nonzero(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert bench.main() == 2


# The model's own blocks in Icarus

def run_icarus(tmp_path, source):
    (tmp_path / "check.sv").write_text(source)
    binary = tmp_path / "check.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "check", "-o", str(binary), str(ROOT / "model" / "bound.sv"),
                    str(ROOT / "rtl" / "bound_ctrl.sv"), str(tmp_path / "check.sv")], check=True)
    return subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout


def test_power_on_and_bias_models_switch_where_set(tmp_path):
    output = run_icarus(tmp_path, """
module check;
  real v;
  logic ok, enable, biased;
  bound_por_model #(.VRISE(0.9), .VFALL(0.8)) por (.vddc(v), .por_ok(ok));
  bound_bias_model #(.TSTART(20000.0), .VMIN(0.7)) bias (.vddc(v), .bias_en(enable), .bias_ok(biased));
  initial begin
    v = 0.0; enable = 1'b0;
    #0 $display("start %b %b", ok, biased);
    v = 0.89; #1 $display("below %b", ok);
    v = 0.91; #1 $display("above %b", ok);
    v = 0.81; #1 $display("held %b", ok);
    enable = 1'b1; #19000 $display("early %b", biased);
    #2000 $display("late %b", biased);
    v = 0.79; #1 $display("fallen %b %b", ok, biased);
    v = 0.6; #1 $display("collapsed %b", biased);
    $finish;
  end
endmodule
""")
    assert output.split("\n")[:8] == ["start 0 0", "below 0", "above 1", "held 1", "early 0", "late 1",
                                      "fallen 0 1", "collapsed 0"]


def test_model_equations_match_the_bench(tmp_path):
    output = run_icarus(tmp_path, """
module check;
  import bound_devices::*;
  initial begin
    $display("%.12e", inversion(0.7, 0.42, 0.0334));
    $display("%.12e", inversion_slope(1.5, 0.42, 0.0334));
    $finish;
  end
endmodule
""")
    values = [float(line) for line in output.split("\n")[:2]]
    assert values[0] == pytest.approx(figures.inversion(0.7, 0.42, 0.0334), rel=1e-9)
    assert values[1] == pytest.approx(figures.inversion_slope(1.5, 0.42, 0.0334), rel=1e-9)


def test_bias_model_starts_at_any_time_and_delay(tmp_path):
    output = run_icarus(tmp_path, """
module check;
  real v;
  logic enable, biased;
  bound_bias_model #(.TSTART(57220.3)) bias (.vddc(v), .bias_en(enable), .bias_ok(biased));
  initial begin
    v = 0.9; enable = 1'b0;
    #3842123 enable = 1'b1;
    #57220 $display("before %b", biased);
    #1 $display("after %b", biased);
    $finish;
  end
endmodule
""")
    assert output.split("\n")[:2] == ["before 0", "after 1"]
