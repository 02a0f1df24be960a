# Typical performance curves

The curves below were made by `make datasheet` on 2026-12-25. It runs `signoff sim datasheet/ventrack.toml BENCH` for each bench of `datasheet/` at the five sign-off corners (tt, ss_hot, ss_cold, ff_cold and ff_hot), then `doc/datasheet/plot.py` draws the plots from the waveforms of those runs. The core is Magic's extraction of `build/core.gds` (capacitance only), and the pass device and divider are their schematics. Every bench has the 1 uF output capacitor with 10 mOhm of ESR, VIN from a source with 50 mOhm, and VREF = 1.2 V through 10 kOhm. VIN is the corner's supply (3.3 V at tt, 2.3 V at ss, 3.6 V at ff) unless a curve says otherwise. The whole run took 3 min 19 s with three simulations at a time.

## Supply rejection

PSRR is flat up to a few kHz. It has a dip between 60 and 250 kHz, near the loop's unity-gain frequency, where the loop gain is gone and the output capacitor has not yet taken over. The dip is deepest at the slow corners, where the crossover is lowest. Above 1 MHz the output capacitor sets the rejection, which rises to about 60 dB at 10 MHz.

| Corner | 100 Hz | 1 kHz | 10 kHz | 100 kHz | 1 MHz | Least, at |
|---|---|---|---|---|---|---|
| tt | 53.8 dB | 53.8 dB | 52.9 dB | 44.4 dB | 49.8 dB | 44.3 dB, 126 kHz |
| ss_hot | 47.1 dB | 47.0 dB | 42.4 dB | 32.0 dB | 49.5 dB | 30.5 dB, 63 kHz |
| ss_cold | 50.8 dB | 50.8 dB | 47.3 dB | 33.8 dB | 49.9 dB | 33.5 dB, 79 kHz |
| ff_cold | 55.3 dB | 55.3 dB | 54.8 dB | 47.0 dB | 47.9 dB | 45.6 dB, 224 kHz |
| ff_hot | 52.7 dB | 52.7 dB | 52.2 dB | 45.5 dB | 48.9 dB | 45.3 dB, 141 kHz |

![PSRR against frequency](datasheet/psrr.png)

`signoff sim datasheet/ventrack.toml supply_rejection`, 2026-12-25, extracted core. The specification holds 40 dB at 1 kHz only. The rejection falls below 40 dB from 16 to 250 kHz at ss_hot (30.5 dB at 63 kHz) and from 32 to 224 kHz at ss_cold. Where the PLL needs 40 dB in that band, the ripple must be filtered ahead of VIN.

## Load step

The load is stepped from 0.1 to 20 mA and back with 1 us edges. On the rising step the undershoot is 6.5 mV at tt and 11.2 mV at ss_hot, which is the only corner that needs time to settle within 10 mV (5.3 us). The falling step is the harder one. The regulator cannot sink current, so once the pass device is turned off the overshoot decays only through the 0.1 mA load and the divider (about 150 uA together, or 0.15 mV/us on 1 uF). Recovery is counted from the falling edge until VOUT stays within 10 mV of its settled 0.1 mA value.

| Corner | Undershoot, 0.1 to 20 mA | Settling to 10 mV | Overshoot, 20 to 0.1 mA | Recovery to 10 mV |
|---|---|---|---|---|
| tt | 6.5 mV | 0 us | 44.8 mV | 235 us |
| ss_hot | 11.2 mV | 5.3 us | 61.4 mV | 365 us |
| ss_cold | 8.2 mV | 0 us | 44.0 mV | 235 us |
| ff_cold | 4.5 mV | 0 us | 35.5 mV | 162 us |
| ff_hot | 6.4 mV | 0 us | 62.4 mV | 342 us |

![load step](datasheet/load_step.png)

