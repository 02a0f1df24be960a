Crossings
=========

The sign-off corners of ``signoff/ventrack.limits.toml`` hold process, supply,
temperature and the passives together at five points. ``make crossings`` runs
the shortest bench of each block (loop, startup and bias) at the points in
between where two of them pull apart: slow and cold at both supplies, fast and
hot at 2.3 V, the passives against the transistors (ss with res and cap low,
ff with res and cap high) at both temperatures, and sf and fs, hot and cold.
The corners are those of ``crossings/ventrack.toml`` (ss_cold comes from the
sign-off set). It runs ``signoff sim`` on that configuration, which includes
``signoff/ventrack.toml``, so the core is Magic's extraction of
``build/core.gds`` and every row of those benches is judged at each crossing,
the mismatch rows with their 20 fixed-seed samples. The run below took 39
minutes on 8 cores, which it shared with other simulations, and it is not part
of CI.

The table below was written by ``crossings/table.py`` from the logs of
``make crossings`` run on 2026-12-25, on the design with the loop margin
levers (Cff across the divider, Cc as 215 stacked MIM units, Mc of three
units and the higher OUT1 pole). Each cell gives the nominal figure and, in
parentheses, the worst of the 20 mismatch samples at that crossing. Res and
cap "typ" means the passives at their typical values. The rows judged at each
crossing include the project's ``pm_headroom`` (60 degrees) and
``ugf_floor`` (55 kHz).

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, VIN, temperature, res and cap
     - PM (deg)
     - fu least (kHz)
     - fu ratio
     - Start-up peak (V)
     - Bias (uA)
     - Rows missed
   * - ss_cold
     - ss, 2.3 V, -40 C, high
     - 71.78 (71.13)
     - 87.69 (83.18)
     - 1.849 (1.869)
     - 1.832 (1.841)
     - 2.99
     - none
   * - ss_cold_3v6
     - ss, 3.6 V, -40 C, high
     - 77.6 (75.33)
     - 139.5 (133.5)
     - 2.005 (2.025)
     - 1.834 (1.843)
     - 3.181
     - none
   * - ff_hot_2v3
     - ff, 2.3 V, 125 C, low
     - 72.56 (72.15)
     - 76.53 (74.4)
     - 2.439 (2.458)
     - 1.799 (1.81)
     - 8.858
     - none
   * - ss_rc_low_cold
     - ss, 2.3 V, -40 C, low
     - 72.09 (71.56)
     - 114.6 (109.4)
     - 1.915 (1.93)
     - 1.838 (1.847)
     - 4.758
     - none
   * - ss_rc_low_hot
     - ss, 2.3 V, 125 C, low
     - 71.86 (71.48)
     - 72.9 (70.94)
     - 2.455 (2.473)
     - 1.798 (1.809)
     - 9.233
     - none
   * - ff_rc_high_cold
     - ff, 3.6 V, -40 C, high
     - 73.09 (70.31)
     - 157 (150.7)
     - 2.051 (2.088)
     - 1.831 (1.84)
     - 3.129
     - none
   * - ff_rc_high_hot
     - ff, 2.3 V, 125 C, high
     - 72.17 (71.71)
     - 58.94 (56.99)
     - 2.3 (2.321)
     - 1.845 (1.855)
     - 5.338
     - none
   * - sf_hot
     - sf, 2.3 V, 125 C, typ
     - 70.68 (70.24)
     - 60.64 (58.81)
     - 2.35 (2.37)
     - 1.799 (1.81)
     - 6.697
     - none
   * - sf_cold
     - sf, 3.6 V, -40 C, typ
     - 74.94 (72.55)
     - 163.9 (157.5)
     - 2.089 (2.12)
     - 1.83 (1.839)
     - 3.792
     - none
   * - fs_hot
     - fs, 2.3 V, 125 C, typ
     - 72.61 (72.2)
     - 67.84 (65.81)
     - 2.393 (2.414)
     - 1.865 (1.874)
     - 6.87
     - none
   * - fs_cold
     - fs, 3.6 V, -40 C, typ
     - 75.17 (72.92)
     - 158.9 (152.7)
     - 2.087 (2.122)
     - 1.839 (1.848)
     - 3.9
     - none

Every row held at every crossing, the 70 degree stretch row of phase margin
included. The least room is in the phase margin at sf, 2.3 V, 125 C (70.68
degrees, 70.24 in the worst sample, against the 60 of ``pm_headroom``) and in
the least crossover at ff, 2.3 V, 125 C with res and cap high (58.94 kHz,
56.99 in the worst sample, against the 55 kHz of ``ugf_floor`` and the 50 of
the specification), where the high resistors lower the bias current and with
it G. Those two are the weakest crossings, and their 20 mismatch samples are
in the table like every other's. The sf_hot margin sits 0.9 degrees under
the least of the sign-off corners (71.61 at ff_cold), and the crossover at ff,
2.3 V, 125 C with res and cap high is level with ss_hot's (58.96 kHz). Both
hold their rows by 10 degrees and 4 kHz, so no crossing was added to the
sign-off corners.
