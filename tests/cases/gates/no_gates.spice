* a core whose fb reaches only a drain and a capacitor
.subckt core vin vref fb gate vss
X4 fb vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
Cw0 fb gate 1.3e-14
.ends
