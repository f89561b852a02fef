"""Supply ripple: the periodic jitter that 20 mV peak to peak at 1 MHz on vdd leaves at the outputs.

The oscillator runs on lecor_vreg's rails vddo (coils' centre taps, vb, vbb) and vref_f (varactor taps), so its
pushing from vdd at 1 MHz is taken in parts (Lecor design review of the plan, SR-10, RV-2, SR-13), at the corner's
lock point, each from held copies of the oscillator (lecor_osc, lecor_bias and the eight lecor_obin, the regulator
taken out, every supply a source):
- the rails' operating point: the oscillator with its regulator, an `op` (the tails are current sources and the
  ladders resistors, so the current each rail gives does not depend on the swing to first order; an op costs a
  second against a transient's tens);
- S_vddo at the ripple's frequency: vddo is not static (the varactor gates sit on their taps through 30 k and see
  the tank's common mode through Ca; vb and the cross pair's gates have corners of a few MHz to tens of MHz). Two
  copies held at the op's vddo step to vddo +- DV once they run; the difference of their frequencies per volt is
  the step response g(t), whose transform H(jw) = S_dc + jw int (g - S_dc) exp(-jwt) dt gives S_vddo at 1 MHz
  (and at 10 MHz, for the method's check), the part beyond the run from a static part plus an exponential fitted
  to its second half. The static form (two copies at vddo +- DV from their op, 7 ns) is printed beside it;
- S_vref: df/dV of vref_f, two static copies at vref_f +- DV (at 1 MHz its magnitude is 1.6 % below the static
  one: -54.93 in phase and +9.03 in quadrature against -56.57 MHz/V, a 1 MHz sine transient of a held copy, tt);
- S_direct, in three parts, each from two copies with one supply at vdd +- DV and the rails held: the eight
  lecor_obin's supply (their load resistors), lecor_bias's (the tails' and buffers' references), and every other
  pin on vdd (the tanks' enable inverters, tail_en and the band bits that are set); S_direct is their sum;
- H_vddo, H_vref: lecor_vreg's transfer from vdd to vout and to vref_f at 1 MHz, an AC run with the oscillator's
  load at the corner (vout sinking the measured current with the tanks' decoupling beside it, vref_f into the
  resistor that draws its measured current);
- osc_push_mhz_v = |S_vddo(1 MHz)| |H_vddo| + |S_vref| |H_vref| + |S_direct|: the parts added as if in phase, a
  bound; osc_push_rails_mhz_v its first two terms.
The pump's V_mid is vdd / 2, so its UP and DN mismatch at the lock point moves with vdd: with both on (the
detector's reset overlap, every reference cycle) the net current's change per volt, times the overlap, over Icp,
is the lag of the divider's edge behind the reference's per volt (cp_push_ps_v), a delay at the detector's input.
The buffers' and the divider's delay per volt are taken on vdd. The periodic jitter parts are added peak to peak
as if in phase, so pj_pp_ps is a bound.
"""
import importlib.util
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
from cpbias import read_print  # noqa: E402
from lecor_meas import MeasureError, crossings, differential_frequency, read_wrdata  # noqa: E402
from lecor_sim import ROOT, Corner, SimError, deck_text, emit, emit_cost, main_guard, run, run_many  # noqa: E402
from model.linear import closed_loop, error_tf  # noqa: E402
from vreg import V_LOW, psrr_at  # noqa: E402  (V_LOW: below it vout's current sink falls to 0, as in vreg's loads)

F_RIPPLE = 1e6
F_CHECK = 10e6              # the method's check runs here too (SR-10): the bench prints its bound at 10 MHz
V_RIPPLE_PP = 20e-3
DV = 10e-3                  # each copy's offset on the rail it varies
F_OUT = 3.2e9
TSTEP = 6.25e-12            # 50 steps a cycle
T_OSC = 13e-9               # 7 ns (22 cycles) measured: pushing within 0.13 % of 10 ns's at the three corners
T_OSC_FROM = 6e-9
T_STEP_AT = 5e-9            # the step copies' step on vddo, once the ring runs at full swing
T_STEP_RUN = 150e-9         # the step response after it: |S_vddo(1 MHz)| within 0.3 % of a 500 ns run's and of a
                            # 1 MHz sine transient's (tt, held copy); 100 to 500 ns all within 1.5 %
BIN = 0.5e-9                # the step copies' frequency, one value a bin (1.6 cycles; 0.1 % of 1 MHz's period)
T_RESET = 2e-9
T_DIV = 28e-9               # two divider edges (about 14 and 24 ns) and 50 buffer edges after T_DIV_FROM
T_DIV_FROM = 12e-9
AC_GRID = (50, 1e5, 3e7)    # points a decade, from, to: around F_RIPPLE and F_CHECK
# A held copy's supplies, its ports after the tank nodes: every pin on vdd that is not one of the next two (the
# tanks' enable inverters, tail_en, the band bits that are set), the eight lecor_obin's, lecor_bias's (with its
# enable), and the two rails
SUPPLIES = ("vdd", "vdd_obin", "vdd_bias", "vddo", "vref_f")
COPIES = {                  # static copy: (supply varied, sign); the others held at their values
    "fhi": ("vref_f", 1), "flo": ("vref_f", -1),
    "ohi": ("vddo", 1), "olo": ("vddo", -1),
    "ihi": ("vdd_obin", 1), "ilo": ("vdd_obin", -1),
    "thi": ("vdd_bias", 1), "tlo": ("vdd_bias", -1),
    "xhi": ("vdd", 1), "xlo": ("vdd", -1),
}
PAIRS = (("vref", "fhi", "flo"), ("vddo", "ohi", "olo"), ("obin", "ihi", "ilo"), ("tails", "thi", "tlo"),
         ("other", "xhi", "xlo"))
