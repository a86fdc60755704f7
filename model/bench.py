#!/usr/bin/env python3
"""Model bench: the real-number model against the transistors"""

import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from figures import (MeasureError, channel_resistance, eta_error, mos_diode_threshold,  # noqa: E402
                     parse_model, parse_spice, thermal_voltage, threshold_and_delay)

ROOT = Path(__file__).resolve().parent.parent
SLOPE = 1.3

# Comparator ramps, in V/s, around the 0.2 mV/us that a drain sees at the end of conduction
RATES = (200.0, 1000.0)
ARMED = 500e-6
RAMP_DOWN = 600e-6
ABOVE = 0.010
BELOW = -0.020
SETTLE = 250e-6

# Efficiency point that the row compares
VPK = 1.8
VSTORE = 1.5


def top_level():
    """bound_top's own lines, without the includes that would bring in the schematics."""
    lines = (ROOT / "spice" / "bound_top.spice").read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include"))


def comparator_deck(header, netlist, supply, rate):
    fall_start = RAMP_DOWN
    fall_end = fall_start + (ABOVE - BELOW) / rate
    rise_start = fall_end + SETTLE
    rise_end = rise_start + 2 * abs(BELOW) / rate
    stop = rise_end + 40e-6
    drain = (f"pwl(0 {supply} {ARMED:g} {supply} {ARMED + 1e-6:g} {ABOVE} {fall_start:g} {ABOVE} "
             f"{fall_end:g} {BELOW} {rise_start:g} {BELOW} {rise_end:g} {-BELOW})")
    store = f"pwl(0 {supply} {ARMED:g} {supply} {ARMED + 1e-6:g} 0)"
    return f"""* Both comparators on two drain ramps
.include {header}
.include {netlist}
vdd VDDC 0 {supply}
ven COMP_EN 0 {supply}
vt0 TRIM_T0 0 0
vt1 TRIM_T1 0 0
vt2 TRIM_T2 0 0
* VSTORE falls to VSS with the drains, so that the PMOS pair stays off while both drains are below VSS
vstore VSTORE 0 {store}
vbias BIAS_SUPPLY 0 {supply}
.include {ROOT / "benches" / "bias_sinks.inc"}
vdrain1 INP 0 {drain}
vdrain2 INN 0 {drain}
xcore INP INN VSTORE VDDC 0 COMP_EN IB1 IB2 IB3 TRIM_T2 TRIM_T1 TRIM_T0 bound_core
.control
set num_threads=1
save v(xcore.GATE1) v(xcore.GATE2) i(vdrain1) i(vdrain2)
tran 0.1u {stop:g}
meas tran on1 when v(xcore.GATE1)={supply / 2} rise=1 td={fall_start:g}
meas tran on2 when v(xcore.GATE2)={supply / 2} rise=1 td={fall_start:g}
meas tran off1 when v(xcore.GATE1)={supply / 2} fall=1 td={rise_start:g}
meas tran off2 when v(xcore.GATE2)={supply / 2} fall=1 td={rise_start:g}
meas tran held1 avg i(vdrain1) from={rise_start - 100e-6:g} to={rise_start - 10e-6:g}
meas tran held2 avg i(vdrain2) from={rise_start - 100e-6:g} to={rise_start - 10e-6:g}
echo "on1_s = $&on1"
echo "on2_s = $&on2"
echo "off1_s = $&off1"
echo "off2_s = $&off2"
echo "held1_a = $&held1"
echo "held2_a = $&held2"
.endc
.end
""", (fall_start, rise_start)


def switch_deck(header, netlist, supply):
    return f"""* Power stage resistances and the switch's MOS diode
.include {header}
.include {netlist}
vdd VDDC 0 {supply}
vstore VSTORE 0 {supply}
ven COMP_EN 0 0
vt0 TRIM_T0 0 0
vt1 TRIM_T1 0 0
vt2 TRIM_T2 0 0
rb1 IB1 0 100meg
rb2 IB2 0 100meg
rb3 IB3 0 100meg
* MP1 with its gate on VSS and 10 mV across it
vinp INP 0 {supply + 0.01}
vinn INN 0 0
xcore INP INN VSTORE VDDC 0 COMP_EN IB1 IB2 IB3 TRIM_T2 TRIM_T1 TRIM_T0 bound_core
.control
set num_threads=1
op
let pmos = -i(vinp)
echo "pmos_a = $&pmos"
* MN1 with its gate at VSS carrying 1 uA out of its drain, MP1 held off by INN at VSTORE
alter vinn dc = {supply}
alter vinp dc = -0.3
dc vinp -0.3 -0.7 -0.002
meas dc diode find v(inp) when i(vinp)=1e-6
echo "diode_v = $&diode"
.endc
.end
"""


