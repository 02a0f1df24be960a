# DC current in Rl with M6 at L = 1

## Symptom
M6 went to L = 1 to take its gate off OUT1 (48 fF at W = 10, L = 2). With M6 at W = 5.5 and the replica M8 at L = 1, W = 1.75, the DC current in Rl on the extracted core grew at two corners. At ss_hot it ran from 6.2 nA at no load to 16.1 nA at 20 mA, against 6.0 to 7.8 nA (in the other direction) in the first cut. At ff_cold it reached 3.5 nA at 20 mA against 1.4 nA at most. gm2 also rose 1.40 times at ff_cold, at the top of the 1.30 to 1.40 that the loop model asks for, while the stage 2 current rose exactly 1.40 times (14 fingers of M7 for 10).

The current is (OUT1 − vr) times the conductance of Rl, from the operating point of the OUT1 split deck (`out1-pole-stage2-rows.md`) at 0, 0.1, 2 and 20 mA.

## Cause
OUT1 sits at M6's VGS with its drain on GATE, and vr at M8's VGS with its drain on its own gate, near 0.9 V. GATE moves from 0.75 V (ss_cold, 20 mA) to 3.0 V (ff_hot, no load), and at L = 1 the drain-induced barrier lowering of M6 turns that into OUT1 movement. M6 alone at 7.4 uA (tt) moved its VGS by 3.9 mV as its drain went from 1.0 to 2.7 V, against 1.1 mV at L = 2 and 11.7 mV at L = 0.8. On top of that, the kit scales the Vt shift of a corner by 0.8/L + 0.9 and by a narrow-width term of each finger, which differs between M6's fingers and M8, so the ss and ff corners pull OUT1 and vr apart by a few millivolts. The higher gm2 comes from the short channel too. At W/L = 7 and 7.4 uA (tt), M6's gm/ID is 12.8 /V at L = 1 against 11.8 /V at L = 2.

## Fix
L = 1 stays, since M6 at L = 2 would put about 35 fF back on OUT1. M6 is W = 5.3, which brings gm2 to 1.32 to 1.38 times the first cut's over the five corners (model bench). M8 is W = 1.66, 10% wider than M6's current density asks, so that vr sits a little above the balanced point and the load range at tt is centred near zero. No single M8 width holds the current at every corner, because ss_hot wants vr higher and ff_cold lower.

| Corner | DC current in Rl, 0 to 20 mA (nA), first cut | Now | Offset it leaves at the input, I/gm1 (uV), first cut | Now |
|---|---|---|---|---|
| tt | −5.2 to −4.2 | −3.5 to 1.1 | 56 | 21 |
| ss_hot | −7.8 to −6.0 | 3.2 to 13.2 | 103 | 99 |
| ff_cold | −1.4 to −0.5 | −2.4 to 1.3 | 12 | 12 |

The current at ss_hot and 20 mA stays above the first cut's, but gm1 has nearly doubled, so the offset it leaves at FB is no larger at any of the three corners. VOUT at 2 mA and tt in the regulation bench is 1.80219 V, against 1.80264 V before.
