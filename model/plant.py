"""The analog part as the logic sees it, at one corner. cpl_strong does not move the frequency here."""
import copy
import json
import math
from dataclasses import dataclass
from itertools import accumulate
from pathlib import Path

import numpy as np
try:
    # what np.interp calls for real data, without its checks (numpy 2); the same numbers as np.interp
    from numpy._core.multiarray import interp as _interp
except ImportError:  # another numpy: the public function, slower, the same results
    _interp = np.interp

from model import edge

CP_SCALE = (240 / 300, 1.0, 375 / 300, 465 / 300)   # cp_code 00..11 over the fitted code 01
R_PRE_SHARE = 6 / 14          # preset arms: 8 units to vdd, 6 to vss, the filter R is 8 units
ORD_FORWARD = 0b000
ORD_WRONG = 0b010             # forward 135-degree mode (the sampler's table); backward 45 reads 111
ORD_STOPPED = 0b111
WIDE_DELAY = 0.1e-9           # wide after the reference edge (assumed clock-to-output)
H_MAX = 5e-9                  # longest interval with no event
GRID = 9                      # points an interval for the phase integral
_U = np.linspace(0.0, 1.0, GRID)
_UL = _U.tolist()
MODES = ("forward", "wrong", "dead")

KEYS = ("corner", "vdd", "v_pre", "f_pre_ghz", "band_lock", "lock_curve", "pump", "pump_node", "r_kohm", "c1_pf",
        "c2_pf", "reset_ps", "cut_ns", "div_delay_ps", "bias_start_ns", "ring_start_ns", "forward", "ord_stop_ns")


_SAME = (int, float, bool, str, type(None))   # copy.copy gives these back as they are


class PlantError(ValueError):
    pass


def _copy(x):
    """copy.copy(x), faster for the plain values and lists of the state."""
    if type(x) in _SAME:
        return x
    if type(x) is list:
        return x[:]
    return copy.copy(x)


def _current(pump, v, up, dn):
    """pump.current(v, up, dn) (edge.Pump), the same float operations."""
    i = float(_interp(v, pump.v, pump.i_leak))
    if up:
        i += float(_interp(v, pump.v, pump.i_up))
    if dn:
        i -= float(_interp(v, pump.v, pump.i_dn))
    return i


def _c_node(pump, v, up, dn):
    """pump.c_node(v, up, dn) (edge.Pump), the same float operations."""
    c = 0.0
    if up:
        c += float(_interp(v, pump.v_node, pump.c_up))
    if dn:
        c += float(_interp(v, pump.v_node, pump.c_dn))
    return c


def _time(e):
    return e[0]


def _open(up, dn, t_up, t_dn):
    """The earlier of the open UP and DN pulses' starts (None: none open)."""
    if not (up or dn):
        return None
    if t_up is None:
        return t_dn
    if t_dn is None or not t_dn < t_up:
        return t_up
    return t_dn


@dataclass
class Controls:
    bias_en: int = 0
    tail_en: int = 0
    cpl_strong: int = 1
    band: int = 8
    cp_en: int = 0
    pre: int = 1
    cp_code: int = 1
    arm: int = 0


def load(path):
    """A parameter set from a JSON file; a missing, garbled or incomplete file fails."""
    path = Path(path)
    if not path.is_file():
        raise PlantError(f"no parameter file {path}")
    try:
        d = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise PlantError(f"garbled parameter file {path}: {e}") from e
    check(d)
    return d


