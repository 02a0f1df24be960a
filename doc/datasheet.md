# ventrack datasheet

ventrack is a 1.8 V, 20 mA low-dropout regulator for the supply of a PLL and its clock tree, built from the SKY130 5 V devices. It regulates from a VIN of 2.3 to 3.6 V at -40 to 125 C into an off-chip 1 uF ceramic capacitor. The loop is compensated by pole-zero tracking: a triode PMOS (Mc) that shares the pass device's gate sets the resistance of a series RC at the second stage's output, so the loop's unity-gain frequency stays within a factor of 3 from 0.1 to 20 mA at every corner (2.91 at worst, run A below). The 1.2 V reference comes from outside. The divider's ratio is trimmed in 32 steps of 0.107%, and a small register on the integrator's 1.8 V logic supply holds the code, so the trimmed output is within 4.5 mV of 1.8 V over the corners and mismatch.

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
| VREF | | 1.2 | | V | through 10 kOhm on every bench; present before VIN ramps |
| VIN ramp time from 0 V at start-up | 1 | | 10 | ms | characterised from 10 us to 10 ms; faster ramps overshoot (see Start-up) |
| vccd | 1.62 | 1.8 | 1.98 | V | 1.62 V at the slow corners, 1.98 V at the fast ones |
| trim_clk frequency | | | 10 | MHz | |

The loop was characterised with the output capacitor and ESR above only. Its phase margin depends on both, so another capacitor or a larger ESR must be checked with the loop bench before use.

## Electrical characteristics

Min and max are over the five sign-off corners, which hold process, VIN and temperature together (tt: 3.3 V, 27 C; ss_hot and ss_cold: slow, 2.3 V, 125 C and -40 C; ff_cold and ff_hot: fast, 3.6 V, -40 C and 125 C). Typ is tt. Rows marked "mismatch" are over 20 fixed-seed mismatch samples at the corner named. The output capacitor is 1 uF with 10 mOhm.

Each figure names its run. A is `signoff run signoff/ventrack.toml` in the CI run of 2026-12-26 (`.ci/run` from a clean clone), whose rows all run on Magic's extractions of the drawn core, pass device and divider (capacitance only). B is `make datasheet` of 2026-12-26 on the same netlists. M is bench `model` of run A at the five corners, the loop model built from block runs. U is `make untrimmed-spread` of 2026-12-25, the same model bench at tt with 100 mismatch samples of VOUT at 2 mA, on the core before VSS was run between its FB and GATE tracks (DR32). That change moved no operating point, and the 20 samples of run M give the same VOUT as the first 20 of run U.

| Parameter | Conditions | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|---|
| Output voltage, untrimmed | 2 mA, mean ± 3σ of 20 mismatch samples at tt | 1.7927 | 1.8022 | 1.8117 | V | A, M |
| Output voltage error, untrimmed | 0, 0.1, 2 and 20 mA after start-up | 0.27 | 2.75 | 5.03 | mV | A |
| Output voltage error, trimmed | 0, 0.1, 2 and 20 mA, code found at 27 C, 3.3 V, 2 mA | 0.82 | 0.82 | 3.12 | mV | A |
| Output voltage error, trimmed, mismatch | as above, 20 samples each at tt, ss_cold and ff_hot | | | 3.86 | mV | A |
| Output offset before trim, 3σ | pair, mirrors and every transistor of the core, referred to VOUT | 5.59 | 5.73 | 5.91 | mV | M |
| Output error before trim, σ | transistors and divider resistors; 100 tt samples give 2.79 mV (95% interval 2.45 to 3.24 mV) | 2.90 | 2.93 | 2.96 | mV | M, U |
| Trim step (LSB) | 27 C, 3.3 V, 2 mA, mean of codes 0 to 31 | 0.1075 | 0.1075 | 0.1078 | % | A |
| Trim DNL | largest \|step - 1 LSB\| over 31 steps, as above | | 0.034 | 0.035 | LSB | A |
| Trim range | code 0 above and code 31 below code 16, at the corner | 1.56 | 1.75, 1.58 | 1.77 | % | A |
| Load regulation | VOUT change from 0 to 20 mA | -0.163 | -0.055 | -0.034 | mV | M |
| Line regulation | VIN 2.3 to 3.6 V, 20 mA | 2.2 | 2.6 | 3.4 | mV/V | B |
| Dropout voltage | 20 mA, VOUT 1% below its no-load value, ss_hot; 3.4 mV more at the pins (see Layout) | | | 175 | mV | A |
| Quiescent current | no load, tt | | 95.0 | | uA | A |
| PSRR | 1 kHz, 20 mA | 46.0 | 53.0 | 54.6 | dB | A |
| PSRR, least | 10 Hz to 10 MHz, 20 mA | 31.3 | 45.5 | 47.6 | dB | B |
| Output noise | 10 Hz to 100 kHz, 20 mA, from .noise | 18.7 | 21.6 | 25.0 | uVrms | A |
| Phase margin | least over 0 to 20 mA, probe at the core's FB port | 70.21 | 77.9 | 77.9 | deg | A |
| Phase margin, probe at the gates | least over 0 to 20 mA, probe between the FB wiring and the amplifier's gates (see Loop) | 70.22 | 77.9 | 77.9 | deg | A |
| Phase margin, mismatch | least over 0 to 20 mA, 20 samples at ff_cold | 68.64 | | | deg | A |
| Phase margin, mismatch, trimmed | as above, each sample at its own trimmed code | 68.52 | | | deg | A |
| Unity-gain frequency | least over 0.1 to 20 mA | 59.0 | 120.4 | 187.9 | kHz | A |
| Unity-gain frequency, mismatch | least over 0.1 to 20 mA, 20 samples at ss_hot | 55.7 | | | kHz | A |
| Unity-gain frequency ratio | largest over least, 0.1 to 20 mA | 1.84 | 2.29 | 2.91 | | A |
| DC loop gain | 20 mA, ss_hot | 82.9 | | | dB | A |
| Load step undershoot | 0.1 to 20 mA, 1 us edge | 4.4 | 6.3 | 11.7 | mV | A |
| Load step settling | to 10 mV, 0.1 to 20 mA | 0 | 0 | 7.1 | us | A |
| Load release overshoot | 20 to 0.1 mA, 1 us edge | 34.5 | 43.1 | 61.2 | mV | B |
| Start-up peak | VIN ramp 0 to full in 1 ms, 2 mA | 1.832 | 1.842 | 1.866 | V | A |
| Start-up peak, mismatch | as above, 20 samples at ss_cold | 1.823 | | 1.841 | V | A |
| Start-up peak, mismatch | as above, 20 samples at ff_hot | 1.857 | | 1.874 | V | A |
| VOUT change across a VIN dip | code 24 written, VIN to 1.4 V for 1 ms at 20 mA and back | | 0 | 0 | mV | A |
| Bias current at start-up | lesser of a 10 ms ramp and a start from zero current | 2.99 | 5.11 | 9.16 | uA | A |
| Model against transistors | largest fu error at 0.1, 2 and 20 mA | 0.15 | 0.35 | 0.46 | % | M |

