#!/usr/bin/env python3
"""Self-checking Icarus bench of bound_ctrl around the model's power-on detector and reference"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FAILURES = re.compile(r"^failures = (\d+)$", re.M)


def failure_count(output):
    """Return the bench's one failure count, or None where it printed none or several"""
    found = FAILURES.findall(output)
    return int(found[0]) if len(found) == 1 else None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", type=Path, default=ROOT / "model/bound.sv")
    parser.add_argument("--logic", type=Path, default=ROOT / "rtl/bound_ctrl.sv",
                        help="the logic, or the flow's synthesised netlist")
    parser.add_argument("--cells", action="store_true",
                        help="compile the kit's functional cell models, for a netlist")
    arguments = parser.parse_args()

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic")
    work.mkdir(parents=True, exist_ok=True)
    image = work / "bound_ctrl_tb.vvp"
    image.unlink(missing_ok=True)

    sources = [path.resolve() for path in (arguments.model, arguments.logic, ROOT / "tb/bound_ctrl_tb.sv")]
    for source in sources:
        if not source.is_file():
            sys.exit(f"logic: missing {source}")
    command = ["iverilog", "-g2012", "-s", "bound_ctrl_tb", "-o", str(image)]
    if arguments.cells:
        cells = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
        command += ["-DFUNCTIONAL", "-DUNIT_DELAY=#1", str(cells / "primitives.v"), str(cells / "sky130_fd_sc_hd.v")]
    command += [str(source) for source in sources]

    # Compile
    print("logic: compiling", " ".join(str(source.relative_to(ROOT)) if source.is_relative_to(ROOT) else str(source)
                                        for source in sources), flush=True)
    if subprocess.run(command, cwd=work).returncode:
        sys.exit("logic: Icarus failed to compile the bench")

    # Simulate
    run = subprocess.run(["vvp", "-n", str(image)], cwd=work, capture_output=True, text=True)
    sys.stdout.write(run.stdout)
    sys.stderr.write(run.stderr)
    if run.returncode:
        sys.exit(f"logic: vvp stopped with status {run.returncode}")
    if failure_count(run.stdout) is None:
        sys.exit("logic: the bench did not print exactly one failure count")


if __name__ == "__main__":
    main()
