Design review
=============

The plan of ventrack was reviewed twice before any circuit was simulated. The
first review found DR1 to DR10, the second two more cases (R1 and R2). A third
round, after the first sign-off on the schematic, found DR11 to DR18, and a
fourth, on the plan of the trimmed output, found DR19 to DR26. The table
gives each failing case as it stood in the plan, what the circuit does about
it, and the run that covers it now.

Every figure below comes from ``signoff run signoff/ventrack.toml`` in the CI
run of 2026-12-25 with the trim divider, in which the core
is Magic's extraction of ``build/core.gds`` (capacitance only) and the pass
device and divider are their schematics, unless the line names another run. Corner names are those of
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
     - Pass device of 2 mm (100 fingers of W = 20, L = 0.5), Cc of 300 MIM
       units (about 560 pF) and N = 400 (Mc is four pass fingers in series).
       From 0.1 to 20 mA the least crossover is 57.5 kHz (ss_hot).
     - loop bench, ``pm_20ma_deg`` at every corner: 55.9 (ss_cold) to 67.2
       (ff_hot) degrees, with ``zc_20ma_khz`` of 47.8 to 67.2 kHz. Met.
   * - DR2
     - Phase margin at no load, ss_hot. The gate pole falls to 0.3 to 0.5 fu
       with a 17 uA divider, and the Cc bottom plate adds to cpar.
     - serious
     - Divider of three 12 kOhm units (about 50 uA at tt); r2 is a
       res_high_po of 0.2 MOhm across Mc; Cc is drawn in met4-met5 MIM units,
       whose bottom plate (on the Mc side) extracts at 2.99 pF. See
       ``doc/notes/ff-cold-low-load-phase-margin.md`` and
       ``doc/notes/extracted-bottom-plate-phase-margin.md``.
     - loop bench, ``pm_0ma_deg`` 77.2 degrees at ss_hot; least margin over
       every load and corner 53.73 degrees (ff_cold, 0.2 mA). Met.
   * - DR3
     - PSRR at 1 kHz is about β·A1, so an A1 of 40 dB gave 36.5 dB.
     - serious
     - Stage 1 mirror at L = 4 and pair at L = 2, so the intrinsic gain
       gm1/(gds2 + gds4), which sets the PSRR, is 48 dB or more. The loaded
       A1 is below the plan's 46 dB, since Rl sets G. See
       ``doc/notes/stage1-gain-below-budget.md``.
     - psrr bench, ``psrr_1k_db`` 47.0 (ss_hot) to 55.3 (ff_cold) dB. Met.
       Core row ``a1`` (``signoff/core.toml``): 35.16 dB at ss_hot on the
       extracted core, against 46. Pending after three recorded attempts.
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
     - Stage 2 device in weak inversion (W = 10, L = 2 at 5 uA), whose
       pull-down grows exponentially with OUT1. The pull-up direction has the
       assist of DR4.
     - loadstep bench, ``undershoot_mv`` 4.5 to 11.2 mV, ``settle_us`` 5.4 us
       at worst (ss_hot), printed with ``pulldown_ua`` (31.5 to 49.2 uA, the
       rise of the core's ground current) and ``gate_slope_v_per_us`` (-0.67
       at ss_cold). Met.
   * - DR6
     - Benches after a start-up read an overshoot that decays only through
       the divider.
     - serious
     - Regulation starts into 2 mA and steps 20, 2, 0.1 and 0 mA; iq starts
       into 0.1 mA and reads once VOUT is within 1%.
     - regulation bench, ``verr_mv`` 0.08 to 4.37 mV; iq bench, ``iq_ua``
       82.2 uA at tt with VOUT 0.15% from 1.8 V. Met.
   * - DR7
     - The planted bias start-up fault might pass, since a fast ramp can
       start a beta multiplier with no start-up device.
     - minor
     - The bias bench takes the lesser current of a 10 ms ramp and a start
       from the zero-current state at full VIN.
     - fault ``bias_startup_open``: caught by ``bias_start`` at all five
       corners (1.25e-6 uA at ss_cold, at least 2). Met.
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
     - Stage 2 runs at 5 uA from the PTAT bias, in weak inversion. r2 is a
       res_high_po across Mc, not a device output resistance, and the slew
       assist works in both directions. See
       ``doc/notes/stage2-current-temperature.md``.
     - operating point at ss_hot, 20 mA (scratch ngspice run of the loop
       bench's netlist): GATE 0.89 V, stage 2 device at 5.4 uA with VDS
       0.89 V against a VDSAT of 0.16 V and gm2 of 49 uS. Covered in
       sign-off by the loadstep and startup rows at ss_hot. Met.
   * - R2
     - Mc mismatch against the pass device shifts Rc at no load and costs
       about 8 degrees, and only VOUT had mismatch samples.
     - serious
     - Mc is four W = 20, L = 0.5 units in series (40 um² of gate against
       1.75 um² in the plan), and the loop bench runs 20 fixed-seed mismatch
       samples at tt.
     - project rows ``pm_mismatch``, ``ugf_min_mismatch`` and
       ``ugf_ratio_mismatch``: least margin 60.69 degrees, least crossover
       106.9 kHz, largest ratio 2.07 over the 20 samples. Met.
   * - DR11
     - Crossover floor under mismatch. At ss_hot 20 samples gave 46.8 to
       62.1 kHz (limit 50). fu followed the tail and stage 2 currents sample by
       sample, because the W = 10, L = 2 mirrors that set them ran in weak
       inversion at 5 uA.
     - serious
     - Mirrors that set gm1 and gm2, and the bias mirrors behind them, in
       strong inversion with area sized from the kit's 8.2 and 12 mV·um. See
       ``doc/notes/mismatch-sizing.md``.
     - project row ``ugf_min_mismatch_ss_hot``: least 56.2 kHz of 20 samples
       (mean less 3σ 53.8, stretch). Met.
   * - DR12
     - Phase margin under mismatch at ff_cold: 50.6 degrees least of 20
       samples (σ 2.8).
     - serious
     - The mirror sizing of DR11, and Cc in met4-met5 units so that its
       bottom plate adds less to the GATE node. See
       ``doc/notes/extracted-bottom-plate-phase-margin.md``.
     - project row ``pm_mismatch_ff_cold``: least 50.09 degrees of 20
       samples. Met. Its mean less 3σ, 49.37 degrees, is a stretch row and is
       missed.
   * - DR13
     - Start-up peak under mismatch at ss_cold: 1.862 to 1.910 V against
       1.89 V. The assist's node ua adds delay with every femtofarad.
     - serious
     - Assist threshold set at 0.3 of its tail; M10 to M15 drawn together
       beside stage 2, ua 30 fF of wiring in the extraction. See
       ``doc/notes/assist-threshold-ratio.md``.
     - project row ``startup_mismatch_ss_cold``: 1.825 to 1.849 V over 20
       samples. Met.
   * - DR14
     - The least margin at ff_cold lay between the loop bench's loads.
     - minor
     - The loop bench takes 14 loads: 0, 0.01, 0.02, 0.05, 0.1, 0.15, 0.2,
       0.3, 0.5, 1, 2, 5, 10 and 20 mA.
     - loop bench at ff_cold: least margin 53.73 degrees at 0.2 mA, between
       54.15 at 0.15 mA and 53.73 at 0.3 mA. Met.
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
       extracted core predicts 2.3 to 3.9 degrees of least phase margin
       over the five corners, so row ``model_pm_min`` fails. Met.
   * - DR17
     - OUT1 crossing the Cc array over the GATE plate would add Miller
       capacitance across stage 2 (3 to 9 degrees at ff_cold per 100 um).
     - serious
     - Stage 2 beside stage 1 in ``layout/ea.tcl``; only GATE reaches the
       array.
     - extraction: OUT1 carries 34 fF of wiring, 0.8 fF of it to GATE. Core
       row ``out1_pole`` (``signoff/core.toml``): 1420 kHz at ss_hot, at
       least 1000. Met.
   * - DR18
     - Reported that the kit has no threshold mismatch for the 5 V devices.
     - none
     - The finding is wrong for the models simulated here: the continuous
       model set carries 8.2 mV·um (nfet_g5v0d10v5) and 12 mV·um
       (pfet_g5v0d10v5) on delvto, and the mismatch rows use it.
     - The model bench steps delvto of each transistor of the extracted core
       by 1 mV and reads VOUT: σ of VOUT 2.07 mV from the transistors, 2.69
       mV from the trim divider's resistors, 3.40 mV together, against 4.27
       mV over the 20 tt mismatch samples that the bench also runs.
   * - DR19
     - Phase margin at ff_cold, 0.2 to 0.3 mA, with a tap switch in series
       with FB. M2's 18 fF of gate-drain overlap times (1 + A1) puts about
       1.6 pF on FB, and a switch of 30 to 50 kOhm would cost 3.4 to 5.6
       degrees, so the least of the 20 ff_cold samples would fail.
     - serious
     - pfet_01v8_lvt switches of W = 5, L = 0.35 with the n-well on FB. Ron
       is 1.0 kOhm at ff_cold (at most 1.64 kOhm, ss_hot), so Ron·C_FB is
       1.45 ns against the 5 ns budget. M2's drain is not cascoded, because a
       cascode would move A1 and the whole loop. The loop model carries the
       divider's resistance from FB with FB's capacitance as a pole.
     - loop bench at ff_cold: ``cfb_pf`` 1.46, least margin 53.73 degrees
       against 53.96 with the plain divider. Project row
       ``pm_mismatch_ff_cold``: least 50.09 degrees of 20 samples (not
       compared sample by sample with the run before the trim divider). Rows
       ``pm_code0_ff_cold`` and ``pm_code31_ff_cold``: 54.50 and 53.01
       degrees at the ends of the range.
       Project rows ``pm_trimmed`` and ``pm_trimmed_mismatch_ff_cold`` run
       the loop of each sample at its own trimmed code, found on held tap
       gates at 27 C and 3.3 V (``benches/loop_trimmed.spice``): 53.69
       degrees at ff_cold, and least 50.09 degrees of 20 samples (sample 12,
       which trims to code 16). Met.
   * - DR20
     - The 50 mA variant at ff_cold, 0.1 mA: a 250-finger pass device and a
       larger Cc give 40 to 47 degrees in the loop model.
     - serious
     - The variant gets its own loop budget, chosen with the model before
       drawing.
     - Not built yet. The variant is the work after the drawn regulator.
   * - DR21
     - Trimmed error at ss_cold for a part just above a code edge. A plain
       search can end a whole step low, and with the drift from the trim
       point (-2.9 mV) the error reaches 4.7 to 5.1 mV.
     - serious
     - The search keeps the nearer to 1.8 V of its result and the next code
       (``trim/search.py``), and the mismatch row runs at ss_cold as well as
       tt and ff_hot.
     - project row ``trim_error_mismatch``: 3.64 mV at most (ss_cold), 2.65
       at ff_hot and 0.98 at tt over 20 samples each. Mean plus 3σ 4.39 mV
       (ss_cold, stretch). The model's drift from the trim point is -2.64 mV
       at ss_cold and +1.72 mV at ff_hot. pytest ``test_nearer_neighbour_is_taken``
       and ``test_tie_keeps_the_search_code``. Met.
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
     - Open until the pass device and divider are drawn; no run sees bus
       resistance. Listed in ``signoff/pending``.
   * - DR24
     - Trim range short of 1.3% with an LSB of 0.08%.
     - minor
     - Trim units of W = 24, L = 0.6 (about 26 Ohm), an LSB of 0.107%.
     - rows ``trim_lsb`` (0.1069 to 0.1073%) and ``trim_range_up``,
       ``trim_range_down`` (at least 1.69 and 1.53%, ff_hot). Met.
   * - DR25
     - The range figures were printed at tt only, so the range row would
       fail at four corners as a check that cannot run.
     - minor
     - The trim bench writes codes 0 and 31 at every corner and every sample.
     - trim bench, ``range_up_pct`` and ``range_down_pct`` at all five
       corners and in every mismatch sample (least 1.676 and 1.527%,
       ff_hot). Met.
   * - DR26
     - pfet_01v8 as the tap switch at ss_cold never turns on, because its
       body on VOUT lifts its threshold above the 1.2 V of VSG.
     - minor
     - pfet_01v8_lvt with its n-well on FB, so there is no body effect.
     - trim bench, ``switch_ron_ohm`` 1361 Ohm at ss_cold, 995 to 1640 Ohm
       over the corners. Met.

The same reading of the trim plan found sound: start-up with the logic
unpowered or held in reset, a code change while regulating, the divider
current with the trim string, off-switch leakage into FB, the flow's timing
at 10 MHz with a 5% derate, and the CPU time of the trim runs. The trim bench
takes about 20 s of CPU a sample, in two ngspice runs.
