# OUT1 pole short of 2.5 times with stage 2 right of the channel

## Symptom
The loop model asks for an OUT1 pole 2.5 times the first cut's at every corner. With the tail at four nbias units (21 uA), Rl at 416 um and M6 at W = 5.5, L = 1, but the rows still placed as in the first cut, the stage1 bench of `signoff/core.toml` gave 3860, 3494 and 4481 kHz at tt, ss_hot and ff_cold. That is 2.46 times the first cut's 1568.6, 1420.4 and 1823.1 kHz.

## Cause
We split the capacitance at OUT1 with an AC current into xea_out1 of the extracted core at ff_cold and 0.2 mA, FB and GATE held by 1 F, and a 0 V source in series with every device terminal on the net. The wiring is the sum of the net's Cw entries in `build/extracted/core.spice`.

| Part of OUT1 (fF) | First cut | New sizes, first layout | Now |
|---|---|---|---|
| M6 gate | 48.2 | 14.3 | 13.7 |
| M2 drains (four quadrants) | 29.1 | 29.4 | 28.9 |
| M4 drains | 9.6 | 8.9 | 9.9 |
| Rl, its distributed capacitance seen from OUT1 | 22.1 | 12.3 | 12.3 |
| Wiring | 34.0 | 32.3 | 27.4 |
| Total | 142.6 | 96.7 | 91.8 |
| Conductance at OUT1 (uS) | 1.59 | 2.81 | 2.80 |

The new devices had taken 46 fF off the node, but the wiring had hardly moved. Rl, M6 and M8 sat in the right column, so OUT1 was the shared trunk in the middle of the channel, with seven left trunks and ten right trunks between it and the rows. Its five met2 tracks added up to 95 um, and each one crossed the trunks on its way. The -3 dB point of the bench also falls a few percent below the node's own G/(2π·C), so the node alone had to reach about 2.6 times.

## Fix
Rl and the M6/M8 row moved into the left column, below the mirror and the cross-quad, so OUT1 now serves that column alone. Its trunk is the first one beside the rows, and vr took over the shared trunk, since M9 stays in the pbias array on the right. The tracks shrank to 54 um while the trunk grew from 38 to 52 um, and the wiring fell to 28.5 fF. The slot beside the OUT1 trunk is left empty, which takes the tail trunk's sidewall off OUT1 and leaves the 27.4 fF of the table. OUT1 stays clear of the Cc array.

With M6 then trimmed to W = 5.3 (see `rl-current-short-m6.md`), the stage1 bench gives 4039.6, 3650.7 and 4688.9 kHz, 2.57 times the first cut at each of its three corners, and the model bench gives 2.56 to 2.61 times at the five corners. The tail rows went to eight rows of two fingers and the pbias array to seven rows of three, so the core became narrower as well (576,530 um² against 586,350).
