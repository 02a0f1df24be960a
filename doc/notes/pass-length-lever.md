# Longer pass device and Mc as a loop lever

The loop's crossover is fu ≈ G·N_eff/(2π·Co) with N_eff = gmp·Rc. At L = 0.5 um the pass device's gmp rises with its VDS through drain-induced barrier lowering, while Mc sits at VDS = 0 and gets none of it. N_eff is therefore highest at ff_cold (VDS = 1.8 V) and lowest at ss_cold (0.5 V), and that spread is a large part of why ff_cold runs out of margin at light load while ss_cold runs out at full load. We lengthened the pass device and Mc together, with W and finger counts unchanged, to see how much of the spread a longer L takes out and what it costs.

## How it was run

The committed sources were not touched. Every L has its own folder under `build/lever/` with four edited copies:

| File | Made from | Change |
|---|---|---|
| `core.spice` | `build/extracted/core.spice` from `signoff extract signoff/core.toml core` | l of the four w=20 pfet_g5v0d10v5 devices on the chain vin, xtrack_m1, xtrack_m2, xtrack_m3, xtrack_x (X250, X231, X483 and X87 in this extraction) |
| `track.spice` | `build/track.spice` | L of XMc1 to XMc4, so the core's schematic agrees with the edited extraction |
| `pass.spice` | `build/pass.spice` | L of XMp (mult=100 kept) |
| `ventrack.toml` | `signoff/ventrack.toml` | core gets `extracted` pointing at the edited copy, core and pass take the two edited schematics, and one bench `model_sweep` is added |

The added bench is the `model_sweep` of `datasheet/ventrack.toml` (the model bench with `--no-offset` on the 19 loads from 0 to 20 mA). It is there because the `model` bench runs at 0, 0.1, 2 and 20 mA only, and N_eff and the gate capacitance are wanted at 0.2 mA. Junction areas and the extracted wiring stay as drawn today for L = 0.5, and the pass device's schematic carries no wire load, so any extra gate wiring from a longer drawn device is not in these figures.

At each L the benches were run in this order, on 2026-12-25, with `set num_threads=1` in every deck (L stands for 0.5, 0.65 or 0.8):

```
signoff sim build/lever/lL/ventrack.toml model --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 2 --samples 0 --out build/lever/lL/model
signoff sim build/lever/lL/ventrack.toml model_sweep --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 2 --samples 0 --out build/lever/lL/model_sweep
signoff sim build/lever/lL/ventrack.toml loop --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 2 --samples 0 --out build/lever/lL/loop
signoff sim build/lever/lL/ventrack.toml dropout --corner ss_hot -j 2 --samples 0 --out build/lever/lL/dropout
```

So the model's figures at each L were on record before that L's loop bench was started. The L = 0.5 runs reproduce the sign-off figures (53.73 degrees at ff_cold, 57.6 kHz at ss_hot, 170 mV of dropout), which checks the scratch route.

## Figures

Model rows are the `model` bench (loads 0, 0.1, 2 and 20 mA), transistor rows the `loop` bench (14 loads from 0 to 20 mA). N_eff and the gate capacitance come from `model_parameters.csv` of `model_sweep` at 0.2 mA, with N_eff = gmp·rc and the pass gate as cgs + cgd. Every least fu over 0.1 to 20 mA falls at 0.1 mA.

