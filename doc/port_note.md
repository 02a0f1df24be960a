# Port note: pole-zero tracking on the SKY130 5 V devices

ventrack is compensated by pole-zero tracking, after section 3 of "Pole-Zero Tracking Frequency Compensation for Low Dropout Regulator" (Kwok and Mok). A series RC hangs from GATE, the output of the second stage, and its resistor is the triode PMOS Mc, whose gate is GATE. As the load rises, Mc's resistance Rc falls along with the pass device's output resistance r_o, so the zero 1/(2π·Rc·Cc) follows the output pole 1/(2π·r_o·Co). The paper's regulator was built in a 0.35 um digital CMOS process. ventrack is built from the kit's 5 V devices (pfet_g5v0d10v5 for the pass device and Mc) and gives 1.8 V at up to 20 mA from a VIN of 2.3 to 3.6 V into 1 uF.

The figures for the pass device and Mc come from the lambda bench, `datasheet/lambda.spice`, run by `make lambda` on 2026-12-25 (`signoff sim datasheet/ventrack.toml lambda --corner C` at tt, ss_hot, ss_cold, ff_cold and ff_hot, with the schematic pass device). The tables are the output of `datasheet/lambda_table.py` for that run. They are listed by pass current, which is the load plus the divider current. Loop figures come from the sign-off run of 2026-12-25 (`signoff run signoff/ventrack.toml`). Its loop bench gives fu, the phase margin and the tracking zero at each load, and its model bench gives Cc, r2, G and the capacitance on GATE from the block runs at each corner.

## Load range

The paper simulates its regulator from 0 uA to 100 mA (section 3 and the abstract). Its loop bandwidth stays in the order of 1 kHz and varies 2.3 times over that range, with a DC gain of at least 72 dB and a phase margin of at least 86 degrees. Its measurements (section 4) step the load from 10 to 100 uA and from 10 to 100 mA. The paper's text does not say what current the pass device carries at the 0 uA end.

ventrack splits its range in two. The phase margin must hold from 0 to 20 mA, while the unity-gain frequency (fu) rows, at least 50 kHz and a largest-to-least ratio of at most 4, cover 0.1 to 20 mA. In the sign-off run the ratio is 2.28 at tt and 2.93 at worst (ff_hot), and the least phase margin is 71.35 degrees (ff_cold, at 0.2 mA).

The no-load end is where tracking breaks down. The pass current never falls below the divider current, which the lambda bench measures at 41.7 uA (ss_hot) to 59.3 uA (ff_cold). At that floor the pass device runs at 0.55 to 1.05 V of VSG, in weak to moderate inversion, with gmp/I_D of 15 to 24 per volt. At 20 mA gmp/I_D is down to 2.6 to 5.0 per volt, so gmp rises only 70 to 91 times from the floor to 20 mA while the current rises 340 to 480 times.

| Corner | Divider floor (uA) | gmp, 20 mA over floor |
|---|---|---|
| tt | 49.7 | 85 |
| ss_hot | 41.7 | 84 |
| ss_cold | 45.4 | 70 |
| ff_cold | 59.3 | 71 |
| ff_hot | 54.4 | 91 |

Rc follows 1/gmp. Mc alone would reach 250 to 490 kOhm at the floor, which brings the gate pole 1/(2π·(Rc ‖ r2)·cpar), with cpar the capacitance on GATE and the Cc bottom plate, close to the crossover. At tt the 428 kOhm of Mc alone, r2 of 2.85 MOhm and 5.2 pF of cpar at no load (model bench) would put that pole near 82 kHz, only 1.3 times above the 61 kHz crossover. Rp (res_high_po, W = 0.35, L = 150, about 0.15 MOhm) is placed across Mc to bound the branch at 94 to 117 kOhm, which lifts the pole to about 285 kHz at tt. Rp carries more of the branch current than Mc below about 0.1 mA of pass current at the ss corners, between 0.1 and 0.2 mA at tt and up to just above 0.2 mA at the ff corners. Below that current the zero stops following the pole.

