#!/usr/bin/env python3
"""Types out xschem/divider.sch, the trim divider: Rtop, 31 trim units, Rbot and 32 tap switches."""

import sys

UNITS = 31
TAPS = UNITS + 1

# Rtop and Rbot are W = 1 units of the old three-unit divider, shortened so that the
# string adds no current and tap 16 keeps the 2/3 ratio: Rbot = 2 Rtop + 14 ru.
TOP_L = 34.80
BOTTOM_L = 35.36
TRIM_W = 24
TRIM_L = 0.6
SWITCH_W = 5
SWITCH_L = 0.35
LEAD_UNITS = 26

HEADER = """v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trim divider, 1.8 V to 1.2 V at code 16. Typed out by xschem/divider.py} -200 -440 0 0 0.4 0.4 {}
T {Rtop, Rbot: W=1 units near 12 kOhm as before, 36 kOhm in all, so about 50 uA
at tt and at least 40 uA at ss_hot. Rtop is 15 trim units short of a whole unit
and each Rbot half 8 short, so code 16 gives the untrimmed 2/3 and the current
does not change.} 80 -380 0 0 0.2 0.2 {}
T {ru: W=24 L=0.6, about 26 Ohm, one LSB of about 0.105% of VOUT.
Wide and short, so the head resistance is a fixed share and the step
tracks the body over temperature.} 300 -120 0 0 0.2 0.2 {}
T {Tap switches: pfet_01v8_lvt W=5 L=0.35, since taps and FB sit near 1.2 V and the gates
swing 0 to vccd. Ron is 1.1 to 1.7 kOhm over the corners, so Ron times the 1.6 pF on FB
stays under 3 ns and costs under 0.25 deg at ff_cold. We keep M2's drain uncascoded,
because a cascode would move A1 and the whole loop. The n-well is on FB, so no body effect.} 640 -380 0 0 0.2 0.2 {}
T {Cff: 26 cap_mim_m3_2 units of 30 x 30 um, about 47 pF, from VOUT to FB. With the upper
part of the divider (12 to 15 kOhm) it puts a zero at 200 to 330 kHz and a pole 1.5 times
higher, near the crossover at ff_cold, where the gate pole is nearest. It lifts the phase
at fu by 6 to 10 deg at the least-margin load of each corner. The top plate is on FB and
the bottom plate on VOUT, which the output capacitor holds.} 1000 -120 0 0 0.2 0.2 {}
T {wire load estimates} 1400 -400 0 0 0.2 0.2 {}
"""


def resistor(name, x, y, top, bottom, w, l):
    return (
        f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={name}\nW={w}\nL={l}\n"
        f"model=res_high_po\nspiceprefix=X\nmult=1\n}}\n"
        f"C {{lab_pin.sym}} {x} {y - 30} 0 0 {{name=l{name}p lab={top}}}\n"
        f"C {{lab_pin.sym}} {x} {y + 30} 0 0 {{name=l{name}m lab={bottom}}}\n"
        f"C {{lab_pin.sym}} {x - 20} {y} 0 0 {{name=l{name}b lab=vss}}\n"
    )


def switch(index, x, y):
    name = f"S{index}"
    area = SWITCH_W * 0.29
    perimeter = 2 * (SWITCH_W + 0.29)
    return (
        f"C {{sky130_fd_pr/pfet_01v8_lvt.sym}} {x} {y} 0 0 {{name={name}\nL={SWITCH_L}\nW={SWITCH_W}\nnf=1\nmult=1\n"
        f"ad={area:.2f} as={area:.2f} pd={perimeter:.2f} ps={perimeter:.2f}\n"
        f"nrd=0 nrs=0 sa=0 sb=0 sd=0\nmodel=pfet_01v8_lvt\nspiceprefix=X\n}}\n"
        f"C {{lab_pin.sym}} {x + 20} {y - 30} 0 0 {{name=l{name}s lab=t{index}}}\n"
        f"C {{lab_pin.sym}} {x - 20} {y} 0 0 {{name=l{name}g lab=sel_n{index}}}\n"
        f"C {{lab_pin.sym}} {x + 20} {y} 0 0 {{name=l{name}b lab=fb}}\n"
        f"C {{lab_pin.sym}} {x + 20} {y + 30} 0 0 {{name=l{name}d lab=fb}}\n"
    )


def capacitor(name, x, y, net, value):
    return (
        f"C {{capa.sym}} {x} {y} 0 0 {{name={name}\nm=1\nvalue={value}\n}}\n"
        f"C {{lab_pin.sym}} {x} {y - 30} 0 0 {{name=l{name}p lab={net}}}\n"
        f"C {{lab_pin.sym}} {x} {y + 30} 0 0 {{name=l{name}m lab=vss}}\n"
    )


def lead_capacitor(x, y):
    return (
        f"C {{sky130_fd_pr/cap_mim_m3_2.sym}} {x} {y} 0 0 {{name=Cff\nW=30\nL=30\nMF={LEAD_UNITS}\n"
        f"model=cap_mim_m3_2\nspiceprefix=X\n}}\n"
        f"C {{lab_pin.sym}} {x} {y - 30} 0 0 {{name=lCffp lab=fb}}\n"
        f"C {{lab_pin.sym}} {x} {y + 30} 0 0 {{name=lCffm lab=vout}}\n"
    )


def schematic():
    parts = [HEADER]

    ports = ["vout", "fb", "vss"] + [f"sel_n{index}" for index in reversed(range(TAPS))]
    for number, port in enumerate(ports):
        parts.append(f"C {{iopin.sym}} -180 {-380 + 30 * number} 0 0 {{name=p{number + 1} lab={port}}}\n")

    parts.append(resistor("Rtop", 0, -300, "vout", f"t{UNITS}", 1, TOP_L))
    for unit in range(UNITS):
        parts.append(resistor(f"Ru{unit}", 0, -200 + 80 * (UNITS - 1 - unit), f"t{unit + 1}", f"t{unit}", TRIM_W, TRIM_L))
    parts.append(resistor("Rbot1", 0, -200 + 80 * UNITS, "t0", "bot", 1, BOTTOM_L))
    parts.append(resistor("Rbot2", 0, -120 + 80 * UNITS, "bot", "vss", 1, BOTTOM_L))

    for index in range(TAPS):
        parts.append(switch(index, 700, -240 + 80 * (TAPS - 1 - index)))

    parts.append(lead_capacitor(1100, 100))

    # Cff's met4 plate, at the 5.3 fF per pF that the core's Cc array extracted
    parts.append(capacitor("Cwf", 1400, -300, "fb", "100f"))
    parts.append(capacitor("Cwo", 1520, -300, "vout", "500f"))
    parts.append(capacitor("Cwp", 1640, -300, "vout", "260f"))
    return "".join(parts)


if __name__ == "__main__":
    sys.stdout.write(schematic())
