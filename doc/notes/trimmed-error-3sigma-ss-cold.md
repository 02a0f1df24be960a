# Trimmed error at ss_cold, mean plus 3 sigma

## Symptom
In `signoff run signoff/ventrack.toml` of 2026-12-25 with the loop margin levers, the stretch row `trim_error_mismatch_3sigma` read 4.509 mV at ss_cold against 4.5 mV. Before the levers it read 4.39 mV. The row it stretches, `trim_error_mismatch`, holds in every sample, the largest 3.62 mV (3.64 before).

## Cause
The trimmed error at ss_cold is the drift of VOUT from the trim point (27 C, 3.3 V) to -40 C and 2.3 V, plus what the search leaves of its last step. The model bench gives a drift of -2.54 mV at 2 mA (-2.64 before), most of it stage 1's systematic offset, which changes with VIN. The search leaves up to half an LSB (about 1 mV) on top, spread over the samples. Over the 20 ss_cold samples the error has a mean of 2.65 mV and a σ of 0.62 mV, so the mean plus 3σ sits at 4.51 mV. The largest sample moved by 0.02 mV with the levers, and the σ of 20 samples is itself known to about ±16%, so the statistic moved by about its own uncertainty.

## Fix
None applied. The drift would fall with a higher stage 1 gain, which is the core's open row `a1`, or with a trim point nearer the corner's VIN, which the trim plan does not allow. The stretch row gates nothing and is listed in `signoff/pending`.
