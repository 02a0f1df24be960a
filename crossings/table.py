#!/usr/bin/env python3
"""Writes the crossings table of doc/crossings.rst from the logs of `make crossings` (build/crossings)."""

import re
import sys
import tomllib
from pathlib import Path

LOGS = Path("build/crossings")
CONFIGS = [Path("signoff/ventrack.limits.toml"), Path("crossings/ventrack.toml")]

# figure, bench, how to take the worst of the mismatch samples
COLUMNS = [
    ("pm_min_deg", "loop", "least"),
    ("ugf_min_khz", "loop", "least"),
    ("ugf_ratio", "loop", "largest"),
    ("vout_peak_v", "startup", "largest"),
    ("ibias_ua", "bias", None),
    ("psrr_1k_db", "psrr", None),
]
HEADINGS = ["Corner", "Process, VIN, temperature, res and cap", "PM (deg)", "fu least (kHz)",
            "fu ratio", "Start-up peak (V)", "Bias (uA)", "PSRR at 1 kHz (dB)", "Rows missed"]


def corners():
    found = {}
    for path in CONFIGS:
        for corner in tomllib.loads(path.read_text()).get("corner", []):
            found[corner["name"]] = corner
    return found


def figures(line):
    return dict(item.split("=", 1) for item in line.split(": ", 1)[1].split(", "))


def read_corner(name):
    nominal, spread, missed = {}, {}, []
    for bench in sorted({bench for _, bench, _ in COLUMNS}):
        path = LOGS / f"{name}.{bench}.log"
        lines = path.read_text().splitlines()
        runs = [line for line in lines if line.startswith(f"{bench} {name}: ")]
        if not runs:
            sys.exit(f"table: {path} has no figures")
        nominal.update(figures(runs[0]))
        for line in lines:
            if line.startswith(f"{bench} {name} mismatch: "):
                spread.update(figures(line))
            match = re.match(r"row (\S+), missed", line)
            if match and match.group(1) != "pm_stretch":
                missed.append(match.group(1))
    return nominal, spread, missed


def cell(figure, worst, nominal, spread):
    value = f"{float(nominal[figure]):.4g}"
    if worst and figure in spread:
        low, high = re.match(r"([-\d.e+]+)\.\.([-\d.e+]+)", spread[figure]).groups()
        value += f" ({float(low if worst == 'least' else high):.4g})"
    return value


def main():
    known = corners()
    names = sorted({path.name.split(".")[0] for path in LOGS.glob("*.log")}, key=list(known).index)
    rows = []
    for name in names:
        corner = known[name]
        nominal, spread, missed = read_corner(name)
        conditions = f"{corner['process']}, {corner['vdd']} V, {corner['temp']} C, {corner.get('res', 'typ')}"
        rows.append([name, conditions] + [cell(figure, worst, nominal, spread) for figure, _, worst in COLUMNS]
                    + [", ".join(missed) or "none"])

    print(".. list-table::\n   :header-rows: 1\n")
    for row in [HEADINGS] + rows:
        print("   * - " + "\n     - ".join(row))


if __name__ == "__main__":
    main()
