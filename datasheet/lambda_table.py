#!/usr/bin/env python3
"""Prints the tables of doc/port_note.md from the logs of `make lambda` (build/lambda)."""

import re
import sys
from pathlib import Path

LOGS = Path("build/lambda")
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
TAGS = ["floor", "50ua", "100ua", "200ua", "500ua", "1ma", "2ma", "5ma", "10ma", "20ma"]

# heading, the values from one load's figures, format; a pair is printed as "Mc alone / with Rp"
TABLES = [
    ("VSG (V)", lambda f: f["vsg_v"], "{:.3f}"),
    ("r_o (kOhm)", lambda f: f["ro_kohm"], "{:.4g}"),
    ("gmp (mS)", lambda f: f["gmp_ms"], "{:.4g}"),
    ("λ = 1/(r_o·I_D) (1/V)", lambda f: f["lambda"], "{:.3f}"),
    ("gmp·r_o", lambda f: f["gmro"], "{:.1f}"),
    ("Rc (kOhm), Mc alone / with Rp", lambda f: (f["rc_kohm"], f["rcp_kohm"]), "{:.4g}"),
    ("K = Rc/r_o, Mc alone / with Rp", lambda f: (f["k"], f["kp"]), "{:.1f}"),
    ("Rc·gmp, Mc alone / with Rp", lambda f: (f["rc_kohm"] * f["gmp_ms"], f["rcp_kohm"] * f["gmp_ms"]), "{:.0f}"),
]


def cell(values, form):
    if isinstance(values, tuple):
        return " / ".join(form.format(value) for value in values)
    return form.format(values)


def read(corner):
    path = LOGS / f"{corner}.log"
    if not path.exists():
        sys.exit(f"lambda_table: {path} is missing; run make lambda")
    figures = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    loads = {}
    for tag in TAGS:
        loads[tag] = {}
        for name, value in figures.items():
            match = re.fullmatch(rf"(\w+?)_{tag}(?:_(\w+))?", name)
            if match:
                key = match.group(1) + (f"_{match.group(2)}" if match.group(2) else "")
                loads[tag][key] = value
        if "k" not in loads[tag]:
            sys.exit(f"lambda_table: {path} has no figures at {tag}")
    return figures, loads


def main():
    runs = {corner: read(corner) for corner in CORNERS}

    print("| Corner | Divider floor (uA) | gmp, 20 mA over floor |")
    print("|---|---|---|")
    for corner, (figures, _) in runs.items():
        print(f"| {corner} | {figures['idiv_ua']:.1f} | {figures['gmp_range']:.0f} |")

    for heading, value, form in TABLES:
        print(f"\n{heading}\n")
        print("| Pass current | " + " | ".join(CORNERS) + " |")
        print("|---|" + "---|" * len(CORNERS))
        for tag in TAGS:
            label = "floor" if tag == "floor" else re.sub(r"(\d)(ua|ma)", r"\1 \2", tag).replace("ua", "uA").replace("ma", "mA")
            cells = [cell(value(runs[corner][1][tag]), form) for corner in CORNERS]
            print(f"| {label} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
