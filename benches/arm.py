"""Armed pulse-cut bench: after reference steps of +3 ns and -3 ns and a ten-cycle pause, the cut must never
pump the wrong way."""
import numpy as np

from lecor_meas import MeasureError, crossings, high_pulses, read_wrdata
from lecor_sim import REF_DRIVER, Corner, SimError, deck_text, emit, emit_cost, main_guard, run_many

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
E_LOCK, E_LONG = 0.5e-9, 1.5e-9   # cycles judged for wide: all errors under E_LOCK (low), one over E_LONG (high)
C_WIDE = 7e-15                # wide's load: the logic's synchroniser flip-flop (about 2 fF) and 100 um of wire
RAMP_PERIOD = 5e-9            # ramp run: 200 MHz, both edges through the bench's drivers
RAMP_OFFSETS = np.round(np.arange(0.4e-9, 1.3e-9 + 1e-12, 45e-12), 14)
RAMP_QUIET = 2                # aligned cycles before each ramp and at the end
RAMP_CUT = 2e-9               # then armed: the divider 2 ns late, and 2 ns early (under the 2.4 ns high time)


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


# measurement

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


def cycle_index(t_ref, times):
    """Index j of the reference cycle [t_ref[j], t_ref[j+1]) holding each time (-1 before the first edge)."""
    return np.searchsorted(np.asarray(t_ref, float), np.asarray(times, float), side="right") - 1


def wide_read(t, wide, level, t_ref, j):
    """wide as set by the reference edge that ends cycle j: read halfway into the cycle after it (None if that
    cycle is not whole in the record)."""
    if j + 2 >= len(t_ref):
        return None
    at = 0.5 * (t_ref[j + 1] + t_ref[j + 2])
    if at > t[-1]:
        return None
    return bool(np.interp(at, t, wide) > level)


def wide_threshold(t, wide, level, t_ref, up, dn):
    """From (start, width) pulses of UP and DN and the wide waveform: per cycle the longest pulse starting in it
    and whether wide came high after that cycle. Returns {"up": (shortest UP that set wide, longest that did
    not), "dn": (the same for DN)}. Fails unless each side has both kinds of cycle and every pulse of a side that
    set wide is longer than every one that did not."""
    t = np.asarray(t, float)
    wide = np.asarray(wide, float)
    t_ref = np.asarray(t_ref, float)
    if t.size < 2 or t.shape != wide.shape:
        raise MeasureError("wide_threshold: wide and time must be equal arrays")
    if t_ref.size < 3:
        raise MeasureError("wide_threshold: fewer than three reference edges")
    longest = {}
    for side, pulses in (("up", up), ("dn", dn)):
        for start, width in pulses:
            j = int(cycle_index(t_ref, [start])[0])
            if j >= 0 and (j not in longest or width > longest[j][0]):
                longest[j] = (width, side)
    seen = {"up": ([], []), "dn": ([], [])}
    for j, (width, side) in sorted(longest.items()):
        w = wide_read(t, wide, level, t_ref, j)
        if w is not None:
            seen[side][0 if w else 1].append(width)
    out = {}
    for side, (set_w, clear_w) in seen.items():
        if not set_w or not clear_w:
            raise MeasureError(f"wide_threshold: {side}: {len(set_w)} cycles set wide, {len(clear_w)} left it low")
        hi, lo = min(set_w), max(clear_w)
        if lo >= hi:
            raise MeasureError(f"wide_threshold: {side}: a {lo * 1e9:.3f} ns pulse left wide low, "
                               f"a {hi * 1e9:.3f} ns one set it")
        out[side] = (hi, lo)
    return out


