"""Bench loop: the closed Lecor loop at one corner, in the two-run form (design review DR-5).

The whole transistor loop settling from preset codes and voltages with a phase error would take longer than
30 minutes a corner in ngspice (doc/design-notes.md, "Loop run speed"), so two runs serve, each measured here
at this bench's own corner:

1. settle: transistor PFD, pump and filter with a behavioural oscillator and divider (benches/behav_vcodiv.spice)
   fitted at this corner to the oscillator (band and gain from benches/osc.find_lock, which runs the transistor
   oscillator), and a capacitor for the varactors' load on vctrl measured by the same runs. Preset vctrl off the
   lock point and a divider phase error; locked when, over the last 10 reference cycles, every divider edge
   lies within 50 ps of its reference edge and the mean frequency is within 100 ppm of 3.2 GHz.
2. xtor: the whole loop in transistors (analog/lecor_pll.spice), started in lock from .ic with a phase step
   of 0.5 ns, run for 0.15 us (the first divider edge and ten reference cycles; at about 39 ms of CPU a step
   this is 15 minutes a corner); its first ten reference cycles must each hold 32 oscillator cycles and show a
   correction of the right sign. It also gives the power of the whole loop with the buffers loaded (20 fF).
   The plan's 0.5 us transistor run serves the comparison with the model (agree_pct), which comes with it.

locked = 1 only when both pass. Each figure's line says its run (settle_* or xtor_*); power_mw is xtor's.
"""
import math
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lecor_sim import Corner, SimError, deck_text, emit, main_guard, run  # noqa: E402
import lecor_meas as lm  # noqa: E402
import lock_meas  # noqa: E402
import osc  # noqa: E402

F_REF = 100e6
N_DIV = 32
F_TARGET = F_REF * N_DIV
T_REF = 1 / F_REF
SETTLE_T = 3e-6          # settling run length (lock came at 1.3 us at tt, through two cycle slips)
SETTLE_DV = 0.10         # preset vctrl offset from the lock point (V): about 7 MHz at 75 MHz/V
SETTLE_LAG_NS = 2.0      # preset divider phase error: first divider edge 2 ns after its reference edge
XTOR_T = 0.15e-6         # transistor run length: the first divider edge at ~12 ns, then ten reference cycles
XTOR_STEP_NS = 0.5       # phase step of the transistor run: reference edge 0.5 ns before the divider's
T_RST = 10e-9            # divider reset released (transistor run)
DIV_FIRST_CYCLES = 6     # oscillator cycles from the divider's release to its first rising edge
LOAD_F = 20e-15          # the receiver's sampler load on each phase
CP_CODE = (1, 0)         # cp_code0, cp_code1 = 01: 300 uA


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


def settle_deck(c, vlock, kvco, cvar):
    v_start = vlock + SETTLE_DV
    # first divider edge at (180 - ph0)/360 of a reference period; reference edges at 5 ns + k * 10 ns
    ph0 = 180.0 - 360.0 * (5e-9 + SETTLE_LAG_NS * 1e-9) / T_REF
    body = BENCH_INV + ref_source(c.vdd, 5e-9) + f"""
vdd vdd 0 {c.vdd}
{logic('arm', 0, c.vdd)}{logic('cp_en', 1, c.vdd)}{logic('pre', 0, c.vdd)}
{logic('cp_code0', CP_CODE[0], c.vdd)}{logic('cp_code1', CP_CODE[1], c.vdd)}
xpfd vdd 0 ref div arm up upb dn dnb lecor_pfd
xcp vdd 0 up upb dn dnb cp_en pre cp_code0 cp_code1 vctrl lecor_cp
xlf vctrl 0 lecor_lf
* the eight varactors' capacitance on vctrl at the lock point, measured by the oscillator runs at this corner
cvar vctrl 0 {cvar:.6g}
xvco vctrl div vdd 0 behav_vcodiv f0={F_TARGET:.6g} v0={vlock:.6g} kvco={kvco:.6g} ph0={ph0:.6g}
.ic v(vctrl)={v_start:.6g} v(xlf.zc)={v_start:.6g}
"""
    control = f"""
set wr_singlescale
tran 50p {SETTLE_T:.6g} 0 50p
wrdata settle.dat v(ref) v(div) v(vctrl)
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
    kick = 0.05
    ics = []
    # a forward-phased kick on the four stages so that the ring is running in its mode from the start
    for k in range(4):
        a = kick * math.cos(math.radians(-45 * k))
        ics += [f"v(xpll.t{k}p)={c.vdd + a:.4g}", f"v(xpll.t{k}n)={c.vdd - a:.4g}"]
    loads = "\n".join(f"cl{k} ph{k} 0 {LOAD_F:.3g}" for k in range(8))
    body = BENCH_INV + ref_source(c.vdd, t_ref1) + f"""
