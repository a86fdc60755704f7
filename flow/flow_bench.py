#!/usr/bin/env python3
"""bound_ctrl through the stock OpenROAD flow"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import reports  # noqa: E402

CORNERS = ("slow", "fast")


def flow_command(work, *targets):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        sys.exit("flow: FLOW_HOME does not hold OpenROAD-flow-scripts")
    return ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={ROOT}/flow/config.mk",
            f"WORK_HOME={work}", *targets]


def flow_environment():
    environment = dict(os.environ)
    # Yosys's abc hangs under a long TMPDIR, so keep temporary files in /tmp
    environment["TMPDIR"] = "/tmp"
    environment["BOUND_ROOT"] = str(ROOT)
    environment["NUM_CORES"] = environment.get("NUM_CORES") or str(os.cpu_count())
    return environment


def run_step(work, label, *targets):
    print(f"flow: {label}", flush=True)
    log = work / f"{label.replace(' ', '_')}.log"
    with open(log, "w") as output:
        status = subprocess.run(flow_command(work, *targets), cwd=work, env=flow_environment(),
                                stdout=output, stderr=subprocess.STDOUT).returncode
    if status:
        sys.stdout.write("".join(log.read_text(errors="replace").splitlines(True)[-30:]))
        sys.exit(f"flow: {label} failed with status {status}, log in {log}")


def read(path):
    if not path.is_file():
        sys.exit(f"flow: missing report {path}")
    return path.read_text(errors="replace")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow") / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # Run the flow, its DRC deck and the slack report
    run_step(work, "synthesis to final")
    run_step(work, "drc", "drc")
    run_step(work, "slack", "run", f"RUN_SCRIPT={ROOT}/flow/slack.tcl", "RUN_LOG_NAME_STEM=7_slack")

    # Read the reports
    base = "sky130hd/bound_ctrl/base"
    logs = work / "logs" / base
    found = work / "reports" / base
    try:
        slacks = reports.read_slacks(read(found / "7_slack.rpt"), CORNERS)
        route_log = read(logs / "5_2_route.log")
        routing = reports.read_route_violations(read(found / "5_route_drc.rpt"), route_log)
        antenna = reports.read_antenna_violations(route_log)
        drc = reports.read_drc_items(read(found / "6_drc.lyrdb"))
    except reports.ReportError as error:
        sys.exit(f"flow: {error}")

    for (check, corner), slack in sorted(slacks.items()):
        print(f"flow: {check} slack at {corner} {slack:.3f} ns")
    print(f"flow: {routing} routing, {antenna} antenna and {drc} DRC violations")

    worst = reports.worst_slacks(slacks)
    print(f"setup_slack_ns = {worst['setup']:.3f}")
    print(f"hold_slack_ns = {worst['hold']:.3f}")
    print(f"violations = {routing + antenna + drc}")


if __name__ == "__main__":
    main()
