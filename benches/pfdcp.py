"""Detector, pump and filter bench: the pump's dc sweep, the filter's admittance and the loop in steady lock."""
import math
import sys
from pathlib import Path

import numpy as np

# the model package (project root) before this folder, whose model.py is the model bench
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import linear  # noqa: E402
from lecor_meas import MeasureError, crossings, fm_spur_dbc, high_pulses, pair_edges, read_wrdata, tone_amplitude
from lecor_sim import REF_DRIVER, Corner, SimError, deck_text, emit, emit_cost, main_guard, run  # noqa: E402

F_REF = 100e6
N_DIV = 32
F_OSC = F_REF * N_DIV
KVCO_ASSUMED = 75e6        # Hz/V, used only until the oscillator bench gives its own
CVAR_ASSUMED = 0.5e-12     # F, varactors' capacitance on vctrl assumed in lecor_lf's C2
WINDOW_MARGIN = 0.35       # V, vctrl window 0.35 .. vdd - 0.35
T_STOP = 1.2e-6
T_MEAS = 0.4e-6            # measured over the last 0.4 us (40 reference cycles)


# measurements

def pulse_widths(t, y, level):
    """Widths of the high pulses of y (rising crossing to the next falling crossing of `level`)."""
    widths = [w for _, w in high_pulses(t, y, level)]
    if not widths:
        raise MeasureError("pulse_widths: no complete high pulse")
    return np.array(widths)


def overlap_width(t, a, b, level):
    """Mean time per pulse that a and b are both above `level` (the detector's reset pulse)."""
    both = np.minimum(np.asarray(a, float), np.asarray(b, float))
    return float(np.mean(pulse_widths(t, both, level)))


def edge_offsets(t_ref, t_div, period):
    """t_div - t_ref for each divider edge paired with the nearest reference edge within half a period."""
    if np.size(t_ref) < 2 or np.size(t_div) < 2:
        raise MeasureError("edge_offsets: too few edges")
    r, d = pair_edges(t_ref, t_div, period)
    if d.size < 2:
        raise MeasureError("edge_offsets: fewer than two divider edges near a reference edge")
    return d - r


def updn_match_pct(i_up, i_dn):
    """Worst |UP - DN| over the points given, as a percentage of their mean at that point."""
    i_up = np.abs(np.asarray(i_up, float))
    i_dn = np.abs(np.asarray(i_dn, float))
    if i_up.shape != i_dn.shape or i_up.size < 2:
        raise MeasureError("updn_match_pct: UP and DN need equal arrays of two or more points")
    mean = 0.5 * (i_up + i_dn)
    if np.any(mean <= 0):
        raise MeasureError("updn_match_pct: a pump current is zero")
    return float(np.max(np.abs(i_up - i_dn) / mean) * 100.0)


def pump_at(v, i_up, i_dn, vx):
    """Mean of the UP and DN currents (A) at vx, from a sweep over v; fails outside the sweep."""
    v = np.asarray(v, float)
    i_up = np.asarray(i_up, float)
    i_dn = np.asarray(i_dn, float)
    if v.size < 2 or i_up.shape != v.shape or i_dn.shape != v.shape or np.any(np.diff(v) <= 0):
        raise MeasureError("pump_at: the sweep needs equal arrays over a rising vctrl")
    if not np.all(np.isfinite(i_up + i_dn)) or not math.isfinite(vx) or not v[0] <= vx <= v[-1]:
        raise MeasureError(f"pump_at: {vx} V outside the sweep {v[0]:.3f} .. {v[-1]:.3f} V, or a current not finite")
    i = 0.5 * (float(np.interp(vx, v, i_up)) + float(np.interp(vx, v, i_dn)))
    if not i > 0:
        raise MeasureError(f"pump_at: no pump current at {vx:.3f} V")
    return i


def loop_pm_deg(icp, r, c1, c2, kvco, n=N_DIV):
    """Phase margin (deg) of the linear loop (model/linear.py) from the bench's own values at the lock point."""
    vals = (icp, r, c1, c2, kvco)
    if not all(math.isfinite(x) and x > 0 for x in vals):
        raise MeasureError(f"loop_pm_deg: Icp, R, C1, C2 and Kvco must be positive, got {vals}")
    return linear.phase_margin(linear.LoopParams(icp=icp, r=r, c1=c1, c2=c2, kvco=kvco, n=n))[1]


def lf_admittance(f, r, c1, c2):
    """Admittance of R + C1 in series, C2 in shunt."""
    w = 2 * math.pi * np.asarray(f, float)
    return 1j * w * c2 + 1j * w * c1 / (1 + 1j * w * r * c1)


