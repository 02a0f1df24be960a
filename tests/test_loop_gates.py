import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "gates"
SCRIPT = ROOT / "benches" / "loop_gates.py"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import loop_gates  # noqa: E402
from blocks import subcircuits  # noqa: E402


def split(name):
    text, moved = loop_gates.split_netlist((CASES / name).read_text())
    return subcircuits(text), moved


def devices(cells, cell):
    return {words[0]: words for words in cells[cell][1]}


def test_flat_core_moves_the_gates_on_fb_and_nothing_else():
    cells, moved = split("flat.spice")
    assert moved == 3
    assert list(cells) == ["core_gates"]
    assert cells["core_gates"][0] == ["vin", "vref", "fb", "gate", "vss", "fb_gates"]

    found = devices(cells, "core_gates")
    # the two pair units, one of them on a continuation line, and the assist device
    for name in ("X0", "X2", "X3"):
        assert found[name][2] == "fb_gates"
    assert found["X2"][5] == "sky130_fd_pr__nfet_g5v0d10v5"

    # the other input, a drain on fb, stage 2, a capacitor and the wiring stay where they are
    assert found["X1"][2] == "vref"
    assert found["X4"][1:3] == ["fb", "vss"]
    assert found["X5"][2] == "xea_out1"
    assert found["X6"][1:3] == ["gate", "fb"]
    assert found["Cw0"][1:3] == ["fb", "gate"]


def test_hierarchy_is_followed_into_the_port_of_another_name():
    cells, moved = split("hierarchy.spice")
    assert moved == 3
    assert set(cells) == {"core_gates", "amp_gates"}
    assert cells["amp_gates"][0] == ["vin", "vref", "inp", "out", "nbias", "vss", "inp_gates"]

    amplifier = devices(cells, "amp_gates")
    assert [amplifier[name][2] for name in ("XM1", "XM2", "XM3", "Mlevel1", "XM5")] == \
        ["vref", "inp_gates", "inp_gates", "inp_gates", "nbias"]

    core = devices(cells, "core_gates")
    assert core["xea"] == ["xea", "vin", "vref", "fb", "gate", "nbias", "vss", "fb_gates", "amp_gates"]
    # the bias reaches no gate on fb, so its own subcircuit is kept
    assert core["xbias"][-1] == "bias"


def test_written_subcircuits_read_back_with_matching_ports():
    text, _ = loop_gates.split_netlist((CASES / "hierarchy.spice").read_text())
    cells = subcircuits((CASES / "hierarchy.spice").read_text() + text)
    instance = devices(cells, "core_gates")["xea"]
    assert len(instance) - 2 == len(cells["amp_gates"][0])


@pytest.mark.parametrize("case, message", [
    ("no_gates.spice", "no transistor gate on fb"),
    ("short_instance.spice", "has 3 nodes, and amp 4 ports"),
])
def test_a_core_without_gates_on_fb_or_with_a_short_instance_fails(case, message):
    with pytest.raises(loop_gates.BenchError, match=message):
        split(case)


def test_a_netlist_without_the_core_or_its_port_fails():
    with pytest.raises(loop_gates.BenchError, match="no subcircuit core"):
        loop_gates.split_netlist(".subckt pass vin gate vout\n.ends\n")
    with pytest.raises(loop_gates.BenchError, match="no port fb"):
        loop_gates.split_netlist(".subckt core vin vref fbx gate vss\nX0 a fbx b vss sky130_fd_pr__nfet_g5v0d10v5\n.ends\n")


def test_the_bench_outside_signoff_exits_non_zero(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=tmp_path, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER is not set" in result.stderr


def test_the_deck_is_the_loop_bench_with_its_core_broken_at_the_gates():
    deck = loop_gates.gate_deck(loop_gates.LOOP_DECK.read_text(), "header.spice", "cells.spice",
                                "core_gates.spice", "xtrack_x")
    lines = deck.splitlines()
    assert lines[0] == loop_gates.TITLE
    assert lines[1:4] == [".include header.spice", ".include cells.spice", ".include core_gates.spice"]
    assert "xcore vin vref fbd gate 0 fbc core_gates" in lines
    assert "xcore vin vref fbc gate 0 core" not in lines
    # the divider and the probe stay as the loop bench has them, on fbd and between fbc and fbd
    assert "xdiv vout fbd 0 divider_held" in lines
    assert "vprobe fbc fbd dc 0 ac 1" in lines
    assert f".include {loop_gates.HOLD}" in lines
    assert "xcore.xtrack.x" not in deck and "v(xcore.xtrack_x)" in deck


@pytest.mark.parametrize("line", ["xcore vin vref fbc gate 0 core", ".include benches/trim_hold.spice"])
def test_a_loop_deck_without_its_core_line_or_hold_fails(line):
    text = loop_gates.LOOP_DECK.read_text().replace(line + "\n", "")
    with pytest.raises(loop_gates.BenchError, match="expected each of these lines once"):
        loop_gates.gate_deck(text, "h", "n", "s", "xtrack_x")
