"""Loop bench: a settling run around a fitted oscillator and a transistor run from lock, replayed by the model."""
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

# the model package (project root) before this folder, whose modules put it first on the path
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import edge  # noqa: E402
from benches import model as model_bench  # noqa: E402
from lecor_sim import Corner, deck_text, emit, emit_cost, main_guard, run  # noqa: E402
import lecor_meas as lm  # noqa: E402
import lock_meas  # noqa: E402
from osc import start_kicks  # noqa: E402

F_REF = 100e6
N_DIV = 32
F_TARGET = F_REF * N_DIV
T_REF = 1 / F_REF
SETTLE_T = 2e-6          # settling run length: lock came by 1.12 us at the worst corner (ss_hot)
SETTLE_DV = 0.10         # preset vctrl offset from the lock point (V): about 7 MHz at 75 MHz/V
SETTLE_LAG_NS = 2.0      # preset divider phase error: first divider edge 2 ns after its reference edge
XTOR_T = 0.116e-6        # transistor run length: the first divider edge at ~12 ns, ten reference cycles (the 11th
                          # divider edge by 111.8 ns at every corner), 4 ns spare
XTOR_STEP_NS = 0.5       # phase step of the transistor run: reference edge 0.5 ns before the divider's
XTOR_CYCLES = 10
T_RST = 10e-9            # divider reset released (transistor run)
DIV_FIRST_CYCLES = 6     # oscillator cycles from the divider's release to its first rising edge
LOAD_F = 20e-15          # the receiver's sampler load on each phase
CP_CODE = (1, 0)         # cp_code0, cp_code1 = 01: 300 uA
CURVE_STEP = 0.05        # pwl step of the behavioural oscillator's tuning curve (V)


def ref_source(vdd, delay):
    """A 100 MHz reference with real edges: a pulse with 100 ps edges through 1 k into two inverters."""
    return f"""
vrefsrc refs 0 pulse(0 {vdd} {delay - 0.25e-9:.6g} 100p 100p {T_REF / 2 - 100e-12:.6g} {T_REF:.6g})
rrefs refs refa 1k
xri1 refa refb vdd 0 bench_inv
xri2 refb ref vdd 0 bench_inv
"""


BENCH_INV = """
.subckt bench_inv a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bench_inv
"""


def logic(name, value, vdd):
    return f"v{name} {name} 0 {vdd if value else 0}\n"


def pfd_cleared(inst, vdd, ref_high=False, div_high=False):
    """.ic terms for lecor_pfd instance `inst` with both flip-flops cleared (q = 0), each at its clock's level.

    Six-NAND flip-flop with D = 1, clrb = 1: clock low holds n1 n2 n3 high and n4 low; clock high after a clear
    holds n2 high and n1 n3 low, n4 high. q = 0, qb = 1 either way.
    """
    out = [f"v({inst}.clrbu)={vdd:.4g}", f"v({inst}.clrbd)={vdd:.4g}"]
    for ff, high in (("xfu", ref_high), ("xfd", div_high)):
        lv = {"n1": 0 if high else vdd, "n2": vdd, "n3": 0 if high else vdd, "n4": vdd if high else 0,
              "q": 0, "qb": vdd}
        out += [f"v({inst}.{ff}.{n})={x:.4g}" for n, x in lv.items()]
    return " ".join(out)


def curve_pwl(tuning, vdd):
    """The band's tuning curve as pwl points (V, GHz), flat beyond 0 .. vdd."""
    n = int(round(vdd / CURVE_STEP))
    v = np.linspace(0.0, vdd, n + 1)
    f = tuning.freq(v) / 1e9
    pts = [(-1.0, f[0])] + list(zip(v, f)) + [(vdd + 1.0, f[-1])]
    return ", ".join(f"{a:.4f}, {b:.6f}" for a, b in pts)


def settle_start(vlock):
    ph0 = 180.0 - 360.0 * (5e-9 + SETTLE_LAG_NS * 1e-9) / T_REF
    return vlock + SETTLE_DV, ph0


