"""Oscillator bench: tuning curves, lock point, varactor load on vctrl and oxide stress."""
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lecor_sim import ROOT, Corner, SimError, deck_text, emit, emit_cost, main_guard, run, run_many  # noqa: E402
import lecor_meas as lm  # noqa: E402

TSTEP = 6.25e-12          # 50 steps a cycle at 3.2 GHz
T_END = 6e-9              # band-end runs: kick, 2.5 ns of settling, 3.5 ns (~11 cycles) measured
T_SETTLE = 2.5e-9
T_HOLD0 = 4e-9            # ramp runs: settling at the ramp's start
T_RAMP = 40e-9            # vctrl ramp (27 mV/ns over the window): the varactor gates' bias RC lags it, by ~0.1 V
                          # of vctrl with the larger gate MIMs (the model bench's static points read Kvco there)
T_HOLD1 = 3e-9            # hold at the ramp's end
N_WIN = 10                # frequency windows along the ramp (4 ns, ~13 cycles each)
V_MARGIN = 0.35           # vctrl window: 0.35 V .. vdd - 0.35 V
IB_REG = 200e-6           # into lecor_osc, shared by four stages (50 uA each)
IB_CPL = 100e-6           # 25 uA each
IB_BUF = 25e-6            # each lecor_obin or lecor_obuf
KICK_I = 15e-3            # start kick: 15 mA for 50 ps = 0.75 pC a stage
F_TARGET = 3.2e9
# the oscillator's regulator as lecor_pll holds it, enabled (the oscillator benches run it at its dc point)
RAILS = "Xrego vdd 0 vdd vddo vref_f lecor_vreg mp=200 mcs=30"


class OscError(SimError):
    pass


# netlist

def subckt_defs(text):
    """{name: (ports, default parameters, device lines)}, continuation lines joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        s = raw.split(" $")[0].strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:]
        else:
            lines.append(s)
    defs, cur = {}, None
    for s in lines:
        tok = s.split()
        low = tok[0].lower()
        if low == ".subckt":
            cur = tok[1].lower()
            ports = [t.lower() for t in tok[2:] if "=" not in t]
            params = dict(t.lower().split("=", 1) for t in tok[2:] if "=" in t)
            defs[cur] = (ports, params, [])
        elif low == ".ends":
            cur = None
        elif cur is not None:
            defs[cur][2].append(s)
    return defs


def subckt_bodies(text):
    """{name: (ports, [device lines])} of every .subckt in a netlist text."""
    return {name: (ports, body) for name, (ports, _, body) in subckt_defs(text).items()}


def cell_is_real(netlist_text, cell):
    """True when the netlist's `cell` has devices (not a placeholder)."""
    subs = subckt_bodies(netlist_text)
    return cell in subs and len(subs[cell][1]) > 0


def obuf_is_real(netlist_text):
    """True when the netlist's lecor_obuf has devices (not the placeholder)."""
    return cell_is_real(netlist_text, "lecor_obuf")


def flatten_mos(subs, top, inst_path, nodes_map):
    """MOS devices under subckt `top` as (name, d, g, s, b) with ngspice hierarchical node names."""
    ports, body = subs[top]
    out = []

    def node(n):
        n = n.lower()
        if n in nodes_map:
            return nodes_map[n]
        return f"{inst_path}.{n}"

    for line in body:
        tok = line.split()
        name = tok[0].lower()
        if not name.startswith("x"):
            continue
        pos = [t for t in tok[1:] if "=" not in t]
        model = pos[-1].lower()
        conns = pos[:-1]
        if "fet" in model:
            d, g, s, b = (node(c) for c in conns[:4])
            out.append((f"{inst_path}.{name}", d, g, s, b))
        elif model in subs:
            sub_ports = subs[model][0]
            if len(sub_ports) != len(conns):
                raise OscError(f"{name}: {len(conns)} connections for {model}'s {len(sub_ports)} ports")
            m = {p: node(c) for p, c in zip(sub_ports, conns)}
            out += flatten_mos(subs, model, f"{inst_path}.{name}", m)
    return out