Above the output pole and the zero, the loop gain is about G·(Rc ‖ Rp)·gmp/(s·Co), with G = β·A1·gm2, so fu follows the product (Rc ‖ Rp)·gmp in the table under K below. At tt that product is 318 to 409 from 2 to 20 mA and 107 at the floor. The loop bench at tt gives the same shape: fu is 61.1 kHz at no load, 122.7 kHz at 0.1 mA, 280 kHz at 2 mA and 217 kHz at 20 mA. With G = 3.63 mS from the model bench, the estimate gives 62 kHz at no load but falls about 15% short at 2 and 20 mA (237 and 184 kHz). Most of the difference is Cff's lead, which the estimate leaves out. With Rup of 14 kOhm and Cff of 47 pF (model bench) its zero sits near 240 kHz at tt, so it adds little to the gain at no load and 14 to 19% at 217 to 280 kHz. A regulator at no load only has to be stable, so the phase margin row runs to 0 mA while the fu rows start at 0.1 mA.

## Device voltage

VIN runs from 2.3 to 3.6 V. In dropout and during start-up the loop saturates and stage 2 pulls GATE toward ground, so the pass device's gate oxide can see the whole of VIN. Its source-drain path sees VIN − 1.8 V in regulation and the whole of VIN before VOUT has risen. Stage 2 drives GATE from 0.75 V (20 mA, ss_cold) to 0.55 V below VIN (no load, ff_hot), and stage 1, the bias and the slew assist also sit across VIN. Every device that touches VIN must therefore stand 3.6 V, twice the rating of the 1.8 V devices, and all of ventrack uses the 5 V devices.

We looked for the kit's ratings under `PDK_ROOT` (model files, Magic tech file, KLayout decks and xschem symbols) and found no table of maximum voltages. The kit marks the 1.8 V boundary in other ways. KLayout's layer definitions describe the hvi layer as the high-voltage layer for voltages above 1.8 V, and the KLayout LVS deck sorts PMOS gates into 1.8 V (`pgate_1p8v`) and 5 V (`pgate_5p0v_hv`) devices. The device names carry the same ratings (pfet_01v8 against pfet_g5v0d10v5). The kit's model files give an oxide thickness (toxe) of 4.23 nm for pfet_01v8 and 11.75 nm for pfet_g5v0d10v5.

A 1.8 V design was not simulated. Its costs follow from the ratings:

- A VIN limit does not help, because 1.8 V out with 300 mV of dropout needs at least 2.1 V in, which is already above the rating.
- Every branch across VIN would need two devices in series with a mid-rail bias. A stacked pass device splits the dropout between two devices, so each must be about twice as wide, and Mc would have to copy the stack to keep tracking. GATE would also need a clamp to hold VSG below 1.8 V during start-up.
- The thin oxide is 2.8 times thinner, so a gate of the same area puts 2.8 times the capacitance on GATE, where cpar sets the light-load phase margin at ff_cold. A shorter device would win some of that back, at the cost of a larger λ.
- Gate leakage through 4.23 nm of oxide would load GATE, a high-impedance node. The kit's models set igcmod and igbmod to 0 for both devices, so ngspice shows no gate current, and this cost could not be measured.
- The thresholds of the two devices were not compared. The 5 V pass device needs 1.17 to 1.55 V of VSG at 20 mA (lambda bench), so at ss_cold stage 2 must pull GATE down to 0.75 V.

## K in Rc = K·r_o

The paper cancels the output pole exactly. With Rc = K·r_o and Cc = Co/K (section 3, equations 6 and 7), the zero lands on the pole at every load. ventrack keeps the tracking law but not the exact cancellation. With Co = 1 uF and Cc of about 793 pF at tt (215 stacked units, each a cap_mim_m3_1 under a cap_mim_m3_2 on one footprint), Co/Cc is about 1260, and Rc would have to be 1260·r_o. That is 0.35 MOhm at 20 mA and tt, where r_o is 278 Ohm. With the 5.9 pF of cpar that the model bench finds at that load and r2 of 2.5 MOhm, the gate pole would then sit near 87 kHz, below the 217 kHz crossover that the loop bench measures at 20 mA and tt.

As built, Mc is three units of W = 20, L = 0.5 in series (W/L = 13.3) and the pass device is 100 fingers of W = 20, L = 0.5 (W/L = 4000), so N = 300. The design sets N, and K is whatever follows from it. The measured values of Rc and K are given below, for Mc alone and with Rp across it.

