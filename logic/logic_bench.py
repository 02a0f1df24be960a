#!/usr/bin/env python3
"""Bench logic: the trim_ctrl testbench on the RTL and on the flow's gate-level netlist."""

import os
import subprocess
import sys
from pathlib import Path

from figures import FigureError, testbench_figures

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "logic" / "trim_ctrl.sv"
TB = ROOT / "logic" / "trim_ctrl_tb.sv"
NETLIST = ROOT / "build" / "logic" / "results" / "sky130hd" / "trim_ctrl" / "base" / "6_final.v"
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"


def run(name, sources, defines, work):
    vvp = work / f"{name}_tb.vvp"
    for source in sources:
        if not source.is_file():
            raise FigureError(f"{name}: {source} is missing (make builds it)")
    compiled = subprocess.run(["iverilog", "-g2012", *defines, "-o", str(vvp), str(TB), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise FigureError(f"{name}: iverilog failed:\n{compiled.stdout}{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=600)
    (work / f"{name}_tb.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise FigureError(f"{name}: vvp exited with {ran.returncode}:\n{ran.stdout}{ran.stderr}")
    figures = testbench_figures(ran.stdout)
    for line in ran.stdout.splitlines():
        if line.startswith(("mismatch", "unknown output")):
            print(f"{name}: {line}")
    print(f"{name}: failures {figures['failures']}, unknown outputs {figures['unknown_outputs']}")
    return figures


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench"))
    work.mkdir(parents=True, exist_ok=True)
    try:
        if NETLIST.is_file() and NETLIST.stat().st_mtime < RTL.stat().st_mtime:
            raise FigureError(f"{NETLIST} is older than {RTL}: run make")
        rtl = run("rtl", [RTL], [], work)
        gates = run("gates", [NETLIST, CELLS / "primitives.v", CELLS / "sky130_fd_sc_hd.v"],
                    ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"], work)
    except (FigureError, OSError, subprocess.SubprocessError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    for name in ("failures", "unknown_outputs"):
        print(f"{name} = {rtl[name] + gates[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
