# The trim logic in d_cosim runs one transient a process

## Symptom
With trim_ctrl in d_cosim, the small-signal benches failed in three ways. An `op` or `ac` saw every dac_bridge output at 0 V, so all 32 tap switches were on at once. A second analysis in the same run stopped with Icarus's "already run and can not be reused". A `reset` followed by `tran` never returned. A register whose rst_n was low from time zero also never took code 16, because Icarus saw no falling edge.

## Cause
The XSPICE digital part of d_cosim is event-driven and only runs in a transient, so an operating point gives its outputs their initial state. The Icarus VPI module starts its simulation once in a process and cannot restart it.

## Fix
Benches that need an operating point, an AC sweep or more than one analysis (loop, psrr, noise, dropout, bias, loadstep, stage1, the model's block runs and the datasheet decks) hold the tap gates where trim_ctrl puts them after reset, code 16, through `trim_hold`, `divider_held` and `ventrack_held` in `benches/trim_hold.spice`. The whole-circuit benches (regulation, iq, startup, vin_dip, trim) run the logic in d_cosim with one `tran ... uic` each, and every one starts rst_n high for 20 ns before the power-on reset asserts. `signoff/pending` keeps a row for the benches that hold the code.

The trim bench needs two analyses at different temperatures on one mismatch sample. It runs them as two ngspice processes on the same header, seed and cells: the sweep at 27 C and 3.3 V, then the code at the corner. We checked that the two draw the same mismatch. At tt, samples 1 and 2 (`signoff sim signoff/ventrack.toml trim --corner tt --samples 2`, 2026-12-25), VOUT at code 16 before the first write read 1.80136943 V and 1.8073244083 V in both processes, equal to all printed digits.

The trim bench reads the tap switch's Ron from `@m.xldo.xdiv.xsN...[gds]`, a device name of the divider's schematic. Extraction renumbers devices, so this read will need another route once the divider is drawn.
