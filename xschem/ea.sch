v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Error amplifier: stage 1, stage 2 and the GATE slew assist} -400 -620 0 0 0.4 0.4 {}
T {M3/M4 W=20 L=4 mirror: long, as gds4 sets A1 and so the PSRR.
Wide enough that their VSG at 10 uA a side leaves M1 some VDS at
2.3 V and 125 C: W=10 left 0.34 V at sf_hot and 37 dB of PSRR there,
W=20 gives 44 dB for about 10% of the OUT1 pole} -200 -560 0 0 0.2 0.2 {}
T {M1/M2 W=60 L=2 pair in moderate inversion at 10 uA each, gm1 near 170 uS at tt} -200 -160 0 0 0.2 0.2 {}
T {M5a to M5d: four W=5 L=16 fingers each, the Mn1 finger, 21 uA tail.
Twice the first cut's 10 uA: gm1 rises 1.8 times, Rl shortens to 0.58
at the same A1 and the OUT1 pole rises 2.6 times; Iq at tt is 95 uA.
VGS - Vt 0.29 V at tt: 1 mV of Vt offset moves the current 0.6%.
VDS under the pair is 0.20 to 0.33 V, so at ff_hot the tail
sits below its VDSAT (0.41 V), as it did at 10 uA} -200 240 0 0 0.2 0.2 {}
T {Rl 416 um in 20 units holds A1 at 36 dB with the 21 uA tail.
A1 sets G = A1 gm2: it trades the least crossover at ss_hot
against the phase margin at ff_cold. Few long units keep
its distributed capacitance at OUT1 near 12 fF
replica diode M8 (W=1.66 L=1) at 2.2 uA, holds OUT1 one VGS
above ground. It is 10% wider than M6's current density asks,
which offsets M6's DIBL (GATE near 2 V) and keeps the DC
current in Rl within 3.5 nA at tt over the loads
M9, four pbias fingers, feeds it 0.4 of Mp1} 260 -560 0 0 0.2 0.2 {}
T {M6 W=5.3 L=1 at 7.5 uA: gm/ID 11.3 /V at tt, gm2 1.36 times
the first cut's; its pull-down still grows exponentially with
OUT1 (load step slew). L=1 keeps its gate load on OUT1 near 14 fF.
L=0.8 would save 4 fF more but triples the DIBL that moves OUT1
against vr as GATE moves with the load} 660 -560 0 0 0.2 0.2 {}
T {M7: fourteen W=4 L=16 fingers, 1.4 times Mp1, 7.5 uA at tt (PTAT).
VSG - Vt 0.35 V at tt and 900 um2 hold it within 0.4% (sigma) of Mp1.
Not the 20 to 30 uA of the budget: M6 must stay saturated
with GATE near 0.9 V at ss_hot} 660 -160 0 0 0.2 0.2 {}
T {Slew assist: M10/M11 (W=5, 15) at 1:3 stay apart by a dead zone,
so M15 conducts only when FB rises above VREF.
M12, four nbias fingers, is a tail of Iref; M13, three pbias fingers,
holds ua at VIN with 0.3 of it. With 0.4 the dead zone grew
at 125 C and the start-up peak reached 1.897 V at ss_hot.
M15 4 x W=10 L=1 sources hundreds of uA once ua falls} 1060 -560 0 0 0.2 0.2 {}
C {iopin.sym} -380 -500 0 0 {name=p1 lab=vin}
C {iopin.sym} -380 -470 0 0 {name=p2 lab=vref}
C {iopin.sym} -380 -440 0 0 {name=p3 lab=fb}
C {iopin.sym} -380 -410 0 0 {name=p4 lab=gate}
C {iopin.sym} -380 -380 0 0 {name=p5 lab=nbias}
C {iopin.sym} -380 -350 0 0 {name=p6 lab=pbias}
C {iopin.sym} -380 -320 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -160 -400 0 0 {name=M3
L=4
W=20
nf=1
mult=1
ad=5.8 as=5.8 pd=40.58 ps=40.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -140 -430 0 0 {name=l1 lab=vin}
C {lab_pin.sym} -180 -400 0 0 {name=l2 lab=dio}
C {lab_pin.sym} -140 -400 0 0 {name=l3 lab=vin}
C {lab_pin.sym} -140 -370 0 0 {name=l4 lab=dio}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 40 -400 0 0 {name=M4
L=4
W=20
nf=1
mult=1
ad=5.8 as=5.8 pd=40.58 ps=40.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 60 -430 0 0 {name=l5 lab=vin}
C {lab_pin.sym} 20 -400 0 0 {name=l6 lab=dio}
C {lab_pin.sym} 60 -400 0 0 {name=l7 lab=vin}
C {lab_pin.sym} 60 -370 0 0 {name=l8 lab=out1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -160 -240 0 0 {name=M1
L=2
W=60
nf=1
mult=1
ad=17.4 as=17.4 pd=120.58 ps=120.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -140 -270 0 0 {name=l9 lab=dio}
C {lab_pin.sym} -180 -240 0 0 {name=l10 lab=vref}
C {lab_pin.sym} -140 -240 0 0 {name=l11 lab=vss}
C {lab_pin.sym} -140 -210 0 0 {name=l12 lab=tail}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 40 -240 0 0 {name=M2
L=2
W=60
nf=1
mult=1
ad=17.4 as=17.4 pd=120.58 ps=120.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 60 -270 0 0 {name=l13 lab=out1}
C {lab_pin.sym} 20 -240 0 0 {name=l14 lab=fb}
C {lab_pin.sym} 60 -240 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 60 -210 0 0 {name=l16 lab=tail}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -160 0 0 0 {name=M5a
L=16
W=20
nf=4
mult=1
ad=2.9 as=4.35 pd=21.16 ps=31.74
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -140 -30 0 0 {name=l17 lab=tail}
C {lab_pin.sym} -180 0 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} -140 0 0 0 {name=l19 lab=vss}
C {lab_pin.sym} -140 30 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 40 0 0 0 {name=M5b
L=16
W=20
nf=4
mult=1
ad=2.9 as=4.35 pd=21.16 ps=31.74
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 60 -30 0 0 {name=l21 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l22 lab=nbias}
C {lab_pin.sym} 60 0 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 60 30 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 -300 0 0 {name=Rl
W=0.35
L=416
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 300 -330 0 0 {name=l25 lab=out1}
C {lab_pin.sym} 300 -270 0 0 {name=l26 lab=vr}
C {lab_pin.sym} 280 -300 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 -160 0 0 {name=M8
L=1
W=1.66
nf=1
mult=1
ad=0.4814 as=0.4814 pd=3.9 ps=3.9
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 440 -190 0 0 {name=l28 lab=vr}
C {lab_pin.sym} 400 -160 0 0 {name=l29 lab=vr}
C {lab_pin.sym} 440 -160 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 440 -130 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 -400 0 0 {name=M9
L=16
W=16
nf=4
mult=1
ad=2.32 as=3.48 pd=17.16 ps=25.74
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 440 -430 0 0 {name=l32 lab=vin}
C {lab_pin.sym} 400 -400 0 0 {name=l33 lab=pbias}
C {lab_pin.sym} 440 -400 0 0 {name=l34 lab=vin}
C {lab_pin.sym} 440 -370 0 0 {name=l35 lab=vr}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -400 0 0 {name=M7
L=16
W=56
nf=14
mult=1
ad=8.12 as=9.28 pd=60.06 ps=68.64
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 720 -430 0 0 {name=l36 lab=vin}
C {lab_pin.sym} 680 -400 0 0 {name=l37 lab=pbias}
C {lab_pin.sym} 720 -400 0 0 {name=l38 lab=vin}
C {lab_pin.sym} 720 -370 0 0 {name=l39 lab=gate}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -240 0 0 {name=M6
L=1
W=5.3
nf=1
mult=1
ad=1.537 as=1.537 pd=11.18 ps=11.18
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 720 -270 0 0 {name=l40 lab=gate}
C {lab_pin.sym} 680 -240 0 0 {name=l41 lab=out1}
C {lab_pin.sym} 720 -240 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 720 -210 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 -240 0 0 {name=M10
L=2
W=5
nf=1
mult=1
ad=1.45 as=1.45 pd=10.58 ps=10.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1120 -270 0 0 {name=l44 lab=ua}
C {lab_pin.sym} 1080 -240 0 0 {name=l45 lab=fb}
C {lab_pin.sym} 1120 -240 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1120 -210 0 0 {name=l47 lab=ut}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 -240 0 0 {name=M11
L=2
W=15
nf=1
mult=1
ad=4.35 as=4.35 pd=30.58 ps=30.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1320 -270 0 0 {name=l48 lab=vin}
C {lab_pin.sym} 1280 -240 0 0 {name=l49 lab=vref}
C {lab_pin.sym} 1320 -240 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1320 -210 0 0 {name=l51 lab=ut}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 0 0 0 {name=M12
L=16
W=20
nf=4
mult=1
ad=2.9 as=4.35 pd=21.16 ps=31.74
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1120 -30 0 0 {name=l52 lab=ut}
C {lab_pin.sym} 1080 0 0 0 {name=l53 lab=nbias}
C {lab_pin.sym} 1120 0 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1120 30 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -400 0 0 {name=M13
L=16
W=12
nf=3
mult=1
ad=2.32 as=2.32 pd=17.16 ps=17.16
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1120 -430 0 0 {name=l56 lab=vin}
C {lab_pin.sym} 1080 -400 0 0 {name=l57 lab=pbias}
C {lab_pin.sym} 1120 -400 0 0 {name=l58 lab=vin}
C {lab_pin.sym} 1120 -370 0 0 {name=l59 lab=ua}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -400 0 0 {name=M15
L=1
W=10
nf=1
mult=4
ad=2.9 as=2.9 pd=20.58 ps=20.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1520 -430 0 0 {name=l60 lab=vin}
C {lab_pin.sym} 1480 -400 0 0 {name=l61 lab=ua}
C {lab_pin.sym} 1520 -400 0 0 {name=l62 lab=vin}
C {lab_pin.sym} 1520 -370 0 0 {name=l63 lab=gate}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -160 160 0 0 {name=M5c
L=16
W=20
nf=4
mult=1
ad=2.9 as=4.35 pd=21.16 ps=31.74
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -140 130 0 0 {name=l64 lab=tail}
C {lab_pin.sym} -180 160 0 0 {name=l65 lab=nbias}
C {lab_pin.sym} -140 160 0 0 {name=l66 lab=vss}
C {lab_pin.sym} -140 190 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 40 160 0 0 {name=M5d
L=16
W=20
nf=4
mult=1
ad=2.9 as=4.35 pd=21.16 ps=31.74
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 60 130 0 0 {name=l68 lab=tail}
C {lab_pin.sym} 20 160 0 0 {name=l69 lab=nbias}
C {lab_pin.sym} 60 160 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 60 190 0 0 {name=l71 lab=vss}
