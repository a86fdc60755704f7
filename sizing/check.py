#!/usr/bin/env python3
"""Sizing bench: the sized comparator against its geometric program"""

import json
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, delays, parse_measures, worst_error  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "sizing" / "comparator_sizes.json"

IDLE_END = 500e-6
STEP_TIME = 550e-6
RAMP_START = 800e-6
STEP = 0.020
RAMP = 200.0
ZERO_TIME = RAMP_START + STEP / RAMP
STOP = ZERO_TIME + 100e-6
NAMES = ["iq_a", "gate_rise_s", "gate_fall_s"]


def deck(header, netlist, supply):
    source = (f"pwl(0 {supply} {IDLE_END:g} {supply} {IDLE_END + 1e-6:g} 0.05 {STEP_TIME:g} 0.05 "
              f"{STEP_TIME + 10e-9:g} {-STEP} {RAMP_START:g} {-STEP} {STOP:g} {-STEP + RAMP * (STOP - RAMP_START):g})")
    return f"""* Sized comparator against the program
.include {header}
.include {netlist}
vstore VSTORE 0 {supply}
vdd VDDC 0 {supply}
ven COMP_EN 0 {supply}
vt0 TRIM_T0 0 0
vt1 TRIM_T1 0 0
vt2 TRIM_T2 0 0
vbias BIAS_SUPPLY 0 {supply}
.include {ROOT / "benches" / "bias_sinks.inc"}
vinp INP 0 {supply}
vsense INN 0 {source}
* Comparator 2 drives its own switch, the hold-off input and the wiring inside the core, drawn or not.
* Comparator 1 idles with its drain held high, so half of the control current is one comparator's. The idle current is
* read after the hold-off that follows power-up, which draws IB3 from VDDC while it times.
xcore INP INN VSTORE VDDC 0 COMP_EN IB1 IB2 IB3 TRIM_T2 TRIM_T1 TRIM_T0 bound_core
.control
set num_threads=1
save v(xcore.GATE2) i(vdd)
tran 0.1u {STOP:g}
meas tran iq avg i(vdd) from={IDLE_END - 100e-6:g} to={IDLE_END:g}
meas tran rise when v(xcore.GATE2)={supply / 2} rise=1
meas tran fall when v(xcore.GATE2)={supply / 2} fall=1
let iq_one = iq / 2
echo "iq_a = $&iq_one"
echo "gate_rise_s = $&rise"
echo "gate_fall_s = $&fall"
.endc
.end
"""


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"sizing: {missing} is not set; run this bench through signoff", file=sys.stderr)
        return 2
    supply = float(os.environ.get("SIGNOFF_VDD", "1.5"))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    prediction = json.loads(SIZES.read_text())["prediction"]
    if corner != "tt":
        print("sizing: the program predicts tt at 1.5 V, so the errors here only show the spread")

    # Simulate the comparator
    path = folder / "sizing_check.sp"
    path.write_text(deck(header, netlist, supply))
    print(f"sizing: simulating {path.name} at {corner}, {supply} V", flush=True)
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / "sizing_check.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        print(f"sizing: ngspice exited with {run.returncode}", file=sys.stderr)
        return 1

    # Read the figures
    try:
        figures = parse_measures(run.stdout, NAMES)
        simulated = delays(figures, STEP_TIME, ZERO_TIME)
        simulated["idle_current"] = -figures["iq_a"]
        iq_error, _ = worst_error(simulated, prediction, ["idle_current"])
        delay_error, edge = worst_error(simulated, prediction, ["turn_on_delay", "turn_off_delay"])
    except MeasureError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1

    # Report
    for name in ("idle_current", "turn_on_delay", "turn_off_delay"):
        print(f"sizing: {name} simulated {simulated[name]:.4g}, predicted {prediction[name]:.4g}")
    print(f"sizing: worse edge is {edge}")
    print(f"iq_na = {simulated['idle_current'] * 1e9:.4g}")
    print(f"turn_on_us = {simulated['turn_on_delay'] * 1e6:.4g}")
    print(f"turn_off_us = {simulated['turn_off_delay'] * 1e6:.4g}")
    print(f"iq_error_pct = {iq_error:.3g}")
    print(f"delay_error_pct = {delay_error:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
