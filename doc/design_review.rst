Design review
=============

The plan of ventrack was reviewed twice before any circuit was simulated. The
first review found DR1 to DR10, the second two more cases (R1 and R2). A third
round, after the first sign-off on the schematic, found DR11 to DR18, a
fourth, on the plan of the trimmed output, found DR19 to DR26, and a fifth,
on the plan for more loop margin, found DR27 to DR31. DR32 came from the
loop bench with its probe at the amplifier's gates. The table gives each
failing case as it stood in the plan, what the circuit does about it, and the
run that covers it now.

Every figure below comes from ``signoff run signoff/ventrack.toml`` of
2026-12-25 with the loop margin levers, before the regulator was drawn, in
which the core is Magic's extraction of ``build/core.gds`` (capacitance only)
and the pass device and divider are their schematics, unless the line names
another run. The lines that the drawn regulator changed (DR21, DR23 to DR26)
name the run of 2026-12-25 with the core, the pass device and the divider all
extracted, which the README's results table gives, and the last paragraph
sums up what drawing changed. Corner names are those of
``signoff/ventrack.limits.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case in the plan
     - Severity
     - Fix or reason for none
     - Test or run, and status
   * - DR1
     - Phase margin at 20 mA. With a 5 mm pass device, 400 pF and N = 300
       the tracking zero sat above the crossover, so the loop crossed on two
       integrators (29 to 39 degrees at ff_cold).
     - serious
     - Pass device of 2 mm (100 fingers of W = 20, L = 0.5), Cc of 215
       stacked MIM units (about 790 pF) and N = 300 (Mc is three pass
       fingers in series). From 0.1 to 20 mA the least crossover is 59.3 kHz
       (ss_hot).
     - loop bench, ``pm_20ma_deg`` at every corner: 71.4 (ss_cold) to 83.6
       (ff_hot) degrees, with ``zc_20ma_khz`` of 45.5 to 63.9 kHz. Met.
   * - DR2
     - Phase margin at no load, ss_hot. The gate pole falls to 0.3 to 0.5 fu
       with a 17 uA divider, and the Cc bottom plate adds to cpar.
     - serious
     - Divider of three 12 kOhm units (about 50 uA at tt); r2 is a
       res_high_po of 0.15 MOhm across Mc; Cc is drawn as stacked MIM units
       with GATE on the middle plate, whose outer plate to the substrate (on
       the Mc side) extracts at 2.71 pF. See
       ``doc/notes/ff-cold-low-load-phase-margin.md``,
       ``doc/notes/extracted-bottom-plate-phase-margin.md`` and
       ``doc/loop_margin.md``.
     - loop bench, ``pm_0ma_deg`` 84.1 degrees at ss_hot; least margin over
       every load and corner 71.35 degrees (ff_cold, 0.2 mA). Met.
   * - DR3
     - PSRR at 1 kHz is about β·A1, so an A1 of 40 dB gave 36.5 dB.
     - serious
     - Stage 1 mirror at L = 4 and pair at L = 2, so the intrinsic gain
       gm1/(gds2 + gds4), which sets the PSRR, is 48 dB or more. The loaded
       A1 is below the plan's 46 dB, since Rl sets G. See
       ``doc/notes/stage1-gain-below-budget.md``.
     - psrr bench, ``psrr_1k_db`` 46.0 (ss_hot) to 54.6 (ff_cold) dB. Met.
       With the 21 uA tail of the higher OUT1 pole the mirror is W = 20, so
       that its VSG leaves M1 enough VDS at 2.3 V and 125 C; at W = 10 PSRR
       fell to 37.9 dB at sf, 2.3 V, 125 C (``doc/notes/psrr-hot-low-vin-mirror.md``).
       ``make crossings`` runs the psrr bench since. Core row ``a1``
       (``signoff/core.toml``): 35.27 dB at ss_hot on the extracted core,
       against 46. Pending after three recorded attempts.
   * - DR4
     - Start-up overshoot. GATE has to rise about 0.8 V through Cc once VOUT
       reaches 1.8 V, and the class-A load alone let VOUT peak at 2.2 to
       2.9 V.
     - serious
     - GATE slew assist: an offset pair compares FB with VREF and, when
       VOUT is about 30 mV high, turns on a 40 um pull-up that draws nothing
       at rest. See ``doc/notes/startup-overshoot-assist.md``.
     - startup bench, ``vout_peak_v`` 1.832 (ss_cold) to 1.865 V (ff_hot)
       against 1.764 to 1.89 V. Met.
   * - DR5
     - Load step at ss_hot. A class-A stage 2 at large overdrive gave only
       14 to 29 uA of extra pull-down, so GATE slewed and the undershoot
       reached 100 to 380 mV.
     - serious
     - Stage 2 device in weak inversion (W = 5.3, L = 1 at 7.5 uA), whose
       pull-down grows exponentially with OUT1. The pull-up direction has the
       assist of DR4.
     - loadstep bench, ``undershoot_mv`` 4.4 to 11.6 mV, ``settle_us`` 7.0 us
       at worst (ss_hot), printed with ``pulldown_ua`` (40.1 to 63.0 uA, the
       rise of the core's ground current) and ``gate_slope_v_per_us`` (-0.73
       at ss_cold). Met.
   * - DR6
     - Benches after a start-up read an overshoot that decays only through
       the divider.
     - serious
     - Regulation starts into 2 mA and steps 20, 2, 0.1 and 0 mA; iq starts
       into 0.1 mA and reads once VOUT is within 1%.
     - regulation bench, ``verr_mv`` 0.18 to 4.75 mV; iq bench, ``iq_ua``
       94.7 uA at tt with VOUT 0.15% from 1.8 V. Met.
   * - DR7
     - The planted bias start-up fault might pass, since a fast ramp can
       start a beta multiplier with no start-up device.
     - minor
     - The bias bench takes the lesser current of a 10 ms ramp and a start
       from the zero-current state at full VIN.
     - fault ``bias_startup_open``: caught by ``bias_start`` at all five
       corners (1.27e-6 uA at ss_cold, at least 2). Met.
   * - DR8
     - A crossover taken over all nine loads would include 0 and 0.01 mA.
     - minor
     - ``benches/loopgain.py`` takes phase margin over every load and the
       crossover over 0.1 to 20 mA only.
     - pytest ``test_ugf_range_excludes_light_loads``, a case whose lowest
       crossover is at 0 mA. Passes.
   * - DR9
     - Run time of a 20-sample mismatch row on a bench that waits at no load.
     - minor
     - The mismatch row reads VOUT at 2 mA before the no-load step and is
       held at tt only.
     - whole CI run on 8 cores, timed in the README. Met.
   * - DR10
     - The plan named ff_hot as the corner of least no-load pass current.
       It is ss_hot.
     - minor
     - Corner table corrected in the plan.
     - none needed
   * - R1
     - Stage 2's gm2, current and r2 budgets cannot coexist at 2.3 V. At
       ss_hot and 20 mA GATE sits near 0.9 V, and the budgeted gm2 of 10 to
       20 uS at 20 to 30 uA needs an overdrive OUT1 cannot supply.
     - serious
     - Stage 2 runs at 5 uA from the PTAT bias, in weak inversion, and at
       7.5 uA (1.4 times the bias) since the loop margin change. r2 is a
       res_high_po across Mc, not a device output resistance, and the slew
       assist works in both directions. See
       ``doc/notes/stage2-current-temperature.md``.
     - operating point at ss_hot, 20 mA (scratch ngspice run of the loop
       bench's netlist, first cut at 5 uA): GATE 0.89 V, stage 2 device at
       5.4 uA with VDS 0.89 V against a VDSAT of 0.16 V and gm2 of 49 uS.
       Covered in sign-off by the loadstep and startup rows at ss_hot. Met.
   * - R2
     - Mc mismatch against the pass device shifts Rc at no load and costs
       about 8 degrees, and only VOUT had mismatch samples.
     - serious
     - Mc is three W = 20, L = 0.5 units in series (30 um² of gate against
       1.75 um² in the plan), and the loop bench runs 20 fixed-seed mismatch
       samples at tt.
     - project rows ``pm_mismatch``, ``ugf_min_mismatch`` and
       ``ugf_ratio_mismatch``: least margin 78.30 degrees, least crossover
       114.3 kHz, largest ratio 2.30 over the 20 samples. Met.
   * - DR11
     - Crossover floor under mismatch. At ss_hot 20 samples gave 46.8 to
       62.1 kHz (limit 50). fu followed the tail and stage 2 currents sample by
       sample, because the W = 10, L = 2 mirrors that set them ran in weak
       inversion at 5 uA.
     - serious
     - Mirrors that set gm1 and gm2, and the bias mirrors behind them, in
       strong inversion with area sized from the kit's 8.2 and 12 mV·um. See
       ``doc/notes/mismatch-sizing.md``.
     - project row ``ugf_min_mismatch_ss_hot``: least 55.8 kHz of 20 samples
       (mean less 3σ 55.7, stretch). Met.
   * - DR12
     - Phase margin under mismatch at ff_cold: 50.6 degrees least of 20
       samples (σ 2.8).
     - serious
     - The mirror sizing of DR11, and Cc as stacked MIM units so that its
       plate adds less to the GATE node. The loop margin levers of DR27 to
       DR30 then raised the row to 55 degrees. See
       ``doc/notes/extracted-bottom-plate-phase-margin.md`` and
       ``doc/loop_margin.md``.
     - project row ``pm_mismatch_ff_cold``, at least 55: least 69.32 degrees
       of 20 samples. Its mean less 3σ is 68.38 degrees (stretch). Met.
   * - DR13
     - Start-up peak under mismatch at ss_cold: 1.862 to 1.910 V against
       1.89 V. The assist's node ua adds delay with every femtofarad.
     - serious
     - Assist threshold set at 0.3 of its tail; M10 to M15 drawn together
       beside stage 2, ua 30 fF of wiring in the extraction. See
       ``doc/notes/assist-threshold-ratio.md``.
     - project row ``startup_mismatch_ss_cold``: 1.818 to 1.843 V over 20
       samples. Since the stage 1 mirror was widened the nominal peak is
       highest at ff_hot (1.865 V), so row ``startup_mismatch_ff_hot`` holds
       its 20 samples too: 1.851 to 1.876 V. Met.
   * - DR14
     - The least margin at ff_cold lay between the loop bench's loads.
     - minor
     - The loop bench takes 14 loads: 0, 0.01, 0.02, 0.05, 0.1, 0.15, 0.2,
       0.3, 0.5, 1, 2, 5, 10 and 20 mA.
     - loop bench at ff_cold: least margin 71.35 degrees at 0.2 mA, between
       71.44 at 0.15 mA and 71.68 at 0.3 mA. Met.
   * - DR15
     - With the layout key set, device reads (``@m...``) in the loadstep and
       psrr benches name devices that extraction renumbers, and inner nets
       are reachable only by label.
     - serious
     - No bench reads a device by path. The loadstep bench reads the core's
       ground current through a source; the bias bench instantiates core,
       pass and divider at the top of its deck. ``xea_out1``, ``xea_ua``,
       ``xbias_su``, ``xtrack_x``, ``nbias`` and ``pbias`` are labelled in the
       core. See ``doc/notes/nested-probes-extracted-core.md``.
     - every row of ``signoff/ventrack.toml`` runs on the extracted core.
       Met.
   * - DR16
     - The bias fault patched ``bias.sch`` only, so with the layout key it
       never reached the extracted run. The model's Mc fault had the same
       hole.
     - serious
     - ``tests/faults/bias_startup_open.patch`` patches ``layout/bias.tcl``
       as well. ``tests/faults/mc_gate_vss.patch`` patches ``track.sch``,
       ``spice/core.spice``, ``layout/track.tcl`` and ``layout/core.tcl``.
     - fault ``bias_startup_open`` on the extracted core: caught at all five
       corners. Fault ``mc_gate_vss``: the model bench on the patched,
       extracted core predicts 3.8 to 5.4 degrees of least phase margin
       over the five corners, so row ``model_pm_min`` fails. Met.
   * - DR17
     - OUT1 crossing the Cc array over the GATE plate would add Miller
       capacitance across stage 2 (3 to 9 degrees at ff_cold per 100 um).
     - serious
     - Stage 2 beside stage 1 in ``layout/ea.tcl``; only GATE reaches the
       array.
     - extraction: OUT1 carries 30.9 fF of wiring, 0.4 fF of it to GATE.
       Core row ``out1_pole`` (``signoff/core.toml``, 2026-12-25): 3253 kHz
       at ss_hot, at least 1000. Met.
   * - DR18
     - Reported that the kit has no threshold mismatch for the 5 V devices.
     - none
     - The finding is wrong for the models simulated here: the continuous
       model set carries 8.2 mV·um (nfet_g5v0d10v5) and 12 mV·um
       (pfet_g5v0d10v5) on delvto, and the mismatch rows use it.
     - The model bench steps delvto of each transistor of the extracted core
       by 1 mV and reads VOUT: σ of VOUT 1.91 mV from the transistors, 2.69
       mV from the trim divider's resistors, 3.30 mV together, against 3.85
       mV over the 20 tt mismatch samples that the bench also runs (2.93 to
       5.62 mV at 95% confidence). ``make untrimmed-spread`` (100 samples,
       2026-12-25): 3.45 mV, 3.03 to 4.00 mV at 95%, so the model's figure
       lies inside.
   * - DR19
     - Phase margin at ff_cold, 0.2 to 0.3 mA, with a tap switch in series
       with FB. M2's 18 fF of gate-drain overlap times (1 + A1) puts about
       1.6 pF on FB, and a switch of 30 to 50 kOhm would cost 3.4 to 5.6
       degrees, so the least of the 20 ff_cold samples would fail.
     - serious
     - pfet_01v8_lvt switches of W = 5, L = 0.35 with the n-well on FB. Ron
       is 1.0 kOhm at ff_cold (at most 1.64 kOhm, ss_hot). M2's drain is not
       cascoded, because a cascode would move A1 and the whole loop. Since
       the loop margin change, Cff ties FB to VOUT past the switch, so above
       its zero FB no longer sees the switch at all. The loop model carries
       the divider from FB with Cff and FB's own capacitance.
     - model bench at ff_cold: FB's own capacitance 2.59 pF and Cff 41.8 pF
       in the block runs, so Ron·C_FB is 2.6 ns against the 5 ns budget.
       Rows ``pm_code0_ff_cold`` and ``pm_code31_ff_cold``: 72.37 and 70.39
       degrees at the ends of the range. Project rows ``pm_trimmed`` and
       ``pm_trimmed_mismatch_ff_cold`` run the loop of each sample at its own
       trimmed code, found on held tap gates at 27 C and 3.3 V
       (``benches/loop_trimmed.spice``): 71.28 degrees at ff_cold, and least
       69.38 degrees of 20 samples (at least 55). Met.
   * - DR20
     - The 50 mA variant at ff_cold, 0.1 mA: a 250-finger pass device and a
       larger Cc give 40 to 47 degrees in the loop model.
     - serious
     - The variant gets its own loop budget, chosen with the model before
       drawing.
     - Not built yet. The variant is the work after the drawn regulator,
       and DR31 adds to its budget.
   * - DR21
     - Trimmed error at ss_cold for a part just above a code edge. A plain
       search can end a whole step low, and with the drift from the trim
       point (-2.9 mV) the error reaches 4.7 to 5.1 mV.
     - serious
     - The search keeps the nearer to 1.8 V of its result and the next code
       (``trim/search.py``), and the mismatch row runs at ss_cold as well as
       tt and ff_hot.
     - project row ``trim_error_mismatch`` with everything extracted: 3.86 mV
       at most (ss_cold), 3.18 at ff_hot and 0.92 at tt over 20 samples each.
       Met. Its mean plus 3σ is 4.61 mV at ss_cold, a stretch row that is
       missed and stands in ``signoff/pending`` (4.30 mV before the divider
       was redrawn, on other mismatch draws, see
       ``doc/notes/trimmed-error-3sigma-ss-cold.md``). The model's drift from
       the trim point at 2 mA is -2.83 mV at ss_cold and +2.12 mV at ff_hot. pytest
       ``test_nearer_neighbour_is_taken`` and ``test_tie_keeps_the_search_code``.
   * - DR22
     - A dip of VIN into dropout with the register on VOUT: the code is lost
       and VOUT returns up to 1.5% off.
     - minor
     - trim_ctrl runs from the integrator's always-on vccd (a parameter of
       each corner, 1.62 to 1.98 V). The code is lost only with vccd, and
       trim_rst_n then sets code 16.
     - vin_dip bench (``benches/vin_dip.spice``): code 24 written, VIN to
       1.4 V for 1 ms at 20 mA (VOUT down to 17 mV at ss_cold), then back.
       Row ``trim_dip_hold``: VOUT returns to the code's value within the
       printed digits at every corner. Figure ``doc/datasheet/vin_dip.png``.
       Met.
   * - DR23
     - IR drop in the VOUT bus between the divider's top and the VOUT pin
       adds to the load error, and extraction is capacitance only.
     - minor
     - The divider's top gets its own wire from the VOUT pin, and the pass
       script prints the buses' resistance.
     - ``layout/pass.tcl`` prints 0.149 Ohm through the pass device's met5
       halves, strips and vias (``build/pass_bus.txt``), which row ``ron`` of
       ``signoff/pass.toml`` adds to the extracted device (6.85 Ohm at ss_hot,
       limit 12). ``layout/ventrack.tcl`` prints 0.324 Ohm from the VIN pin to
       the VOUT pin with the runs up to the pins, 6.5 mV at 20 mA. The sense
       wire is a 3 um met4 wire that leaves the VOUT pin itself, so the 0.15
       Ohm on the VOUT side lie inside the loop. It carries only the
       divider's 50 uA through 4.8 Ohm, a constant 0.24 mV that the trim
       takes out. Runs of 2026-12-25 on the drawn macro. Met.
   * - DR24
     - Trim range short of 1.3% with an LSB of 0.08%.
     - minor
     - Trim units of about 26 Ohm, an LSB of 0.107%. Drawn, each unit is 7
       res_high_po strips of W = 5.73, L = 1.9 in parallel, a width that the
       kit can draw (``doc/notes/divider-drawable-widths.md``).
     - rows ``trim_lsb`` (0.1075 to 0.1078%) and ``trim_range_up``,
       ``trim_range_down`` (at least 1.72 and 1.56%, ff_hot) with everything
       extracted, and row ``lsb`` of ``signoff/divider.toml`` on the
       extracted divider alone (0.1063 to 0.1084%). Met.
   * - DR25
     - The range figures were printed at tt only, so the range row would
       fail at four corners as a check that cannot run.
     - minor
     - The trim bench writes codes 0 and 31 at every corner and every sample.
     - trim bench, ``range_up_pct`` and ``range_down_pct`` at all five
       corners and in every mismatch sample (least 1.714 and 1.557%,
       ff_hot, with everything extracted). Met.
   * - DR26
     - pfet_01v8 as the tap switch at ss_cold never turns on, because its
       body on VOUT lifts its threshold above the 1.2 V of VSG.
     - minor
     - pfet_01v8_lvt with its n-well on FB, so there is no body effect.
     - trim bench, ``switch_ron_ohm`` 1361 Ohm at ss_cold, 995 to 1640 Ohm
       over the corners and samples, with everything extracted. The figure
       is now read from a copy of the on switch held at its voltages, since
       the extracted divider's devices carry no names
       (``doc/notes/trim-ron-probe-extracted.md``). Met.

   * - DR27
     - The plan's spread "ff_cold against ff_hot, 2.2 times at 0.2 mA" used
       ss_cold's figures. The spread that costs margin is between the two
       cold corners, and the plan's budget for it bought nothing.
     - serious
     - The budget is the ff_cold over ss_cold spread. ``model/split.py``
       splits fu into β, A1, gm2, gmp, Mc alone, Rp and N_eff at 0.1, 0.2, 2
       and 20 mA at every corner, and the margin into the lag of each part.
     - ``doc/loop_split_before.md`` (``make model-sweep`` of 2026-12-25 on
       the design before the levers): fu 2.17 times at 0.2 mA, G 1.70 (A1
       1.23, gm2 1.38), N_eff 1.45. ``doc/loop_split.md``: 2.27 times on the
       present design, whose margin comes from the lead of Cff and a lighter
       GATE rather than from a narrower spread. Record kept.
   * - DR28
     - A G cut at -40 C alone cuts ss_cold as much as ff_cold: about 48
       degrees at ss_cold, 20 mA and 55.6 kHz at 0.1 mA.
     - serious
     - No lever acts on temperature alone. Each lever was predicted with the
       model at every corner against both cold ends and ``ugf_floor`` at
       ss_hot before its transistor run (``model/levers.py``), and the
       prediction is kept beside the result in ``doc/loop_margin.md``.
     - row ``ugf_floor``, at least 55 kHz at every corner: 59.30 kHz at
       ss_hot. With all four levers the model predicted 71.1 to 77.5
       degrees and 60.5 kHz on the old block runs, and the transistors gave
       71.35 to 79.30 degrees and 59.30 kHz, with the stage 1 mirror widened
       after the prediction (DR3). Met.
   * - DR29
     - A bottom plate of at most 2.2 pF and a zero at fu/2 at ss_cold, 20 mA
       cannot both hold: the zero needs about 700 pF, whose plate is 2.4 pF
       even stacked.
     - serious
     - Cc as 215 stacked units (793 pF at tt), sized by the model with Cff in
       place, whose plate is 3.4 fF per pF. With Mc cut to N = 300 the zero
       sits at fu/2.11 at ss_cold, 20 mA. The gate pole stays under the
       plan's 2.6·fu at ff_cold (2.17 at 0.15 mA), and the lead of Cff makes
       up for it (``doc/loop_margin.md``).
     - extraction (``signoff extract signoff/core.toml core``): Cc's plate
       to the substrate 2.71 pF. Loop bench at ss_cold, 20 mA: 71.42
       degrees. Row ``pm_headroom``: met. fu/zc and the gate pole against
       fu at every corner are in ``doc/loop_split.md``.
   * - DR30
     - At the budgets' own limits the margin lands just under the new 60
       degree row, and the stacked MIM alone meets neither new row.
     - minor
     - Four levers together: Cff, the stacked Cc, Mc at N = 300 with
       stage 2 at 1.4 times the current, and the OUT1 pole 2.29 times
       higher.
     - rows ``pm_headroom`` (at least 60 degrees): 71.35 at ff_cold;
       ``pm_mismatch_ff_cold`` and ``pm_trimmed_mismatch_ff_cold`` (at least
       55 in every sample): 69.32 and 69.38. The 70 degree stretch row is
       met at every corner. Met.
   * - DR31
     - The 50 mA variant with its gate pole at 1.5·fu gives about 49 degrees
       at ff_cold, 0.2 mA, in the model, and its worst mismatch sample about
       3.6 lower.
     - serious
     - The variant takes the loop margin budgets and carries
       ``pm_headroom`` and ``ugf_floor`` in its own configuration, and it
       first budgets how it lowers fu·Rc.
     - Not built yet. Its model sweep and loop bench come with the variant.
   * - DR32
     - FB beside GATE in the core's routing (13.1 fF) loops round the
       amplifier, unseen at the FB port: 67.8 degrees at ff_cold.
     - minor
     - VSS between them (0.8 fF).
     - ``pm_gates``, ``pm_gates_stretch``: 70.22 degrees, CI run 2026-12-26.

