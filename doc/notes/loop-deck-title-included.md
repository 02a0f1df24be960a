# Loop deck read as a circuit line when included

## Symptom
`benches/loop_code0.spice`, which sets `held_code` after `.include benches/loop.spice`, stopped with `unknown parameter (two)` on the line `ventrack loop gain, two-injection probe at fb` (`signoff sim signoff/ventrack.toml loop_code0 --corner ff_cold --samples 0`, 2026-12-25).

## Cause
ngspice takes the first line of the deck it is given as the title, but the first line of an included file is an ordinary line. The loop deck's title had no leading `*`, so as an included file it was read as an element named `ventrack`.

## Fix
The loop deck's title line starts with `*`, which is still a valid title when the deck is run on its own. The decks at codes 0 and 31 and the trimmed loop deck include it and set the code after it, since a later `.param` wins.
