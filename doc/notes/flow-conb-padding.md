# npc.2 beside conb_1 in the routed trim logic

## Symptom
The first runs of `logic/flow.sh` left an npc.2 spacing violation beside a `sky130_fd_sc_hd__conb_1` tie cell in the routed trim_ctrl. Those runs were made in a separate work tree that has since been removed, so their logs are not kept.

## Cause
With conb_1 placed directly against some neighbours, their npc shapes come closer than npc.2 allows. The shapes themselves were not kept with the run.

## Fix
`logic/pad.tcl` gives conb_1 one site of padding on each side, which the flow's own global padding leaves in place, and `logic/config.mk` runs it before every legalisation (before the timing repair after placement, and before detailed placement, clock tree synthesis and global routing). The routed design of 2026-12-25 has no violations after detailed routing (row `flow_route`).
