# Low-load phase margin at ff_cold after the bias became PTAT

## Symptom
Once stage 2 ran from the beta-multiplier bias instead of a fixed scratch current, the loop bench gave 47.9 degrees at ff_cold, least at 0.01 to 0.1 mA (limit 50). Every other corner kept 55 degrees or more.

## Cause
At -40 C the pass device and stage 2 are in weak inversion with a small thermal voltage, so the crossover at light load is highest at ff_cold (150 to 210 kHz). Two poles sit close above it there. The GATE pole is 1/(2π·(Rc ‖ r2)·cpar), and above the tracking zero cpar includes the Cc bottom plate, which Cc brings straight onto GATE. The OUT1 pole comes from the stage 1 load resistor and the gate of the stage 2 device. Stage transfer functions at ff_cold, 0.3 mA, showed 33 degrees of lag in GATE/OUT1 at the crossover, against 7 in stage 1 and none at the pass device.

## Attempts
Each was run with the loop bench at the five corners.
- r2 from L = 500 to 300 (0.5 to 0.3 MOhm): the 0.01 mA margin rose, but the least margin stayed under 50 degrees at ff_cold.
- Cc from 300 to 340 units: no gain, as the bottom plate grew with it.
- Stage 2 device M6 from W = 40 to 10, its replica diode M8 from 8 to 2 (same current density), stage 1 load from L = 360 to 800, r2 at L = 200 and Cc at 500 units: 56.7 degrees in a scratch sweep, but with the bottom plate left at its 300-unit value. With the bottom plate scaled to 500 units, the signoff sim loop bench gave 49.9 degrees at ff_cold, 0.3 mA.

## Fix
The last set of sizes with Cc back at 300 units (about 560 pF) and its bottom plate scaled with it (3.24 pF, from the met3 area capacitance of Magic's sky130A technology file). A sweep of Cc from 200 to 500 units showed 300 as the best balance: fewer units starve the zero at ss_cold (48 degrees at 200), more load GATE at ff_cold (52.5 degrees at 400). r2 at 0.3 MOhm instead of 0.2 gave 48.5 degrees at ff_cold. With the fix, `signoff sim signoff/ventrack.toml loop` on the schematic gives a least phase margin of 55.5 degrees (ff_cold), 56.9 (ss_cold), 58.8 (ss_hot), 64.1 (tt) and 66.4 (ff_hot), with the least 0.1 to 20 mA crossover 55.2 kHz at ss_hot.