DIRECT = ("obin", "tails", "other")
STEPS = {"su": 1, "sd": -1}  # the step copies: vddo from its value to value +- DV at T_STEP_AT


def model_bench():
    """benches/model.py (loaded by path: its name would hide the model package)."""
    path = HERE / "model.py"
    if not path.is_file():
        raise SimError("benches/model.py is not there: no fitted loop, so no ripple figure")
    spec = importlib.util.spec_from_file_location("lecor_model_bench", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    for name in ("fit_corner", "pfd_deck", "read_pfd"):
        if not hasattr(mod, name):
            raise SimError(f"benches/model.py has no {name}: no fitted loop, so no ripple figure")
    return mod


# measurements

def pushing(f_hi, f_lo, dv=DV):
    """Sensitivity (per V) from values on vdd + dv and vdd - dv."""
    if not (np.isfinite(f_hi) and np.isfinite(f_lo)) or dv <= 0:
        raise MeasureError("pushing: values must be finite and dv positive")
    return (f_hi - f_lo) / (2 * dv)


def delay_shift(t_hi, t_lo, period):
    """Mean of (t_hi - t_lo) over edges paired one to one; the copies must keep the same edge count."""
    t_hi = np.asarray(t_hi, float)
    t_lo = np.asarray(t_lo, float)
    if t_hi.size < 2 or t_hi.size != t_lo.size:
        raise MeasureError(f"delay_shift: {t_hi.size} and {t_lo.size} edges")
    d = t_hi - t_lo
    if np.max(np.abs(d)) > period / 4:
        raise MeasureError("delay_shift: the copies' edges are not paired")
    return float(np.mean(d))


def rail_loads(op, vdd):
    """The rails' operating point from the op's print: {vddo, vref_f (V), i_vddo, i_vref (A) given by the
    regulator, r_vref (ohm): vref_f's load as a resistor}. Fails on a rail outside (0, vdd) or a current not
    flowing out of the regulator."""
    keys = ("v(vddo)", "v(vref_f)", "i(vmo)", "i(vmf)")
    if any(k not in op for k in keys):
        raise MeasureError(f"rail_loads: the op gives {sorted(op)}, not {list(keys)}")
    vo, vf, io, i_f = (float(op[k]) for k in keys)
    if not all(math.isfinite(x) for x in (vo, vf, io, i_f)):
        raise MeasureError("rail_loads: a value is not finite")
    if not (0 < vf < vo < vdd):
        raise MeasureError(f"rail_loads: vref_f {vf:.4f} V and vddo {vo:.4f} V are not 0 < vref_f < vddo < vdd")
    if not (io > 0 and i_f > 0):
        raise MeasureError(f"rail_loads: the regulator gives {io * 1e3:.3f} mA (vddo) and {i_f * 1e6:.2f} uA "
                           "(vref_f): a rail draws nothing or feeds back")
    return {"vddo": vo, "vref_f": vf, "i_vddo": io, "i_vref": i_f, "r_vref": vf / i_f}


def gain_from_db(db):
    """|H| from a rejection in dB (-20 log10 |H|)."""
    if db is None or not math.isfinite(db):
        raise MeasureError("gain_from_db: no rejection")
    return 10 ** (-db / 20)


def push_bound(s_vddo, s_vref, s_direct, h_vddo, h_vref):
    """Pushing from vdd at the ripple's frequency, the parts added as if in phase (Hz/V): |S_vddo| |H_vddo| +
    |S_vref| |H_vref| + |S_direct|; each S in Hz/V (S_vddo may be complex, at that frequency), each H the
    regulator's |transfer| to that rail."""
    if s_direct is None or not np.isfinite(s_direct):
        raise MeasureError("push_bound: a part is not finite")
    try:
        return rails_bound(s_vddo, s_vref, h_vddo, h_vref) + float(abs(s_direct))
    except MeasureError as e:
        raise MeasureError(f"push_bound: {e}") from None


def rails_bound(s_vddo, s_vref, h_vddo, h_vref):
    """The rails' part of the pushing from vdd (Hz/V): |S_vddo| |H_vddo| + |S_vref| |H_vref|; each S in Hz/V of its
    rail (real or complex, at the ripple's frequency), each H the regulator's |transfer| to that rail."""
    vals = (s_vddo, s_vref, h_vddo, h_vref)
    if not all(x is not None and np.isfinite(x) for x in vals):
        raise MeasureError("rails_bound: a part is not finite")
    if h_vddo < 0 or h_vref < 0:
        raise MeasureError("rails_bound: a transfer's magnitude is negative")
    return float(abs(s_vddo) * h_vddo + abs(s_vref) * h_vref)


def direct_sum(parts):
    """S_direct (Hz/V): the sum of its parts {obin, tails, other} (signed: the three supplies are one vdd)."""
    if sorted(parts) != sorted(DIRECT):
        raise MeasureError(f"direct_sum: parts {sorted(parts)}, not {sorted(DIRECT)}")
    if not all(x is not None and math.isfinite(x) for x in parts.values()):
        raise MeasureError("direct_sum: a part is not finite")
    return float(sum(parts[k] for k in DIRECT))


def rising_zeros(t, y):
    """Times where y rises through 0: the root of the cubic through the two samples either side (linear
    interpolation errs by up to about 6 fs a crossing at 3.2 GHz on a 10 ps grid, which a 0.5 ns bin of a 20 mV
    step response reads as several MHz/V)."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    s = np.signbit(y)
    i = np.nonzero(s[:-1] & ~s[1:])[0]
    i = i[(i >= 1) & (i + 2 < t.size)]
    x = t[i] + (t[i + 1] - t[i]) * (-y[i]) / (y[i + 1] - y[i])
    xs = np.stack([t[i - 1], t[i], t[i + 1], t[i + 2]])
    ys = np.stack([y[i - 1], y[i], y[i + 1], y[i + 2]])
    for _ in range(4):
        p = np.zeros_like(x)
        dp = np.zeros_like(x)
        for j in range(4):
            others = [m for m in range(4) if m != j]
            den = np.prod([xs[j] - xs[m] for m in others], axis=0)
            terms = [x - xs[m] for m in others]
            p += ys[j] * terms[0] * terms[1] * terms[2] / den
            dp += ys[j] * (terms[1] * terms[2] + terms[0] * terms[2] + terms[0] * terms[1]) / den
        step = np.where(dp > 0, p / np.where(dp > 0, dp, 1.0), 0.0)
        x = np.clip(x - step, t[i], t[i + 1])
    return x


def copy_bins(t, waves, tag, edges):
    """A copy's frequency (Hz) in each bin between `edges`: the mean over its four stages of the rising zero
    crossings of t{k}p - t{k}n in the bin, each stage's count interpolated between its crossings. Fails where a
    stage misses a cycle or does not run through the bins."""
    t = np.asarray(t, float)
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise MeasureError("copy_bins: the bins' edges must rise")
    out = []
    for k in range(4):
        p, n = waves.get(f"{tag}t{k}p"), waves.get(f"{tag}t{k}n")
        if p is None or n is None:
            raise MeasureError(f"copy_bins: no waves of copy {tag}, stage {k}")
        x = rising_zeros(t, np.asarray(p, float) - np.asarray(n, float))
        if x.size < 3 or x[0] > edges[0] or x[-1] < edges[-1]:
            raise MeasureError(f"copy_bins: copy {tag}, stage {k} does not run from {edges[0] * 1e9:.2f} to "
                               f"{edges[-1] * 1e9:.2f} ns")
        x = x[max(0, int(np.searchsorted(x, edges[0])) - 1):int(np.searchsorted(x, edges[-1])) + 1]
        period = np.diff(x)
        if np.max(period) > 1.5 * np.median(period):
            raise MeasureError(f"copy_bins: copy {tag}, stage {k} misses a cycle")
        out.append(np.diff(np.interp(edges, x, np.arange(x.size, dtype=float))) / np.diff(edges))
    return np.mean(out, axis=0)


def fit_tail(t, g, t_from, t_end, n_tau=240):
    """(s_dc, b, tau): g = s_dc + b exp(-(t - t_end) / tau) fitted by least squares over t >= t_from (b: the
    exponential's part at t_end, the run's end), tau from 1 ns to 20 times the run (a drift slower than that reads
    as part of s_dc). Needs ten points."""
    t = np.asarray(t, float)
    g = np.asarray(g, float)
    if t.shape != g.shape or not np.all(np.isfinite(g)) or not np.all(np.isfinite(t)):
        raise MeasureError("fit_tail: t and g must be equal finite arrays")
    m = t >= t_from
    if np.count_nonzero(m) < 10:
        raise MeasureError(f"fit_tail: {np.count_nonzero(m)} points after {t_from * 1e9:.1f} ns, need ten")
    tm, gm = t[m], g[m]

    def fit(tau):
        a = np.column_stack([np.ones_like(tm), np.exp(-(tm - tm[0]) / tau)])
        c, *_ = np.linalg.lstsq(a, gm, rcond=None)
        return float(np.sum((gm - a @ c) ** 2)), float(c[0]), float(c[1]) * math.exp(-(t_end - tm[0]) / tau), tau

    grid = np.geomspace(1e-9, 20 * t[-1], n_tau)
    k = min(range(n_tau), key=lambda i: fit(grid[i])[0])
    # then a finer grid between the best point's neighbours
    fine = np.geomspace(grid[max(k - 1, 0)], grid[min(k + 1, n_tau - 1)], 81)
    best = min((fit(float(x)) for x in fine), key=lambda r: r[0])
    return best[1], best[2], best[3]


def step_transfer(t0, g, width, freqs, tail):
    """S(jw) (per V, complex) at each of `freqs` from a step response: g[k] the mean response in [t0[k], t0[k] +
    width] after a step at 0 (t0 in a row, `width` apart), and tail = (s_dc, b, tau) its fit beyond the last bin
    (fit_tail's, b at the last bin's end):
    S(jw) = s_dc + jw int_0^inf (g(t) - s_dc) exp(-jwt) dt."""
    t0 = np.asarray(t0, float)
    g = np.asarray(g, float)
    s_dc, b, tau = tail
    if t0.shape != g.shape or t0.size < 2 or not np.all(np.isfinite(g)) or width <= 0:
        raise MeasureError("step_transfer: bins and values must be equal finite arrays and the width positive")
    if abs(t0[0]) > 1e-3 * width or np.max(np.abs(np.diff(t0) - width)) > 1e-3 * width:
        raise MeasureError("step_transfer: the bins must follow one another from the step")
    if not all(math.isfinite(x) for x in tail) or tau <= 0:
        raise MeasureError("step_transfer: the tail's fit is not finite")
    end = t0[-1] + width
    out = []
    for f in np.atleast_1d(freqs):
        w = 2 * math.pi * float(f)
        body = np.sum((g - s_dc) * (np.exp(-1j * w * t0) - np.exp(-1j * w * (t0 + width)))) / (1j * w)
        rest = b * np.exp(-1j * w * end) / (1 / tau + 1j * w)
        out.append(complex(s_dc + 1j * w * (body + rest)))
    return out


def sine_response(tc, f, f_sine, t0, amp):
    """(S, rms residual): the response per V, in phase + 1j * in quadrature, of a frequency f(tc) to amp sin(2 pi
    f_sine (t - t0)), from the least-squares fit f = c + a sin + b cos over the samples given (S = (a + jb) / amp)."""
    tc = np.asarray(tc, float)
    f = np.asarray(f, float)
    if tc.shape != f.shape or tc.size < 8 or not np.all(np.isfinite(f)) or amp == 0:
        raise MeasureError("sine_response: t and f must be equal finite arrays of eight or more, amp non-zero")
    w = 2 * math.pi * f_sine
    a = np.column_stack([np.ones_like(tc), np.sin(w * (tc - t0)), np.cos(w * (tc - t0))])
    if np.linalg.matrix_rank(a) < 3:
        raise MeasureError("sine_response: the samples do not span the sine")
    c, *_ = np.linalg.lstsq(a, f, rcond=None)
    return complex(c[1], c[2]) / amp, float(np.sqrt(np.mean((f - a @ c) ** 2)))


def cp_delay(i_hi, i_lo, t_ov, icp, dv=DV):
    """The lag of the divider's edge behind the reference's per volt of vdd (s/V), from the pump's net current
    into vctrl with UP and DN both on (A) on vdd + dv and vdd - dv: in lock Icp (t_div - t_ref) + i_net t_ov = 0
    each reference cycle, so d(t_div - t_ref)/dV = -(di_net/dV) t_ov / Icp."""
    vals = (i_hi, i_lo, t_ov, icp)
    if not all(x is not None and math.isfinite(x) for x in vals) or dv <= 0:
        raise MeasureError("cp_delay: values must be finite and dv positive")
    if not (t_ov > 0 and icp > 0):
        raise MeasureError(f"cp_delay: overlap {t_ov} s and Icp {icp} A must be positive")
    return -pushing(i_hi, i_lo, dv) * t_ov / icp


def pj_parts(k_osc, d_buf, d_div, d_cp, loop, f_ripple=F_RIPPLE, v_pp=V_RIPPLE_PP, f0=F_OUT):
    """Peak-to-peak periodic jitter (s) at the outputs of each part, and their sum.

    k_osc: oscillator pushing (Hz/V); d_buf, d_div: delay per V of the buffers and the divider (s/V); d_cp: the
    pump's lag of the divider's edge per V at the detector's input (s/V), through the same closed loop.
    """
    amp = v_pp / 2
    phase = abs(k_osc) * amp / f_ripple * abs(complex(error_tf(f_ripple, loop)))
    follow = abs(complex(closed_loop(f_ripple, loop))) / loop.n
    parts = {"osc": 2 * phase / (2 * math.pi * f0),
             "div": 2 * abs(d_div) * amp * follow,
             "cp": 2 * abs(d_cp) * amp * follow,
             "buf": 2 * abs(d_buf) * amp}
    for k, v in parts.items():
        if not math.isfinite(v):
            raise MeasureError(f"pj_parts: {k} not finite")
    parts["total"] = parts["osc"] + parts["div"] + parts["cp"] + parts["buf"]
    return parts


# decks

def vddo_decoupling(tank_text, osc_text, out="o"):
    """The tanks' capacitors from vddo to vss (lecor_tank's, once for each tank in lecor_osc), as lines on `out`."""
    import osc
    tanks = osc.subckt_defs(tank_text)
    if "lecor_tank" not in tanks:
        raise SimError("lecor_tank is not in the netlist")
    ports = tanks["lecor_tank"][0]
    if "vddo" not in ports or "vss" not in ports:
        raise SimError(f"lecor_tank's ports {ports} hold no vddo and vss")
    caps = []
    for line in tanks["lecor_tank"][2]:
        tok = line.split()
        pos = [t for t in tok[1:] if "=" not in t]
        if tok[0].lower().startswith("x") and len(pos) == 3 and "cap_mim" in pos[2].lower() \
                and {pos[0].lower(), pos[1].lower()} == {"vddo", "vss"}:
            caps.append((pos[2], [t for t in tok[1:] if "=" in t]))
    if not caps:
        raise SimError("lecor_tank has no capacitor from vddo to vss")
    cells = osc.subckt_defs(osc_text)
    if "lecor_osc" not in cells:
        raise SimError("lecor_osc is not in its file")
    n = sum(1 for line in cells["lecor_osc"][2]
            if [t for t in line.split()[1:] if "=" not in t][-1:] == ["lecor_tank"])
    if n < 1:
        raise SimError("lecor_osc holds no lecor_tank")
    return [f"XCdo{k}_{j} {out} 0 {model} {' '.join(par)}" for k in range(n) for j, (model, par) in enumerate(caps)]


def held_copy(body, name):
    """The oscillator's bench body (osc_copy_body) as a subckt whose supplies are ports: after the tank nodes
    (OSC_PORTS), SUPPLIES: vdd (the tanks' enable inverters, tail_en and the band bits that are set, all logic on
    vdd), vdd_obin (the eight lecor_obin), vdd_bias (lecor_bias and its enable), vddo and vref_f; the regulator
    taken out. A line left on the bench's own {vdd} fails: it would hold a pin that moves with vdd."""
    import osc
    need = ("vdd vdd 0 {vdd}", "ven tail_en 0 {vdd}", osc.RAILS)
    lines = body.splitlines()
    missing = [x for x in need if x not in lines]
    if missing:
        raise SimError(f"{name}: the oscillator body has no line {missing[0]!r}")
    # tail_en and the set band bits become the copy's vdd node itself (a 0 V source from each to vdd stopped
    # KLU's first time point in the vref_f copies, tt)
    tied = {"tail_en"}
    for line in lines:
        if re.fullmatch(r"vb[0-3] b[0-3] 0 \S+", line):
            try:
                if float(line.split()[3]) > 0:
                    tied.add(line.split()[1])
            except ValueError:
                raise SimError(f"{name}: band bit {line!r} is not a number") from None
    out = []
    for line in lines:
        tok = line.split()
        if line in ("vdd vdd 0 {vdd}", osc.RAILS, "ven tail_en 0 {vdd}"):
            continue
        if re.fullmatch(r"vb[0-3] b[0-3] 0 \S+", line) and tok[1] in tied:
            continue
        if tok and tok[0].lower().startswith("xin"):
            if tok[1] != "vdd":
                raise SimError(f"{name}: {tok[0]} is not on vdd")
            tok = [tok[0], "vdd_obin"] + tok[2:]
        elif tok and tok[0].lower() == "xbias":
            if tok[1] != "vdd" or tok[3] != "vdd":
                raise SimError(f"{name}: lecor_bias's supply and enable are not vdd")
            tok = [tok[0], "vdd_bias", tok[2], "vdd_bias"] + tok[4:]
        if tok and not tok[0].startswith("*"):
            line = " ".join("vdd" if x in tied else x for x in tok)
        if "{vdd" in line:
            raise SimError(f"{name}: {line!r} stays on the bench's own vdd")
        out.append(line)
    if not any(l.lower().startswith("xin") for l in out) or not any(l.lower().startswith("xbias") for l in out):
        raise SimError(f"{name}: the body holds no lecor_obin or no lecor_bias")
    return "\n".join([f".subckt {name} {' '.join(OSC_PORTS + list(SUPPLIES))}", *out, f".ends {name}"])