The same reading of the trim plan found sound: start-up with the logic
unpowered or held in reset, a code change while regulating, the divider
current with the trim string, off-switch leakage into FB, the flow's timing
at 10 MHz with a 5% derate, and the CPU time of the trim runs. The trim bench
takes about 20 s of CPU a sample, in two ngspice runs.

The fifth reading, of the loop margin plan, found sound: PSRR at 1 kHz with
G moved through gm2, start-up and load-step slew with a larger Cc, the stacked
MIM against cap2m.8 and cap2m.11 with separate contact arrays, a longer pass
device against dropout, the new rows against each other, and the OUT1 pole.
The runs that followed moved two of these. PSRR fell with the 21 uA tail of
the higher OUT1 pole, to 43.6 dB at ss_hot and 37.9 dB at one crossing, until
the stage 1 mirror was widened (46.0 dB at ss_hot, DR3), and a longer pass
device costs more dropout than a linear scaling with L gives (``doc/notes/pass-length-lever.md``).

With the whole regulator drawn (``signoff run signoff/ventrack.toml`` of
2026-12-25 with the core, the pass device and the divider extracted), the
loop lost about half a degree. The least margin was 70.78 degrees at ss_cold
and 70.87 at ff_cold, against 71.35 at ff_cold with the pass device and the
divider as schematics with estimated wire loads. With VSS between FB and GATE
(DR32), the CI run of 2026-12-26 gives 70.21 degrees at ff_cold with the probe
at the FB port and 70.22 with it at the amplifier's gates. The extracted pass device
carries about 210 fF of GATE wiring against the estimate of 150 fF, most of it
inside the kit's generated device, and FB carries about 155 fF in the divider
against 100 fF (the extracted netlists of ``signoff run signoff/pass.toml``
and ``signoff run signoff/divider.toml``, same day). Every row that held before holds, except the stretch row on
the trimmed error's mean plus 3 sigma, which reads 4.61 mV at ss_cold against
4.5 on the divider's new mismatch draws and stands in ``signoff/pending``.
