* cells for tests/test_model.py: a hierarchical core and a divider, in the form xschem writes them
.subckt core vin vref fb gate vss
xea vin vref fb gate nbias pbias vss ea
xtrack vin gate track
.ends core

.subckt ea vin vref fb gate nbias pbias vss
XM1 dio vref tail vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=60 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
+ mult=1 m=1
XM3 dio dio vin vin sky130_fd_pr__pfet_g5v0d10v5 L=4 W=10 nf=1 mult=1 m=1
XMd vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=1 mult=1 m=1
XM15 gate ua vin vin sky130_fd_pr__pfet_g5v0d10v5 L=1 W=10 nf=1 mult=4 m=4
.ends

.subckt track vin gate
XMc1 x gate vin vin sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20 nf=1 mult=1 m=1
XCc gate x sky130_fd_pr__cap_mim_m3_2 W=30 L=30 MF=300 m=300
.ends

.subckt divider vout fb vss
XRt fb vout vss sky130_fd_pr__res_high_po W=1 L=36 mult=1 m=1
XRb vss fb vss sky130_fd_pr__res_high_po W=1 L=36 mult=1 m=1
Cwf fb vss 50f m=1
.ends
