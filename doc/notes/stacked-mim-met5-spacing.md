# Met5 spacing between the columns of the stacked Cc

## Symptom
The first drawing of the stacked Cc array passed LVS but failed DRC in both tools: KLayout gave 1143 errors of m5.2 (met5 spacing under 1.6 um) and Magic 2381 of met5.2, all along the 1 um gaps between the columns.

## Cause
Each column's met5 strap stood 0.38 um inside the MIM2 plates, 1.76 um from the next column's strap. The MIM2 contacts (mim2cc) under it were drawn only 0.2 um inside the plates, though, and a MIM2 contact carries met5 of its own over its whole area. The met5 of two neighbouring columns was therefore 1.4 um apart.

## Fix
The MIM2 contact is inset 0.5 um in its plate (`contact_inset` in `layout/track.tcl`), and the strap is drawn 0.12 um beyond the contact, its met5 overlap. The met5 of neighbouring columns is then 1.76 um apart, and both DRC runs are clean. The extracted capacitance does not change, because the contact only joins the MIM2 top plate to met5.