Rc (kOhm), Mc alone / with Rp

| Pass current | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| floor | 427.9 / 111.2 | 349.5 / 116.8 | 247.8 / 97.49 | 440.5 / 99.62 | 486.8 / 109.1 |
| 50 uA | 425.5 / 111 | 295 / 110 | 226.5 / 94.01 | 522.5 / 103.3 | 528.6 / 111.1 |
| 100 uA | 219 / 89.1 | 157.6 / 83.04 | 120.9 / 69.01 | 262.1 / 86.33 | 271.6 / 92.64 |
| 200 uA | 115.8 / 65.38 | 87.33 / 58.32 | 66.89 / 47.23 | 134.1 / 65.69 | 143.1 / 70.91 |
| 500 uA | 52.52 / 38.91 | 42.62 / 34.29 | 32.5 / 27.03 | 57.81 / 39.89 | 64.56 / 44.25 |
| 1 mA | 30.17 / 25.12 | 25.93 / 22.59 | 19.67 / 17.53 | 31.81 / 25.51 | 36.91 / 29.24 |
| 2 mA | 17.96 / 16.05 | 16.3 / 14.91 | 12.3 / 11.43 | 18.13 / 15.89 | 21.85 / 18.91 |
| 5 mA | 9.516 / 8.949 | 9.166 / 8.711 | 6.875 / 6.593 | 9.108 / 8.506 | 11.46 / 10.6 |
| 10 mA | 6.085 / 5.848 | 6.045 / 5.844 | 4.523 / 4.399 | 5.633 / 5.397 | 7.266 / 6.909 |
| 20 mA | 3.99 / 3.887 | 4.003 / 3.914 | 3.005 / 2.95 | 3.599 / 3.501 | 4.731 / 4.577 |

K = Rc/r_o, Mc alone / with Rp

| Pass current | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| floor | 9.9 / 2.6 | 7.9 / 2.6 | 8.2 / 3.2 | 14.6 / 3.3 | 10.3 / 2.3 |
| 50 uA | 9.9 / 2.6 | 7.9 / 3.0 | 8.2 / 3.4 | 14.7 / 2.9 | 10.3 / 2.2 |
| 100 uA | 9.8 / 4.0 | 8.3 / 4.4 | 8.4 / 4.8 | 14.2 / 4.7 | 10.4 / 3.5 |
| 200 uA | 9.9 / 5.6 | 8.9 / 5.9 | 8.9 / 6.3 | 13.8 / 6.7 | 10.6 / 5.2 |
| 500 uA | 10.3 / 7.6 | 10.2 / 8.2 | 9.8 / 8.2 | 13.4 / 9.2 | 11.1 / 7.6 |
| 1 mA | 10.6 / 8.9 | 11.9 / 10.4 | 10.9 / 9.8 | 13.2 / 10.6 | 11.8 / 9.3 |
| 2 mA | 11.1 / 9.9 | 14.3 / 13.1 | 12.6 / 11.7 | 13.0 / 11.4 | 12.5 / 10.8 |
| 5 mA | 11.9 / 11.2 | 19.8 / 18.8 | 16.2 / 15.5 | 12.7 / 11.9 | 13.4 / 12.4 |
| 10 mA | 12.7 / 12.2 | 28.3 / 27.3 | 21.2 / 20.7 | 12.7 / 12.1 | 14.3 / 13.6 |
| 20 mA | 14.4 / 14.0 | 50.8 / 49.7 | 31.2 / 30.6 | 13.1 / 12.7 | 15.7 / 15.2 |

K of Mc alone is 10 to 16 at tt and the ff corners, so the zero sits (Co/Cc)/K, about 90 to 140 times with each corner's Cc (below), above the output pole. At 20 mA and tt, r_o = 278 Ohm puts the output pole near 570 Hz, and Rc ‖ Rp = 3.89 kOhm with the model bench's 792 pF puts the zero at 51.7 kHz. The loop bench measures that zero at 51.2 kHz (`zc_20ma_khz`), between the output pole and the 217 kHz crossover. At no load the same check gives 1.81 kHz from the lambda bench against 1.78 kHz in the loop bench (`zc_0ma_khz`).

