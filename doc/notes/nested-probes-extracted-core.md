# Probes through ventrack miss the extracted core

## Symptom
With the core's layout key set, a deck that probes `v(xldo.xcore.xea.out1)`, where xldo is a ventrack instance, stops with `RHS "v(xldo.xcore.xea.out1)" invalid`. A deck with `.ic v(xfull.xcore.xbias.su)=0` gets `IC on non-existent node`, which voids the run. Both were run with `signoff sim` on a small scratch configuration with core (layout), pass and divider as cells.

## Cause
The extracted core is one flat subcircuit whose inner nets are named after the flat schematic name, so `xea/out1` becomes `xea_out1`. signoff rewrites a probe only where its path starts at an instance of the drawn cell at the top level of the deck: `v(xcore.xea.out1)` becomes `v(xcore.xea_out1)`. A path that first goes through another subcircuit is left as written, and no net of the extracted core has a dot in its name.

## Fix
The labels carry the flat schematic name (`xea_out1`, `xea_ua`, `xbias_su` and `xtrack_x` in the blocks, `nbias` and `pbias` in the core). The extracted netlist uses these names both when LVS matches (the names then come from the schematic) and under a layout fault (they come from the labels, which all lie in the top cell). We checked both with the cross-quad layout fault: `v(xcore.xea.out1)`, `v(xcore.xtrack.x)`, `v(xcore.xbias.su)` and `.ic v(xfull.xcore.pbias)` reach the right nets in both cases.

So a bench that probes or sets a net inside a block of the core must instantiate core, pass and divider at the top of its deck, as the loop bench does. Nets of the core's own level (gate, nbias, pbias) can be reached through ventrack at any depth.
