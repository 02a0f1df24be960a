# Input pair rows too far from their substrate tap

## Symptom
Magic's full DRC on the first trial of the input pair row (four W = 15 um, L = 2 um fingers with a dummy at each end) gave `N-diff distance to P-tap must be < 15.0um (LU.2)` along the top of the fingers.

## Cause
Each row carries its rail tap below its source and drain tracks, so the far end of a 15 um finger sat about 18.6 um from the tap.

## Fix
`rows::mos_row` adds a second tap above the gate tracks whenever the top of the diffusion lies more than 14 um above the first tap. The pair rows (and any row made taller by a resize) now carry taps at both ends, and the block passes Magic's and KLayout's DRC.