The output error before trim has two parts. The transistors of the core give σ = 1.91 mV at tt, found by stepping the threshold (delvto) of each transistor of the extracted core by 1 mV in the closed loop and weighting each step by the kit's mismatch coefficient for its area. The divider's resistors give 2.22 mV in the same way, each strip of the extracted divider stepped on its own, and together they give 2.93 mV (run M). Over 100 mismatch samples at tt, which draw every mismatch parameter of the kit at once, VOUT at 2 mA has σ = 2.79 mV, with a 95% interval of 2.45 to 3.24 mV (run U, `make untrimmed-spread` of 2026-12-25). The model's 2.93 mV lies inside that interval, so the difference between the two is within sampling error and the samples point to no missing term. The 20 samples of run M, which are the first 20 of run U, give 3.17 mV with an interval of 2.41 to 4.63 mV. The divider's part is smaller than the 2.69 mV of the divider before it was drawn, since Rtop and Rbot are now 12 units of W = 1.41 in place of three of W = 1. The trim takes out both parts. The systematic part (+2.7 mV at tt and +5.0 mV at ff_hot at 2 mA, +0.4 mV at ss_hot and -0.2 mV at ss_cold) grows with VIN. OUT1 sits a fixed voltage above ground while the diode side of the mirror sits a fixed VSG below VIN, so the drain voltages of the pair, and with them its currents, differ by more at a higher VIN.

## Trim

The divider has 31 trim resistors of about 26 Ohm between Rtop and Rbot, each seven res_high_po strips in parallel, and a pfet_01v8_lvt switch from each of the 32 taps to FB. trim_ctrl turns on exactly one switch, the one of the code it holds. Code 16 gives the untrimmed ratio of 2/3, and each code up lowers VOUT by one LSB of 0.1075% (1.94 mV, run T below). No current flows through the on switch, so its Ron (1.0 to 1.6 kOhm, run T) adds nothing to the ratio. In the loop it is part of the divider's resistance seen from FB, 7.8 to 11.3 kOhm over the corners (column rfb of `model_parameters.csv` in run M). That resistance works against Cff (43.5 to 54.7 pF, column cff) and FB's own capacitance (2.9 to 3.2 pF, column cfb), so Ron shifts the zero and the pole of Cff's lead (see Loop) instead of adding a pole of its own.

The code is found at the integrator's test at 27 C, VIN = 3.3 V and 2 mA, and stored in its fuses or one-time memory. Our trim bench searches by successive approximation from the top bit, keeping a bit while VOUT stays at or above 1.8 V, and then compares the result with the next code up and keeps the one nearer to 1.8 V. Without that last comparison the search can end a whole LSB low (DR21). Each write should be followed by 300 us at 2 mA before VOUT is read, because a code step settles with a slow tail. In run T the write from code 0 to 31 (about 60 mV down at 2 mA) leaves VOUT 0.07 to 0.46 mV from its final value 100 us later, and within 0.1 mV after 117 us at every corner. The tail of about 4% of the step in `doc/notes/trim-code-settling.md` was seen in an earlier run of the trim bench, before the loop changes of `doc/loop_margin.md`.

Run T is bench `trim` of run A. The sweep of all 32 codes runs at the trim point at each corner's process, and the trimmed code is then applied at the corner's own VIN and temperature, with VOUT read at 0, 0.1, 2 and 20 mA.

| Corner | Code | Untrimmed error, 2 mA | Trimmed error, 0 to 20 mA | Range above code 16 | Range below code 16 | LSB | DNL | Switch Ron |
|---|---|---|---|---|---|---|---|---|
| tt | 17 | 2.73 mV | 0.82 mV | 1.75% | 1.58% | 0.1075% | 0.034 LSB | 1281 Ohm |
| ss_hot | 17 | 0.45 mV | 1.57 mV | 1.73% | 1.57% | 0.1078% | 0.035 LSB | 1640 Ohm |
| ss_cold | 17 | 0.21 mV | 2.22 mV | 1.77% | 1.60% | 0.1078% | 0.035 LSB | 1361 Ohm |
| ff_cold | 17 | 2.82 mV | 0.88 mV | 1.76% | 1.60% | 0.1076% | 0.033 LSB | 995 Ohm |
| ff_hot | 17 | 4.97 mV | 3.12 mV | 1.72% | 1.56% | 0.1076% | 0.033 LSB | 1311 Ohm |

