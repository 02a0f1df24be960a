import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "trim"
sys.path.insert(0, str(ROOT / "trim"))


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


import search  # noqa: E402

trim_bench = load("trim_bench", ROOT / "trim" / "bench.py")
TrimError = search.TrimError


# the search on known tables

def test_straight_table_keeps_the_search_code():
    table = search.read_table(CASES / "straight.txt")
    assert search.successive_approximation(table) == (17, [16, 24, 20, 18, 17])
    assert search.trim_code(table)[0] == 17


def test_nearer_neighbour_is_taken():
    table = search.read_table(CASES / "neighbour.txt")
    assert search.successive_approximation(table)[0] == 17
    assert search.trim_code(table)[0] == 18


def test_every_code_above_ends_at_31():
    table = search.read_table(CASES / "above.txt")
    assert search.trim_code(table) == (31, [16, 24, 28, 30, 31])


def test_every_code_below_ends_at_0():
    table = search.read_table(CASES / "below.txt")
    assert search.trim_code(table) == (0, [16, 8, 4, 2, 1])


def test_tie_keeps_the_search_code():
    table = search.read_table(CASES / "tie.txt")
    assert abs(table[17] - 1.75) == abs(table[18] - 1.75)
    assert search.trim_code(table, target=1.75)[0] == 17


def test_non_monotonic_step_is_followed_and_seen_in_the_steps():
    table = search.read_table(CASES / "glitch.txt")
    # the search trusts what it reads: code 24 reads above 1.8 V, so the top bits stay set
    assert search.successive_approximation(table) == (24, [16, 24, 28, 26, 25])
    assert search.trim_code(table)[0] == 24
    _, dnl = search.step_figures(table)
    assert dnl > 1


# the figures

def test_worst_error_in_either_order():
    assert search.worst_error_mv([1.8031, 1.7962]) == pytest.approx(3.8)
    assert search.worst_error_mv([1.7962, 1.8031]) == pytest.approx(3.8)
    assert search.worst_error_mv([1.8038, 1.7969]) == pytest.approx(3.8)
    assert search.worst_error_mv([1.7969, 1.8038]) == pytest.approx(3.8)


def test_range_and_steps():
    table = search.read_table(CASES / "straight.txt")
    lsb_pct, dnl = search.step_figures(table)
    assert lsb_pct == pytest.approx(1.9e-3 / table[16] * 100)
    assert dnl == pytest.approx(0, abs=1e-6)
    up, down = search.range_pct(table[16], table[0], table[31])
    assert up == pytest.approx(16 * 1.9e-3 / table[16] * 100)
    assert down == pytest.approx(15 * 1.9e-3 / table[16] * 100)


def test_steps_need_code_0_above_code_31():
    table = {code: 1.8 for code in range(32)}
    with pytest.raises(TrimError, match="not above"):
        search.step_figures(table)


# inputs that must fail

@pytest.mark.parametrize("name, message", [
    ("missing.txt", "no VOUT for code 5"),
    ("garbled.txt", "expected a code and a VOUT"),
    ("nan.txt", "not a number"),
    ("twice.txt", "appears twice"),
])
def test_bad_tables_fail(name, message):
    with pytest.raises(TrimError, match=message):
        search.read_table(CASES / name)


def test_missing_file_fails(tmp_path):
    with pytest.raises(TrimError):
        search.read_table(tmp_path / "none.txt")


def test_nan_reading_fails():
    with pytest.raises(TrimError, match="not a number"):
        search.worst_error_mv([1.8, math.nan])
    with pytest.raises(TrimError, match="no VOUT"):
        search.worst_error_mv([])
    table = {code: 1.8 - code * 1e-3 for code in range(32)}
    table[16] = math.nan
    with pytest.raises(TrimError, match="not a number"):
        search.trim_code(table)
    with pytest.raises(TrimError):
        search.range_pct(math.nan, 1.83, 1.77)


# the bench's waveform reader and pin drive

