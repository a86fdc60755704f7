#!/usr/bin/env python3
"""Trip points of the comparator's set and keep stacks"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "spice" / "bound_comparator.spice"
WORK = ROOT / "build" / "sizing"
SUPPLY = 1.5

# Devices on QB and Q, and the logic levels that hold while each edge is decided
DEVICES = ["XMNSETFREE", "XMNSET", "XMNSETHOLD", "XMNSETREADY", "XMNKEEP", "XMNKEEPARM", "XMNKEEPE", "XMNKEEPT",
           "XMNENABLE", "XMPSET", "XMPSETHOLD", "XMPSETREADY", "XMPSETFREE", "XMPKEEP", "XMPKEEPARM", "XMPKEEPE",
           "XMPKEEPT", "XMPENABLE", "XMPQ", "XMNQ", "XMPSHBREAK"]
EDGES = {
    "set": ({"FREEOK": SUPPLY, "HB": SUPPLY, "READY": SUPPLY, "EN": SUPPLY, "ARM": 0, "TB": SUPPLY, "SHB": SUPPLY},
            f"0 {SUPPLY} 0.002", SUPPLY),
    "keep": ({"FREEOK": 0, "HB": SUPPLY, "READY": 0, "EN": SUPPLY, "ARM": SUPPLY, "TB": 0, "SHB": SUPPLY},
             f"{SUPPLY} 0 -0.002", 0),
}


def deck(devices, levels, sweep, start):
    sources = [f"v{net.lower()} {net} 0 {value}" for net, value in levels.items()]
    return "\n".join(["* Comparator stack trip point",
                      f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt",
                      ".temp 25",
                      f"vdd VDDC 0 {SUPPLY}",
                      "vss VSS 0 0",
                      "ve E 0 0",
                      *sources, *devices,
                      # Start each sweep in the state that the edge leaves, since Q makes the keep stack a latch
                      f".nodeset v(QB)={start} v(Q)={SUPPLY - start}",
                      ".control", "set num_threads=1", f"dc ve {sweep}",
                      f"meas dc trip find v(E) when v(QB)={SUPPLY / 2} cross=1",
                      'echo "trip_v = $&trip"', ".endc", ".end"]) + "\n"


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    lines = NETLIST.read_text().splitlines()
    devices = [line for line in lines if line.split() and line.split()[0] in DEVICES]
    if len(devices) != len(DEVICES):
        raise SystemExit(f"stacks: found {len(devices)} of the {len(DEVICES)} devices in {NETLIST.name}")

    # Sweep E across each edge
    for edge, (levels, sweep, start) in EDGES.items():
        path = WORK / f"stack_{edge}.sp"
        path.write_text(deck(devices, levels, sweep, start))
        print(f"stacks: running {path.name}")
        run = subprocess.run(["ngspice", "-b", str(path)], cwd=WORK, capture_output=True, text=True)
        found = re.search(r"^trip_v = (\S+)", run.stdout, re.M)
        if run.returncode != 0 or not found or "failed" in run.stdout:
            sys.stderr.write(run.stdout[-2000:] + run.stderr[-2000:])
            raise SystemExit(f"stacks: the {edge} sweep found no trip point")
        print(f"stacks: {edge} stack trips with E at {float(found.group(1)):.3f} V")


if __name__ == "__main__":
    main()
