# conb_1 beside some cells breaks npc.2: one site of padding each side, set before
# each legalisation (the flow's own -global padding leaves a master's padding alone)
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
