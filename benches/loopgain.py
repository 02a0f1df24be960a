#!/usr/bin/env python3
"""Loop gain figures of ventrack from the probe runs that benches/loop.spice writes."""

import math
import os
import sys
from pathlib import Path

import numpy as np

LOADS_MA = (0, 0.01, 0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.5, 1, 2, 5, 10, 20)
UGF_LOADS_MA = (0.1, 20)
GAIN_LOAD_MA = 20
GAIN_FREQUENCY_HZ = 1.0

LOADS_FILE = "loop_loads.txt"
LOADS_HEADER = ["index", "load_ma"]
RUN_HEADER = ["frequency", "v1", "v1", "i1", "i1", "v2", "v2", "i2", "i2"]


class LoopError(Exception):
    pass


def tian_return_ratio(v1, i1, v2, i2):
    # Run 1 drives the series voltage source, run 2 the shunt current source.
    # i is the branch current of vprobe, positive from fbc into fbd.
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def crossover(frequency, t):
    """First frequency where |T| falls through 1, interpolated in log f and dB."""
    gain_db = 20 * np.log10(np.abs(t))
    if gain_db[0] <= 0:
        raise LoopError(f"|T| is {gain_db[0]:.3g} dB at {frequency[0]:g} Hz, below 1 at the lowest frequency")

    below = np.nonzero(gain_db <= 0)[0]
    if below.size == 0:
        raise LoopError(f"|T| never falls to 1 up to {frequency[-1]:g} Hz ({gain_db[-1]:.3g} dB there)")

    k = below[0]
    log_f = np.log10(frequency[k - 1 : k + 1])
    fraction = gain_db[k - 1] / (gain_db[k - 1] - gain_db[k])
    return 10 ** (log_f[0] + fraction * (log_f[1] - log_f[0]))


def phase_margin(frequency, t, unity_frequency):
    phase = np.degrees(np.unwrap(np.angle(t)))

    # A loop with the wrong sign would unwrap from near 180 degrees and pass.
    if abs(phase[0]) >= 90:
        raise LoopError(f"T has phase {phase[0]:.1f} deg at {frequency[0]:g} Hz, not near positive real")

    return 180 + np.interp(np.log10(unity_frequency), np.log10(frequency), phase)


def read_lines(path):
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise LoopError(f"{path}: {error.strerror}") from None
    if not lines:
        raise LoopError(f"{path}: empty file")
    return lines


def read_loads(folder):
    path = folder / LOADS_FILE
    lines = read_lines(path)
    if lines[0].split() != LOADS_HEADER:
        raise LoopError(f"{path}:1: header is not '{' '.join(LOADS_HEADER)}'")

    loads = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            index, load = int(fields[0]), float(fields[1])
        except (IndexError, ValueError):
            raise LoopError(f"{path}:{number}: cannot read '{line}'") from None
        if len(fields) != 2 or index != len(loads) or not math.isfinite(load):
            raise LoopError(f"{path}:{number}: expected index {len(loads)} and a load, got '{line}'")
        loads.append(load)

    expected = len(loads) == len(LOADS_MA) and all(
        math.isclose(load, want, rel_tol=1e-9, abs_tol=1e-12) for load, want in zip(loads, LOADS_MA))
    if not expected:
        raise LoopError(f"{path}: loads {loads} mA, expected {list(LOADS_MA)} mA")
    return loads


def read_run(path):
    """Frequency and the complex vectors v1, i1, v2, i2 of one wrdata file."""
    lines = read_lines(path)
    if lines[0].split() != RUN_HEADER:
        raise LoopError(f"{path}:1: header is not '{' '.join(RUN_HEADER)}'")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            if len(fields) != len(RUN_HEADER):
                raise ValueError
            rows.append([float(field) for field in fields])
        except ValueError:
            raise LoopError(f"{path}:{number}: expected {len(RUN_HEADER)} numbers, got '{line}'") from None

    if len(rows) < 2:
        raise LoopError(f"{path}: fewer than two frequencies")
    data = np.array(rows)
    bad = np.nonzero(~np.isfinite(data).all(axis=1))[0]
    if bad.size:
        raise LoopError(f"{path}:{bad[0] + 2}: NaN or infinite value")

    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopError(f"{path}: frequencies are not positive and rising")

    vectors = [data[:, 1 + 2 * n] + 1j * data[:, 2 + 2 * n] for n in range(4)]
    return frequency, *vectors


def tag(load_ma):
    return f"{load_ma:g}".replace(".", "p") + "ma"


def measure(folder):
    folder = Path(folder)
    pm = {}
    ugf_khz = {}
    gain_db = None

    for index, load in enumerate(read_loads(folder)):
        path = folder / f"loop_{index}.dat"
        frequency, v1, i1, v2, i2 = read_run(path)
        t = tian_return_ratio(v1, i1, v2, i2)
        if not np.all(np.isfinite(t)):
            raise LoopError(f"{path}: the probe runs give no finite return ratio")

        try:
            unity_frequency = crossover(frequency, t)
            pm[load] = phase_margin(frequency, t, unity_frequency)
        except LoopError as error:
            raise LoopError(f"{path} ({load:g} mA): {error}") from None
        ugf_khz[load] = unity_frequency / 1e3

        if load == GAIN_LOAD_MA:
            if not math.isclose(frequency[0], GAIN_FREQUENCY_HZ, rel_tol=1e-6):
                raise LoopError(f"{path}: sweep starts at {frequency[0]:g} Hz, not {GAIN_FREQUENCY_HZ:g} Hz")
            gain_db = 20 * math.log10(abs(t[0]))

    # phase margin over every load, unity-gain frequency over 0.1 to 20 mA only
    low, high = UGF_LOADS_MA
    ugf_range = [ugf_khz[load] for load in ugf_khz if low <= load <= high]

    figures = {
        "pm_min_deg": min(pm.values()),
        "ugf_min_khz": min(ugf_range),
        "ugf_ratio": max(ugf_range) / min(ugf_range),
        "gain_20ma_db": gain_db,
    }
    for load in pm:
        figures[f"pm_{tag(load)}_deg"] = pm[load]
        figures[f"ugf_{tag(load)}_khz"] = ugf_khz[load]
    return figures


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR") or "."
    try:
        figures = measure(folder)
    except LoopError as error:
        sys.exit(f"loopgain: {error}")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
