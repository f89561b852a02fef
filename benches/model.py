import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# the model package (project root) before this folder, whose modules put it first on the path
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import edge, linear  # noqa: E402
from lecor_sim import Corner, SimError, deck_text, emit, emit_cost, main_guard, run  # noqa: E402
import lecor_meas as lm  # noqa: E402
import osc  # noqa: E402
import pfdcp  # noqa: E402

F_REF = 100e6
N_DIV = 32
F_TARGET = F_REF * N_DIV
CNT_WINDOW = 256          # fifth count of the search: reference cycles
CNT_DIV = 8               # cnt is the divider's /8 node
V_STEP_PUMP = 0.05        # pump DC sweep step (V)
T_DIV_RUN = 16e-9         # two div edges (the delay traced back from the second) and five cnt periods
DIV_STEP = 3.125e-12      # 100 steps a cycle of the 3.2 GHz clock: the delay within 0.1 ps of 2 ps steps
F_CK = 3.2e9
T_TUNE = 12e-9            # lock band's tuning runs: the ring settles about 0.5 MHz lower after 6 ns than at 2.5 ns
T_TUNE_FROM = 6e-9


# measurements

def trace_delay(t_out, chain):
    """Delay from the input edge that caused the last output edge, tracing back one stage at a time.

    chain: edge-time arrays from the output's driver back to the input, each stage toggled by the previous one;
    every step takes the latest edge at or before the later stage's edge.
    """
    t_out = np.asarray(t_out, float)
    if t_out.size < 1:
        raise lm.MeasureError("trace_delay: no output edge")
    t = float(t_out[-1])
    for edges in chain:
        edges = np.asarray(edges, float)
        before = edges[edges <= t]
        if before.size == 0:
            raise lm.MeasureError("trace_delay: a stage has no edge before the one it caused")
        t = float(before[-1])
    return float(t_out[-1]) - t


def edges_per_period(t_in, t_out):
    """Input edges between consecutive output edges (a divider's ratio, one value a period)."""
    t_in = np.asarray(t_in, float)
    t_out = np.asarray(t_out, float)
    if t_out.size < 2:
        raise lm.MeasureError("edges_per_period: fewer than two output edges")
    return [int(np.count_nonzero((t_in > a) & (t_in <= b))) for a, b in zip(t_out[:-1], t_out[1:])]


def band_step(f_pre, band):
    """Larger of the lock band's two steps to its neighbours at the preset (Hz)."""
    f = np.asarray(f_pre, float)
    if f.size < 2 or not 0 <= band < f.size or np.any(np.diff(f) >= 0):
        raise lm.MeasureError("band_step: the bands' frequencies must fall as the code rises")
    steps = [f[band - 1] - f[band]] if band > 0 else []
    steps += [f[band] - f[band + 1]] if band + 1 < f.size else []
    return float(max(steps))


def search_pick(f_pre, f_target=F_TARGET):
    """The band the search ends on: nearest the target at the preset."""
    f = np.asarray(f_pre, float)
    if f.size < 2 or not np.all(np.isfinite(f)):
        raise lm.MeasureError("search_pick needs every band's frequency")
    if not (f.min() <= f_target <= f.max()):
        raise lm.MeasureError(f"no band brackets {f_target / 1e9:.3f} GHz at the preset: the search fails")
    return int(np.argmin(np.abs(f - f_target)))


def extreme_lock_points(tuning, v_pre, d, f_target=F_TARGET):
    """(vctrl, kvco) where a band d above and d below the target at the preset v_pre locks.

    The band's curve is the lock band's shifted to meet f_target +- d at the preset; it locks where the lock band's
    own curve stands d below (above) its frequency at the preset. Fails when the curve can't reach that.
    """
    f_pre = float(tuning.freq(v_pre))
    out = []
    for sign in (+1, -1):
        vx = tuning.vctrl_at(f_pre - sign * d)
        if vx is None:
            raise lm.MeasureError(f"a band {sign * d / 1e6:+.1f} MHz from the target at the preset can't reach it")
        out.append((vx, float(tuning.kvco(vx))))
    return out


def plateau_centre(tuning, share=0.9, n=721):
    """Centre (V) of the span around the curve's steepest point where Kvco stays above `share` of its peak."""
    v = np.linspace(tuning.v[0], tuning.v[-1], n)
    k = np.asarray(tuning.kvco(v), float)
    if not np.all(np.isfinite(k)) or k.max() <= 0:
        raise lm.MeasureError("plateau_centre: the curve does not rise")
    j = int(np.argmax(k))
    lo, hi = j, j
    while lo > 0 and k[lo - 1] >= share * k[j]:
        lo -= 1
    while hi < n - 1 and k[hi + 1] >= share * k[j]:
        hi += 1
    return 0.5 * (v[lo] + v[hi])


