"""Return ratios of known poles and zeros, with their exact unity-gain frequency and phase margin."""

import math

import numpy as np

# ngspice's "ac dec 20 1 100meg", as in the loop bench and the model's block deck
FREQUENCY = np.logspace(0, 8, 161)


def response(a0, poles, zeros=(), frequency=FREQUENCY):
    s = 1j * np.asarray(frequency, dtype=float)
    t = a0 * np.ones_like(s)
    for pole in poles:
        t = t / (1 + s / pole)
    for zero in zeros:
        t = t * (1 + s / zero)
    return t


def unity_frequency(a0, poles, zeros=()):
    """Bisection in log f on |T| = 1, for loops whose |T| falls monotonically."""
    low, high = 0.0, 9.0
    for _ in range(200):
        middle = (low + high) / 2
        gain = abs(response(a0, poles, zeros, [10 ** middle])[0])
        low, high = (middle, high) if gain > 1 else (low, middle)
    return 10 ** low


def margin(frequency, poles, zeros=()):
    lag = sum(math.atan(frequency / pole) for pole in poles)
    lead = sum(math.atan(frequency / zero) for zero in zeros)
    return 180 - math.degrees(lag - lead)
