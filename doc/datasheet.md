# ventrack datasheet

ventrack is a 1.8 V, 20 mA low-dropout regulator for the supply of a PLL and its clock tree, built from the SKY130 5 V devices. It regulates from a VIN of 2.3 to 3.6 V at -40 to 125 C into an off-chip 1 uF ceramic capacitor. The loop is compensated by pole-zero tracking: a triode PMOS (Mc) that shares the pass device's gate sets the resistance of a series RC at the second stage's output, so the loop's unity-gain frequency stays within a factor of 2.7 from 0.1 to 20 mA at every corner (2.61 at worst, run A below). The 1.2 V reference comes from outside. The divider's ratio is trimmed in 32 steps of 0.107%, and a small register on the integrator's 1.8 V logic supply holds the code, so the trimmed output is within 4.5 mV of 1.8 V over the corners and mismatch.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vin | supply | input supply, 2.3 to 3.6 V, also the supply of the error amplifier and bias |
| vref | input | 1.2 V reference; the input is the gate of the error amplifier's pair, and it is characterised with 10 kOhm of source resistance |
| vout | output | 1.8 V output; the 1 uF output capacitor goes from vout to vss |
| vss | ground | ground of the regulator, the divider, the trim logic and the output capacitor |
| vccd | supply | the integrator's always-on 1.8 V logic supply, which holds the trim code |
| trim_clk | input | clock of the trim register, rising edge, at most 10 MHz |
| trim_rst_n | input | asynchronous reset of the trim register to code 16, active low, from the integrator's power-on reset on vccd |
| trim_we | input | write enable, high to load trim_code on a rising edge of trim_clk |
| trim_code[4:0] | input | trim code; a higher code gives a lower VOUT |

The trim inputs swing from vss to vccd.

## Operating conditions

| Parameter | Min | Typ | Max | Unit | Note |
|---|---|---|---|---|---|
| VIN | 2.3 | 3.3 | 3.6 | V | |
| Junction temperature | -40 | 27 | 125 | C | |
| Load current | 0 | | 20 | mA | stable from 0 mA; the unity-gain frequency is held from 0.1 mA |
| Output capacitor | | 1 | | uF | ceramic, characterised at 1 uF only |
| Output capacitor ESR | | 10 | | mOhm | characterised at 10 mOhm only |
| VREF | | 1.2 | | V | through 10 kOhm on every bench |
| VIN ramp time from 0 V at start-up | 1 | | 10 | ms | characterised from 10 us to 10 ms; faster ramps overshoot (see Start-up) |
| vccd | 1.62 | 1.8 | 1.98 | V | 1.62 V at the slow corners, 1.98 V at the fast ones |
| trim_clk frequency | | | 10 | MHz | |

The loop was characterised with the output capacitor and ESR above only. Its phase margin depends on both, so another capacitor or a larger ESR must be checked with the loop bench before use.

## Electrical characteristics

Min and max are over the five sign-off corners, which hold process, VIN and temperature together (tt: 3.3 V, 27 C; ss_hot and ss_cold: slow, 2.3 V, 125 C and -40 C; ff_cold and ff_hot: fast, 3.6 V, -40 C and 125 C). Typ is tt. Rows marked "mismatch" are over 20 fixed-seed mismatch samples at the corner named. The output capacitor is 1 uF with 10 mOhm.

Each figure names its run. A is `signoff run signoff/ventrack.toml` of 2026-12-25, whose rows all run on Magic's extraction of the core (capacitance only) with the pass device and the trim divider as schematics. B is `make datasheet` of 2026-12-25 on the same netlists. M is the model bench (`signoff sim signoff/ventrack.toml model`, 2026-12-25, at each corner), whose figures come from the loop model built from block runs on the same netlists.

