v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Beta-multiplier bias with start-up} -400 -520 0 0 0.4 0.4 {}
T {Mp1/Mp2: ten W=4 L=16 fingers, the pbias finger of ea.
VSG - Vt 0.36 V at tt, 640 um2 each (sigma Vt 0.5 mV).
At W=10 L=2 (gm/ID 7 to 11 /V) the multiplier moved its
reference by 5.6% (sigma) at ss_hot; now by 1%} -200 -460 0 0 0.2 0.2 {}
T {K = 8: Mn1 four, Mn2 32 W=5 L=16 fingers, the nbias finger of ea.
Mn1 is the tail's reference, so it runs at VGS - Vt 0.29 V;
Mn2 sits near threshold and Rs drops 150 mV at 27 C} 80 -120 0 0 0.2 0.2 {}
T {Rs 88 squares W=1.41, a width the layout generator draws:
5.3 uA at tt, PTAT-like from 4.0 uA at -40 C to 7.3 uA at 125 C} 80 60 0 0 0.2 0.2 {}
T {Start-up: Ms1 (L=20, the longest length the models bin) trickles about 2 uA into su. With no bias current,
su rises and Ms3 pulls pbias down; once nbias is up, Ms2 holds su low
and Ms3 is off. Ms2 (W=10 L=1) outpulls Ms1 many times over;
Ms3 (W=2) only has to start the loop.} 520 -460 0 0 0.2 0.2 {}
C {iopin.sym} -380 -420 0 0 {name=p1 lab=vin}
C {iopin.sym} -380 -390 0 0 {name=p2 lab=nbias}
C {iopin.sym} -380 -360 0 0 {name=p3 lab=pbias}
C {iopin.sym} -380 -330 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -160 -340 0 0 {name=Mp1
L=16
W=40
nf=10
mult=1
ad=5.8 as=6.96 pd=42.9 ps=51.48
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -140 -370 0 0 {name=l1 lab=vin}
C {lab_pin.sym} -180 -340 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} -140 -340 0 0 {name=l3 lab=vin}
C {lab_pin.sym} -140 -310 0 0 {name=l4 lab=pbias}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 40 -340 0 0 {name=Mp2
L=16
W=40
nf=10
mult=1
ad=5.8 as=6.96 pd=42.9 ps=51.48
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 60 -370 0 0 {name=l5 lab=vin}
C {lab_pin.sym} 20 -340 0 0 {name=l6 lab=pbias}
C {lab_pin.sym} 60 -340 0 0 {name=l7 lab=vin}
C {lab_pin.sym} 60 -310 0 0 {name=l8 lab=nbias}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -160 -160 0 0 {name=Mn2
L=16
W=160
nf=32
mult=1
ad=23.2 as=24.65 pd=169.3 ps=179.9
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -140 -190 0 0 {name=l9 lab=pbias}
C {lab_pin.sym} -180 -160 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} -140 -160 0 0 {name=l11 lab=vss}
C {lab_pin.sym} -140 -130 0 0 {name=l12 lab=rs}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 40 -160 0 0 {name=Mn1
L=16
W=20
nf=4
mult=1
ad=2.9 as=4.35 pd=21.16 ps=31.74
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 60 -190 0 0 {name=l13 lab=nbias}
C {lab_pin.sym} 20 -160 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 60 -160 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 60 -130 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -140 20 0 0 {name=Rs
W=1.41
L=124
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} -140 -10 0 0 {name=l17 lab=rs}
C {lab_pin.sym} -140 50 0 0 {name=l18 lab=vss}
C {lab_pin.sym} -160 20 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 540 -340 0 0 {name=Ms1
L=20
W=0.5
nf=1
mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 560 -370 0 0 {name=l20 lab=vin}
C {lab_pin.sym} 520 -340 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 560 -340 0 0 {name=l22 lab=vin}
C {lab_pin.sym} 560 -310 0 0 {name=l23 lab=su}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 540 -160 0 0 {name=Ms2
L=1
W=10
nf=1
mult=1
ad=2.9 as=2.9 pd=20.58 ps=20.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 560 -190 0 0 {name=l24 lab=su}
C {lab_pin.sym} 520 -160 0 0 {name=l25 lab=nbias}
C {lab_pin.sym} 560 -160 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 560 -130 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 740 -160 0 0 {name=Ms3
L=2
W=2
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 760 -190 0 0 {name=l28 lab=pbias}
C {lab_pin.sym} 720 -160 0 0 {name=l29 lab=su}
C {lab_pin.sym} 760 -160 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 760 -130 0 0 {name=l31 lab=vss}
