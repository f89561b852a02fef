import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

# gauss-legendre nodes for the phase integral over one interval
_GL_X, _GL_W = np.polynomial.legendre.leggauss(8)
PUMP_STEP = 0.2e-9        # longest interval while the pump drives vctrl: its current is taken at the interval's start


class ModelError(ValueError):
    pass


class Tuning:
    """f(vctrl) of one band: a monotone cubic through the measured points, flat beyond the end points."""

    def __init__(self, v, f):
        v = np.asarray(v, float)
        f = np.asarray(f, float)
        if v.ndim != 1 or v.size < 3 or v.shape != f.shape or not np.all(np.isfinite(v + f)):
            raise ModelError("tuning curve needs three or more finite (vctrl, f) points")
        if np.any(np.diff(v) <= 0):
            raise ModelError("tuning curve: vctrl must rise")
        if np.any(f <= 0):
            raise ModelError("tuning curve: a frequency is not positive")
        self.v, self.f = v, f
        self._f = PchipInterpolator(v, f, extrapolate=False)
        self._df = self._f.derivative()

    def freq(self, v):
        return self._f(np.clip(v, self.v[0], self.v[-1]))

    def kvco(self, v):
        """Gain (Hz/V); zero beyond the measured span."""
        v = np.asarray(v, float)
        inside = (v >= self.v[0]) & (v <= self.v[-1])
        return np.where(inside, self._df(np.clip(v, self.v[0], self.v[-1])), 0.0)

    def vctrl_at(self, f):
        """vctrl where the curve meets f; None where it never does."""
        if not (self.f.min() <= f <= self.f.max()):
            return None
        k = int(np.nonzero((self.f[:-1] - f) * (self.f[1:] - f) <= 0)[0][0])
        if self.f[k] == f:
            return float(self.v[k])
        return float(brentq(lambda x: float(self.freq(x)) - f, self.v[k], self.v[k + 1], xtol=1e-7))


class Pump:
    """UP and DN currents (A, both positive) and the leakage into vctrl with both off, as functions of vctrl.

    c_up, c_dn (F, over v_node): the source's (sink's) own node, on vctrl only while its switch steers it there.
    That node follows vctrl through the switch during a pulse and leaves with its charge when the switch turns
    off, so a pulse that moves vctrl delivers less than its current times its width.
    """

    def __init__(self, v, i_up, i_dn, i_leak, v_node=(0.0, 1.0), c_up=(0.0, 0.0), c_dn=(0.0, 0.0)):
        self.v = np.asarray(v, float)
        self.i_up = np.asarray(i_up, float)
        self.i_dn = np.asarray(i_dn, float)
        self.i_leak = np.asarray(i_leak, float)
        n = self.v.size
        if n < 2 or any(a.shape != (n,) for a in (self.i_up, self.i_dn, self.i_leak)):
            raise ModelError("pump tables need equal arrays of two or more points")
        if np.any(np.diff(self.v) <= 0) or not np.all(np.isfinite(self.i_up + self.i_dn + self.i_leak)):
            raise ModelError("pump tables: vctrl must rise and every current be finite")
        for name in ("i_up", "i_dn"):
            i = getattr(self, name)
            # a source or sink runs out of headroom at its rail: zero there, never the wrong way
            if np.max(i) <= 0 or np.min(i) < -0.01 * np.max(i):
                raise ModelError(f"pump tables: {name} flows the wrong way")
            setattr(self, name, np.maximum(i, 0.0))
        self.v_node = np.asarray(v_node, float)
        self.c_up = np.asarray(c_up, float)
        self.c_dn = np.asarray(c_dn, float)
        m = self.v_node.size
        if m < 2 or self.c_up.shape != (m,) or self.c_dn.shape != (m,) or np.any(np.diff(self.v_node) <= 0):
            raise ModelError("pump node capacitances need equal arrays over a rising vctrl")
        if not np.all(np.isfinite(self.c_up + self.c_dn)) or np.any(self.c_up < 0) or np.any(self.c_dn < 0):
            raise ModelError("pump node capacitances must be finite and not negative")

    def current(self, v, up, dn):
        """Net current into vctrl (A)."""
        i = float(np.interp(v, self.v, self.i_leak))
        if up:
            i += float(np.interp(v, self.v, self.i_up))
        if dn:
            i -= float(np.interp(v, self.v, self.i_dn))
        return i

    def c_node(self, v, up, dn):
        """Capacitance that the steered source and sink nodes add on vctrl (F)."""
        c = 0.0
        if up:
            c += float(np.interp(v, self.v_node, self.c_up))
        if dn:
            c += float(np.interp(v, self.v_node, self.c_dn))
        return c

    def icp(self, v):
        """Mean of UP and DN at v (A)."""
        return 0.5 * (float(np.interp(v, self.v, self.i_up)) + float(np.interp(v, self.v, self.i_dn)))