| Parameter | Conditions | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|---|
| Output voltage, untrimmed | 2 mA, mean ± 3σ of 20 mismatch samples at tt | 1.7900 | 1.8029 | 1.8157 | V | A, M |
| Output voltage error, untrimmed | 0, 0.1, 2 and 20 mA after start-up | 0.08 | 2.65 | 4.37 | mV | A |
| Output voltage error, trimmed | 0, 0.1, 2 and 20 mA, code found at 27 C, 3.3 V, 2 mA | 0.73 | 0.73 | 2.50 | mV | A |
| Output voltage error, trimmed, mismatch | as above, 20 samples each at tt, ss_cold and ff_hot | | | 3.64 | mV | A |
| Output offset before trim, 3σ | pair, mirrors and every transistor of the core, referred to VOUT | 6.01 | 6.22 | 6.52 | mV | M |
| Output error before trim, σ | transistors and divider resistors; tt samples give 4.27 mV | 3.34 | 3.40 | 3.45 | mV | M |
| Trim step (LSB) | 27 C, 3.3 V, 2 mA, mean of codes 0 to 31 | 0.1069 | 0.1069 | 0.1073 | % | A |
| Trim DNL | largest \|step - 1 LSB\| over 31 steps, as above | | 0.034 | 0.035 | LSB | A |
| Trim range | code 0 above and code 31 below code 16, at the corner | 1.53 | 1.74, 1.58 | 1.77 | % | A |
| Load regulation | VOUT change from 0 to 20 mA | -0.051 | -0.022 | -0.016 | mV | M |
| Line regulation | VIN 2.3 to 3.6 V, 20 mA | 2.0 | 2.4 | 3.0 | mV/V | B |
| Dropout voltage | 20 mA, VOUT 1% below its no-load value, ss_hot | | | 170 | mV | A |
| Quiescent current | no load, tt | | 82.2 | | uA | A |
| PSRR | 1 kHz, 20 mA | 47.0 | 53.8 | 55.3 | dB | A |
| PSRR, least | 10 Hz to 10 MHz, 20 mA | 30.5 | 44.3 | 45.6 | dB | B |
| Output noise | 10 Hz to 100 kHz, 20 mA, from .noise | 19.9 | 23.6 | 28.5 | uVrms | A |
| Phase margin | least over 0 to 20 mA | 53.73 | 63.2 | 63.2 | deg | A |
| Phase margin, mismatch | least over 0 to 20 mA, 20 samples at ff_cold | 50.09 | | | deg | A |
| Phase margin, mismatch, trimmed | as above, each sample at its own trimmed code | 50.09 | | | deg | A |
| Unity-gain frequency | least over 0.1 to 20 mA | 57.6 | 110.1 | 165.8 | kHz | A |
| Unity-gain frequency, mismatch | least over 0.1 to 20 mA, 20 samples at ss_hot | 56.2 | | | kHz | A |
| Unity-gain frequency ratio | largest over least, 0.1 to 20 mA | 1.72 | 2.06 | 2.61 | | A |
| DC loop gain | 20 mA, ss_hot | 94.2 | | | dB | A |
| Load step undershoot | 0.1 to 20 mA, 1 us edge | 4.5 | 6.5 | 11.2 | mV | A |
| Load step settling | to 10 mV, 0.1 to 20 mA | 0 | 0 | 5.4 | us | A |
| Load release overshoot | 20 to 0.1 mA, 1 us edge | 35.6 | 44.9 | 62.4 | mV | B |
| Start-up peak | VIN ramp 0 to full in 1 ms, 2 mA | 1.832 | 1.842 | 1.865 | V | A |
| Start-up peak, mismatch | as above, 20 samples at ss_cold | 1.825 | | 1.849 | V | A |
| VOUT change across a VIN dip | code 24 written, VIN to 1.4 V for 1 ms at 20 mA and back | | 0 | 0 | mV | A |
| Bias current at start-up | lesser of a 10 ms ramp and a start from zero current | 2.99 | 5.11 | 9.16 | uA | A |
| Model against transistors | largest fu error at 0.1, 2 and 20 mA | 0.24 | 0.79 | 1.98 | % | M |

The sign-off command labels every row of run A "on the schematic", because the pass device and the divider have no layout. The core in that run is extracted.

The output error before trim has two parts of about the same size. The transistors of the core give σ = 2.07 mV at tt, found by stepping the threshold (delvto) of each transistor of the extracted core by 1 mV in the closed loop and weighting each step by the kit's mismatch coefficient for its area. The divider's resistors give 2.69 mV in the same way. Together they give 3.40 mV, against 4.27 mV over the 20 mismatch samples of the model bench at tt, which draw every mismatch parameter of the kit at once. Twenty samples fix σ only to about ±16%, so the two differ by a little more than the samples' own spread, and we have not traced the rest. The trim takes out both. The systematic part (+2.6 mV at tt, +4.4 mV at ff_hot, near zero at the 2.3 V corners) grows with VIN. OUT1 sits a fixed voltage above ground while the diode side of the mirror sits a fixed VSG below VIN, so the drain voltages of the pair, and with them its currents, differ by more at a higher VIN.

