#!/usr/bin/env python3
"""Model records: efficiency sweep and cold starts"""

import argparse
import csv
import json
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bench import run_model  # noqa: E402
from figures import MeasureError, parse_model  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
AMPLITUDES = [round(1.40 + 0.02 * step, 2) for step in range(21)]
STORES = (1.1, 1.5)
TRANSISTOR_AMPLITUDES = (1.4, 1.5, 1.6, 1.7, 1.8)
CONDUCTING_UW = 0.1
COLD_AMPLITUDES = (1.4, 1.8)
COLD_LOAD = 1e6
COLD_STOP = 3.0
COLD_STEP = 2e-6
FOLDER = re.compile(r"vdd_(?P<vdd>[0-9.]+)_vpk_(?P<vpk>[0-9.]+)$")
FIGURE = re.compile(r"^(ein|eta_pct|pout_uw)\s*=\s*(\S+)", re.MULTILINE)
WINDOW = 5e-3


def load_parameters(path):
    """Model parameters that the model bench wrote from its block runs."""
    try:
        parameters = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read the model's parameters from {path}: {error}") from None
    for name in ("RON_N", "RON_P", "VTH_N", "VON1", "VOFF1", "IQ_ON", "VRISE", "VFALL"):
        if name not in parameters:
            raise MeasureError(f"{path} has no {name}")
    return parameters


def commit():
    run = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if run.returncode != 0:
        raise MeasureError("git does not name the commit")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return run.stdout.strip() + ("+changes" if dirty else "")


def model_point(parameters, folder, **overrides):
    with tempfile.TemporaryDirectory(dir=folder) as scratch:
        return run_model(Path(scratch), {**parameters, **overrides})


def transistor_points(folder):
    """Efficiency and delivered power of each efficiency run under folder, by VSTORE and amplitude.

    A run that printed neither figure is kept only where its deck said that no input power was measured, which
    is a source too weak to conduct.
    """
    points = {}
    logs = sorted(Path(folder).glob("spec/efficiency/*/run.log"))
    if not logs:
        raise MeasureError(f"no efficiency runs under {folder}")
    for log in logs:
        match = FOLDER.search(log.parent.name)
        if not match:
            raise MeasureError(f"cannot read VSTORE and the amplitude from {log.parent.name}")
        text = log.read_text()
        values = {}
        for name, value in FIGURE.findall(text):
            if name in values:
                raise MeasureError(f"{log} prints {name} twice")
            values[name] = float(value)
        if set(values) != {"ein", "eta_pct", "pout_uw"}:
            if "no input power was measured" not in text:
                raise MeasureError(f"{log} holds no efficiency")
            values = {}
        else:
            values["pin_uw"] = values.pop("ein") / WINDOW * 1e6
        points[(float(match["vdd"]), float(match["vpk"]))] = values
    missing = [case for case in ((store, amplitude) for store in STORES for amplitude in TRANSISTOR_AMPLITUDES)
               if case not in points]
    if missing:
        raise MeasureError("no efficiency run at " + ", ".join(f"{a} V peak into {s} V" for s, a in missing))
    return points


