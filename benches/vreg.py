"""Regulator bench: lecor_vreg alone at the corner, for the vddo use (no, light and full load) and its vref_f output.

Loads: vout carries the four tanks' decoupling (N_TANKS kit MIM capacitors as in lecor_tank, ~1.6 pF) at every
load and sinks a current (0, I_LIGHT or I_FULL, 17 mA: above the oscillator's largest load over corners and crossings,
16.1 mA at ff_hot_lv; a current source, which the tanks' tails are); vref_f a resistor
of R_REF_F (the varactor taps' ladders, about 0.1 mA) at light and full load, nothing at no load. Figures, in the
order printed (the regulator's state first, its loop gains last, each measured on its own):
- vout_v, vref_f_v: dc at the corner's vdd, full load; vout_noload_v, vref_f_noload_v at no load.
- iq_ua: supply current with en on and no load on either output; ioff_ua: with en off; idd_full_ma: at full load.
- dropout_v: a dc sweep of vdd at full load; the lowest vdd at which vout is still within DROP_FRAC of its value at
  the corner's vdd, less vout there. vout_171_v: vout at vdd = 1.71 V, full load.
- psrr_db, psrr_ref_db: -20 log10 |v(out) / v(vdd)| at 1 MHz (AC run, 1 V on vdd), the worst of the three loads,
  for vout and for vref_f, and each load's own (psrr_{load}_db, psrr_ref_{load}_db); the whole curves, 10 kHz to
  100 MHz, go to psrr.csv in the run's folder, and psrr_min_{load}_db is the least of vout's over that band.
- start-up: four copies from en's rising edge at T_EN: en alone with the supply already up ("step") and the supply
  ramping up together with en over T_RAMP ("ramp"), each at no and full load. overshoot_pct: the worst of
  100 (peak of vout after T_EN / its final value - 1), each case's own as overshoot_{case}_{load}_pct.
  settle_us: the worst time from T_EN until vout stays within SETTLE_FRAC of its final value; settle_ref_us the
  same for vref_f; each case's own as settle_{case}_{load}_us and settle_ref_{case}_{load}_us.
- pm_deg: the least phase margin of both loops (the main loop, ota xa1 into the pass gate, and vref_f's, ota xa2)
  at each load, each by Tian's method at the ota's output (cpbias.py's probe), the probe both ways round; a margin
  is taken into (-180, 180] deg, so a loop past -180 deg reads negative. Each loop's own as pm{loop}_{load}_deg
  with its unity-gain frequency ugf{loop}_{load}_mhz; probe_ways_deg: the largest difference of the probe's two
  ways over the loops with a margin.

A figure the circuit does not have is not printed: a loop gain that never crosses 1 (not above 1 at the grid's
lowest frequency, or never falling to 1), a loop whose phase there is more than 60 deg from 0 (not negative
feedback), an output not settled by the end of its run, vout out of its band at the top of the sweep. A line
"# no value: NAMES: reason" says which and why, a worst of several (pm_deg, settle_us, ...) with any part missing
is not printed either, and a last '#' line lists them all; signoff fails each such row for want of a value.
Exit 0 when every ngspice run ended cleanly and its output read as written, whatever the circuit did; exit 1 when
a run fails (an ngspice error, a time-out, a missing or garbled output file), a measurement's input is garbled, or
the probe's two ways round disagree (a measurement that cannot be trusted).
"""
import csv
import math
import re

import numpy as np

from cpbias import NoMargin, phase_margin, probe_vectors, probed_copy, read_ac, read_print, subckt_block, worst
from cpbias import probe_gain as loop_gain
from lecor_meas import MeasureError, read_wrdata
from lecor_sim import Corner, SimError, deck_text, emit, emit_cost, main_guard, run_many