def check(d):
    """Every key present and every figure finite and of the right shape; raises PlantError."""
    if not isinstance(d, dict):
        raise PlantError("a parameter set is a JSON object")
    missing = [k for k in KEYS if k not in d]
    if missing:
        raise PlantError(f"parameter set lacks {', '.join(missing)}")
    try:
        f_pre = np.asarray(d["f_pre_ghz"], float)
        lc = d["lock_curve"]
        edge.Tuning(np.asarray(lc["v"], float), np.asarray(lc["f_ghz"], float) * 1e9)
        pu, pn = d["pump"], d["pump_node"]
        edge.Pump(pu["v"], np.asarray(pu["i_up_ua"], float) * 1e-6, np.asarray(pu["i_dn_ua"], float) * 1e-6,
                  np.asarray(pu["i_leak_na"], float) * 1e-9, pn["v"], np.asarray(pn["c_up_pf"], float) * 1e-12,
                  np.asarray(pn["c_dn_pf"], float) * 1e-12)
        scalars = {k: float(d[k]) for k in ("vdd", "v_pre", "r_kohm", "c1_pf", "c2_pf", "reset_ps", "cut_ns",
                                             "div_delay_ps", "bias_start_ns", "ring_start_ns", "ord_stop_ns")}
        band = d["band_lock"]
    except (KeyError, TypeError, ValueError, edge.ModelError) as e:
        raise PlantError(f"garbled parameter set: {e}") from e
    if f_pre.shape != (16,) or not np.all(np.isfinite(f_pre)) or np.any(np.diff(f_pre) >= 0):
        raise PlantError("f_pre_ghz: sixteen bands whose frequencies fall as the code rises")
    if not all(math.isfinite(x) and x > 0 for x in scalars.values()):
        raise PlantError(f"a figure is not positive: {scalars}")
    if not isinstance(band, int) or not 0 <= band < 16:
        raise PlantError(f"band_lock {band} is not a band code")
    if d["forward"] not in (0, 1):
        raise PlantError("forward is 0 or 1")


def params_from_fit(fit, startup, source="model bench, live fit"):
    """The same parameter set from a live Fit of benches/model.py and start-up figures.

    startup: dict with bias_start_ns, ring_start_ns, forward and ord_stop_ns (and where each came from).
    """
    p = fit.pump
    d = {
        "generated": source,
        "corner": fit.corner,
        "vdd": float(fit.vdd),
        "v_pre": float(fit.v_pre),
        "f_pre_ghz": [float(f) / 1e9 for f in fit.f_pre],
        "band_lock": int(fit.band),
        "lock_curve": {"v": [float(x) for x in fit.tuning.v], "f_ghz": [float(f) / 1e9 for f in fit.tuning.f]},
        "pump": {"v": [float(x) for x in p.v], "i_up_ua": [float(x) * 1e6 for x in p.i_up],
                 "i_dn_ua": [float(x) * 1e6 for x in p.i_dn], "i_leak_na": [float(x) * 1e9 for x in p.i_leak]},
        "pump_node": {"v": [float(x) for x in p.v_node], "c_up_pf": [float(x) * 1e12 for x in p.c_up],
                      "c_dn_pf": [float(x) * 1e12 for x in p.c_dn]},
        "r_kohm": fit.r / 1e3,
        "c1_pf": fit.c1 * 1e12,
        "c2_pf": fit.blocks.c2 * 1e12,
        "reset_ps": fit.t_reset * 1e12,
        "cut_ns": fit.t_cut * 1e9,
        "div_delay_ps": fit.div_delay * 1e12,
        "vlock_v": float(fit.vlock),
        "kvco_mhz_v": fit.kvco / 1e6,
    }
    for k in ("bias_start_ns", "ring_start_ns", "forward", "ord_stop_ns"):
        if k not in startup:
            raise PlantError(f"start-up figures lack {k}")
        d[k] = startup[k]
    d["sources"] = dict(startup.get("sources", {}))
    check(d)
    return d


def startup_figures(d):
    """The start-up figures of a parameter set (a tests/cases file of the same corner), for params_from_fit
    where the run at hand has no start-up bench; says where they came from."""
    out = {k: d[k] for k in ("bias_start_ns", "ring_start_ns", "forward", "ord_stop_ns")}
    out["sources"] = {"start-up figures": "taken from the parameter set " + str(d.get("generated", "given"))}
    return out


