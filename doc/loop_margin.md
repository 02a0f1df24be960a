# Loop margin

The loop now holds at least 71.3 degrees of phase margin over 0 to 20 mA at every sign-off corner on the extracted core, against 53.7 degrees before. Four changes did it, each sized with the loop model before the transistors were run:

| Change | Block | What it acts on |
|---|---|---|
| Cff, 26 cap_mim_m3_2 units (about 47 pF at tt) from VOUT to FB | divider | a lead across the divider's upper part, a zero near 1/(2π·Rup·Cff) and a pole 1/β higher, which lifts the phase at fu at every corner |
| Cc as 215 stacked MIM units (793 pF at tt, 1.4 times before), GATE on the middle plate | track | the tracking zero at 20 mA (fu/zc) and the bottom plate on GATE at light load |
| Mc as three series units instead of four (N = 300) and stage 2 at 1.4 times the bias current | track, ea | Rc falls by a quarter and gm2 rises to match, so fu stays while the gate pole 1/(2π·Rc·C) rises |
| A 21 uA tail with Rl shortened to 416 um, M6 at W = 5.3, L = 1, and the mirror M3/M4 at W = 20 | ea | the OUT1 pole, 2.29 times higher with A1 held, and PSRR kept at 2.3 V and 125 C |

This page tells how the margin was split before the change, what each lever was predicted to give, and what the transistors gave.

## Where the margin went

`doc/loop_split_before.md` splits fu into its factors and the margin into the lag of each part of the loop, on the block runs of the design before these changes (`make model-sweep` and `model/split.py`, 2026-12-25). Two ends were short, both at -40 C.

At ff_cold and light load (52.6 degrees at 0.3 mA in the model) the tracking part alone gave 89.6 degrees, because the tracking zero sits far below fu there. GATE's capacitance took 28.3 degrees of it, with the gate pole only 1.85 times above fu, and the OUT1 pole took another 7.1. Of the 5.8 pF on GATE, 3.0 pF was the Cc bottom plate, 1.3 pF the pass device's Cgs and 0.8 pF the core's own. The pass device's Cgd counts almost bare, because Co holds VOUT at fu and leaves Cgd no Miller gain.

At ss_cold and 20 mA (55.8 degrees) the tracking zero was only 1.81 times under fu, so the tracking part gave 62.4 degrees, and the OUT1 pole took 4.8 of it. GATE's capacitance costs little there, since Rc is only 4 kOhm.

Between the two cold corners fu differed 2.17 times at 0.2 mA. G = β·A1·gm2 made 1.70 of it, almost all of it through gm2 (1.38) and A1 (1.23), which follow the bias resistor's sheet resistance. N_eff = gmp·Rc made 1.45, through the pass device's drain-induced barrier lowering at its higher VDS at 3.6 V and through Rp, which shunts Mc at light load and follows the res corner. Mc alone is about as large as Rp (204 kOhm at tt) at 0.1 mA.

## Levers and their predictions

Each lever was applied to the block parameters of that sweep by `model/levers.py` (`python3 model/levers.py <sweep> --before-cff`), which scales the parameters that the lever changes and runs the loop model at every load. These predictions were on record before the transistor runs in the right-hand columns. Least margin over 0 to 20 mA in degrees, and the least fu over 0.1 to 20 mA:

| Lever | tt | ss_hot | ss_cold | ff_cold | ff_hot | Least fu (kHz) | Transistors: least margin, least fu |
|---|---|---|---|---|---|---|---|
| none (the design before) | 62.2 | 59.3 | 55.8 | 52.6 | 61.7 | 57.5 | 63.2, 59.1, 55.6, 53.7, 62.8; 57.6 |
| Cff, 26 units | 70.0 | 69.3 | 66.6 | 60.7 | 69.4 | 59.0 | 70.4, 68.9, 66.0, 60.6, 69.8; 59.2 |
| Stacked Cc at 1.6 times, 3.66 fF of plate per pF | 61.8 | 67.8 | 64.8 | 53.2 | 62.5 | 57.2 | not run alone |
| OUT1 pole 2.5 times higher | 65.0 | 61.6 | 58.7 | 56.3 | 64.3 | 57.5 | not run alone |
| N = 300 with gm2 1.35 times | 60.6 | 53.7 | 50.1 | 56.9 | 63.9 | 58.8 | not run alone |
| gm2 free of the res corner | 62.2 | 61.1 | 57.6 | 56.4 | 64.8 | 65.6 | not built |
| All four, Cc at 1.6 times | 76.4 | 75.4 | 73.4 | 70.0 | 76.6 | 60.4 | 78.4, 74.8, 74.1, 70.3, 78.5; 58.9 |
| All four, Cc at 1.4 times | 77.4 | 73.1 | 71.1 | 71.2 | 77.5 | 60.5 | 79.4, 72.5, 71.8, 71.6, 79.4; 59.0 |
| All but Cff, Cc at 1.6 times | 68.7 | 65.4 | 62.7 | 61.7 | 69.0 | 58.7 | not run |
| All four and gm2 free of the res corner | 77.4 | 76.1 | 74.1 | 73.8 | 79.0 | 69.7 | not built |