CELL = "lecor_vreg"
OTA = "lecor_vreg_ota"
LOOPS = (("1", "xa1"), ("2", "xa2"))    # loop, the ota instance whose output is broken: main loop, vref_f's loop
I_FULL = 17e-3                          # vddo: the four coils' centre taps, vb and vbb, 10.6-13.1 mA at the corners, 16.1 mA at the crossing ff_hot_lv
I_LIGHT = 0.5e-3                        # between the two: the least margin at tt lay near 0.5 mA
LOADS = ("no", "light", "full")
R_REF_F = 13e3                          # vref_f into the taps: four 52 k ladders in parallel, about 0.1 mA
C_LOAD = "sky130_fd_pr__cap_mim_m3_1 w=14 l=14"   # each tank's vddo decoupling at its coil's centre tap (~0.4 pF)
N_TANKS = 4
V_LOW = 0.3                             # the load current falls linearly to 0 below this (start from 0 V)
F_PSRR = 1e6
PSRR_BAND = (1e4, 1e8)
AC_GRID = (50, 1e3, 1e10)               # points a decade, from, to
V_AT = 1.71                             # dropout and vout at the lowest supply
SWEEP = (1.2, 1.95, 0.005)              # vdd sweep for the dropout
DROP_FRAC = 0.01
SETTLE_FRAC = 0.01
T_EN = 20e-9                            # en rises at T_EN in 1 ns
T_RAMP = 10e-9                          # the supply and en ramping up together
STARTS = ("step", "ramp")
START_LOADS = ("no", "full")
T_STOP = 6e-6
T_STEP = 1e-9
AGREE_DEG = 0.5
AGREE_PCT = 1.0


# measurements

class NoValue(MeasureError):
    """The circuit has no such figure: a loop gain that never crosses 1, an output that has not settled by the end
    of its run, vout out of its band at the top of the sweep. Not a garbled input (a plain MeasureError)."""


def psrr_at(f, h, f0):
    """Rejection in dB at f0: -20 log10 |h| interpolated on log f; h is the output per volt on the supply."""
    f = np.asarray(f, float)
    h = np.asarray(h, complex)
    if f.ndim != 1 or f.shape != h.shape or f.size < 2:
        raise MeasureError("psrr_at: f and h must be equal arrays of two or more points")
    if not np.all(np.isfinite(f)) or not np.all(np.isfinite(h)) or np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError("psrr_at: f must be positive and rising, h finite")
    if np.any(h == 0):
        raise MeasureError("psrr_at: no signal at the output")
    if not f[0] <= f0 <= f[-1]:
        raise MeasureError(f"psrr_at: {f0:.3g} Hz is outside the grid {f[0]:.3g}-{f[-1]:.3g} Hz")
    db = -20 * np.log10(np.abs(h))
    return float(np.interp(math.log10(f0), np.log10(f), db))


def psrr_min(f, h, band):
    """(least rejection in dB, its frequency) over band = (from, to), which the grid must cover."""
    f = np.asarray(f, float)
    h = np.asarray(h, complex)
    lo, hi = band
    tol = 1 + 1e-9
    if f.size < 2 or f[0] > lo * tol or f[-1] < hi / tol:
        raise MeasureError("psrr_min: the grid does not cover the band")
    m = (f >= lo / tol) & (f <= hi * tol)
    db = np.array([psrr_at(f, h, x) for x in f[m]])
    k = int(np.argmin(db))
    return float(db[k]), float(f[m][k])


def dropout(vdd, vout, vout_nom, frac=DROP_FRAC):
    """Dropout from a dc sweep (vdd rising): at the lowest vdd above which vout stays within frac of vout_nom,
    vdd - vout there (interpolated). Fails when vout is never within, or already is at the sweep's bottom."""
    vdd = np.asarray(vdd, float)
    vout = np.asarray(vout, float)
    if vdd.ndim != 1 or vdd.shape != vout.shape or vdd.size < 3:
        raise MeasureError("dropout: vdd and vout must be equal arrays of three or more points")
    if not np.all(np.isfinite(vdd)) or not np.all(np.isfinite(vout)) or np.any(np.diff(vdd) <= 0):
        raise MeasureError("dropout: vdd must be rising, vout finite")
    if not math.isfinite(vout_nom):
        raise MeasureError("dropout: no nominal vout")
    if not vout_nom > 0:
        raise NoValue(f"dropout: vout is {vout_nom:.4g} V at the corner's vdd, not positive")
    err = np.abs(vout - vout_nom) - frac * vout_nom     # <= 0 inside the band
    inside = err <= 0
    if not inside[-1]:
        raise NoValue(f"dropout: vout is {vout[-1]:.4g} V at the top of the sweep ({vdd[-1]:.3g} V), not within "
                      f"{100 * frac:.3g} % of {vout_nom:.4g} V (its value at the corner's vdd)")
    out = np.nonzero(~inside)[0]
    if out.size == 0:
        raise NoValue(f"dropout: vout is within the band at the bottom of the sweep ({vdd[0]:.3g} V); sweep lower")
    k = int(out[-1])                                    # last point outside; k + 1 is inside
    a = err[k] / (err[k] - err[k + 1])
    v_in = vdd[k] + a * (vdd[k + 1] - vdd[k])
    v_out = vout[k] + a * (vout[k + 1] - vout[k])
    return float(v_in - v_out)


