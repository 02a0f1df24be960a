# Port note: pole-zero tracking on the SKY130 5 V devices

ventrack is compensated by pole-zero tracking, after section 3 of "Pole-Zero Tracking Frequency Compensation for Low Dropout Regulator" (Kwok and Mok). A series RC hangs from GATE, the output of the second stage, and its resistor is the triode PMOS Mc, whose gate is GATE. As the load rises, Mc's resistance Rc falls along with the pass device's output resistance r_o, so the zero 1/(2π·Rc·Cc) follows the output pole 1/(2π·r_o·Co). The paper's regulator was built in a 0.35 um digital CMOS process. ventrack is built from the kit's 5 V devices (pfet_g5v0d10v5 for the pass device and Mc) and gives 1.8 V at up to 20 mA from a VIN of 2.3 to 3.6 V into 1 uF.

The figures for the pass device and Mc come from the lambda bench, `datasheet/lambda.spice`, run by `make lambda` on 2026-12-25 (`signoff sim datasheet/ventrack.toml lambda --corner C` at tt, ss_hot, ss_cold, ff_cold and ff_hot, with the schematic pass device). The tables are the output of `datasheet/lambda_table.py` for that run. They are listed by pass current, which is the load plus the divider current. Loop figures come from the sign-off run in the README (`signoff run signoff/ventrack.toml`, 2026-12-25) or, where a load is named that the README does not list, from `signoff sim signoff/ventrack.toml loop --corner tt` of the same date.

## Load range

The paper simulates its regulator from 0 uA to 100 mA (section 3 and the abstract). Its loop bandwidth stays in the order of 1 kHz and varies 2.3 times over that range, with a DC gain of at least 72 dB and a phase margin of at least 86 degrees. Its measurements (section 4) step the load from 10 to 100 uA and from 10 to 100 mA. The paper's text does not say what current the pass device carries at the 0 uA end.

ventrack splits its range in two. The phase margin must hold from 0 to 20 mA, while the unity-gain frequency (fu) rows, at least 50 kHz and a largest-to-least ratio of at most 4, cover 0.1 to 20 mA. In the sign-off run the ratio is 2.06 at tt and 2.61 at worst (ff_hot), and the least phase margin is 53.96 degrees (ff_cold, at 0.2 mA).

The no-load end is where tracking breaks down. The pass current never falls below the divider current, which the lambda bench measures at 41.6 uA (ss_hot) to 59.3 uA (ff_cold). At that floor the pass device runs at 0.55 to 1.05 V of VSG, in weak to moderate inversion, with gmp/I_D of 15 to 24 per volt. At 20 mA gmp/I_D is down to 2.6 to 5.0 per volt, so gmp rises only 70 to 91 times from the floor to 20 mA, less than the 200 times that a weak-inversion floor and a square law above it would suggest.

| Corner | Divider floor (uA) | gmp, 20 mA over floor |
|---|---|---|
| tt | 49.7 | 85 |
| ss_hot | 41.6 | 84 |
| ss_cold | 45.4 | 70 |
| ff_cold | 59.3 | 71 |
| ff_hot | 54.4 | 91 |

Rc follows 1/gmp. Mc alone would reach 300 to 700 kOhm at the floor, and the gate pole 1/(2π·Rc·cpar) would fall onto the crossover. Rp (res_high_po, W = 0.35, L = 200, about 0.2 MOhm) is placed across Mc to bound the branch at 125 to 156 kOhm. Below about 0.1 to 0.2 mA of pass current Rp carries more of the branch current than Mc, and the zero stops following the pole.

Above the output pole and the zero, the loop gain is about G·(Rc ‖ Rp)·gmp/(s·Co), with G = β·A1·gm2, so fu follows the product (Rc ‖ Rp)·gmp in the table under K below. At tt that product is 424 to 546 from 2 to 20 mA and 143 at the floor. The loop bench at tt gives the same shape: fu is 58.1 kHz at no load, 109.9 kHz at 0.1 mA, 226 kHz at 2 mA and 188 kHz at 20 mA. A regulator at no load only has to be stable, so the phase margin row runs to 0 mA while the fu rows start at 0.1 mA.

## Device voltage