## Trim

The divider has 31 trim resistors of about 26 Ohm between Rtop and Rbot, and a pfet_01v8_lvt switch from each of the 32 taps to FB. trim_ctrl turns on exactly one switch, the one of the code it holds. Code 16 gives the untrimmed ratio of 2/3, and each code up lowers VOUT by one LSB of 0.107% (1.92 mV, run T below). No current flows through the on switch, so its Ron (1.0 to 1.6 kOhm, run T) adds nothing to the ratio. It sits in series with FB's 1.5 pF (`cfb_pf` of the loop bench in run A at ff_cold), a pole near 100 MHz.

The code is found at the integrator's test at 27 C, VIN = 3.3 V and 2 mA, and stored in its fuses or one-time memory. Our trim bench searches by successive approximation from the top bit, keeping a bit while VOUT stays at or above 1.8 V, and then compares the result with the next code up and keeps the one nearer to 1.8 V. Without that last comparison the search can end a whole LSB low (DR21). Each write should be followed by 300 us at 2 mA before VOUT is read, because a code step settles with a slow tail of about 4% of the step (`signoff sim signoff/ventrack.toml trim --corner ss_cold`, 2026-12-25, see `doc/notes/trim-code-settling.md`).

Run T is bench `trim` of run A, `signoff run signoff/ventrack.toml` of 2026-12-25. The sweep of all 32 codes runs at the trim point at each corner's process, and the trimmed code is then applied at the corner's own VIN and temperature, with VOUT read at 0, 0.1, 2 and 20 mA.

| Corner | Code | Untrimmed error, 2 mA | Trimmed error, 0 to 20 mA | Range above code 16 | Range below code 16 | LSB | DNL | Switch Ron |
|---|---|---|---|---|---|---|---|---|
| tt | 17 | 2.64 mV | 0.73 mV | 1.74% | 1.58% | 0.1069% | 0.034 LSB | 1281 Ohm |
| ss_hot | 17 | 0.62 mV | 1.28 mV | 1.69% | 1.54% | 0.1073% | 0.035 LSB | 1640 Ohm |
| ss_cold | 17 | 0.07 mV | 1.91 mV | 1.77% | 1.61% | 0.1073% | 0.035 LSB | 1361 Ohm |
| ff_cold | 17 | 2.74 mV | 0.79 mV | 1.77% | 1.61% | 0.1072% | 0.033 LSB | 995 Ohm |
| ff_hot | 17 | 4.33 mV | 2.50 mV | 1.69% | 1.53% | 0.1072% | 0.033 LSB | 1311 Ohm |

Over 20 fixed-seed mismatch samples at each of the three corners where the drift from the trim point is least and largest:

| Corner | Codes | Untrimmed error, 2 mA, largest | Trimmed error, largest | Trimmed error, mean + 3σ | Range, least above and below | DNL, largest |
|---|---|---|---|---|---|---|
| tt | 13 to 22 | 11.7 mV | 0.98 mV | 1.40 mV | 1.72%, 1.57% | 0.050 LSB |
| ss_cold | 13 to 22 | 9.2 mV | 3.64 mV | 4.39 mV | 1.76%, 1.60% | 0.051 LSB |
| ff_hot | 14 to 22 | 13.3 mV | 2.65 mV | 3.56 mV | 1.68%, 1.53% | 0.050 LSB |

The trimmed error is the drift of VOUT from the trim point, plus up to half an LSB left by the search. The model bench gives the drift on its own, from one more operating point of the same sample at 27 C and 3.3 V, beside the untrimmed error (run M).

