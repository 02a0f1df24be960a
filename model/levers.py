#!/usr/bin/env python3
"""Predicts each loop lever with the loop model, on the block parameters of a make model-sweep run."""

import argparse
import dataclasses
import sys

import loop
from split import blocks
from sweep import CORNERS, UGF_RANGE_MA, read_corner

# res_high_po sheet resistance at the res corners of the kit, over its typical value
RES_CORNER = {"tt": 1.0, "ss_hot": 373 / 325, "ss_cold": 373 / 325, "ff_cold": 277 / 325, "ff_hot": 277 / 325}

# the stacked MIM's substrate plate per farad of Cc, from 150 stacked units of 2.05 pF
# against 560 pF in the extracted-netlist experiment of the bottom-plate note
STACKED_PLATE = 3.66e-3

# Cff as 26 units of the Cc array's unit, 300 of which make Cc
LEAD_UNITS = 26 / 300


def scaled(**factors):
    def change(p, corner):
        return dataclasses.replace(p, **{name: getattr(p, name) * factor for name, factor in factors.items()})
    return change


def stacked(cc):
    def change(p, corner):
        return dataclasses.replace(p, cc=p.cc * cc, cbp=p.cc * cc * STACKED_PLATE)
    return change


def lead(p, corner):
    return dataclasses.replace(p, cff=p.cc * LEAD_UNITS)


def res_free_gm2(p, corner):
    return dataclasses.replace(p, gm2=p.gm2 * RES_CORNER[corner])


def together(*changes):
    def change(p, corner):
        for one in changes:
            p = one(p, corner)
        return p
    return change


# Each lever changes the block parameters of the sweep. Cc is scaled before the Cff lever
# reads it, so Cff takes the unit of the sweep's own array.
LEVERS = {
    "none": together(),
    "cff": lead,
    "stacked_cc": stacked(1.6),
    "out1_pole": scaled(p1=2.5),
    "mc_n300_g135": scaled(rc=0.75, gm2=1.35),
    "res_free_gm2": res_free_gm2,
    "all_cc_1p6": together(lead, stacked(1.6), scaled(p1=2.5, rc=0.75, gm2=1.35)),
    "all_cc_1p4": together(lead, stacked(1.4), scaled(p1=2.5, rc=0.75, gm2=1.35)),
    "all_but_cff": together(stacked(1.6), scaled(p1=2.5, rc=0.75, gm2=1.35)),
    "all_res_free_gm2": together(lead, stacked(1.4), scaled(p1=2.5, rc=0.75, gm2=1.35), res_free_gm2),
}


def predict(rows, corner, change):
    """Least phase margin over every load, its load, and least fu over 0.1 to 20 mA."""
    low, high = UGF_RANGE_MA
    least, fus = None, []
    for row in rows:
        p = change(blocks(row), corner)
        fu, pm = loop.unity_gain(p)
        if least is None or pm < least[0]:
            least = (pm, row["load"] * 1e3)
        if low <= row["load"] * 1e3 <= high * (1 + 1e-9):
            fus.append(fu)
    return least, min(fus)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default="build/datasheet", help="the folder of make model-sweep")
    parser.add_argument("levers", nargs="*", default=list(LEVERS), help=f"levers to predict, of {', '.join(LEVERS)}")
    parser.add_argument("--before-cff", action="store_true",
                        help="the sweep is of the divider before Cff, which has no Cff column")
    args = parser.parse_intermixed_args()

    unknown = [name for name in args.levers if name not in LEVERS]
    if unknown:
        sys.exit(f"levers: no lever {', '.join(unknown)}")
    corners = {corner: read_corner(args.folder, corner)[0] for corner in CORNERS}
    for corner, rows in corners.items():
        if ("cff" in rows[0]) == args.before_cff:
            sys.exit(f"levers: the sweep at {corner} {'has' if args.before_cff else 'has no'} a Cff column")
        if args.before_cff:
            for row in rows:
                row["cff"] = 0.0

    print("| Lever | " + " | ".join(CORNERS) + " | Least fu, 0.1 to 20 mA |")
    print("|---|" + "---|" * (len(CORNERS) + 1))
    for name in args.levers:
        cells, floor = [], None
        for corner, rows in corners.items():
            (pm, load), fu = predict(rows, corner, LEVERS[name])
            cells.append(f"{pm:.1f} at {load:g} mA")
            if floor is None or fu < floor[0]:
                floor = (fu, corner)
        print(f"| {name} | " + " | ".join(cells) + f" | {floor[0] / 1e3:.1f} kHz at {floor[1]} |")


if __name__ == "__main__":
    main()