def vox_from_waves(devices, waves):
    """Largest |Vgs|, |Vgd|, |Vgb| over the devices; returns (value, device, kind).

    waves maps node name -> array (ground '0' may be absent: it reads 0 V).
    """
    best = (-1.0, None, None)
    for name, d, g, s, b in devices:
        def w(n):
            if n == "0":
                return 0.0
            if n not in waves:
                raise lm.MeasureError(f"no waveform for node {n} of {name}")
            return waves[n]
        vg = w(g)
        for kind, other in (("gs", s), ("gd", d), ("gb", b)):
            v = float(np.max(np.abs(vg - w(other))))
            if not math.isfinite(v):
                raise lm.MeasureError(f"{name}: non-finite V{kind}")
            if v > best[0]:
                best = (v, name, kind)
    if best[1] is None:
        raise lm.MeasureError("no devices to check")
    return best


# decks

def _code_bits(band):
    if not 0 <= int(band) <= 15:
        raise OscError(f"band {band} outside 0..15")
    return [(int(band) >> k) & 1 for k in range(4)]


def tank_wire_loads(text):
    """lecor_pll's wire-load estimates on the tank nodes, as bench lines on the top-level tank nodes."""
    loads = re.findall(r"^\s*(cw_t[0-3][pn])\s+(t[0-3][pn])\s+vss\s+(\S+)", text, flags=re.M | re.I)
    if len(loads) != 8 or len({node.lower() for _, node, _ in loads}) != 8:
        raise OscError(f"lecor_pll: {len(loads)} wire loads found on the eight tank nodes")
    return [f"{name} {node} 0 {val}" for name, node, val in loads]


def osc_body(corner, band, vctrl_src, strong=False, netlist_text=None, buffers=()):
    """The oscillator, its loads, bias and controls; vctrl_src is the vctrl source's value text.

    Each tank node is the ip of one load and the in of another (load k takes phase k and phase k + 4). Loads in
    `buffers` (indices 0..7) are whole lecor_obuf, ck{k} and out{k} each on 20 fF; the others are the buffer's
    input stage lecor_obin, its outputs on an estimate of stage 1's load. Either way the tank nodes see the same
    transistors, and lecor_pll's wire-load estimates (2.9 MHz lower at tt than without).
    """
    if netlist_text is None:
        netlist_text = corner.netlist.read_text()
    bits = _code_bits(band)
    full = sorted({int(k) for k in buffers})
    if any(not 0 <= k <= 7 for k in full):
        raise OscError(f"buffers {full}: indices are 0..7")
    if len(full) < 8 and not cell_is_real(netlist_text, "lecor_obin"):
        raise OscError("lecor_obin is not in the netlist: the tank nodes would carry no buffer load")
    if full and not obuf_is_real(netlist_text):
        raise OscError("lecor_obuf is not in the netlist")
    v = corner.vdd
    lines = [
        "vdd vdd 0 {vdd}",
        f"vctrl vctrl 0 {vctrl_src}",
        "* tail references from the bench's own current sources (the bias cell is not in this bench)",
        f"ireg vdd ib_reg {IB_REG}",
        f"icpl vdd ib_cpl {IB_CPL}",
    ]
    for k, bit in enumerate(bits):
        lines.append(f"vb{k} b{k} 0 {v if bit else 0}")
    lines.append(f"vcs cpl_strong 0 {v if strong else 0}")
    lines.append("ven tail_en 0 {vdd}")
    lines.append(RAILS)
    lines.append("Xosc vdd 0 vddo vref_f vctrl b0 b1 b2 b3 ib_reg ib_cpl cpl_strong tail_en "
                 "t0p t0n t1p t1n t2p t2n t3p t3n lecor_osc")
    ph = ["t0p", "t1p", "t2p", "t3p", "t0n", "t1n", "t2n", "t3n"]
    for k in range(8):
        lines.append(f"ibuf{k} vdd ibb{k} {IB_BUF}")
        if k in full:
            lines.append(f"Xbuf{k} vdd 0 {ph[k]} {ph[(k + 4) % 8]} tail_en ibb{k} ck{k} out{k} lecor_obuf")
            lines.append(f"XCo{k} out{k} 0 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0 $ 20 fF: out's load")
            lines.append(f"XCk{k} ck{k} 0 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0 $ 20 fF: divider, dummy or sampler")
        else:
            lines.append(f"Xin{k} vdd 0 {ph[k]} {ph[(k + 4) % 8]} ibb{k} cp{k} cn{k} lecor_obin")
            lines.append(f"XCp{k} cp{k} 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 $ ~15 fF: stage 1's load, "
                         "sized for the tank frequency of a whole buffer (band 8, tt)")
            lines.append(f"XCn{k} cn{k} 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 $ same, other rail")
    lines.append("* wire loads of the level above")
    lines += tank_wire_loads((ROOT / "analog/lecor_pll.spice").read_text())
    # start: forward-phased kick, 0.75 pC a stage, stage k k/8 of a period late
    # The kick starts the ring at full swing in its mode. An .ic on the tank nodes would force about 60 mA into
    # the coils at the operating point and take 4 ns to settle.
    lines += start_kicks(3.5e9 - 37e6 * int(band))      # the band's rough frequency, for the kick spacing
    return "\n".join(lines)


