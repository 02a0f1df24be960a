#!/usr/bin/env python3
"""Command bench loop_gates: the loop broken between the FB wiring and the amplifier's gates."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
from bench import environment  # noqa: E402
from blocks import core_names, run_ngspice, subcircuits  # noqa: E402
from measure import ModelError  # noqa: E402
from loopgain import LoopError, measure  # noqa: E402

KIT_MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
LOOP_DECK = ROOT / "benches" / "loop.spice"
HOLD = ROOT / "benches" / "trim_hold.spice"
CELL = "core"
NET = "fb"
SUFFIX = "_gates"
TITLE = "ventrack loop gain, two-injection probe between the FB wiring and the amplifier's gates"

# The loop bench's own deck, with its core moved: the FB wiring stays with the divider on
# fbd, and only the transistors' gates are on fbc, so every path from GATE or OUT1 back
# into FB through the wiring is opened too.
EDITS = {
    "xcore vin vref fbc gate 0 core": f"xcore vin vref fbd gate 0 fbc {CELL}{SUFFIX}",
    ".include benches/trim_hold.spice": f".include {HOLD}",
}


class BenchError(Exception):
    pass


def model_of(words):
    names = [word for word in words[1:] if "=" not in word]
    return names[-1].lower() if names else ""


def split_cell(cells, cell, net, made):
    """Copy cell as cell_gates with one more port, net_gates, that takes the gates of the
    transistors on net, following net down into the subcircuits that it reaches.
    Returns the number of gates moved; made collects the copies by name."""
    ports, lines = cells[cell]
    gates = net + SUFFIX
    moved = 0
    body = []
    for words in lines:
        words = list(words)
        kind = words[0][0].lower()
        model = model_of(words)
        if kind == "m" or (kind == "x" and KIT_MOS.match(model)):
            if len(words) > 5 and words[2].lower() == net:
                words[2] = gates
                moved += 1
        elif kind == "x" and model in cells:
            nodes = [word.lower() for word in words[1:] if "=" not in word][:-1]
            child_ports = cells[model][0]
            if len(nodes) != len(child_ports):
                raise BenchError(f"{words[0]} has {len(nodes)} nodes, and {model} {len(child_ports)} ports")
            if nodes.count(net) > 1:
                raise BenchError(f"{words[0]} joins {net} to more than one port of {model}")
            if net in nodes:
                below = split_cell(cells, model, child_ports[nodes.index(net)], made)
                if below:
                    at = words.index(next(word for word in reversed(words) if word.lower() == model))
                    words[at] = model + SUFFIX
                    words.insert(at, gates)
                    moved += below
        body.append(words)

    if moved:
        made[cell + SUFFIX] = (ports + [gates], body)
    return moved


def gate_deck(loop_text, header, netlist, split, track):
    """benches/loop.spice with the probe moved to the gates, after the cells and the split core."""
    lines = loop_text.splitlines()
    deck = [TITLE, f".include {header}", f".include {netlist}", f".include {split}"]
    found = dict.fromkeys(EDITS, 0)
    for line in lines[1:]:
        if line.strip() in EDITS:
            found[line.strip()] += 1
            line = EDITS[line.strip()]
        deck.append(line.replace("xcore.xtrack.x", f"xcore.{track}"))

    missing = [line for line, count in found.items() if count != 1]
    if missing:
        raise BenchError(f"{LOOP_DECK.name}: expected each of these lines once: {missing}")
    return "\n".join(deck) + "\n"


def split_netlist(text, cell=CELL, net=NET):
    """The subcircuits, as text, that give cell a port net_gates for the gates on net."""
    cells = subcircuits(text)
    if cell not in cells:
        raise BenchError(f"the netlist has no subcircuit {cell}")
    if net not in [port.lower() for port in cells[cell][0]]:
        raise BenchError(f"{cell} has no port {net}")

    made = {}
    moved = split_cell(cells, cell, net, made)
    if not moved:
        raise BenchError(f"no transistor gate on {net} in {cell}")

    text = []
    for name, (ports, body) in made.items():
        text.append(f".subckt {name} {' '.join(ports)}")
        text.extend(" ".join(words) for words in body)
        text.append(f".ends {name}")
    return "\n".join(text) + "\n", moved


def main():
    try:
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        folder = Path(environment("SIGNOFF_DIR"))
        text = Path(netlist).read_text()
        split, moved = split_netlist(text)
        (folder / "core_gates.spice").write_text(split)

        deck = gate_deck(LOOP_DECK.read_text(), header, netlist, "core_gates.spice", core_names(text)["x"])
        run_ngspice(deck, folder, "loop_gates")
        figures = measure(folder)
    except (BenchError, ModelError, LoopError, OSError) as error:
        sys.exit(f"loop_gates: {error}")

    print(f"fb_gates = {moved}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
