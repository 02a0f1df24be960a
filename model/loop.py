"""Small-signal loop of ventrack, broken at FB, from the parameters of its blocks."""

from dataclasses import dataclass, fields

import numpy as np
from scipy.optimize import brentq

# on the benches
CO = 1e-6
ESR = 10e-3


@dataclass
class Blocks:
    """Block parameters at one load's operating point, in SI units."""

    load: float      # A
    a1: float        # stage 1 gain, FB to OUT1
    p1: float        # OUT1 pole, Hz
    gm2: float       # stage 2, OUT1 to GATE current
    r2: float        # GATE to ground, core alone
    c2: float        # GATE to ground, core alone, Cc left out
    cc: float        # Cc
    rc: float        # Mc with Rp across it
    cbp: float       # Cc bottom plate and Mc's channel
    gmp: float       # pass device
    ro: float
    cgs: float       # pass gate to VIN
    cgd: float       # pass gate to VOUT
    cdb: float       # pass drain to VIN
    beta: float      # divider
    rdiv: float
    cdiv: float      # divider's own wire load at VOUT
    rfb: float       # divider seen from FB, tap switch included
    cfb: float       # FB to ground: the core's input and the divider's own
    cff: float       # VOUT to FB across the divider's upper part
    vout: float      # operating point, V
    vgate: float

    def check(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if not np.isfinite(value):
                raise ValueError(f"block parameter {field.name} is {value} at {self.load * 1e3:g} mA")


def divider_gain(p, s):
    """FB over VOUT: the divider's ratio, Cff's lead across the upper part, and FB's own capacitance."""
    return p.beta * (1 + s * p.rfb / p.beta * p.cff) / (1 + s * p.rfb * (p.cff + p.cfb))


def nodes(p, s):
    """Z2 at GATE and Zo at VOUT."""
    # GATE: r2 and c2 of the core, the branch Rc || Cbp then Cc, the pass gate
    branch = 1 / (1 / (s * p.cc) + 1 / (1 / p.rc + s * p.cbp))
    y_gate = 1 / p.r2 + s * (p.c2 + p.cgs) + branch

    # VOUT: pass device, divider, Co with its ESR
    y_out = 1 / p.ro + 1 / p.rdiv + s * (p.cdb + p.cdiv) + 1 / (ESR + 1 / (s * CO))

    # Cgd couples the two nodes, so they are solved together
    zo = 1 / (y_out + s * p.cgd)
    z2 = 1 / (y_gate + s * p.cgd * (1 + (p.gmp - s * p.cgd) * zo))
    return z2, zo


def loop_gain(p, frequency):
    """T(s) = beta(s) * A1(s) * gm2 * Z2(s) * (gmp - s Cgd) * Zo(s), positive at DC, with
    beta(s) = beta * (1 + s Rup Cff) / (1 + s Rfb (Cff + Cfb)) and Rup = Rfb / beta."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    a1 = p.a1 / (1 + s / (2 * np.pi * p.p1))
    z2, zo = nodes(p, s)
    return divider_gain(p, s) * a1 * p.gm2 * z2 * (p.gmp - s * p.cgd) * zo


def dc_loop_gain(p):
    """T0 = beta * A1 * gm2 * r2 * gmp * (ro || Rdiv)."""
    return p.beta * p.a1 * p.gm2 * p.r2 * p.gmp / (1 / p.ro + 1 / p.rdiv)


def unity_gain(p, frequency=np.logspace(0, 8, 801)):
    """fu, where |T| first falls through 1, and the phase margin there."""
    t = loop_gain(p, frequency)
    phase = np.unwrap(np.angle(t))
    if abs(phase[0]) >= np.pi / 2:
        raise ValueError(f"T has phase {np.degrees(phase[0]):.1f} deg at {frequency[0]:g} Hz, not near positive real")

    below = np.nonzero(np.abs(t) <= 1)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError(f"|T| does not fall through 1 between {frequency[0]:g} and {frequency[-1]:g} Hz")
    k = below[0]

    def log_gain(log_f):
        return np.log(abs(loop_gain(p, [10 ** log_f])[0]))

    fu = 10 ** brentq(log_gain, np.log10(frequency[k - 1]), np.log10(frequency[k]), xtol=1e-9)
    step = np.angle(loop_gain(p, [fu])[0] / t[k - 1])
    return fu, 180 + np.degrees(phase[k - 1] + step)


def phase_split(p, fu):
    """The phase margin at fu, split into the lag of each part of the loop, in degrees.

    The tracking part is the loop with GATE reduced to r2 and the Mc-Cc branch and VOUT to
    ro, the divider and Co: two integrators and the tracking zero. Each other part is what
    the full loop loses against it (a lag is negative), so the parts add up to the margin.
    """
    s = 2j * np.pi * fu

    def phase(value):
        return float(np.degrees(np.angle(value)))

    branch = 1 / (1 / (s * p.cc) + p.rc)
    z2_ideal = 1 / (1 / p.r2 + branch)
    zo_ideal = 1 / (1 / p.ro + 1 / p.rdiv + 1 / (ESR + 1 / (s * CO)))
    z2, zo = nodes(p, s)

    parts = {
        "tracking": 180 + phase(z2_ideal * zo_ideal),
        "gate": phase(z2 / z2_ideal),
        "out1": phase(1 / (1 + s / (2 * np.pi * p.p1))),
        "fb": phase(divider_gain(p, s)),
        "cgd_zero": phase(p.gmp - s * p.cgd),
        "vout": phase(zo / zo_ideal),
    }
    # angles of -180 and beyond wrap; the margin is the sum, brought back near the tracking part
    total = sum(parts.values())
    parts["margin"] = total - 360 * round((total - parts["tracking"]) / 360)
    return parts