vdd vdd 0 {c.vdd}
vrstb rstb 0 pwl(0 0 {T_RST:.6g} 0 {T_RST + 50e-12:.6g} {c.vdd})
{logic('bias_en', 1, c.vdd)}{logic('tail_en', 1, c.vdd)}{logic('cpl_strong', 0, c.vdd)}
{''.join(logic(f'b{k}', bits[k], c.vdd) for k in range(4))}
{logic('cp_en', 1, c.vdd)}{logic('pre', 0, c.vdd)}{logic('arm', 1, c.vdd)}{logic('out_en', 1, c.vdd)}
{logic('cp_code0', CP_CODE[0], c.vdd)}{logic('cp_code1', CP_CODE[1], c.vdd)}
xpll vdd 0 ref rstb bias_en tail_en cpl_strong b0 b1 b2 b3 cp_en pre cp_code0 cp_code1 arm out_en vctrl
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 cnt div ord0 ord1 ord2 lecor_pll
* the receiver's samplers: 20 fF on each phase
{loads}
.ic v(vctrl)={vlock:.6g} v(xpll.xlf.zc)={vlock:.6g} {' '.join(ics)}
"""
    control = f"""
set wr_singlescale
tran 6.25p {XTOR_T:.6g} 0 6.25p
wrdata xtor.dat v(ref) v(div) v(xpll.ck0) v(vctrl) i(vdd)
"""
    return deck_text(c, "loop transistor run: the whole lecor_pll from lock with a phase step", body,
                     includes=("analog/lecor_osc.spice", "analog/lecor_pll.spice"), control=control,
                     options="klu")


def judge_settle(folder, vdd):
    t, w = lm.read_wrdata(folder / "settle.dat", ["ref", "div", "vctrl"])
    tr = lm.crossings(t, w["ref"], vdd / 2, "rise")
    td = lm.crossings(t, w["div"], vdd / 2, "rise")
    locked, worst, ppm = lock_meas.settled(tr, td, n_div=N_DIV, f_target=F_TARGET)
    # first time from which every later edge pair is within 50 ps (settling time, for the notes)
    r, d = lock_meas.pair_edges(tr, td)
    bad = np.nonzero(np.abs(d - r) > 50e-12)[0]
    t_settle = r[bad[-1] + 1] if bad.size and bad[-1] + 1 < r.size else (r[0] if not bad.size else math.nan)
    return locked, worst, ppm, t_settle


def judge_xtor(folder, vdd, kvco):
    t, w = lm.read_wrdata(folder / "xtor.dat", ["ref", "div", "ck0", "vctrl", "idd"])
    tr = lm.crossings(t, w["ref"], vdd / 2, "rise")
    td = lm.crossings(t, w["div"], vdd / 2, "rise")
    tk = lm.crossings(t, w["ck0"], vdd / 2, "rise")
    ok, counts, e0, e_end, dv = lock_meas.count_and_sign(tr, td, tk, t, w["vctrl"], n_div=N_DIV,
                                                         kvco_sign=math.copysign(1, kvco))
    # power over the second half of the run (started, divider running); ngspice's i(vdd) flows into the source
    half = t >= t[-1] / 2
    p_w = -vdd * np.trapezoid(w["idd"][half], t[half]) / (t[half][-1] - t[half][0])
    return ok, counts, e0, e_end, dv, p_w


def main():
    c = Corner()
    t0 = time.time()
    band, vlock, kvco, cvar = osc.find_lock(c, F_TARGET)
    print(f"# lock point from the oscillator runs: band {band}, vctrl {vlock:.4f} V, "
          f"Kvco {kvco / 1e6:.1f} MHz/V, varactor load {cvar * 1e12:.3f} pF ({time.time() - t0:.0f} s)")
    emit("band_lock", band)
    emit("vlock_v", vlock)
    emit("kvco_mhz_v", kvco / 1e6)

    t1 = time.time()
    fs = run(c, "settle", settle_deck(c, vlock, kvco, cvar))
    s_locked, s_worst, s_ppm, s_t = judge_settle(fs, c.vdd)
    print(f"# settle run: {time.time() - t1:.0f} s")
    emit("settle_locked", int(s_locked))
    emit("settle_err_ps", s_worst * 1e12)
    emit("settle_ppm", s_ppm)
    emit("settle_time_us", s_t * 1e6)

    t2 = time.time()
    fx = run(c, "xtor", xtor_deck(c, band, vlock))
    x_ok, counts, e0, e_end, dv, p_w = judge_xtor(fx, c.vdd, kvco)
    print(f"# xtor run: {time.time() - t2:.0f} s for {XTOR_T * 1e6:.2f} us; counts {counts}")
    emit("xtor_ok", int(x_ok))
    emit("xtor_count_min", min(counts))
    emit("xtor_count_max", max(counts))
    emit("xtor_err0_ps", e0 * 1e12)
    emit("xtor_err10_ps", e_end * 1e12)
    emit("xtor_dvctrl_mv", dv * 1e3)
    emit("power_mw", p_w * 1e3)
    emit("locked", int(s_locked and x_ok))


if __name__ == "__main__":
    main_guard(main)