@dataclass(frozen=True)
class Blocks:
    tuning: Tuning
    pump: Pump
    r: float              # filter R (ohm)
    c1: float             # filter C1 (F)
    c2: float             # shunt C on vctrl in total (F): filter, varactors, pump
    t_reset: float        # detector reset pulse (s)
    t_cut: float          # armed detector: an UP or DN pulse is cut after this (s)
    div_delay: float      # divider clock-to-output delay (s)
    n: int = 32           # feedback division
    n_cnt: int = 8        # cnt: the divider's /8 node

    def __post_init__(self):
        for name in ("r", "c1", "c2", "t_reset", "t_cut"):
            x = getattr(self, name)
            if not (math.isfinite(x) and x > 0):
                raise ModelError(f"{name} must be positive, got {x}")
        if not (math.isfinite(self.div_delay) and self.div_delay >= 0):
            raise ModelError(f"div_delay must not be negative, got {self.div_delay}")


def filter_step(b, v, vc1, i, h, c2=None):
    """Exact advance of the filter by h under a constant current i into vctrl: (v, vc1).

    Q = C1 vc1 + C2 v rises as i h; u = v - vc1 relaxes to i R C1 / (C1 + C2) with tau = R C1 C2 / (C1 + C2).
    """
    c2 = b.c2 if c2 is None else c2
    ct = b.c1 + c2
    tau = b.r * b.c1 * c2 / ct
    u_inf = i * b.r * b.c1 / ct
    q = b.c1 * vc1 + c2 * v + i * h
    u = u_inf + (v - vc1 - u_inf) * math.exp(-h / tau)
    return (q + b.c1 * u) / ct, (q - c2 * u) / ct


def _v_of(b, v, vc1, i, s, c2=None):
    """vctrl at times s (array) into an interval with constant current i and shunt capacitance c2."""
    c2 = b.c2 if c2 is None else c2
    ct = b.c1 + c2
    tau = b.r * b.c1 * c2 / ct
    u_inf = i * b.r * b.c1 / ct
    q = b.c1 * vc1 + c2 * v
    return (q + i * s + b.c1 * (u_inf + (v - vc1 - u_inf) * np.exp(-s / tau))) / ct


def cycles(b, v, vc1, i, h, c2=None):
    """Oscillator cycles over an interval of length h: the integral of f(vctrl(t))."""
    if h <= 0:
        return 0.0
    s = 0.5 * h * (_GL_X + 1)
    return float(0.5 * h * np.sum(_GL_W * b.tuning.freq(_v_of(b, v, vc1, i, s, c2))))


@dataclass
class State:
    t: float
    v: float              # vctrl (V)
    vc1: float            # C1's voltage (V)
    phase: float          # oscillator cycles since the divider's last count; it counts at phase = n
    pending: tuple = ()   # divider output edges already counted, not yet out (delay)
    up: bool = False      # detector flip-flops
    dn: bool = False


@dataclass
class Run:
    t_ref: np.ndarray     # reference edges given
    t_div: np.ndarray     # divider output edges
    wide: list            # reference cycles (index of the edge that opened them) with a pulse over t_cut
    trace: np.ndarray     # (t, vctrl, total oscillator cycles) at every event
    state: State

    def count(self, t0, t1, n_cnt=8):
        """cnt edges (oscillator cycles / n_cnt) between t0 and t1."""
        c = np.interp([t0, t1], self.trace[:, 0], self.trace[:, 2])
        return int(math.floor(c[1] / n_cnt) - math.floor(c[0] / n_cnt))