def control_deck(header, netlist, supply):
    return f"""* Control current and reference start-up
.include {header}
.include {netlist}
{top_level()}
vharvest hsrc INN 0
rsource hsrc INP 2k
vstore VSTORE 0 pwl(0 0 100u {supply})
vddc VDDC 0 pwl(0 0 100u {supply})
ren VDDC EN 1k
rtrim1 0 TRIM1 1k
rtrim0 0 TRIM0 1k
xtop INP INN VSTORE VDDC 0 EN TRIM1 TRIM0 PGOOD bound_top
.control
set num_threads=1
save i(vddc) v(xtop.BIAS_EN) v(xtop.BIAS_OK)
tran 10u 6m 0 20u
meas tran iq avg i(vddc) from=5m to=6m
meas tran enabled when v(xtop.BIAS_EN)={supply / 2} rise=1
meas tran biased when v(xtop.BIAS_OK)={supply / 2} rise=1
let iq_a = -iq
let start_s = biased - enabled
echo "iq_a = $&iq_a"
echo "start_s = $&start_s"
.endc
.end
"""


def por_deck(header, netlist):
    return f"""* Power-on thresholds, 18 mV/ms up and 0.36 V/ms down
.include {header}
.include {netlist}
vramp RAMP 0 pwl(0 0 100m 1.8 101m 1.8 106m 0)
rramp RAMP VDDC 1k
xpor VDDC 0 POR_OK bound_por
cload POR_OK 0 5f
.control
set num_threads=1
save v(VDDC) v(POR_OK)
tran 5u 106m 0 5u
let half = v(VDDC) / 2
meas tran rise when v(POR_OK)=half rise=1 td=0.5m
meas tran fall when v(POR_OK)=half fall=1 td=100m
meas tran vrise find v(VDDC) at=rise
meas tran vfall find v(VDDC) at=fall
echo "vrise_v = $&vrise"
echo "vfall_v = $&vfall"
.endc
.end
"""


def efficiency_deck(header, netlist, supply):
    """The efficiency bench's own deck on the configured netlists, untrimmed and unshifted."""
    text = (ROOT / "benches" / "efficiency.sp").read_text()
    include = ".include ../spice/bound_top.spice"
    if include not in text:
        raise MeasureError("benches/efficiency.sp no longer includes bound_top as expected")
    lines = [f".include {header}", f".include {netlist}", top_level(), f".param vdd={supply}"]
    text = text.replace(include, "\n".join(lines))
    for name, value in (("vpk", VPK), ("trim", 0), ("early", 0)):
        text = re.sub(rf"^\.param {name}=\S+$", f".param {name}={value}", text, flags=re.MULTILINE)
    return text


