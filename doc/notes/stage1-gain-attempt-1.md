# Stage 1 gain, attempt 1: M6 shifted below OUT1, Rl in res_xhigh_po

One of three recorded attempts on row a1 of `signoff/core.toml`. The runs, the first cut and the table of figures are in `doc/notes/stage1-gain-below-budget.md`.

This attempt keeps M6 in weak inversion at 1 uA (M7 cut to two fingers, M6 W = 5) and lowers its gate 0.37 V below OUT1 through Rg (high_po, 140 squares) and a 2.7 uA sink M16. M17 returns the same current to OUT1, and Rr under M8 lifts the replica node to match. OUT1 then sits at 1.2 V, where M2's gds is low. Rl is res_xhigh_po, 420 squares, the tail is 30 uA and the mirror is W = 40, L = 6. Every locked row is met at the five corners, but the project's row ugf_min_mismatch_ss_hot is not measured: in samples 14, 17 and 19 at ss_hot the operating point settles at vr = -3090 V, where the voltage coefficient of the res_xhigh_po model has driven the resistor's value near zero. The attempt fails.
