#!/usr/bin/env python3
"""Writes the split of fu into its factors and of the phase margin into its lags, from make model-sweep."""

import argparse
import dataclasses
import sys
import time

import numpy as np

import loop
from sweep import CORNERS, read_corner

FACTOR_LOADS_MA = (0.1, 0.2, 2, 20)
LIGHT_LOAD_MA = 1.0
FULL_LOAD_MA = 20


def blocks(row):
    return loop.Blocks(**{field.name: row[field.name] for field in dataclasses.fields(loop.Blocks)})


def at_load(rows, load_ma):
    for row in rows:
        if abs(row["load"] * 1e3 - load_ma) <= 1e-9 + 1e-6 * load_ma:
            return row
    sys.exit(f"split: the sweep has no load of {load_ma:g} mA")


def factors(row):
    """G, N_eff and the asymptote G N_eff / (2 pi Co) of fu, with Mc apart from Rp."""
    if not row["rp"] > row["rc"]:
        sys.exit(f"split: Rp of {row['rp']:g} Ohm is not above Rc of {row['rc']:g} Ohm at {row['load'] * 1e3:g} mA")
    g = row["beta"] * row["a1"] * row["gm2"]
    n_eff = row["gmp"] * row["rc"]
    return {"g": g, "mc": 1 / (1 / row["rc"] - 1 / row["rp"]), "n_eff": n_eff,
            "asymptote": g * n_eff / (2 * np.pi * loop.CO)}


def gate_node(p, fu):
    """GATE's capacitances at fu, the pass device's Cgd with its Miller gain, and the gate pole."""
    s = 2j * np.pi * fu
    y_out = 1 / p.ro + 1 / p.rdiv + s * (p.cdb + p.cdiv) + 1 / (loop.ESR + 1 / (s * loop.CO))
    miller = p.cgd * abs(1 + (p.gmp - s * p.cgd) / (y_out + s * p.cgd))
    total = p.c2 + p.cgs + p.cbp + miller
    resistance = 1 / (1 / p.rc + 1 / p.r2)
    return {"miller": miller, "total": total, "pole": 1 / (2 * np.pi * resistance * total)}


def print_factors(corners):
    print("| Corner | Load (mA) | β | A1 | gm2 (uS) | G (mS) | gmp (mS) | Mc alone (kOhm) | Rp (kOhm) "
          "| Rc (kOhm) | N_eff | G·N_eff/(2π·Co) (kHz) | fu model (kHz) | fu transistors (kHz) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    for corner, rows in corners.items():
        for load in FACTOR_LOADS_MA:
            row = at_load(rows, load)
            f = factors(row)
            print(f"| {corner} | {load:g} | {row['beta']:.4f} | {row['a1']:.1f} | {row['gm2'] * 1e6:.1f} "
                  f"| {f['g'] * 1e3:.2f} | {row['gmp'] * 1e3:.3g} | {f['mc'] / 1e3:.3g} | {row['rp'] / 1e3:.3g} "
                  f"| {row['rc'] / 1e3:.3g} | {f['n_eff']:.0f} | {f['asymptote'] / 1e3:.1f} "
                  f"| {row['ugf_khz']:.1f} | {row['transistor_ugf_khz']:.1f} |")


def print_spread(corners, fast, slow):
    print("| Load (mA) | fu | G | β·A1 | gm2 | N_eff | gmp | Rc |")
    print("|---|---|---|---|---|---|---|---|")
    for load in FACTOR_LOADS_MA:
        a, b = at_load(corners[fast], load), at_load(corners[slow], load)
        fa, fb = factors(a), factors(b)
        print(f"| {load:g} | {a['ugf_khz'] / b['ugf_khz']:.2f} | {fa['g'] / fb['g']:.2f} "
              f"| {a['beta'] * a['a1'] / (b['beta'] * b['a1']):.2f} | {a['gm2'] / b['gm2']:.2f} "
              f"| {fa['n_eff'] / fb['n_eff']:.2f} | {a['gmp'] / b['gmp']:.2f} | {a['rc'] / b['rc']:.2f} |")


def print_lags(corners):
    print("| Corner | Load (mA) | fu (kHz) | Margin | Tracking | GATE | OUT1 pole | FB node | Cgd zero | VOUT "
          "| fu/zc | Gate pole/fu | c2, Cgs, bottom plate, Cgd·(1+A) (pF) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    for corner, rows in corners.items():
        light = min((row for row in rows if row["load"] * 1e3 <= LIGHT_LOAD_MA), key=lambda row: row["pm_deg"])
        for row in (light, at_load(rows, FULL_LOAD_MA)):
            p = blocks(row)
            fu, margin = loop.unity_gain(p)
            parts = loop.phase_split(p, fu)
            gate = gate_node(p, fu)
            zero = 1 / (2 * np.pi * p.rc * p.cc)
            print(f"| {corner} | {row['load'] * 1e3:g} | {fu / 1e3:.1f} | {margin:.1f} | {parts['tracking']:.1f} "
                  f"| {parts['gate']:.1f} | {parts['out1']:.1f} | {parts['fb']:.1f} | {parts['cgd_zero']:.2f} "
                  f"| {parts['vout']:.2f} | {fu / zero:.2f} | {gate['pole'] / fu:.2f} "
                  f"| {p.c2 * 1e12:.2f}, {p.cgs * 1e12:.2f}, {p.cbp * 1e12:.2f}, {gate['miller'] * 1e12:.2f} |")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default="build/datasheet", help="the folder of make model-sweep")
    parser.add_argument("--title", default="Loop split into its factors", help="heading of the page")
    args = parser.parse_args()

    read = {corner: read_corner(args.folder, corner) for corner in CORNERS}
    corners = {corner: rows for corner, (rows, _) in read.items()}
    for corner, rows in corners.items():
        if "rp" not in rows[0]:
            sys.exit(f"split: the sweep at {corner} has no Rp column; run make model-sweep again")
    run_date = time.strftime("%Y-%m-%d", time.gmtime(max(path.stat().st_mtime for _, path in read.values())))

    print(f"# {args.title}")
    print()
    print("Generated by `model/split.py` from the run of `make model-sweep` of " + run_date + ", on the block")
    print("parameters that the model bench measured at each load and corner, with the core extracted.")
    print()
    print("## Unity-gain frequency")
    print()
    print("Above the output pole and the tracking zero, fu ≈ G·N_eff/(2π·Co), with G = β·A1·gm2 and")
    print("N_eff = gmp·Rc. Rc is Mc with Rp across it, and Mc alone is Rc with Rp taken out.")
    print()
    print_factors(corners)
    print()
    print("## Spread between the cold corners")
    print()
    print("Each figure at ff_cold over the same figure at ss_cold.")
    print()
    print_spread(corners, "ff_cold", "ss_cold")
    print()
    print("## Phase margin")
    print()
    print("The margin of the loop model at the least-margin load up to 1 mA and at 20 mA, split into")
    print("degrees. Tracking is the loop with GATE reduced to r2 and the Mc-Cc branch and VOUT to ro, the")
    print("divider and Co. Each other column is what the full loop loses against it, and the columns add up to the")
    print("margin. The FB node column is Cff's lead with FB's own capacitance, a gain where it is positive.")
    print("The GATE column is the lag of GATE's capacitance, listed at the right. The pass device's")
    print("Cgd is taken with its gain to VOUT at fu, which is small because Co holds VOUT there. zc is")
    print("1/(2π·Rc·Cc) and the gate pole is 1/(2π·(Rc ‖ r2)·C), with C the sum of those capacitances.")
    print()
    print_lags(corners)


if __name__ == "__main__":
    main()
