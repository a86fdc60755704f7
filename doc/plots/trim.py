#!/usr/bin/env python3
"""Trim table of early and late parts"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import sheet  # noqa: E402

SCRIPT = "doc/plots/trim.py"
CODES = {0: ("00", "untrimmed"), 1: ("01", "one step earlier"), 2: ("10", "one step later"), 3: ("11", "two steps earlier")}
PARTS = {0.0175: "about 14 mV early", -0.0175: "about 14 mV late", 0.0: "nominal"}
FIGURES = {"power": "function_typ", "efficiency": "efficiency", "turn_ons": "stability", "peak": "peak_voltage"}
SETTINGS = {"vdd": 1.5, "vpk": 1.8}


def setting(value, name):
    try:
        return float(value.settings[name])
    except (KeyError, ValueError):
        raise sheet.RunError(f"row {value.row} at {value.corner} has no number for {name}") from None


def trim_table(folder, corner="tt"):
    """Delivered power, efficiency, turn-ons per cycle and peak device voltage by part and trim code"""
    values = sheet.read_values(Path(folder) / "spec" / "values.csv")
    table = {}
    for figure, row in FIGURES.items():
        for value in sheet.of_row(values, row):
            if value.corner != corner or any(setting(value, name) != level for name, level in SETTINGS.items()):
                continue
            key = (setting(value, "early"), int(setting(value, "trim")))
            if key not in ((early, code) for early in PARTS for code in CODES):
                raise sheet.RunError(f"row {row} has a run outside the table: early={key[0]} trim={key[1]}")
            if figure in table.setdefault(key, {}):
                raise sheet.RunError(f"row {row} has two values at early={key[0]} trim={key[1]}")
            table[key][figure] = value.value

    # Check that every part has every code and figure
    for early in PARTS:
        for code in CODES:
            missing = [figure for figure in FIGURES if figure not in table.get((early, code), {})]
            if missing:
                raise sheet.RunError(f"no {', '.join(missing)} at early={early} trim={code}")
    return table


def best_codes(table):
    """Trim code that delivers the most power, for each part"""
    best = {}
    for early in PARTS:
        codes = [code for code in CODES if (early, code) in table]
        best[early] = max(codes, key=lambda code: table[(early, code)]["power"])
    return best


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of the efficiency bench over the trim codes and parts")
    parser.add_argument("--out", default="doc/figures")
    args = parser.parse_args()

    # Read the runs
    print(f"{SCRIPT}: reading {args.run}")
    try:
        table = trim_table(args.run)
    except sheet.RunError as error:
        sys.exit(f"{SCRIPT}: {error}")
    for early, code in best_codes(table).items():
        power = table[(early, code)]["power"]
        print(f"{SCRIPT}: {PARTS[early]} part delivers most at code {CODES[code][0]} ({power:.1f} uW)")

    # Write the table
    rows = []
    for early, part in PARTS.items():
        for code, (bits, meaning) in CODES.items():
            figures = table[(early, code)]
            rows.append(
                [
                    part,
                    f"{early:g}",
                    bits,
                    meaning,
                    f"{figures['power']:.1f}",
                    f"{figures['efficiency']:.1f}",
                    f"{figures['turn_ons']:.0f}",
                    f"{figures['peak']:.2f}",
                ]
            )
    columns = [
        "part",
        "early (V)",
        "TRIM1 TRIM0",
        "trim",
        "delivered power (uW)",
        "efficiency (%)",
        "turn-ons per cycle",
        "peak device voltage (V)",
    ]
    sheet.write_table(Path(args.out) / "trim.csv", SCRIPT, args.run, columns, rows)


if __name__ == "__main__":
    main()
