Design review
=============

The plan of ventrack was reviewed twice before any circuit was simulated. The
first review found DR1 to DR10, the second two more cases (R1 and R2). The
table gives each failing case as it stood in the plan, what the circuit does
about it, and the run that covers it now.

Every figure below comes from ``signoff run signoff/ventrack.toml`` of
2026-12-24 on the schematic netlists (no layout is drawn yet), unless the line
names another run. Corner names are those of ``signoff/ventrack.limits.toml``.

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
       From 0.1 to 20 mA the crossover lies between 55 kHz (ss_hot) and
       327 kHz (ff_cold).
     - loop bench, ``pm_20ma_deg`` at every corner: 56.9 (ss_cold) to 67.0
       (ff_hot) degrees, with ``zc_20ma_khz`` of 50 to 71 kHz. Met.
   * - DR2
     - Phase margin at no load, ss_hot. The gate pole falls to 0.3 to 0.5 fu
       with a 17 uA divider, and the Cc bottom plate adds to cpar.
     - serious
     - Divider of three 12 kOhm units (about 50 uA at tt); r2 is a
       res_high_po of 0.2 MOhm across Mc; the bottom plate (3.24 pF, from the
       met3 area capacitance) is on the Mc side in the schematic. See
       ``doc/notes/ff-cold-low-load-phase-margin.md``.
     - loop bench, ``pm_0ma_deg`` 77.7 degrees at ss_hot; least margin over
       every load and corner 55.5 degrees (ff_cold, 0.3 mA). Met on the
       schematic; the extracted run waits for the core layout (pending
       ``core_layout``).
   * - DR3
     - PSRR at 1 kHz is about β·A1, so an A1 of 40 dB gave 36.5 dB.
     - serious
     - Stage 1 mirror at L = 4 and pair at L = 2, so A1 is 50.7 dB or more.
     - psrr bench, ``psrr_1k_db`` 47.1 (ss_hot) to 52.6 (tt) dB, printed
       with ``a1_intrinsic_db`` (50.7 at ss_hot, 57.5 at tt), ``gm1_us``,
       ``gds1_us`` and ``gds4_us``. Met.
   * - DR4
     - Start-up overshoot. GATE has to rise about 0.8 V through Cc once VOUT
       reaches 1.8 V, and the class-A load alone let VOUT peak at 2.2 to
       2.9 V.
     - serious
     - GATE slew assist: an offset pair compares FB with VREF and, when
       VOUT is about 30 mV high, turns on a 40 um pull-up that draws nothing
       at rest. See ``doc/notes/startup-overshoot-assist.md``.
     - startup bench, ``vout_peak_v`` 1.862 (ff_hot) to 1.884 V (ss_cold)
       against 1.764 to 1.89 V. Met.
   * - DR5
     - Load step at ss_hot. A class-A stage 2 at large overdrive gave only
       14 to 29 uA of extra pull-down, so GATE slewed and the undershoot
       reached 100 to 380 mV.
     - serious
     - Stage 2 device in weak inversion (W = 10, L = 2 at 5 uA), whose
       pull-down grows exponentially with OUT1. The pull-up direction has the
       assist of DR4.
     - loadstep bench, ``undershoot_mv`` 4.5 to 11.0 mV, ``settle_us`` 5.0 us
       at worst (ss_hot), printed with ``stage2_ua`` (3.1 to 7.5 uA) and
       ``gate_slope_v_per_us`` (-0.69 at ss_cold). Met.
   * - DR6
     - Benches after a start-up read an overshoot that decays only through
       the divider.
     - serious
     - Regulation starts into 2 mA and steps 20, 2, 0.1 and 0 mA; iq starts
       into 0.1 mA and reads once VOUT is within 1%.
     - regulation bench, ``verr_mv`` 0.55 to 5.9 mV with VOUT printed at each
       reading; iq bench, ``iq_ua`` 79.6 uA at tt with ``vout_v`` 1.8034 V.
       Met.
   * - DR7
     - The planted bias start-up fault might pass, since a fast ramp can
       start a beta multiplier with no start-up device.
     - minor
     - The bias bench takes the lesser current of a 10 ms ramp and a start
       from the zero-current state at full VIN.
     - fault ``bias_startup_open``: caught by ``bias_start`` at three of the
       five corners (1.4e-6 uA at ss_cold, at least 2). Met.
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
       ``ugf_ratio_mismatch``: least margin 60.8 degrees, least crossover
       88.1 kHz, largest ratio 2.14 over the 20 samples. Met.