def settle_time(t, y, t0, frac=SETTLE_FRAC, tail=0.1):
    """Time from t0 until y stays within frac of its final value (the mean of the last `tail` of the run).
    No value (NoValue) when the last `tail` of the run is not itself within the band, the final value is 0, or y
    never leaves the band after t0; a garbled input fails (MeasureError)."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 10:
        raise MeasureError("settle_time: t and y must be equal arrays of ten or more points")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(y)) or np.any(np.diff(t) <= 0):
        raise MeasureError("settle_time: t must be rising, y finite")
    if not t[0] <= t0 < t[-1]:
        raise MeasureError("settle_time: t0 is outside the run")
    m_tail = t >= t[-1] - tail * (t[-1] - t0)
    final = float(np.mean(y[m_tail]))
    if final == 0:
        raise NoValue("settle_time: the final value is 0")
    band = frac * abs(final)
    if np.any(np.abs(y[m_tail] - final) > band):
        raise NoValue(f"settle_time: not settled by the end of the run ({t[-1] * 1e6:.3g} us)")
    after = t >= t0
    off = np.nonzero(after & (np.abs(y - final) > band))[0]
    if off.size == 0:
        raise NoValue("settle_time: the output was already settled at t0")
    k = int(off[-1])
    if k + 1 >= t.size:
        raise NoValue(f"settle_time: not settled by the end of the run ({t[-1] * 1e6:.3g} us)")
    # the crossing into the band between k and k + 1
    e0, e1 = abs(y[k] - final) - band, abs(y[k + 1] - final) - band
    a = e0 / (e0 - e1) if e0 != e1 else 1.0
    return float(t[k] + a * (t[k + 1] - t[k]) - t0)


def overshoot_pct(t, y, t0, frac=SETTLE_FRAC, tail=0.1):
    """100 (max of y from t0 on / its final value - 1): the final value is the mean of the last `tail` of the run.
    A rise from below reads about 0, never negative by more than the band. No value (NoValue) when the last `tail`
    is not within frac of its mean or the final value is not positive; a garbled input fails (MeasureError)."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 10:
        raise MeasureError("overshoot_pct: t and y must be equal arrays of ten or more points")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(y)) or np.any(np.diff(t) <= 0):
        raise MeasureError("overshoot_pct: t must be rising, y finite")
    if not t[0] <= t0 < t[-1]:
        raise MeasureError("overshoot_pct: t0 is outside the run")
    m_tail = t >= t[-1] - tail * (t[-1] - t0)
    final = float(np.mean(y[m_tail]))
    if not final > 0:
        raise NoValue(f"overshoot_pct: the final value ({final:.4g}) is not positive")
    if np.any(np.abs(y[m_tail] - final) > frac * final):
        raise NoValue(f"overshoot_pct: not settled by the end of the run ({t[-1] * 1e6:.3g} us)")
    return float(100 * (np.max(y[t >= t0]) / final - 1))


def wrapped_margin(pm):
    """A phase margin in deg taken into (-180, 180]: 376 deg (phase unwrapped upwards) is 16, 190 is -170."""
    if pm is None or not math.isfinite(pm):
        raise MeasureError("wrapped_margin: no margin")
    w = math.fmod(pm + 180.0, 360.0)
    if w <= 0:
        w += 360.0
    return w - 180.0