# decks

def driver(tag, src, out, vdd_node="vdd"):
    """A source node through 50 ohm and 20 fF into two kit inverters: real edges and real drive on `out`."""
    return f"""R{tag}s {src} {tag}in 50
C{tag}in {tag}in 0 20f
XM{tag}1 {tag}b {tag}in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM{tag}2 {tag}b {tag}in {vdd_node} {vdd_node} sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM{tag}3 {out} {tag}b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM{tag}4 {out} {tag}b {vdd_node} {vdd_node} sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
"""


def preset_deck(c):
    body = """
vdd vdd 0 {vdd}
vh hi 0 {vdd}
* the search: pre = 1, cp_en = 0, no detector pulse, cp_code = 01; the filter's C1 and C2 on vctrl
xcp vdd 0 0 hi 0 hi 0 hi hi 0 vctrl lecor_cp
xlf vctrl 0 lecor_lf
"""
    control = """
op
wrdata preset.txt v(vctrl)
"""
    return deck_text(c, "model preset: lecor_cp with pre = 1, vctrl at DC", body, control=control)


def read_preset(folder, vdd):
    """vctrl (V) of the preset's operating point: wrdata after op writes one row, a scale and the value."""
    path = folder / "preset.txt"
    if not path.is_file():
        raise lm.MeasureError(f"no preset file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as e:
        raise lm.MeasureError(f"garbled preset file {path}: {e}") from e
    if data.shape != (1, 2) or not np.isfinite(data[0, 1]) or not 0.1 * vdd < data[0, 1] < 0.9 * vdd:
        raise lm.MeasureError(f"preset run: {data.tolist()} is not one vctrl inside the supply")
    return float(data[0, 1])


def pump_deck(c):
    body = f"""
vdd vdd 0 {{vdd}}
vh hi 0 {{vdd}}
vv v 0 dc {c.vdd / 2:.4f} ac 1
vmu v cu 0
vmd v cd 0
vmo v co 0
* UP alone, DN alone, both off; cp_en = 1, pre = 0, cp_code = 01
xcu vdd 0 hi 0 0 hi hi 0 hi 0 cu lecor_cp
xcd vdd 0 0 hi hi 0 hi 0 hi 0 cd lecor_cp
xco vdd 0 0 hi 0 hi hi 0 hi 0 co lecor_cp
"""
    n = int(round(c.vdd / V_STEP_PUMP))
    step = c.vdd / n
    # stop half a step beyond vdd: ngspice's summed steps may overshoot vdd by a rounding error and drop its point
    control = f"""
dc vv 0 {c.vdd + step / 2:.6f} {step:.10g}
wrdata pump_dc.txt i(vmu) i(vmd) i(vmo)
op
ac lin 3 1meg 3meg
let yim = imag(i(vmo))
wrdata pump_ac.txt yim
"""
    return deck_text(c, "model pump: lecor_cp currents over vctrl and its own load", body, control=control)


def tuning_deck(c, band, v, nl):
    """The oscillator and its loads (benches/osc.py's body, with lecor_pll's tank wire loads) with vctrl held, run
    long enough to settle."""
    body = osc.osc_body(c, band, f"{v:.4f}", strong=False, netlist_text=nl)
    return deck_text(c, f"model tuning: band {band}, vctrl {v:.3f} V", body, includes=("analog/lecor_osc.spice",),
                     control=tuning_control(), options="method=trap reltol=1e-3")


def tuning_control(data="waves.dat"):
    return f"tran {osc.TSTEP:.4g} {T_TUNE:.4g} 0 {osc.TSTEP:.4g}\nwrdata {data} {osc.WAVES}"


def tunings_deck(c, points, nl):
    """Tuning points [(name, band, vctrl)] as one run, each point's tuning_deck."""
    return osc.points_deck(c, "model tuning", points, nl, tuning_control("{name}.dat"))


def run_tunings(c, points, nl):
    """Frequencies (Hz) of tuning points [(band, vctrl)], one run."""
    pts = [(f"tune_b{b:02d}_{v:.3f}", b, v) for b, v in points]
    folder = run(c, osc.fresh_batch(c, pts, "tune"), tunings_deck(c, pts, nl))
    return [tuning_point(*tw) for tw in osc.read_points(folder, pts)]


def tuning_point(t, w):
    """Frequency (Hz) of stage 0 over the settled part of a tuning run."""
    if t[-1] < 0.95 * T_TUNE:
        raise lm.MeasureError("tuning run ended early")
    amp = osc.amplitude(t, w["t0p"] - w["t0n"], T_TUNE_FROM)
    if not amp > 0.1:
        raise lm.MeasureError(f"stage 0 does not oscillate (differential amplitude {amp:.3f} V)")
    return lm.differential_frequency(t, w["t0p"], w["t0n"], t_from=T_TUNE_FROM, t_to=t[-1], min_cycles=12)


SLEW_RATE = 0.1e9         # vctrl slew while a pulse drives it (V/s): about 300 uA into 3 pF
SLEW_T = (2e-9, 3e-9, 5e-9, 6e-9)   # pulse on, ramp start, ramp end, pulse off


def slew_points(vdd):
    return np.linspace(0.15, vdd - 0.15, 5)     # the node capacitances vary slowly: five points, 0.38 V apart


def slew_deck(c):
    """UP (DN) steered to a vctrl that a source ramps up (down) at SLEW_RATE through the pulse, at five points."""
    vdd = c.vdd
    t_on, t_r0, t_r1, t_off = SLEW_T
    dv = 0.5 * SLEW_RATE * (t_r1 - t_r0)
    lines = [
        "vdd vdd 0 {vdd}",
        "vh hi 0 {vdd}",
        f"vp p 0 pwl(0 0 {t_on:.4g} 0 {t_on + 50e-12:.4g} {vdd} {t_off:.4g} {vdd} {t_off + 50e-12:.4g} 0)",
        f"vpb pb 0 pwl(0 {vdd} {t_on:.4g} {vdd} {t_on + 50e-12:.4g} 0 {t_off:.4g} 0 {t_off + 50e-12:.4g} {vdd})",
    ]
    for j, v0 in enumerate(slew_points(vdd)):
        for tag, sign, pins in (("u", +1, "p pb 0 hi"), ("d", -1, "0 hi p pb")):
            a, b = v0 - sign * dv, v0 + sign * dv
            lines.append(f"vs{tag}{j} s{tag}{j} 0 pwl(0 {a:.4f} {t_r0:.4g} {a:.4f} {t_r1:.4g} {b:.4f} 7n {b:.4f})")
            lines.append(f"vm{tag}{j} s{tag}{j} o{tag}{j} 0")
            lines.append(f"x{tag}{j} vdd 0 {pins} hi 0 hi 0 o{tag}{j} lecor_cp")
    n = len(slew_points(vdd))
    probes = " ".join(f"i(vm{tag}{j})" for j in range(n) for tag in "ud")
    control = f"""
tran 10p 6.5n 0 10p
wrdata slew.txt {probes}
"""
    return deck_text(c, "model pump slew: UP and DN driving a moving vctrl", "\n".join(lines), control=control,
                     options="method=trap")


def read_slew(folder, vdd, v_dc, i_up_dc, i_dn_dc):
    """Node capacitance each branch adds on vctrl while steered there: its current deficit on a moving vctrl
    (mean over the ramp's middle 0.4 ns) against the DC current at the same vctrl, over the slew rate."""
    pts = slew_points(vdd)
    names = [f"{tag}{j}" for j in range(pts.size) for tag in "ud"]
    t, w = lm.read_wrdata(folder / "slew.txt", names)
    t_mid = 0.5 * (SLEW_T[1] + SLEW_T[2])
    m = np.abs(t - t_mid) <= 0.2e-9
    if np.count_nonzero(m) < 5:
        raise lm.MeasureError("slew run: too few points at the ramp's middle")
    c_up, c_dn = [], []
    for j, v0 in enumerate(pts):
        i_up = -float(np.mean(w[f"u{j}"][m]))      # sourced into the node
        i_dn = float(np.mean(w[f"d{j}"][m]))       # sunk from it
        c_up.append((float(np.interp(v0, v_dc, i_up_dc)) - i_up) / SLEW_RATE)
        c_dn.append((float(np.interp(v0, v_dc, i_dn_dc)) - i_dn) / SLEW_RATE)
    c_up, c_dn = np.array(c_up), np.array(c_dn)
    if not np.all(np.isfinite(c_up + c_dn)) or np.any(c_up < -0.2e-12) or np.any(c_dn < -0.2e-12):
        raise lm.MeasureError(f"slew run: implausible node capacitances {c_up} {c_dn}")
    return pts, np.maximum(c_up, 0.0), np.maximum(c_dn, 0.0)


T_PFD = 26e-9


def pfd_deck(c):
    # pair 1: div 0.3 ns after ref (reset pulse); pair 2: div 3 ns after ref (armed cut of the UP pulse)
    vdd = c.vdd
    body = f"""
vdd vdd 0 {{vdd}}
vh hi 0 {{vdd}}
vrs rs 0 pwl(0 0 5n 0 5.1n {vdd} 9n {vdd} 9.1n 0 15n 0 15.1n {vdd} 19n {vdd} 19.1n 0)
vds ds 0 pwl(0 0 5.3n 0 5.4n {vdd} 9.3n {vdd} 9.4n 0 18n 0 18.1n {vdd} 22n {vdd} 22.1n 0)
{driver('r', 'rs', 'ref')}{driver('d', 'ds', 'div')}
xpfd vdd 0 ref div hi up upb dn dnb wide lecor_pfd
* the pump as the detector's load, vctrl held at vdd/2
vvc vc 0 {vdd / 2:.4f}
xcp vdd 0 up upb dn dnb hi 0 hi 0 vc lecor_cp
"""
    control = f"""
tran 5p {T_PFD:.4g} 0 5p
wrdata pfd.txt v(ref) v(div) v(up) v(dn)
"""
    return deck_text(c, "model pfd: reset pulse and armed cut, lecor_pfd into lecor_cp", body, control=control,
                     options="method=trap")


def div_deck(c):
    per = 1 / F_CK
    body = f"""
vdd vdd 0 {{vdd}}
vcks cks 0 pulse(0 {c.vdd} 0.2n 30p 30p {per / 2 - 30e-12:.6g} {per:.6g})
{driver('k', 'cks', 'ck')}
vrstb rstb 0 pwl(0 0 1n 0 1.05n {c.vdd})
xdiv vdd 0 rstb ck cnt div lecor_div
* loads: div into the detector (its reference input held low), cnt into the counter's input and wire (~20 fF)
vrf rf 0 0
xpfd vdd 0 rf div 0 up upb dn dnb wide lecor_pfd
ccnt cnt 0 20f
"""
    control = f"""
tran {DIV_STEP:.4g} {T_DIV_RUN:.4g} 0 {DIV_STEP:.4g}
wrdata div.txt v(ck) v(xdiv.q1) v(xdiv.q1b) v(xdiv.q2b) v(xdiv.q3) v(xdiv.q4) v(xdiv.q5) v(cnt) v(div)
"""
    return deck_text(c, "model div: lecor_div at 3.2 GHz, delay and ratios", body, control=control,
                     options="method=trap")


# readers

def read_pump(folder, vdd):
    v, d = lm.read_wrdata(folder / "pump_dc.txt", ["iu", "id", "io"])
    i_up = -d["iu"]          # sourced into the held node
    i_dn = d["id"]           # sunk from it
    i_leak = -d["io"]
    if v.size < 10 or abs(v[0]) > 1e-6 or abs(v[-1] - vdd) > 1e-3:
        raise lm.MeasureError("pump sweep does not span 0 to vdd")
    f, d = lm.read_wrdata(folder / "pump_ac.txt", ["yim"])
    c_pump = float(np.mean(d["yim"] / (2 * math.pi * f)))
    if not (0 < c_pump < 5e-12):
        raise lm.MeasureError(f"pump's own capacitance on vctrl implausible: {c_pump}")
    return v, i_up, i_dn, i_leak, c_pump


def read_pfd(folder, vdd):
    t, w = lm.read_wrdata(folder / "pfd.txt", ["ref", "div", "up", "dn"])
    half = vdd / 2
    up_r = lm.crossings(t, w["up"], half, "rise")
    up_f = lm.crossings(t, w["up"], half, "fall")
    dn_r = lm.crossings(t, w["dn"], half, "rise")
    ref_r = lm.crossings(t, w["ref"], half, "rise")
    div_r = lm.crossings(t, w["div"], half, "rise")
    if ref_r.size != 2 or div_r.size != 2 or up_r.size < 2 or dn_r.size < 1:
        raise lm.MeasureError(f"pfd run: {ref_r.size} ref, {div_r.size} div, {up_r.size} up, {dn_r.size} dn edges")
    # pair 1: both outputs high together for the reset pulse
    m = t < 12e-9
    t_reset = pfdcp.overlap_width(t[m], w["up"][m], w["dn"][m], half)
    # pair 2: UP opens at the second reference edge and is cut while armed, before the divider's edge
    k = int(np.searchsorted(up_r, ref_r[1]))
    if k >= up_r.size:
        raise lm.MeasureError("pfd run: no UP pulse at the second reference edge")
    falls = up_f[up_f > up_r[k]]
    if falls.size == 0:
        raise lm.MeasureError("pfd run: the second UP pulse never ends")
    t_cut = float(falls[0] - up_r[k])
    if not (falls[0] < div_r[1]):
        raise lm.MeasureError("pfd run: the armed detector did not cut a 3 ns UP pulse")
    return t_reset, t_cut


def read_div(folder, vdd):
    names = ["ck", "q1", "q1b", "q2b", "q3", "q4", "q5", "cnt", "div"]
    t, w = lm.read_wrdata(folder / "div.txt", names)
    half = vdd / 2
    e = {n: lm.crossings(t, w[n], half, "rise") for n in names}
    e["q1f"] = lm.crossings(t, w["q1"], half, "fall")
    # chain back from div: q5 <- q4 <- q3 <- q2b <- q1b (q1 falling) <- ck
    delay = trace_delay(e["div"], [e["q5"], e["q4"], e["q3"], e["q2b"], e["q1b"], e["ck"]])
    cnt_ratio = edges_per_period(e["ck"], e["cnt"])
    div_ratio = edges_per_period(e["ck"], e["div"])
    if len(cnt_ratio) < 4 or len(div_ratio) < 1:
        raise lm.MeasureError(f"div run: {len(cnt_ratio) + 1} cnt and {len(div_ratio) + 1} div edges")
    return delay, cnt_ratio, div_ratio


# fit

@dataclass
class Fit:
    corner: str
    vdd: float
    v_pre: float              # the search preset: lecor_cp's vctrl with pre = 1
    f_pre: np.ndarray         # every band at the preset (Hz)
    band: int                 # the search's pick
    tuning: edge.Tuning       # lock band over 0 .. vdd
    v_ramp: np.ndarray        # varactor load on vctrl along the window (ramp run)
    c_ramp: np.ndarray
    pump: edge.Pump
    c_pump: float
    r: float
    c1: float
    c2_lf: float
    t_reset: float
    t_cut: float
    div_delay: float
    cnt_ratio: list
    div_ratio: list
    vlock: float
    kvco: float
    cvar: float
    blocks: edge.Blocks       # the edge-by-edge model at the lock point
    loop: linear.LoopParams   # the linear loop at the lock point

    def c2_at(self, v):
        """Shunt C on vctrl in total at v: the filter's C2, the varactors and the pump."""
        return self.c2_lf + float(np.interp(v, self.v_ramp, self.c_ramp)) + self.c_pump

    def icp_eff(self, v):
        """Pump current for the linear loop: a pulse that moves vctrl by dv leaves c_node dv on the steered
        branch's own node, so the charge reaching the filter is C2 / (C2 + c_node) of I x width (UP and DN mean)."""
        c2 = self.c2_at(v)
        c_node = 0.5 * (self.pump.c_node(v, True, False) + self.pump.c_node(v, False, True))
        return self.pump.icp(v) * c2 / (c2 + c_node)

    def loop_at(self, v):
        return linear.LoopParams(icp=self.icp_eff(v), r=self.r, c1=self.c1, c2=self.c2_at(v),
                                 kvco=float(self.tuning.kvco(v)), n=N_DIV)


def lock_band_points(vdd, v_pre):
    """vctrl of the lock band's tuning points: eight over the window and the preset, and the flat parts beyond."""
    inside = np.linspace(osc.V_MARGIN, vdd - osc.V_MARGIN, 8)
    pts = [0.0, 0.2, v_pre, vdd - 0.2, vdd] + list(inside)
    return sorted(set(round(float(p), 4) for p in pts))


def bisect_bands(f_of, f_target=F_TARGET, n=16):
    """The band nearest the target from the fewest band runs: both end bands, then bisection of the pair that
    brackets the target (the bands' frequencies fall as the code rises). f_of(band) -> Hz. Returns (pick, {band:
    Hz} of the bands run). Fails as search_pick does when no band brackets the target."""
    f = {0: f_of(0), n - 1: f_of(n - 1)}
    if not (f[n - 1] <= f_target <= f[0]):
        raise lm.MeasureError(f"no band brackets {f_target / 1e9:.3f} GHz at the preset: the search fails")
    lo, hi = 0, n - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        f[mid] = f_of(mid)
        if f[mid] > f_target:
            lo = mid
        else:
            hi = mid
    return (lo if abs(f[lo] - f_target) <= abs(f[hi] - f_target) else hi), f


def fit_corner(c, workers=2, log=print, full=True, all_bands=True, on_lock=None, fit_pool=None):
    """Every block run at corner c, and the fit. `workers` ngspice at once, and one more in fit_pool if given.

    full=False, for the linear loop alone: the lock band at six points over the window, no detector or divider
    run (t_reset, t_cut and div_delay are then nan and blocks is None). all_bands=False: the lock band found by
    bisection over six band runs instead of sixteen (f_pre is nan for the bands not run; the same pick).
    on_lock(band, vlock, tuning), if given, is called as soon as the lock band's curve is in, before the other
    block runs are read: a run that needs only the lock point starts there. fit_pool, if given, runs the blocks'
    own runs (pump, slew, filter, detector, divider, varactor ramp) beside the band and lock-band runs, which
    keep the `workers`; without it they all share the `workers`."""
    vdd = c.vdd
    nl = c.netlist.read_text()
    v_pre = round(read_preset(run(c, "preset", preset_deck(c)), vdd), 4)
    log(f"# search preset: vctrl {v_pre:.4f} V with pre = 1 ({v_pre / vdd:.4f} vdd)")
    ex = ThreadPoolExecutor(max_workers=max(1, workers))
    fx = ex if fit_pool is None else fit_pool

    def submit(name, deck):
        return fx.submit(run, c, name, deck)

    def submit_tuning(points):
        """Tuning points [(band, vctrl)] in `workers` runs side by side: {point: call giving its Hz}."""
        parts = osc.shares(points, workers)
        futs = [ex.submit(run_tunings, c, p, nl) for p in parts]
        return {pt: (lambda f=f, k=k: f.result()[k]) for f, p in zip(futs, parts) for k, pt in enumerate(p)}

    futs = []
    try:
        if all_bands:
            f_ends = {b: f for (b, _), f in submit_tuning([(b, v_pre) for b in range(16)]).items()}
        else:
            # the bisection's two end bands side by side, before the blocks' runs
            ends = {b: submit_tuning([(b, v_pre)])[(b, v_pre)] for b in (0, 15)}
        f_pump = submit("pump", pump_deck(c))
        f_slew = submit("slew", slew_deck(c))
        f_lf = submit("lf", pfdcp.ac_deck(c))
        f_pfd = submit("pfd", pfd_deck(c)) if full else None
        f_div = submit("div", div_deck(c)) if full else None
        futs = [f for f in (f_pump, f_slew, f_lf, f_pfd, f_div) if f is not None]

        if all_bands:
            f_pre = np.array([f_ends[b]() for b in range(16)])
            log("# every band at the preset (GHz): " + " ".join(f"{b}:{f / 1e9:.4f}" for b, f in enumerate(f_pre)))
            band = search_pick(f_pre)
        else:
            band, seen = bisect_bands(lambda b: ends[b]() if b in ends else submit_tuning([(b, v_pre)])[(b, v_pre)]())
            f_pre = np.array([seen.get(b, np.nan) for b in range(16)])
            f_ends = {b: (lambda x=x: x) for b, x in seen.items()}
            log("# bands at the preset by bisection (GHz): "
                + " ".join(f"{b}:{f / 1e9:.4f}" for b, f in sorted(seen.items())))
        v_pts = lock_band_points(vdd, v_pre) if full else sorted(
            set([round(v_pre, 4)] + [round(float(x), 4) for x in np.linspace(osc.V_MARGIN, vdd - osc.V_MARGIN, 5)]))
        rest = submit_tuning([(band, p) for p in v_pts if abs(p - v_pre) >= 1e-9])
        f_pts = {p: f_ends[band] if abs(p - v_pre) < 1e-9 else rest[(band, p)] for p in v_pts}
        f_ramp = fx.submit(osc._ramp, c, band, osc.V_MARGIN, vdd - osc.V_MARGIN, nl, "cv")
        futs.append(f_ramp)

        f_curve = [f_pts[p]() for p in v_pts]
        tuning = edge.Tuning(v_pts, f_curve)
        vlock = tuning.vctrl_at(F_TARGET)
        if vlock is None:
            raise lm.MeasureError(f"band {band} does not reach {F_TARGET / 1e9:.3f} GHz over 0 .. vdd")
        if on_lock is not None:
            on_lock(band, vlock, tuning)

        v_pump, i_up, i_dn, i_leak, c_pump = read_pump(f_pump.result(), vdd)
        v_node, c_up, c_dn = read_slew(f_slew.result(), vdd, v_pump, i_up, i_dn)
        fr, d = lm.read_wrdata(f_lf.result() / "ac.txt", ["yre", "yim"])
        r, c1, c2_lf = pfdcp.fit_lf(fr, d["yre"] + 1j * d["yim"])
        if full:
            t_reset, t_cut = read_pfd(f_pfd.result(), vdd)
            div_delay, cnt_ratio, div_ratio = read_div(f_div.result(), vdd)
        else:
            t_reset = t_cut = div_delay = float("nan")
            cnt_ratio, div_ratio = [CNT_DIV], [N_DIV]
        cv = f_ramp.result()
    finally:
        # a failure leaves no run of this fit behind in the shared pool
        for f in futs:
            f.cancel()
        ex.shutdown(wait=True, cancel_futures=True)
        for f in futs:
            if not f.cancelled():
                f.exception()

    if any(x != CNT_DIV for x in cnt_ratio) or any(x != N_DIV for x in div_ratio):
        raise lm.MeasureError(f"transistor divider: cnt every {cnt_ratio} and div every {div_ratio} ck edges")
    pump = edge.Pump(v_pump, i_up, i_dn, i_leak, v_node, c_up, c_dn)
    cvar = float(np.interp(vlock, cv["v"], cv["c"]))
    fit = Fit(c.name, vdd, v_pre, f_pre, band, tuning, cv["v"], cv["c"], pump, c_pump, r, c1, c2_lf, t_reset,
              t_cut, div_delay, cnt_ratio, div_ratio, vlock, float(tuning.kvco(vlock)), cvar, None, None)
    if full:
        fit.blocks = edge.Blocks(tuning, pump, r, c1, fit.c2_at(vlock), t_reset, t_cut, div_delay, N_DIV, CNT_DIV)
    fit.loop = fit.loop_at(vlock)
    return fit


def print_fit(fit, log=print):
    log("# lock band %d curve (V:GHz): " % fit.band
        + " ".join(f"{v:.2f}:{f / 1e9:.4f}" for v, f in zip(fit.tuning.v, fit.tuning.f)))
    log("# varactor load (V:pF): " + " ".join(f"{v:.2f}:{x * 1e12:.3f}" for v, x in zip(fit.v_ramp, fit.c_ramp)))
    log("# pump node while steered to vctrl, UP/DN (V:pF): " + " ".join(
        f"{v:.2f}:{cu * 1e12:.2f}/{cd * 1e12:.2f}" for v, cu, cd in zip(fit.pump.v_node, fit.pump.c_up, fit.pump.c_dn)))
    log("# pump UP/DN/leak at 0.35, vdd/2, vdd-0.35 (uA): " + "  ".join(
        f"{float(np.interp(v, fit.pump.v, fit.pump.i_up)) * 1e6:.1f}/"
        f"{float(np.interp(v, fit.pump.v, fit.pump.i_dn)) * 1e6:.1f}/"
        f"{float(np.interp(v, fit.pump.v, fit.pump.i_leak)) * 1e9:.1f}n"
        for v in (osc.V_MARGIN, fit.vdd / 2, fit.vdd - osc.V_MARGIN)))
    emit("preset_v", fit.v_pre, "{:.4f}")
    emit("plateau_v", plateau_centre(fit.tuning), "{:.4f}")
    emit("band_lock", fit.band, "{:.0f}")
    emit("vlock_v", fit.vlock, "{:.4f}")
    emit("kvco_mhz_v", fit.kvco / 1e6, "{:.2f}")
    emit("cvar_pf", fit.cvar * 1e12, "{:.3f}")
    emit("cp_load_pf", fit.c_pump * 1e12, "{:.3f}")
    emit("cp_up_node_pf", fit.pump.c_node(fit.vlock, True, False) * 1e12, "{:.3f}")
    emit("cp_dn_node_pf", fit.pump.c_node(fit.vlock, False, True) * 1e12, "{:.3f}")
    emit("icp_ua", fit.pump.icp(fit.vlock) * 1e6, "{:.1f}")
    emit("icp_eff_ua", fit.loop.icp * 1e6, "{:.1f}")
    emit("lf_r_kohm", fit.r / 1e3, "{:.3f}")
    emit("lf_c1_pf", fit.c1 * 1e12, "{:.3f}")
    emit("c2_total_pf", fit.loop.c2 * 1e12, "{:.3f}")
    emit("reset_ps", fit.t_reset * 1e12, "{:.1f}")
    emit("cut_ns", fit.t_cut * 1e9, "{:.3f}")
    emit("div_delay_ps", fit.div_delay * 1e12, "{:.1f}")
    emit("cnt_ratio", fit.cnt_ratio[-1], "{:.0f}")


def main():
    import startup as su
    from model import noise
    c = Corner()
    # ngspice at once: two for the bands and the lock band's points, then for the oscillator's noise runs and the
    # divider's; one for the start-up deck (it needs nothing of the fit), the blocks' runs and their noise runs
    with ThreadPoolExecutor(max_workers=1) as blocks, ThreadPoolExecutor(max_workers=2) as after:
        f_light = blocks.submit(run, c, "startup_light", su.light_deck(c, su.mismatch_header(c),
                                                                          c.netlist.read_text()))
        runs = {}

        def at_lock(band, vlock, tuning):
            runs.update(noise.start_runs(c, band, vlock, float(tuning.kvco(vlock)), after, blocks, logic_pool=after))

        fit = fit_corner(c, on_lock=at_lock, fit_pool=blocks)
        print_fit(fit)
        # window: half the band step plus one count of the fifth window either side of the target at the preset
        step = band_step(fit.f_pre, fit.band)
        count = F_REF * CNT_DIV / CNT_WINDOW
        d = step / 2 + count
        print(f"# band step {step / 1e6:.2f} MHz, one count of the fifth window {count / 1e6:.3f} MHz: "
              f"lock points where the band stands +-{d / 1e6:.2f} MHz from the target at the preset", flush=True)
        fc, pm = linear.phase_margin(fit.loop)
        emit("bw_lock_mhz", linear.bandwidth(fit.loop) / 1e6, "{:.3f}")
        emit("pm_lock_deg", pm, "{:.2f}")
        for tag, (vx, kv) in zip(("above", "below"), extreme_lock_points(fit.tuning, fit.v_pre, d)):
            p = fit.loop_at(vx)
            fc, pm = linear.phase_margin(p)
            print(f"# band {tag} the target: lock at {vx:.3f} V, Kvco {kv / 1e6:.1f} MHz/V, Icp {p.icp * 1e6:.1f} uA "
                  f"(effective), C2 {p.c2 * 1e12:.3f} pF, unity gain {fc / 1e6:.3f} MHz", flush=True)
            emit("bw_mhz", linear.bandwidth(p) / 1e6, "{:.3f}")
            emit("pm_deg", pm, "{:.2f}")
        noise_figures(c, fit, runs)
        cold_start(c, fit, f_light.result())
    emit_cost()


ORD_STOP_NS = 20.0        # sampler: 111 about 20 ns after ck0 stops (the div bench measures it; not run here)


def cold_start(c, fit, folder):
    """The cold start of the RTL in Icarus around the plant built from this fit and the figures of the start-up
    deck (light form) run at the corner in `folder` (tb/coldstart.py): coldstart_us, rst_n's release to lock."""
    import startup as su
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
    import coldstart
    from model import plant
    t, w = lm.read_wrdata(folder / "waves.dat", su.LIGHT_NAMES)
    s = su.measure_light(t, w, c.vdd)
    if "start_ns" not in s:
        raise lm.MeasureError(f"start-up deck: the ring did not start (amplitude {s['amp_v']:.3f} V)")
    emit("bias_start_ns", s["bias_ns"], "{:.2f}")
    emit("ring_start_ns", s["start_ns"], "{:.2f}")
    emit("ring_forward", s["forward_phase"], "{:.0f}")
    startup = dict(bias_start_ns=s["bias_ns"], ring_start_ns=s["start_ns"], forward=s["forward_phase"],
                   ord_stop_ns=ORD_STOP_NS, sources={
                       "start-up deck (light form), this bench run": "bias_start_ns (supply at 90 % to the tanks' "
                       "bias within 10 %), ring_start_ns (supply at 90 % to the tank at 90 % of its amplitude, "
                       "the bias rise counted in it again), forward (the tank phases' mode)",
                       "stated": f"ord_stop_ns {ORD_STOP_NS:g} (the sampler's clock-loss time; not run here)"})
    params = plant.params_from_fit(fit, startup, source=f"model bench at {c.name}, live fit")
    try:
        d = coldstart.run(params, c.dir / "coldstart")
    except coldstart.ColdStartError as e:
        raise SimError(f"cold start: {e}") from e
    print(f"# cold start (model with the RTL in Icarus), states (us: code): {d.get('states')}", flush=True)
    emit("coldstart_us", d["coldstart_us"], "{:.3f}")


def noise_figures(c, fit, runs=None):
    """The jitter estimate at the lock point; runs: its runs started at the lock point (noise.start_runs)."""
    from model import noise
    try:
        res = noise.estimate(c, fit.loop, c.dir / "noise", band=fit.band, vctrl=fit.vlock, runs=runs or None)
    except Exception as e:
        # the loop's figures above stand; the jitter rows get no value and fail
        print(f"noise estimate failed, no jitter figure: {type(e).__name__}: {e}", file=sys.stderr, flush=True)
        return
    print("# jitter: an estimate from .noise and the impulse sensitivity function, not a simulated figure",
          flush=True)
    emit("jitter_ps", res["total_ps"], "{:.4f}")
    for src, ps in res["shares"].items():
        emit(f"jitter_{src}_ps", ps, "{:.4f}")


if __name__ == "__main__":
    main_guard(main)
