* an instance with one node fewer than its subcircuit's ports
.subckt amp vin inp out vss
XM2 out inp vss vss sky130_fd_pr__nfet_g5v0d10v5 l=2 w=60
.ends amp
.subckt core vin vref fb gate vss
xea vin fb gate amp
.ends core
