import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq


@dataclass(frozen=True)
class LoopParams:
    icp: float        # pump current (A)
    r: float          # filter R (ohm)
    c1: float         # filter C1 (F), in series with R
    c2: float         # shunt C on vctrl in total (F): the filter's own and the varactors' load
    kvco: float       # oscillator gain at the lock point (Hz/V)
    n: int = 32       # feedback division


def z_filter(s, p):
    """Filter impedance seen by the pump (ohm)."""
    return (1 + s * p.r * p.c1) / (s * (p.c1 + p.c2) * (1 + s * p.r * p.c1 * p.c2 / (p.c1 + p.c2)))


def open_loop(f, p):
    """G(j 2 pi f): detector Icp / 2 pi, filter, oscillator 2 pi Kvco / s, divider 1 / N."""
    s = 2j * math.pi * np.asarray(f, float)
    return p.icp * p.kvco * z_filter(s, p) / (s * p.n)


def closed_loop(f, p):
    """Output phase over reference phase: N G / (1 + G)."""
    g = open_loop(f, p)
    return p.n * g / (1 + g)


def error_tf(f, p):
    """Output phase over the oscillator's own phase: 1 / (1 + G)."""
    return 1 / (1 + open_loop(f, p))


def unity_gain(p):
    """Frequency (Hz) where |G| = 1."""
    return brentq(lambda f: abs(open_loop(f, p)) - 1.0, 1e3, 1e10, xtol=1e-3)


def phase_margin(p):
    """(unity-gain frequency Hz, phase margin deg)."""
    fc = unity_gain(p)
    return fc, 180.0 + math.degrees(np.angle(open_loop(fc, p)))


def bandwidth(p):
    """Closed-loop -3 dB frequency (Hz): |G / (1 + G)| falls through 1 / sqrt 2 (searched above its peak)."""
    f = np.logspace(3, 10, 4000)
    h = np.abs(closed_loop(f, p)) / p.n
    k = int(np.argmax(h))
    below = np.nonzero(h[k:] < 1 / math.sqrt(2))[0]
    if not below.size:
        raise ValueError("closed loop never falls 3 dB")
    j = k + int(below[0])
    return brentq(lambda x: abs(closed_loop(x, p)) / p.n - 1 / math.sqrt(2), f[j - 1], f[j], xtol=1e-3)