def fit_lf(f, y):
    """Fit R, C1, C2 to the admittance y(f); fails when the fit misses any point by more than 2 %."""
    from scipy.optimize import least_squares
    f = np.asarray(f, float)
    y = np.asarray(y, complex)
    if f.size < 6 or f.shape != y.shape or not np.all(np.isfinite(y)):
        raise MeasureError("fit_lf: need six or more finite points")
    w = 2 * math.pi * f
    # starting point: C1 + C2 from the lowest frequency, C2 from the highest, R from the real part's peak
    c_tot = float(np.imag(y[0]) / w[0])
    c2_0 = float(np.imag(y[-1]) / w[-1])
    c1_0 = max(c_tot - c2_0, 1e-15)
    g_peak = float(np.max(np.real(y)))
    r0 = 1.0 / g_peak if g_peak > 0 else 1e4

    def resid(p):
        r, c1, c2 = np.exp(p)
        e = (lf_admittance(f, r, c1, c2) - y) / np.abs(y)
        return np.concatenate([e.real, e.imag])

    sol = least_squares(resid, np.log([r0, c1_0, max(c2_0, 1e-16)]), xtol=1e-12, ftol=1e-12)
    r, c1, c2 = np.exp(sol.x)
    err = np.max(np.abs(lf_admittance(f, r, c1, c2) - y) / np.abs(y))
    if err > 0.02:
        raise MeasureError(f"fit_lf: the R-C1-C2 model misses the admittance by {err * 100:.1f} %")
    return float(r), float(c1), float(c2)


# decks

def dc_deck(corner):
    vdd = corner.vdd
    lo, hi = WINDOW_MARGIN, vdd - WINDOW_MARGIN
    body = f"""
Vdd vdd 0 {{vdd}}
Vh hi 0 {{vdd}}
Vv v 0 {vdd / 2:.4f}
Vmu v cu 0
Vmd v cd 0
* UP alone: up=1 upb=0 dn=0 dnb=1, cp_en=1, pre=0, cp_code=01
Xcu vdd 0 hi 0 0 hi hi 0 hi 0 cu lecor_cp
* DN alone
Xcd vdd 0 0 hi hi 0 hi 0 hi 0 cd lecor_cp
"""
    # 0.05 V points: the currents are smooth (0.03 % off a 0.01 V grid between points), the worst match is at an end
    n = int(round((hi - lo) / 0.05))
    control = f"""
dc vv {lo:.4f} {hi:.4f} {(hi - lo) / n:.6f}
wrdata dc.txt i(vmu) i(vmd)
"""
    return deck_text(corner, "pfdcp dc: pump currents over the vctrl window", body, control=control)


def ac_deck(corner):
    body = """
V1 n 0 dc {vdd/2} ac 1
Xlf n 0 lecor_lf
"""
    control = """
ac dec 20 10k 20meg
let yre = -real(i(v1))
let yim = -imag(i(v1))
wrdata ac.txt yre yim
"""
    return deck_text(corner, "pfdcp ac: filter admittance", body, control=control)


def lock_deck(corner, kvco, vlock, cvar):
    # first edges near 5 ns, the reference's through its inverters and the divider's at phase 180 after its kick:
    # the divider's comes 67 to 80 ps later at the six lock points, and the loop's correction of it is left on C1
    body = f"""
Vdd vdd 0 {{vdd}}
Vh hi 0 {{vdd}}
* reference: pulse source, 100 ps edges, through 50 ohm into two kit inverters (real edges and drive)
Vrs rs 0 pulse(0 {{vdd}} 4.95n 100p 100p 4.9n 10n)
{REF_DRIVER}* oscillator and divider: behavioural, f = {F_OSC:.6g} Hz at vctrl = {vlock:.4f} V, gain {kvco:.6g} Hz/V
Xvco vctrl div vdd 0 behav_vcodiv f0={F_OSC:.6g} v0={vlock:.5f} kvco={kvco:.6g} ndiv={N_DIV} ph0=0
* detector (armed, as in lock), pump (cp_en=1, pre=0, cp_code=01), filter
Xpfd vdd 0 ref div hi up upb dn dnb wide lecor_pfd
Xcp vdd 0 up upb dn dnb hi 0 hi 0 vctrl lecor_cp
Xlf vctrl 0 lecor_lf
* the eight varactors' capacitance on vctrl at the lock point (oscillator's load on the filter)
Cvar vctrl 0 {cvar:.4g}
.ic v(vctrl)={vlock:.5f} v(xlf.zc)={vlock:.5f} v(xcp.dum)={vlock:.5f}
"""
    control = f"""
tran 10p {T_STOP:.4g} {T_STOP - T_MEAS - 20e-9:.4g} 50p
wrdata lock.txt v(ref) v(div) v(up) v(dn) v(vctrl)
"""
    return deck_text(corner, "pfdcp lock: detector, pump and filter locked to a behavioural oscillator",
                     body, includes=("benches/behav_vcodiv.spice",), control=control, options="method=trap")


# oscillator gain

