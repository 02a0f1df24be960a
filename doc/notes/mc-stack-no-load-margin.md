# No-load phase margin after Mc was made a stack of pass fingers

## Symptom
Mc was changed from one 4.4 um device to four 20 um fingers in series (same W/L per N = 400, four times the area, for matching with the pass device). The no-load phase margin at ff_cold then fell from 56 to 40 degrees.

## Cause
The narrow single device had a lower threshold than the 20 um pass fingers, so it had been giving a lower Rc than the tracking law asks for at no load. The stack tracks properly, so at no load Rc rose to N·UT/I, the gate pole 1/(2π·(Rc ‖ r2)·cpar) fell, and the crossover rose toward it.

## Fix
Cc was cut from 380 to 300 units, which still leaves the 20 mA zero at a quarter of the crossover, and the stage 1 load resistor from 0.43 to 0.37 MOhm, which lowers G by 15%. The least phase margin over the corners is then 54.5 degrees and the least 0.1 to 20 mA crossover 68 kHz with the scratch bias.

The figures in this note come from the bench decks as they stood at that step of the design. The README gives the present ones, from the sign-off run.
