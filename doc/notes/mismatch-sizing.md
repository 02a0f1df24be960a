# Mirror sizing for mismatch

The loop's crossover is fu ≈ G·N/(2π·n·Co) with G = β·A1·gm2, and both gm1 (inside A1) and gm2 belong to devices in weak inversion. Their gm follows their current, so fu scales with the product of the tail current and the stage 2 current. Every mirror that sets these currents must copy its reference accurately, and the reference itself must not move with the mismatch of the beta multiplier.

In the first cut the mirrors were W = 10, L = 2 devices at 5 uA, between moderate and weak inversion (gm/ID of Mn1 from 8 /V at ff_hot to 17 /V at ss_cold). Twenty mismatch samples at ss_hot, read from the operating point of a scratch deck, gave a reference current σ of 5.6%, a tail current σ of 7.1% and a stage 2 current σ of 4.6%, so the least crossover of 20 samples fell to 46.8 kHz.

## Sizing

Every mirror is now built from one finger size on each side, so that the layout can interdigitate it. The kit's continuous models put 8.2 mV·um (NMOS) and 12 mV·um (PMOS) of threshold mismatch on each device, and in strong inversion a mirror's current error is 2·ΔVt/(VGS − Vt).

| Device | Cell | Was | Now | Fingers of | Current | Why |
|---|---|---|---|---|---|---|
| Mn1 | bias | W 10, L 2 | W 20, L 16, nf 4 | W 5, L 16 | Iref, 5.3 uA at tt | tail reference; VGS − Vt 0.29 V at tt |
| Mn2 | bias | W 80, L 2 | W 160, L 16, nf 32 | W 5, L 16 | Iref | K = 8 against Mn1 |
| Mp1, Mp2 | bias | W 10, L 2 | W 40, L 16, nf 10 | W 4, L 16 | Iref | pbias reference; VSG − Vt 0.36 V at tt |
| Rs | bias | W 1, L 60 | W 1.41, L 124 | | | a width the layout generator draws; same Iref |
| M5a, M5b | ea | W 10, L 2 | W 20, L 16, nf 4 each | W 5, L 16 | 2·Iref | tail |
| M12 | ea | W 4, L 2 | W 20, L 16, nf 4 | W 5, L 16 | Iref | assist tail |
| M7 | ea | W 10, L 2 | W 40, L 16, nf 10 | W 4, L 16 | Iref | stage 2 load |
| M9 | ea | W 2, L 2 | W 8, L 16, nf 2 | W 4, L 16 | Iref/5 | feeds the replica diode M8 |
| M13 | ea | W 2, L 3.2 | W 12, L 16, nf 3 | W 4, L 16 | 0.3·Iref | holds ua at VIN |
| Rl | ea | W 0.35, L 800 | W 0.35, L 720 | | | sets A1, and so G |

No device, net or connection was added or removed. The bias bench's probe device, which copies pbias to read the reference current, is now a copy of Mp1 (W = 40, L = 16, nf = 10).

The NMOS overdrive is limited by the tail. The pair sits at VREF = 1.2 V, so the tail node is only 0.22 V (ss_cold) to 0.37 V (ff_hot) above ground. At 0.29 V of VGS − Vt at tt the tail is already at the saturation edge at ff_hot (VDS 0.37 V against a VDSAT of 0.41 V) and carries 7% less than twice Iref there. The overdrive falls to 0.23 V at ff_cold and 0.17 V at ss_cold, since the bias current is PTAT. Widening the pair to W = 120 to lift the tail node cost 3.7 degrees of margin at ff_cold (50.9 nominal) and was not kept.

At tt the reference moves by 0.8% for each mV of threshold offset between Mn1 and Mn2 and by 1.2% for each mV between Mp1 and Mp2, against 0.6% for each mV at a tail device and 0.5% at M7. This is why the beta multiplier's four devices carry the most area. K = 16 (a Mn2 twice as large) gave the same figures within the sampling error, so K stays at 8.

## Remaining spread

The sensitivities below come from the loop bench with a 1 mV source in series with one gate at a time (scratch netlists of attempt 2, K = 16). The σ column is the device's own threshold σ.

| Device | σVt (mV) | fu at ss_hot (%/mV) | PM at ff_cold (deg/mV) |
|---|---|---|---|
| each Mc unit (W 20, L 0.5) | 3.8 | 0.17 | 0.11 |
| Mn1 | 0.46 | 0.87 | 0.38 |
| Mp1 | 0.47 | 1.05 | 0.38 |
| Mp2 | 0.47 | 0.79 | 0.30 |
| M7 | 0.47 | 0.28 | 0.10 |
| M5a | 0.46 | 0.14 | 0.07 |
| M3, M4 | 1.9 | 0.05 | 0.03 |

The four Mc units now give most of what is left: about 1.3% of fu at ss_hot and 0.9 degrees at ff_cold, against about 0.7% and 0.3 degrees from all the mirrors together. A stack of eight units in series and two in parallel (the same W/L, four times the area) halves that, but it was not needed for the rows and Mc was left as it is (attempt 3).