def copy_lines(tag, values, vddo_source=None):
    """One held copy of ripple_osc: a source for each supply at its value (vddo's from vddo_source if given) and the
    instance, its tank nodes {tag}t0p ..."""
    lines = []
    for s in SUPPLIES:
        if s not in values or not math.isfinite(values[s]):
            raise SimError(f"copy {tag}: no value for {s}")
        src = vddo_source if (s == "vddo" and vddo_source) else f"{values[s]:.6f}"
        lines.append(f"V{tag}_{s} {tag}_{s} 0 {src}")
    lines.append(f"X{tag} " + " ".join(f"{tag}{p}" for p in OSC_PORTS) + " "
                 + " ".join(f"{tag}_{s}" for s in SUPPLIES) + " ripple_osc")
    return lines


def metered_rails():
    """osc.RAILS with ammeters on the regulator's two outputs: Vmo gives vddo's current, Vmf vref_f's."""
    import osc
    tok = osc.RAILS.split()
    if len(tok) < 7 or tok[4:6] != ["vddo", "vref_f"] or tok[6] != "lecor_vreg":
        raise SimError(f"osc.RAILS {osc.RAILS!r} is not lecor_vreg with outputs vddo and vref_f")
    return "\n".join([" ".join(tok[:4] + ["vddo_r", "vref_r"] + tok[6:]), "Vmo vddo_r vddo 0", "Vmf vref_r vref_f 0"])


