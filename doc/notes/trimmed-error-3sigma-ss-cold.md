# Trimmed error at ss_cold, mean plus 3 sigma

## Symptom
In the first `signoff run signoff/ventrack.toml` with the loop margin levers (2026-12-25, stage 1 mirror at W = 10), the stretch row `trim_error_mismatch_3sigma` read 4.509 mV at ss_cold against 4.5 mV. Before the levers it read 4.39 mV. The row it stretches, `trim_error_mismatch`, held in every sample, the largest 3.62 mV.

## Cause
The trimmed error at ss_cold is the drift of VOUT from the trim point (27 C, 3.3 V) to -40 C and 2.3 V, plus what the search leaves of its last step. The model bench gave a drift of -2.54 mV at 2 mA, most of it stage 1's systematic offset, which changes with VIN. The search leaves up to half an LSB (about 1 mV) on top, spread over the samples. Over the 20 ss_cold samples the error had a mean of 2.65 mV and a σ of 0.62 mV, so the mean plus 3σ sat at 4.51 mV. The σ of 20 samples is itself known to about ±16%, so the statistic had moved by about its own uncertainty.

## Fix
No change was made for this row. After the stage 1 mirror was widened for PSRR (`doc/notes/psrr-hot-low-vin-mirror.md`), the same row read 4.30 mV (mean 2.82 mV, largest sample 3.73 mV), while the model's drift at ss_cold grew to -2.74 mV. The row is met, but the figure shows that it rests on the spread of 20 samples more than on the design, and it will move again with any change of stage 1.