def settle_deck(c, fit):
    v_start, ph0 = settle_start(fit.vlock)
    # first divider edge at (180 - ph0)/360 of a reference period; reference edges at 5 ns + k * 10 ns
    a = math.radians(ph0)
    div_high = math.sin(a) < 0
    body = BENCH_INV + ref_source(c.vdd, 5e-9) + f"""
vdd vdd 0 {c.vdd}
{logic('arm', 0, c.vdd)}{logic('cp_en', 1, c.vdd)}{logic('pre', 0, c.vdd)}
{logic('cp_code0', CP_CODE[0], c.vdd)}{logic('cp_code1', CP_CODE[1], c.vdd)}
xpfd vdd 0 ref div arm up upb dn dnb wide lecor_pfd
xcp vdd 0 up upb dn dnb cp_en pre cp_code0 cp_code1 vctrl lecor_cp
xlf vctrl 0 lecor_lf
* the eight varactors' capacitance on vctrl at the lock point, measured by the oscillator runs at this corner
cvar vctrl 0 {fit.cvar:.6g}
* the lock band's tuning curve from the oscillator runs at this corner (GHz over vctrl)
bfv fghz 0 v = pwl(v(vctrl), {curve_pwl(fit.tuning, c.vdd)})
xvco fghz div vdd 0 behav_vcodiv_curve ndiv={N_DIV}
.ic v(vctrl)={v_start:.6g} v(xlf.zc)={v_start:.6g} v(xcp.dum)={v_start:.6g}
+ v(xvco.qx)={math.cos(a):.6f} v(xvco.qy)={math.sin(a):.6f}
+ {pfd_cleared('xpfd', c.vdd, ref_high=False, div_high=div_high)}
"""
    control = f"""
set wr_singlescale
tran 50p {SETTLE_T:.6g} 0 50p
wrdata settle.dat v(ref) v(div) v(vctrl)
wrdata settle_lf.dat v(xlf.zc) v(up) v(dn)
"""
    return deck_text(c, "loop settling run: transistor PFD, CP, LF; behavioural oscillator and divider",
                     body, includes=("benches/behav_vcodiv.spice",), control=control)


def xtor_deck(c, band, vlock):
    bits = [(band >> k) & 1 for k in range(4)]
    # Divider: released at T_RST; from its reset state its first rising edge comes about 6 oscillator cycles
    # later plus its delay (loop bench at tt: 11.93 ns for a release at 10 ns). The reference edge is placed
    # XTOR_STEP_NS before that, so the divider starts late and the loop must speed up (UP pulses); the bench
    # measures the actual first error and judges the correction against it.
    t_div1 = T_RST + DIV_FIRST_CYCLES / F_TARGET + 0.05e-9
    t_ref1 = t_div1 - XTOR_STEP_NS * 1e-9
    # a forward-phased charge kick on the four stages (as the osc bench's), so that the ring is running in its
    # mode from the start; an .ic on the tank nodes would have to know the regulated rail's dc at the corner, and
    # one off by 0.35 V drove ~100 mA into the coils and stopped the ring
    kicks = "\n".join(start_kicks(F_TARGET, prefix="xpll."))
    loads = "\n".join(f"cl{k} ph{k} 0 {LOAD_F:.3g}" for k in range(8))
    body = BENCH_INV + ref_source(c.vdd, t_ref1) + f"""
vdd vdd 0 {c.vdd}
vrstb rstb 0 pwl(0 0 {T_RST:.6g} 0 {T_RST + 50e-12:.6g} {c.vdd})
{logic('bias_en', 1, c.vdd)}{logic('tail_en', 1, c.vdd)}{logic('cpl_strong', 0, c.vdd)}
{''.join(logic(f'b{k}', bits[k], c.vdd) for k in range(4))}
{logic('cp_en', 1, c.vdd)}{logic('pre', 0, c.vdd)}{logic('arm', 1, c.vdd)}{logic('out_en', 1, c.vdd)}
{logic('cp_code0', CP_CODE[0], c.vdd)}{logic('cp_code1', CP_CODE[1], c.vdd)}
xpll vdd 0 ref rstb bias_en tail_en cpl_strong b0 b1 b2 b3 cp_en pre cp_code0 cp_code1 arm out_en vctrl
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 cnt div ord0 ord1 ord2 wide lecor_pll
* the receiver's samplers: 20 fF on each phase
{loads}
{kicks}
.ic v(vctrl)={vlock:.6g} v(xpll.xlf.zc)={vlock:.6g}
+ {pfd_cleared('xpll.xpfd', c.vdd)}
"""
    control = f"""
set wr_singlescale
tran 6.25p {XTOR_T:.6g} 0 6.25p
wrdata xtor.dat v(ref) v(div) v(xpll.ck0) v(vctrl) i(vdd) v(xpll.xlf.zc) v(xpll.up) v(xpll.dn)
"""
    return deck_text(c, "loop transistor run: the whole lecor_pll from lock with a phase step", body,
                     includes=("analog/lecor_osc.spice", "analog/lecor_pll.spice"), control=control,
                     options="klu")