def osc_copy_body(corner, band, vlock):
    """osc.osc_body at the lock point with lecor_bias on the body's own supply for the tails' references and the
    eight lecor_obin's bias (their ib shared, as lecor_pll holds the buffers), the sampler's output into a diode."""
    import osc
    body = osc.osc_body(corner, band, f"{vlock:.4f}")
    lines = body.splitlines()
    refs = [l for l in lines if l.startswith(("ireg ", "icpl ", "ibuf"))]
    if len(refs) != 10:
        raise SimError(f"oscillator body: {len(refs)} of the ten reference sources (ireg, icpl, ibuf0..7) found")
    lines = [l for l in lines if l not in refs]
    text = re.sub(r"\bibb[0-7]\b", "ib_buf", "\n".join(lines))
    text += ("\n* tail and buffer references from lecor_bias on the copy's own supply; the sampler's into a diode\n"
             "Xbias vdd 0 vdd ib_reg ib_cpl ib_buf ib_smp lecor_bias\n"
             "XDsmp ib_smp ib_smp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58")
    return text


OSC_PORTS = [f"t{k}{s}" for k in range(4) for s in "pn"]


def rails_deck(corner, band, vlock):
    """The oscillator with its regulator at the lock point, an op: the rails and the currents they give."""
    import osc
    body = osc_copy_body(corner, band, vlock).replace(osc.RAILS, metered_rails())
    ctl = "op\nprint v(vddo) v(vref_f) i(vmo) i(vmf) > op.txt"
    return deck_text(corner, f"ripple: the oscillator's rails, band {band}, vctrl {vlock:.3f} V", body,
                     includes=("analog/lecor_osc.spice",), control=ctl)