Over 20 fixed-seed mismatch samples at each of the three corners where the drift from the trim point is least and largest:

| Corner | Codes | Untrimmed error, 2 mA, largest | Trimmed error, largest | Trimmed error, mean + 3σ | Range, least above and below | DNL, largest |
|---|---|---|---|---|---|---|
| tt | 13 to 19 | 6.5 mV | 0.92 mV | 1.29 mV | 1.74%, 1.58% | 0.038 LSB |
| ss_cold | 13 to 19 | 8.5 mV | 3.86 mV | 4.61 mV | 1.76%, 1.59% | 0.039 LSB |
| ff_hot | 13 to 19 | 8.7 mV | 3.18 mV | 4.04 mV | 1.71%, 1.56% | 0.038 LSB |

The mean + 3σ at ss_cold is over the stretch row's 4.5 mV, while every sample holds the binding row (`doc/notes/trimmed-error-3sigma-ss-cold.md`).

The trimmed error is the drift of VOUT from the trim point, plus up to half an LSB left by the search. The model bench gives the drift on its own, from one more operating point of the same sample at 27 C and 3.3 V, beside the untrimmed error (run M).

| Corner | Untrimmed, 0 mA | Untrimmed, 20 mA | Untrimmed offset, 3σ | Drift after trim, 0 mA | Drift after trim, 20 mA |
|---|---|---|---|---|---|
| tt | +2.75 mV | +2.70 mV | 5.73 mV | +0.02 mV | -0.03 mV |
| ss_hot | +0.51 mV | +0.34 mV | 5.91 mV | -2.11 mV | -2.28 mV |
| ss_cold | -0.19 mV | -0.27 mV | 5.84 mV | -2.81 mV | -2.89 mV |
| ff_cold | +2.83 mV | +2.80 mV | 5.59 mV | -0.02 mV | -0.05 mV |
| ff_hot | +5.02 mV | +4.92 mV | 5.68 mV | +2.17 mV | +2.07 mV |

The untrimmed offset is the transistors' part alone. With the divider's resistors the untrimmed σ is 2.93 mV at tt in the model (run M) and 2.79 mV over the 100 tt samples of run U.

![VOUT against trim code](datasheet/trim_sweep.png)

`signoff sim datasheet/ventrack.toml trim_sweep`, 2026-12-26, extracted core, pass device and divider, at each corner's own VIN and temperature. There the LSB is 0.106 (ff_hot) to 0.109% (ss_cold) and the DNL at most 0.035 LSB.

## Code writes

A write of the code connects FB to another tap, and the loop then carries VOUT to the new ratio. The code-write bench (`trim/bench.py --code-writes 13 19`, deck `trim/writes.spice`) starts the regulator from a 1 ms VIN ramp to the corner's supply into 2 mA, releases trim_rst_n at 1.2 ms and steps the load to 20 mA or to none at 1.3 ms. It then writes, through the trim pins, 16 to 13, 13 to 16, 16 to 19, 19 to 0, 0 to 31 and 31 to 0. Codes 13 and 19 are the lowest and highest that the 20 tt samples of run T trim to, so the first three writes reach both ends of the trimmed codes and the last three cross the whole range. The bench runs once at 20 mA, with a write every 300 us, and once at no load, with a write every 3 ms. The overshoot is how far VOUT goes past its final value in the direction of the step, and the settling is the time from the write until VOUT stays within 1 mV of its final value. Each corner's cell gives the overshoot and then the settling.

| Write | Step at tt | Load | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| 16 to 13 | +5.8 mV | 20 mA | 0.73 mV, 1.8 us | 1.09 mV, 7.9 us | 1.33 mV, 7.7 us | 0.71 mV, 1.3 us | 0.66 mV, 1.4 us |
| 13 to 16 | -5.8 mV | 20 mA | 0.57 mV, 2.4 us | 0.85 mV, 3.3 us | 0.77 mV, 3.8 us | 0.50 mV, 2.0 us | 0.55 mV, 1.9 us |
| 16 to 19 | -5.8 mV | 20 mA | 0.56 mV, 2.4 us | 0.84 mV, 3.3 us | 0.77 mV, 3.8 us | 0.49 mV, 2.0 us | 0.54 mV, 1.9 us |
| 19 to 0 | +37.3 mV | 20 mA | 24.4 mV, 22.5 us | 27.4 mV, 34.2 us | 34.4 mV, 20.3 us | 28.8 mV, 13.1 us | 9.81 mV, 9.9 us |
| 0 to 31 | -60.1 mV | 20 mA | 5.62 mV, 15.7 us | 4.10 mV, 19.4 us | 7.46 mV, 16.3 us | 4.20 mV, 13.7 us | 2.92 mV, 13.1 us |
| 31 to 0 | +60.1 mV | 20 mA | 40.1 mV, 18.5 us | 53.8 mV, 35.5 us | 39.1 mV, 16.1 us | 34.4 mV, 10.4 us | 38.0 mV, 21.8 us |
| 16 to 13 | +5.8 mV | none | 0.05 mV, 2.1 us | 0.08 mV, 3.1 us | 0.08 mV, 2.4 us | 0.04 mV, 1.4 us | 0.05 mV, 1.8 us |
| 13 to 16 | -5.8 mV | none | 0.65 mV, 95.9 us | 0.59 mV, 113 us | 0.78 mV, 106 us | 0.67 mV, 81.6 us | 0.39 mV, 85.4 us |
| 16 to 19 | -5.8 mV | none | 0.65 mV, 95.9 us | 0.59 mV, 113 us | 0.78 mV, 106 us | 0.67 mV, 80.6 us | 0.38 mV, 85.4 us |
| 19 to 0 | +37.3 mV | none | 0.44 mV, 3.3 us | 0.67 mV, 5.5 us | 1.18 mV, 23.7 us | 0.48 mV, 2.2 us | 0.38 mV, 2.8 us |
| 0 to 31 | -60.1 mV | none | 1.07 mV, 1234 us | 1.07 mV, 1461 us | 1.44 mV, 1431 us | 1.03 mV, 1035 us | 0.68 mV, 1056 us |
| 31 to 0 | +60.1 mV | none | 1.29 mV, 20.9 us | 1.84 mV, 45.8 us | 7.72 mV, 169 us | 1.95 mV, 25.4 us | 0.95 mV, 3.2 us |

