# FB beside GATE in the core's routing

## Symptom
With the two-injection probe moved from the core's FB port to the gates of the five transistors on FB inside the extracted core (bench `loop_gates`), the least phase margin at ff_cold was 67.78 degrees at 0.15 mA, below the 70 degrees of the stretch row. The loop bench, with the probe at the port, read 71.0 degrees at the same load on the same netlists. Both were `signoff sim signoff/ventrack.toml` at ff_cold, on the drawn core, pass device and divider of the sign-off of 2026-12-25.

## Cause
FB and GATE were neighbours twice in the core's routing. In the channel of `layout/core.tcl` the tracks ran vin, vref, fb, gate, vss, nbias, pbias from the blocks up, and in the band along the error amplifier's top edge (`layout/ea.tcl`) the port tracks ran vin, vref, fb, gate, nbias, pbias, vss at 0.9 um pitch. The extracted core had 13.1 fF from FB to GATE. GATE follows FB with the amplifier's gain, so this capacitance feeds GATE back into FB in phase, a local loop around the amplifier. A probe at the core's FB port keeps that loop closed inside what it takes for the amplifier, so its margins are not those of the closed loop. A break at the gates opens every loop through the amplifier.

## Attempts
1. The core's channel in the order vin, vref, fb, vss, gate, nbias, pbias, so that VSS runs between FB and GATE. The extraction (`signoff extract signoff/core.toml core`) still had 6.1 fF from FB to GATE, which the band of the error amplifier carried. This step was not simulated on its own.
2. The same, and the amplifier's port band in the order vin, vref, fb, vss, gate, nbias, pbias. FB to GATE fell to 0.80 fF in the core and to 0.84 fF in the whole macro (`signoff extract signoff/ventrack_top.toml ventrack`). Other couplings of FB did not change (4.6 fF each to OUT1 and to the tail, inside the input pair's rows).

## Fix
Attempt 2. `signoff sim signoff/ventrack.toml loop_gates` of 2026-12-26 at each corner gives a least margin of 70.22 degrees at ff_cold (0.15 mA), 70.82 at ss_cold, 71.84 at ss_hot, 77.85 at tt and 77.89 at ff_hot. Over 20 mismatch samples at ff_cold (`--samples 20`, outside CI) the least is 68.68 degrees. The stage 1 gain of the core is unchanged at 35.27 dB at ss_hot (`signoff run signoff/core.toml`). The core, the pass device and the macro pass DRC and LVS.

The CI run of 2026-12-26 gives the same figures for rows `pm_gates` and `pm_gates_stretch`. With the probe at the port, the least margin fell from 70.87 to 70.21 degrees at ff_cold and from 79.0 to 77.9 at tt, so the coupling had raised the port probe's reading as well. The loop model, which leaves such couplings out, now agrees with the port probe on fu within 0.5% at every corner, against 4.0% before.
