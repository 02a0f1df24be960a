* a flat core as Magic extracts it: two pair units and an assist device on fb
.subckt core vin vref fb gate vss
X0 xea_tail fb xea_out1 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=4.35 ps=30.58 w=15 l=2
X1 xea_out1 vref xea_tail vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=2
X2 xea_out1 fb xea_tail vss
+ sky130_fd_pr__nfet_g5v0d10v5 ad=4.35 pd=30.58 as=2.175 ps=15.29 w=15 l=2
X3 xea_ut fb xea_ua vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=2
X4 fb vss vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=2
X5 gate xea_out1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5.3 l=1
X6 gate fb sky130_fd_pr__cap_mim_m3_1 l=30 w=30
Cw0 fb gate 1.3093e-14
.ends
