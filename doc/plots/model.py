#!/usr/bin/env python3
"""Model records against amplitude and time"""

import argparse
import csv
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import sheet  # noqa: E402

SCRIPT = "doc/plots/model.py"
SWEEP_COLUMNS = ["vstore_v", "vpk_v", "pin_uw", "pout_uw", "eta_pct"]
START_COLUMNS = ["time_s", "vstore_v", "pgood", "comp_en", "turn_ons"]


def read_table(path, columns, blank=()):
    """Rows of a record as floats, with the named columns allowed to be blank (None)"""
    path = Path(path)
    if not path.is_file():
        raise sheet.RunError(f"{path} is missing")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != columns:
            raise sheet.RunError(f"{path} has columns {header}, expected {columns}")
        rows = []
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(columns):
                raise sheet.RunError(f"{path}:{number} has {len(fields)} fields, expected {len(columns)}")
            row = {}
            for name, field in zip(columns, fields):
                if field == "" and name in blank:
                    row[name] = None
                    continue
                try:
                    row[name] = float(field)
                except ValueError:
                    raise sheet.RunError(f"{path}:{number} has {name} = {field!r}, not a number") from None
                if not math.isfinite(row[name]):
                    raise sheet.RunError(f"{path}:{number} has {name} = {field!r}, not a finite number")
            rows.append(row)
    if not rows:
        raise sheet.RunError(f"{path} holds no rows")
    return rows


def read_made_by(path):
    """The one line that names the command and commit of a record"""
    path = Path(path)
    if not path.is_file():
        raise sheet.RunError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 1 or " on commit " not in lines[0]:
        raise sheet.RunError(f"{path} does not name a command and its commit")
    return lines[0]


def first_time(rows, column):
    """The first time at which a 0/1 column is 1, or None if it never is"""
    for row in rows:
        if row[column] not in (0.0, 1.0):
            raise sheet.RunError(f"{column} = {row[column]} is not 0 or 1")
        if row[column] == 1.0:
            return row["time_s"]
    return None


def split_by_store(rows):
    """Rows grouped by VSTORE, each group sorted by amplitude"""
    groups = {}
    for row in rows:
        groups.setdefault(row["vstore_v"], []).append(row)
    return {store: sorted(group, key=lambda row: row["vpk_v"]) for store, group in sorted(groups.items())}


def draw_sweep(records, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    model = split_by_store(read_table(records / "sweep_model.csv", SWEEP_COLUMNS, blank=["eta_pct"]))
    transistors = split_by_store(read_table(records / "sweep_transistors.csv", SWEEP_COLUMNS, blank=["eta_pct"]))
    made_by = read_made_by(records / "sweep.run")
    if set(model) != set(transistors):
        raise sheet.RunError(f"the model holds VSTORE {sorted(model)} and the transistors {sorted(transistors)}")

    # Draw efficiency and delivered power against amplitude
    figure, (power_axes, efficiency_axes) = plt.subplots(1, 2, figsize=(6.4, 4.0))
    colours = ["tab:blue", "tab:red", "tab:green"]
    for colour, store in zip(colours, model):
        label = f"VSTORE {store:g} V"
        points = [row for row in model[store]]
        power_axes.plot([row["vpk_v"] for row in points], [row["pout_uw"] for row in points], color=colour,
                        label=f"{label}, model")
        power_axes.plot([row["vpk_v"] for row in transistors[store]], [row["pout_uw"] for row in transistors[store]],
                        "o", color=colour, label=f"{label}, transistors")
        conducting = [row for row in points if row["eta_pct"] is not None]
        efficiency_axes.plot([row["vpk_v"] for row in conducting], [row["eta_pct"] for row in conducting],
                             color=colour)
        measured = [row for row in transistors[store] if row["eta_pct"] is not None]
        efficiency_axes.plot([row["vpk_v"] for row in measured], [row["eta_pct"] for row in measured], "o",
                             color=colour)
    power_axes.set_xlabel("Source peak (V)")
    power_axes.set_ylabel("Delivered power (uW)")
    power_axes.legend(fontsize=7)
    efficiency_axes.set_xlabel("Source peak (V)")
    efficiency_axes.set_ylabel("Efficiency (%)")
    efficiency_axes.set_ylim(80, 100)
    figure.suptitle("tt, VSTORE held (lines: model, points: transistors)", fontsize=10)
    figure.text(0.01, 0.01, f"{made_by}, drawn by {SCRIPT}", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    sheet.save_figure(figure, output / "efficiency.png", SCRIPT)
    plt.close(figure)


def draw_cold_start(records, output, peaks):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    made_by = read_made_by(records / "cold-start.run")

    # Draw VSTORE against time on a log axis, so that the first milliseconds and the seconds both show
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for colour, peak in zip(["tab:blue", "tab:red"], peaks):
        rows = read_table(records / f"cold_start_{peak}.csv", START_COLUMNS)
        shown = [row for row in rows if row["time_s"] > 0]
        axes.plot([row["time_s"] * 1e3 for row in shown], [row["vstore_v"] for row in shown], color=colour,
                  label=f"{peak} V peak")
        pgood = first_time(rows, "pgood")
        if pgood is not None:
            level = next(row["vstore_v"] for row in rows if row["time_s"] == pgood)
            axes.plot([pgood * 1e3], [level], "s", color=colour, markerfacecolor="none")
            axes.annotate("PGOOD", (pgood * 1e3, level), textcoords="offset points", xytext=(6, -12), fontsize=7,
                          color=colour)
    axes.set_xscale("log")
    axes.set_xlabel("Time (ms)")
    axes.set_ylabel("VSTORE (V)")
    axes.set_title("Model cold start from 0 V, 100 nF into 1 MOhm, tt", fontsize=10)
    axes.legend(fontsize=8)
    figure.text(0.01, 0.01, f"{made_by}, drawn by {SCRIPT}", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    sheet.save_figure(figure, output / "cold_start.png", SCRIPT)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--records", default="doc/model", type=Path)
    parser.add_argument("--output", default="doc/figures", type=Path)
    arguments = parser.parse_args()
    try:
        print(f"{SCRIPT}: reading {arguments.records}")
        draw_sweep(arguments.records, arguments.output)
        draw_cold_start(arguments.records, arguments.output, ["1.4", "1.8"])
    except sheet.RunError as error:
        print(f"{SCRIPT}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