class Plant:
    """The analog part, advanced a step at a time; `starts` lists the mode of each ring start in turn."""

    def __init__(self, d, starts=(), leak=0.0):
        check(d)
        self.d = d
        self.vdd = float(d["vdd"])
        self.v_pre = float(d["v_pre"])
        lc = d["lock_curve"]
        lock = edge.Tuning(np.asarray(lc["v"], float), np.asarray(lc["f_ghz"], float) * 1e9)
        self.v_grid = np.linspace(0.0, self.vdd, 3601)
        self.f_grid = np.asarray(lock.freq(self.v_grid), float)
        self.f_shift = np.asarray(d["f_pre_ghz"], float) * 1e9 - float(lock.freq(self.v_pre))
        pu, pn = d["pump"], d["pump_node"]
        self.pumps = [edge.Pump(pu["v"], np.asarray(pu["i_up_ua"], float) * 1e-6 * k,
                                np.asarray(pu["i_dn_ua"], float) * 1e-6 * k, np.asarray(pu["i_leak_na"], float) * 1e-9,
                                pn["v"], np.asarray(pn["c_up_pf"], float) * 1e-12,
                                np.asarray(pn["c_dn_pf"], float) * 1e-12) for k in CP_SCALE]
        self.b = edge.Blocks(lock, self.pumps[1], d["r_kohm"] * 1e3, d["c1_pf"] * 1e-12, d["c2_pf"] * 1e-12,
                             d["reset_ps"] * 1e-12, d["cut_ns"] * 1e-9, d["div_delay_ps"] * 1e-12)
        self.r_pre = R_PRE_SHARE * self.b.r
        b = self.b
        a = np.array([[-(1 / self.r_pre + 1 / b.r) / b.c2, 1 / (b.r * b.c2)], [1 / (b.r * b.c1), -1 / (b.r * b.c1)]])
        self.pre_lam, self.pre_vec = np.linalg.eig(a)
        self.pre_inv = np.linalg.inv(self.pre_vec)
        self.t_bias = d["bias_start_ns"] * 1e-9
        self.t_ring = d["ring_start_ns"] * 1e-9
        self.t_ord_stop = d["ord_stop_ns"] * 1e-9
        self.default_mode = "forward" if d["forward"] else "wrong"
        self.starts = list(starts)
        for m in self.starts:
            if m not in MODES:
                raise PlantError(f"ring mode {m!r} is not one of {MODES}")
        self.leak = float(leak)       # extra current into vctrl (A), a fault a case asks for
        self.ctl = Controls()
        self.t = 0.0
        self.v = self.vc1 = self.v_pre
        self.cyc = 0.0                # oscillator cycles since the divider's reset
        self.bias_at = None           # bias up from
        self.ring_at = None           # ring runs from (None: not started, math.inf: will not)
        self.mode = None
        self.ord = ORD_STOPPED
        self.ord_at = []              # (t, code) not yet out
        self.pending = []             # divider output edges (t, level) counted, not yet out
        self.up = self.dn = False
        self.t_up = self.t_dn = self.t_clear = None
        self.cut = self.long_seen = False
        self.wide_now = False         # a pulse over t_cut in this reference cycle
        self.ring_kill = False        # a fault: the ring stops and never starts again
        self.held = []                # output edges due after the last step's end

    STATE = ("t", "v", "vc1", "cyc", "bias_at", "ring_at", "mode", "ord", "ord_at", "pending", "up", "dn", "t_up",
             "t_dn", "t_clear", "cut", "long_seen", "wide_now", "ring_kill", "held", "starts", "ctl", "leak")

    def copy(self):
        return copy.deepcopy(self)

    def snapshot(self):
        """The state that a step changes (a cheap copy, to step again from here)."""
        d = self.__dict__
        return {k: _copy(d[k]) for k in self.STATE}

    def restore(self, snap):
        for k, x in snap.items():
            setattr(self, k, _copy(x))

    # frequency and the filter

    def freq(self, v, band):
        return _interp(v, self.v_grid, self.f_grid) + self.f_shift[band]

    def _preset_path(self, v, vc1, i, s):
        """vctrl and C1's voltage at times s under the preset arms and a constant current i (exact)."""
        v_eq = self.v_pre + i * self.r_pre
        c = self.pre_inv @ np.array([v - v_eq, vc1 - v_eq])
        x = self.pre_vec @ (c[:, None] * np.exp(self.pre_lam[:, None] * s))
        return v_eq + x[0], v_eq + x[1]

    def _advance(self, h, i, c2, running):
        """Cycles over the next h, the filter's state at its end, and the cnt and divider edges it counts.

        cycles(s) = integral of f(vctrl(s)) (trapezoids on GRID points); an edge where cycles + cyc reaches a
        multiple of 4: cnt toggles at every one, div at every fourth. The nine points in plain floats, each
        operation as the array form does it (edge._v_of, np.cumsum); exp, interpolation and the preset's matrix
        products stay numpy's.
        """
        if h <= 0:
            return 0.0, (self.v, self.vc1), [], []
        b, v, vc1 = self.b, self.v, self.vc1
        if not running:
            if self.ctl.pre:
                vs, vc1s = self._preset_path(v, vc1, i, np.array([h]))
                return 0.0, (float(vs[-1]), float(vc1s[-1])), [], []
            return 0.0, edge.filter_step(b, v, vc1, i, h, c2), [], []
        s = [h * u for u in _UL]
        if self.ctl.pre:
            vs, vc1s = self._preset_path(v, vc1, i, np.array(s))
            end = (float(vs[-1]), float(vc1s[-1]))
        else:
            # edge._v_of, term by term
            c1 = b.c1
            ct = c1 + c2
            tau = b.r * c1 * c2 / ct
            u_inf = i * b.r * c1 / ct
            q = c1 * vc1 + c2 * v
            a = v - vc1 - u_inf
            e = np.exp(np.array([-x / tau for x in s])).tolist()
            vs = np.array([(q + i * x + c1 * (u_inf + a * y)) / ct for x, y in zip(s, e)])
            end = edge.filter_step(b, v, vc1, i, s[-1], c2)
        sh = float(self.f_shift[self.ctl.band])
        f = [x + sh for x in _interp(vs, self.v_grid, self.f_grid).tolist()]
        dh = h / (GRID - 1)
        cum = [0.0, *accumulate([0.5 * (x + y) * dh for x, y in zip(f[1:], f)])]   # as np.cumsum: in turn
        acc = cum[-1]
        cyc = self.cyc
        k0 = math.floor(cyc / 4) + 1
        k1 = math.floor((cyc + acc) / 4)
        if k1 < k0:
            return acc, end, [], []
        t = self.t
        ts = [t + x for x in _interp([4.0 * k - cyc for k in range(k0, k1 + 1)], cum, s).tolist()]
        cnt = [(tk, "cnt_clk", 1 - (k & 1)) for k, tk in enumerate(ts, k0)]
        dd = b.div_delay
        div = [(tk + dd, 1 if k % 8 == 0 else 0) for k, tk in enumerate(ts, k0) if k % 4 == 0]
        return acc, end, cnt, div

    # controls

    def _next_mode(self):
        if self.ring_kill:
            return "dead"
        return self.starts.pop(0) if self.starts else self.default_mode

    def _ring_stop(self, t):
        if self.ring_at is not None and self.ring_at <= t and self.mode != "dead":
            self.ord_at = [(t + self.t_ord_stop, ORD_STOPPED)]
        elif self.ring_at is not None and self.ring_at > t:
            self.ord_at = []
        self.ring_at = None
        self.mode = None

    def set_controls(self, ctl):
        """New control levels from now on (the logic changes them at its clock edges)."""
        t, old = self.t, self.ctl
        if ctl.bias_en and not old.bias_en:
            self.bias_at = t + self.t_bias
        if not ctl.bias_en:
            self.bias_at = None
        running = ctl.bias_en and ctl.tail_en
        if not running:
            self._ring_stop(t)
        elif self.ring_at is None:
            # a start: from tail_en with the bias up
            self.mode = self._next_mode()
            t0 = max(t, self.bias_at) + self.t_ring
            self.ring_at = math.inf if self.mode == "dead" else t0
            if self.mode != "dead":
                self.ord_at = [(t0, ORD_FORWARD if self.mode == "forward" else ORD_WRONG)]
        self.ctl = Controls(**vars(ctl))

    def stop_ring(self):
        """A fault: the ring stops now and every later start is dead."""
        self.ring_kill = True
        self._ring_stop(self.t)

    # the step

    def run(self, t_end, t_ref=()):
        """Advance to t_end under the present controls and the reference rising edges t_ref (inside the step).

        Returns the output edges [(t, name, value)] in time order, name one of div_clk, cnt_clk, ord, wide.
        """
        b, ctl = self.b, self.ctl
        pump = self.pumps[ctl.cp_code & 3]
        t_cut, vdd = b.t_cut, self.vdd
        refs = [x for x in sorted(t_ref) if self.t <= x < t_end]
        out = []
        while self.t < t_end:
            t = self.t
            ring_at = self.ring_at
            running = ring_at is not None and ring_at <= t
            # the next event: the first smallest of t_end, t + H_MAX, the next reference edge, divider edge, ord
            # change, ring start, detector reset, pulse cut and pump step, in this order
            t_next = t_end
            x = t + H_MAX
            if x < t_next:
                t_next = x
            if refs and refs[0] < t_next:
                t_next = refs[0]
            if self.pending and self.pending[0][0] < t_next:
                t_next = self.pending[0][0]
            if self.ord_at and self.ord_at[0][0] < t_next:
                t_next = self.ord_at[0][0]
            if ring_at is not None and ring_at > t and ring_at < t_next:
                t_next = ring_at
            if self.t_clear is not None and self.t_clear < t_next:
                t_next = self.t_clear
            up, dn, cut = self.up, self.dn, self.cut
            t_open = _open(up, dn, self.t_up, self.t_dn)
            if t_open is not None and not self.long_seen and self.t_clear is None:
                x = t_open + t_cut
                if x < t_next:
                    t_next = x
            up_on = bool(ctl.cp_en and up and not cut)
            dn_on = bool(ctl.cp_en and dn and not cut)
            i = _current(pump, self.v, up_on, dn_on) + self.leak
            c2 = b.c2 + _c_node(pump, self.v, up_on, dn_on)
            if ctl.cp_en and (up or dn) and not cut:
                x = t + edge.PUMP_STEP
                if x < t_next:
                    t_next = x
            if t > t_next:
                t_next = t
            h = t_next - t

            # the oscillator's phase over the interval; a divider output due inside it ends the interval there
            cyc, end, cnt, div = self._advance(h, i, c2, running)
            if div:
                early = min((x for x, _ in div if x < t_next), default=None)
                if early is not None:
                    t_next, h = early, early - t
                    cyc, end, cnt, div = self._advance(h, i, c2, running)
            out += cnt
            if div:
                self.pending = sorted(self.pending + div)
            self.cyc += cyc
            v, self.vc1 = end
            self.v = min(max(v, 0.0), vdd)
            self.t = t = t_next

            # events at t
            if self.t_clear is not None and t >= self.t_clear:
                self.up = self.dn = self.cut = self.long_seen = False
                self.t_up = self.t_dn = self.t_clear = None
            t_open = _open(self.up, self.dn, self.t_up, self.t_dn)
            if t_open is not None and not self.long_seen and self.t_clear is None and t >= t_open + t_cut:
                self.long_seen = self.wide_now = True
                if ctl.arm:
                    self.cut = True
            while self.ord_at and self.ord_at[0][0] <= t:
                _, code = self.ord_at.pop(0)
                if code != self.ord:
                    self.ord = code
                    out.append((t, "ord", code))
            if refs and t >= refs[0]:
                refs.pop(0)
                out.append((t + WIDE_DELAY, "wide", int(self.wide_now)))
                # a pulse still open and already over t_cut makes the new cycle wide too
                self.wide_now = t_open is not None and self.t_clear is None and t >= t_open + t_cut
                if not self.up and self.t_clear is None:
                    self.up, self.t_up = True, t
                    self._set_clear()
            while self.pending and t >= self.pending[0][0]:
                _, level = self.pending.pop(0)
                out.append((t, "div_clk", level))
                if level and not self.dn and self.t_clear is None:
                    self.dn, self.t_dn = True, t
                    self._set_clear()
        out = sorted(self.held + out, key=_time)
        self.held = [e for e in out if e[0] >= t_end]
        return [e for e in out if e[0] < t_end]

    def _set_clear(self):
        if self.up and self.dn and self.t_clear is None:
            self.t_clear = self.t + self.b.t_reset
