v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pole-zero tracking network} -280 -420 0 0 0.4 0.4 {}
T {Mc: three W=20 L=0.5 in series, total N = 300 against the pass device.
Wide units in series keep W/L and cut the Vt sigma of Mc.
N = 300 cuts Rc to 3/4 and lifts the gate pole. Stage 2 gm is raised
1.4 times with it, so the crossover stays where it was.} 80 -340 0 0 0.2 0.2 {}
T {Cc: 215 stacked units, 793 pF at tt, 1.4 times the 300 m3_2 units before.
With Cff across the divider, 1.4 times leaves ff_cold at light load and ss_cold
at 20 mA with the same margin; 1.6 times gave 70.3 and 74.1 deg.
Each is a 30x30 m3_1 under a 30x28.35 m3_2 on one footprint. GATE is the
middle plate, so only the x side (met3) faces the substrate. The MIM2
plate is 1.65 shorter than MIM1 to keep MIM1's contact strip 0.8 clear
of it. The count is Cc_units in layout/track.tcl.} 80 140 0 0 0.2 0.2 {}
T {Rp across Mc bounds Rc at no load: 0.15 MOhm (L=150), 3/4 of the
0.2 MOhm that suited N = 400, so that it scales with Rc} -340 40 0 0 0.2 0.2 {}
C {iopin.sym} -260 -360 0 0 {name=p1 lab=vin}
C {iopin.sym} -260 -330 0 0 {name=p2 lab=gate}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -300 0 0 {name=Mc1
L=0.5
W=20
nf=1
mult=1
ad=5.8 as=5.8 pd=40.58 ps=40.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=vin}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=gate}
C {lab_pin.sym} 20 -300 0 0 {name=l3 lab=vin}
C {lab_pin.sym} 20 -270 0 0 {name=l4 lab=m1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=Mc2
L=0.5
W=20
nf=1
mult=1
ad=5.8 as=5.8 pd=40.58 ps=40.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 -230 0 0 {name=l5 lab=m1}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=gate}
C {lab_pin.sym} 20 -200 0 0 {name=l7 lab=vin}
C {lab_pin.sym} 20 -170 0 0 {name=l8 lab=m2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -100 0 0 {name=Mc3
L=0.5
W=20
nf=1
mult=1
ad=5.8 as=5.8 pd=40.58 ps=40.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 -130 0 0 {name=l9 lab=m2}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=gate}
C {lab_pin.sym} 20 -100 0 0 {name=l11 lab=vin}
C {lab_pin.sym} 20 -70 0 0 {name=l12 lab=x}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=Cc1
W=30
L=30
MF=215
model=cap_mim_m3_1
spiceprefix=X
}
C {lab_pin.sym} 0 170 0 0 {name=l17 lab=gate}
C {lab_pin.sym} 0 230 0 0 {name=l18 lab=x}
C {sky130_fd_pr/cap_mim_m3_2.sym} 120 200 0 0 {name=Cc2
W=30
L=28.35
MF=215
model=cap_mim_m3_2
spiceprefix=X
}
C {lab_pin.sym} 120 170 0 0 {name=l22 lab=x}
C {lab_pin.sym} 120 230 0 0 {name=l23 lab=gate}
C {sky130_fd_pr/res_high_po.sym} -200 100 0 0 {name=Rp
W=0.35
L=150
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} -200 70 0 0 {name=l19 lab=x}
C {lab_pin.sym} -200 130 0 0 {name=l20 lab=vin}
C {lab_pin.sym} -220 100 0 0 {name=l21 lab=vin}
