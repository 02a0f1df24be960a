# MIM multiplier dropped: Cc of 1.8 pF instead of 680 pF

## Symptom
The first loop runs at tt showed the unity-gain frequency climbing from 100 kHz at 0.1 mA to 680 kHz at 20 mA, with the phase margin falling to -5 degrees. A loop that tracks should hold its crossover nearly flat above 0.1 mA.

## Cause
The Cc array was written as one `sky130_fd_pr__cap_mim_m3_1` instance with `mf=380`. The kit's MIM subcircuit has no `mf` parameter, and ngspice in hsa mode ignored it without a message, so the array was a single 30 um x 30 um unit. With 1.8 pF the tracking zero sat far above the crossover and the loop crossed on two integrators.

## Fix
The array multiplier is given as `m=` on the instance. The kit's xschem symbol writes both `MF=@MF m=@MF`, so the netlisted track cell carries the right value. The loop bench prints `zc_20ma_khz`, which shows at once whether the zero is where it should be (57 kHz at tt in the sign-off run of 2026-12-24, with Cc of 300 units).

The symptom's figures come from the loop bench as it stood at that step of the design.
