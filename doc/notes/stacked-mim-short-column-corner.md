# capm.2b at the top of the short last column

## Symptom
With 248 units in 10 rows the last column holds 8 units. KLayout then flagged one capm.2b (spacing of MIM1 bottom plates under 1.2 um) at the top corner of that column, where its top unit meets the unit one row higher in the column beside it. Magic's rules have no such check, and LVS matched.

## Cause
The rule grows each MIM1 plate by 0.14 um and reports any two grown plates closer than 1.2 um, except where met3 covers the gap. Side by side, or one above the other, two units leave a 1 um gap that the met3 sheet fills. At the step of a short column, the two units meet only corner to corner, 0.72 um apart on each axis after growing. The full column's met3 stops at its right edge and the short column's met3 stopped 0.5 um above its top unit, so part of the diagonal gap had no met3 over it.

## Fix
The short column's met3 now reaches one unit spacing higher, to the foot of the row above its top unit, which covers the whole corner. A full column is drawn as before. This covers every count that leaves a short column, so `Cc_units` can be changed on its own.
