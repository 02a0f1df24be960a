import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "loopgain.py"

spec = importlib.util.spec_from_file_location("loopgain", SCRIPT)
loopgain = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loopgain)

# known loops, on the same sweep as benches/loop.spice
from known_loops import FREQUENCY, margin, response, unity_frequency  # noqa: E402


def parallel(a, b):
    return a * b / (a + b)


def loading():
    """Divider output and core input impedances at FB."""
    s = 2j * np.pi * FREQUENCY
    za = parallel(8e3, 1 / (s * 2e-12))
    zb = parallel(1e6, 1 / (s * 100e-15))
    return za, zb


def probe_runs(t, za, zb):
    """v(fbc) and i(vprobe) of both runs for a unilateral loop loaded by za and zb."""
    gain = t * (za + zb) / zb

    def run(av, ai):
        v = (av + za * ai) / (1 + gain + za / zb)
        return v, ai - v / zb

    v1, i1 = run(1, 0)
    v2, i2 = run(0, 1)
    return v1, i1, v2, i2


def write_case(folder, loops, loads=loopgain.LOADS_MA):
    folder.mkdir(exist_ok=True)
    za, zb = loading()

    lines = ["index load_ma"] + [f"{index} {load:g}" for index, load in enumerate(loads)]
    (folder / "loop_loads.txt").write_text("\n".join(lines) + "\n")

    for index, t in enumerate(loops):
        columns = [FREQUENCY]
        for vector in probe_runs(t, za, zb):
            columns += [vector.real, vector.imag]
        header = "".join(f" {name:<17}" for name in loopgain.RUN_HEADER)
        rows = ["".join(f" {value: .10e}" for value in row) for row in zip(*columns)]
        (folder / f"loop_{index}.dat").write_text("\n".join([header] + rows) + "\n")
    return folder


def two_pole(gbw, separation):
    """Loop of gain-bandwidth gbw whose second pole sits at separation times gbw."""
    return 1e3, (gbw / 1e3, separation * gbw)


def expected(models):
    ugf = [unity_frequency(a0, poles) for a0, poles in models]
    pm = [margin(fu, poles) for fu, (a0, poles) in zip(ugf, models)]
    return ugf, pm


# crossover and phase margin

def test_one_pole():
    t = response(1000, [100])
    fu = loopgain.crossover(FREQUENCY, t)
    assert fu == pytest.approx(100 * math.sqrt(1000**2 - 1), rel=0.01)
    assert fu == pytest.approx(100e3, rel=0.01)
    assert loopgain.phase_margin(FREQUENCY, t, fu) == pytest.approx(90, rel=0.01)


def test_two_pole():
    a0, p1, p2 = 1e4, 10, 150e3

    # |T| = 1 is a quadratic in f squared
    b = 1 / p1**2 + 1 / p2**2
    c = 1 - a0**2
    fu = math.sqrt((-b + math.sqrt(b**2 - 4 * c / (p1 * p2) ** 2)) / (2 / (p1 * p2) ** 2))
    pm = 180 - math.degrees(math.atan(fu / p1) + math.atan(fu / p2))
    assert 55 < pm < 65

    t = response(a0, [p1, p2])
    measured = loopgain.crossover(FREQUENCY, t)
    assert measured == pytest.approx(fu, rel=0.01)
    assert loopgain.phase_margin(FREQUENCY, t, measured) == pytest.approx(pm, rel=0.01)


def test_pole_zero():
    a0, poles, zeros = 1e4, [100, 1e3], [20e3]
    fu = unity_frequency(a0, poles, zeros)
    pm = margin(fu, poles, zeros)

    # without the zero the loop would cross on two integrators
    assert pm - margin(fu, poles) > 30

    t = response(a0, poles, zeros)
    measured = loopgain.crossover(FREQUENCY, t)
    assert measured == pytest.approx(fu, rel=0.01)
    assert loopgain.phase_margin(FREQUENCY, t, measured) == pytest.approx(pm, rel=0.01)


# two-injection combination

def test_tian_recovers_loaded_loop():
    t = response(1e4, [10, 150e3], [400e3])
    za, zb = loading()
    v1, i1, v2, i2 = probe_runs(t, za, zb)

    assert np.allclose(loopgain.tian_return_ratio(v1, i1, v2, i2), t, rtol=1e-9)

    flipped = loopgain.tian_return_ratio(v1, -i1, v2, -i2)
    assert np.all(np.abs(flipped / t - 1) > 0.5)


def test_tian_on_ngspice_toy():
    frequency, v1, i1, v2, i2 = loopgain.read_run(CASES / "toy_loop.dat")

    # return ratio of e1 in tests/cases/toy_loop.cir
    s = 2j * np.pi * frequency
    gate = 1 / (1 + s * 1e3 * 1.5915494e-6)
    top = parallel(20e3, 1 / (s * 10e-12))
    bottom = parallel(40e3, parallel(100e3, 1 / (s * 1e-12)))
    load = parallel(10e-3 + 1 / (s * 1e-6), top + bottom)
    vout = -gate * load / (1 + load)
    t = -1000 * vout * bottom / (top + bottom)

    assert np.allclose(loopgain.tian_return_ratio(v1, i1, v2, i2), t, rtol=1e-5)
    assert not np.allclose(loopgain.tian_return_ratio(v1, -i1, v2, -i2), t, rtol=0.1)


# figures over loads

LOADS = len(loopgain.LOADS_MA)
FIRST_UGF_LOAD = loopgain.LOADS_MA.index(0.1)