## Attempts

Each attempt was run on netlists written from the listed sizes, with the three commands below (20 fixed seeds each). The attempts before the last were not written into the schematics; the final figures come from `make netlists` on the committed schematics.

```
signoff sim signoff/ventrack.toml loop --corner ss_hot --samples 20
signoff sim signoff/ventrack.toml loop --corner ff_cold --samples 20
signoff sim signoff/ventrack.toml startup --corner ss_cold --samples 20
```

| Attempt | Change | fu at ss_hot, kHz: nominal, least, mean − 3σ | PM at ff_cold, deg: nominal, least, mean − 3σ | Start-up peak at ss_cold, V: nominal, largest, mean + 3σ |
|---|---|---|---|---|
| 0 | first cut | 55.2, 46.8, 43.3 | 55.4, 50.6, 47.1 | 1.884, 1.910, 1.919 |
| 1 | fingers of W 5, L 8 (NMOS) and W 4, L 8 (PMOS), K = 8, Rs W 1.41, L 130 | 56.7, 53.6, 52.0 | 54.8, 52.4, 50.9 | 1.863, 1.872, 1.876 |
| 2 | fingers at L = 16 (four times the area), K = 16, Rs L 150 | 62.3, 59.8, 58.9 | 52.2, 50.6, 49.0 | 1.863, 1.869, 1.874 |
| 3 | attempt 2 with Rl at L = 720 | 58.1, 55.7, 54.9 | 54.7, 53.1, 51.5 | 1.863, 1.869, 1.874 |
| 4 | attempt 3 with M12 at Iref and M13 at 0.3·Iref | 58.1, 55.7, 54.9 | 54.7, 53.1, 51.5 | 1.837, 1.842, 1.847 |
| 5 | attempt 4 with K = 8 (Mn2 at nf 32) and Rs L 124: the committed sizes | 58.2, 55.8, 54.8 | 54.6, 52.9, 51.3 | 1.837, 1.842, 1.847 |

In attempt 2 the larger devices raised the reference current by 8% at the same Rs, so G rose by about 16% and the margin at ff_cold fell below 52 degrees. Attempt 3 took G back down through Rl rather than the bias current, since a shorter Rl also lifts the OUT1 pole. Attempt 3 with Mc as eight units in series and two in parallel gave 58.0, 56.4 and 56.4 kHz at ss_hot and 54.1, 53.1 and 52.8 degrees at ff_cold.

At the five corners attempt 3 missed the start-up row at ss_hot (1.897 V), which attempt 4 mended. See `assist-threshold-ratio.md`.

## Final figures

All from the committed schematics after `make netlists`.

| Case | Command | Result |
|---|---|---|
| fu at ss_hot | `signoff sim signoff/ventrack.toml loop --corner ss_hot --samples 20` | 55.8 to 60.5 kHz, mean 58.3, σ 1.17, mean − 3σ 54.8 (nominal 58.2) |
| PM at ff_cold | `signoff sim signoff/ventrack.toml loop --corner ff_cold --samples 20` | 52.9 to 57.1 deg, mean 54.5, σ 1.05, mean − 3σ 51.3 (nominal 54.6) |
| start-up at ss_cold | `signoff sim signoff/ventrack.toml startup --corner ss_cold --samples 20` | 1.829 to 1.842 V, σ 3.9 mV, mean + 3σ 1.847 (nominal 1.837) |
| start-up, other corners | `signoff sim signoff/ventrack.toml startup --corner C --samples 20` | ss_hot 1.850 to 1.863 V, ff_hot 1.858 to 1.870 V, tt 1.837 to 1.850 V (run on attempt 4) |
| ff, 2.3 V, 125 C, res and cap high | loop bench, 20 samples, on a scratch configuration that adds the corner | nominal 56.6 kHz, 54.2 to 58.9 kHz (was 44.1 least) |
| ff, 3.6 V, -40 C, res and cap high | loop bench, 20 samples, on a scratch configuration that adds the corner | nominal 57.3 deg, 55.4 to 60.0 deg (was 50.0 least) |

At typical, `--corner tt --samples 20` on the loop bench gives a least margin of 62.3 degrees, a least crossover of 105.4 kHz and a largest ratio of 2.10, and on the regulation bench VOUT at 2 mA of 1.794 to 1.814 V (mean ± 3σ). Every locked row is met nominally at all five corners (`signoff sim signoff/ventrack.toml BENCH --corner tt,ss_hot,ss_cold,ff_cold,ff_hot`, one bench at a time). The quiescent current at tt rose from 79.6 to 83.6 uA, mostly the larger assist tail, and the DC loop gain at ss_hot from 84.9 to 94.1 dB with the longer M7. The bias fault is still caught (`signoff run signoff/ventrack.toml --only faults`). The whole `signoff run` was not run.
