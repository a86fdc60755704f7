#!/usr/bin/env python3
"""Cold start from weak sources by corner"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import sheet  # noqa: E402

SCRIPT = "doc/plots/start.py"
ROW = "cold_start_weak"
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold"]
PEAKS = [1.25, 1.3, 1.35, 1.4]
RUN_MS = 45.0
VSTOP = "1.22"
ENDED = re.compile(r"^run ended at (\S+) s$")


def run_log(folder, corner, peak):
    return Path(folder) / "spec" / ROW / f"{corner}_vpk_{peak:g}_vstop_{VSTOP}" / "run.log"


def one_figure(log, name):
    printed = sheet.read_printed(log, name)
    if len(printed) > 1:
        raise sheet.RunError(f"{log}: {name} printed {len(printed)} times")
    return printed[0] if printed else None


def end_ms(log):
    """Time at which the run ended, in ms"""
    ends = [line for line in log.read_text(errors="replace").splitlines() if line.startswith("run ended at ")]
    if len(ends) != 1:
        raise sheet.RunError(f"{log}: {len(ends)} lines give the end of the run")
    match = ENDED.match(ends[0])
    if not match:
        raise sheet.RunError(f"{log}: unreadable end of the run {ends[0]!r}")
    return round(float(match.group(1)) * 1e3, 3)


def starts(folder, corners=CORNERS, peaks=PEAKS):
    """Time to 1.2 V and to PGOOD in ms, or VSTORE at the end of the run, at each corner and peak"""
    # Read the times from each run's log, because signoff voids a run that never reaches 1.2 V and then gives the row
    # no values at all. Any value that values.csv does give must agree with the log.
    values = [
        value
        for value in sheet.read_values(Path(folder) / "spec" / "values.csv", empty_ok=True)
        if value.row == ROW
    ]
    timed = {}
    for value in values:
        key = (value.corner, float(value.settings.get("vpk", "nan")))
        if key in timed:
            raise sheet.RunError(f"row {ROW} has two values at {key[0]} vpk={key[1]:g}")
        timed[key] = value.value

    table = {}
    for corner in corners:
        for peak in peaks:
            log = run_log(folder, corner, peak)
            entry = {
                "t_ms": one_figure(log, "t_ms"),
                "t_pgood_ms": one_figure(log, "t_pgood_ms"),
                "v_end": one_figure(log, "v_end"),
            }

            # Check that a run without a time ran to its end below 1.2 V
            if entry["t_ms"] is None:
                if entry["v_end"] is None or entry["v_end"] >= 1.2 or end_ms(log) != RUN_MS:
                    raise sheet.RunError(f"{log}: no time to 1.2 V, and the run did not end below 1.2 V at {RUN_MS:g} ms")
            if (corner, peak) in timed and (entry["t_ms"] is None or abs(timed[(corner, peak)] - entry["t_ms"]) > 1e-3):
                raise sheet.RunError(f"{log}: t_ms reads {entry['t_ms']}, values.csv {timed[(corner, peak)]}")
            table[(corner, peak)] = entry
    return table


def lowest_peaks(table, limit_ms):
    """Lowest peak at each corner that reaches 1.2 V within the limit, or None"""
    lowest = {}
    for (corner, peak), entry in table.items():
        lowest.setdefault(corner, None)
        if entry["t_ms"] is not None and entry["t_ms"] <= limit_ms:
            if lowest[corner] is None or peak < lowest[corner]:
                lowest[corner] = peak
    return lowest


def draw(table, limit_ms, folder, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    corners = list(dict.fromkeys(corner for corner, _ in table))
    for corner in corners:
        points = [(peak, entry["t_ms"]) for (name, peak), entry in table.items() if name == corner and entry["t_ms"]]
        axes.plot([peak for peak, _ in points], [t_ms for _, t_ms in points], "o-", label=corner)
    axes.axhline(limit_ms, color="tab:red", linestyle="--", linewidth=1)

    axes.set_xticks(PEAKS)
    axes.set_xlim(min(PEAKS) - 0.02, max(PEAKS) + 0.02)
    axes.set_ylim(0, RUN_MS)
    axes.set_xlabel("Source peak (V)")
    axes.set_ylabel("Time to 1.2 V (ms)")
    axes.set_title(f"Cold start from 0 V on 100 nF, no load (dashed: {limit_ms:g} ms limit, no point: no start)", fontsize=9)
    axes.legend(fontsize=8)
    figure.text(0.01, 0.01, sheet.figure_caption(folder, SCRIPT), fontsize=6, color="0.4", va="bottom")
    figure.subplots_adjust(left=0.1, right=0.98, top=0.92, bottom=0.24)
    sheet.save_figure(figure, path, SCRIPT)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of the cold_start_weak bench over the corners and peaks")
    parser.add_argument("--config", default="signoff/bound.toml")
    parser.add_argument("--out", default="doc/figures")
    args = parser.parse_args()

    # Read the runs
    print(f"{SCRIPT}: reading {args.run}")
    try:
        table = starts(args.run)
        limit_ms = sheet.read_limit(args.config, ROW)["max"]
    except sheet.RunError as error:
        sys.exit(f"{SCRIPT}: {error}")
    lowest = lowest_peaks(table, limit_ms)
    for corner, peak in lowest.items():
        found = f"{peak:g} V peak" if peak is not None else f"no peak up to {max(PEAKS):g} V"
        print(f"{SCRIPT}: {corner} reaches 1.2 V within {limit_ms:g} ms from {found}")

    # Write the tables
    out = Path(args.out)
    rows = []
    for (corner, peak), entry in table.items():
        rows.append(
            [
                corner,
                f"{peak:.2f}",
                f"{entry['t_ms']:.1f}" if entry["t_ms"] is not None else "",
                f"{entry['t_pgood_ms']:.1f}" if entry["t_pgood_ms"] is not None else "",
                f"{entry['v_end']:.3f}" if entry["t_ms"] is None else "",
            ]
        )
    columns = ["corner", "peak (V)", "time to 1.2 V (ms)", "time to PGOOD (ms)", f"VSTORE at {RUN_MS:g} ms (V)"]
    sheet.write_table(out / "start.csv", SCRIPT, args.run, columns, rows)
    summary = [[corner, f"{peak:.2f}" if peak is not None else "none"] for corner, peak in lowest.items()]
    columns = ["corner", f"lowest peak to 1.2 V within {limit_ms:g} ms (V)"]
    sheet.write_table(out / "start_lowest.csv", SCRIPT, args.run, columns, summary)
    draw(table, limit_ms, args.run, out / "start.png")


if __name__ == "__main__":
    main()