def test_ugf_range_excludes_light_loads(tmp_path):
    gbw = [20e3, 30e3, 40e3, 50e3] + list(np.linspace(60e3, 120e3, LOADS - 4))
    separation = [0.8, 1.5, 2, 2.5] + [3] * (LOADS - 4)
    models = [two_pole(g, k) for g, k in zip(gbw, separation)]
    folder = write_case(tmp_path / "dr8", [response(a0, poles) for a0, poles in models])
    ugf, pm = expected(models)

    figures = loopgain.measure(folder)

    assert ugf[0] == min(ugf) and pm[0] == min(pm)
    assert figures["ugf_min_khz"] == pytest.approx(ugf[FIRST_UGF_LOAD] / 1e3, rel=0.01)
    assert figures["ugf_ratio"] == pytest.approx(ugf[-1] / ugf[FIRST_UGF_LOAD], rel=0.01)
    assert figures["pm_min_deg"] == pytest.approx(pm[0], rel=0.01)
    assert figures["ugf_0ma_khz"] == pytest.approx(ugf[0] / 1e3, rel=0.01)
    assert figures["pm_0p01ma_deg"] == pytest.approx(pm[1], rel=0.01)
    assert figures["pm_0p15ma_deg"] == pytest.approx(pm[5], rel=0.01)
    assert figures["gain_20ma_db"] == pytest.approx(20 * math.log10(abs(response(*models[-1])[0])), abs=1e-6)


@pytest.mark.parametrize("worst", [0, LOADS - 1])
def test_worst_load_at_either_end(tmp_path, worst):
    gbw = np.linspace(60e3, 140e3, LOADS)
    separation = np.concatenate([[1.0], np.linspace(1.6, 4, LOADS - 1)])
    if worst != 0:
        gbw, separation = gbw[::-1], separation[::-1]
    models = [two_pole(g, k) for g, k in zip(gbw, separation)]
    folder = write_case(tmp_path / "order", [response(a0, poles) for a0, poles in models])
    ugf, pm = expected(models)

    figures = loopgain.measure(folder)

    ugf_worst = FIRST_UGF_LOAD if worst == 0 else LOADS - 1
    assert figures["pm_min_deg"] == pytest.approx(pm[worst], rel=0.01)
    assert figures["ugf_min_khz"] == pytest.approx(ugf[ugf_worst] / 1e3, rel=0.01)
    in_range = ugf[FIRST_UGF_LOAD:]
    assert figures["ugf_ratio"] == pytest.approx(max(in_range) / min(in_range), rel=0.01)
    assert pm[worst] < min(pm[1:-1]) - 5


# inputs that must fail

def good_loops():
    return [response(*two_pole(g, 3)) for g in np.linspace(60e3, 140e3, LOADS)]


def replace_line(path, number, change):
    lines = path.read_text().splitlines()
    lines[number] = change(lines[number])
    path.write_text("\n".join(lines) + "\n")


def keep_lines(path, start, stop):
    lines = path.read_text().splitlines()[start:stop]
    path.write_text("\n".join(lines) + "\n")


def with_loop(index, t):
    loops = good_loops()
    loops[index] = t
    return loops


BROKEN = {
    "missing run": (good_loops(), lambda folder: (folder / "loop_4.dat").unlink()),
    "missing loads": (good_loops(), lambda folder: (folder / "loop_loads.txt").unlink()),
    "empty run": (good_loops(), lambda folder: (folder / "loop_2.dat").write_text("")),
    "empty loads": (good_loops(), lambda folder: (folder / "loop_loads.txt").write_text("")),
    "header only": (good_loops(), lambda folder: keep_lines(folder / "loop_3.dat", 0, 1)),
    "no header": (good_loops(), lambda folder: keep_lines(folder / "loop_3.dat", 1, None)),
    "garbled number": (good_loops(), lambda folder: replace_line(
        folder / "loop_5.dat", 20, lambda line: line.replace("e", "x", 1))),
    "short line": (good_loops(), lambda folder: replace_line(
        folder / "loop_5.dat", 20, lambda line: line.rsplit(None, 1)[0])),
    "nan": (good_loops(), lambda folder: replace_line(
        folder / "loop_6.dat", 30, lambda line: " ".join(line.split()[:3] + ["nan"] + line.split()[4:]))),
    "garbled load": (good_loops(), lambda folder: replace_line(
        folder / "loop_loads.txt", 3, lambda line: "2 0.1mA")),
    "wrong loads": (good_loops(), lambda folder: replace_line(
        folder / "loop_loads.txt", 2, lambda line: "1 0.03")),
    "never crosses": (with_loop(4, response(1e6, [1e3])), None),
    "below 1 at 1 Hz": (with_loop(0, response(0.5, [100])), None),
    "positive feedback": (with_loop(LOADS - 1, -response(*two_pole(140e3, 3))), None),
}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_input_fails(tmp_path, case):
    loops, damage = BROKEN[case]
    folder = write_case(tmp_path / "broken", loops)
    if damage:
        loopgain.measure(folder)
        damage(folder)

    with pytest.raises(loopgain.LoopError):
        loopgain.measure(folder)


# script as the sign-off tool runs it

def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    folder = write_case(tmp_path / "run", good_loops())
    result = run_script(folder)

    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.split()
        assert equals == "="
        figures[name] = float(value)
    assert list(figures)[:4] == ["pm_min_deg", "ugf_min_khz", "ugf_ratio", "gain_20ma_db"]
    assert "pm_0p01ma_deg" in figures and "ugf_20ma_khz" in figures


def test_script_fails_without_output(tmp_path):
    folder = write_case(tmp_path / "run", good_loops())
    (folder / "loop_7.dat").unlink()
    result = run_script(folder)

    assert result.returncode != 0
    assert result.stdout == ""
    assert "loop_7.dat" in result.stderr
