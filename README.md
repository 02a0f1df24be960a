# ventrack

ventrack is a 1.8 V, 20 mA low-dropout regulator for the supply of a PLL and its clock tree, built from the SKY130 5 V devices (g5v0d10v5). It runs from 2.3 to 3.6 V at -40 to 125 C into an off-chip 1 uF ceramic capacitor with 10 mOhm of ESR.

Its compensation is pole-zero tracking. A series RC sits at the second stage's output, and its resistor is a triode PMOS (Mc) whose gate is the pass device's gate. Mc is a scaled copy of the pass device, so its resistance Rc falls as the load current rises, and the zero Rc·Cc follows the output pole. The loop's unity-gain frequency then stays within a factor of 3 from 0.1 to 20 mA at every corner, against a limit of 4, and the phase margin is at least 70.2 degrees at every load and corner, with the loop broken at the core's FB port or at the amplifier's gates inside it (the CI run of 2026-12-26 with the whole regulator drawn, under Results).

## Block diagram

```
 VIN ──┬──────────────┬──────────────────────────────┬──────────────┐
       │            bias ──nbias,pbias──┐             │ Mc (triode)  │
       │  (beta multiplier, start-up)   │         Cc ─┘ gate = GATE  │ pass PMOS
 VREF ─┼── (+) stage 1 ── OUT1 ── stage 2 ── GATE ───────────────────┤ 2 mm
       │   (−) NMOS pair,        CS NMOS,                            │
       │    │  PMOS mirror       PMOS load,                        VOUT ── 1 uF + 10 mOhm
       │    │                    slew assist                         │
       │    └───────────────────────── FB ◄── trim divider, Cff ─────┘
       │                                       ▲ sel_n[31:0]
 VCCD ─┼─────────────────────────────── trim_ctrl ◄── trim_clk, trim_rst_n, trim_we, trim_code[4:0]
 VSS ──┴─────────────────────────────────────────────────────────────────
```

A rise of VOUT raises FB, which lowers OUT1 and raises GATE, so the pass device is turned down. Cc is a stack of two MIM capacitors on one footprint. GATE is its middle plate, and the two outer plates are on the Mc side, so only the Mc side faces the substrate. Cff bridges the divider's upper part and adds a lead near the crossover (`doc/loop_margin.md`).

The divider's ratio is trimmed in 32 steps. A string of 31 small resistors between Rtop and Rbot has 32 taps, and one PMOS switch per tap connects it to FB. trim_ctrl holds the 5-bit code and turns on exactly one switch. It runs from the integrator's always-on logic supply vccd, so the code survives a dip of VIN, and its reset sets code 16, the untrimmed ratio of 2/3. A higher code lowers VOUT by about 0.107% a step (row `trim_lsb` of the CI run of 2026-12-26).

| Cell | Source | Contents | Ports |
|---|---|---|---|
| ea | `xschem/ea.sch` | stage 1 (NMOS pair, PMOS mirror, NMOS tail), stage 2 (CS NMOS, PMOS load) and the GATE slew assist | vin vref fb gate nbias pbias vss |
| track | `xschem/track.sch` | Mc (three W = 20, L = 0.5 units in series), Cc (215 stacked MIM units, a cap_mim_m3_1 under a cap_mim_m3_2 each, about 790 pF), Rp across Mc | vin gate |
| bias | `xschem/bias.sch` | beta multiplier on res_high_po, about 5 uA a branch, with its start-up device | vin nbias pbias vss |
| pass | `xschem/pass.sch`, drawn by `layout/pass.tcl` | pass PMOS, 100 fingers of W = 20, L = 0.5, in two rows under a VIN and a VOUT half of met5 | vin gate vout |
| divider | `xschem/divider.sch`, typed out by `xschem/divider.py`, drawn by `layout/divider.tcl` | Rtop and Rbot as 4 and 8 equal res_high_po units of W = 1.41 in one common-centroid row, 31 trim units of 7 parallel W = 5.73 strips and a fill strip (1.8 V to 1.2 V at code 16, about 50 uA), a pfet_01v8_lvt tap switch from each of the 32 taps to FB, and Cff (26 cap_mim_m3_2 units, about 47 pF) from VOUT to FB | vout fb vss sel_n[31:0] |
| trim_ctrl | `logic/trim_ctrl.sv`, on vccd | 5-bit code register with an asynchronous reset to 16 and a write enable, and an active-low one-hot decoder | clk rst_n we code[4:0] sel_n[31:0] |
| core | `spice/core.spice`, drawn by `layout/core.tcl` | ea, track and bias | vin vref fb gate vss |
| ventrack | `spice/ventrack.spice`, drawn by `layout/ventrack.tcl`, symbol `xschem/ventrack.sym` | core, pass, divider and trim_ctrl. The benches run trim_ctrl in Icarus through d_cosim (`spice/trim_logic.spice`), and LVS of the macro takes its routed cells (`spice/trim_cells.spice`) | vin vref vout vss vccd trim_clk trim_rst_n trim_we trim_code[4:0] |

