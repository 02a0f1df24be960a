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
the mismatch rows with their 20 fixed-seed samples. The run below took 12
minutes on 8 cores, which it shared with other simulations, and it is not part
of CI.

The table below was written by ``crossings/table.py`` from the logs of
``make crossings`` run on 2026-12-25, on the core with Cc in cap_mim_m3_2
units. Each cell gives the nominal figure and, in parentheses, the worst of
the 20 mismatch samples at that crossing. Res and cap "typ" means the
passives at their typical values.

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
     - 55.88 (55.08)
     - 78.28 (74.59)
     - 1.725 (1.75)
     - 1.832 (1.848)
     - 2.99
     - none
   * - ss_cold_3v6
     - ss, 3.6 V, -40 C, high
     - 61.26 (58.02)
     - 114 (109.1)
     - 1.819 (1.843)
     - 1.834 (1.85)
     - 3.181
     - none
   * - ff_hot_2v3
     - ff, 2.3 V, 125 C, low
     - 61.12 (60.81)
     - 80.14 (78.43)
     - 2.275 (2.3)
     - 1.853 (1.862)
     - 8.858
     - none
   * - ss_rc_low_cold
     - ss, 2.3 V, -40 C, low
     - 58.26 (57.74)
     - 109.9 (106)
     - 1.81 (1.829)
     - 1.838 (1.854)
     - 4.758
     - none
   * - ss_rc_low_hot
     - ss, 2.3 V, 125 C, low
     - 61.41 (61.12)
     - 79.41 (77.85)
     - 2.292 (2.317)
     - 1.832 (1.841)
     - 9.233
     - none
   * - ff_rc_high_cold
     - ff, 3.6 V, -40 C, high
     - 56.77 (53.2)
     - 123.6 (118.2)
     - 1.857 (1.899)
     - 1.831 (1.847)
     - 3.129
     - none
   * - ff_rc_high_hot
     - ff, 2.3 V, 125 C, high
     - 58.47 (58.07)
     - 55.85 (54.41)
     - 2.124 (2.154)
     - 1.846 (1.863)
     - 5.338
     - none
   * - sf_hot
     - sf, 2.3 V, 125 C, typ
     - 59.18 (58.81)
     - 61.37 (59.85)
     - 2.191 (2.22)
     - 1.801 (1.815)
     - 6.697
     - none
   * - sf_cold
     - sf, 3.6 V, -40 C, typ
     - 58.12 (54.77)
     - 135.4 (130.2)
     - 1.899 (1.933)
     - 1.831 (1.847)
     - 3.792
     - none
   * - fs_hot
     - fs, 2.3 V, 125 C, typ
     - 60.02 (59.72)
     - 68.56 (67.05)
     - 2.217 (2.244)
     - 1.866 (1.882)
     - 6.87
     - none
   * - fs_cold
     - fs, 3.6 V, -40 C, typ
     - 58.19 (54.82)
     - 133.3 (128.1)
     - 1.901 (1.937)
     - 1.839 (1.855)
     - 3.9
     - none

Every row held at every crossing. The least room is in the least crossover at
ff, 2.3 V, 125 C with res and cap high (55.85 kHz, 54.41 in the worst sample,
against 50), where the high resistors lower the bias current and with it G,
and in the phase margin at ff, 3.6 V, -40 C with res and cap high (53.2
degrees in the worst sample, against 50). Neither is as close as the ff_cold
mismatch row of the sign-off set (50.43 degrees in its worst sample), so no
crossing was added to the sign-off corners.
