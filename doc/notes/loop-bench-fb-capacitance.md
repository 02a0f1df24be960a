# FB capacitance read from the loop bench's probe

## Symptom
The loop bench printed `cfb_pf`, FB's capacitance at 200 kHz and 0.2 mA, and the README and the design review quoted it (1.46 pF at ff_cold). With Cff across the divider and the stage 2 current raised, it read 2.46 pF at ff_cold but 0.40 pF at ss_cold, and on one branch below zero at ss_cold and ss_hot, while the model's block runs gave 2.2 to 2.6 pF at every corner.

## Cause
The figure was imag(i/v)/ω of the voltage injection of the two-injection probe, taken from the current through the probe's source with the loop closed. That current carries the loop's own response through every path from GATE back to FB (13 fF of FB-to-GATE wiring in the core's channel among them), so it is not the capacitance of FB's input, and it moved with the loop gain at each corner.

## Fix
The loop bench no longer prints it. FB's own capacitance and Cff come from the model's block runs, which drive FB of a core copy with GATE held (`cfb` and `cff` in `model_parameters.csv`).