![VOUT as codes are written](datasheet/code_writes.png)

`signoff sim datasheet/ventrack.toml code_writes` of run B, 2026-12-26, on the extracted core, pass device and divider, with trim_ctrl in d_cosim. At 20 mA a write that raises VOUT overshoots its final value, by 9.8 to 54 mV on the large steps (19 to 0 and 31 to 0, most at ss_hot) and by 0.7 to 1.3 mV on the three-LSB step from 16 to 13. A write that lowers VOUT at 20 mA overshoots by 7.5 mV at most and settles within 19.4 us. At no load a write that lowers VOUT settles only through the divider's current (about 50 uA into 1 uF, or 0.05 mV/us), because the regulator cannot sink current. The writes from 13 to 16 and from 16 to 19 then take 81 to 113 us, and the one from 0 to 31 takes 1.04 to 1.46 ms. The writes that raise VOUT at no load settle within 46 us, except 31 to 0 at ss_cold, which overshoots by 7.7 mV and takes 169 us to settle, again through the divider.

The integrator must write the code before the load starts, which is after VIN is up and trim_rst_n is released and before the PLL draws current. For the codes that the samples trim to, the write at no load settles within 1 mV in 0.12 ms at most (16 to 19 at ss_hot), with less than 1 mV past the final value, and the PLL can be started after that.

## Trim interface

trim_ctrl loads trim_code on a rising edge of trim_clk while trim_we is high, and holds it otherwise. trim_rst_n low sets code 16 at once, without a clock. The register and its decoder take 100 cells of sky130_fd_sc_hd, besides the taps, in a die of 40.0 x 231.2 um, routed by the OpenROAD flow (`logic/flow.sh`, in the build of run A, 2026-12-26). The die is tall so that its sel_n pins face the divider's switches in the macro.

| Parameter | Slow (ss, 100 C, 1.60 V) | Fast (ff, -40 C, 1.95 V) | Unit |
|---|---|---|---|
| trim_code setup to trim_clk | 1.07 | 0.24 | ns |
| trim_code hold after trim_clk | -0.29 | -0.07 | ns |
| trim_we setup to trim_clk | 1.46 | 0.41 | ns |
| trim_we hold after trim_clk | -0.62 | -0.20 | ns |
| trim_rst_n release, recovery before trim_clk | 0.06 | 0.03 | ns |
| trim_rst_n release, removal after trim_clk | 0.55 | 0.16 | ns |
| trim_clk to sel_n | 3.12 | 1.04 | ns |

`make logic-timing`, 2026-12-26, on the routed netlist and its parasitics with a 5% derate (`logic/interface.tcl`), after a flow run of the same day with the pins placed for the macro, which gives the same slack as run A's. The kit's Liberty has no 125 C view, so the slow corner is 100 C at 1.60 V. The flow closes timing for trim_clk at 10 MHz with 20 ns of input and output delay, and `signoff run signoff/ventrack.toml` reads 76.88 ns of setup slack and 1.05 ns of hold slack at the slow corner (78.96 and 0.340 ns at the fast one).

The regulator is powered up in this order, which every whole-circuit bench follows:

1. vccd comes up with trim_rst_n held low by the integrator's power-on reset, so the register holds code 16.
2. VREF is at 1.2 V before VIN starts to ramp.
3. VIN ramps from 0 in 1 ms or longer, and VOUT starts up at the untrimmed ratio.
4. trim_rst_n is released (the benches release it 0.2 ms after the end of the ramp).
5. The code is written from the fuses: trim_code is set and trim_we raised, one rising edge of trim_clk loads the code, and trim_we falls.
6. VOUT moves to its trimmed value within 300 us at 2 mA (run T).

The benches write the code with 2 mA or 20 mA already drawn. In the chip the code should be written before the load starts, and the PLL started once VOUT has settled, which takes up to 0.12 ms at no load for codes 13 to 19 (see Code writes).

The code stays through any dip of VIN as long as vccd is held (see "Code through a dip of VIN"). It is lost only with vccd, and the power-on reset then sets code 16 until the code is written again.

## Loop

The loop model (`model/`) builds T(s) from block runs at each corner and load: stage 1's gain and OUT1 pole, stage 2's transconductance, the GATE node of the core (r2, its own capacitance, Cc and the Mc branch with the Cc bottom plate), the pass device's gmp, ro and gate capacitances, and the divider with Cff and FB's own capacitance. It agrees with the transistor loop within 0.5% on fu at 0.1, 2 and 20 mA at every corner (run M) and within 0.5% over the fine load grid of `doc/model_sweep.md`. That table gives fu, phase margin, T0, gmp, ro, Rc and K against load at every corner, from the model sweep of run B.