def held_values(corner, rails):
    """Each supply's value at the lock point: vdd for the three on vdd, the op's for the rails."""
    return {"vdd": corner.vdd, "vdd_obin": corner.vdd, "vdd_bias": corner.vdd, "vddo": rails["vddo"],
            "vref_f": rails["vref_f"]}


def copies_deck(corner, band, vlock, rails, tags):
    """Static copies `tags` (keys of COPIES), every supply held at its value and one offset by +- DV, one run."""
    body = osc_copy_body(corner, band, vlock)
    lines = [held_copy(body, "ripple_osc")]
    for tag in tags:
        supply, sign = COPIES[tag]
        val = held_values(corner, rails)
        val[supply] += sign * DV
        lines += copy_lines(tag, val)
    names = [f"{tag}{p}" for tag in tags for p in OSC_PORTS]
    ctl = (f"tran {TSTEP:.4g} {T_OSC:.4g} {T_OSC_FROM - 1e-9:.4g} {TSTEP:.4g}\nset wr_singlescale\n"
           "wrdata osc.dat " + " ".join(f"v({n})" for n in names))
    # klu: the default solver's waves (within 10 nV), about 7 % less CPU
    deck = deck_text(corner, f"ripple: oscillator copies {', '.join(tags)}, band {band}, vctrl {vlock:.3f} V",
                     "\n".join(lines), includes=("analog/lecor_osc.spice",), control=ctl,
                     options="method=trap reltol=1e-3 klu")
    return deck, names