def ngspice(folder, name, text):
    """Run one deck and return its output; a failed run raises."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                         env={**os.environ, "ROOT": str(ROOT)})
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MeasureError(f"ngspice exited with {run.returncode} on {name}.sp")
    print(f"model: {name}.sp done", flush=True)
    return run.stdout


def run_model(folder, parameters, plusargs=()):
    """Compile and run the model with the given parameters; return its output."""
    binary = folder / "bound_model.vvp"
    defines = [f"-Pbound_model.{name}={value!r}" if isinstance(value, float) else f"-Pbound_model.{name}={value}"
               for name, value in parameters.items()]
    compile_run = subprocess.run(["iverilog", "-g2012", "-s", "bound_model", "-o", str(binary), *defines,
                                  str(ROOT / "model" / "bound.sv"), str(ROOT / "rtl" / "bound_ctrl.sv")],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0 or compile_run.stderr.strip():
        raise MeasureError(f"iverilog failed: {compile_run.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(binary), *plusargs], cwd=folder, capture_output=True, text=True)
    (folder / "model.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MeasureError(f"vvp exited with {run.returncode}")
    return run.stdout


def parameters_from_blocks(results, supply, temperature):
    """Model parameters from the block runs."""
    parameters = {"DRIVE_N": supply, "DRIVE_P": supply, "TEMPERATURE": temperature}

    # Comparators on two ramp rates
    edges = {}
    for rate, (figures, (fall_start, rise_start)) in zip(RATES, results["comparators"]):
        for index in (1, 2):
            on_drain = ABOVE - rate * (figures[f"on{index}_s"] - fall_start)
            off_drain = BELOW + rate * (figures[f"off{index}_s"] - rise_start)
            edges.setdefault(index, []).append((rate, on_drain, off_drain))

        # Keep the highest switch resistance read on a held drain
        resistances = [channel_resistance(-BELOW, figures[f"held{index}_a"]) for index in (1, 2)]
        parameters["RON_N"] = max(parameters.get("RON_N", 0.0), *resistances)
    for index, points in edges.items():
        (slow_rate, slow_on, slow_off), (fast_rate, fast_on, fast_off) = points
        parameters[f"VON{index}"], parameters[f"TON{index}"] = threshold_and_delay(
            (slow_rate, slow_on), (fast_rate, fast_on), -1)
        parameters[f"VOFF{index}"], parameters[f"TOFF{index}"] = threshold_and_delay(
            (slow_rate, slow_off), (fast_rate, fast_off), 1)

    # Power stage
    switch = results["switch"]
    parameters["RON_P"] = channel_resistance(0.01, switch["pmos_a"])
    parameters["VTH_N"] = mos_diode_threshold(parameters["RON_N"], supply, -switch["diode_v"], 1e-6,
                                              SLOPE * thermal_voltage(temperature))

    # Control
    control = results["control"]
    if not 0 < control["iq_a"] < 10e-6:
        raise MeasureError(f"control current of {control['iq_a']:g} A")
    if not 0 < control["start_s"] < 5e-3:
        raise MeasureError(f"reference start-up of {control['start_s']:g} s")
    parameters["IQ_ON"] = control["iq_a"]
    parameters["TSTART"] = control["start_s"]
    por = results["por"]
    if not 0 < por["vfall_v"] < por["vrise_v"] < 1.8:
        raise MeasureError(f"power-on thresholds of {por['vrise_v']:g} V up and {por['vfall_v']:g} V down")
    parameters["VRISE"] = por["vrise_v"]
    parameters["VFALL"] = por["vfall_v"]
    return parameters


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"model: {missing} is not set; run this bench through signoff", file=sys.stderr)
        return 2
    supply = float(os.environ.get("SIGNOFF_VDD", "1.5"))
    temperature = float(os.environ.get("SIGNOFF_TEMP", "25"))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    print(f"model: block runs at {corner}, {supply} V, {temperature} C", flush=True)

    # Simulate the blocks and the transistor efficiency, two at a time
    decks = {f"comparators_{int(rate)}": comparator_deck(header, netlist, supply, rate) for rate in RATES}
    jobs = {
        "efficiency": efficiency_deck(header, netlist, VSTORE),
        **{name: text for name, (text, _) in decks.items()},
        "switch": switch_deck(header, netlist, supply),
        "control": control_deck(header, netlist, supply),
        "por": por_deck(header, netlist),
    }
    names = {
        "switch": ["pmos_a", "diode_v"],
        "control": ["iq_a", "start_s"],
        "por": ["vrise_v", "vfall_v"],
        "efficiency": ["eta_pct", "pout_uw"],
    }
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            outputs = dict(zip(jobs, pool.map(lambda item: ngspice(folder, *item), jobs.items())))
        results = {name: parse_spice(outputs[name], fields) for name, fields in names.items()}
        results["comparators"] = [
            (parse_spice(outputs[name], ["on1_s", "on2_s", "off1_s", "off2_s", "held1_a", "held2_a"]), timing)
            for name, (_, timing) in decks.items()]
        parameters = parameters_from_blocks(results, supply, temperature)
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in parameters.items():
        print(f"model: {name} = {value:.4g}")
    (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")

    # Run the model at the efficiency bench's point
    parameters.update({"VPK": VPK, "VHELD": VSTORE, "STOP": 7.5e-3})
    try:
        model = parse_model(run_model(folder, parameters), ["eta_pct", "pout_uw", "ons1", "ons2"])
        transistors = results["efficiency"]
        error = eta_error(model["eta_pct"], transistors["eta_pct"])
    except MeasureError as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1

    # Report
    print(f"model: efficiency {model['eta_pct']:.3f} % in the model, {transistors['eta_pct']:.3f} % in the transistors")
    print(f"model: delivered {model['pout_uw']:.3f} uW in the model, {transistors['pout_uw']:.3f} uW in the transistors")
    print(f"model_eta_pct = {model['eta_pct']:.4g}")
    print(f"transistor_eta_pct = {transistors['eta_pct']:.4g}")
    print(f"model_pout_uw = {model['pout_uw']:.4g}")
    print(f"transistor_pout_uw = {transistors['pout_uw']:.4g}")
    print(f"ron_n_ohm = {parameters['RON_N']:.4g}")
    print(f"ron_p_ohm = {parameters['RON_P']:.4g}")
    print(f"eta_error_pts = {error:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