def oscillator_gain(corner):
    """(kvco Hz/V, vctrl at lock V, cvar F, measured?) from the oscillator bench, or the assumed values."""
    try:
        import osc
    except ImportError:
        osc = None
    if osc is None or not hasattr(osc, "find_lock"):
        return KVCO_ASSUMED, corner.vdd / 2, CVAR_ASSUMED, False
    try:
        # one ngspice at a time: signoff runs this bench's two temperatures side by side
        band, vlock, kvco, cvar = osc.find_lock(corner, workers=1)
    except Exception as e:  # the oscillator bench's own errors: no gain, no figure
        raise SimError(f"oscillator gain: find_lock failed: {e}") from e
    # find_lock gives kvco in Hz/V and cvar in F; anything else is a garbled answer and fails here
    if not (1e6 <= kvco <= 1e9) or not (1e-14 <= cvar <= 1e-11) or not (0.0 < vlock < corner.vdd):
        raise SimError(f"find_lock gave implausible band {band}, vctrl {vlock}, kvco {kvco}, cvar {cvar}")
    return float(kvco), float(vlock), float(cvar), True


# the pump's sweep and the filter's values, also the loop bench's (benches/looplin.py)

def pump_sweep(corner, vlock):
    """(Icp at vdd/2, worst UP/DN match %, Icp at vlock) from the pump's dc sweep over the window."""
    folder = run(corner, "dc", dc_deck(corner))
    try:
        t, d = read_wrdata(folder / "dc.txt", ["iu", "id"])
        v = t
        i_up = -d["iu"]      # current out of the pump into the held vctrl (sourced)
        i_dn = d["id"]       # current drawn by the pump from vctrl (sunk)
        if np.any(i_up <= 0) or np.any(i_dn <= 0):
            raise MeasureError("a pump current flows the wrong way")
        icp = 0.5 * (np.interp(corner.vdd / 2, v, i_up) + np.interp(corner.vdd / 2, v, i_dn))
        return icp, updn_match_pct(i_up, i_dn), pump_at(v, i_up, i_dn, vlock)
    except MeasureError as e:
        raise SimError(f"dc: {e}") from e


def filter_values(corner):
    """(R, C1, C2) of lecor_lf from its admittance."""
    folder = run(corner, "ac", ac_deck(corner))
    try:
        f, d = read_wrdata(folder / "ac.txt", ["yre", "yim"])
        return fit_lf(f, d["yre"] + 1j * d["yim"])
    except MeasureError as e:
        raise SimError(f"ac: {e}") from e


# main

def main():
    corner = Corner()
    kvco, vlock, cvar, measured = oscillator_gain(corner)
    if not measured:
        print(f"note: oscillator gain ASSUMED {KVCO_ASSUMED / 1e6:.0f} MHz/V and varactor load "
              f"{CVAR_ASSUMED * 1e12:.1f} pF (benches/osc.py has no find_lock yet): spur_dbc is not yet "
              f"a measured figure", flush=True)

    icp, match, icp_lock = pump_sweep(corner, vlock)
    r, c1, c2 = filter_values(corner)

    # steady lock
    folder = run(corner, "lock", lock_deck(corner, kvco, vlock, cvar))
    try:
        t, d = read_wrdata(folder / "lock.txt", ["ref", "div", "up", "dn", "vctrl"])
        t0 = T_STOP - T_MEAS
        m = t >= t0 - 1e-9
        half = corner.vdd / 2
        tr = crossings(t, d["ref"], half, "rise")
        td = crossings(t, d["div"], half, "rise")
        tr, td = tr[tr >= t0], td[td >= t0]
        off = edge_offsets(tr, td, 1 / F_REF)
        if off.size < 30:
            raise MeasureError(f"only {off.size} divider edges near reference edges: not locked")
        if np.max(np.abs(off)) > 200e-12:
            raise MeasureError(f"divider edges {np.max(np.abs(off)) * 1e12:.0f} ps off the reference: not locked")
        reset = overlap_width(t[m], d["up"][m], d["dn"][m], half)
        amp = tone_amplitude(t, d["vctrl"], F_REF, t_from=t0, t_to=T_STOP)
        spur = fm_spur_dbc(kvco, amp, F_REF)
        vmean = float(np.mean(d["vctrl"][m]))
    except MeasureError as e:
        raise SimError(f"lock: {e}") from e

    emit("icp_ua", icp * 1e6)
    emit("updn_match_pct", match)
    emit("lf_r_kohm", r / 1e3)
    emit("lf_c1_pf", c1 * 1e12)
    emit("lf_c2_pf", c2 * 1e12)
    emit("c2_total_pf", (c2 + cvar) * 1e12)
    emit("icpr_v", icp * r)
    emit("reset_ps", reset * 1e12)
    emit("static_phase_ps", float(np.mean(off)) * 1e12)
    emit("vctrl_ripple_mv", amp * 1e3)
    emit("vctrl_lock_v", vmean)
    if measured:
        emit("kvco_mhz_v", kvco / 1e6)
        emit("icp_lock_ua", icp_lock * 1e6)
    emit("spur_dbc", spur)
    emit_cost()


if __name__ == "__main__":
    main_guard(main)
