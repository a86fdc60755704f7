"""Datasheet run readers"""

import csv
import math
import re
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]
SETTING = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")
STATISTIC = re.compile(r"^(\w+) of (\d+) samples$")


class RunError(Exception):
    pass


@dataclass
class Value:
    row: str
    corner: str
    settings: dict = field(default_factory=dict)
    sample: int | None = None
    statistic: str | None = None
    count: int | None = None
    value: float = math.nan
    unit: str = ""


def parse_where(text):
    """Split a values.csv place such as "tt trim=0 vdd=1.5 sample 3" into corner, settings and sample"""
    text, _, statistic = text.partition(", ")
    if statistic:
        match = STATISTIC.match(statistic)
        if not match:
            raise RunError(f"place {text!r} has an unreadable statistic {statistic!r}")
        statistic = (match.group(1), int(match.group(2)))
    words = text.split()
    if not words:
        raise RunError("empty place")
    corner, rest = words[0], words[1:]
    if "=" in corner:
        raise RunError(f"place {text!r} names no corner")
    settings = {}
    sample = None
    index = 0
    while index < len(rest):
        word = rest[index]
        if word == "sample":
            number = rest[index + 1] if index + 1 < len(rest) else ""
            if not number.isdigit():
                raise RunError(f"place {text!r} has a bad sample number")
            sample = int(number)
            index += 2
            continue
        match = SETTING.match(word)
        if not match:
            raise RunError(f"place {text!r} has an unreadable word {word!r}")
        settings[match.group(1)] = match.group(2)
        index += 1
    return corner, settings, sample, statistic or None


def read_values(path, empty_ok=False):
    """Read every value of a run's spec/values.csv, failing on anything that is not a finite number"""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise RunError(f"{path}: header is not {','.join(HEADER)}")
    values = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(HEADER):
            raise RunError(f"{path}:{number}: {len(line)} fields, expected {len(HEADER)}")
        row, where, text, unit, _ = line
        try:
            value = float(text)
        except ValueError:
            raise RunError(f"{path}:{number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise RunError(f"{path}:{number}: value {text!r} is not finite")
        try:
            corner, settings, sample, statistic = parse_where(where)
        except RunError as error:
            raise RunError(f"{path}:{number}: {error}") from None
        name, count = statistic or (None, None)
        values.append(Value(row, corner, settings, sample, name, count, value, unit))
    if not values and not empty_ok:
        raise RunError(f"{path}: no values")
    return values


def read_printed(path, name):
    """Every number that a run's log prints as "name = number", in order, failing on anything else after the sign"""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(.*?)\s*$")
    numbers = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = pattern.match(line)
        if not match:
            continue
        try:
            value = float(match.group(1))
        except ValueError:
            raise RunError(f"{path}:{number}: {name} reads {match.group(1)!r}") from None
        if not math.isfinite(value):
            raise RunError(f"{path}:{number}: {name} reads {match.group(1)!r}")
        numbers.append(value)
    return numbers


def of_row(values, row):
    """Values of one row, which must have at least one"""
    chosen = [value for value in values if value.row == row]
    if not chosen:
        raise RunError(f"row {row} has no values")
    return chosen


def lowest(values):
    return min(values, key=lambda value: value.value)


def highest(values):
    return max(values, key=lambda value: value.value)


def read_source(folder):
    """Commit and command that made a run folder, as its made_by file records them"""
    path = Path(folder) / "made_by"
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    fields = {}
    for line in path.read_text().splitlines():
        key, _, text = line.partition(" ")
        fields[key] = text.strip()
    for key in ("commit", "command"):
        if not fields.get(key):
            raise RunError(f"{path}: no {key} line")
    return fields["commit"], fields["command"]


def read_limit(path, row):
    """Limits of one row of a configuration or of the limits file that it includes"""
    path = Path(path)
    with path.open("rb") as handle:
        config = tomllib.load(handle)
    for spec in config.get("spec", []):
        if spec.get("name") == row:
            return spec
    if "include" in config:
        return read_limit(Path(config["include"]), row)
    raise RunError(f"{path}: no row {row}")


def write_table(path, script, folder, columns, rows):
    """Write a CSV whose first line names the run and the script that made it"""
    commit, command = read_source(folder)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# Made by {script} from `{command}` on commit {commit}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        writer.writerows(rows)
    print(f"{script}: wrote {path}")


def figure_caption(folder, script):
    commit, command = read_source(folder)
    return "\n".join(textwrap.wrap(command, 120) + [f"commit {commit}, drawn by {script}"])


def save_figure(figure, path, script):
    """Save a PNG of about 640 by 400 pixels without the creation date, so that the same data draw the same file"""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100, metadata={"Software": None})
    print(f"{script}: wrote {path}")