def judge_settle(folder, vdd):
    t, w = lm.read_wrdata(folder / "settle.dat", ["ref", "div", "vctrl"])
    t2, w2 = lm.read_wrdata(folder / "settle_lf.dat", ["zc", "up", "dn"])
    if t2.shape != t.shape or np.any(t2 != t):
        raise lm.MeasureError("settle run: its two waveform files disagree in time")
    w.update(w2)
    tr = lm.crossings(t, w["ref"], vdd / 2, "rise")
    td = lm.crossings(t, w["div"], vdd / 2, "rise")
    locked, worst, ppm = lock_meas.settled(tr, td, n_div=N_DIV, f_target=F_TARGET)
    # first time from which every later edge pair is within 50 ps (settling time, for the notes)
    r, d = lock_meas.pair_edges(tr, td)
    bad = np.nonzero(np.abs(d - r) > 50e-12)[0]
    t_settle = r[bad[-1] + 1] if bad.size and bad[-1] + 1 < r.size else (r[0] if not bad.size else math.nan)
    return dict(locked=locked, worst=worst, ppm=ppm, t_settle=t_settle, tr=tr, td=td, t=t, w=w)


def judge_xtor(folder, vdd, kvco):
    t, w = lm.read_wrdata(folder / "xtor.dat", ["ref", "div", "ck0", "vctrl", "idd", "zc", "up", "dn"])
    tr = lm.crossings(t, w["ref"], vdd / 2, "rise")
    td = lm.crossings(t, w["div"], vdd / 2, "rise")
    tk = lm.crossings(t, w["ck0"], vdd / 2, "rise")
    ok, counts, e0, e_end, dv = lock_meas.count_and_sign(tr, td, tk, t, w["vctrl"], n_div=N_DIV,
                                                         kvco_sign=math.copysign(1, kvco))
    # power over the second half of the run (started, divider running); ngspice's i(vdd) flows into the source
    half = t >= t[-1] / 2
    p_w = -vdd * np.trapezoid(w["idd"][half], t[half]) / (t[half][-1] - t[half][0])
    return dict(ok=ok, counts=counts, e0=e0, e_end=e_end, dv=dv, p_w=p_w, tr=tr, td=td, t=t, w=w)


def replay(blocks, t, w, t_ref, t_div, t0, n=None, arm=False):
    """The model from the run's state at t0 (vctrl, C1's voltage, detector cleared), its first divider edge placed
    at the run's; returns (model errors, run errors) at n reference edges from the first divider edge's (every
    edge of the run when n is None)."""
    v0 = float(np.interp(t0, t, w["vctrl"]))
    c0 = float(np.interp(t0, t, w["zc"]))
    t_ref = np.asarray(t_ref, float)
    t_div = np.asarray(t_div, float)
    r, d = lock_meas.pair_edges(t_ref, t_div)
    k0 = int(np.searchsorted(t_ref, r[0] - 1e-12))
    j0 = int(np.searchsorted(t_div, d[0] - 1e-12))
    avail = min(t_ref.size - k0, t_div.size - j0)
    n = avail if n is None else n
    if n > avail or n < 2:
        raise lm.MeasureError(f"replay: {avail} reference and divider edges from the first pair, need {n}")
    s = edge.start_state(blocks, t0, v0, c0, t_ref, d[0], arm=arm)
    m = edge.simulate(blocks, s, t_ref, t_ref[k0 + n - 1] + 2 * T_REF, arm=arm)
    e_run = edge.phase_errors(t_ref, t_div[j0:], k0, n)
    e_model = edge.phase_errors(t_ref, m.t_div, k0, n)
    return e_model, e_run