def loop_margin(f, t):
    """(phase margin deg in (-180, 180], unity-gain frequency Hz) of a loop gain t(f), by cpbias.phase_margin.
    No value (NoValue) when the loop has no margin to take (cpbias.NoMargin: |t| not above 1 at the grid's lowest
    frequency, its phase there more than 60 deg from 0, or |t| never falling to 1 on the grid). A garbled input
    fails (MeasureError)."""
    try:
        pm, fu = phase_margin(f, t)
    except NoMargin as e:
        raise NoValue(str(e)) from e
    return wrapped_margin(pm), fu


def loop_margins(f, gains, agree_deg=AGREE_DEG, agree_pct=AGREE_PCT):
    """Margins of loop gains measured with the probe both ways round: gains {key: (t forward, t reverse)}.

    Returns (pm {key: deg}, ugf {key: Hz}, lacking {key: reason}, disagree deg): a key whose loop has no margin
    both ways round (loop_margin's NoValue) is in lacking alone; disagree is the largest difference of the two ways'
    margins over the keys with one. Fails (MeasureError) when the two ways differ by more than agree_deg or agree_pct
    in ugf, or one way has a margin and the other none."""
    pm, ugf, lacking, disagree = {}, {}, {}, 0.0
    for key, (t_f, t_r) in gains.items():
        res = {}
        for way, t in (("f", t_f), ("r", t_r)):
            try:
                res[way] = loop_margin(f, t)
            except NoValue as e:
                res[way] = str(e)
        a, b = res["f"], res["r"]
        if isinstance(a, str) and isinstance(b, str):
            lacking[key] = a
            continue
        if isinstance(a, str) or isinstance(b, str):
            raise MeasureError(f"{key}: the probe both ways round disagrees: forward {a}; reverse {b}")
        (p_f, u_f), (p_r, u_r) = a, b
        if abs(p_f - p_r) > agree_deg or abs(u_f / u_r - 1) * 100 > agree_pct:
            raise MeasureError(f"{key}: the probe both ways round disagrees: "
                               f"{p_f:.2f} / {p_r:.2f} deg, {u_f / 1e6:.3f} / {u_r / 1e6:.3f} MHz")
        disagree = max(disagree, abs(p_f - p_r))
        pm[key], ugf[key] = p_f, u_f
    return pm, ugf, lacking, disagree


class Figures:
    """The bench's printed figures: emit prints "name = value"; lack prints a '#' line naming figures that have no
    value and why (signoff fails their rows for want of one) and keeps their names for the summary."""

    def __init__(self):
        self.lacking = []

    def emit(self, name, value):
        emit(name, value)

    def lack(self, names, reason):
        names = [names] if isinstance(names, str) else list(names)
        print(f"# no value: {', '.join(names)}: {reason}", flush=True)
        self.lacking += names

    def take(self, names, fn, *args):
        """fn(*args), or None after lack(names, why) when the circuit has no such figure (NoValue)."""
        try:
            return fn(*args)
        except NoValue as e:
            self.lack(names, str(e))
            return None

    def worst(self, name, values, pick, label=str):
        """(key, worst) of values {key: value or None}, emitted as name; with any value missing, (None, None) after
        lack(name): the worst of a part is not the worst."""
        gone = [label(k) for k, v in values.items() if v is None]
        if gone:
            self.lack(name, "no value at " + ", ".join(gone))
            return None, None
        k, v = worst(values, pick)
        self.emit(name, v)
        return k, v

    def summary(self):
        if self.lacking:
            print(f"# figures without a value ({len(self.lacking)}; their rows fail): {', '.join(self.lacking)}",
                  flush=True)


# the cell with its loops broken

def subckt_ports(text, name):
    """The ports of `.subckt name` in a netlist text (parameters left out)."""
    head = subckt_block(text, name)[0].split()
    return [t for t in head[2:] if "=" not in t and t.lower() != "params:"]


def probed_cell(text):
    """lecor_vreg as `lecor_vreg_probed`, each ota's output broken for the probe (cpbias.probed_copy), with as many
    nodes as the ota's own subckt has ports."""
    n_ota = len(subckt_ports(text, OTA))
    if n_ota < 3:
        raise SimError(f"{OTA} has {n_ota} ports; its output is the third")
    return probed_copy(text, CELL, OTA, LOOPS, n_ota)


# decks