| Corner | Untrimmed, 0 mA | Untrimmed, 20 mA | Untrimmed offset, 3σ | Drift after trim, 0 mA | Drift after trim, 20 mA |
|---|---|---|---|---|---|
| tt | +2.65 mV | +2.63 mV | 6.22 mV | +0.01 mV | -0.01 mV |
| ss_hot | +0.64 mV | +0.59 mV | 6.46 mV | -2.05 mV | -2.10 mV |
| ss_cold | +0.08 mV | +0.05 mV | 6.52 mV | -2.61 mV | -2.64 mV |
| ff_cold | +2.75 mV | +2.73 mV | 6.04 mV | +0.11 mV | +0.09 mV |
| ff_hot | +4.36 mV | +4.31 mV | 6.01 mV | +1.72 mV | +1.67 mV |

The untrimmed offset is the transistors' part alone. With the divider's resistors the untrimmed σ is 3.40 mV at tt in the model and 4.27 mV over the 20 tt samples of the model bench.

![VOUT against trim code](datasheet/trim_sweep.png)

`signoff sim datasheet/ventrack.toml trim_sweep`, 2026-12-25, extracted core, at each corner's own VIN and temperature. There the LSB is 0.104 (ff_hot) to 0.109% (ss_cold) and the DNL at most 0.034 LSB.

## Trim interface

trim_ctrl loads trim_code on a rising edge of trim_clk while trim_we is high, and holds it otherwise. trim_rst_n low sets code 16 at once, without a clock. The register and its decoder take 98 cells of sky130_fd_sc_hd in a die of 1555 um², routed by the OpenROAD flow (`logic/flow.sh`, the run of `make logic` of 2026-12-25 that `make logic-timing` below reads).

| Parameter | Slow (ss, 100 C, 1.60 V) | Fast (ff, -40 C, 1.95 V) | Unit |
|---|---|---|---|
| trim_code setup to trim_clk | 0.87 | 0.19 | ns |
| trim_code hold after trim_clk | -0.09 | -0.02 | ns |
| trim_we setup to trim_clk | 1.22 | 0.34 | ns |
| trim_we hold after trim_clk | -0.40 | -0.14 | ns |
| trim_rst_n release, recovery before trim_clk | -0.14 | -0.03 | ns |
| trim_rst_n release, removal after trim_clk | 0.73 | 0.21 | ns |
| trim_clk to sel_n | 3.23 | 1.02 | ns |

`make logic-timing`, 2026-12-25, on the routed netlist and its parasitics with a 5% derate (`logic/interface.tcl`). The kit's Liberty has no 125 C view, so the slow corner is 100 C at 1.60 V. The flow closes timing for trim_clk at 10 MHz with 20 ns of input and output delay, and `signoff run signoff/ventrack.toml` reads 76.8 ns of setup slack and 1.04 ns of hold slack at the slow corner (78.98 and 0.335 ns at the fast one).

The regulator is powered up in this order, which every whole-circuit bench follows:

1. vccd comes up with trim_rst_n held low by the integrator's power-on reset, so the register holds code 16.
2. VIN ramps from 0 in 1 ms or longer, and VOUT starts up at the untrimmed ratio.
3. trim_rst_n is released (the benches release it 0.2 ms after the end of the ramp).
4. The code is written from the fuses: trim_code is set and trim_we raised, one rising edge of trim_clk loads the code, and trim_we falls.
5. VOUT moves to its trimmed value within 300 us at 2 mA (run T).

The code stays through any dip of VIN as long as vccd is held (see "Code through a dip of VIN"). It is lost only with vccd, and the power-on reset then sets code 16 until the code is written again.

## Loop

The loop model (`model/`) builds T(s) from block runs at each corner and load: stage 1's gain and OUT1 pole, stage 2's transconductance, the GATE node of the core (r2, its own capacitance, Cc and the Mc branch with the Cc bottom plate), the pass device's gmp, ro and gate capacitances, and the divider. It agrees with the transistor loop within 1.98% on fu at every corner, and the table of `doc/model_sweep.md` gives fu, phase margin, T0, gmp, ro, Rc and K against load at every corner from the run of `make model-sweep` of 2026-12-25.

![loop gain at tt](datasheet/loop_gain.png)

![fu and phase margin against load](datasheet/unity_gain.png)

In that sweep, at 0 mA the pass device carries only the divider's current and fu falls to 29 to 95 kHz over the corners. It stays at 1.7 to 2.6 times its least value over 0.1 to 20 mA. The least phase margin is at ff_cold near 0.2 mA (53.7 degrees), where the gate pole approaches fu, and at the slow corners at 20 mA (55.6 degrees at ss_cold), where the tracking zero approaches fu.

