# res_high_po read back as res_generic_po: RPM missing from the GDS

## Symptom
The first LVS of the ea block (`signoff run` with `--only drc,lvs` on a scratch configuration holding ea alone) found every transistor but matched no resistor: Rl came out of the layout as `res_generic_po`, while the schematic has `res_high_po`. DRC in Magic and in the kit's KLayout deck passed.

## Cause
The GDS was written by a Magic script that ran `drc style drc(full)` and `drc check` first. After that, `gds write` drops the P+ poly implant (RPM, 86/20) around the generator's resistors, although `cif list ostyle` still names the `gdsii` style. Choosing `cif ostyle gdsii` again explicitly drops it as well. Without RPM, Magic's GDS reader takes the resistor body for a generic poly resistor. The KLayout deck has no rule that misses the implant.

## Fix
A script writes its GDS before it runs Magic's own DRC, and never selects the output style itself. With that order the same layout gives `sky130_fd_pr__res_high_po_0p35` units of l = 40 and LVS matches. Any script that writes the core's GDS must keep to the same order.
