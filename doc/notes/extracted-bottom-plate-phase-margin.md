# Phase margin at ff_cold on the extracted core

## Symptom
With the core's layout key set, `signoff run signoff/ventrack.toml` of 2026-12-25 failed the project row `pm_mismatch_ff_cold`: 8 of the 20 fixed-seed samples fell under 50 degrees, the least at 48.0. The nominal least margin at ff_cold was 50.43 degrees at 0.2 mA, against 55.5 on the schematic with its estimated loads. Every other row, the ss_hot and ss_cold mismatch rows included, was met.

## Cause
The Cc array was drawn in cap_mim_m3_1 units, whose met3 bottom plate (the Mc side, net xtrack_x) extracted at 4.11 pF to the substrate. The schematic estimate of 3.24 pF counted the met3 under the MIM openings only, while each unit's met3 reaches past the opening and under its pickup strip, and its edges add fringe capacitance. Above the tracking zero Cc ties the bottom plate to GATE, so this capacitance lowers the GATE pole, whose lag sets the margin at light load. It is the largest part of the GATE node's capacitance, ahead of the pass device's gate.

To size the effect, the bottom plate capacitance was edited in a copy of the extracted netlist and the loop bench rerun at ff_cold with the copy as the cell's `extracted` netlist (`signoff sim ... loop --corner ff_cold --samples 0`):

| Bottom plate to substrate | Least phase margin at ff_cold |
|---|---|
| 4.11 pF (as extracted, cap_mim_m3_1) | 50.43 deg |
| 3.24 pF | 53.19 deg |
| 2.78 pF (a met4 plate, by the area capacitances alone) | 54.80 deg |
| 2.05 pF, GATE wiring halved (a stacked MIM) | 58.19 deg |

Magic also reports about 21 to 24 pF between GATE and xtrack_x, because it counts the upper metal over the lower one across each whole unit although the MIM top plate lies between them. This adds about 4% to Cc in the simulation and was left in.

## Fix
Cc is now drawn in cap_mim_m3_2 units (met4 bottom plate, met5 top plate) of the same size and count, with the top plates joined on met5 and brought down to the met4 GATE bus, and the pickups joined on met5 down to the met4 x bus. Magic's area capacitance to the substrate is 8.4 aF/um² for met4 against 12.4 for met3. The bottom plate extracts at 2.99 pF and the loop bench on the extracted core gives 53.96 degrees at ff_cold, 55.88 at ss_cold and 59.36 at ss_hot, with a least crossover of 57.5 kHz at ss_hot. The ff_cold mismatch row then holds with 50.43 degrees in its worst sample (mean less 3σ 49.7, a stretch row that is missed).

A stacked MIM (m3_1 under m3_2 on the same footprint) would halve the bottom plate and the area, but the kit's generated units carry contacts over nearly their whole plate, and a MIM2 contact must not cross a MIM contact (cap2m.8), so the generated units cannot be stacked as they are. Cc cut to 280 units of m3_2 gave 54.61 degrees at ff_cold and 54.45 at ss_cold, so the 300 units were kept.