## Typical performance curves

The curves below were made by `make datasheet` on 2026-12-25. It runs `signoff sim datasheet/ventrack.toml BENCH` for each bench of `datasheet/` at the five sign-off corners (tt, ss_hot, ss_cold, ff_cold and ff_hot), then `doc/datasheet/plot.py` draws the plots from the waveforms of those runs. The core is Magic's extraction of `build/core.gds` (capacitance only), and the pass device and divider are their schematics. Every bench has the 1 uF output capacitor with 10 mOhm of ESR, VIN from a source with 50 mOhm, and VREF = 1.2 V through 10 kOhm. VIN is the corner's supply (3.3 V at tt, 2.3 V at ss, 3.6 V at ff) unless a curve says otherwise. The whole run, the model sweep and a new run of the logic's flow included, took 10 min 23 s with three simulations at a time. Its benches hold the tap gates at code 16.

### Supply rejection

PSRR is flat up to a few kHz. It has a dip between 60 and 250 kHz, near the loop's unity-gain frequency, where the loop gain is gone and the output capacitor has not yet taken over. The dip is deepest at the slow corners, where the crossover is lowest. Above 1 MHz the output capacitor sets the rejection, which rises to about 60 dB at 10 MHz.

| Corner | 100 Hz | 1 kHz | 10 kHz | 100 kHz | 1 MHz | Least, at |
|---|---|---|---|---|---|---|
| tt | 53.8 dB | 53.8 dB | 52.9 dB | 44.4 dB | 49.9 dB | 44.3 dB, 126 kHz |
| ss_hot | 47.1 dB | 47.0 dB | 42.5 dB | 31.9 dB | 49.6 dB | 30.5 dB, 63 kHz |
| ss_cold | 50.8 dB | 50.8 dB | 47.3 dB | 33.8 dB | 50.0 dB | 33.5 dB, 79 kHz |
| ff_cold | 55.3 dB | 55.3 dB | 54.8 dB | 47.0 dB | 48.0 dB | 45.6 dB, 224 kHz |
| ff_hot | 52.7 dB | 52.7 dB | 52.2 dB | 45.5 dB | 49.0 dB | 45.3 dB, 141 kHz |

![PSRR against frequency](datasheet/psrr.png)

`signoff sim datasheet/ventrack.toml supply_rejection`, 2026-12-25, extracted core. The specification holds 40 dB at 1 kHz only. The rejection falls below 40 dB from 16 to 250 kHz at ss_hot (30.5 dB at 63 kHz) and from 32 to 224 kHz at ss_cold. Where the PLL needs 40 dB in that band, the ripple must be filtered ahead of VIN.

### Load step

The load is stepped from 0.1 to 20 mA and back with 1 us edges. On the rising step the undershoot is 6.5 mV at tt and 11.2 mV at ss_hot, which is the only corner that needs time to settle within 10 mV (5.3 us). The falling step is the harder one. The regulator cannot sink current, so once the pass device is turned off the overshoot decays only through the 0.1 mA load and the divider (about 150 uA together, or 0.15 mV/us on 1 uF). Recovery is counted from the falling edge until VOUT stays within 10 mV of its settled 0.1 mA value.

| Corner | Undershoot, 0.1 to 20 mA | Settling to 10 mV | Overshoot, 20 to 0.1 mA | Recovery to 10 mV |
|---|---|---|---|---|
| tt | 6.5 mV | 0 us | 44.9 mV | 235 us |
| ss_hot | 11.2 mV | 5.3 us | 61.5 mV | 365 us |
| ss_cold | 8.2 mV | 0 us | 44.1 mV | 236 us |
| ff_cold | 4.5 mV | 0 us | 35.6 mV | 162 us |
| ff_hot | 6.5 mV | 0 us | 62.4 mV | 342 us |

![load step](datasheet/load_step.png)

