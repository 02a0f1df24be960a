# Search vectors lost between plots in the trimmed loop deck

## Symptom
The first `benches/loop_trimmed.spice` found its code, but the loop that followed stopped with `&index: no such variable` and `RHS "index + 1" invalid`, and the search's own `error` was not available at its last step (`signoff sim signoff/ventrack.toml loop_trimmed --corner ff_cold --samples 0`, 2026-12-25).

## Cause
In ngspice's control language, `let` makes its vector in the current plot. Before any analysis that is `const`, which every later plot can see, but after an `op` it is that op's plot, and the next analysis hides it. The loop deck's own vectors had always been made before its first analysis, so the problem only appeared once another control block ran analyses ahead of it.

## Fix
After each operating point the search saves the plot's name, goes back to `const` with `setplot const`, and reads VOUT as `{$point}.v(vout)`, so every vector it keeps and every vector of the loop deck is in `const`. The codes found this way on held tap gates agree with the trim bench's codes, found through trim_ctrl in d_cosim, in all 20 samples compared (ff_cold samples of `loop_trimmed` against ff_hot samples of `trim`, which share process and seed).
