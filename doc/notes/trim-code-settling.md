# Trim code steps settle with a slow tail

## Symptom
The first trim bench read each code 100 us after writing it. At ss_cold, code 31 was still moving 0.45 mV in the last 10 us of its window and code 0 0.06 mV, so `range_down_pct` read 1.634 where the settled value is 1.606. In the sweep of all 32 codes at 30 us a code, VOUT still drifted 23 uV in the last 10 us of a window (`signoff sim signoff/ventrack.toml trim --corner ss_cold,ff_cold --samples 0`, 2026-12-25).

## Cause
After a step of the code the loop slews VOUT in a few microseconds and then follows with a tail of about 4% of the step that takes some 150 us to die out. For the step from code 0 to 31 (60 mV down at 2 mA) VOUT reached -31.2 mV from 1.8 V after 31 us and crept up to -28.84 mV by 170 us. We have not isolated the tail. Its size and time are those of a slow pole-zero pair in the loop, and a step of the code acts like a step of the reference, which sees such a pair in full.

## Fix
Codes 0 and 31 and the trimmed code are each given 300 us, and the codes of the sweep 50 us each after a first window of 400 us for code 0. In the same runs the reads then move by less than 0.5 uV in their last 10 us at the big steps and by at most 4.4 uV in the sweep, below 0.3% of an LSB.
