# Stage 1 gain under its 46 dB budget

## Symptom
The row a1 of `signoff/core.toml` holds the stage 1 gain |v(out1)/v(fb)| at 10 Hz to at least 46 dB, measured by the stage1 bench with the loop closed through the pass device and divider at 20 mA. It reads 36.7 dB at tt, 35.4 at ss_hot and 37.2 at ff_cold on the schematic (`signoff sim signoff/core.toml stage1 --corner C --schematic`). On the extracted core it reads 36.4, 35.1 and 37.0 (`signoff run` on a copy of `signoff/core.toml` whose bias netlist carries Rs at its drawn size, W = 1.41, L = 84.6). The OUT1 pole sits at 1.3 to 1.7 MHz on the extracted core, above its 1 MHz budget.

## Cause
The load resistor Rl (res_high_po, W = 0.35, L = 800) runs from OUT1 to the replica diode node vr, which is held low in impedance by M8. It sets the output resistance of stage 1, so A1 is gm1·(Rl ‖ ro2 ‖ ro4) and not gm1/(gds2 + gds4). Rl was chosen so that G = β·A1·gm2 lands near 2.5 mS, which puts the crossover where the phase margin budget wants it. The 46 dB of the budget comes from PSRR ≈ β·A1, where the gain that counts is the intrinsic one, because VIN ripple moves the VDS of the pair and the mirror and not the node vr. The psrr bench prints it as a1_intrinsic_db: 57.5 dB at tt, and the PSRR row is met (52.6 dB at 1 kHz, tt).

## Fix
None yet, and the row stands open in `signoff/pending`. Raising A1 by 10 dB through Rl would triple G and the crossover with it, so gm2 would have to fall by the same factor for the loop to stay where it is.
