#!/usr/bin/env python3
"""Power-on thresholds by corner"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import sheet  # noqa: E402

SCRIPT = "doc/plots/por.py"
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold"]
RAMPS = ["100 ms", "5 ms"]
PRINTED = re.compile(r"^(vrise_v|vfall_v|hyst_mv) = (\S+)$")


def by_corner(values, row, corner):
    """A row's two values at one corner, in the bench's order: the 100 ms ramp, then the 5 ms ramp"""
    chosen = [value.value for value in values if value.row == row and value.corner == corner and not value.settings]
    if len(chosen) != len(RAMPS):
        raise sheet.RunError(f"row {row} has {len(chosen)} values at {corner}, expected {len(RAMPS)}")
    return chosen


def check_order(folder, corner, thresholds):
    """Check the ramp order against the figures that the corner's log prints, where the log is kept"""
    log = Path(folder) / "spec" / "por" / corner / "run.log"
    if not log.is_file():
        return
    printed = {"vrise_v": [], "vfall_v": [], "hyst_mv": []}
    for line in log.read_text().splitlines():
        match = PRINTED.match(line.strip())
        if match:
            printed[match.group(1)].append(float(match.group(2)))
    for name, expected in zip(printed, thresholds):
        if len(printed[name]) != len(expected) or any(
            abs(seen - want) > 1e-6 * max(1.0, abs(want)) for seen, want in zip(printed[name], expected)
        ):
            raise sheet.RunError(f"{log}: {name} reads {printed[name]}, values.csv {expected}")


def thresholds(folder, corners=CORNERS):
    """Rising threshold, falling threshold and hysteresis of each ramp at each corner"""
    values = sheet.read_values(Path(folder) / "spec" / "values.csv")
    table = {}
    for corner in corners:
        rising = by_corner(values, "por_rise", corner)
        falling = by_corner(values, "por_fall", corner)
        hysteresis = by_corner(values, "por_hysteresis", corner)
        check_order(folder, corner, (rising, falling, hysteresis))
        for ramp, rise, fall, hyst in zip(RAMPS, rising, falling, hysteresis):
            if abs((rise - fall) * 1e3 - hyst) > 0.01:
                raise sheet.RunError(f"{corner}, {ramp} ramp: hysteresis {hyst} mV is not {rise} V less {fall} V")
        table[corner] = list(zip(rising, falling, hysteresis))
    return table


def draw(table, folder, limits, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    positions = range(len(table))
    for ramp, (shift, marker) in enumerate(((-0.12, "o"), (0.12, "s"))):
        rising = [table[corner][ramp][0] for corner in table]
        falling = [table[corner][ramp][1] for corner in table]
        x = [position + shift for position in positions]
        axes.vlines(x, falling, rising, color="0.7", linewidth=3)
        axes.plot(x, rising, marker, color="tab:red", label=f"rising, {RAMPS[ramp]} ramp")
        axes.plot(x, falling, marker, color="tab:blue", label=f"falling after the {RAMPS[ramp]} ramp")

    # Mark the limits
    rise_limit = limits["por_rise"]
    for level in (rise_limit["min"], rise_limit["max"]):
        axes.axhline(level, color="tab:red", linestyle="--", linewidth=0.8)
    axes.axhline(limits["por_fall"]["min"], color="tab:blue", linestyle="--", linewidth=0.8)

    axes.set_xticks(list(positions), list(table))
    axes.set_ylabel("VDDC (V)")
    axes.set_ylim(0.65, 1.15)
    axes.set_title("Power-on thresholds (bar: hysteresis, dashed: limits)", fontsize=10)
    axes.legend(fontsize=7, loc="upper left", ncol=2)
    figure.text(0.01, 0.01, sheet.figure_caption(folder, SCRIPT), fontsize=6, color="0.4", va="bottom")
    figure.subplots_adjust(left=0.1, right=0.98, top=0.92, bottom=0.2)
    sheet.save_figure(figure, path, SCRIPT)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of the por bench")
    parser.add_argument("--config", default="signoff/bound.toml")
    parser.add_argument("--out", default="doc/figures")
    args = parser.parse_args()

    # Read the thresholds
    print(f"{SCRIPT}: reading {args.run}")
    try:
        table = thresholds(args.run)
        limits = {row: sheet.read_limit(args.config, row) for row in ("por_rise", "por_fall")}
    except sheet.RunError as error:
        sys.exit(f"{SCRIPT}: {error}")

    # Write the table and the plot
    rows = []
    for corner, ramps in table.items():
        for ramp, (rise, fall, hyst) in zip(RAMPS, ramps):
            rows.append([corner, ramp, f"{rise:.3f}", f"{fall:.3f}", f"{hyst:.0f}"])
    columns = ["corner", "rising ramp", "rising threshold (V)", "falling threshold (V)", "hysteresis (mV)"]
    out = Path(args.out)
    sheet.write_table(out / "por.csv", SCRIPT, args.run, columns, rows)
    draw(table, args.run, limits, out / "por.png")


if __name__ == "__main__":
    main()
