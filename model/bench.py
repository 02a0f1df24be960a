#!/usr/bin/env python3
"""The model bench: block runs at this corner, the loop model, and the transistor loop beside it."""

import argparse
import csv
import os
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np

from blocks import CAP_FREQUENCY, characterise, sample_vout, tag, trim_point_vout
import loop
from measure import (ModelError, block_parameters, conductance, largest_error_pct, ratio, sigma_interval,
                     transistor_loop, unity_gain, vout_sigma)

LOADS_MA = (0, 0.1, 2, 20)
COMPARED_MA = (0.1, 2, 20)
UGF_RANGE_MA = (0.1, 20)
VOUT = 1.8
SAMPLES = 20


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set; run this bench through signoff")
    return value


def dc_output(blocks, vout_zero):
    """VOUT against load from the no-load point and the DC gain of the core.

    Between two loads the gate moves by the pass device's change of VSG, and the loop
    moves FB by that over the core's gain, so VOUT drops by sum(dVSG / (beta * A)),
    which is the integral of Ro / (1 + T0) over the load current.
    """
    vout = [vout_zero]
    for previous, present in zip(blocks, blocks[1:]):
        gain = [b.a1 * b.gm2 * b.r2 for b in (previous, present)]
        step = (present.vgate - previous.vgate) * 0.5 * (1 / gain[0] + 1 / gain[1]) / present.beta
        vout.append(vout[-1] + step)
    return vout


def summary(rows):
    """Worst loop figures over the loads: the model's against the transistors' fu at the compared
    loads, the model's fu ratio and least fu over 0.1 to 20 mA, its least phase margin over all."""
    figures = {}
    compared = [row for row in rows if row["load_ma"] in COMPARED_MA]
    if len(compared) == len(COMPARED_MA):
        figures["ugf_error_pct"] = largest_error_pct(
            {row["load_ma"]: row["ugf_khz"] for row in compared},
            {row["load_ma"]: row["transistor_ugf_khz"] for row in compared})

    low, high = UGF_RANGE_MA
    in_range = [row["ugf_khz"] for row in rows if low <= row["load_ma"] <= high]
    if not in_range:
        raise ModelError(f"no load from {low:g} to {high:g} mA")
    figures["ugf_ratio"] = ratio(in_range)
    figures["ugf_min_khz"] = min(in_range)
    figures["pm_min_deg"] = min(row["pm_deg"] for row in rows)
    return figures


