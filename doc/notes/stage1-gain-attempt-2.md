# Stage 1 gain, attempt 2: Rl in res_high_po, 40 uA tail

One of three recorded attempts on row a1 of `signoff/core.toml`. The runs, the first cut and the table of figures are in `doc/notes/stage1-gain-below-budget.md`.

This attempt repeats attempt 1 with Rl as res_high_po, 1900 squares (1.9 MOhm), and a 40 uA tail to pay for the 33 fF that Rl now puts on OUT1. Every row of `signoff/ventrack.toml` is met at the five corners on the schematic, the mismatch rows included, and only the rows in `signoff/pending` stay open. G = β·A1·gm2 is 2.98 mS at tt, 1.93 at ss_hot and 3.97 at ff_cold, against 2.70, 1.96 and 3.48 in the first cut, with gm2 at 13.6 to 19.8 uS. The margins are thin in three places:

- A1 is 0.6 dB above the limit at ss_hot.
- The OUT1 pole is 1.07 MHz on the schematic at ss_hot. The first cut lost a third of its pole to extraction, so the drawn core can fall near 0.8 MHz unless OUT1's wiring stays short.
- Iq is 110.6 uA against 120.

These are the device changes of attempt 2 from the first cut:

| Device | First cut | Attempt 2 |
|---|---|---|
| M3, M4 | W = 10, L = 4, nf = 1 | W = 40, L = 6, nf = 2 |
| M5a, M5b | W = 20, nf = 4 (L = 16) | W = 80, nf = 16 (L = 16) |
| Rl | res_high_po W = 0.35, L = 720 | res_high_po W = 0.35, L = 1900 |
| M6 | W = 10, L = 2, gate on out1 | W = 5, L = 2, gate on g6 |
| M7 | W = 40, nf = 10 (L = 16) | W = 8, nf = 2 (L = 16) |
| M8 | gate and drain on vr | gate and drain on r8 (W = 2, L = 2) |
| Rg (new) | | res_high_po W = 0.35, L = 140, out1 to g6 |
| Rr (new) | | res_high_po W = 0.35, L = 350, vr to r8 |
| M16 (new) | | nfet W = 10, L = 16, nf = 2, g6 to vss, gate nbias |
| M17 (new) | | pfet W = 20, L = 16, nf = 5, vin to out1, gate pbias |
