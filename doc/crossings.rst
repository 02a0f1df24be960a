Crossings
=========

The sign-off corners of ``signoff/ventrack.limits.toml`` hold process, supply,
temperature and the passives together at five points. ``make crossings`` runs
the shortest bench of each block (loop, startup and bias), and the psrr bench,
at the points in
between where two of them pull apart: slow and cold at both supplies, fast and
hot at 2.3 V, the passives against the transistors (ss with res and cap low,
ff with res and cap high) at both temperatures, and sf and fs, hot and cold.
The corners are those of ``crossings/ventrack.toml`` (ss_cold comes from the
sign-off set). It runs ``signoff sim`` on that configuration, which includes
``signoff/ventrack.toml``, so the core, the pass device and the divider are
Magic's extractions of their layouts and every row of those benches is judged
at each crossing, the mismatch rows with their 20 fixed-seed samples. The run
below took 41 minutes on 8 cores, which it shared with ``make datasheet``, and
it is not part of CI.

The table below was written by ``crossings/table.py`` from the logs of
``make crossings`` run on 2026-12-26, on the drawn regulator (the loop margin
levers of ``doc/loop_margin.md``, with the divider at drawable widths, the
pass device and divider extracted, and VSS between FB and GATE in the core's
routing, DR32). Each cell gives the nominal figure and, in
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
     - PSRR at 1 kHz (dB)
     - Rows missed
   * - ss_cold
     - ss, 2.3 V, -40 C, high
     - 70.72 (69.36)
     - 86.69 (78.02)
     - 1.845 (1.867)
     - 1.832 (1.841)
     - 2.99
     - 50.18
     - none
   * - ss_cold_3v6
     - ss, 3.6 V, -40 C, high
     - 76.18 (74.78)
     - 135 (123.4)
     - 2.016 (2.032)
     - 1.834 (1.843)
     - 3.181
     - 54.41
     - none
   * - ff_hot_2v3
     - ff, 2.3 V, 125 C, low
     - 71.98 (71.3)
     - 77.34 (73.67)
     - 2.424 (2.443)
     - 1.852 (1.856)
     - 8.858
     - 45.15
     - none
   * - ss_rc_low_cold
     - ss, 2.3 V, -40 C, low
     - 71.17 (70.1)
     - 113.4 (104.1)
     - 1.914 (1.929)
     - 1.838 (1.847)
     - 4.758
     - 49.71
     - none
   * - ss_rc_low_hot
     - ss, 2.3 V, 125 C, low
     - 71.48 (70.88)
     - 74.16 (70.86)
     - 2.446 (2.468)
     - 1.833 (1.838)
     - 9.233
     - 44.17
     - none
   * - ff_rc_high_cold
     - ff, 3.6 V, -40 C, high
     - 72.05 (70.21)
     - 150.8 (138.2)
     - 2.068 (2.092)
     - 1.831 (1.84)
     - 3.129
     - 54.39
     - none
   * - ff_rc_high_hot
     - ff, 2.3 V, 125 C, high
     - 71.31 (70.4)
     - 58.86 (55.28)
     - 2.282 (2.309)
     - 1.846 (1.855)
     - 5.338
     - 46.78
     - none
   * - sf_hot
     - sf, 2.3 V, 125 C, typ
     - 70.08 (69.27)
     - 61.13 (57.77)
     - 2.335 (2.362)
     - 1.836 (1.845)
     - 6.697
     - 44.07
     - none
   * - sf_cold
     - sf, 3.6 V, -40 C, typ
     - 73.6 (72.01)
     - 158 (145.7)
     - 2.103 (2.125)
     - 1.831 (1.841)
     - 3.792
     - 54.46
     - none
   * - fs_hot
     - fs, 2.3 V, 125 C, typ
     - 71.91 (71.19)
     - 68.11 (64.62)
     - 2.38 (2.403)
     - 1.866 (1.874)
     - 6.87
     - 46.7
     - none
   * - fs_cold
     - fs, 3.6 V, -40 C, typ
     - 73.76 (72.27)
     - 153.6 (141.9)
     - 2.097 (2.12)
     - 1.839 (1.848)
     - 3.9
     - 54.53
     - none

Every row held at every crossing, the 70 degree stretch row of phase margin
included. The least room is in the phase margin at sf, 2.3 V, 125 C (70.08
degrees, 69.27 in the worst sample, against the 60 of ``pm_headroom``) and in
the least crossover at ff, 2.3 V, 125 C with res and cap high (58.86 kHz,
55.28 in the worst sample, against the 55 kHz of ``ugf_floor`` and the 50 of
the specification), where the high resistors lower the bias current and with
it G. Those two are the weakest crossings, and their 20 mismatch samples are
in the table like every other's. The sf_hot margin sits 0.13 degrees under the
least of the sign-off corners (70.21 at ff_cold in the CI run of 2026-12-26),
and the crossover at ff, 2.3 V, 125 C with res and cap high is level with
ss_hot's (59.04 kHz). Both hold their rows by 10 degrees and 4 kHz, so no
crossing was added to the sign-off corners. The loop bench reads the margin
with its probe at the core's FB port. Bench ``loop_gates``, with the probe at
the amplifier's gates, was not run at the crossings; at the sign-off corners
of the same day the two agree within 0.11 degree.

PSRR at 1 kHz joined the crossings after a review run of the psrr bench found
38.5 and 37.9 dB at ss with res and cap low, 2.3 V, 125 C and at sf, 2.3 V,
125 C, against the specification's 40, with the stage 1 mirror at W = 10
(``doc/notes/psrr-hot-low-vin-mirror.md``). With the mirror at W = 20 its
least is 44.07 dB at sf, 2.3 V, 125 C, and the hot crossings at 2.3 V are its
weakest.