def start_kicks(f_guess, prefix=""):
    """Forward-phased charge kicks, KICK_I for 50 ps into each stage's nodes {prefix}t{k}n -> {prefix}t{k}p, stage k
    k/8 of a period (at f_guess) after stage 0: the ring starts at full swing in its mode, whatever the tanks' dc."""
    return [f"ikick{k} {prefix}t{k}n {prefix}t{k}p pulse(0 {KICK_I} {10e-12 + k / f_guess / 8:.4g} 10p 10p 40p 1)"
            for k in range(4)]


def _deck(corner, title, body, control):
    return deck_text(corner, title, body, includes=("analog/lecor_osc.spice",), control=control,
                     options="method=trap reltol=1e-3")


WAVES = "v(t0p) v(t0n) v(t1p) v(t1n) v(xosc.cgp0) v(vctrl) i(vctrl)"
WAVE_NAMES = ["t0p", "t0n", "t1p", "t1n", "cgp0", "vctrl", "ivctrl"]


def end_control(data="waves.dat"):
    return f"tran {TSTEP:.4g} {T_END:.4g} 0 {TSTEP:.4g}\nwrdata {data} {WAVES}"


def end_deck(corner, band, vctrl, netlist_text, buffers=()):
    body = osc_body(corner, band, f"{vctrl:.4f}", strong=False, netlist_text=netlist_text, buffers=buffers)
    return _deck(corner, f"osc band {band}, vctrl {vctrl:.3f} V", body, end_control())


_SOURCE = re.compile(r"([vi]\w*) (\S+) (\S+) (?:pulse\((.*)\)|(\S+))", re.I)


def netlist_number(text):
    """A plain number as the netlist reads it (its digits times a power of ten: 1.4500 as 14500 * 1e-4), written as
    an expression for alter, whose own reading of 1.4500 (1.45) is one bit apart."""
    m = re.fullmatch(r"([+-]?)(\d*)(?:\.(\d*))?(?:e([+-]?\d+))?", text, flags=re.I)
    if not m or not (m.group(2) or m.group(3)):
        raise OscError(f"batch: {text!r} is not a plain number")
    digits = (m.group(2) + (m.group(3) or "")).lstrip("0") or "0"
    if len(digits) > 15:
        raise OscError(f"batch: {text!r} has more digits than a double holds exactly")
    e = int(m.group(4) or 0) - len(m.group(3) or "")
    return ("-" if m.group(1) == "-" else "") + digits + (f" * 1e{e}" if e and digits != "0" else "")


