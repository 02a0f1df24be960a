* a core above an amplifier whose input port has another name, as the schematic has it
.subckt amp vin vref inp out nbias vss
XM1 dio vref tail vss sky130_fd_pr__nfet_g5v0d10v5 l=2 w=60
XM2 out1 inp tail vss sky130_fd_pr__nfet_g5v0d10v5 l=2 w=60
XM3 out inp ut vss sky130_fd_pr__pfet_g5v0d10v5 l=2 w=5
Mlevel1 ua inp ut vss nmos_toy l=2 w=5
XM5 tail nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 l=16 w=20
.ends amp
.subckt bias vin nbias vss
XM9 nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 l=16 w=5
.ends bias
.subckt core vin vref fb gate vss
xea vin vref fb gate nbias vss amp
xbias vin nbias vss bias
.ends core