The transistor figures are the loop bench on the extracted core at the five corners (`signoff sim signoff/ventrack.toml loop --samples 0`, 2026-12-25), in the order of the columns. The runs with all four levers also carry the pass device's estimated wire loads, which the prediction did not. The longer pass device and Mc, the fourth lever of the plan, was predicted and run on its own in `doc/notes/pass-length-lever.md`. It helps both cold ends by 1 to 5 degrees at L = 0.65 to 0.8 um, but costs up to 126 mV of dropout and leaves ss_hot at 59.1 degrees, so it was not taken.

A G that does not follow the res corner was not built. Every resistor of the kit moves with the same res corner (res_high_po by 14.8%, the n-diffusion resistor by 10%), and a current free of resistors needs a clocked or a specific-current reference, which would bring its own process spread. The model gives it about 2.6 degrees at ff_cold on top of the four levers.

The three built levers were each judged at both cold ends at once, with `ugf_floor` at ss_hot as the bound. The N = 300 step alone cuts ss_cold because Rc falls and the zero rises with it, so it only comes with the larger Cc. Cff was found after the other three had been given to the blocks, and with it in place the model moved Cc from 1.6 to 1.4 times, which trades 2.3 degrees at ss_cold for 1.2 at ff_cold. The transistors gave 70.3 and 74.1 degrees at 1.6 times and 71.6 and 71.8 at 1.4 times, so 215 units were kept.

## After

The runs in the table above were made before the stage 1 mirror was widened from W = 10 to W = 20, which a review run of the psrr bench at the crossings called for (38 dB at 2.3 V and 125 C, `doc/notes/psrr-hot-low-vin-mirror.md`). The wider mirror adds capacitance to OUT1, and the OUT1 pole fell from 2.57 to 2.29 times the first cut's. On the transistors (`signoff run signoff/ventrack.toml`, 2026-12-25) the least margin is then 79.3, 72.4, 71.4, 71.3 and 79.3 degrees at tt, ss_hot, ss_cold, ff_cold and ff_hot, and the least fu 59.3 kHz at ss_hot.

`doc/loop_split.md` is the same split on the present design (`make model-sweep` and `make loop-split`, 2026-12-25). At ff_cold the model's least margin is 70.7 degrees at 0.15 mA. GATE's capacitance still takes 24.7 degrees there, with the gate pole 2.17 times above fu, the OUT1 pole takes 2.9 and Cff gives back 8.4. At ss_cold and 20 mA fu is 2.11 times above the tracking zero, the tracking part gives 65.9 degrees, Cff adds 8.7 and the OUT1 pole costs 2.3.

Two budgets of the plan were not reached, and the rows hold without them. The spread between the cold corners did not narrow: fu still differs 2.27 times at 0.2 mA (G 1.66, N_eff 1.45), against the plan's 1.6, because none of the built levers separates the corners. The gate pole sits at 2.17·fu at ff_cold, 0.15 mA, against the plan's 2.6·fu. In both cases the lead of Cff makes up for the difference.

The drawn regulator and the 50 mA variant will add to GATE and FB. In the model on the same block runs, 1 pF more on GATE costs 3.3 degrees of least margin at ff_cold and 2.5 to 2.7 at tt and ff_hot, and 1 pF more on FB costs about 0.4 degrees at every corner.
