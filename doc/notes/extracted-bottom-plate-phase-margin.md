# Phase margin at ff_cold on the extracted core

## Symptom
With the core's layout key set (a copy of `signoff/ventrack.toml` with `layout = "build/core.gds"` on the core), `signoff sim ... loop --corner ff_cold --samples 0` gives a least phase margin of 51.98 degrees at 0.2 mA and a least crossover of 148.6 kHz. The schematic with its estimates (Cbp of 3.24 pF on the Cc bottom plate, 200 fF on GATE, 10 fF on OUT1) gave 55.42 degrees and 159.2 kHz in the same run, and 66.97 degrees and 174.3 kHz without them. The row still holds, but with less room than the schematic promised.

## Cause
The extracted bottom plate (xtrack_x to vss) is 4.11 pF, not 3.24 pF. The estimate counted the met3 under the MIM openings only, while each unit's met3 reaches 0.2 um past the opening and under the bottom plate contact, and its edges add fringe capacitance. With 3.24 pF written in place of 4.11 pF in the extracted netlist (as the cell's `extracted` netlist in a copy of the configuration), the same run gives 54.65 degrees, so the bottom plate accounts for 2.7 of the 3.4 degrees lost. The rest is the wiring on GATE (about 0.32 pF) and OUT1 (37 fF) and the drawn junctions.

Magic also reports 24.3 pF between GATE and xtrack_x: it counts met4 over met3 (84 aF/um²) across the whole of every unit, although the MIM top plate lies between them and screens them in silicon. This adds 4.3% to Cc in the simulation.

## Fix
None in this layout, since no smaller bottom plate can be drawn with cap_mim_m3_1 units of 30 um. A cap_mim_m3_2 array would put the bottom plate on met4, whose area capacitance to the substrate is about a third lower (8.4 against 12.4 aF/um² in Magic's technology file), but that is a change of the schematic.