VIN runs from 2.3 to 3.6 V. In dropout and during start-up the loop saturates and stage 2 pulls GATE toward ground, so the pass device's gate oxide can see the whole of VIN. Its source-drain path sees VIN − 1.8 V in regulation and the whole of VIN before VOUT has risen. Stage 2 drives GATE from 0.75 V (20 mA, ss_cold) to 0.55 V below VIN (no load, ff_hot), and stage 1, the bias and the slew assist also sit across VIN. Every device that touches VIN must therefore stand 3.6 V, twice the rating of the 1.8 V devices, and all of ventrack uses the 5 V devices.

We looked for the kit's ratings under `PDK_ROOT` (model files, Magic tech file, KLayout decks and xschem symbols) and found no table of maximum voltages. The kit marks the 1.8 V boundary in other ways. KLayout's layer definitions describe the hvi layer as the high-voltage layer for voltages above 1.8 V, and the KLayout LVS deck sorts PMOS gates into 1.8 V (`pgate_1p8v`) and 5 V (`pgate_5p0v_hv`) devices. The device names carry the same ratings (pfet_01v8 against pfet_g5v0d10v5). The tt model files give an oxide thickness (toxe) of 4.23 nm for pfet_01v8 and 11.75 nm for pfet_g5v0d10v5.

A 1.8 V design was not simulated. Its costs follow from the ratings:

- A VIN limit does not help, because 1.8 V out with 300 mV of dropout needs at least 2.1 V in, which is already above the rating.
- Every branch across VIN would need two devices in series with a mid-rail bias. A stacked pass device splits the dropout between two devices, so each must be about twice as wide, and Mc would have to copy the stack to keep tracking. GATE would also need a clamp to hold VSG below 1.8 V during start-up.
- The thin oxide is 2.8 times thinner, so a gate of the same area puts 2.8 times the capacitance on GATE, where cpar sets the no-load phase margin. A shorter device would win some of that back, at the cost of a larger λ.
- Gate leakage through 4.23 nm of oxide would load GATE, a high-impedance node. The kit's models set igcmod and igbmod to 0 for both devices, so ngspice shows no gate current, and this cost could not be measured.
- The thresholds of the two devices were not compared. The 5 V pass device needs 1.17 to 1.55 V of VSG at 20 mA (lambda bench), so at ss_cold stage 2 must pull GATE down to 0.75 V.

## K in Rc = K·r_o

The paper cancels the output pole exactly. With Rc = K·r_o and Cc = Co/K (section 3, equations 6 and 7), the zero lands on the pole at every load. ventrack keeps the tracking law but not the exact cancellation. With Co = 1 uF and Cc of about 560 pF (300 cap_mim_m3_2 units), Co/Cc is about 1790, and Rc would have to be 1790·r_o. That is 0.50 MOhm at 20 mA and tt, where r_o is 278 Ohm. With the 4 pF budget for cpar at GATE, the gate pole would then sit near 80 kHz, below the 188 kHz crossover that the loop bench measures at 20 mA and tt.

As built, Mc is four units of W = 20, L = 0.5 in series (W/L = 10) and the pass device is 100 fingers of W = 20, L = 0.5 (W/L = 4000), so N = 400. The design sets N, and K is whatever follows from it. The measured values of Rc and K are given below, for Mc alone and with Rp across it.

Rc (kOhm), Mc alone / with Rp

