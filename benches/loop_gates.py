#!/usr/bin/env python3
"""Command bench loop_gates: the loop broken between the FB wiring and the amplifier's gates."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
from bench import environment  # noqa: E402
from blocks import run_ngspice, subcircuits  # noqa: E402
from measure import ModelError  # noqa: E402
from loopgain import LOADS_MA, LoopError, measure  # noqa: E402

KIT_MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
HOLD = ROOT / "benches" / "trim_hold.spice"
CELL = "core"
NET = "fb"
SUFFIX = "_gates"

# The core's wiring on FB stays with the divider, on fbd. Only the transistors' own gates
# are on fbc, so every path from GATE or OUT1 back into FB through the wiring is opened too.
DECK = """\
ventrack loop gain, two-injection probe between the FB wiring and the amplifier's gates
.include {header}
.include {netlist}
.include {split}
.include {hold}

* supply and reference
vsupply vsupply 0 dc {{vdd}}
rsupply vsupply vin 50m
vreference vreference 0 dc 1.2
rreference vreference vref 10k

* regulator, broken at the gates on FB
xcore vin vref fbd gate 0 fbc {cell}
xpass vin gate vout pass
xdiv vout fbd 0 divider_held

* probe
vprobe fbc fbd dc 0 ac 1
iprobe 0 fbc dc 0 ac 0

* output capacitor and load
cout vout esr 1u
resr esr 0 10m
iload vout 0 dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(fbc) i(vprobe)

compose loads_ma values {loads}
echo index load_ma > loop_loads.txt

let index = 0
while index < length(loads_ma)
  let load = loads_ma[index]
  let amps = load * 1e-3
  alter iload dc = $&amps
  op

  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 20 1 100meg
  set voltage_run = $curplot

  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 20 1 100meg

  let v1 = {{$voltage_run}}.v(fbc)
  let i1 = {{$voltage_run}}.i(vprobe)
  let v2 = v(fbc)
  let i2 = i(vprobe)
  wrdata loop_{{$&index}}.dat v1 i1 v2 i2
  echo $&index $&load >> loop_loads.txt

  let index = index + 1
end
.endc

.end
"""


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
        split, moved = split_netlist(Path(netlist).read_text())
        (folder / "core_gates.spice").write_text(split)

        deck = DECK.format(header=header, netlist=netlist, split="core_gates.spice", hold=HOLD,
                           cell=CELL + SUFFIX, loads=" ".join(f"{load:g}" for load in LOADS_MA))
        run_ngspice(deck, folder, "loop_gates")
        figures = measure(folder)
    except (BenchError, ModelError, LoopError, OSError) as error:
        sys.exit(f"loop_gates: {error}")

    print(f"fb_gates = {moved}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