def run(loads_ma, folder, corner, offset, samples):
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    runs, shifts = characterise(header, netlist, loads_ma, folder, offset=offset)

    rows = []
    for load, result in zip(loads_ma, runs):
        blocks = block_parameters(result["op"], result["blocks"], CAP_FREQUENCY)
        try:
            fu, pm = loop.unity_gain(blocks)
        except ValueError as error:
            raise ModelError(f"model at {load:g} mA: {error}") from None

        probe = {"fb_probe": result["blocks"]["fb_probe"], "i_probe": result["blocks"]["i_probe"],
                 "fb_probe2": result["probe"]["fb_probe"], "i_probe2": result["probe"]["i_probe"]}
        try:
            fu_transistors, pm_transistors = unity_gain(result["blocks"]["frequency"], transistor_loop(probe))
        except ModelError as error:
            raise ModelError(f"transistor loop at {load:g} mA: {error}") from None

        # Rp alone, for the split of Rc between Mc and Rp; the loop model takes Rc whole
        try:
            rp = 1 / conductance(-result["blocks"]["i_rp"])
        except ModelError as error:
            raise ModelError(f"Rp at {load:g} mA: {error}") from None

        rows.append({"load_ma": load, "blocks": blocks, "rp": rp, "t0_db": 20 * np.log10(loop.dc_loop_gain(blocks)),
                     "ugf_khz": fu / 1e3, "pm_deg": pm,
                     "transistor_ugf_khz": fu_transistors / 1e3, "transistor_pm_deg": pm_transistors,
                     "transistor_vout_v": result["op"]["vout"]})

    figures = summary(rows)
    for row in rows:
        name = tag(row["load_ma"])
        figures[f"ugf_{name}_khz"] = row["ugf_khz"]
        figures[f"pm_{name}_deg"] = row["pm_deg"]
        figures[f"transistor_ugf_{name}_khz"] = row["transistor_ugf_khz"]
        figures[f"transistor_pm_{name}_deg"] = row["transistor_pm_deg"]
        figures[f"t0_{name}_db"] = row["t0_db"]

    # untrimmed DC output, as its error from 1.8 V
    if rows[0]["load_ma"] == 0:
        vout = dc_output([row["blocks"] for row in rows], rows[0]["transistor_vout_v"])
        for row, value in zip(rows, vout):
            figures[f"vout_error_{tag(row['load_ma'])}_mv"] = (value - VOUT) * 1e3
            figures[f"transistor_vout_error_{tag(row['load_ma'])}_mv"] = (row["transistor_vout_v"] - VOUT) * 1e3

        # after trim: the error at the trim point is taken out, to within half a step
        trim_point = trim_point_vout(header, netlist, folder)
        drift = [(value - trim_point) * 1e3 for value in vout]
        for row, value in zip(rows, drift):
            figures[f"trimmed_drift_{tag(row['load_ma'])}_mv"] = value
        figures["trimmed_drift_max_mv"] = max(abs(value) for value in drift)

    # offset before trim: thresholds of the core, then the divider's resistors
    if shifts is not None:
        core = vout_sigma(shifts, lambda shift: shift["parameter"] == "delvto")
        divider = vout_sigma(shifts, lambda shift: shift["name"].startswith("xdiv."))
        figures["vout_sigma_mv"] = core * 1e3
        figures["vout_3sigma_mv"] = 3 * core * 1e3
        figures["vout_sigma_divider_mv"] = divider * 1e3
        figures["vout_sigma_total_mv"] = np.hypot(core, divider) * 1e3

    if samples:
        values = sample_vout(header, netlist, range(1, samples + 1), folder)
        low, high = sigma_interval(values)
        figures["samples"] = len(values)
        figures["samples_vout_mean_v"] = float(np.mean(values))
        figures["samples_vout_sigma_mv"] = float(np.std(values, ddof=1)) * 1e3
        figures["samples_vout_sigma_low_mv"] = low * 1e3
        figures["samples_vout_sigma_high_mv"] = high * 1e3

    write_parameters(rows, Path(folder) / "model_parameters.csv", corner)
    return figures


def write_parameters(rows, path, corner):
    with open(path, "w", newline="") as output:
        names = list(asdict(rows[0]["blocks"])) + [k for k in rows[0] if k not in ("blocks", "load_ma")]
        writer = csv.writer(output)
        writer.writerow(["corner"] + names)
        for row in rows:
            values = asdict(row["blocks"])
            values.update({k: v for k, v in row.items() if k not in ("blocks", "load_ma")})
            writer.writerow([corner] + [f"{values[name]:.6g}" for name in names])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--loads", help="loads in mA, space separated (default: 0 0.1 2 20)")
    parser.add_argument("--no-offset", action="store_true", help="leave out the offset steps")
    parser.add_argument("--samples", type=int, default=SAMPLES,
                        help=f"mismatch samples of VOUT at tt (default {SAMPLES})")
    args = parser.parse_args()

    try:
        loads = LOADS_MA
        if args.loads:
            try:
                loads = tuple(float(value) for value in args.loads.split())
            except ValueError:
                raise ModelError(f"cannot read loads '{args.loads}'") from None
        folder = environment("SIGNOFF_DIR")
        corner = environment("SIGNOFF_CORNER")
        if args.samples < 2:
            raise ModelError(f"{args.samples} samples give no spread")
        at_tt = corner == "tt" and not os.environ.get("SIGNOFF_SEED") and not args.no_offset
        samples = args.samples if at_tt else 0
        figures = run(loads, folder, corner, offset=not args.no_offset, samples=samples)
    except ModelError as error:
        sys.exit(f"model: {error}")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