def wide_agreement(t, wide, level, t_ref, t_div, period=PERIOD, e_lock=E_LOCK, e_long=E_LONG):
    """Closed-loop check of wide against the phase errors: (lock cycles read high, long cycles read low,
    lock cycles judged, long cycles judged). A divider edge's pulses start at the earlier of it and its reference
    edge (nearest, within half a period). A cycle is judged only with a steady reference around it: no interval
    over 1.5 periods (a pause) from two edges before it to two after (the detector settles from a pause)."""
    t = np.asarray(t, float)
    wide = np.asarray(wide, float)
    t_ref = np.asarray(t_ref, float)
    t_div = np.asarray(t_div, float)
    if t.size < 2 or t.shape != wide.shape:
        raise MeasureError("wide_agreement: wide and time must be equal arrays")
    if t_ref.size < 3 or t_div.size < 2:
        raise MeasureError("wide_agreement: too few reference or divider edges")
    worst = {}
    for d in t_div:
        k = np.argmin(np.abs(t_ref - d))
        e = d - t_ref[k]
        if abs(e) >= period / 2:
            continue
        j = int(cycle_index(t_ref, [min(d, t_ref[k])])[0])
        if j >= 0:
            worst[j] = max(worst.get(j, 0.0), abs(e))
    gaps = np.diff(t_ref) > 1.5 * period
    false_high = missed = n_lock = n_long = 0
    for j, e in worst.items():
        if gaps[max(j - 2, 0):j + 2].any():
            continue
        w = wide_read(t, wide, level, t_ref, j)
        if w is None:
            continue
        if e < e_lock:
            n_lock += 1
            false_high += w
        elif e > e_long:
            n_long += 1
            missed += not w
    return false_high, missed, n_lock, n_long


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
Xpfd vdd 0 ref div hi up upb dn dnb wide lecor_pfd
Cwide wide 0 {C_WIDE:.3g}
Xcp vdd 0 up upb dn dnb hi 0 hi 0 cpo lecor_cp
Vm cpo vctrl 0
Xlf vctrl 0 lecor_lf
Cvar vctrl 0 {CVAR_PLAN:.4g}
.ic v(vctrl)={vlock:.5f} v(xlf.zc)={vlock:.5f} v(xcp.dum)={vlock:.5f}
"""
    t_stop = T0 + N_CYC * PERIOD
    control = f"""
tran 10p {t_stop:.5g} 0 50p
wrdata arm.txt v(ref) v(div) i(vm) v(wide)
"""
    return deck_text(corner, "arm: armed pulse cut under reference steps and a pause", body,
                     includes=("benches/behav_vcodiv.spice",), control=control, options="method=trap")


def ramp_edges():
    """(reference, divider) edge times of the ramp run and the time arm rises: aligned, divider later by each
    offset, aligned, earlier; then armed, one cycle RAMP_CUT late and one RAMP_CUT early."""
    offs = [0.0] * RAMP_QUIET + list(RAMP_OFFSETS) + [0.0] * RAMP_QUIET + [-x for x in RAMP_OFFSETS]
    offs += [0.0] * RAMP_QUIET
    n_arm = len(offs)
    offs += [0.0, RAMP_CUT, 0.0, 0.0, -RAMP_CUT, 0.0, 0.0]
    ref = T0 + RAMP_PERIOD * np.arange(len(offs))
    return ref, ref + np.array(offs), float(ref[n_arm] + RAMP_PERIOD / 2)


def armed_cut(up, dn, t_arm, natural=RAMP_CUT, least=0.4e-9):
    """Widths of the longest UP and the longest DN pulse after arm rises: the cut ones. Fails if either is no
    longer than `least` (a reset pulse, nothing was cut) or was not cut (not 0.3 ns short of the natural width)."""
    out = {}
    for side, pulses in (("up", up), ("dn", dn)):
        w = max((x for s, x in pulses if s > t_arm), default=0.0)
        if w <= least:
            raise MeasureError(f"armed_cut: no {side} pulse over {least * 1e9:.2f} ns after arm rose")
        if w > natural - 0.3e-9:
            raise MeasureError(f"armed_cut: the armed {side} pulse ({w * 1e9:.3f} ns) was not cut")
        out[side] = w
    return out


def ramp_deck(corner):
    vdd = corner.vdd
    ref, div, t_arm = ramp_edges()
    high = RAMP_PERIOD / 2 - 100e-12
    div_driver = REF_DRIVER
    for a, b in (("Rrs rs rin", "Rds ds din"), ("Crin rin", "Cdin din"), ("XMr1 rb rin", "XMd1 db din"),
                 ("XMr2 rb rin", "XMd2 db din"), ("XMr3 ref rb", "XMd3 div db"), ("XMr4 ref rb", "XMd4 div db")):
        if a not in div_driver:
            raise SimError(f"arm ramp: the reference driver has no line {a!r} to copy")
        div_driver = div_driver.replace(a, b)
    body = f"""
