#!/usr/bin/env python3
"""Simulation time by bench"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path


def run_seconds(folder):
    """Wall time of one run, from its command file to the last line of its log."""
    start = folder / "run.log.cmd"
    end = folder / "run.log"
    if not start.is_file() or not end.is_file():
        raise FileNotFoundError(f"{folder} has no run.log.cmd or run.log")
    return max(end.stat().st_mtime - start.stat().st_mtime, 0.0)


def bench_times(root):
    """Runs and seconds for each bench folder below root, faults apart."""
    folders = sorted(command.parent for command in Path(root).rglob("run.log.cmd"))

    # Skip a planted fault's own log, which spans the runs below it
    nested = {parent for folder in folders for parent in folder.parents}
    totals = defaultdict(lambda: [0, 0.0])
    for folder in folders:
        if folder in nested:
            continue
        key = str(folder.parent.relative_to(root))
        totals[key][0] += 1
        totals[key][1] += run_seconds(folder)
    return dict(totals)


def table(totals):
    """Rows sorted by time, largest first, with a total."""
    lines = ["| Bench folder | Runs | Minutes | Each, s |", "|---|---|---|---|"]
    for key, (runs, seconds) in sorted(totals.items(), key=lambda item: -item[1][1]):
        lines.append(f"| {key} | {runs} | {seconds / 60:.1f} | {seconds / runs:.0f} |")
    runs = sum(runs for runs, _ in totals.values())
    seconds = sum(seconds for _, seconds in totals.values())
    lines.append(f"| all | {runs} | {seconds / 60:.1f} | |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sum the simulators' wall time by bench folder.")
    parser.add_argument("root", nargs="?", default="build/signoff")
    args = parser.parse_args(argv)

    # Collect every run
    print(f"bench_times: reading runs under {args.root}")
    totals = bench_times(args.root)
    if not totals:
        print(f"bench_times: no runs under {args.root}", file=sys.stderr)
        return 1
    print(table(totals))
    return 0


if __name__ == "__main__":
    sys.exit(main())