def loads(tag, load, out="o", ref="f"):
    """Load lines for one copy: the tanks' decoupling on vout at every load; vout's current sink and vref_f's
    resistor at light and full load."""
    if load not in LOADS:
        raise SimError(f"unknown load {load!r}")
    lines = [f"XCl_{tag} {out}_{tag} 0 {C_LOAD} m={N_TANKS} mult={N_TANKS}"]
    if load == "no":
        return lines
    i = I_FULL if load == "full" else I_LIGHT
    return lines + [f"Bl_{tag} {out}_{tag} 0 I = {i:.6g} * min(1, max(v({out}_{tag}), 0) / {V_LOW})",
                    f"Rl_{tag} {ref}_{tag} 0 {R_REF_F:.6g}"]


def ac_deck(corner, cell_text):
    """One AC run: every loop at every load, the probe both ways, both injections; and at each load a plain copy
    with 1 V ac on its supply (PSRR)."""
    lines = [cell_text, "Vdd vdd 0 {vdd}", "Vh hi 0 {vdd}"]
    probes = []
    for load in LOADS:
        for loop, _ in LOOPS:
            for way in ("f", "r"):
                for inj in ("v", "i"):
                    key = f"{load}{loop}{way}{inj}"
                    brk = []
                    for k, _ in LOOPS:
                        brk += [f"d_{key}", f"l_{key}"] if k == loop else [f"n{k}_{key}", f"n{k}_{key}"]
                    lines.append(f"Xp_{key} vdd 0 hi o_{key} f_{key} " + " ".join(brk) + f" {CELL}_probed")
                    lines += loads(key, load)
                    plus, minus = (f"d_{key}", f"l_{key}") if way == "f" else (f"l_{key}", f"d_{key}")
                    lines.append(f"Vp_{key} {plus} {minus} dc 0 ac {1 if inj == 'v' else 0}")
                    lines.append(f"Ip_{key} 0 {minus} dc 0 ac {1 if inj == 'i' else 0}")
                    probes.append(key)
        key = f"s{load}"
        lines += [f"Vs_{key} vs_{key} 0 dc {{vdd}} ac 1", f"Xs_{key} vs_{key} 0 hi o_{key} f_{key} {CELL}"]
        lines += loads(key, load)
    n, f0, f1 = AC_GRID
    vecs = [v for key in probes for v in probe_vectors(key)]
    vecs += [f"v({x}_s{load})" for load in LOADS for x in ("o", "f")]
    lets, cols = [], []
    for v in vecs:
        tag = re.sub(r"\W", "_", v)
        lets += [f"let re_{tag} = real({v})", f"let im_{tag} = imag({v})"]
        cols += [f"re_{tag}", f"im_{tag}"]
    control = "\n".join([f"ac dec {n} {f0:.4g} {f1:.4g}", *lets, "set wr_singlescale",
                         "wrdata ac.txt " + " ".join(cols)])
    return deck_text(corner, "vreg: loop gains (Tian probes at the ota outputs) and supply rejection",
                     "\n".join(lines), control=control), probes, vecs


DC_VECS = ("v(o_full)", "v(f_full)", "v(o_no)", "v(f_no)", "i(vdd_no)", "i(vdd_off)", "i(vdd_full)")


def dc_deck(corner):
    """Operating points: each load, and en off."""
    lines = ["Vh hi 0 {vdd}"]
    for load in LOADS:
        lines += [f"Vdd_{load} vdd_{load} 0 {{vdd}}", f"X_{load} vdd_{load} 0 hi o_{load} f_{load} {CELL}"]
        lines += loads(load, load)
    lines += ["Vdd_off vdd_off 0 {vdd}", f"X_off vdd_off 0 0 o_off f_off {CELL}"]
    control = "\n".join(["op", "print " + " ".join(DC_VECS) + " > dc.txt"])
    return deck_text(corner, "vreg: operating points", "\n".join(lines), control=control)


def sweep_deck(corner):
    """The vdd sweep at full load, en tied to vdd (a copy of its own: the sweep solves only it)."""
    lines = ["Vsw vsw 0 {vdd}", f"X_sw vsw 0 vsw o_sw f_sw {CELL}"] + loads("sw", "full")
    a, b, c = SWEEP
    control = "\n".join([f"dc Vsw {a} {b} {c}", "set wr_singlescale", "wrdata sweep.txt v(o_sw) v(f_sw)"])
    return deck_text(corner, "vreg: the supply sweep, full load", "\n".join(lines), control=control)