The MIM corner moves Cc by about 12%, to 885 pF at the ss corners and 704 pF at the ff corners in the model bench. With each corner's own Cc, Rc ‖ Rp from the lambda bench gives the loop bench's zero within 2% at every corner:

| Corner | Cc (pF) | Zero at 20 mA, lambda bench (kHz) | `zc_20ma_khz` | Zero at the floor, lambda bench (kHz) | `zc_0ma_khz` |
|---|---|---|---|---|---|
| tt | 792 | 51.7 | 51.2 | 1.81 | 1.78 |
| ss_hot | 885 | 46.0 | 45.5 | 1.54 | 1.52 |
| ss_cold | 885 | 61.0 | 60.1 | 1.85 | 1.82 |
| ff_cold | 704 | 64.6 | 63.9 | 2.27 | 2.23 |
| ff_hot | 704 | 49.4 | 49.1 | 2.07 | 2.05 |

K spreads over load and corner because K = (Rc·gmp)/(gmp·r_o), and the two factors move apart:

- Rc·gmp would be N/n, about 225, if Mc and the pass device saw the same drain voltage. Mc sits at VDS = 0 while the pass device sees VIN − 1.8 V, and its drain voltage raises its current at a given VSG (drain-induced barrier lowering and channel-length modulation). Rc·gmp of Mc alone is therefore 210 to 338 at 2.3 V (the ss corners), 326 to 458 at tt and 353 to 627 at 3.6 V (the ff corners).
- gmp·r_o is 28 to 43 at light load and falls toward 20 mA, to 22 to 28 at tt and the ff corners, and to 7.5 (ss_cold) and 4.1 (ss_hot), where 0.5 V of VSD leaves the pass device in triode.

Over load, K of Mc alone therefore stays within about 1.5 times at tt and the ff corners, and grows 3.8 times at ss_cold and 6.5 times at ss_hot. With Rp, K falls to about 2 to 3.5 at the lowest currents, where Rp carries most of the branch current.

Rc·gmp, Mc alone / with Rp

| Pass current | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| floor | 413 / 107 | 219 / 73 | 272 / 107 | 620 / 140 | 397 / 89 |
| 50 uA | 413 / 108 | 221 / 83 | 273 / 113 | 627 / 124 | 397 / 83 |
| 100 uA | 414 / 168 | 232 / 122 | 281 / 160 | 604 / 199 | 400 / 136 |
| 200 uA | 422 / 238 | 251 / 168 | 296 / 209 | 588 / 288 | 411 / 204 |
| 500 uA | 442 / 327 | 285 / 229 | 320 / 266 | 577 / 398 | 439 / 301 |
| 1 mA | 456 / 380 | 311 / 271 | 335 / 298 | 566 / 454 | 462 / 366 |
| 2 mA | 458 / 409 | 327 / 300 | 338 / 314 | 543 / 476 | 477 / 413 |
| 5 mA | 430 / 404 | 316 / 300 | 315 / 302 | 486 / 454 | 462 / 427 |
| 10 mA | 383 / 368 | 274 / 265 | 278 / 271 | 426 / 408 | 418 / 397 |
| 20 mA | 326 / 318 | 210 / 205 | 233 / 228 | 360 / 351 | 353 / 341 |

The model bench of the sign-off run measures the same quantities inside the closed loop, on the extracted core. There K = Rc/ro with Rp is 2.62 at no load, 10.0 at 2 mA and 14.2 at 20 mA at tt, and 50.9 at 20 mA at ss_hot, within 2.5% of the lambda bench.

The product with Rp is the one that sets fu. It is lowest at ss_hot at every load, which is one reason why the least fu of the sign-off run (59.3 kHz, at 0.1 mA) is at ss_hot.

## How λ tracks load

The paper writes the output pole as λ·I_out/Co (section 2, equation 5) with λ a constant, so the pole is proportional to load. For the pass device in this kit, at L = 0.5, λ = 1/(r_o·I_D) is not constant. The lambda bench holds VOUT at 1.8 V, so VSD is VIN − 1.8 V, which is 1.5 V at tt, 0.5 V at the ss corners and 1.8 V at the ff corners.

λ = 1/(r_o·I_D) (1/V)

