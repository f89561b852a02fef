"""Armed pulse-cut bench (arm): lecor_pfd with arm=1, lecor_cp and lecor_lf closed through the behavioural
oscillator and divider, with reference phase steps of +3 ns and -3 ns and a reference pause of ten cycles.

The cut (an UP or DN over about 1 ns gates both outputs until the flip-flops clear) must never pump the wrong
way. For every divider edge, the pump's net charge in the reference period around it is compared with the phase
error there (t_div - t_ref, reference edge within half a period; no reference edge: the divider is ahead). A
cycle pumps the wrong way when its error is at least 100 ps and its charge is at least 20 fC the other way.
Figures: wrong_way_count (project row: 0), cut_count (cycles with |error| over 1.5 ns whose charge was held
under 1.5 ns x Icp: the cut acted), pause_cycles (divider edges with no reference edge); cpu_s, time_points,
ngspice_runs.
The oscillator's gain is the plan's 75 MHz/V here (the cut's logic does not depend on it); this bench does not
measure the gain.
"""
import numpy as np

from lecor_meas import MeasureError, crossings, read_wrdata
from lecor_sim import REF_DRIVER, Corner, SimError, deck_text, emit, emit_cost, main_guard, run

F_REF = 100e6
PERIOD = 1 / F_REF
KVCO_PLAN = 75e6
CVAR_PLAN = 0.5e-12
T0 = 5e-9                     # first reference edge
STEP_UP_AT, STEP_DN_AT = 20, 60
PAUSE = (100, 110)            # reference cycles left out
N_CYC = 140
E_MIN = 100e-12               # errors smaller than this are not judged (the loop's own lock dither)
Q_MIN = 20e-15                # charges smaller than this are not judged


def ref_edges():
    """Reference rising-edge times: +3 ns from cycle 20, back (-3 ns) from cycle 60, none in the pause."""
    out = []
    for k in range(N_CYC):
        if PAUSE[0] <= k < PAUSE[1]:
            continue
        shift = 3e-9 if STEP_UP_AT <= k < STEP_DN_AT else 0.0
        out.append(T0 + k * PERIOD + shift)
    return np.array(out)


def ref_pwl(vdd, edges, tr=100e-12, high=4.9e-9):
    pts = [(0.0, 0.0)]
    for t in edges:
        pts += [(t - tr / 2, 0.0), (t + tr / 2, vdd), (t + high - tr / 2, vdd), (t + high + tr / 2, 0.0)]
    return "pwl(" + " ".join(f"{a:.5e} {b:.4g}" for a, b in pts) + ")"


# ------------------------------------------------------------------ measurement (tested in tests/test_arm.py)

def cycle_judgements(t, i_pump, t_ref, t_div, period=PERIOD, e_min=E_MIN, q_min=Q_MIN):
    """Per divider edge: (error s or None for no reference edge, net charge C into vctrl, wrong-way flag).

    The charge window is the period centred on the divider edge. Error = t_div - t_ref (positive: the divider
    lags, UP is right, the charge must be positive); with no reference edge in the window, DN is right.
    """
    t = np.asarray(t, float)
    i_pump = np.asarray(i_pump, float)
    t_ref = np.asarray(t_ref, float)
    t_div = np.asarray(t_div, float)
    if t.size < 2 or t.shape != i_pump.shape:
        raise MeasureError("cycle_judgements: pump current and time must be equal arrays")
    if t_div.size < 2:
        raise MeasureError("cycle_judgements: fewer than two divider edges")
    q_cum = np.concatenate([[0.0], np.cumsum(0.5 * (i_pump[1:] + i_pump[:-1]) * np.diff(t))])
    out = []
    for d in t_div:
        a, b = d - period / 2, d + period / 2
        if a < t[0] or b > t[-1]:
            continue
        q = float(np.interp(b, t, q_cum) - np.interp(a, t, q_cum))
        near = t_ref[(t_ref >= a) & (t_ref < b)]
        if near.size:
            e = float(d - near[np.argmin(np.abs(near - d))])
            wrong = abs(e) >= e_min and q * np.sign(e) <= -q_min
        else:
            e = None
            wrong = q >= q_min
        out.append((e, q, bool(wrong)))
    if not out:
        raise MeasureError("cycle_judgements: no whole period around any divider edge")
    return out


def deck(corner):
    vdd = corner.vdd
    vlock = vdd / 2
    body = f"""
Vdd vdd 0 {{vdd}}
Vh hi 0 {{vdd}}
* reference: stepped pulse train (PWL, 100 ps edges) through 50 ohm into two kit inverters
Vrs rs 0 {ref_pwl(vdd, ref_edges())}
{REF_DRIVER}Xvco vctrl div vdd 0 behav_vcodiv f0=3.2e9 v0={vlock:.5f} kvco={KVCO_PLAN:.6g} ndiv=32 ph0=0
* detector armed (arm = 1), pump (cp_en=1, pre=0, cp_code=01) through an ammeter, filter
Xpfd vdd 0 ref div hi up upb dn dnb lecor_pfd
Xcp vdd 0 up upb dn dnb hi 0 hi 0 cpo lecor_cp
Vm cpo vctrl 0
Xlf vctrl 0 lecor_lf
Cvar vctrl 0 {CVAR_PLAN:.4g}
.ic v(vctrl)={vlock:.5f} v(xlf.zc)={vlock:.5f} v(xcp.dum)={vlock:.5f}
"""
    t_stop = T0 + N_CYC * PERIOD
    control = f"""
tran 10p {t_stop:.5g} 0 20p
wrdata arm.txt v(ref) v(div) i(vm)
"""
    return deck_text(corner, "arm: armed pulse cut under reference steps and a pause", body,
                     includes=("benches/behav_vcodiv.spice",), control=control, options="method=trap")


def main():
    corner = Corner()
    folder = run(corner, "arm", deck(corner))
    try:
        t, d = read_wrdata(folder / "arm.txt", ["ref", "div", "i"])
        half = corner.vdd / 2
        tr = crossings(t, d["ref"], half, "rise")
        td = crossings(t, d["div"], half, "rise")
        # i(vm) is the current from the pump's output into vctrl
        cyc = cycle_judgements(t, d["i"], tr, td)
    except MeasureError as e:
        raise SimError(f"arm: {e}") from e
    icp_nominal = 300e-6
    wrong = sum(1 for e, q, w in cyc if w)
    cut = sum(1 for e, q, w in cyc if e is not None and abs(e) > 1.5e-9 and abs(q) < 1.5e-9 * icp_nominal)
    pause = sum(1 for e, q, w in cyc if e is None)
    if cut < 2 or pause < 5:
        raise SimError(f"arm: the steps and pause did not exercise the cut (cut cycles {cut}, pause cycles {pause})")
    for k, (e, q, w) in enumerate(cyc):
        if w:
            print(f"wrong way: divider edge {k}, error {e}, charge {q * 1e15:.1f} fC", flush=True)
    emit("cut_count", cut)
    emit("pause_cycles", pause)
    emit("wrong_way_count", wrong)
    emit_cost()


if __name__ == "__main__":
    main_guard(main)