def alter_lines(base, body):
    """alter commands that make deck body `base` into `body`; they may differ only in sources' values."""
    a, b = base.splitlines(), body.splitlines()
    if len(a) != len(b):
        raise OscError("batch: the points' circuits differ")
    out = []
    for x, y in zip(a, b):
        if x == y:
            continue
        mx, my = _SOURCE.fullmatch(x), _SOURCE.fullmatch(y)
        kind = [(m.group(1, 2, 3), m.group(4) is None) if m else None for m in (mx, my)]
        if kind[0] is None or kind[0] != kind[1]:
            raise OscError(f"batch: {y!r} is not a change of a source's value")
        if my.group(4) is not None:
            out.append(f"alter @{my.group(1)}[pulse] = [ {my.group(4)} ]")
        else:
            out.append(f"alter @{my.group(1)}[dc] = {netlist_number(my.group(5))}")
    return out


def batch_deck(corner, title, points, control):
    """Decks [(name, body)] of one circuit as one run: the first body; before each later point a reset and alters
    to its sources' values; each point's `control`, its {name} filled in."""
    base = points[0][1]
    ctl = []
    for k, (name, body) in enumerate(points):
        if k:
            ctl += ["reset"] + alter_lines(base, body)
        ctl += [control.format(name=name), "destroy all"]
    return _deck(corner, title, base, "\n".join(ctl))


def points_deck(corner, title, points, netlist_text, control):
    """Oscillator points [(name, band, vctrl)], normal coupling, as one run; each point's data in {name}.dat."""
    bodies = [(n, osc_body(corner, b, f"{v:.4f}", strong=False, netlist_text=netlist_text)) for n, b, v in points]
    return batch_deck(corner, f"{title}, {len(points)} points", bodies, control)


def ends_deck(corner, points, netlist_text):
    """Band-end points [(name, band, vctrl)] as one run, each point's end_deck."""
    return points_deck(corner, "osc band ends", points, netlist_text, end_control("{name}.dat"))


