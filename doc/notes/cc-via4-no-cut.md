# Cc bottom plates open after the move to met4-met5 units

## Symptom
Once Cc was drawn in cap_mim_m3_2 units, LVS of the core (`signoff run signoff/core.toml --only lvs,pex`) found 20 separate bottom-plate nets, one for each column of the array, and xtrack_x joined to Mc and Rp alone. The GDS held no via4 cut where the met5 pickup strip of each column crosses the met4 x bus.

## Cause
The via4 was painted 0.8 um wide, the size of the cut itself. Magic's via4 is a contact area from which the cuts are generated on output, and an area narrower than 1.18 um (the cut with its met4 enclosure on both sides) yields no cut. Magic paints it without complaint, so only the extraction shows the open.

## Fix
The x bus via4 in `layout/track.tcl` is 1.2 um wide. The GATE bus vias were already wide enough. The buses were also moved ahead of the columns while the open was looked for, although the width alone was the cause. LVS then matches, and DRC is clean in Magic and KLayout.