def start_keys():
    return [f"{s}_{load}" for s in STARTS for load in START_LOADS]


def tran_deck(corner):
    """The start-up copies: en rising at T_EN with the supply up (step), or the supply and en ramping up together
    over T_RAMP (ramp); no and full load."""
    lines = ["Vdd vdd 0 {vdd}", f"Ven en 0 pwl 0 0 {T_EN:.4g} 0 {T_EN + 1e-9:.4g} {{vdd}}",
             f"Vramp vramp 0 pwl 0 0 {T_EN:.4g} 0 {T_EN + T_RAMP:.4g} {{vdd}}"]
    vecs = []
    for key in start_keys():
        start, load = key.split("_")
        sup, en = ("vdd", "en") if start == "step" else ("vramp", "vramp")
        lines.append(f"X_{key} {sup} 0 {en} o_{key} f_{key} {CELL}")
        lines += loads(key, load)
        vecs += [f"v(o_{key})", f"v(f_{key})"]
    control = "\n".join([f"tran {T_STEP:.4g} {T_STOP:.4g} 0 {T_STEP:.4g}", "set wr_singlescale",
                         "wrdata tran.txt " + " ".join(vecs)])
    return deck_text(corner, "vreg: start-up from en, and from the supply with en", "\n".join(lines),
                     control=control, options="method=trap")