def step_deck(corner, band, vlock, rails):
    """The step copies (STEPS): every supply held at its value, vddo stepped by +- DV at T_STEP_AT, one run."""
    body = osc_copy_body(corner, band, vlock)
    lines = [held_copy(body, "ripple_osc")]
    vo = rails["vddo"]
    for tag, sign in STEPS.items():
        src = (f"pwl(0 {vo:.6f} {T_STEP_AT:.4g} {vo:.6f} {T_STEP_AT + 20e-12:.4g} {vo + sign * DV:.6f})")
        lines += copy_lines(tag, held_values(corner, rails), vddo_source=src)
    names = [f"{tag}{p}" for tag in STEPS for p in OSC_PORTS]
    ctl = (f"tran {TSTEP:.4g} {T_STEP_AT + T_STEP_RUN:.4g} {T_STEP_AT - 3e-9:.4g} {TSTEP:.4g}\n"
           "set wr_singlescale\nwrdata step.dat " + " ".join(f"v({n})" for n in names))
    deck = deck_text(corner, f"ripple: vddo stepped by +-{DV * 1e3:.0f} mV in two held copies, band {band}, "
                     f"vctrl {vlock:.3f} V", "\n".join(lines), includes=("analog/lecor_osc.spice",), control=ctl,
                     options="method=trap reltol=1e-3 klu")
    return deck, names


def vreg_ac_deck(corner, rails, netlist_text):
    """lecor_vreg as the oscillator holds it, loaded as at the corner's lock point, 1 V ac on its supply."""
    import osc
    par = [t for t in osc.RAILS.split() if "=" in t]
    caps = vddo_decoupling(netlist_text, (ROOT / "analog/lecor_osc.spice").read_text())
    lines = ["Vs vs 0 dc {vdd} ac 1", "Vh hi 0 {vdd}", "Xr vs 0 hi o f lecor_vreg " + " ".join(par),
             "* vout: the tails' and ladders' current, a sink (the tails are current sources), and the tanks' "
             "decoupling",
             f"Bl o 0 I = {rails['i_vddo']:.6g} * min(1, max(v(o), 0) / {V_LOW})", *caps,
             "* vref_f: the taps' ladders, a resistor drawing the measured current",
             f"Rl f 0 {rails['r_vref']:.6g}"]
    n, f0, f1 = AC_GRID
    ctl = "\n".join([f"ac dec {n} {f0:.4g} {f1:.4g}", "let re_o = real(v(o))", "let im_o = imag(v(o))",
                     "let re_f = real(v(f))", "let im_f = imag(v(f))", "set wr_singlescale",
                     "wrdata ac.txt re_o im_o re_f im_f"])
    return deck_text(corner, "ripple: lecor_vreg's transfer from vdd to vout and vref_f, the oscillator's load",
                     "\n".join(lines), control=ctl)


def cp_deck(corner, vlock):
    """lecor_cp with UP and DN both on (cp_en = 1, pre = 0, cp_code = 01), vctrl held at the lock point, on
    vdd + DV, vdd and vdd - DV (each copy's logic inputs on its own supply)."""
    lines = [f"Vv v 0 {vlock:.4f}"]
    for tag, dv in (("hi", DV), ("0", 0.0), ("lo", -DV)):
        lines += [f"Vs{tag} s{tag} 0 {{vdd{dv:+.4f}}}", f"Vm{tag} v c{tag} 0",
                  f"Xc{tag} s{tag} 0 s{tag} 0 s{tag} 0 s{tag} 0 s{tag} 0 c{tag} lecor_cp"]
    ctl = "op\nprint i(vmhi) i(vm0) i(vmlo) > op.txt"
    return deck_text(corner, f"ripple: the pump's net current with UP and DN on, vctrl {vlock:.3f} V",
                     "\n".join(lines), control=ctl)


def bufdiv_deck(corner):
    """Buffers, and dividers clocked by buffers on the nominal supply, each pair on vdd + DV and vdd - DV."""
    import div
    body = f"""
Vnom vnom 0 {{vdd}}
Vhi vhi 0 {{vdd+{DV}}}
Vlo vlo 0 {{vdd-{DV}}}
{div.tank_sources('t', F_OUT, 0.0)}
Ven en 0 {{vdd}}
Vrst rstb 0 pwl(0 0 {T_RESET:.4g} 0 {T_RESET + 50e-12:.4g} {{vdd}})
* buffers on the two supplies
Ibh vhi ibh 25u
Ibl vlo ibl 25u
XBh vhi 0 tp tn en ibh ckh outh lecor_obuf
XBl vlo 0 tp tn en ibl ckl outl lecor_obuf
XCoh outh 0 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
XCol outl 0 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
XCkh ckh 0 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
XCkl ckl 0 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
* dividers on the two supplies, each clocked by its own buffer on the nominal supply
Ibdh vnom ibdh 25u
Ibdl vnom ibdl 25u
XBdh vnom 0 tp tn en ibdh cdh odh lecor_obuf
XBdl vnom 0 tp tn en ibdl cdl odl lecor_obuf
XCodh odh 0 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
XCodl odl 0 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
XDh vhi 0 rstb cdh cnth divh lecor_div
XDl vlo 0 rstb cdl cntl divl lecor_div
Ccnth cnth 0 10f
Ccntl cntl 0 10f
Cdivh divh 0 10f
Cdivl divl 0 10f
"""
    names = ["tp", "tn", "outh", "outl", "divh", "divl"]
    ctl = (f"tran {TSTEP / 4:.4g} {T_DIV:.4g} 0 {TSTEP:.4g}\nset wr_singlescale\n"
           "wrdata bufdiv.dat " + " ".join(f"v({n})" for n in names))
    # klu: the default solver's waves (within 10 nV), about 7 % less CPU
    return deck_text(corner, "ripple: buffer and divider delay against their supply", body, control=ctl,
                     options="method=trap klu"), names