The 1.2 V reference comes from outside through a source resistance (10 kOhm on the benches).

## Results

Every figure below comes from `signoff run signoff/ventrack.toml` in the CI run of 2026-12-26 (`.ci/run` from a clean clone, described under Running) with the whole regulator drawn. In that run the core, the pass device and the divider are each Magic's extraction of its drawn layout (`build/core.gds`, `build/pass.gds`, `build/divider.gds`, capacitance only), and the wires between them are left out, since only leaves are listed. The macro's own run (`signoff/ventrack_top.toml`, below under Layout) simulates the whole extracted macro once, with those wires. The worst figure is over the five corners of `signoff/ventrack.limits.toml`, unless the row is held at one corner only. The benches that need an operating point or an AC sweep hold the tap gates at code 16, where trim_ctrl's reset puts them, because the logic in d_cosim runs only in a transient (`doc/notes/d-cosim-one-analysis.md`).

| Row | Limit | tt | Worst | Worst at | Status |
|---|---|---|---|---|---|
| Phase margin over 0 to 20 mA | ≥ 50 deg | 77.9 | 70.21 | ff_cold | met |
| Unity-gain frequency, least over 0.1 to 20 mA | ≥ 50 kHz | 120.4 | 59.0 | ss_hot | met |
| Unity-gain frequency ratio, 0.1 to 20 mA | ≤ 4 | 2.29 | 2.91 | ff_hot | met |
| DC loop gain at 20 mA | ≥ 55 dB | | 82.9 | ss_hot only | met |
| Dropout at 20 mA | ≤ 300 mV | | 175 | ss_hot only | met |
| Load step undershoot, 0.1 to 20 mA in 1 us | ≤ 100 mV | 6.3 | 11.7 | ss_hot | met |
| Load step settling to 10 mV | ≤ 20 us | 0 | 7.1 | ss_hot | met |
| PSRR at 1 kHz, 20 mA | ≥ 40 dB | 53.0 | 46.0 | ss_hot | met |
| Quiescent current at no load | ≤ 120 uA | 95.0 | | tt only | met |
| Output noise, 10 Hz to 100 kHz (stretch) | ≤ 100 uVrms | 21.6 | 25.0 | ss_hot | met |
| Phase margin over 0 to 20 mA (stretch) | ≥ 70 deg | 77.9 | 70.21 | ff_cold | met |
| Phase margin over 0 to 20 mA, headroom | ≥ 60 deg | 77.9 | 70.21 | ff_cold | met |
| Unity-gain frequency, least over 0.1 to 20 mA, floor | ≥ 55 kHz | 120.4 | 59.0 | ss_hot | met |
| Phase margin over 0 to 20 mA, probe at the amplifier's gates | ≥ 50 deg | 77.9 | 70.22 | ff_cold | met |
| The row above (stretch) | ≥ 70 deg | 77.9 | 70.22 | ff_cold | met |
| VOUT error at 0, 0.1, 2 and 20 mA, untrimmed | ≤ 36 mV | 2.8 | 5.0 | ff_hot | met |
| VOUT at 2 mA, mean ± 3 sigma of 20 mismatch samples, untrimmed | 1.764 to 1.836 V | 1.793 to 1.812 | | tt only | met |
| VOUT peak during a 1 ms VIN ramp | 1.764 to 1.89 V | 1.842 | 1.866 | ff_hot | met |
| Bias current at start-up | ≥ 2 uA | 5.11 | 2.99 | ss_cold | met |
| Phase margin, 20 mismatch samples | ≥ 50 deg | 77.0 | | tt only | met |
| Unity-gain frequency, 20 mismatch samples | ≥ 50 kHz | 112.7 | | tt only | met |
| Unity-gain frequency ratio, 20 mismatch samples | ≤ 4 | 2.30 | | tt only | met |
| Phase margin, 20 mismatch samples at ff_cold | ≥ 55 deg | | 68.64 | ff_cold only | met |
| Unity-gain frequency, 20 mismatch samples at ss_hot | ≥ 50 kHz | | 55.7 | ss_hot only | met |
| VOUT peak during a VIN ramp, 20 mismatch samples at ss_cold | 1.764 to 1.89 V | | 1.841 | ss_cold only | met |
| VOUT peak during a VIN ramp, 20 mismatch samples at ff_hot | 1.764 to 1.89 V | | 1.874 | ff_hot only | met |
| The first three of the four rows above as mean less 3 sigma (stretch) | as above | | 67.61 deg, 55.6 kHz, 1.849 V | | met |
| Phase margin with the tap gates at code 0 and at code 31 | ≥ 50 deg | | 71.18 and 69.32 | ff_cold only | met |
| Phase margin at the trimmed code, 0 to 20 mA | ≥ 50 deg | 77.8 | 70.14 | ff_cold | met |
| Phase margin at each sample's own trimmed code, 20 mismatch samples | ≥ 55 deg | | 68.52 | ff_cold only | met |
| Trimmed VOUT error at 0, 0.1, 2 and 20 mA | ≤ 4.5 mV | 0.82 | 3.12 | ff_hot | met |
| Trimmed VOUT error, 20 mismatch samples at tt, ss_cold and ff_hot | ≤ 4.5 mV | 0.92 | 3.86 | ss_cold | met |
| The row above as mean plus 3 sigma (stretch) | ≤ 4.5 mV | | 4.61 | ss_cold | missed, in `signoff/pending` |
| Trim step (LSB), 27 C, 3.3 V | 0.09 to 0.12% | 0.1075 | 0.1078 | ss_hot, ss_cold | met |
| Trim DNL, 27 C, 3.3 V | ≤ 0.5 LSB | 0.034 | 0.035 | ss_hot, ss_cold | met |
| Trim range above and below code 16 | ≥ 1.3% each | 1.75, 1.58 | 1.72, 1.56 | ff_hot | met |
| VOUT change across a dip of VIN to 1.4 V, code written | ≤ 0.8 mV | 0 | 0 | | met |
| trim_ctrl testbench failures, RTL and gates | 0 | 0 | | run once | met |
| trim_ctrl outputs X or Z after reset | 0 | 0 | | run once | met |
| Setup slack, slow and fast Liberty, 5% derate | ≥ 0 ns | | 76.88, 78.96 | run once | met |
| Hold slack, slow and fast Liberty, 5% derate | ≥ 0 ns | | 1.054, 0.340 | run once | met |
| Violations after detailed routing | 0 | 0 | | run once | met |
| Model against transistors, unity-gain frequency | ≤ 20% | 0.35 | 0.46 | ff_cold | met |
| Least phase margin that the model predicts, 0 to 20 mA | ≥ 50 deg | 77.9 | 70.6 | ff_cold | met |
| Largest over least fu that the model predicts, 0.1 to 20 mA | ≤ 4 | 2.29 | 2.76 | ff_hot | met |