Cc is 215 stacked MIM units, each a cap_mim_m3_1 under a cap_mim_m3_2 on one footprint, 792 pF at tt and 704 to 885 pF over the corners (column cc of run M). GATE is the middle plate and both outer plates are on the Mc side, so only the Mc side faces the substrate, with 2.7 pF of bottom plate at every corner (column cbp). Cff, 26 cap_mim_m3_2 units from VOUT to FB (49.0 pF at tt, 43.5 to 54.7 pF over the corners, column cff), bridges the divider's upper part. About 1.5 pF of that is the met5 over met4 of each unit, which Magic's extraction adds across the plates although the MIM2 plate between them screens it, so the extracted Cff reads some 3.8% high. It puts a zero near 1/(2π·Rup·Cff) and a pole 1/β higher, and gives back 7 to 9 degrees at the least-margin load of each corner (column FB node of `doc/loop_split.md`). `doc/loop_margin.md` tells how these two and the other two changes of the loop (Mc in three units with stage 2 at 1.4 times the current, and an OUT1 pole 2.29 times higher with the stage 1 mirror widened for PSRR) were sized with the model, and what the transistors gave.

The loop gain is measured with a two-injection probe at every load and corner. The loop bench (`benches/loop.spice`) places the probe at the core's FB port, between the core and the divider. Bench `loop_gates` places it inside the extracted core, between the FB wiring and the gates of the five transistors on FB, so every coupling of the FB wiring (to GATE, OUT1 or the tail) lies inside the loop that it measures, and its margins are those of the closed loop. A coupling from GATE into the FB wiring would close a loop around the amplifier that the port probe leaves inside what it takes for the amplifier. The core's routing keeps VSS between FB and GATE (0.8 fF between them in `signoff extract signoff/core.toml core` of 2026-12-26), and in run A the two probes agree within 0.11 degree at every corner. The model leaves out such couplings, and the transistor columns of the model sweep come from the port probe.

![loop gain at tt](datasheet/loop_gain.png)

![fu and phase margin against load](datasheet/unity_gain.png)

In that sweep, at 0 mA the pass device carries only the divider's current and fu falls to 29 to 102 kHz over the corners. Over 0.1 to 20 mA its largest value is 1.85 to 2.91 times its least, depending on the corner. The least phase margin on the transistors is at ff_cold near 0.15 mA (70.2 degrees), where the gate pole is nearest fu (2.15·fu in `doc/loop_split.md`), and next at the slow corners at 20 mA (70.7 degrees at ss_cold), where the tracking zero is nearest fu (fu/zc = 2.06).

## Typical performance curves

The curves below were made by `make datasheet` on 2026-12-26. It runs `signoff sim datasheet/ventrack.toml BENCH` for each bench of `datasheet/` at the five sign-off corners (tt, ss_hot, ss_cold, ff_cold and ff_hot), then `doc/datasheet/plot.py` draws the plots from the waveforms of those runs. The core, the pass device and the divider are Magic's extractions of their layouts (`build/core.gds`, `build/pass.gds` and `build/divider.gds`, capacitance only). Every bench has the 1 uF output capacitor with 10 mOhm of ESR, VIN from a source with 50 mOhm, and VREF = 1.2 V through 10 kOhm. VIN is the corner's supply (3.3 V at tt, 2.3 V at ss, 3.6 V at ff) unless a curve says otherwise. The whole run, the model sweep included, took 21 min of wall time with three simulations at a time, while `make crossings` ran beside it. The trim sweep, the code writes and the dip of VIN run trim_ctrl in d_cosim, and the other benches hold the tap gates at code 16.

### Supply rejection

PSRR is flat up to a few kHz. The stage 1 mirror (M3, M4) was widened from W = 10 to W = 20 to hold that level at 2.3 V and 125 C, where the narrower mirror's VSG left the input device too little VDS (see `doc/notes/psrr-hot-low-vin-mirror.md`). The curve has a dip with its bottom between 56 and 126 kHz, near the loop's unity-gain frequency, where the loop gain is gone and the output capacitor has not yet taken over. The dip is deepest at the slow corners, where the crossover is lowest. Above 1 MHz the output capacitor sets the rejection, which rises to about 60 dB at 10 MHz.

| Corner | 100 Hz | 1 kHz | 10 kHz | 100 kHz | 1 MHz | Least, at |
|---|---|---|---|---|---|---|
| tt | 53.0 dB | 53.0 dB | 52.2 dB | 45.6 dB | 51.3 dB | 45.5 dB, 89 kHz |
| ss_hot | 46.1 dB | 46.0 dB | 41.7 dB | 33.4 dB | 50.1 dB | 31.3 dB, 56 kHz |
| ss_cold | 50.2 dB | 50.2 dB | 47.0 dB | 35.8 dB | 50.9 dB | 35.1 dB, 71 kHz |
| ff_cold | 54.6 dB | 54.6 dB | 54.2 dB | 47.7 dB | 49.9 dB | 47.6 dB, 126 kHz |
| ff_hot | 51.5 dB | 51.5 dB | 51.0 dB | 45.8 dB | 50.8 dB | 45.8 dB, 89 kHz |

![PSRR against frequency](datasheet/psrr.png)

`signoff sim datasheet/ventrack.toml supply_rejection`, 2026-12-26, extracted core, pass device and divider. The specification holds 40 dB at 1 kHz only. The rejection falls below 40 dB from 13 to 240 kHz at ss_hot (31.3 dB at 56 kHz) and from 29 to 190 kHz at ss_cold. Where the PLL needs 40 dB in that band, the ripple must be filtered ahead of VIN.

