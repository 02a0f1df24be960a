v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pole-zero tracking network} -280 -420 0 0 0.4 0.4 {}
T {Mc: four W=20 L=0.5 in series, total N = 400 against the pass device.
Wide units in series keep W/L and cut the Vt sigma of Mc.
N = 400 sits under the 450 to 600 budget: five units (N = 500)
raise fu and leave 50.1 deg at ff_cold.} 80 -340 0 0 0.2 0.2 {}
T {Cc = 300 x 30x30 um, about 560 pF, top plate on GATE: more Cc adds
bottom plate at GATE and costs low-load phase margin at ff_cold.
met4-met5 units: a met4 bottom plate has less capacitance to substrate} 80 140 0 0 0.2 0.2 {}
T {r2 across Mc bounds Rc at no load: 0.2 MOhm, below the 0.25 to 0.5
budget, since 0.3 MOhm leaves 48 deg at ff_cold, 0.3 mA} -340 40 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 20 -70 0 0 {name=l12 lab=m3}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=Mc4
L=0.5
W=20
nf=1
mult=1
ad=5.8 as=5.8 pd=40.58 ps=40.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l13 lab=m3}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=gate}
C {lab_pin.sym} 20 0 0 0 {name=l15 lab=vin}
C {lab_pin.sym} 20 30 0 0 {name=l16 lab=x}
C {sky130_fd_pr/cap_mim_m3_2.sym} 0 200 0 0 {name=Cc
W=30
L=30
MF=300
model=cap_mim_m3_2
spiceprefix=X
}
C {lab_pin.sym} 0 170 0 0 {name=l17 lab=gate}
C {lab_pin.sym} 0 230 0 0 {name=l18 lab=x}
C {sky130_fd_pr/res_high_po.sym} -200 100 0 0 {name=Rp
W=0.35
L=200
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} -200 70 0 0 {name=l19 lab=x}
C {lab_pin.sym} -200 130 0 0 {name=l20 lab=vin}
C {lab_pin.sym} -220 100 0 0 {name=l21 lab=vin}