The seven logic and flow rows are locked in `signoff/ventrack.limits.toml` with the specification's rows. The headroom rows, the rows of the probe at the amplifier's gates, the mismatch rows, the rows at codes 0 and 31 and at the trimmed code, the trim rows and the rows on the model's own figures are the project's own. The headroom rows (`pm_headroom` at 60 degrees and `ugf_floor` at 55 kHz) keep room for the capacitance that the drawn regulator and the 50 mA variant add to GATE and FB. Drawing the pass device and the divider took about half a degree: the least margin was 71.35 degrees at ff_cold with their schematics and estimated wire loads, and 70.87 with their extractions (the sign-off run of 2026-12-25, with the core's FB and GATE tracks still side by side, DR32). The first three mismatch rows hold the loop under mismatch of Mc against the pass device, the next four hold every sample at the corner where each figure is weakest, the ff_cold margin at 55 degrees. The start-up peak has two such rows, at ss_cold where the slew assist is slowest and at ff_hot where the nominal peak is highest. The run's verdict is SIGNOFF PASS, the last line of `signoff run signoff/ventrack.toml`, with one stretch row missed, which gates nothing and stands in `signoff/pending` (`doc/notes/trimmed-error-3sigma-ss-cold.md`). The configurations of the pass device, the divider and the macro end SIGNOFF PASS too. The core's own configuration ends SIGNOFF OPEN on its stage 1 gain row (below), so the project as a whole is not signed off. Only SIGNOFF PASS is signed off.

Three faults are planted, each a patch that the run applies to a copy. `tests/faults/bias_startup_open.patch` leaves the bias start-up device's drain open, and row `bias_start` catches it. `tests/faults/mc_gate_vss.patch` ties Mc's gate to VSS in the schematic and the layout, so Rc no longer tracks the load. The model's block runs see Mc fully on and predict a least phase margin of a few degrees, so row `model_pm_min` catches it. `tests/faults/trim_reset_code.patch` makes trim_ctrl reset to code 0 instead of 16, and the testbench's reference model catches it (row `logic_bench`).

The loop is measured with a two-injection probe, a series voltage source and a shunt current source driven in turn, whose two runs `benches/loopgain.py` combines into the return ratio. The loop bench (`benches/loop.spice`) places it at the core's FB port, between the core and the divider. Bench `loop_gates` (`benches/loop_gates.py`) places it inside the extracted core, between the FB wiring and the gates of the five transistors on FB (the four units of the input pair's FB side and the slew assist's input). It copies the core with those gates on a port of their own and runs the loop bench's deck with that copy in place of the core, so every coupling of the FB wiring, to GATE, OUT1 or the tail, lies inside the loop that it measures, and its margins are those of the closed loop. A probe at the port leaves such a coupling closed inside what it takes for the amplifier. Rows `pm_gates` and `pm_gates_stretch` read its least margin. In the CI run of 2026-12-26 the two probes agree within 0.11 degree at every corner, since the core's routing keeps VSS between FB and GATE (`doc/notes/fb-gate-coupling.md`).

The loop's margin comes from four changes made together, each predicted with the loop model before it was run (`doc/loop_margin.md`): Cff across the divider's upper part, Cc as a stacked MIM of 1.4 times the capacitance with GATE on its middle plate, Mc cut to three units with stage 2's current raised 1.4 times, and a higher OUT1 pole. Before them the least margin was 53.7 degrees at ff_cold and 55.6 at ss_cold (the CI run of 2026-12-25 with the trim divider, before these changes). With the higher tail current of the OUT1 pole the stage 1 mirror had to be widened as well, or PSRR at 1 kHz fell to 38 dB at 2.3 V and 125 C off the sign-off corners (`doc/notes/psrr-hot-low-vin-mirror.md`). The split of fu into its factors and of the margin into the lag of each part is in `doc/loop_split.md`, with the same split before the change in `doc/loop_split_before.md`.

`make crossings` runs the loop, startup, bias and psrr benches at eleven crossings of process, supply, temperature and the passives, outside CI. Its run of 2026-12-26 on the drawn regulator, with 20 mismatch samples at each crossing, met every row at each of them, the least margin 70.08 degrees (sf, 2.3 V, 125 C, probe at the core's FB port), the least crossover 58.86 kHz (ff, 2.3 V, 125 C, res and cap high) and the least PSRR at 1 kHz 44.07 dB (sf, 2.3 V, 125 C) (`doc/crossings.rst`).

`make lambda` runs the lambda bench (`datasheet/lambda.spice`) at the five corners, also outside CI, and prints r_o, gmp, λ and K = Rc/r_o of the pass device and Mc against load. `doc/port_note.md` explains from its run how the tracking moved from the paper's 0.35 um process to the 5 V devices.

## Trim

The trim bench (`trim/bench.py`, bench `trim`) runs each sample in two ngspice runs with the same header, seed and cells, because the logic in d_cosim runs once a process. The first run holds the trim point, 27 C, 3.3 V and 2 mA. It starts the regulator with trim_rst_n held low, then writes every code from 0 to 31 through the trim pins, 50 us apart, and reads VOUT at the end of each window. The successive approximation of `trim/search.py` then takes its five codes from that table, as a tester writing them in turn would read them, and keeps the nearer to 1.8 V of its result and the next code up (DR21). The second run is at the corner's own VIN and temperature. It reads code 16 after reset, writes codes 0 and 31 for the range, then writes the trimmed code and reads VOUT at 2, 20, 2, 0.1 and 0 mA, stepped down as in the regulation bench. It prints `error_mv`, the code, the range, the LSB and DNL of the first run's table, and the on switch's Ron. Each code is read 300 us after a large step, because a code step settles with a slow tail (`doc/notes/trim-code-settling.md`).

In the CI run of 2026-12-26 with the whole regulator drawn, untrimmed VOUT at 2 mA and code 16 is up to 6.5 mV from 1.8 V over the 20 tt samples, and up to 8.7 mV at ff_hot. After trim the largest error over the loads is 0.92 mV at tt. At ss_cold and ff_hot it is 3.86 and 3.18 mV at most, which is the drift from the trim point (-2.9 mV and +2.1 mV in the model's trim-point run) plus up to half an LSB.

## Logic

`logic/trim_ctrl.sv` is checked by `logic/trim_ctrl_tb.sv` in Icarus against a reference model, on the RTL and on the flow's gate-level netlist with the kit's cell models (bench `logic`). `logic/flow.sh` runs the stock OpenROAD flow on sky130hd with `logic/config.mk` and `logic/constraint.sdc` (trim_clk at 10 MHz, port delays of 20 ns), and bench `flow` reads the worst slack at the slow and fast Liberty corners with a 5% derate (`logic/slack.tcl`), the violations left after detailed routing, and the die area. The die is 40.0 x 231.2 um (9253 um² in the CI run of 2026-12-26), tall and narrow, because `logic/pins.tcl` places the 32 sel_n pins on its right edge at the 6.8 um pitch of the divider's switches and the trim inputs on its left edge, which is the macro's. The flow avoids two delay buffers whose GDS in the flow's own library breaks a Magic rule (`doc/notes/flow-delay-buffer-licon.md`), and `logic/flow.sh` writes the routed netlist as CDL for LVS of the macro. `make logic-timing` prints the setup, hold and clock-to-output times at the pins for the datasheet. `make logic` builds the `.vvp` that d_cosim loads and runs the flow.

## Loop model

`model/loop.py` writes the loop, broken at FB, as T(s) = β(s) · A1(s) · gm2 · Z2(s) · (gmp − s·Cgd) · Zo(s). Z2 is the GATE node: the core's own r2 and capacitance, the pass device's gate, and the branch of Cc in series with Mc (Rp across it) and the Cc bottom plate. Zo is the pass device's ro, the divider and the 1 uF with its ESR. β(s) = β · (1 + s·Rup·Cff) / (1 + s·Rfb·(Cff + Cfb)) is the divider seen from FB: Rfb is its resistance from FB, the tap switch's Ron included, Rup = Rfb/β is its upper part, Cff the lead capacitor across it, and Cfb is FB's own capacitance, most of it M2's gate-drain overlap multiplied by stage 1's gain. The pass device's Cgd ties GATE and VOUT, so they are solved together. `loop.phase_split` splits the margin at fu into the lag of each of these parts, and `doc/loop_split.md` gives the split at every corner (`make loop-split` after `make model-sweep`).

The model bench (`model/bench.py`, bench `model` of `signoff/ventrack.toml`) takes every parameter from block runs at its corner, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so the core it characterises is the extracted one. At each load it closes the loop with the loop bench's probe to find the operating point, then holds copies of the core, the pass device and the divider at that point and drives each one alone: FB of the core with GATE held (A1, the OUT1 pole, gm2), GATE with the Cc bottom plate held (r2, the core's GATE capacitance, Cc), the Cc bottom plate with GATE held (Rc, the bottom plate), the same with GATE at VIN so that Mc is off (Rp alone), the pass device's gate and drain (gmp, Cgs, Cgd, ro), and the divider with FB open and with FB driven (β, Rfb, Cff and its own part of Cfb). The same run gives the transistor loop at 0.1, 2 and 20 mA, and the bench prints the largest fu error (`ugf_error_pct`), the model's fu and phase margin at each load, the untrimmed DC output against load, its drift from the trim point (27 C, 3.3 V, 2 mA, one more operating point of the same sample), which is the error that a trim leaves, and the output error before trim. That error comes from stepping each transistor's threshold by 1 mV and each divider resistor by 1% in the closed loop, weighted by the kit's mismatch coefficients, and at tt it is printed beside the spread of 20 mismatch samples of VOUT that the bench also runs.

The datasheet (`doc/datasheet.md`) gives the pins, the operating conditions, the electrical characteristics over the corners and mismatch, and the curves. The port note (`doc/port_note.md`) describes how the technique moved to the 5 V devices of this kit.

## Layout

ventrack is drawn as one macro of 1474.2 x 316.5 um (466,575 um², `ventrack.area_um2` of `signoff run signoff/ventrack_top.toml`, 2026-12-26). From left to right it holds the routed trim logic, the divider, the pass device and the core, and `layout/ventrack.tcl` joins them with short wires in the gaps between them and writes `build/ventrack.gds` and its abstract `build/ventrack.lef`. It sources the three block scripts and draws the blocks again in the same Magic session, so that their generated device cells are shared, and reads the logic's GDS from the flow read-only.

![ventrack macro](doc/ventrack_layout.png)

| Block | Drawn by | Size (um) | Origin in the macro (um) |
|---|---|---|---|
| trim_ctrl | `logic/flow.sh` (the routed GDS) | 40.0 x 231.2 | 6.0, 31.1 |
| divider | `layout/divider.tcl` | 193.1 x 251.5 | 49.0, 8.0 |
| pass | `layout/pass.tcl` | 46.7 x 45.2 | 256.1, 184.0 |
| core | `layout/core.tcl` | 1155.4 x 316.5 | 318.8, 0 |

| Pin | Layer | Where (um, from the macro's lower-left corner) |
|---|---|---|
| vin | met5 | top edge, x 252.1 to 277.1 |
| vout | met5 | top edge, x 278.7 to 315.8, where VOUT is sensed |
| vref | met3 | top edge, x 315.3 to 316.3 |
| vccd | met4 | top edge, x 3.45 to 5.05 |
| vss | met4 | bottom edge, x 0.95 to 2.55 |
| trim_clk, trim_rst_n, trim_we, trim_code4 to trim_code0 | met3 | left edge, 0.3 um wide, y 131.6 to 160.2 in this order, 4.08 um apart |

The placement follows the nets that the loop and the trim are sensitive to:
- The pass device's GATE landing faces the core's GATE port at the same height, so GATE crosses the 16 um gap on one met2 wire.
- The flow places the logic's 32 sel_n pins (`logic/pins.tcl`) at the pitch of the divider's tap switches, 6.8 um, so each is one straight met3 wire.
- FB runs on met3 from the divider, under the pass device, to the core, and is labelled in the top cell.
- The pass device's two met5 halves run up to the top edge as the vin and vout pins, widened to 25 and 37 um.
- The divider's top is its own 3 um met4 wire from the VOUT pin at the top edge, so the load current's drop in the VOUT bus lies inside the loop (DR23). It carries only the divider's 50 uA, and its 4.8 Ohm give a constant 0.24 mV that the trim takes out (same printout).
- vss runs along the bottom edge from the logic's lowest VSS stripe to the divider and up beside the pass device to the core.

The pass device is 100 fingers in two rows under two halves of met5, VIN on the left and VOUT on the right, with met3 and met4 strips across the fingers and the GATE trunk on met2 from the core's side. The finger count is a parameter (`PASS_FINGERS`), and the buses grow with it, since each half is half a row wide. The script checks every layer against the current density limits and prints the buses' resistance from their drawn squares and the kit's sheet and via resistances into `build/pass_bus.txt`, 0.149 Ohm through the halves, strips and vias. With the runs up to the pins, which the macro script adds, it is 0.320 Ohm from the VIN pin to the VOUT pin, 6.4 mV at 20 mA against a budget of 10 mV (the printout of `layout/ventrack.tcl` in the build of 2026-12-26, `build/ventrack.magic.log`). Extraction is capacitance only, so no bench sees these resistances. The part on the VIN side, 0.17 Ohm, adds 3.4 mV to the dropout at 20 mA, and the part on the VOUT side lies inside the loop. The divider draws Rtop and Rbot as 4 and 8 equal units in one common-centroid row with a dummy at each end (`babbabbabbab`), the trim string with its fill strip beside them, the 32 switches in one n-well on FB, and Cff's 26 units.

`signoff/pass.toml`, `signoff/divider.toml` and `signoff/ventrack_top.toml` check the new blocks: DRC in Magic and KLayout, LVS and extraction for each, the LEF of the macro, and one row on each. In their runs of 2026-12-26 the pass device's on-resistance at 20 mA and ss_hot with its buses is 6.85 Ohm (limit 12), the divider's trim step on its own extraction is 0.1063 to 0.1084% over tt, ss_hot and ff_cold (0.09 to 0.12%), and the start-up peak of the whole extracted macro at tt, with the logic as transistors, is 1.842 V (1.764 to 1.89 V). LVS of the macro takes the logic's routed netlist, which the flow script writes as CDL (`build/logic/trim_ctrl.cdl`). The planted layout fault `tests/faults/divider_gate_swap.patch` swaps the sel_n5 and sel_n6 landings in `layout/divider.tcl`, and LVS of the divider catches it. The macro script refuses it too, since it checks that every sel_n pin of the logic faces its landing, so the fault's build stops at the divider.

`xschem/ventrack.sym` is the macro's symbol, with every pin, so that an integrator can place ventrack in an xschem schematic and netlist it with `spice/ventrack.spice` and the project's netlists. `tests/test_symbol.py` netlists a small user schematic (`tests/cases/symbol/ventrack_user.sch`) and checks its pins against the subcircuit.

### Core

The core is drawn by Magic scripts in `layout/`, one block a file, with the kit's own device generators: `ea.tcl`, `bias.tcl` and `track.tcl` each draw their block into the current cell and return where its ports land, and `core.tcl` places the three side by side and joins them through a channel of met2 tracks. VSS runs between the FB and GATE tracks, in that channel and in the band of port tracks along the amplifier's top edge, because GATE follows FB with the amplifier's gain and a coupling between them closes a loop around the amplifier (DR32). The scripts share one set of procedures in `layout/draw.tcl` (snapping, rectangles and via stacks), and `layout/rows.tcl` holds the device rows, tracks and trunks that more than one block uses. `make` runs them in Magic and writes `build/core.gds`; only the scripts are kept.

![core layout](doc/core_layout.png)

The core measures 365,670 um² (`core.area_um2` of `signoff run signoff/core.toml`, 2026-12-26), and the Cc array takes most of it: 215 stacked units in 10 rows, each a 30 x 30 um cap_mim_m3_1 under a 30 x 28.35 um cap_mim_m3_2 that `layout/track.tcl` draws itself, because the kit's generated units carry contacts over the whole plate and a MIM2 contact may not cross a MIM contact (cap2m.8). The met3 sheet and the met5 straps of each column are the Mc side (x), and GATE is one met4 sheet between them, reached by a short stub from Mc's gate wire. Only the met3 sheet faces the substrate, at 2.71 pF in the extraction (`signoff extract signoff/core.toml core`, 2026-12-26), 3.4 fF per pF of Cc against 5.3 for the met4-met5 units before, and GATE carries 150 fF of wiring to the substrate. Stage 2 and the slew assist sit beside stage 1, so OUT1 never reaches the array. The plot is redrawn by `make layout-png`, with a Python that has KLayout's module (`PYTHON_EXE`).

`signoff run signoff/core.toml` checks the drawn core alone: DRC in Magic and KLayout, LVS, extraction, and two rows on the extracted core at tt, ss_hot and ff_cold, with GATE loaded by the pass device and the loop closed at 20 mA. The OUT1 pole is 3257 kHz at least (ss_hot, limit 1000) and is met. The stage 1 gain is 35.27 dB at ss_hot against the 46 dB of the plan's budget and stays open after three recorded attempts (`doc/notes/stage1-gain-attempt-1.md` to `-3.md`, summed up in `doc/notes/stage1-gain-below-budget.md`), which the row's `out_of_reach` names. The planted layout fault `tests/faults/crossquad_miswire.patch` wires one quadrant of the input cross-quad to the other pair device, and LVS catches it. Its run of 2026-12-26 ended SIGNOFF OPEN on the stage 1 gain alone. The inner nets that benches probe are labelled with their flat schematic names (`xea_out1`, `xea_ua`, `xbias_su`, `xtrack_x`, and `nbias`, `pbias` in the core). A bench reaches them on the extracted core only through a core instance at the top of its deck, as in the loop bench (see `doc/notes/nested-probes-extracted-core.md`).

## Running

The project needs these tools, all present on the chip machine: `signoff` (the sign-off command, which judges every row; only its last line SIGNOFF PASS means signed off), ngspice 45, xschem, Magic 8.3, Netgen and KLayout, the sky130A kit under `PDK_ROOT` (default `/opt/pdk`), Icarus Verilog, yosys and OpenROAD with its flow scripts under `FLOW_HOME` and OpenSTA, GNU make and Python 3 with numpy and scipy (and matplotlib and pillow for `make datasheet`). Two commands do all the set-up on a fresh machine:

```
.ci/run demo    # builds the netlists, starts the regulator from a VIN ramp at tt and prints its figures
.ci/run         # builds and runs the tests: make test
```

`make test` runs `signoff run` whole on each configuration in `signoff/`, then the pytest tests of the loop measurement code, the gate-side probe's netlist split, the model, the trim search, the logic's figure readers and the macro's symbol, and prints `signoff/pending`. The last line of each configuration's run is its verdict. The macro's configuration runs beside the others, since its start-up simulates the whole extracted macro on one thread, and its log is printed after theirs. A whole CI run (`.ci/run`) from a clean clone with an empty HOME took 20 min 21 s on 8 cores on 2026-12-26 (`make test` 1219 s), which is the run whose figures stand under Results. Most of it is the spec check of `signoff/ventrack.toml` on the extracted core, pass device and divider (824 s) and its three planted faults (286 s). The macro's start-up took 310 s beside them, the OpenROAD flow of trim_ctrl 50 s, and the sign-off of the core, the divider and the pass device, DRC and LVS included, under a minute together.

While working on one bench, `signoff sim signoff/ventrack.toml loop --corner ff_cold` runs it at one corner and prints every figure.

Five targets make records that are too long for CI, on the extracted core, pass device and divider. `make model-sweep` runs the model bench at the five corners on a fine grid of 19 loads and writes `doc/model_sweep.md`, and `make loop-split` then writes `doc/loop_split.md` from the same runs. `make datasheet` runs the benches of `datasheet/` and the model sweep at the five corners, then `doc/datasheet/plot.py` draws the datasheet's curves into `doc/datasheet/` (21 min with three simulations at a time in its run of 2026-12-26, beside `make crossings`). `make lambda` runs the port note's bench of the pass device and Mc and prints its tables. `make untrimmed-spread` runs the model bench at tt with 100 mismatch samples of VOUT. In its run of 2026-12-25 (5 min 20 s, on the core before VSS was run between its FB and GATE tracks, which moved no operating point) the samples give σ = 2.79 mV, with a 95% interval of 2.45 to 3.24 mV, around the model's untrimmed σ of 2.93 mV. `make crossings` is described under Results.

## Files

| Path | Contents |
|---|---|
| `xschem/` | the five leaf schematics, with the reason for each size beside the device, and the macro's symbol |
| `layout/` | the Magic scripts that draw the core, the pass device, the divider and the macro |
| `crossings/` | the configuration of `make crossings` and the script that tabulates its logs |
| `spice/` | hand-written netlists above the leaves, the d_cosim instance of trim_ctrl for the benches and its routed cells for LVS |
| `logic/` | trim_ctrl and its testbench, the flow script with its config.mk and SDC, the STA scripts and the benches `logic` and `flow` |
| `trim/` | the trim bench, its two decks and the search (`search.py`) |
| `benches/` | one ngspice deck for each bench, the trim pin sources and the held tap gates (`trim_pins.spice`, `trim_hold.spice`), `loopgain.py`, which turns the loop bench's probe runs into phase margin and unity-gain frequency, and `loop_gates.py`, the loop bench with its probe at the amplifier's gates |
| `signoff/` | the sign-off configurations (`ventrack.toml` for every row, `core.toml`, `pass.toml` and `divider.toml` for the drawn blocks, `ventrack_top.toml` for the macro, with the corners that the last four share in `blocks/corners.toml`), the locked limits and the pending list |
| `model/` | the loop model (`loop.py`), the block runs that give its parameters (`blocks.py`), its measurements (`measure.py`), the model bench (`bench.py`), the sweep's table (`sweep.py`), the split of fu and the margin (`split.py`) and the levers predicted on a sweep (`levers.py`) |
| `tests/` | pytest tests of `loopgain.py`, the netlist split and deck of `loop_gates.py`, the model, the trim search, the logic's figure readers and the macro's symbol, their cases, and the planted faults |
| `datasheet/` | the configuration and decks of `make datasheet`, one deck for each group of curves, the lambda bench and the script that tabulates its logs |
| `doc/` | the datasheet with its plots and their script, the port note with its plot, the model sweep record, the loop margin record with its splits, the design review table, the crossings record, notes on each design failure met, and the layout plots of the core and the macro with their script |

## Open items

`signoff/pending` lists what is not met or not built. The stage 1 gain row of the core is out of reach after three recorded attempts, with its best figure (35.27 dB at ss_hot against 46). The small-signal benches hold the tap gates with sources instead of running trim_ctrl, at code 16, at codes 0 and 31, or, in `benches/loop_trimmed.spice`, at each sample's own trimmed code. The stretch row on the trimmed error's mean plus 3 sigma reads 4.61 mV at ss_cold against 4.5, while its binding row holds in every sample.