`signoff sim datasheet/ventrack.toml load_transient`, 2026-12-25, extracted core. After the release VOUT rises above 1.836 V (1.8 V + 2%) at every corner, for 16 us at ff_cold and up to 205 us at ff_hot (read from the run's waveforms).

## Load release to no load

The same bench then steps the load from 0.1 to 20 mA and releases it to no load with a 1 us edge. The overshoot is the same as for the release to 0.1 mA, but only the divider current (about 50 uA) discharges it, so recovery takes about three times as long.

| Corner | Overshoot, 20 mA to no load | Recovery to 10 mV |
|---|---|---|
| tt | 44.9 mV | 694 us |
| ss_hot | 61.5 mV | 1216 us |
| ss_cold | 44.1 mV | 742 us |
| ff_cold | 35.5 mV | 428 us |
| ff_hot | 62.5 mV | 949 us |

![load release to no load](datasheet/load_release.png)

`signoff sim datasheet/ventrack.toml load_transient`, 2026-12-25, extracted core. The settled no-load VOUT equals the 0.1 mA value to within 0.1 mV at each corner, so no leakage holds VOUT up at ff_hot. This case is beyond the specification's rows. A load that can drop from 20 mA to nothing within 1 us will see VOUT up to 62.5 mV high (1.867 V at ff_hot). VOUT stays above 1.836 V for up to 622 us (ss_hot) and outside 10 mV of its settled value for up to 1.2 ms. Where that matters, the integrator must keep a minimum load on VOUT. With 0.1 mA left on, recovery is at most 365 us.

## Line step

VIN is moved slowly from the corner's supply to 2.3 V, then stepped to 3.6 V at 300 us and back to 2.3 V at 600 us, with 1 us edges (1.3 V/us). The bench runs at 20 mA and then at 0.1 mA. The peaks are taken from the settled VOUT before each step.

| Corner | 20 mA, up | 20 mA, down | 0.1 mA, up | 0.1 mA, down |
|---|---|---|---|---|
| tt | +28.8 mV | -7.4 mV | +5.1 mV | -3.4 mV |
| ss_hot | +32.0 mV | -8.9 mV | +5.4 mV | -4.1 mV |
| ss_cold | +30.1 mV | -7.5 mV | +5.1 mV | -3.1 mV |
| ff_cold | +26.7 mV | -6.6 mV | +4.8 mV | -2.9 mV |
| ff_hot | +17.2 mV | -8.0 mV | +5.5 mV | -4.2 mV |

![line step](datasheet/line_step.png)

`signoff sim datasheet/ventrack.toml line_transient`, 2026-12-25, extracted core. The step up at 20 mA gives the largest peak, 32.0 mV at ss_hot (1.833 V), and VOUT is within 2 mV of its new level 22 us after the edge (ss_hot) or sooner. At 0.1 mA the peaks stay within 5.5 mV. The specification has no line step row.

## Start-up

VIN is ramped from 0 to the corner's supply in 10 us, 100 us, 1 ms and 10 ms into 900 Ohm (2 mA at 1.8 V). Each ramp is followed by 2 ms at full VIN, after which VOUT is at its regulated value at every corner. The overshoot comes from the GATE slew: while VIN ramps the loop is saturated, and when VOUT first reaches 1.8 V the GATE must be pulled up by the stage 2 load current across Cc.

| Corner | 10 us | 100 us | 1 ms | 10 ms |
|---|---|---|---|---|
| tt | 1.937 V | 1.880 V | 1.842 V | 1.803 V |
| ss_hot | 1.888 V | 1.885 V | 1.853 V | 1.801 V |
| ss_cold | 1.873 V | 1.870 V | 1.832 V | 1.803 V |
| ff_cold | 1.944 V | 1.872 V | 1.834 V | 1.804 V |
| ff_hot | 1.975 V | 1.902 V | 1.866 V | 1.805 V |

![start-up waveforms](datasheet/startup.png)

![start-up peak against ramp time](datasheet/startup_peak.png)

`signoff sim datasheet/ventrack.toml startup_ramps`, 2026-12-25, extracted core. The 1 ms ramp is the specification's row (1.764 to 1.89 V), and it is met at every corner, with 1.866 V at ff_hot. Faster ramps are beyond the specification. A 100 us ramp to 3.6 V peaks at 1.902 V at ff_hot, and a 10 us ramp peaks at 1.937 V at tt and 1.975 V (9.7% high) at ff_hot. The integrator must therefore ramp VIN from 0 to its final value in 1 ms or longer, which is at most 3.6 V/ms at the 3.6 V supply. Ramps between 100 us and 1 ms were not run.

## Recovery from dropout

At 20 mA, VIN is dropped in 1 us from the corner's supply to 1.9 V and held there for 280 us, then returned to the corner's supply in 1 us. At 1.9 V the loop is saturated at every corner, with GATE between 4 and 25 mV. On the return, VOUT overshoots while GATE slews up from ground across Cc.

| Corner | VOUT at VIN = 1.9 V | Overshoot | VOUT peak | Recovery to 10 mV |
|---|---|---|---|---|
| tt | 1.760 V | 64.7 mV | 1.867 V | 4.3 us |
| ss_hot | 1.721 V | 68.9 mV | 1.870 V | 8.1 us |
| ss_cold | 1.766 V | 52.9 mV | 1.853 V | 4.7 us |
| ff_cold | 1.792 V | 54.1 mV | 1.857 V | 3.3 us |
| ff_hot | 1.751 V | 89.4 mV | 1.894 V | 5.8 us |

![dropout recovery](datasheet/dropout_recovery.png)

`signoff sim datasheet/ventrack.toml dropout_recovery`, 2026-12-25, extracted core. Recovery from dropout is beyond the specification's rows. The overshoot is measured from the settled VOUT before the dip, and reaches 89.4 mV (1.894 V) at ff_hot, where VIN returns by 1.7 V in 1 us. VOUT is back within 10 mV in 8.1 us or less. A load on VOUT must tolerate that peak when VIN can fall into dropout and come back within a microsecond. Only the 1 us edge was run, so a slower return of VIN is not characterized here.

## VOUT against VIN

VIN is swept by a DC sweep from 3.6 V down to 0 in 10 mV steps at 20 mA. The 20 mA sink on the bench gives way below about 0.1 V of VOUT, so that VOUT is not driven below ground once VIN is gone. The slope is taken between 2.3 and 3.6 V, and the dropout point is where VOUT is 1% below its value at 3.6 V.

| Corner | VOUT at 2.3 V | VOUT at 3.6 V | Slope, 2.3 to 3.6 V | VIN at 1% low | VOUT at VIN = 1.8 V | VOUT at VIN = 1.4 V |
|---|---|---|---|---|---|---|
| tt | 1.8002 V | 1.8033 V | 2.4 mV/V | 1.921 V | 1.642 V | 0.493 V |
| ss_hot | 1.8009 V | 1.8047 V | 2.9 mV/V | 1.957 V | 1.600 V | 0.788 V |
| ss_cold | 1.7999 V | 1.8027 V | 2.1 mV/V | 1.915 V | 1.641 V | 0.017 V |
| ff_cold | 1.8000 V | 1.8026 V | 2.0 mV/V | 1.892 V | 1.678 V | 0.480 V |
| ff_hot | 1.8008 V | 1.8046 V | 3.0 mV/V | 1.933 V | 1.637 V | 1.100 V |

![VOUT against VIN](datasheet/line_regulation.png)

`signoff sim datasheet/ventrack.toml line_regulation`, 2026-12-25, extracted core. Below the dropout point VOUT follows VIN down to about 1.6 V, then collapses between 1.6 and 1.2 V. The sweep runs downward from a regulating state, so it does not show how the bias starts on a rising VIN. That is shown by the start-up curves.

## Output noise

The output noise density from `.noise` at 20 mA, from 10 Hz to 1 MHz, is flicker noise below a few kHz. The plateau near 100 kHz is the loop's crossover, and the output capacitor rolls the noise off above it.

| Corner | 100 Hz | 1 kHz | 10 kHz | 100 kHz | 10 Hz to 100 kHz | 10 Hz to 1 MHz |
|---|---|---|---|---|---|---|
| tt | 503 nV/√Hz | 185 nV/√Hz | 77 nV/√Hz | 56 nV/√Hz | 23.5 uVrms | 32.5 uVrms |
| ss_hot | 569 nV/√Hz | 210 nV/√Hz | 91 nV/√Hz | 55 nV/√Hz | 28.3 uVrms | 32.1 uVrms |
| ss_cold | 458 nV/√Hz | 168 nV/√Hz | 72 nV/√Hz | 52 nV/√Hz | 22.7 uVrms | 26.9 uVrms |
| ff_cold | 447 nV/√Hz | 163 nV/√Hz | 67 nV/√Hz | 47 nV/√Hz | 19.9 uVrms | 30.4 uVrms |
| ff_hot | 562 nV/√Hz | 206 nV/√Hz | 86 nV/√Hz | 60 nV/√Hz | 25.6 uVrms | 37.2 uVrms |

![output noise density](datasheet/noise.png)

`signoff sim datasheet/ventrack.toml noise_density`, 2026-12-25, extracted core. The 10 Hz to 100 kHz figures agree with the noise row of `signoff run signoff/ventrack.toml` (23.5 uVrms at tt, 28.3 at ss_hot).