# main

def read_bufdiv(folder, names, vdd):
    """(buffer s/V, divider s/V) from the buffer and divider copies."""
    t, w = read_wrdata(folder / "bufdiv.dat", names)
    m = t > T_DIV_FROM
    edge = lambda name, v: crossings(t[m], w[name][m], v / 2, "rise")  # noqa: E731
    d_buf = delay_shift(edge("outh", vdd + DV), edge("outl", vdd - DV), 1 / F_OUT) / (2 * DV)
    d_div = delay_shift(edge("divh", vdd + DV), edge("divl", vdd - DV), 32 / F_OUT) / (2 * DV)
    return d_buf, d_div


def copy_frequencies(folder, names, tags):
    """{copy: mean frequency of its four stages (Hz)}."""
    t, w = read_wrdata(folder / "osc.dat", names)
    return {tag: float(np.mean([differential_frequency(t, w[f"{tag}t{k}p"], w[f"{tag}t{k}n"], t_from=T_OSC_FROM,
                                                       t_to=T_OSC, min_cycles=20) for k in range(4)]))
            for tag in tags}


def read_step(folder, names):
    """(bin starts after the step, the step response g in each bin (Hz/V), the copies' frequency gap just before
    the step (Hz)) from the step copies: g = (f_up - f_down) / (2 DV)."""
    t, w = read_wrdata(folder / "step.dat", names)
    n = int(T_STEP_RUN / BIN) - 2          # the last bins' crossings must lie inside the run
    edges = T_STEP_AT + BIN * np.arange(n + 1)
    g = (copy_bins(t, w, "su", edges) - copy_bins(t, w, "sd", edges)) / (2 * DV)
    pre = np.array([T_STEP_AT - 3 * BIN, T_STEP_AT - BIN])
    gap = float((copy_bins(t, w, "su", pre) - copy_bins(t, w, "sd", pre))[0])
    return edges[:-1] - T_STEP_AT, g, gap


def svddo_at(t0, g, freqs):
    """S_vddo at each of `freqs` from the step response, and the tail's fit (s_dc, b, tau) over the second half."""
    end = t0[-1] + BIN
    tail = fit_tail(t0 + BIN / 2, g, end / 2, end)
    return step_transfer(t0, g, BIN, freqs, tail), tail