def main():
    c = Corner()
    t0 = time.time()
    # ngspice at once: two for the bands and the lock band's points, one for the blocks' runs and then the
    # settling run; the transistor run takes the first two's place as soon as the lock point is known. The lock
    # band by bisection (six band runs): the loop needs no band's step
    with ThreadPoolExecutor(max_workers=1) as blocks, ThreadPoolExecutor(max_workers=1) as whole:
        started = {}

        def at_lock(band, vlock, tuning):
            print(f"# lock point after {time.time() - t0:.0f} s: band {band}, vctrl {vlock:.4f} V; transistor run "
                  "started", flush=True)
            started["xtor"] = whole.submit(run, c, "xtor", xtor_deck(c, band, vlock))

        fit = model_bench.fit_corner(c, workers=2, all_bands=False, on_lock=at_lock, fit_pool=blocks)
        print(f"# block runs and fit: {time.time() - t0:.0f} s", flush=True)
        model_bench.print_fit(fit)
        t1 = time.time()
        s = judge_settle(blocks.submit(run, c, "settle", settle_deck(c, fit)).result(), c.vdd)
        print(f"# settle run: {time.time() - t1:.0f} s", flush=True)
        emit("settle_locked", int(s["locked"]))
        emit("settle_err_ps", s["worst"] * 1e12)
        emit("settle_ppm", s["ppm"])
        emit("settle_time_us", s["t_settle"] * 1e6)
        e_m, e_s = replay(fit.blocks, s["t"], s["w"], s["tr"], s["td"], 0.0, arm=False)
        k = int(np.argmax(np.abs(e_m - e_s)))
        print(f"# settle replay: {e_s.size} edges, errors {e_s[0] * 1e12:.0f} -> {e_s[-1] * 1e12:.0f} ps (run), "
              f"{e_m[0] * 1e12:.0f} -> {e_m[-1] * 1e12:.0f} ps (model); largest gap at edge {k}: "
              f"{e_s[k] * 1e12:.0f} ps run, {e_m[k] * 1e12:.0f} ps model", flush=True)
        emit("settle_agree_pct", edge.agree_pct(e_m, e_s), "{:.2f}")

        x = judge_xtor(started["xtor"].result(), c.vdd, fit.kvco)
    print(f"# xtor run: done {time.time() - t0:.0f} s after the start, {XTOR_T * 1e6:.3f} us; counts {x['counts']}",
          flush=True)
    emit("xtor_ok", int(x["ok"]))
    emit("xtor_count_min", min(x["counts"]))
    emit("xtor_count_max", max(x["counts"]))
    emit("xtor_err0_ps", x["e0"] * 1e12)
    emit("xtor_err10_ps", x["e_end"] * 1e12)
    emit("xtor_dvctrl_mv", x["dv"] * 1e3)
    emit("power_mw", x["p_w"] * 1e3)
    t_start = min(x["tr"][0], x["td"][0]) - 0.2e-9
    e_m, e_x = replay(fit.blocks, x["t"], x["w"], x["tr"], x["td"], t_start, XTOR_CYCLES + 1,
                      arm=True)
    print("# xtor errors (ps): " + " ".join(f"{e * 1e12:.0f}" for e in e_x), flush=True)
    print("# model errors (ps): " + " ".join(f"{e * 1e12:.0f}" for e in e_m), flush=True)
    emit("agree_pct", edge.agree_pct(e_m, e_x), "{:.2f}")
    emit("locked", int(s["locked"] and x["ok"]))
    emit_cost()


if __name__ == "__main__":
    main_guard(main)