| Pass current | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| floor | 570.6 / 148.1 | 466.3 / 155.7 | 330.3 / 129.8 | 587.3 / 132.7 | 649.5 / 145.3 |
| 50 uA | 567.3 / 147.8 | 393.3 / 146.6 | 302 / 125.2 | 696.7 / 137.5 | 704.7 / 147.9 |
| 100 uA | 292 / 118.7 | 210.1 / 110.6 | 161.2 / 91.95 | 349.5 / 115 | 362.1 / 123.4 |
| 200 uA | 154.4 / 87.11 | 116.4 / 77.71 | 89.18 / 62.95 | 178.8 / 87.51 | 190.8 / 94.48 |
| 500 uA | 70.03 / 51.86 | 56.83 / 45.71 | 43.34 / 36.04 | 77.08 / 53.16 | 86.08 / 58.96 |
| 1 mA | 40.22 / 33.49 | 34.57 / 30.11 | 26.23 / 23.37 | 42.41 / 34 | 49.22 / 38.97 |
| 2 mA | 23.95 / 21.39 | 21.73 / 19.88 | 16.4 / 15.23 | 24.18 / 21.19 | 29.14 / 25.21 |
| 5 mA | 12.69 / 11.93 | 12.22 / 11.61 | 9.167 / 8.79 | 12.14 / 11.34 | 15.28 / 14.13 |
| 10 mA | 8.113 / 7.797 | 8.06 / 7.791 | 6.03 / 5.865 | 7.511 / 7.195 | 9.688 / 9.212 |
| 20 mA | 5.32 / 5.182 | 5.337 / 5.218 | 4.007 / 3.933 | 4.799 / 4.668 | 6.308 / 6.102 |

K = Rc/r_o, Mc alone / with Rp

| Pass current | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| floor | 13.2 / 3.4 | 10.5 / 3.5 | 10.9 / 4.3 | 19.4 / 4.4 | 13.8 / 3.1 |
| 50 uA | 13.2 / 3.4 | 10.6 / 3.9 | 11.0 / 4.5 | 19.6 / 3.9 | 13.8 / 2.9 |
| 100 uA | 13.1 / 5.3 | 11.0 / 5.8 | 11.3 / 6.4 | 18.9 / 6.2 | 13.8 / 4.7 |
| 200 uA | 13.2 / 7.5 | 11.8 / 7.9 | 11.8 / 8.3 | 18.3 / 9.0 | 14.1 / 7.0 |
| 500 uA | 13.7 / 10.1 | 13.7 / 11.0 | 13.1 / 10.9 | 17.9 / 12.3 | 14.9 / 10.2 |
| 1 mA | 14.2 / 11.8 | 15.9 / 13.8 | 14.6 / 13.0 | 17.6 / 14.1 | 15.7 / 12.4 |
| 2 mA | 14.8 / 13.2 | 19.1 / 17.5 | 16.8 / 15.6 | 17.3 / 15.2 | 16.6 / 14.4 |
| 5 mA | 15.8 / 14.9 | 26.4 / 25.1 | 21.6 / 20.7 | 16.9 / 15.8 | 17.9 / 16.5 |
| 10 mA | 17.0 / 16.3 | 37.7 / 36.5 | 28.3 / 27.5 | 16.9 / 16.2 | 19.0 / 18.1 |
| 20 mA | 19.2 / 18.7 | 67.8 / 66.3 | 41.6 / 40.8 | 17.5 / 17.0 | 20.9 / 20.2 |

K of Mc alone is 13 to 21 at tt and the ff corners, so the zero sits (Co/Cc)/K, about 85 to 140 times, above the output pole. At 20 mA and tt, r_o = 278 Ohm puts the output pole near 570 Hz, and Rc ‖ Rp = 5.18 kOhm with 560 pF puts the zero at 55 kHz. The loop bench measures that zero at 53.9 kHz (`zc_20ma_khz`), between the output pole and the 188 kHz crossover. At no load the same check gives 1.92 kHz from the lambda bench against 1.89 kHz in the loop bench (`zc_0ma_khz`).

K spreads over load and corner because K = (Rc·gmp)/(gmp·r_o), and the two factors move apart:

- Rc·gmp would be N/n, about 300, if Mc and the pass device saw the same drain voltage. Mc sits at VDS = 0 while the pass device sees VIN − 1.8 V, and its drain voltage raises its current at a given VSG (drain-induced barrier lowering and channel-length modulation). Rc·gmp of Mc alone is therefore 280 to 451 at 2.3 V (the ss corners), 435 to 611 at tt and 470 to 836 at 3.6 V (the ff corners).
- gmp·r_o is 28 to 43 at light load and falls toward 20 mA, to 22 to 28 at tt and the ff corners, and to 7.5 (ss_cold) and 4.1 (ss_hot), where 0.5 V of VSD leaves the pass device in triode.

Over load, K of Mc alone therefore stays within about 1.5 times at tt and the ff corners, and grows 3.8 times at ss_cold and 6.5 times at ss_hot. With Rp, K falls to about 3 to 4.5 at the lowest currents, where Rp carries most of the branch current.

