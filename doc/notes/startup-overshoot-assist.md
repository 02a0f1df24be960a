# Start-up overshoot with a diode-mirror slew assist

## Symptom
With only the class-A stage 2 load (3 uA) pulling GATE up, VOUT peaked at 1.955 V in the startup bench at tt (limit 1.89 V). A first assist, a 1:300 PMOS mirror fed by the excess current of an offset pair, only brought it to 1.939 V.

## Cause
During the VIN ramp the loop is saturated and GATE sits at ground. Once VOUT reaches 1.8 V, GATE has to rise by about 0.85 V relative to VIN while Cc (680 pF) follows it, and the class-A load needs hundreds of microseconds for that. The mirror assist gave about 10 uA instead of the expected 100 uA: its 0.4 uA input device ran in weak inversion at 1 um width, against 10 um fingers on the output side, so the ratio collapsed.

## Fix
The diode was removed. The offset pair's FB-side current is now compared with a 0.6 uA PMOS source at node ua. At rest the source wins and ua sits at VIN, so the pull-up device draws nothing. When VOUT is about 30 mV high, the comparison flips, ua falls by a volt or more and the 40 um pull-up device sources hundreds of microamps. The startup bench then gives 1.862 to 1.876 V over the five corners with the scratch bias, and the falling load step overshoot dropped from 267 mV to 60 to 90 mV.

The figures in this note come from the bench decks as they stood at that step of the design. The README gives the present ones, from the sign-off run.
