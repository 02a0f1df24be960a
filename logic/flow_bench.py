#!/usr/bin/env python3
"""Bench flow: slack at the slow and fast corners, routing violations and die area of trim_ctrl."""

import os
import subprocess
import sys
from pathlib import Path

from figures import FigureError, die_area_um2, route_violations, worst_slacks

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "logic"
RESULTS = WORK / "results" / "sky130hd" / "trim_ctrl" / "base"
ROUTE_LOG = WORK / "logs" / "sky130hd" / "trim_ctrl" / "base" / "5_2_route.log"
LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
# the same views as SLOW_LIB_FILES and FAST_LIB_FILES of logic/config.mk
CORNERS = {"slow": LIB / "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": LIB / "sky130_fd_sc_hd__ff_n40C_1v95.lib"}


def read(path):
    if not path.is_file():
        raise FigureError(f"{path} is missing (make runs logic/flow.sh)")
    return path.read_text()


def corner_slacks(corner, lib):
    for name in ("6_final.v", "6_final.sdc", "6_final.spef"):
        read(RESULTS / name)
    if not lib.is_file():
        raise FigureError(f"{lib} is missing")
    env = dict(os.environ, LIB=str(lib), RESULTS=str(RESULTS))
    ran = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "logic" / "slack.tcl")],
                         capture_output=True, text=True, env=env, timeout=600)
    output = ran.stdout + ran.stderr
    if ran.returncode != 0 or "Error" in output:
        raise FigureError(f"sta at {corner} failed:\n{output}")
    return worst_slacks(output)


def main():
    try:
        figures = {}
        for corner, lib in CORNERS.items():
            slacks = corner_slacks(corner, lib)
            figures[f"setup_slack_{corner}_ns"] = slacks["setup"]
            figures[f"hold_slack_{corner}_ns"] = slacks["hold"]
        figures["route_violations"] = route_violations(read(ROUTE_LOG))
        figures["die_area_um2"] = die_area_um2(read(RESULTS / "6_final.def"))
    except (FigureError, OSError, subprocess.SubprocessError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
