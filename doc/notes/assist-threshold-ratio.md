# Slew assist threshold set by the M13 to M12 ratio

## Symptom
While the bias mirrors were resized for mismatch (see `mismatch-sizing.md`), the assist misbehaved in two ways, each from a different ratio of the new finger counts:

- With M13 at 0.1 of Iref and M12 at 0.5, an operating point at the five corners (a scratch deck on the regulator at 0.1 mA) gave VOUT of 1.783 to 1.792 V, with ua pulled down and M6 carrying 90 to 460 uA instead of the 3 to 9 uA of M7.
- With M13 at 0.2 and M12 at 0.5, the startup bench gave 1.897 V at ss_hot and 1.888 V at ff_hot (limit 1.89 V), against 1.873 and 1.862 V for the first cut. The cold corners were lower than before (1.863 V at ss_cold).

## Cause
M10 and M11 are a 1:3 pair, so at FB = VREF M10 takes a quarter of the M12 tail. The pull-up M15 turns on when M10's current exceeds M13's, so the ratio I13/I12 alone sets the threshold, as an offset of n·UT·ln(3·r/(1 − r)) at FB for a ratio r. Below 0.25 the offset is negative and the assist fights the loop at rest. At 0.4 it is 0.69·n·UT, about 30 mV at FB and 45 mV at VOUT at 125 C with n near 1.3, which lets the start-up peak grow at the hot corners.

The first cut sat at about 0.25 (M13 W = 2, L = 3.2 against M12 W = 4, L = 2). Its threshold was near zero, so at ss_cold M13 ran in triode at rest with ua only 60 mV below VIN, and the start-up peak followed the assist's mismatch (σ 11.7 mV over 20 samples) and the capacitance of ua.

## Fix
M12 is four nbias fingers (Iref) and M13 three pbias fingers (0.3·Iref), both copies of their reference fingers, so the ratio holds under mismatch and over corners. The threshold is 0.25·n·UT, about 8 mV at FB at 27 C. The startup bench gives 1.835 (ff_cold) to 1.867 V (ff_hot) at the five corners, and `signoff sim signoff/ventrack.toml startup --corner ss_cold --samples 20` gives 1.829 to 1.842 V (σ 3.9 mV). In the same scratch operating point, over 20 samples at each of the five corners, the assist stays off at rest (ua within 0.3 V of VIN and M6 at the M7 current). An extra 50 fF on ua moves the start-up peak by 1.6 mV at most.

The symptom's figures come from scratch netlists of the sizing attempts; the fix's from the committed schematics.