def main():
    corner = Corner()
    mod = model_bench()
    (bd, bnames), pd = bufdiv_deck(corner), mod.pfd_deck(corner)
    side = ThreadPoolExecutor(max_workers=1)    # beside the fit's two
    try:
        f_bd = side.submit(run, corner, "ripple_bufdiv", bd)
        f_pfd = side.submit(run, corner, "pfd", pd)
        # the linear loop alone: the lock band by bisection (six band runs), its curve from six points over the
        # window, no detector or divider run
        fit = mod.fit_corner(corner, workers=2, log=print, full=False, all_bands=False)
        fb, fpfd = f_bd.result(), f_pfd.result()
    finally:
        side.shutdown(wait=True, cancel_futures=True)
    band, vlock = fit.band, fit.vlock
    fr, fc = run_many(corner, [("ripple_rails", rails_deck(corner, band, vlock)),
                               ("ripple_cp", cp_deck(corner, vlock))], workers=2)
    rails = rail_loads(read_print(fr / "op.txt", ["v(vddo)", "v(vref_f)", "i(vmo)", "i(vmf)"]), corner.vdd)
    print(f"# rails at band {band}, vctrl {vlock:.4f} V (op, regulator in): vddo {rails['vddo']:.4f} V giving "
          f"{rails['i_vddo'] * 1e3:.3f} mA, vref_f {rails['vref_f']:.4f} V giving {rails['i_vref'] * 1e6:.1f} uA "
          f"({rails['r_vref'] / 1e3:.2f} k)", flush=True)

    # the static copies two to a run: ten in one run cost 115 CPU-s at tt against 40 in five (ngspice's steps
    # follow every copy's edges)
    tags = [tag for _, hi, lo in PAIRS for tag in (hi, lo)]
    sd, snames = step_deck(corner, band, vlock, rails)
    pair_decks = {part: copies_deck(corner, band, vlock, rails, (hi, lo)) for part, hi, lo in PAIRS}
    folders = run_many(corner, [("ripple_osc_step", sd)]
                       + [(f"ripple_osc_{part}", pair_decks[part][0]) for part, _, _ in PAIRS]
                       + [("ripple_vreg_ac", vreg_ac_deck(corner, rails, corner.netlist.read_text()))], workers=3)
    f_step, f_ac = folders[0], folders[-1]
    freq = {}
    for (part, hi, lo), folder in zip(PAIRS, folders[1:-1]):
        freq.update(copy_frequencies(folder, pair_decks[part][1], (hi, lo)))
    s = {part: pushing(freq[hi], freq[lo]) for part, hi, lo in PAIRS}
    print("# static copies (GHz): " + ", ".join(f"{tag} {freq[tag] / 1e9:.6f}" for tag in tags), flush=True)
    t0, g, gap = read_step(f_step, snames)
    (s1, s10), tail = svddo_at(t0, g, [F_RIPPLE, F_CHECK])
    print(f"# vddo step: the copies {gap / 1e3:+.3f} kHz apart before it; g {g[0] / 1e6:+.2f} MHz/V in the first "
          f"{BIN * 1e9:.1f} ns, {g[len(g) // 2] / 1e6:+.2f} at {t0[len(g) // 2] * 1e9:.0f} ns, {g[-1] / 1e6:+.2f} at "
          f"{t0[-1] * 1e9:.0f} ns; tail fit {tail[0] / 1e6:+.3f} MHz/V {tail[1] / 1e6:+.3f} MHz/V at the end with "
          f"tau {tail[2] * 1e9:.1f} ns", flush=True)
    f_ac_hz, d = read_wrdata(f_ac / "ac.txt", ["re_o", "im_o", "re_f", "im_f"])
    h_o, h_f = d["re_o"] + 1j * d["im_o"], d["re_f"] + 1j * d["im_f"]
    db_o, db_f = psrr_at(f_ac_hz, h_o, F_RIPPLE), psrr_at(f_ac_hz, h_f, F_RIPPLE)
    db_o10, db_f10 = psrr_at(f_ac_hz, h_o, F_CHECK), psrr_at(f_ac_hz, h_f, F_CHECK)
    direct = direct_sum({k: s[k] for k in DIRECT})
    h1, h10 = (gain_from_db(db_o), gain_from_db(db_f)), (gain_from_db(db_o10), gain_from_db(db_f10))
    rails_1 = rails_bound(s1, s["vref"], *h1)
    k_osc = push_bound(s1, s["vref"], direct, *h1)
    k_static = push_bound(s["vddo"], s["vref"], direct, *h1)
    k_10 = push_bound(s10, s["vref"], direct, *h10)
    k_static_10 = push_bound(s["vddo"], s["vref"], direct, *h10)

    d_buf, d_div = read_bufdiv(fb, bnames, corner.vdd)
    t_ov, _ = mod.read_pfd(fpfd, corner.vdd)
    cp = read_print(fc / "op.txt", ["i(vmhi)", "i(vm0)", "i(vmlo)"])
    icp = fit.pump.icp(vlock)
    # i(vm) flows from the held node into the pump; the net current into vctrl is its negative
    d_cp = cp_delay(-cp["i(vmhi)"], -cp["i(vmlo)"], t_ov, icp)
    print(f"# pump at vctrl {vlock:.3f} V, UP and DN on: net {-cp['i(vm0)'] * 1e6:+.3f} uA into vctrl on vdd, "
          f"{-pushing(cp['i(vmhi)'], cp['i(vmlo)']) * 1e6:+.3f} uA/V; overlap {t_ov * 1e12:.1f} ps (the detector's "
          f"reset pulse, model bench's pfd run); Icp {icp * 1e6:.1f} uA", flush=True)
    parts = pj_parts(k_osc, d_buf, d_div, d_cp, fit.loop)

    emit("lock_band", band, "{:.0f}")
    emit("vlock_v", vlock, "{:.4f}")
    emit("osc_push_mhz_v", k_osc / 1e6, "{:.3f}")
    emit("osc_push_rails_mhz_v", rails_1 / 1e6, "{:.3f}")
    for k in DIRECT:
        emit(f"osc_push_{k}_mhz_v", abs(s[k]) / 1e6, "{:.3f}")
    emit("osc_push_static_mhz_v", k_static / 1e6, "{:.3f}")
    emit("osc_push_10mhz_mhz_v", k_10 / 1e6, "{:.3f}")
    emit("osc_push_static_10mhz_mhz_v", k_static_10 / 1e6, "{:.3f}")
    emit("s_vddo_mhz_v", s["vddo"] / 1e6, "{:.3f}")
    emit("s_vddo_1mhz_mhz_v", abs(s1) / 1e6, "{:.3f}")
    emit("s_vddo_1mhz_re_mhz_v", s1.real / 1e6, "{:.3f}")
    emit("s_vddo_1mhz_im_mhz_v", s1.imag / 1e6, "{:.3f}")
    emit("s_vddo_1mhz_factor", abs(s1) / abs(s["vddo"]), "{:.3f}")
    emit("s_vddo_10mhz_mhz_v", abs(s10) / 1e6, "{:.3f}")
    emit("s_vref_mhz_v", s["vref"] / 1e6, "{:.3f}")
    for k in DIRECT:
        emit(f"s_direct_{k}_mhz_v", s[k] / 1e6, "{:.3f}")
    emit("s_direct_mhz_v", direct / 1e6, "{:.3f}")
    emit("vreg_psrr_vddo_db", db_o, "{:.2f}")
    emit("vreg_psrr_vref_db", db_f, "{:.2f}")
    emit("vreg_psrr_vddo_10mhz_db", db_o10, "{:.2f}")
    emit("vreg_psrr_vref_10mhz_db", db_f10, "{:.2f}")
    emit("buf_push_ps_v", d_buf * 1e12, "{:.3f}")
    emit("div_push_ps_v", d_div * 1e12, "{:.3f}")
    emit("cp_push_ps_v", d_cp * 1e12, "{:.3f}")
    emit("pj_osc_ps", parts["osc"] * 1e12, "{:.4f}")
    emit("pj_div_ps", parts["div"] * 1e12, "{:.4f}")
    emit("pj_cp_ps", parts["cp"] * 1e12, "{:.4f}")
    emit("pj_buf_ps", parts["buf"] * 1e12, "{:.4f}")
    emit("pj_pp_ps", parts["total"] * 1e12, "{:.4f}")
    emit_cost()


if __name__ == "__main__":
    main_guard(main)