### Load step

The load is stepped from 0.1 to 20 mA and back with 1 us edges. On the rising step the undershoot is 6.3 mV at tt and 11.7 mV at ss_hot, which is the only corner that needs time to settle within 10 mV (7.1 us). The falling step is the harder one. The regulator cannot sink current, so once the pass device is turned off the overshoot decays only through the 0.1 mA load and the divider (about 150 uA together, or 0.15 mV/us on 1 uF). Recovery is counted from the falling edge until VOUT stays within 10 mV of its settled 0.1 mA value.

| Corner | Undershoot, 0.1 to 20 mA | Settling to 10 mV | Overshoot, 20 to 0.1 mA | Recovery to 10 mV |
|---|---|---|---|---|
| tt | 6.3 mV | 0 us | 43.1 mV | 223 us |
| ss_hot | 11.7 mV | 7.1 us | 59.0 mV | 348 us |
| ss_cold | 7.8 mV | 0 us | 42.0 mV | 222 us |
| ff_cold | 4.4 mV | 0 us | 34.5 mV | 155 us |
| ff_hot | 6.7 mV | 0 us | 61.2 mV | 333 us |

![load step](datasheet/load_step.png)

`signoff sim datasheet/ventrack.toml load_transient`, 2026-12-26, extracted core, pass device and divider. After the release VOUT rises above 1.836 V (1.8 V + 2%) at every corner, for 8.3 us at ff_cold and up to 196 us at ff_hot (read from the run's waveforms).

### Load release to no load

The same bench then steps the load from 0.1 to 20 mA and releases it to no load with a 1 us edge. The overshoot is the same as for the release to 0.1 mA, but only the divider current (about 50 uA) discharges it, so recovery takes about three times as long.

| Corner | Overshoot, 20 mA to no load | Recovery to 10 mV |
|---|---|---|
| tt | 43.2 mV | 656 us |
| ss_hot | 59.1 mV | 1152 us |
| ss_cold | 42.1 mV | 698 us |
| ff_cold | 34.6 mV | 409 us |
| ff_hot | 61.2 mV | 917 us |

![load release to no load](datasheet/load_release.png)

`signoff sim datasheet/ventrack.toml load_transient`, 2026-12-26, extracted core, pass device and divider. The settled no-load VOUT equals the 0.1 mA value to within 0.1 mV at each corner, so no leakage holds VOUT up at ff_hot. This case is beyond the specification's rows. A load that can drop from 20 mA to nothing within 1 us will see VOUT up to 61.2 mV high (1.866 V at ff_hot). VOUT stays above 1.836 V for up to 549 us (ss_hot) and outside 10 mV of its settled value for up to 1.2 ms. Where that matters, the integrator must keep a minimum load on VOUT. With 0.1 mA left on, recovery is at most 348 us.

### Line step

VIN is moved slowly from the corner's supply to 2.3 V, then stepped to 3.6 V at 300 us and back to 2.3 V at 600 us, with 1 us edges (1.3 V/us). The bench runs at 20 mA and then at 0.1 mA. The peaks are taken from the settled VOUT before each step.

| Corner | 20 mA, up | 20 mA, down | 0.1 mA, up | 0.1 mA, down |
|---|---|---|---|---|
| tt | +24.8 mV | -6.7 mV | +3.7 mV | -3.6 mV |
| ss_hot | +28.0 mV | -8.5 mV | +4.3 mV | -4.5 mV |
| ss_cold | +29.3 mV | -6.3 mV | +3.5 mV | -3.2 mV |
| ff_cold | +22.8 mV | -5.7 mV | +3.6 mV | -3.1 mV |
| ff_hot | +15.1 mV | -8.1 mV | +4.6 mV | -4.7 mV |

![line step](datasheet/line_step.png)

`signoff sim datasheet/ventrack.toml line_transient`, 2026-12-26, extracted core, pass device and divider. The step up at 20 mA gives the largest peak, 29.3 mV at ss_cold (1.829 V), and VOUT is within 2 mV of its new level 17 us after the edge (ss_hot) or sooner. At 0.1 mA the peaks stay within 4.7 mV. The specification has no line step row.

### Start-up

VIN is ramped from 0 to the corner's supply in 10 us, 100 us, 1 ms and 10 ms into 900 Ohm (2 mA at 1.8 V). Each ramp is followed by 2 ms at full VIN, after which VOUT is at its regulated value at every corner. The overshoot comes from the GATE slew: while VIN ramps the loop is saturated, and when VOUT first reaches 1.8 V the GATE must be pulled up by the stage 2 load current across Cc.

| Corner | 10 us | 100 us | 1 ms | 10 ms |
|---|---|---|---|---|
| tt | 1.893 V | 1.868 V | 1.842 V | 1.803 V |
| ss_hot | 1.878 V | 1.876 V | 1.853 V | 1.800 V |
| ss_cold | 1.858 V | 1.857 V | 1.832 V | 1.803 V |
| ff_cold | 1.897 V | 1.863 V | 1.834 V | 1.804 V |
| ff_hot | 1.941 V | 1.895 V | 1.866 V | 1.805 V |

![start-up waveforms](datasheet/startup.png)

![start-up peak against ramp time](datasheet/startup_peak.png)

`signoff sim datasheet/ventrack.toml startup_ramps`, 2026-12-26, extracted core, pass device and divider. The 1 ms ramp is the specification's row (1.764 to 1.89 V), and it is met at every corner, with 1.866 V at ff_hot the highest, 24 mV under the limit. A 10 ms ramp leaves VOUT within 3 mV of its settled value at every corner. Faster ramps are beyond the specification. A 100 us ramp to 3.6 V peaks at 1.895 V at ff_hot, and a 10 us ramp peaks at 1.893 V at tt and 1.941 V (7.8% high) at ff_hot. The integrator must therefore ramp VIN from 0 to its final value in 1 ms or longer, which is at most 3.6 V/ms at the 3.6 V supply. Ramps between 100 us and 1 ms were not run.

### Recovery from dropout

At 20 mA, VIN is dropped in 1 us from the corner's supply to 1.9 V and held there for 280 us, then returned to the corner's supply in 1 us. At 1.9 V the loop is saturated at every corner, with GATE between 6 and 31 mV. On the return, VOUT overshoots while GATE slews up from ground across Cc.

| Corner | VOUT at VIN = 1.9 V | Overshoot | VOUT peak | Recovery to 10 mV |
|---|---|---|---|---|
| tt | 1.755 V | 53.6 mV | 1.856 V | 4.0 us |
| ss_hot | 1.715 V | 63.5 mV | 1.864 V | 13.3 us |
| ss_cold | 1.761 V | 46.3 mV | 1.846 V | 4.8 us |
| ff_cold | 1.787 V | 48.8 mV | 1.852 V | 3.1 us |
| ff_hot | 1.745 V | 77.8 mV | 1.883 V | 5.6 us |

![dropout recovery](datasheet/dropout_recovery.png)

`signoff sim datasheet/ventrack.toml dropout_recovery`, 2026-12-26, extracted core, pass device and divider. Recovery from dropout is beyond the specification's rows. The overshoot is measured from the settled VOUT before the dip, and reaches 77.8 mV (1.883 V) at ff_hot, where VIN returns by 1.7 V in 1 us. VOUT is back within 10 mV in 13.3 us or less. A load on VOUT must tolerate that peak when VIN can fall into dropout and come back within a microsecond. Only the 1 us edge was run, so a slower return of VIN is not characterized here.

### Code through a dip of VIN

After start-up, code 24 is written through the trim pins at 1.5 ms, which moves VOUT down by about 15 mV. At 2 ms VIN falls in 10 us to 1.4 V at 20 mA and stays there for 1 ms, then returns to the corner's supply in 10 us. vccd stays up throughout, so trim_ctrl keeps its code, and VOUT comes back to the written code's value.

| Corner | VOUT at code 16 | VOUT at code 24 | Least VOUT in the dip | VOUT after the dip | Change | Peak on the return |
|---|---|---|---|---|---|---|
| tt | 1.8027 V | 1.7873 V | 0.416 V | 1.7873 V | 0 mV | 1.870 V |
| ss_hot | 1.8003 V | 1.7852 V | 0.731 V | 1.7852 V | 0 mV | 1.854 V |
| ss_cold | 1.7997 V | 1.7843 V | 0.017 V | 1.7843 V | 0 mV | 1.839 V |
| ff_cold | 1.8028 V | 1.7873 V | 0.407 V | 1.7873 V | 0 mV | 1.868 V |
| ff_hot | 1.8049 V | 1.7898 V | 1.089 V | 1.7898 V | 0 mV | 1.890 V |

![code through a dip of VIN](datasheet/vin_dip.png)

`signoff sim datasheet/ventrack.toml vin_dip_recovery`, 2026-12-26, extracted core, pass device and divider, with trim_ctrl in d_cosim. The change is zero to the printed digits, since the regulator settles back to the same operating point. Row `trim_dip_hold` of run A holds it to 0.8 mV, half of the least LSB that row `trim_lsb` allows. VOUT falls all the way only at ss_cold. At the other corners it stops at the value that the line sweep below gives for VIN = 1.4 V. The return is a start-up from a 10 us edge with VOUT collapsed, so VOUT peaks at up to 1.890 V (ff_hot) and is back within 1 mV of its value 40 us after the edge or sooner. The 1.89 V start-up limit is set for a 1 ms ramp, and this faster return stays under it by only 0.3 mV.

### VOUT against VIN

VIN is swept by a DC sweep from 3.6 V down to 0 in 10 mV steps at 20 mA. The 20 mA sink on the bench gives way below about 0.1 V of VOUT, so that VOUT is not driven below ground once VIN is gone. The slope is taken between 2.3 and 3.6 V, and the dropout point is where VOUT is 1% below its value at 3.6 V.

| Corner | VOUT at 2.3 V | VOUT at 3.6 V | Slope, 2.3 to 3.6 V | VIN at 1% low | VOUT at VIN = 1.8 V | VOUT at VIN = 1.4 V |
|---|---|---|---|---|---|---|
| tt | 1.8000 V | 1.8033 V | 2.6 mV/V | 1.926 V | 1.637 V | 0.411 V |
| ss_hot | 1.8003 V | 1.8045 V | 3.2 mV/V | 1.963 V | 1.594 V | 0.731 V |
| ss_cold | 1.7997 V | 1.8026 V | 2.2 mV/V | 1.920 V | 1.636 V | 0.017 V |
| ff_cold | 1.7999 V | 1.8028 V | 2.2 mV/V | 1.897 V | 1.673 V | 0.404 V |
| ff_hot | 1.8005 V | 1.8049 V | 3.4 mV/V | 1.938 V | 1.631 V | 1.089 V |

![VOUT against VIN](datasheet/line_regulation.png)

`signoff sim datasheet/ventrack.toml line_regulation`, 2026-12-26, extracted core, pass device and divider. The 1% point is highest at ss_hot, at VIN = 1.963 V with VOUT 176 mV below it, which agrees with the dropout row of run A at that corner (175 mV). Below the dropout point VOUT follows VIN down to about 1.6 V, then collapses between 1.6 and 1.2 V. The sweep runs downward from a regulating state, so it does not show how the bias starts on a rising VIN. That is shown by the start-up curves.

### Output noise

The output noise density from `.noise` at 20 mA, from 10 Hz to 1 MHz, is flicker noise below a few kHz. The plateau near 100 kHz is the loop's crossover, and the output capacitor rolls the noise off above it.

| Corner | 100 Hz | 1 kHz | 10 kHz | 100 kHz | 10 Hz to 100 kHz | 10 Hz to 1 MHz |
|---|---|---|---|---|---|---|
| tt | 489 nV/√Hz | 179 nV/√Hz | 74 nV/√Hz | 44 nV/√Hz | 21.6 uVrms | 26.9 uVrms |
| ss_hot | 548 nV/√Hz | 202 nV/√Hz | 86 nV/√Hz | 40 nV/√Hz | 25.0 uVrms | 27.4 uVrms |
| ss_cold | 436 nV/√Hz | 160 nV/√Hz | 66 nV/√Hz | 37 nV/√Hz | 19.8 uVrms | 22.5 uVrms |
| ff_cold | 437 nV/√Hz | 159 nV/√Hz | 64 nV/√Hz | 40 nV/√Hz | 18.7 uVrms | 25.1 uVrms |
| ff_hot | 559 nV/√Hz | 204 nV/√Hz | 83 nV/√Hz | 50 nV/√Hz | 24.3 uVrms | 31.2 uVrms |

![output noise density](datasheet/noise.png)

`signoff sim datasheet/ventrack.toml noise_density`, 2026-12-26, extracted core, pass device and divider. The 10 Hz to 100 kHz figures agree with the noise row of `signoff run signoff/ventrack.toml` (21.6 uVrms at tt, 25.0 at ss_hot).

## Layout

ventrack is one macro of 1474.2 x 316.5 um, 466,575 um² (`ventrack.area_um2` of `signoff run signoff/ventrack_top.toml` in run A's CI run, 2026-12-26), with its abstract in `build/ventrack.lef` (`make`). From left to right it holds the trim logic, the divider, the pass device and the core. Most of the area is the core's 215 stacked MIM units of Cc (365,670 um², `core.area_um2` of `signoff run signoff/core.toml`).

![ventrack macro](ventrack_layout.png)

| Pin | Layer | Where (um, from the macro's lower-left corner) |
|---|---|---|
| vin | met5 | top edge, x 252.1 to 277.1 |
| vout | met5 | top edge, x 278.7 to 315.8 |
| vref | met3 | top edge, x 315.3 to 316.3 |
| vccd | met4 | top edge, x 3.45 to 5.05 |
| vss | met4 | bottom edge, x 0.95 to 2.55 |
| trim_clk, trim_rst_n, trim_we, trim_code4 to trim_code0 | met3 | left edge, 0.3 um wide, y 131.6 to 160.2 in this order, 4.08 um apart |

VIN and VOUT should be brought to their pins on met5 from above the top edge. The regulator senses VOUT at its pin, so the drop in the macro's own VOUT bus is inside the loop. The macro's buses from the VIN pin to the VOUT pin are 0.320 Ohm in all, 6.4 mV at 20 mA (the printout of `layout/ventrack.tcl` in the build of 2026-12-26), and the 0.17 Ohm on the VIN side adds 3.4 mV at 20 mA to the dropout above, which the capacitance-only extraction of the sign-off does not see. Every other pin carries at most the divider's and the amplifier's current. The pins sit on the macro's edges, and every other shape is an obstruction in the LEF.

`xschem/ventrack.sym` places the macro in an xschem schematic, netlisted against `spice/ventrack.spice`.

## Use beyond the specification

These cases were characterised beyond the specification's rows, in run B (`make datasheet`, 2026-12-26, extracted core, pass device and divider), and need care from the integrator:

| Case | Measured | What to do |
|---|---|---|
| VIN ramp faster than 1 ms | 1.895 V peak for a 100 us ramp and 1.941 V for a 10 us ramp (ff_hot) | ramp VIN from 0 to its final value in 1 ms or more (at most 3.6 V/ms) |
| Load release from 20 mA to no load | 61.2 mV overshoot (ff_hot), up to 1.2 ms to settle within 10 mV (ss_hot) | keep a minimum load (0.1 mA cuts the settling to 348 us) |
| Return from dropout | 77.8 mV overshoot, 1.883 V (ff_hot), back within 10 mV in 13.3 us | the load must stand 1.9 V for a few us if VIN can dip into dropout and return within 1 us |
| Code write under load | 9.8 to 54 mV overshoot for a write that raises VOUT by 37 to 61 mV at 20 mA (ss_hot worst) | write the code before the load starts, and start the PLL once VOUT has settled (0.12 ms at most at no load for codes 13 to 19) |
| Ripple near the crossover | PSRR under 40 dB from 13 to 240 kHz at ss_hot (31.3 dB at 56 kHz) | filter VIN ahead of the regulator where the PLL needs 40 dB in that band |
| Return from a dip of VIN below dropout | 1.890 V peak when VIN comes back from 1.4 V in 10 us (ff_hot) | the load must stand 1.89 V for some 10 us after VIN recovers from a deep dip |
| VREF that arrives after VIN | VOUT follows the reference's rise, and a fast rise overshoots as a fast VIN ramp does, above 1.89 V | bring VREF up before VIN ramps |

Run B holds VREF at 1.2 V from the start, as every bench does, so the row on a late reference is not one of its figures.
