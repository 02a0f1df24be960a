# Low-load phase margin at ff_cold after the bias became PTAT

## Symptom
Once stage 2 ran from the beta-multiplier bias instead of a fixed scratch current, the loop bench gave 47.9 degrees at ff_cold, least at 0.01 to 0.1 mA (limit 50). Every other corner kept 55 degrees or more.

## Cause
At -40 C the pass device and stage 2 are in weak inversion with a small thermal voltage, so the crossover at light load is highest at ff_cold (150 to 210 kHz). Two poles sit close above it there. The GATE pole is 1/(2π·(Rc ‖ r2)·cpar), and above the tracking zero cpar includes the Cc bottom plate, which Cc brings straight onto GATE. The OUT1 pole comes from the stage 1 load resistor and the gate of the stage 2 device. Stage transfer functions at ff_cold, 0.3 mA, showed 33 degrees of lag in GATE/OUT1 at the crossover, against 7 in stage 1 and none at the pass device.

## Attempts
Each was run with the loop bench at the five corners; the figures are the least phase margin over the loads.
- Stage 2 device M6 from W = 40 to 10, its replica diode M8 from 8 to 2 (same current density), stage 1 load from L = 360 to 800, r2 from L = 500 to 200 and Cc at 500 units, with the bottom plate scaled to 5.4 pF: 49.9 degrees at ff_cold, 0.3 mA.
- The same with Cc at 400 units (4.32 pF bottom plate): 52.5 degrees at ff_cold.
- The same with Cc at 200 units (2.16 pF): 58.7 at ff_cold, but 48.4 at ss_cold, 20 mA, where the tracking zero (100 kHz) comes near the crossover.
- Cc at 300 units and r2 at L = 300 (0.3 MOhm): 48.5 degrees at ff_cold.

## Fix
The first set of sizes with Cc at 300 units (about 560 pF) and its bottom plate scaled with it (3.24 pF, from the met3 area capacitance of Magic's sky130A technology file). With the fix, `signoff sim signoff/ventrack.toml loop` on the schematic gives a least phase margin of 55.5 degrees (ff_cold), 56.9 (ss_cold), 58.8 (ss_hot), 64.1 (tt) and 66.4 (ff_hot), with the least 0.1 to 20 mA crossover 55.2 kHz at ss_hot.