| Pass current | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| floor | 0.465 | 0.540 | 0.729 | 0.558 | 0.391 |
| 50 uA | 0.464 | 0.537 | 0.726 | 0.563 | 0.392 |
| 100 uA | 0.449 | 0.525 | 0.698 | 0.541 | 0.382 |
| 200 uA | 0.429 | 0.508 | 0.662 | 0.513 | 0.370 |
| 500 uA | 0.391 | 0.481 | 0.604 | 0.463 | 0.345 |
| 1 mA | 0.353 | 0.459 | 0.556 | 0.415 | 0.319 |
| 2 mA | 0.309 | 0.439 | 0.512 | 0.358 | 0.285 |
| 5 mA | 0.249 | 0.433 | 0.471 | 0.279 | 0.234 |
| 10 mA | 0.209 | 0.468 | 0.470 | 0.225 | 0.196 |
| 20 mA | 0.180 | 0.635 | 0.519 | 0.182 | 0.166 |

gmp·r_o

| Pass current | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| floor | 41.8 | 27.9 | 33.2 | 42.6 | 38.4 |
| 50 uA | 41.8 | 27.9 | 33.2 | 42.6 | 38.4 |
| 100 uA | 42.0 | 28.1 | 33.3 | 42.6 | 38.5 |
| 200 uA | 42.5 | 28.3 | 33.4 | 42.8 | 38.9 |
| 500 uA | 43.1 | 27.8 | 32.6 | 43.1 | 39.4 |
| 1 mA | 42.8 | 26.1 | 30.6 | 42.9 | 39.3 |
| 2 mA | 41.2 | 22.9 | 26.8 | 41.8 | 38.2 |
| 5 mA | 36.2 | 15.9 | 19.5 | 38.3 | 34.4 |
| 10 mA | 30.1 | 9.7 | 13.1 | 33.6 | 29.3 |
| 20 mA | 22.7 | 4.1 | 7.5 | 27.5 | 22.5 |

At tt and the ff corners λ falls steadily with load, from 0.39 to 0.56 per volt at 50 uA to 0.17 to 0.18 per volt at 20 mA. Over that 400 times rise in current, r_o at tt falls only 155 times and Rc of Mc alone falls 107 times, so the zero follows the pole within the 1.5 times drift of K. At 2.3 V λ falls to about 0.43 to 0.47 per volt by 5 to 10 mA and then rises again, to 0.52 (ss_cold) and 0.64 (ss_hot) at 20 mA, as the pass device leaves saturation. There r_o falls faster than the load rises, the output pole outruns the zero, and K grows to 31 and 51. The loop does not depend on that match, because the zero sits far above the pole and fu follows (Rc ‖ Rp)·gmp.

![λ and K against pass current at the five corners](port_note_lambda.png)

The plot is drawn by `doc/port_note_lambda.py` from the same run (`make lambda-png`).

## The lambda bench

`datasheet/lambda.spice` is a plain ngspice deck in `datasheet/ventrack.toml`, which includes `signoff/ventrack.toml` for its corners and cells. It contains:

- the project's `pass` cell, with VIN at the corner's vdd and VOUT held at 1.8 V by a source
- a copy of Mc built from the kit's devices as in the track cell (three pfet_g5v0d10v5 units of W = 20, L = 0.5 in series, body at VIN), with its drain held at VIN so that VDS = 0
- Rp (res_high_po, W = 0.35, L = 150) on a node of its own, so that its conductance adds to Mc's
- the `divider` cell at 1.8 V, whose current is the floor

For each load the gate voltage is read off a 2 mV DC sweep and refined by four Newton steps until the drain current equals the load. r_o, gmp and the conductances of Mc and Rp come from AC runs at 1 Hz. Figures are printed for each load tag (floor, 50ua, 100ua and so on to 20ma), for example `lambda_20ma`, `gmro_20ma`, `rc_20ma_kohm`, `rcp_20ma_kohm`, `k_20ma` and `kp_20ma`, where the p marks Rp included.

`make lambda` runs the five corners one after another, one ngspice process at a time, and took 14 s in all on 2026-12-25. It copies each run's log to `build/lambda/` and prints the tables with `datasheet/lambda_table.py`. `make lambda-png` redraws the plot from those logs. Neither target is part of CI, and the bench has no rows.