def sweep(parameters, transistors_folder, output, folder):
    transistors = transistor_points(transistors_folder)
    cases = [(store, amplitude) for store in STORES for amplitude in AMPLITUDES]

    # Run the model two points at a time
    def run(case):
        store, amplitude = case
        text = model_point(parameters, folder, VPK=amplitude, VHELD=store, STOP=7.5e-3)
        print(f"records: model at {amplitude} V peak into {store} V", flush=True)
        return parse_model(text, ["pin_uw", "pout_uw"]) | {"eta_pct": parse_optional(text, "eta_pct")}

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(run, cases))

    # Write the model's curve and the transistor points
    with open(output / "sweep_model.csv", "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["vstore_v", "vpk_v", "pin_uw", "pout_uw", "eta_pct"])
        for (store, amplitude), figures in zip(cases, results):
            conducts = figures["pin_uw"] >= CONDUCTING_UW
            if conducts and figures["eta_pct"] != figures["eta_pct"]:
                raise MeasureError(f"the model gave no efficiency at {amplitude} V peak into {store} V")
            writer.writerow([f"{store:.1f}", f"{amplitude:.2f}", fixed(figures["pin_uw"], 2),
                             fixed(figures["pout_uw"], 2), fixed(figures["eta_pct"], 2) if conducts else ""])
    with open(output / "sweep_transistors.csv", "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["vstore_v", "vpk_v", "pin_uw", "pout_uw", "eta_pct"])
        for (store, amplitude), figures in sorted(transistors.items()):
            if not figures:
                writer.writerow([f"{store:.1f}", f"{amplitude:.2f}", "0.00", "", ""])
                continue
            conducts = figures["pin_uw"] >= CONDUCTING_UW
            writer.writerow([f"{store:.1f}", f"{amplitude:.2f}", fixed(figures["pin_uw"], 2),
                             fixed(figures["pout_uw"], 2), fixed(figures["eta_pct"], 2) if conducts else ""])
    return results


def fixed(value, digits):
    """A figure at the given number of decimals, with no negative zero."""
    text = f"{value:.{digits}f}"
    return text[1:] if text.startswith("-") and float(text) == 0 else text


def parse_optional(text, name):
    found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    return float(found[0]) if len(found) == 1 else float("nan")


def cold_start(parameters, output, folder):
    def run(amplitude):
        trace = output / f"cold_start_{amplitude:.1f}.csv"
        overrides = {"VPK": amplitude, "VHELD": -1.0, "VSTART": 0.0, "RLOAD": COLD_LOAD, "STOP": COLD_STOP,
                     "STEP": COLD_STEP, "TRACE_STEP": 1e-3}
        print(f"records: cold start at {amplitude} V peak into {COLD_LOAD:.0f} ohm for {COLD_STOP} s", flush=True)
        text = run_model_traced(parameters, folder, trace, overrides)
        return amplitude, text

    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = list(pool.map(run, COLD_AMPLITUDES))

    # Summarize each start
    with open(output / "cold_start_summary.csv", "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["vpk_v", "load_ohm", "stop_s", "t_pgood_ms", "t_first_on_ms", "vstore_end_v"])
        for amplitude, text in runs:
            vstore = parse_model(text, ["vstore_end_v"])["vstore_end_v"]
            pgood = parse_optional(text, "t_pgood_ms")
            first = parse_optional(text, "t_first_on_ms")
            writer.writerow([f"{amplitude:.1f}", f"{COLD_LOAD:.0f}", f"{COLD_STOP:g}",
                             "" if pgood != pgood else f"{pgood:.3f}", "" if first != first else f"{first:.3f}",
                             f"{vstore:.3f}"])


def run_model_traced(parameters, folder, trace, overrides):
    with tempfile.TemporaryDirectory(dir=folder) as scratch:
        return run_model(Path(scratch), {**parameters, **overrides}, [f"+trace={trace.resolve()}"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=["sweep", "cold-start"])
    parser.add_argument("--parameters", required=True, help="model_parameters.json of a model bench run")
    parser.add_argument("--transistors", help="signoff run folder of the efficiency sweep")
    parser.add_argument("--output", default=str(ROOT / "doc" / "model"))
    parser.add_argument("--scratch", default=str(ROOT / "build" / "model"))
    arguments = parser.parse_args(argv)
    output = Path(arguments.output)
    scratch = Path(arguments.scratch)
    output.mkdir(parents=True, exist_ok=True)
    scratch.mkdir(parents=True, exist_ok=True)
    try:
        parameters = load_parameters(arguments.parameters)
        made_at = commit()
        if arguments.record == "sweep":
            if not arguments.transistors:
                raise MeasureError("the sweep needs --transistors")
            sweep(parameters, arguments.transistors, output, scratch)
        else:
            cold_start(parameters, output, scratch)
    except MeasureError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    (output / f"{arguments.record}.run").write_text(
        f"make model-{arguments.record} on commit {made_at}\n")
    print(f"records: wrote {arguments.record} under {output} on commit {made_at}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