def simulate(b, s, t_ref, t_stop, arm=False, max_div=None):
    """Run the loop from state s under reference edges t_ref until t_stop (or max_div divider edges)."""
    t_ref = np.asarray(t_ref, float)
    if t_ref.ndim != 1 or np.any(np.diff(t_ref) <= 0):
        raise ModelError("reference edges must rise")
    t, v, vc1, ph = s.t, s.v, s.vc1, s.phase
    up, dn = s.up, s.dn
    pending = sorted(s.pending)
    t_up = t if up else None
    t_dn = t if dn else None
    t_clear = None
    cut = long_seen = False
    total = 0.0
    k_ref = int(np.searchsorted(t_ref, t, side="left"))
    divs, wide, trace = [], [], [(t, v, 0.0)]

    def set_clear():
        nonlocal t_clear
        if up and dn and t_clear is None:
            t_clear = t + b.t_reset

    while t < t_stop and (max_div is None or len(divs) < max_div):
        # known events: reference edge, divider output, reset end, pulse cut
        cands = [t_stop]
        if k_ref < t_ref.size:
            cands.append(t_ref[k_ref])
        if pending:
            cands.append(pending[0])
        if t_clear is not None:
            cands.append(t_clear)
        t_open = min(x for x in (t_up, t_dn) if x is not None) if (up or dn) else None
        if t_open is not None and not long_seen and t_clear is None:
            cands.append(t_open + b.t_cut)
        drive = (up or dn) and not cut
        i = b.pump.current(v, up and not cut, dn and not cut)
        c2 = b.c2 + b.pump.c_node(v, up and not cut, dn and not cut)
        t_next = min(cands)
        if drive:
            t_next = min(t_next, t + PUMP_STEP)
        h = max(t_next - t, 0.0)

        # the oscillator's count inside this interval comes first
        dc = cycles(b, v, vc1, i, h, c2)
        if ph + dc >= b.n:
            need = b.n - ph
            hx = brentq(lambda x: cycles(b, v, vc1, i, x, c2) - need, 0.0, h, xtol=1e-16, rtol=1e-12)
            v, vc1 = filter_step(b, v, vc1, i, hx, c2)
            t += hx
            total += need
            ph = 0.0
            pending.append(t + b.div_delay)
            pending.sort()
            trace.append((t, v, total))
            continue
        v, vc1 = filter_step(b, v, vc1, i, h, c2)
        ph += dc
        total += dc
        t = t_next
        trace.append((t, v, total))

        if t_clear is not None and t >= t_clear:
            up = dn = cut = long_seen = False
            t_up = t_dn = t_clear = t_open = None
        if t_open is not None and not long_seen and t_clear is None and t >= t_open + b.t_cut:
            long_seen = True
            wide.append(max(k_ref - 1, 0))
            if arm:
                cut = True
        if k_ref < t_ref.size and t >= t_ref[k_ref]:
            k_ref += 1
            if not up and t_clear is None:
                up, t_up = True, t
                set_clear()
        if pending and t >= pending[0]:
            pending.pop(0)
            divs.append(t)
            if not dn and t_clear is None:
                dn, t_dn = True, t
                set_clear()

    end = State(t, v, vc1, ph, tuple(pending), up, dn)
    return Run(t_ref, np.array(divs), wide, np.array(trace), end)


def start_state(b, t0, v, vc1, t_ref, t_div0, arm=False):
    """State at t0 (detector cleared) whose first divider output edge falls at t_div0."""
    t_ref = np.asarray(t_ref, float)
    t_count = t_div0 - b.div_delay
    if t_count <= t0:
        # counted before t0 and still in the divider: the phase since that count, at the start's frequency
        ph = float(b.tuning.freq(v)) * (t0 - t_count)
        return State(t0, v, vc1, min(ph, b.n * 0.999), (t_div0,))

    def first(ph0):
        r = simulate(b, State(t0, v, vc1, ph0), t_ref, t_div0 + 2 * b.n / float(b.tuning.f.min()), arm=arm,
                     max_div=1)
        if not r.t_div.size:
            raise ModelError("start_state: no divider edge within two divider periods")
        return r.t_div[0] - t_div0

    lo, hi = 0.0, b.n * (1 - 1e-9)
    if first(lo) < 0 or first(hi) > 0:
        raise ModelError("start_state: the first divider edge can't be placed there")
    return State(t0, v, vc1, brentq(first, lo, hi, xtol=1e-10))


def phase_errors(t_ref, t_div, k0=0, n=None):
    """e_k = t_div,k - t_ref,k by index, from reference edge k0 (divider edges counted from the first)."""
    t_ref = np.asarray(t_ref, float)[k0:]
    t_div = np.asarray(t_div, float)
    m = min(t_ref.size, t_div.size) if n is None else n
    if t_ref.size < m or t_div.size < m or m < 2:
        raise ModelError(f"phase_errors: {t_ref.size} reference and {t_div.size} divider edges, need {m}")
    return t_div[:m] - t_ref[:m]


def agree_pct(e_model, e_ref):
    """Largest gap between two phase-error sequences, as a share of the reference run's own correction (%).

    max_k |e_model,k - e_ref,k| / |e_ref,0 - e_ref,last| x 100.
    """
    a = np.asarray(e_model, float)
    x = np.asarray(e_ref, float)
    if a.shape != x.shape or a.ndim != 1 or a.size < 2 or not np.all(np.isfinite(a + x)):
        raise ModelError("agree_pct needs two equal, finite sequences of two or more errors")
    corr = abs(x[0] - x[-1])
    if corr < 1e-12:
        raise ModelError("agree_pct: the reference run makes no correction to compare against")
    return float(np.max(np.abs(a - x)) / corr * 100.0)