def test_waveform_reader(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time v(vout)\n 0 1.79\n 1e-3 1.80\n 2e-3 1.81\n")
    waveform = trim_bench.read_waveform(path)
    assert trim_bench.value_at(waveform, 1, 1.5e-3 + trim_bench.READ_BEFORE) == pytest.approx(1.805)
    with pytest.raises(TrimError, match="stopped"):
        trim_bench.value_at(waveform, 1, 3e-3)


@pytest.mark.parametrize("text", [
    "",
    "v(vout)\n0 1.8\n",
    " time v(vout)\n 0 1.79\n 1e-3\n",
    " time v(vout)\n 0 1.79\n 1e-3 nan\n",
    " time v(vout)\n 0 1.79\n 1e-3 1.8x\n",
    " time v(vout)\n 1e-3 1.79\n 0 1.8\n",
])
def test_bad_waveforms_fail(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(TrimError):
        trim_bench.read_waveform(path)


def test_write_drives_code_we_and_one_clock_pulse():
    text = trim_bench.pin_sources([(1e-3, 0b10110)], 1.8)
    lines = {line.split()[0]: line for line in text.splitlines()}
    assert lines["vvccd"] == "vvccd vccd 0 1.8"

    def points(name):
        numbers = [float(word) for word in lines[name].split("pwl(")[1].rstrip(")").split()]
        return np.array(numbers).reshape(-1, 2)

    clock = points("vtrim_clk")
    assert list(clock[:, 1]) == [0, 0, 1.8, 1.8, 0]
    assert clock[2, 0] == pytest.approx(1e-3 + 105e-9)
    for bit, high in ((4, True), (3, False), (2, True), (1, True), (0, False)):
        assert points(f"vtrim_code{bit}")[-1, 1] == (1.8 if high else 0)
    reset = points("vtrim_rst_n")
    assert reset[-1, 1] == 1.8 and reset[-1, 0] == pytest.approx(trim_bench.RELEASE + 5e-9)


# the code-write figures, on known waveforms

def written(steps, overshoot=0.0, tau=5e-6, start=1e-3, window=100e-6, lsb=2e-3):
    """VOUT through a series of writes. A rising step jumps past the new level by overshoot
    (a fraction of the step) and decays to it, a falling one approaches it, both with tau."""
    time = np.arange(start - window / 10, start + len(steps) * window, 0.1e-6)
    level = 1.8 - lsb * (steps[0][0] - 16)
    vout = np.full_like(time, level)
    for index, (old, new) in enumerate(steps):
        begin = start + index * window
        target = 1.8 - lsb * (new - 16)
        step = target - level
        after = time >= begin
        decay = np.exp(-(time[after] - begin) / tau)
        vout[after] = target + (overshoot * step * decay if step > 0 else -step * decay)
        level = target
    return time, vout


def test_write_figures_of_a_rising_and_a_falling_step():
    steps = [(16, 6), (6, 26)]
    time, vout = written(steps, overshoot=0.5)
    figures = trim_bench.write_figures(time, vout, 1e-3, 100e-6, steps)
    # 20 mV up with 10 mV of overshoot, then 40 mV down with none
    assert figures["16_to_6_step_mv"] == pytest.approx(20, abs=0.01)
    assert figures["16_to_6_overshoot_mv"] == pytest.approx(10, rel=0.01)
    assert figures["6_to_26_step_mv"] == pytest.approx(-40, abs=0.01)
    assert figures["6_to_26_overshoot_mv"] == pytest.approx(0, abs=1e-6)
    # settled within 1 mV once 40 mV * exp(-t / 5 us) < 1 mV, at 18.4 us
    assert figures["6_to_26_settle_us"] == pytest.approx(5 * math.log(40), abs=0.2)


def test_write_figures_take_the_overshoot_in_the_step_direction():
    # the same waveform turned upside down: the dip past the final value of a falling step
    # counts, and the overshoot of a rising step does not count as one for a falling step
    steps = [(16, 6)]
    time, vout = written(steps, overshoot=0.5)
    flipped = 2 * 1.8 - vout
    rising = trim_bench.write_figures(time, vout, 1e-3, 100e-6, steps)
    falling = trim_bench.write_figures(time, flipped, 1e-3, 100e-6, [(16, 26)])
    assert rising["16_to_6_overshoot_mv"] == pytest.approx(10, rel=0.01)
    assert falling["16_to_26_overshoot_mv"] == pytest.approx(10, rel=0.01)
    assert falling["16_to_26_step_mv"] == pytest.approx(-20, abs=0.01)
    plain = trim_bench.write_figures(time, vout, 1e-3, 100e-6, [(6, 16)])
    assert plain["6_to_16_overshoot_mv"] == pytest.approx(0, abs=1e-6)


def test_write_figures_fail_on_a_window_that_has_not_settled():
    steps = [(16, 26)]
    time, vout = written(steps, tau=50e-6)
    with pytest.raises(TrimError, match="still moves"):
        trim_bench.write_figures(time, vout, 1e-3, 100e-6, steps)


def test_write_figures_fail_without_a_waveform_for_a_write():
    steps = [(16, 6), (6, 26)]
    time, vout = written(steps[:1])
    with pytest.raises(TrimError, match="no waveform"):
        trim_bench.write_figures(time, vout, 1e-3, 100e-6, steps)
    with pytest.raises(TrimError, match="no waveform before"):
        trim_bench.write_figures(time[time >= 1e-3], vout[time >= 1e-3], 1e-3, 100e-6, steps[:1])


def test_write_sequence_runs_from_the_reset_code_and_across_the_range():
    assert trim_bench.write_sequence(15, 23) == [(16, 15), (15, 16), (16, 23), (23, 0), (0, 31), (31, 0)]