def report(corner, nets, vecs, f_ac, f_dc, f_sw, f_tr):
    """Measure and print the figures from the four runs' folders: the operating points, the supply sweep, the
    rejection and the start-up first, the loop gains last, each independent of the others."""
    fig = Figures()
    print(f"# full load {I_FULL * 1e3:.0f} mA (vout), {R_REF_F / 1e3:.0f} k (vref_f); light load "
          f"{I_LIGHT * 1e3:.1f} mA; vout carries {N_TANKS} x {C_LOAD} at every load", flush=True)

    dc = read_print(f_dc / "dc.txt", DC_VECS)
    fig.emit("vout_v", dc["v(o_full)"])
    fig.emit("vout_noload_v", dc["v(o_no)"])
    fig.emit("vref_f_v", dc["v(f_full)"])
    fig.emit("vref_f_noload_v", dc["v(f_no)"])
    fig.emit("iq_ua", -dc["i(vdd_no)"] * 1e6)
    fig.emit("ioff_ua", -dc["i(vdd_off)"] * 1e6)
    fig.emit("idd_full_ma", -dc["i(vdd_full)"] * 1e3)

    vs, d = read_wrdata(f_sw / "sweep.txt", ["o", "f"])
    if not vs[0] <= corner.vdd <= vs[-1] or not vs[0] <= V_AT <= vs[-1]:
        raise MeasureError(f"the sweep {vs[0]:.3g}-{vs[-1]:.3g} V does not hold {corner.vdd:.3g} and {V_AT} V")
    v_nom = float(np.interp(corner.vdd, vs, d["o"]))
    drop = fig.take("dropout_v", dropout, vs, d["o"], v_nom)
    if drop is not None:
        fig.emit("dropout_v", drop)
    fig.emit("vout_171_v", float(np.interp(V_AT, vs, d["o"])))

    f, ac = read_ac(f_ac / "ac.txt", vecs)
    ps, ps_ref, curves = {}, {}, {}
    for load in LOADS:
        h_o, h_f = ac[f"v(o_s{load})"], ac[f"v(f_s{load})"]
        ps[load] = psrr_at(f, h_o, F_PSRR)
        ps_ref[load] = psrr_at(f, h_f, F_PSRR)
        curves[load] = (h_o, h_f)
    band = (f >= PSRR_BAND[0] * (1 - 1e-9)) & (f <= PSRR_BAND[1] * (1 + 1e-9))
    with open(corner.dir / "psrr.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["f_hz"] + [f"{x}_{load}_db" for load in LOADS for x in ("vout", "vref_f")])
        for k in np.nonzero(band)[0]:
            w.writerow([f"{f[k]:.6g}"] + [f"{-20 * math.log10(abs(curves[load][j][k])):.3f}"
                                          for load in LOADS for j in (0, 1)])
    pmin = {load: psrr_min(f, curves[load][0], PSRR_BAND) for load in LOADS}
    print(f"# PSRR curves in {corner.dir / 'psrr.csv'}", flush=True)
    fig.worst("psrr_db", ps, "min")
    fig.worst("psrr_ref_db", ps_ref, "min")
    for load in LOADS:
        fig.emit(f"psrr_{load}_db", ps[load])
        fig.emit(f"psrr_ref_{load}_db", ps_ref[load])
        fig.emit(f"psrr_min_{load}_db", pmin[load][0])
        fig.emit(f"psrr_min_{load}_mhz", pmin[load][1] / 1e6)

    names = [f"{x}_{key}" for key in start_keys() for x in ("o", "f")]
    tt, dt = read_wrdata(f_tr / "tran.txt", names)
    ov, t_set, t_set_ref = {}, {}, {}
    for key in start_keys():
        ov[key] = fig.take(f"overshoot_{key}_pct", overshoot_pct, tt, dt[f"o_{key}"], T_EN)
        t_set[key] = fig.take(f"settle_{key}_us", settle_time, tt, dt[f"o_{key}"], T_EN)
        t_set_ref[key] = fig.take(f"settle_ref_{key}_us", settle_time, tt, dt[f"f_{key}"], T_EN)
    ko, _ = fig.worst("overshoot_pct", ov, "max")
    ks, _ = fig.worst("settle_us", {k: None if v is None else v * 1e6 for k, v in t_set.items()}, "max")
    kr, _ = fig.worst("settle_ref_us", {k: None if v is None else v * 1e6 for k, v in t_set_ref.items()}, "max")
    which = [f"{what} {k}" for what, k in (("worst overshoot", ko), ("slowest vout", ks), ("slowest vref_f", kr))
             if k is not None]
    if which:
        print("# start-up: " + ", ".join(which), flush=True)
    for key in start_keys():
        for name, v, scale in ((f"overshoot_{key}_pct", ov[key], 1), (f"settle_{key}_us", t_set[key], 1e6),
                               (f"settle_ref_{key}_us", t_set_ref[key], 1e6)):
            if v is not None:
                fig.emit(name, v * scale)

    gains = {(loop, load): tuple(loop_gain(ac, f"{load}{loop}{way}v", f"{load}{loop}{way}i", way) for way in "fr")
             for load in LOADS for loop, _ in LOOPS}
    pm, ugf, lacking, disagree = loop_margins(f, gains)
    print(f"# loop 1: ota xa1 into {nets['1']}; loop 2: ota xa2 into {nets['2']}", flush=True)
    for (loop, load), why in lacking.items():
        fig.lack([f"pm{loop}_{load}_deg", f"ugf{loop}_{load}_mhz"], f"loop {loop} at {load} load: {why}")
    kw, _ = fig.worst("pm_deg", {k: pm.get(k) for k in gains}, "min", lambda k: f"loop {k[0]} at {k[1]} load")
    if kw is not None:
        print(f"# least margin loop {kw[0]} at {kw[1]} load", flush=True)
    for load in LOADS:
        for loop, _ in LOOPS:
            if (loop, load) in pm:
                fig.emit(f"pm{loop}_{load}_deg", pm[(loop, load)])
                fig.emit(f"ugf{loop}_{load}_mhz", ugf[(loop, load)] / 1e6)
    if pm:
        fig.emit("probe_ways_deg", disagree)
    else:
        fig.lack("probe_ways_deg", "no loop has a margin")
    fig.summary()
    return fig


def main():
    corner = Corner()
    cell_text, nets = probed_cell(corner.netlist.read_text())
    ac_text, probes, vecs = ac_deck(corner, cell_text)
    f_ac, f_dc, f_sw, f_tr = run_many(corner, [("ac", ac_text), ("dc", dc_deck(corner)),
                                               ("sweep", sweep_deck(corner)), ("tran", tran_deck(corner))], workers=1)
    try:
        report(corner, nets, vecs, f_ac, f_dc, f_sw, f_tr)
    except NoValue as e:
        raise SimError(f"a figure without a value was not caught: {e}") from e
    except MeasureError as e:
        raise SimError(str(e)) from e
    emit_cost()


if __name__ == "__main__":
    main_guard(main)
