# PSRR at 2.3 V and 125 C with the 21 uA tail

## Symptom
After the tail of stage 1 was raised to 21 uA for the OUT1 pole, PSRR at 1 kHz and 20 mA fell from 47.0 to 43.6 dB at ss_hot, still above the specification's 40 dB. A review run of the psrr bench at the crossings (`signoff sim crossings/ventrack.toml psrr --samples 0`, 2026-12-25) then gave 38.5 dB at ss with res and cap low, 2.3 V and 125 C, and 37.9 dB at sf, 2.3 V, 125 C, against 40. The crossings run of the same day had not covered PSRR, because it ran only the loop, startup and bias benches.

## Cause
PSRR at 1 kHz is set by stage 1 (DR3): VIN ripple moves the drain of M1, which sits on the diode side of the mirror a VSG below VIN, while M2's drain is held by the loop. With twice the current through the W = 10, L = 4 mirror its VSG rose to 1.59 V at sf_hot, and the pair's higher VGS lowered the tail node, so M1 was left 0.34 V of VDS (against a VDSAT of 0.12 V) and its drain conductance rose. Schematic runs of the psrr deck at sf_hot separated the parts: the old stage 1 with the new stage 2 gave 44.4 dB, four tail units with the old Rl 36.7 dB, an ideal 21 uA tail 40.8 dB and a pair twice as wide 36.2 dB. The tail itself sat at the edge of saturation (VDS 0.32 V against 0.33 V at ss_hot), but the mirror's VSG was the larger part.

## Fix
M3 and M4 are W = 20, L = 4 (four fingers of W = 5 in the layout), which lowers their VSG by about 0.15 V. On the extracted core PSRR at 1 kHz is then 46.0 dB at ss_hot and at least 44.1 dB over the ten crossings that the psrr bench was run at (sf_hot least), and the OUT1 pole falls by about 10% (3253 kHz at ss_hot in `signoff run signoff/core.toml`). The tail stays at the edge of saturation at ss_hot, and on the schematic at sf_hot an ideal 21 uA tail would add only 1.2 dB more (45.0 against 43.9 dB). `make crossings` now runs the psrr bench too.
