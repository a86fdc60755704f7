"""Tests of the datasheet run readers"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc" / "plots"))

import offset  # noqa: E402
import por  # noqa: E402
import sheet  # noqa: E402
import start  # noqa: E402
import trim  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def values_file(folder, lines):
    return write(folder / "spec" / "values.csv", HEADER + "".join(line + "\n" for line in lines))


def por_lines(corner, rising, falling):
    lines = []
    for row, numbers in (("por_rise", rising), ("por_fall", falling)):
        lines += [f"{row},{corner},{number},V,schematic" for number in numbers]
    hysteresis = [round((rise - fall) * 1e3, 4) for rise, fall in zip(rising, falling)]
    lines += [f"por_hysteresis,{corner},{number},mV,schematic" for number in hysteresis]
    return lines


# Places


def test_place_with_settings_and_sample():
    print("plots: reading a place with settings and a sample")
    assert sheet.parse_where("tt trim=0 vdd=1.5 vpk=1.8 sample 1") == (
        "tt",
        {"trim": "0", "vdd": "1.5", "vpk": "1.8"},
        1,
        None,
    )


def test_place_with_statistic():
    print("plots: reading a place with a statistic")
    assert sheet.parse_where("tt, 3sigma of 30 samples") == ("tt", {}, None, ("3sigma", 30))


@pytest.mark.parametrize("place", ["", "vdd=1.5", "tt vdd", "tt sample", "tt sample x", "tt, 3sigma of many"])
def test_garbled_place_fails(place):
    print(f"plots: refusing the place {place!r}")
    with pytest.raises(sheet.RunError):
        sheet.parse_where(place)


# values.csv


def test_values_read_with_their_places(tmp_path):
    print("plots: reading a values.csv")
    path = values_file(tmp_path, ["efficiency,tt early=0 trim=1 vdd=1.5 vpk=1.8,97.25,%,schematic"])
    (value,) = sheet.read_values(path)
    assert value.row == "efficiency"
    assert value.corner == "tt"
    assert value.settings == {"early": "0", "trim": "1", "vdd": "1.5", "vpk": "1.8"}
    assert value.value == 97.25
    assert value.unit == "%"


def test_missing_values_file_fails(tmp_path):
    print("plots: refusing a missing values.csv")
    with pytest.raises(sheet.RunError, match="no such file"):
        sheet.read_values(tmp_path / "spec" / "values.csv")


@pytest.mark.parametrize(
    "text",
    [
        "",
        HEADER,
        "row,where,value\nefficiency,tt,97\n",
        HEADER + "efficiency,tt,failed,%,schematic\n",
        HEADER + "efficiency,tt,nan,%,schematic\n",
        HEADER + "efficiency,tt,97,%\n",
        HEADER + "efficiency,tt vdd,97,%,schematic\n",
    ],
)
def test_garbled_values_file_fails(tmp_path, text):
    print(f"plots: refusing a values.csv of {len(text)} characters")
    path = write(tmp_path / "values.csv", text)
    with pytest.raises(sheet.RunError):
        sheet.read_values(path)


@pytest.mark.parametrize("order", [(0.9, 0.8), (0.8, 0.9)])
def test_lowest_and_highest_in_either_order(tmp_path, order):
    print(f"plots: picking the lowest and highest of {order}")
    path = values_file(tmp_path, [f"por_rise,tt,{number},V,schematic" for number in order])
    values = sheet.of_row(sheet.read_values(path), "por_rise")
    assert sheet.lowest(values).value == 0.8
    assert sheet.highest(values).value == 0.9


def test_row_without_values_fails(tmp_path):
    print("plots: refusing a row without values")
    path = values_file(tmp_path, ["por_rise,tt,0.9,V,schematic"])
    with pytest.raises(sheet.RunError, match="por_fall"):
        sheet.of_row(sheet.read_values(path), "por_fall")


# Logs


def test_printed_figures_in_order(tmp_path):
    print("plots: reading figures from a log")
    log = write(tmp_path / "run.log", "vos_mv              =  1.165963e+00\nother = 2\nvos_mv = -3.5\n")
    assert sheet.read_printed(log, "vos_mv") == [1.165963, -3.5]


def test_failed_measure_in_a_log_fails(tmp_path):
    print("plots: refusing a failed measure")
    log = write(tmp_path / "run.log", "vos_mv              =  failed\n")
    with pytest.raises(sheet.RunError, match="failed"):
        sheet.read_printed(log, "vos_mv")


# Run records


def test_missing_run_record_fails(tmp_path):
    print("plots: refusing a run folder without its record")
    with pytest.raises(sheet.RunError, match="made_by"):
        sheet.read_source(tmp_path)


def test_table_names_its_run(tmp_path):
    print("plots: writing a table with its run")
    write(tmp_path / "made_by", "commit abc1234\ncommand signoff sim signoff/bound.toml por\n")
    sheet.write_table(tmp_path / "table.csv", "doc/plots/por.py", tmp_path, ["a", "b"], [[1, "2.00"]])
    lines = (tmp_path / "table.csv").read_text().splitlines()
    assert lines[0] == "# Made by doc/plots/por.py from `signoff sim signoff/bound.toml por` on commit abc1234"
    assert lines[1:] == ["a,b", "1,2.00"]


def test_limit_found_through_the_include(tmp_path):
    print("plots: reading a limit from an included file")
    write(tmp_path / "limits.toml", '[[spec]]\nname = "offset"\nmin = -20\nmax = 20\n')
    config = write(tmp_path / "config.toml", f'include = "{tmp_path / "limits.toml"}"\n')
    assert sheet.read_limit(config, "offset")["max"] == 20
    with pytest.raises(sheet.RunError):
        sheet.read_limit(config, "nokit_row")


# Power-on thresholds


def test_thresholds_by_ramp(tmp_path):
    print("plots: reading the power-on thresholds")
    values_file(tmp_path, por_lines("tt", [0.9, 0.93], [0.78, 0.8]))
    table = por.thresholds(tmp_path, ["tt"])
    assert table["tt"][0] == pytest.approx((0.9, 0.78, 120.0))
    assert table["tt"][1] == pytest.approx((0.93, 0.8, 130.0))


def test_thresholds_missing_a_corner_fail(tmp_path):
    print("plots: refusing a power-on run without a corner")
    values_file(tmp_path, por_lines("tt", [0.9, 0.93], [0.78, 0.8]))
    with pytest.raises(sheet.RunError, match="ss_cold"):
        por.thresholds(tmp_path, ["tt", "ss_cold"])


def test_thresholds_with_a_third_ramp_fail(tmp_path):
    print("plots: refusing a third ramp")
    values_file(tmp_path, por_lines("tt", [0.9, 0.93, 0.95], [0.78, 0.8, 0.81]))
    with pytest.raises(sheet.RunError):
        por.thresholds(tmp_path, ["tt"])


def test_thresholds_against_a_log_in_the_other_order_fail(tmp_path):
    print("plots: refusing ramps in another order than the log's")
    values_file(tmp_path, por_lines("tt", [0.9, 0.93], [0.78, 0.8]))
    log = "vrise_v = 0.93\nvfall_v = 0.8\nhyst_mv = 130\nvrise_v = 0.9\nvfall_v = 0.78\nhyst_mv = 120\n"
    write(tmp_path / "spec" / "por" / "tt" / "run.log", log)
    with pytest.raises(sheet.RunError, match="vrise_v"):
        por.thresholds(tmp_path, ["tt"])


# Offset


def offset_run(folder, offsets, spread):
    lines = [f'offset,"tt, 3sigma of {len(offsets)} samples",{number},mV,schematic' for number in spread]
    values_file(folder, lines)
    for sample, number in enumerate(offsets, start=1):
        write(folder / "spec" / "offset" / f"tt_sample_{sample}" / "run.log", f"vos_mv              =  {number}\n")


def test_offset_statistics():
    print("plots: mean and sigma of four offsets")
    stats = offset.statistics([1.0, 2.0, 3.0, 4.0])
    assert stats["mean"] == pytest.approx(2.5)
    assert stats["sigma"] == pytest.approx((5 / 3) ** 0.5)
    assert stats["high"] == pytest.approx(2.5 + 3 * (5 / 3) ** 0.5)


def test_offset_samples_match_the_row(tmp_path):
    print("plots: reading the offset samples")
    sigma = (5 / 3) ** 0.5
    offset_run(tmp_path, [1.0, 2.0, 3.0, 4.0], [2.5 + 3 * sigma, 2.5 - 3 * sigma])
    assert offset.samples(tmp_path) == {1: 1.0, 2: 2.0, 3: 3.0, 4: 4.0}


def test_offset_samples_against_another_spread_fail(tmp_path):
    print("plots: refusing samples that do not give the row's spread")
    offset_run(tmp_path, [1.0, 2.0, 3.0, 4.0], [-1.0, 6.0])
    with pytest.raises(sheet.RunError, match="values.csv"):
        offset.samples(tmp_path)


def test_offset_sample_missing_fails(tmp_path):
    print("plots: refusing a missing sample")
    sigma = (5 / 3) ** 0.5
    offset_run(tmp_path, [1.0, 2.0, 3.0, 4.0], [2.5 - 3 * sigma, 2.5 + 3 * sigma])
    (tmp_path / "spec" / "offset" / "tt_sample_3" / "run.log").unlink()
    with pytest.raises(sheet.RunError, match="tt_sample_3"):
        offset.samples(tmp_path)


# Trim table


def trim_lines(powers):
    lines = []
    for (early, code), power in powers.items():
        place = f"tt early={early} trim={code}.0 vdd=1.5 vpk=1.8"
        lines += [
            f"function_typ,{place},{power},uW,schematic",
            f"efficiency,{place},97.0,%,schematic",
            f"stability,{place},1.0,per cycle,schematic",
            f"peak_voltage,{place},1.8,V,schematic",
        ]
    return lines


def trim_powers(early_best, late_best):
    powers = {}
    for early, best in ((0.0175, early_best), (-0.0175, late_best), (0.0, 0)):
        for code in range(4):
            powers[(early, code)] = 46.0 if code == best else 44.0 + code * 0.1
    return powers


@pytest.mark.parametrize("early_best, late_best", [(2, 3), (3, 1)])
def test_trim_picks_the_code_that_delivers_most(tmp_path, early_best, late_best):
    print(f"plots: picking trim codes {early_best} and {late_best}")
    values_file(tmp_path, trim_lines(trim_powers(early_best, late_best)))
    table = trim.trim_table(tmp_path)
    assert table[(0.0175, early_best)]["power"] == 46.0
    assert trim.best_codes(table) == {0.0175: early_best, -0.0175: late_best, 0.0: 0}


def test_trim_missing_a_code_fails(tmp_path):
    print("plots: refusing a trim table without a code")
    powers = trim_powers(2, 3)
    del powers[(-0.0175, 1)]
    values_file(tmp_path, trim_lines(powers))
    with pytest.raises(sheet.RunError, match="trim=1"):
        trim.trim_table(tmp_path)


def test_trim_run_twice_fails(tmp_path):
    print("plots: refusing a trim code run twice")
    lines = trim_lines(trim_powers(2, 3))
    values_file(tmp_path, lines + lines[:1])
    with pytest.raises(sheet.RunError, match="two values"):
        trim.trim_table(tmp_path)


def test_trim_other_supply_is_left_out(tmp_path):
    print("plots: leaving out runs at another supply")
    lines = trim_lines(trim_powers(2, 3))
    extra = "function_typ,tt early=0.0 trim=0.0 vdd=1.1 vpk=1.8,99.0,uW,schematic"
    values_file(tmp_path, lines + [extra])
    assert trim.trim_table(tmp_path)[(0.0, 0)]["power"] == 46.0


# Cold start from weak sources


def start_log(folder, corner, peak, t_ms=None, v_end=1.22, ended=0.02):
    lines = [f"run ended at {ended} s", f"v_end = {v_end}"]
    if t_ms is not None:
        lines.append(f"t_ms = {t_ms}")
    write(start.run_log(folder, corner, peak), "\n".join(lines) + "\n")


@pytest.mark.parametrize("times", [(35.0, 12.0), (12.0, 35.0)])
def test_start_picks_the_lowest_peak_within_the_limit(tmp_path, times):
    print(f"plots: picking the lowest peak from times {times}")
    values_file(tmp_path, [])
    for peak, t_ms in zip((1.3, 1.4), times):
        start_log(tmp_path, "tt", peak, t_ms=t_ms)
    start_log(tmp_path, "tt", 1.25, v_end=0.84, ended=0.045)
    table = start.starts(tmp_path, ["tt"], [1.25, 1.3, 1.4])
    assert table[("tt", 1.25)]["t_ms"] is None
    assert table[("tt", 1.25)]["v_end"] == 0.84
    assert start.lowest_peaks(table, 40) == {"tt": 1.3}
    assert start.lowest_peaks(table, 20) == {"tt": 1.3 if times[0] < 20 else 1.4}


def test_start_without_any_peak_within_the_limit(tmp_path):
    print("plots: no peak within the limit")
    values_file(tmp_path, [])
    start_log(tmp_path, "tt", 1.4, t_ms=41.0)
    assert start.lowest_peaks(start.starts(tmp_path, ["tt"], [1.4]), 40) == {"tt": None}


def test_start_cut_short_without_a_time_fails(tmp_path):
    print("plots: refusing a run that stopped early without a time")
    values_file(tmp_path, [])
    start_log(tmp_path, "tt", 1.4, v_end=0.9, ended=0.03)
    with pytest.raises(sheet.RunError, match="did not end"):
        start.starts(tmp_path, ["tt"], [1.4])


def test_start_missing_log_fails(tmp_path):
    print("plots: refusing a missing run")
    values_file(tmp_path, [])
    with pytest.raises(sheet.RunError, match="no such file"):
        start.starts(tmp_path, ["tt"], [1.4])


def test_start_log_against_values_fails(tmp_path):
    print("plots: refusing a log that disagrees with values.csv")
    values_file(tmp_path, ["cold_start_weak,tt vpk=1.4 vstop=1.22,13.5,ms,schematic"])
    start_log(tmp_path, "tt", 1.4, t_ms=11.0)
    with pytest.raises(sheet.RunError, match="values.csv"):
        start.starts(tmp_path, ["tt"], [1.4])


def test_caption_names_the_run_and_the_script(tmp_path):
    print("plots: writing a caption with its run")
    write(tmp_path / "made_by", "commit abc1234\ncommand signoff sim signoff/bound.toml por\n")
    caption = sheet.figure_caption(tmp_path, "doc/plots/por.py")
    assert caption == "signoff sim signoff/bound.toml por\ncommit abc1234, drawn by doc/plots/por.py"
