# Stage 1 gain, attempt 3: attempt 2 with the extracted loads

One of three recorded attempts on row a1 of `signoff/core.toml`. The runs, the first cut and the table of figures are in `doc/notes/stage1-gain-below-budget.md`.

This attempt judges attempt 2 with the loads that extraction adds to the first cut: 2.99 pF from the Cc bottom plate (cap_mim_m3_2) to the substrate, 0.34 pF of GATE wiring and 34 fF of OUT1 wiring, written as capacitors into copies of the track and ea netlists and run through the loop bench on a scratch copy of `signoff/ventrack.toml` that lists them as the core's schematic (`signoff sim COPY loop --corner C --samples 0`). The same loads on the first cut give 53.98 degrees at ff_cold, against 53.96 on its extracted core, so the estimate stands in for a drawn layout. Attempt 2 then gives 42.7 degrees at ff_cold (limit 50), 50.8 at ss_cold and 54.9 at ss_hot. Its crossover at ff_cold is 12% higher than the first cut's and its OUT1 pole is half as high, so the loop lags more where the Cc bottom plate has already lowered the GATE pole. Shortening Rl to bring G back at ff_cold takes A1 at ss_hot below 46 dB again, and a larger tail to lift the OUT1 pole runs into the 120 uA limit on Iq.
