v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Feedback divider, 1.8 V to 1.2 V} -200 -340 0 0 0.4 0.4 {}
T {Three W=1 L=36 units, about 12 kOhm each: near 50 uA at tt,
at least 40 uA at ss_hot to hold the no-load output pole up.
Wide units keep the ratio error low.} 80 -260 0 0 0.2 0.2 {}
T {wire load estimates} 300 120 0 0 0.2 0.2 {}
C {iopin.sym} -180 -280 0 0 {name=p1 lab=vout}
C {iopin.sym} -180 -250 0 0 {name=p2 lab=fb}
C {iopin.sym} -180 -220 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=Rt
W=1
L=36
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=vout}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=fb}
C {lab_pin.sym} -20 -200 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -60 0 0 {name=Rm
W=1
L=36
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 0 -90 0 0 {name=l4 lab=fb}
C {lab_pin.sym} 0 -30 0 0 {name=l5 lab=mid}
C {lab_pin.sym} -20 -60 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 80 0 0 {name=Rb
W=1
L=36
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 0 50 0 0 {name=l7 lab=mid}
C {lab_pin.sym} 0 110 0 0 {name=l8 lab=vss}
C {lab_pin.sym} -20 80 0 0 {name=l9 lab=vss}
C {capa.sym} 300 200 0 0 {name=Cwf
m=1
value=50f
}
C {lab_pin.sym} 300 170 0 0 {name=l10 lab=fb}
C {lab_pin.sym} 300 230 0 0 {name=l11 lab=vss}
C {capa.sym} 420 200 0 0 {name=Cwo
m=1
value=500f
}
C {lab_pin.sym} 420 170 0 0 {name=l12 lab=vout}
C {lab_pin.sym} 420 230 0 0 {name=l13 lab=vss}