Vdd vdd 0 {{vdd}}
Vrs rs 0 {ref_pwl(vdd, ref, high=high)}
Vds ds 0 {ref_pwl(vdd, div, high=high)}
{REF_DRIVER}{div_driver}* detector (arm = 0, then 1) into the pump (vctrl held at vdd/2); wide with the logic's load
Varm arm 0 pwl(0 0 {t_arm:.5e} 0 {t_arm + 100e-12:.5e} {vdd:.4g})
Xpfd vdd 0 ref div arm up upb dn dnb wide lecor_pfd
Cwide wide 0 {C_WIDE:.3g}
Vh hi 0 {{vdd}}
Vvc vc 0 {vdd / 2:.4f}
Xcp vdd 0 up upb dn dnb hi 0 hi 0 vc lecor_cp
"""
    t_stop = ref[-1] + RAMP_PERIOD
    control = f"""
tran 5p {t_stop:.5g} 0 50p
wrdata ramp.txt v(ref) v(up) v(dn) v(wide)
"""
    return deck_text(corner, "arm ramp: wide threshold, lecor_pfd into lecor_cp", body, control=control,
                     options="method=trap")


def read_ramp(folder, vdd):
    """({"up": (set, clear), "dn": ...} of wide_threshold before arm rises, {"up": cut, "dn": cut} after)."""
    t, d = read_wrdata(folder / "ramp.txt", ["ref", "up", "dn", "wide"])
    half = vdd / 2
    t_ref = crossings(t, d["ref"], half, "rise")
    ref, _, t_arm = ramp_edges()
    if t_ref.size != ref.size:
        raise MeasureError(f"ramp run: {t_ref.size} reference edges, {ref.size} sent")
    up, dn = high_pulses(t, d["up"], half), high_pulses(t, d["dn"], half)
    m = t_ref < t_arm
    before = wide_threshold(t, d["wide"], half, t_ref[m], [p for p in up if p[0] < t_arm],
                            [p for p in dn if p[0] < t_arm])
    return before, armed_cut(up, dn, t_arm)


def main():
    corner = Corner()
    folder, ramp_folder = run_many(corner, [("arm", deck(corner)), ("ramp", ramp_deck(corner))], workers=1)
    try:
        t, d = read_wrdata(folder / "arm.txt", ["ref", "div", "i", "wide"])
        half = corner.vdd / 2
        tr = crossings(t, d["ref"], half, "rise")
        td = crossings(t, d["div"], half, "rise")
        # i(vm) is the current from the pump's output into vctrl
        cyc = cycle_judgements(t, d["i"], tr, td)
        wide_high, wide_low, n_lock, n_long = wide_agreement(t, d["wide"], half, tr, td)
        w_side, cut_w = read_ramp(ramp_folder, corner.vdd)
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
    if n_lock < 20 or n_long < 2:
        raise SimError(f"arm: too few cycles to judge wide ({n_lock} in lock, {n_long} long)")
    emit("wrong_way_count", wrong)
    emit("wide_ns", round(min(w_side["up"][0], w_side["dn"][0]) * 1e9, 4))
    emit("wide_up_ns", round(w_side["up"][0] * 1e9, 4))
    emit("wide_dn_ns", round(w_side["dn"][0] * 1e9, 4))
    emit("wide_gap_ps", round(max(hi - lo for hi, lo in w_side.values()) * 1e12, 1))
    emit("cut_up_ns", round(cut_w["up"] * 1e9, 4))
    emit("cut_dn_ns", round(cut_w["dn"] * 1e9, 4))
    emit("wide_in_lock", wide_high)
    emit("wide_missed", wide_low)
    emit("wide_lock_cycles", n_lock)
    emit_cost()


if __name__ == "__main__":
    main_guard(main)
