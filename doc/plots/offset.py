#!/usr/bin/env python3
"""Offset over the mismatch samples"""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import sheet  # noqa: E402

SCRIPT = "doc/plots/offset.py"
ROW = "offset"
FIGURE = "vos_mv"


def samples(folder, corner="tt"):
    """Each sample's offset in mV from its run's log, checked against the spread that values.csv gives"""
    folder = Path(folder)
    values = sheet.of_row(sheet.read_values(folder / "spec" / "values.csv"), ROW)
    if len(values) != 2 or any(value.statistic != "3sigma" or value.corner != corner for value in values):
        raise sheet.RunError(f"row {ROW} does not give the mean less and plus 3 sigma at {corner}")
    count = values[0].count

    # Read each sample's log
    offsets = {}
    for sample in range(1, count + 1):
        log = folder / "spec" / "offset" / f"{corner}_sample_{sample}" / "run.log"
        printed = sheet.read_printed(log, FIGURE)
        if len(printed) != 1:
            raise sheet.RunError(f"{log}: {FIGURE} printed {len(printed)} times")
        offsets[sample] = printed[0]

    # Check the logs against the row's own spread
    stats = statistics(list(offsets.values()))
    spread = sorted(value.value for value in values)
    if abs(stats["low"] - spread[0]) > 1e-3 or abs(stats["high"] - spread[1]) > 1e-3:
        raise sheet.RunError(
            f"the logs give {stats['low']:.4f} to {stats['high']:.4f} mV, values.csv {spread[0]:.4f} to {spread[1]:.4f} mV"
        )
    return offsets


def statistics(offsets):
    """Mean and sigma (with n - 1) of the offsets, and the mean less and plus three sigma"""
    count = len(offsets)
    if count < 2:
        raise sheet.RunError(f"{count} samples are too few for a sigma")
    mean = sum(offsets) / count
    sigma = math.sqrt(sum((offset - mean) ** 2 for offset in offsets) / (count - 1))
    return {"samples": count, "mean": mean, "sigma": sigma, "low": mean - 3 * sigma, "high": mean + 3 * sigma}


def draw(offsets, stats, limit, folder, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    bins = [step - 22 for step in range(45)]
    axes.hist(offsets, bins=bins, color="tab:blue", edgecolor="white")

    # Mark the limits and the spread that the row judges
    for level in (limit["min"], limit["max"]):
        axes.axvline(level, color="tab:red", linestyle="--", linewidth=1)
    for level in (stats["low"], stats["high"]):
        axes.axvline(level, color="0.3", linestyle=":", linewidth=1)
    axes.axvline(stats["mean"], color="0.3", linewidth=1)

    axes.set_xlim(-23, 23)
    axes.set_xlabel("Turn-off offset (mV)")
    axes.set_ylabel("Samples")
    axes.set_title(
        f"Offset of {stats['samples']} samples at tt: mean {stats['mean']:.2f} mV, sigma {stats['sigma']:.2f} mV\n"
        "(solid: mean, dotted: mean and 3 sigma, dashed: limits)",
        fontsize=9,
    )
    figure.text(0.01, 0.01, sheet.figure_caption(folder, SCRIPT), fontsize=6, color="0.4", va="bottom")
    figure.subplots_adjust(left=0.1, right=0.98, top=0.88, bottom=0.24)
    sheet.save_figure(figure, path, SCRIPT)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of the offset bench with its samples")
    parser.add_argument("--config", default="signoff/bound.toml")
    parser.add_argument("--out", default="doc/figures")
    args = parser.parse_args()

    # Read the samples
    print(f"{SCRIPT}: reading {args.run}")
    try:
        offsets = samples(args.run)
        stats = statistics(list(offsets.values()))
        limit = sheet.read_limit(args.config, ROW)
    except sheet.RunError as error:
        sys.exit(f"{SCRIPT}: {error}")
    print(f"{SCRIPT}: {stats['samples']} samples, mean {stats['mean']:.2f} mV, sigma {stats['sigma']:.2f} mV")

    # Write the tables and the plot
    out = Path(args.out)
    rows = [[sample, f"{offset:.2f}"] for sample, offset in offsets.items()]
    sheet.write_table(out / "offset.csv", SCRIPT, args.run, ["sample", "offset (mV)"], rows)
    summary = [
        ["samples", stats["samples"]],
        ["mean (mV)", f"{stats['mean']:.2f}"],
        ["sigma (mV)", f"{stats['sigma']:.2f}"],
        ["mean less 3 sigma (mV)", f"{stats['low']:.2f}"],
        ["mean plus 3 sigma (mV)", f"{stats['high']:.2f}"],
        ["limit (mV)", f"{limit['min']:g} to {limit['max']:g}"],
    ]
    sheet.write_table(out / "offset_summary.csv", SCRIPT, args.run, ["figure", "value"], summary)
    draw(list(offsets.values()), stats, limit, args.run, out / "offset.png")


if __name__ == "__main__":
    main()