def shares(items, n):
    """items in n runs of nearly equal length, in order."""
    n = min(max(1, n), len(items))
    return [items[k * len(items) // n:(k + 1) * len(items) // n] for k in range(n)]


def batch_name(names, tag):
    return names[0] if len(names) == 1 else f"{names[0]}..{names[-1][len(tag) + 1:]}"


def fresh_batch(corner, points, tag):
    """The run folder's name for points [(name, ...)], with any data files of an earlier run there removed."""
    folder = batch_name([p[0] for p in points], tag)
    for p in points:
        (corner.dir / folder / f"{p[0]}.dat").unlink(missing_ok=True)
    return folder


def read_points(folder, points):
    """Each point's (t, waves) from its data file in the run's folder."""
    return [lm.read_wrdata(folder / f"{p[0]}.dat", WAVE_NAMES) for p in points]


def ramp_pwl(v0, v1):
    t1 = T_HOLD0
    t2 = T_HOLD0 + T_RAMP
    t3 = t2 + T_HOLD1
    return f"pwl(0 {v0:.4f} {t1:.4g} {v0:.4f} {t2:.4g} {v1:.4f} {t3:.4g} {v1:.4f})", t3


def ramp_deck(corner, band, v0, v1, netlist_text):
    pwl, tstop = ramp_pwl(v0, v1)
    body = osc_body(corner, band, pwl, strong=False, netlist_text=netlist_text)
    ctl = f"tran {TSTEP:.4g} {tstop:.4g} 0 {TSTEP:.4g}\nwrdata waves.dat {WAVES}"
    return _deck(corner, f"osc band {band}, vctrl ramp {v0:.3f} .. {v1:.3f} V", body, ctl)


# measurement

def amplitude(t, x, t_from):
    """Half the peak-to-peak of x after t_from."""
    m = t >= t_from
    if np.sum(m) < 10:
        raise lm.MeasureError("amplitude: too few points")
    return 0.5 * (float(np.max(x[m])) - float(np.min(x[m])))


def end_point(t, w):
    """Frequency (Hz) and differential amplitude (V) of stage 0 in a band-end run."""
    if t[-1] < 0.95 * T_END:
        raise lm.MeasureError("band-end run ended early")
    x = w["t0p"] - w["t0n"]
    amp = amplitude(t, x, T_SETTLE)
    if not amp > 0.1:
        raise lm.MeasureError(f"stage 0 does not oscillate (differential amplitude {amp:.3f} V)")
    f = lm.differential_frequency(t, w["t0p"], w["t0n"], t_from=T_SETTLE, t_to=t[-1], min_cycles=6)
    return f, amp


def ramp_curve(t, w, v0, v1, n_win=N_WIN):
    """Frequency and vctrl capacitance along a ramp run.

    Returns dict: v (window centres, with the two holds at the ends), f, c (capacitance that vctrl sees: the ramp
    source's mean current over the ramp rate, one value a window; the holds take their neighbour's), amp, lag
    (T1 behind T0, deg) and lead (cgp0 ahead of tp1, deg).
    """
    t_r0, t_r1 = T_HOLD0, T_HOLD0 + T_RAMP
    if t[-1] < t_r1 + 0.9 * T_HOLD1:
        raise lm.MeasureError("ramp run ended early")
    if v1 <= v0:
        raise lm.MeasureError("ramp must rise")
    x = w["t0p"] - w["t0n"]
    amp = amplitude(t, x, T_HOLD0 - 1.5e-9)
    if not amp > 0.1:
        raise lm.MeasureError(f"stage 0 does not oscillate (differential amplitude {amp:.3f} V)")
    f0 = lm.differential_frequency(t, w["t0p"], w["t0n"], t_from=T_HOLD0 - 1.5e-9, t_to=T_HOLD0, min_cycles=3)
    f1 = lm.differential_frequency(t, w["t0p"], w["t0n"], t_from=t_r1 + 0.5e-9, t_to=t[-1], min_cycles=6)
    rate = (v1 - v0) / T_RAMP
    edges = np.linspace(t_r0, t_r1, n_win + 1)
    vs, fs, cs = [v0], [f0], []
    for a, b in zip(edges[:-1], edges[1:]):
        m = (t >= a) & (t <= b)
        fs.append(lm.differential_frequency(t, w["t0p"], w["t0n"], t_from=a, t_to=b, min_cycles=4))
        vs.append(float(np.interp(0.5 * (a + b), t, w["vctrl"])))
        tm, im = t[m], w["ivctrl"][m]
        cs.append(-float(np.trapezoid(im, tm)) / (tm[-1] - tm[0]) / rate)
    vs.append(v1)
    fs.append(f1)
    cs = [cs[0]] + cs + [cs[-1]]
    if min(cs) <= 0:
        raise lm.MeasureError("capacitance on vctrl not positive: ramp current has the wrong sign")
    lag = lm.phase_lag_deg(t, x, w["t1p"] - w["t1n"], 0.0, t_from=T_HOLD0)
    m = t > T_HOLD0
    cg = w["cgp0"] - np.mean(w["cgp0"][m])
    tp1 = w["t1p"] - np.mean(w["t1p"][m])
    lead = -lm.phase_lag_deg(t, tp1, cg, 0.0, t_from=T_HOLD0)
    return dict(v=np.array(vs), f=np.array(fs), c=np.array(cs), amp=amp, lag=lag, lead=lead)


def overlap_pct(f_bot, f_top):
    """Least overlap of adjacent bands as a share of the larger of their spans (%).

    f_bot[k], f_top[k]: band k's frequency at the window bottom and top; the frequency falls as k rises, so band
    k+1's top must reach above band k's bottom.
    """
    f_bot = np.asarray(f_bot, float)
    f_top = np.asarray(f_top, float)
    if f_bot.size < 2 or f_bot.shape != f_top.shape or not np.all(np.isfinite(f_bot + f_top)):
        raise lm.MeasureError("overlap_pct needs two or more bands with finite frequencies")
    span = f_top - f_bot
    if np.any(span <= 0):
        raise lm.MeasureError("a band's frequency does not rise with vctrl")
    worst = math.inf
    for k in range(f_bot.size - 1):
        ov = f_top[k + 1] - f_bot[k]
        worst = min(worst, 100.0 * ov / max(span[k], span[k + 1]))
    return worst


def crossing_on_curve(v, f, f_target):
    """vctrl where a rising tuning curve f(v) meets f_target, and the slope there (Hz/V); None if it misses."""
    v = np.asarray(v, float)
    f = np.asarray(f, float)
    if v.size < 3 or v.shape != f.shape:
        raise lm.MeasureError("crossing_on_curve needs three or more points")
    if not (f.min() <= f_target <= f.max()):
        return None
    k = int(np.nonzero((f[:-1] - f_target) * (f[1:] - f_target) <= 0)[0][0])
    vx = v[k] + (f_target - f[k]) * (v[k + 1] - v[k]) / (f[k + 1] - f[k])
    # slope from a straight fit over the points within 0.2 V (at least three)
    d = np.abs(v - vx)
    sel = np.argsort(d)[:max(3, int(np.sum(d <= 0.2)))]
    slope = np.polyfit(v[sel], f[sel], 1)[0]
    return float(vx), float(slope)


def lock_candidates(f_bot, f_top, vbot, vtop, f_target=F_TARGET):
    """Bands whose window ends bracket f_target, nearest-to-centre first by a straight line between the ends."""
    vmid = 0.5 * (vbot + vtop)
    out = []
    for b, (fb, ft) in enumerate(zip(f_bot, f_top)):
        if fb <= f_target <= ft and ft > fb:
            vx = vbot + (f_target - fb) / (ft - fb) * (vtop - vbot)
            out.append((abs(vx - vmid), b))
    if not out:
        raise lm.MeasureError(f"no band brackets {f_target / 1e9:.3f} GHz inside the vctrl window")
    return [b for _, b in sorted(out)]


# API

def _ends(corner, bands_v, netlist_text, tag, workers=2):
    """Band-end points [(band, vctrl)] in `workers` runs side by side; returns [(f, amp)]."""
    parts = shares([(f"{tag}_b{b:02d}_{v:.3f}", b, v) for b, v in bands_v], workers)
    jobs = [(fresh_batch(corner, p, tag), ends_deck(corner, p, netlist_text)) for p in parts]
    folders = run_many(corner, jobs, len(jobs))
    return [end_point(*tw) for fo, p in zip(folders, parts) for tw in read_points(fo, p)]


def _ramp(corner, band, v0, v1, netlist_text, tag="ramp"):
    fo = run(corner, f"{tag}_b{band:02d}", ramp_deck(corner, band, v0, v1, netlist_text))
    return ramp_curve(*lm.read_wrdata(fo / "waves.dat", WAVE_NAMES), v0, v1)


def measure_band(corner, band, vctrl_list):
    """Frequencies (Hz) of `band` at the vctrl values in vctrl_list, and the capacitance on vctrl there (F).

    One run at normal coupling: vctrl held, ramped over the span of the list (at least 0.1 V) in 40 ns and held;
    values interpolated on the curve. About two minutes. Returns (freqs, caps), numpy arrays in the list's order.
    """
    vl = np.asarray(list(vctrl_list), float)
    if vl.size == 0 or not np.all(np.isfinite(vl)):
        raise OscError("measure_band: empty or non-finite vctrl list")
    v0, v1 = float(vl.min()), float(vl.max())
    if v1 - v0 < 0.1:
        c = 0.5 * (v0 + v1)
        v0, v1 = c - 0.05, c + 0.05
    cv = _ramp(corner, int(band), v0, v1, corner.netlist.read_text(), tag="mb")
    return np.interp(vl, cv["v"], cv["f"]), np.interp(vl, cv["v"], cv["c"])


def lock_from_curve(cv, f_target=F_TARGET):
    hit = crossing_on_curve(cv["v"], cv["f"], f_target)
    if hit is None:
        return None
    vx, slope = hit
    return vx, slope, float(np.interp(vx, cv["v"], cv["c"]))


def find_lock(corner, f_target=F_TARGET, workers=2):
    """(band, vctrl, kvco_hz_per_v, cvar_f) at the corner, at normal coupling. A few minutes.

    Binary search over the bands with short runs at the window's centre (frequency falls as the code rises),
    then band-end runs of the two bands around f_target, and a ramp run of the better one.
    """
    vbot, vtop = V_MARGIN, corner.vdd - V_MARGIN
    vmid = 0.5 * (vbot + vtop)
    nl = corner.netlist.read_text()
    lo, hi = 0, 15
    while hi - lo > 1:
        a = (lo + hi) // 2
        (fa, _), = _ends(corner, [(a, vmid)], nl, "fl", workers)
        if fa > f_target:
            lo = a
        else:
            hi = a
    res = _ends(corner, [(b, v) for b in (lo, hi) for v in (vbot, vtop)], nl, "fl", workers)
    f_bot = [res[0][0], res[2][0]]
    f_top = [res[1][0], res[3][0]]
    order = [(lo, hi)[i] for i in lock_candidates(f_bot, f_top, vbot, vtop, f_target)]
    for b in order:
        got = lock_from_curve(_ramp(corner, b, vbot, vtop, nl, tag="fl_ramp"), f_target)
        if got is not None:
            return (b,) + got
    raise OscError(f"no band's ramp crosses {f_target / 1e9:.3f} GHz")


# vox
VOX_VDD_MIN = 1.85        # stress grows with the supply: the runs are made at the top of the range (1.89 V)

def vox_deck(corner, vctrl, nodes, netlist_text, t_stop=18e-9, t_from=6e-9):
    # whole buffers: with input stages alone the tank swing reads ~0.2 % low, and so would the stress
    body = osc_body(corner, 0, f"{vctrl:.4f}", strong=True, netlist_text=netlist_text, buffers=range(8))
    ctl = [f"tran {TSTEP:.4g} {t_stop:.4g} {t_from:.4g} {TSTEP:.4g}"]
    for k in range(0, len(nodes), 20):
        ctl.append(f"wrdata vox{k // 20:02d}.dat " + " ".join(f"v({n})" for n in nodes[k:k + 20]))
    # klu: the default solver's waves (within 10 nV), about a fifth less CPU with the eight whole buffers
    return deck_text(corner, f"osc strong coupling, band 0, vctrl {vctrl:.3f} V", body,
                     includes=("analog/lecor_osc.spice",), control="\n".join(ctl),
                     options="method=trap reltol=1e-3 klu")


def oscillator_devices(netlist_text):
    """Every MOS device inside Xosc of the bench, with its four terminals' node names."""
    subs = subckt_bodies(netlist_text + "\n" + (ROOT / "analog/lecor_osc.spice").read_text())
    if "lecor_osc" not in subs:
        raise OscError("lecor_osc not found")
    top_nodes = ["vdd", "0", "vddo", "vref_f", "vctrl", "b0", "b1", "b2", "b3", "ib_reg", "ib_cpl", "cpl_strong", "tail_en",
                 "t0p", "t0n", "t1p", "t1n", "t2p", "t2n", "t3p", "t3n"]
    devs = flatten_mos(subs, "lecor_osc", "xosc", dict(zip(subs["lecor_osc"][0], top_nodes)))
    if len(devs) < 8:
        raise OscError(f"only {len(devs)} MOS devices found in lecor_osc")
    return devs


def vox_jobs(corner, netlist_text):
    devs = oscillator_devices(netlist_text)
    nodes = sorted({n for d in devs for n in d[1:] if n != "0"})
    vbot, vtop = V_MARGIN, corner.vdd - V_MARGIN
    jobs = [(f"vox_{tag}", vox_deck(corner, v, nodes, netlist_text)) for tag, v in (("bottom", vbot), ("top", vtop))]
    return devs, nodes, jobs


def read_vox(devs, nodes, folder):
    waves = {}
    for k in range(0, len(nodes), 20):
        chunk = nodes[k:k + 20]
        _, w = lm.read_wrdata(folder / f"vox{k // 20:02d}.dat", chunk)
        waves.update(w)
    return vox_from_waves(devs, waves)


# main

def main():
    corner = Corner()
    vbot, vtop = V_MARGIN, corner.vdd - V_MARGIN
    nl = corner.netlist.read_text()
    res = _ends(corner, [(b, v) for b in range(16) for v in (vbot, vtop)], nl, "end")
    f_bot = np.array([res[2 * b][0] for b in range(16)])
    f_top = np.array([res[2 * b + 1][0] for b in range(16)])
    for b in range(16):
        print(f"# band {b:2d}: {f_bot[b] / 1e9:.4f} .. {f_top[b] / 1e9:.4f} GHz, differential amplitude "
              f"{res[2 * b][1]:.3f} .. {res[2 * b + 1][1]:.3f} V", flush=True)
    if np.any(np.diff(f_bot) >= 0) or np.any(np.diff(f_top) >= 0):
        raise OscError("frequency does not fall monotonically with the band code")
    cands = lock_candidates(f_bot, f_top, vbot, vtop)
    # ramp of the best candidate alongside the two oxide-stress runs (at the top supply only)
    devs, nodes, vjobs = vox_jobs(corner, nl) if corner.vdd >= VOX_VDD_MIN else (None, None, [])
    jobs = [(f"ramp_b{cands[0]:02d}", ramp_deck(corner, cands[0], vbot, vtop, nl))] + vjobs
    folders = run_many(corner, jobs, workers=2)
    cv = ramp_curve(*lm.read_wrdata(folders[0] / "waves.dat", WAVE_NAMES), vbot, vtop)
    band, got = cands[0], lock_from_curve(cv)
    if got is None and len(cands) > 1:
        band = cands[1]
        cv = _ramp(corner, band, vbot, vtop, nl)
        got = lock_from_curve(cv)
    if got is None:
        raise OscError("the lock band's ramp does not cross 3.2 GHz")
    vl, kvco, cvar = got
    # tuning.csv for the plots: every band's two ends, and the lock band's ramp
    rows = ["band,vctrl,f_ghz"]
    for b in range(16):
        if b == band:
            rows += [f"{b},{v:.4f},{f / 1e9:.5f}" for v, f in zip(cv["v"], cv["f"])]
        else:
            rows += [f"{b},{vbot:.4f},{f_bot[b] / 1e9:.5f}", f"{b},{vtop:.4f},{f_top[b] / 1e9:.5f}"]
    (corner.dir / "tuning.csv").write_text("\n".join(rows) + "\n")
    print("# lock band ramp: " + " ".join(f"{v:.2f}:{f / 1e9:.4f}" for v, f in zip(cv["v"], cv["f"])), flush=True)
    print("# vctrl capacitance (pF): " + " ".join(f"{v:.2f}:{c * 1e12:.3f}" for v, c in zip(cv["v"], cv["c"])),
          flush=True)
    vox = max((read_vox(devs, nodes, fo) + (tag,) for (tag, _), fo in zip(vjobs, folders[1:])),
              key=lambda r: r[0]) if vjobs else None
    if vox:
        print(f"# vox: V{vox[2]} of {vox[1]} = {vox[0]:.3f} V, strong coupling, band 0, vctrl at the window "
              f"{vox[3][4:]}", flush=True)
    else:
        print(f"# vox: not run at {corner.vdd:.2f} V (oxide stress is judged at the top supply, {VOX_VDD_MIN} V "
              "and above)", flush=True)
    emit("fmin_ghz", f_bot.min() / 1e9, "{:.4f}")
    emit("fmax_ghz", f_top.max() / 1e9, "{:.4f}")
    emit("overlap_pct", overlap_pct(f_bot, f_top), "{:.1f}")
    emit("kvco_mhz_v", kvco / 1e6, "{:.1f}")
    if vox:
        emit("vox_max_v", vox[0], "{:.3f}")
    emit("cvar_pf", cvar * 1e12, "{:.3f}")
    emit("band_lock", band, "{:.0f}")
    emit("vlock_v", vl, "{:.3f}")
    emit("fstep_mhz", float(np.mean(-np.diff(0.5 * (f_bot + f_top)))) / 1e6, "{:.1f}")
    emit("span_min_mhz", float(np.min(f_top - f_bot)) / 1e6, "{:.1f}")
    emit("amp_v", cv["amp"], "{:.3f}")
    emit("lag_deg", cv["lag"], "{:.1f}")
    emit("lead_deg", cv["lead"], "{:.1f}")
    emit_cost()


if __name__ == "__main__":
    main_guard(main)
