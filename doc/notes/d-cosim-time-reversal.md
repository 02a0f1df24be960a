# Time reversal in the Icarus shim at the reset edge

## Symptom
After the loop margin changes, `signoff run signoff/ventrack.toml` of 2026-12-25 lost two of the 60 trim runs of `trim_error_mismatch` (tt samples 4 and 9). Their sweep deck printed `Error: time reversal (2.365e-08->2.30791268e-08) in Icarus Shim VPI!`, and the trim bench stops on any error line of ngspice. The regulation deck printed the same line in the same two samples. On the branch where only the error amplifier had changed, iq, regulation and startup printed it at tt.

## Cause
The trim pins start rst_n high for 20 ns and then pull it low (`benches/trim_pins.spice`), because Icarus sees no edge from a reset that is low from time zero. At that edge the logic in d_cosim moves on to the analog time of the step, and when ngspice then rejects the step and goes back about 0.6 ns, the logic is ahead of the analog part. The shim waits for the analog time to catch up, but it reports the step back as a time reversal whenever it is more than one tick of the logic's time precision, and trim_ctrl was compiled with a precision of 1 ps. Whether a step is rejected there depends on the whole circuit's first nanoseconds, so any change of the analog blocks can bring the message on or take it away.

## Fix
`logic/trim_ctrl.sv` has a time precision of 1 ns (`timescale 1ns/1ns`). The RTL has no delays, and the bridges have 1 ns edges, so nothing is lost. The 20 tt samples of the trim bench then ran clean (`signoff sim signoff/ventrack.toml trim --corner tt`, 2026-12-25), with codes from 15 to 23 and a largest trimmed error of 0.96 mV.