| Figure | L = 0.5 (today) | L = 0.65 | L = 0.8 |
|---|---|---|---|
| Least phase margin, tt, model | 62.9 deg at 0.1 mA | 63.5 at 0.1 | 64.2 at 0.1 |
| Least phase margin, tt, transistors | 63.2 at 0.2 | 64.0 at 0.2 | 64.5 at 0.2 |
| Least phase margin, ss_hot, model | 59.3 at 20 | 59.4 at 20 | 59.2 at 20 |
| Least phase margin, ss_hot, transistors | 59.1 at 20 | 59.3 at 20 | 59.1 at 20 |
| Least phase margin, ss_cold, model | 55.8 at 20 | 56.9 at 20 | 58.1 at 20 |
| Least phase margin, ss_cold, transistors | 55.6 at 20 | 56.8 at 20 | 57.9 at 20 |
| Least phase margin, ff_cold, model | 54.0 at 0.1 | 55.9 at 0.1 | 57.8 at 0.1 |
| Least phase margin, ff_cold, transistors | 53.7 at 0.2 | 56.6 at 0.2 | 58.5 at 0.2 |
| Least phase margin, ff_hot, model | 64.3 at 0.1 | 64.7 at 0.1 | 64.9 at 0.1 |
| Least phase margin, ff_hot, transistors | 62.8 at 0.5 | 64.1 at 0.3 | 64.1 at 0.3 |
| Least fu, tt, model / transistors | 109.2 / 110.1 kHz | 102.6 / 103.4 | 96.9 / 97.6 |
| Least fu, ss_hot, model / transistors | 57.5 / 57.6 | 57.3 / 57.5 | 56.8 / 57.1 |
| Least fu, ss_cold, model / transistors | 78.0 / 78.3 | 78.5 / 78.9 | 76.2 / 76.6 |
| Least fu, ff_cold, model / transistors | 162.5 / 165.8 | 152.6 / 154.5 | 141.3 / 142.8 |
| Least fu, ff_hot, model / transistors | 103.0 / 103.9 | 96.2 / 97.2 | 91.9 / 92.8 |
| N_eff at 0.2 mA, ff_cold | 432.6 | 386.1 | 350.3 |
| N_eff at 0.2 mA, ss_cold | 298.7 | 303.0 | 295.1 |
| N_eff ratio, ff_cold over ss_cold | 1.45 | 1.27 | 1.19 |
| fu at 0.2 mA, ff_cold over ss_cold, transistors | 2.20 | 1.99 | 1.88 |
| Pass gate cgs + cgd at 0.2 mA, ff_cold | 1.94 pF | 2.37 | 2.83 |
| Dropout at 20 mA, ss_hot | 170.4 mV | 238.9 | 296.6 |
| DC loop gain at 20 mA, ss_hot | 94.2 dB | 86.9 | 80.4 |

On the 19-load grid of `model_sweep` the model finds ff_cold's least margin a little lower and between the model bench's loads (52.6 degrees at 0.3 mA, 55.5 at 0.15 and 57.4 at 0.15), so at 0.65 and 0.8 um the model reads about a degree below the transistors there. The model's fu stays within 2% of the transistors' at every L and corner (`ugf_error_pct`).

## What the figures show

The lever helps both cold ends at once. On the transistors, ff_cold gains 2.9 degrees at 0.65 um and 4.8 at 0.8 um, and ss_cold gains 1.2 and 2.3. The ff_cold gain follows N_eff, which falls 19% at 0.8 um while ss_cold's stays within 1.5%, so the spread of N_eff between the cold corners drops from 1.45 to 1.19. At ss_cold the crossover at 20 mA falls faster than the tracking zero (fu over zc goes from 1.80 to 1.94), which is where its margin comes from. The change of least margin that the model predicted is within a degree of the transistors' at every corner and L.

It does not reach the new rows by itself. At 0.8 um the least margin is still 57.9 degrees at ss_cold and 58.5 at ff_cold, and ss_hot at 20 mA stays at 59.1 degrees for every L, which is also under 60 today. The least fu at ss_hot holds, falling 0.5 kHz at 0.8 um to 57.1 kHz, above the 55 kHz of `ugf_floor`. The fu spread at 0.2 mA between the cold corners is 1.88 at 0.8 um against the 1.6 of the budget.

The cost is mostly dropout. It grows faster than L (a linear scaling from 170 mV would give 221 and 272 mV), and at 0.8 um it leaves 3.4 mV under the 300 mV limit, less than the up to 10 mV that the drawn VOUT bus will take. At 0.65 um there are 61 mV to spare. The pass gate capacitance at 0.2 mA rises 22% and 46%, and at 20 mA and ff_cold it is 3.2 and 3.9 pF against 2.6 today. The DC loop gain at 20 mA and ss_hot falls by 7 and 14 dB, still far above the 55 dB row, because the pass device needs more VSG there (GATE at 0.89, 0.73 and 0.59 V) and sits nearer triode at VDS = 0.5 V. The light-load fu falls by 6 to 14% at the fast and typical corners.