Rc·gmp, Mc alone / with Rp

| Pass current | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| floor | 551 / 143 | 292 / 98 | 363 / 143 | 827 / 187 | 529 / 118 |
| 50 uA | 551 / 144 | 295 / 110 | 364 / 151 | 836 / 165 | 529 / 111 |
| 100 uA | 552 / 224 | 310 / 163 | 375 / 214 | 805 / 265 | 533 / 182 |
| 200 uA | 563 / 317 | 335 / 224 | 395 / 279 | 785 / 384 | 548 / 271 |
| 500 uA | 589 / 436 | 380 / 306 | 427 / 355 | 769 / 531 | 585 / 401 |
| 1 mA | 608 / 506 | 415 / 361 | 446 / 398 | 754 / 605 | 616 / 488 |
| 2 mA | 611 / 546 | 436 / 399 | 451 / 419 | 724 / 635 | 636 / 550 |
| 5 mA | 573 / 539 | 421 / 400 | 420 / 403 | 649 / 606 | 616 / 570 |
| 10 mA | 511 / 491 | 366 / 353 | 371 / 361 | 567 / 544 | 557 / 529 |
| 20 mA | 435 / 424 | 280 / 274 | 310 / 304 | 481 / 467 | 470 / 455 |

The loop model measures the same quantities inside the closed loop, on the extracted core, and `doc/model_sweep.md` lists them from the run of `make model-sweep` of 2026-12-25. There K = Rc/ro with Rp is 3.5 at no load, 13.4 at 2 mA and 19.0 at 20 mA at tt, and 68 at 20 mA at ss_hot, within a few percent of the lambda bench.

The product with Rp is the one that sets fu. It is lowest at ss_hot at every load, which is one reason why the least fu of the sign-off run (57.5 kHz) is at ss_hot.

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

At tt and the ff corners λ falls steadily with load, from 0.39 to 0.56 per volt at 50 uA to 0.17 to 0.18 per volt at 20 mA. Over that 400 times rise in current, r_o at tt falls only 155 times and Rc of Mc alone falls 107 times, so the zero follows the pole within the 1.5 times drift of K. At 2.3 V λ falls to about 0.43 to 0.47 per volt by 5 to 10 mA and then rises again, to 0.52 (ss_cold) and 0.64 (ss_hot) at 20 mA, as the pass device leaves saturation. There r_o falls faster than the load rises, the output pole outruns the zero, and K grows to 42 and 68. The loop does not depend on that match, because the zero sits far above the pole and fu follows (Rc ‖ Rp)·gmp.

![λ and K against pass current at the five corners](port_note_lambda.png)

The plot is drawn by `doc/port_note_lambda.py` from the same run (`make lambda-png`).

## The lambda bench

`datasheet/lambda.spice` is a plain ngspice deck in `datasheet/ventrack.toml`, which includes `signoff/ventrack.toml` for its corners and cells. It contains:

- the project's `pass` cell, with VIN at the corner's vdd and VOUT held at 1.8 V by a source
- a copy of Mc built from the kit's devices as in the track cell (four pfet_g5v0d10v5 units of W = 20, L = 0.5 in series, body at VIN), with its drain held at VIN so that VDS = 0
- Rp (res_high_po, W = 0.35, L = 200) on a node of its own, so that its conductance adds to Mc's
- the `divider` cell at 1.8 V, whose current is the floor

For each load the gate voltage is read off a 2 mV DC sweep and refined by four Newton steps until the drain current equals the load. r_o, gmp and the conductances of Mc and Rp come from AC runs at 1 Hz. Figures are printed for each load tag (floor, 50ua, 100ua and so on to 20ma), for example `lambda_20ma`, `gmro_20ma`, `rc_20ma_kohm`, `rcp_20ma_kohm`, `k_20ma` and `kp_20ma`, where the p marks Rp included.

`make lambda` runs the five corners one after another, one ngspice process at a time and about a second each. It copies each run's log to `build/lambda/` and prints the tables with `datasheet/lambda_table.py`. `make lambda-png` redraws the plot from those logs. Neither target is part of CI, and the bench has no rows.