`signoff sim datasheet/ventrack.toml load_transient`, 2026-12-25, extracted core. After the release VOUT rises above 1.836 V (1.8 V + 2%) at every corner, for 15 us at ff_cold and up to 200 us at ff_hot (read from the run's waveforms).

### Load release to no load

The same bench then steps the load from 0.1 to 20 mA and releases it to no load with a 1 us edge. The overshoot is the same as for the release to 0.1 mA, but only the divider current (about 50 uA) discharges it, so recovery takes about three times as long.

| Corner | Overshoot, 20 mA to no load | Recovery to 10 mV |
|---|---|---|
| tt | 45.0 mV | 695 us |
| ss_hot | 61.6 mV | 1217 us |
| ss_cold | 44.2 mV | 744 us |
| ff_cold | 35.6 mV | 429 us |
| ff_hot | 62.5 mV | 949 us |

![load release to no load](datasheet/load_release.png)

`signoff sim datasheet/ventrack.toml load_transient`, 2026-12-25, extracted core. The settled no-load VOUT equals the 0.1 mA value to within 0.1 mV at each corner, so no leakage holds VOUT up at ff_hot. This case is beyond the specification's rows. A load that can drop from 20 mA to nothing within 1 us will see VOUT up to 62.5 mV high (1.867 V at ff_hot). VOUT stays above 1.836 V for up to 614 us (ss_hot) and outside 10 mV of its settled value for up to 1.2 ms. Where that matters, the integrator must keep a minimum load on VOUT. With 0.1 mA left on, recovery is at most 365 us.

### Line step

VIN is moved slowly from the corner's supply to 2.3 V, then stepped to 3.6 V at 300 us and back to 2.3 V at 600 us, with 1 us edges (1.3 V/us). The bench runs at 20 mA and then at 0.1 mA. The peaks are taken from the settled VOUT before each step.

| Corner | 20 mA, up | 20 mA, down | 0.1 mA, up | 0.1 mA, down |
|---|---|---|---|---|
| tt | +28.7 mV | -7.4 mV | +5.1 mV | -3.4 mV |
| ss_hot | +31.9 mV | -8.9 mV | +5.3 mV | -4.1 mV |
| ss_cold | +30.1 mV | -7.5 mV | +5.1 mV | -3.1 mV |
| ff_cold | +26.7 mV | -6.6 mV | +4.8 mV | -2.9 mV |
| ff_hot | +17.2 mV | -8.0 mV | +5.4 mV | -4.2 mV |

![line step](datasheet/line_step.png)

`signoff sim datasheet/ventrack.toml line_transient`, 2026-12-25, extracted core. The step up at 20 mA gives the largest peak, 31.9 mV at ss_hot (1.832 V), and VOUT is within 2 mV of its new level 22 us after the edge (ss_hot) or sooner. At 0.1 mA the peaks stay within 5.4 mV. The specification has no line step row.

### Start-up

VIN is ramped from 0 to the corner's supply in 10 us, 100 us, 1 ms and 10 ms into 900 Ohm (2 mA at 1.8 V). Each ramp is followed by 2 ms at full VIN, after which VOUT is at its regulated value at every corner. The overshoot comes from the GATE slew: while VIN ramps the loop is saturated, and when VOUT first reaches 1.8 V the GATE must be pulled up by the stage 2 load current across Cc.

| Corner | 10 us | 100 us | 1 ms | 10 ms |
|---|---|---|---|---|
| tt | 1.938 V | 1.881 V | 1.842 V | 1.803 V |
| ss_hot | 1.888 V | 1.885 V | 1.852 V | 1.801 V |
| ss_cold | 1.874 V | 1.871 V | 1.832 V | 1.803 V |
| ff_cold | 1.946 V | 1.873 V | 1.834 V | 1.804 V |
| ff_hot | 1.976 V | 1.902 V | 1.865 V | 1.804 V |

![start-up waveforms](datasheet/startup.png)

![start-up peak against ramp time](datasheet/startup_peak.png)

`signoff sim datasheet/ventrack.toml startup_ramps`, 2026-12-25, extracted core. The 1 ms ramp is the specification's row (1.764 to 1.89 V), and it is met at every corner, with 1.865 V at ff_hot. Faster ramps are beyond the specification. A 100 us ramp to 3.6 V peaks at 1.902 V at ff_hot, and a 10 us ramp peaks at 1.938 V at tt and 1.976 V (9.8% high) at ff_hot. The integrator must therefore ramp VIN from 0 to its final value in 1 ms or longer, which is at most 3.6 V/ms at the 3.6 V supply. Ramps between 100 us and 1 ms were not run.

### Recovery from dropout

At 20 mA, VIN is dropped in 1 us from the corner's supply to 1.9 V and held there for 280 us, then returned to the corner's supply in 1 us. At 1.9 V the loop is saturated at every corner, with GATE between 4 and 25 mV. On the return, VOUT overshoots while GATE slews up from ground across Cc.

| Corner | VOUT at VIN = 1.9 V | Overshoot | VOUT peak | Recovery to 10 mV |
|---|---|---|---|---|
| tt | 1.760 V | 65.0 mV | 1.868 V | 4.3 us |
| ss_hot | 1.721 V | 69.0 mV | 1.870 V | 10.2 us |
| ss_cold | 1.766 V | 53.1 mV | 1.853 V | 4.9 us |
| ff_cold | 1.792 V | 54.4 mV | 1.857 V | 3.3 us |
| ff_hot | 1.751 V | 89.7 mV | 1.894 V | 5.9 us |

![dropout recovery](datasheet/dropout_recovery.png)

`signoff sim datasheet/ventrack.toml dropout_recovery`, 2026-12-25, extracted core. Recovery from dropout is beyond the specification's rows. The overshoot is measured from the settled VOUT before the dip, and reaches 89.7 mV (1.894 V) at ff_hot, where VIN returns by 1.7 V in 1 us. VOUT is back within 10 mV in 10.2 us or less. A load on VOUT must tolerate that peak when VIN can fall into dropout and come back within a microsecond. Only the 1 us edge was run, so a slower return of VIN is not characterized here.

### Code through a dip of VIN

After start-up, code 24 is written through the trim pins at 1.5 ms, which moves VOUT down by about 15 mV. At 2 ms VIN falls in 10 us to 1.4 V at 20 mA and stays there for 1 ms, then returns to the corner's supply in 10 us. vccd stays up throughout, so trim_ctrl keeps its code, and VOUT comes back to the written code's value.

| Corner | VOUT at code 16 | VOUT at code 24 | Least VOUT in the dip | VOUT after the dip | Change | Peak on the return |
|---|---|---|---|---|---|---|
| tt | 1.8026 V | 1.7874 V | 0.496 V | 1.7874 V | 0 mV | 1.909 V |
| ss_hot | 1.8006 V | 1.7857 V | 0.788 V | 1.7857 V | 0 mV | 1.861 V |
| ss_cold | 1.8000 V | 1.7845 V | 0.017 V | 1.7845 V | 0 mV | 1.851 V |
| ff_cold | 1.8027 V | 1.7872 V | 0.482 V | 1.7872 V | 0 mV | 1.904 V |
| ff_hot | 1.8043 V | 1.7894 V | 1.100 V | 1.7894 V | 0 mV | 1.911 V |

![code through a dip of VIN](datasheet/vin_dip.png)

`signoff sim datasheet/ventrack.toml vin_dip_recovery`, 2026-12-25, extracted core, with trim_ctrl in d_cosim. The change is zero to the printed digits, since the regulator settles back to the same operating point. Row `trim_dip_hold` of run A holds it to 0.8 mV, half of the least LSB that row `trim_lsb` allows. VOUT falls all the way only at ss_cold. At the other corners it stops at the value that the line sweep below gives for VIN = 1.4 V. The return is a start-up from a 10 us edge with VOUT collapsed, so VOUT peaks at up to 1.911 V (ff_hot) and is back within 1 mV of its value 42 us after the edge or sooner. The 1.89 V start-up limit is set for a 1 ms ramp and is not met by this faster return.

### VOUT against VIN

VIN is swept by a DC sweep from 3.6 V down to 0 in 10 mV steps at 20 mA. The 20 mA sink on the bench gives way below about 0.1 V of VOUT, so that VOUT is not driven below ground once VIN is gone. The slope is taken between 2.3 and 3.6 V, and the dropout point is where VOUT is 1% below its value at 3.6 V.

| Corner | VOUT at 2.3 V | VOUT at 3.6 V | Slope, 2.3 to 3.6 V | VIN at 1% low | VOUT at VIN = 1.8 V | VOUT at VIN = 1.4 V |
|---|---|---|---|---|---|---|
| tt | 1.8002 V | 1.8032 V | 2.4 mV/V | 1.921 V | 1.642 V | 0.493 V |
| ss_hot | 1.8006 V | 1.8043 V | 2.9 mV/V | 1.957 V | 1.600 V | 0.788 V |
| ss_cold | 1.8000 V | 1.8028 V | 2.1 mV/V | 1.916 V | 1.641 V | 0.017 V |
| ff_cold | 1.8001 V | 1.8027 V | 2.0 mV/V | 1.892 V | 1.678 V | 0.480 V |
| ff_hot | 1.8005 V | 1.8043 V | 3.0 mV/V | 1.932 V | 1.637 V | 1.100 V |

![VOUT against VIN](datasheet/line_regulation.png)

`signoff sim datasheet/ventrack.toml line_regulation`, 2026-12-25, extracted core. Below the dropout point VOUT follows VIN down to about 1.6 V, then collapses between 1.6 and 1.2 V. The sweep runs downward from a regulating state, so it does not show how the bias starts on a rising VIN. That is shown by the start-up curves.

### Output noise

The output noise density from `.noise` at 20 mA, from 10 Hz to 1 MHz, is flicker noise below a few kHz. The plateau near 100 kHz is the loop's crossover, and the output capacitor rolls the noise off above it.

| Corner | 100 Hz | 1 kHz | 10 kHz | 100 kHz | 10 Hz to 100 kHz | 10 Hz to 1 MHz |
|---|---|---|---|---|---|---|
| tt | 503 nV/√Hz | 185 nV/√Hz | 78 nV/√Hz | 57 nV/√Hz | 23.6 uVrms | 32.8 uVrms |
| ss_hot | 569 nV/√Hz | 210 nV/√Hz | 92 nV/√Hz | 56 nV/√Hz | 28.5 uVrms | 32.4 uVrms |
| ss_cold | 458 nV/√Hz | 168 nV/√Hz | 72 nV/√Hz | 53 nV/√Hz | 22.8 uVrms | 27.1 uVrms |
| ff_cold | 447 nV/√Hz | 164 nV/√Hz | 67 nV/√Hz | 47 nV/√Hz | 19.9 uVrms | 30.7 uVrms |
| ff_hot | 562 nV/√Hz | 206 nV/√Hz | 86 nV/√Hz | 60 nV/√Hz | 25.8 uVrms | 37.6 uVrms |

![output noise density](datasheet/noise.png)

`signoff sim datasheet/ventrack.toml noise_density`, 2026-12-25, extracted core. The 10 Hz to 100 kHz figures agree with the noise row of `signoff run signoff/ventrack.toml` (23.6 uVrms at tt, 28.5 at ss_hot).

## Core layout

The core (error amplifier, tracking network and bias) is drawn by the Magic scripts in `layout/` and measures 586,350 um², most of it the 300 units of Cc (`core.area_um2` of `signoff run signoff/core.toml`, 2026-12-25). The pass device and the divider are not drawn yet.

![core layout](core_layout.png)

## Use beyond the specification

These cases were characterised beyond the specification's rows, in run B (`make datasheet`, 2026-12-25, extracted core), and need care from the integrator:

| Case | Measured | What to do |
|---|---|---|
| VIN ramp faster than 1 ms | 1.902 V peak for a 100 us ramp and 1.975 V for a 10 us ramp (ff_hot) | ramp VIN from 0 to its final value in 1 ms or more (at most 3.6 V/ms) |
| Load release from 20 mA to no load | 62.5 mV overshoot (ff_hot), up to 1.2 ms to settle within 10 mV (ss_hot) | keep a minimum load (0.1 mA cuts the settling to 365 us) |
| Return from dropout | 89.7 mV overshoot, 1.894 V (ff_hot), back within 10 mV in 10.2 us | the load must stand 1.9 V for a few us if VIN can dip into dropout and return within 1 us |
| Ripple near the crossover | PSRR under 40 dB from 16 to 250 kHz at ss_hot (30.5 dB at 63 kHz) | filter VIN ahead of the regulator where the PLL needs 40 dB in that band |
| Return from a dip of VIN below dropout | 1.911 V peak when VIN comes back from 1.4 V in 10 us (ff_hot) | the load must stand 1.91 V for some 10 us after VIN recovers from a deep dip |
