"""Phase noise and jitter as an estimate, from each device's .noise at its bias points and the ring's
sensitivity read from charge kicks, because ngspice has no periodic noise analysis."""
import json
import math
import sys
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# the bench helpers after the project root, so that `model` stays this package
if str(ROOT / "benches") not in sys.path:
    sys.path.append(str(ROOT / "benches"))

from lecor_meas import MeasureError, crossings, read_wrdata  # noqa: E402
from lecor_sim import REF_DRIVER, deck_text, run  # noqa: E402

from model.linear import closed_loop, error_tf  # noqa: E402

F_OUT = 3.2e9
F_REF = 100e6
BAND = (1e4, 40e6)

# reference: -130 dBc/Hz at 10 kHz falling 10 dB a decade to a floor of -150 dBc/Hz
REF_FLOOR_DBC = -150.0
REF_10K_DBC = -130.0

TSTEP = 3.125e-12            # 100 steps a cycle at 3.2 GHz: kicks, and the divider's and buffer's edges
T_SETTLE = 3e-9
KICKS_PER_NODE = 8                                       # 32 kicks in all (fourier_fit needs 2 x order + 2 a node)
KICK_SPACING_CYCLES = (9 + 1 / KICKS_PER_NODE) / 4       # four nodes interleaved: each node's kicks step by 1/8 cycle
KICK_WIDTH = 4e-12           # charge = current x 4 ps (2 ps edges)
STEP_QUIET = 3e-9             # after the kicks, before the first bias step
STEP_SETTLE = 5e-9
STEP_MEASURE = 3e-9
BIAS_POINTS = 16
FOURIER_ORDER = 3                # harmonics to the third: the tanks' ISF is near a sine
NOISE_GRID = "dec 10 1k 10g"

# kicked nodes: name, tank, node inside the wrapped oscillator copy (t{k}p is the copy's port), charge (C)
ISF_NODES = (
    ("tp", 0, "{copy}0p", 10e-15),
    ("tail", 1, "x{copy}.xosc.xtank1.tail", 8e-15),
    ("ctail", 2, "x{copy}.xosc.xtank2.ctail", 8e-15),
    ("cgp", 3, "x{copy}.xosc.cgp3", 2e-15),
)
# a tank's local nets and the kicked node whose sensitivity they share (tn, cgn: half a cycle later)
NET_ISF = {"tp": ("tp", 0.0), "tn": ("tp", math.pi), "tail": ("tail", 0.0), "ctail": ("ctail", 0.0),
           "cgp": ("cgp", 0.0), "cgn": ("cgp", math.pi)}
QUIET_NETS = ("vss", "0", "vdd")
# noisy devices of a tank, by group; the strong coupling leg is off in lock
TANK_DEVICES = {"xm1": "osc_pair", "xm2": "osc_pair", "xm3": "osc_coupling", "xm4": "osc_coupling",
                "xm5": "osc_tail", "xm6": "osc_tail"}
MIRRORS = {"ib_reg": "xm8", "ib_cpl": "xm9"}
TANKS = 4


class NoiseError(MeasureError):
    pass


# spectra and integration

def integrate_jitter(f, s_phi, f0=F_OUT, band=BAND):
    """rms jitter (s) of a one-sided phase spectrum s_phi (rad^2/Hz) integrated over band."""
    f = np.asarray(f, float)
    s_phi = np.asarray(s_phi, float)
    if f.ndim != 1 or f.shape != s_phi.shape or f.size < 2:
        raise NoiseError("integrate_jitter: f and s_phi must be equal arrays of two or more points")
    if not np.all(np.isfinite(s_phi)) or np.any(s_phi < 0) or np.any(np.diff(f) <= 0):
        raise NoiseError("integrate_jitter: spectrum not finite and non-negative, or f not rising")
    if f[0] > band[0] * (1 + 1e-9) or f[-1] < band[1] * (1 - 1e-9):
        raise NoiseError("integrate_jitter: the spectrum does not cover the band")
    m = (f >= band[0] * (1 - 1e-9)) & (f <= band[1] * (1 + 1e-9))
    return math.sqrt(float(np.trapezoid(s_phi[m], f[m]))) / (2 * math.pi * f0)


def reference_sphi(f):
    """Reference phase spectrum at 100 MHz (rad^2/Hz, one-sided: twice L)."""
    f = np.asarray(f, float)
    floor = 10 ** (REF_FLOOR_DBC / 10)
    slope = 10 ** (REF_10K_DBC / 10) - floor
    return 2 * (floor + slope * 1e4 / f)


def log_interp(f_new, f, s):
    """Spectrum s(f) interpolated on f_new in log-log (s > 0)."""
    f = np.asarray(f, float)
    s = np.asarray(s, float)
    if np.any(s <= 0) or np.any(f <= 0):
        raise NoiseError("log_interp: spectrum must be positive")
    return np.exp(np.interp(np.log(f_new), np.log(f), np.log(s)))


def shaped(f, loop, raw):
    """Output phase spectra (rad^2/Hz at 3.2 GHz) of each source, from their raw spectra.

    raw: {"osc": [(name, s_phi)], "current": [(name, s_i on vctrl A^2/Hz)], "reference": s_phi at 100 MHz,
    "timing_in": [(name, s_x s^2/Hz at the detector input)], "timing_out": [(name, s_x at the outputs)]}.
    """
    f = np.asarray(f, float)
    h_err = np.abs(error_tf(f, loop)) ** 2
    h_cl = np.abs(closed_loop(f, loop)) ** 2
    w_out = (2 * math.pi * F_OUT) ** 2
    out = {}
    for name, s in raw.get("osc", []):
        out[name] = out.get(name, 0) + np.asarray(s) * h_err
    for name, s in raw.get("current", []):
        out[name] = out.get(name, 0) + np.asarray(s) * (2 * math.pi / loop.icp) ** 2 * h_cl
    if "reference" in raw:
        out["reference"] = np.asarray(raw["reference"]) * h_cl
    for name, s in raw.get("timing_in", []):
        out[name] = out.get(name, 0) + np.asarray(s) * w_out * h_cl / loop.n ** 2
    for name, s in raw.get("timing_out", []):
        out[name] = out.get(name, 0) + np.asarray(s) * w_out
    return out


# impulse sensitivity

def fourier_fit(theta, h, order=FOURIER_ORDER):
    """Least-squares Fourier coefficients [a0, a1, b1, ...] of samples h(theta)."""
    theta = np.asarray(theta, float)
    h = np.asarray(h, float)
    if theta.shape != h.shape or theta.size < 2 * order + 2 or not np.all(np.isfinite(h)):
        raise NoiseError(f"fourier_fit: need {2 * order + 2} or more finite samples, got {theta.size}")
    cols = [np.ones_like(theta)]
    for n in range(1, order + 1):
        cols += [np.cos(n * theta), np.sin(n * theta)]
    coef, *_ = np.linalg.lstsq(np.stack(cols, axis=1), h, rcond=None)
    return coef


def fourier_eval(coef, theta):
    theta = np.asarray(theta, float)
    y = coef[0] * np.ones_like(theta)
    for n in range(1, (len(coef) - 1) // 2 + 1):
        y = y + coef[2 * n - 1] * np.cos(n * theta) + coef[2 * n] * np.sin(n * theta)
    return y


def tank_delays(ref_edges, kick_edges, period):
    """[(times, delays)] a tank: kicked minus unkicked crossing times, paired edge by edge."""
    out = []
    for tr, tk in zip(ref_edges, kick_edges):
        tr = np.asarray(tr, float)
        tk = np.asarray(tk, float)
        if tr.size < 4 or tr.size != tk.size:
            raise NoiseError(f"kicked and unkicked runs have {tk.size} and {tr.size} crossings")
        d = tk - tr
        if np.max(np.abs(d)) > period / 8:
            raise NoiseError(f"kicked run drifted {np.max(np.abs(d)) * 1e12:.1f} ps from the unkicked one")
        out.append((tr, d))
    if not out:
        raise NoiseError("no tank's crossings")
    return out


def mean_delay_at(delays, when):
    """Mean over the tanks of each tank's delay at its last crossing at or before `when`."""
    vals = []
    for t, d in delays:
        k = np.searchsorted(t, when, side="right") - 1
        if k < 0 or when - t[k] > 0.5 * np.median(np.diff(t)) * 2.5:
            raise NoiseError(f"a tank has no crossing just before {when * 1e9:.3f} ns")
        vals.append(d[k])
    return float(np.mean(vals))


def isf_from_kicks(delays, kick_times, end_times, charges, rise_edges, f0):
    """Phases (rad) and sensitivities (rad/C) of kicks, from each tank's kicked-minus-unkicked delays.

    A kick's phase shift is the step of the tanks' mean delay from their last crossings before it to their last
    crossings before its end time (the next kick): the mean of the tanks is the ring's common phase, while the
    kick's share between the tanks relaxes slowly. phase = -2 pi f0 delay, so a positive value is an advance.
    The kick's phase is that of the kicked tank's own differential rising crossing before it.
    """
    kick_times = np.asarray(kick_times, float)
    end_times = np.asarray(end_times, float)
    if kick_times.size == 0 or kick_times.shape != end_times.shape or np.any(end_times <= kick_times):
        raise NoiseError("each kick needs a later end time")
    if len(charges) != kick_times.size or len(rise_edges) != kick_times.size:
        raise NoiseError("kicks, charges and edges disagree")
    theta, h = [], []
    for tk, te, q, edges in zip(kick_times, end_times, charges, rise_edges):
        before = mean_delay_at(delays, tk)
        after = mean_delay_at(delays, te)
        edges = np.asarray(edges, float)
        prior = edges[edges <= tk]
        if prior.size < 2:
            raise NoiseError("no rising crossing of the kicked tank before a kick")
        period = prior[-1] - prior[-2]
        theta.append(2 * math.pi * ((tk + KICK_WIDTH / 2 - prior[-1]) / period % 1.0))
        h.append(-2 * math.pi * f0 * (after - before) / q)
    return np.array(theta), np.array(h)


def frequency_shift(delays, a, b, f0):
    """Frequency of the kicked run minus the unkicked (Hz): the tanks' mean slope of the delay over [a, b]."""
    slopes = []
    for t, d in delays:
        m = (t >= a) & (t <= b)
        if np.sum(m) < 8:
            raise NoiseError("frequency_shift: too few crossings")
        slopes.append(np.polyfit(t[m], d[m], 1)[0])
    return -f0 * float(np.mean(slopes))


# cyclostationary combination

def device_sphi(f, theta, h_eff, s_dev, f_white, slow_gain=None):
    """Phase spectrum (rad^2/Hz) of one device from its effective sensitivity and noise at bias points.

    theta (K,), h_eff (K,) rad/C; s_dev (K, F) drain current noise (A^2/Hz) at the bias points on f; white
    part from each bias point's value at the carrier (f_white, K), flicker part the rest. The white part adds
    in power over the cycle; the flicker part adds in amplitude (one slow source modulated by the cycle) and
    reaches the phase through the sensitivity's mean, or through slow_gain (rad/C, 2 pi x Hz/A) where a
    measured pushing stands in for that mean.
    """
    h_eff = np.asarray(h_eff, float)
    s_dev = np.atleast_2d(np.asarray(s_dev, float))
    s_white = np.asarray(f_white, float)
    if s_dev.shape[0] != h_eff.size or s_white.size != h_eff.size:
        raise NoiseError("device_sphi: bias points disagree")
    white = float(np.mean(h_eff ** 2 * s_white))
    flick = np.clip(s_dev - s_white[:, None], 0, None)
    if slow_gain is None:
        c0 = np.mean(h_eff[:, None] * np.sqrt(flick), axis=0)
    else:
        c0 = slow_gain * np.mean(np.sqrt(flick), axis=0)
    w = 2 * math.pi * np.asarray(f, float)
    return (white + c0 ** 2) / w ** 2


def stationary_sphi(f, h_rms2, s_white):
    """Phase spectrum of a white current of s_white (A^2/Hz) at a node of mean-square sensitivity h_rms2."""
    return h_rms2 * s_white / (2 * math.pi * np.asarray(f, float)) ** 2


def pushing_sphi(f, dfdi, s_i):
    """Phase spectrum of a slow current noise s_i (A^2/Hz, on f) that moves the frequency by dfdi (Hz/A)."""
    f = np.asarray(f, float)
    return dfdi ** 2 * np.asarray(s_i, float) / f ** 2


def gated_current(s_on, s_white, duty):
    """Mean spectrum of a current that flows a share `duty` of each reference cycle: white x duty, flicker x duty^2."""
    s_on = np.asarray(s_on, float)
    if not 0 < duty < 1:
        raise NoiseError(f"duty {duty} outside (0, 1)")
    return duty * s_white + duty ** 2 * np.clip(s_on - s_white, 0, None)


def edge_timing_spectrum(f, s_vin, f_noise, slope, f_clock):
    """Timing noise (s^2/Hz, one-sided) of edges sampled at f_clock from an input-referred noise s_vin(f_noise).

    The noise at the crossing is sampled once a cycle: what lies above f_clock / 2 folds down flat, what lies
    below stays where it is; divided by the input's slope at the crossing (V/s).
    """
    f_noise = np.asarray(f_noise, float)
    s_vin = np.asarray(s_vin, float)
    if slope <= 0 or f_clock <= 0:
        raise NoiseError("edge_timing_spectrum: slope and clock must be positive")
    hi = f_noise >= f_clock / 2
    if np.sum(hi) < 2:
        raise NoiseError("edge_timing_spectrum: the noise spectrum stops below half the clock")
    folded = 2 * float(np.trapezoid(s_vin[hi], f_noise[hi])) / f_clock
    return (log_interp(f, f_noise, s_vin) + folded) / slope ** 2


# netlist helpers

def _subckts(corner):
    import osc
    text = corner.netlist.read_text() + "\n" + (ROOT / "analog/lecor_osc.spice").read_text()
    return osc.subckt_bodies(text)


def device_lines(subs, cell, names):
    """{name: (d, g, s, b, model and parameters text)} of MOS devices of a cell."""
    if cell not in subs:
        raise NoiseError(f"{cell} not in the netlist")
    out = {}
    for line in subs[cell][1]:
        line = line.split(" $")[0].strip()
        tok = line.split()
        if tok and tok[0].lower() in names:
            out[tok[0].lower()] = ([t.lower() for t in tok[1:5]], " ".join(tok[5:]))
    missing = set(names) - set(out)
    if missing:
        raise NoiseError(f"{cell}: devices {sorted(missing)} not found")
    return out


def harness(entries):
    """Body of a deck that holds each device's terminals at given voltages and senses its drain current.

    entries: [(key, model_text, (vd, vg, vs, vb))]; output node o_{key} carries the drain current (1 ohm).
    """
    lines = ["Vdum xdum 0 dc 0 ac 1", "Rdum xdum 0 1k"]
    for key, model, volts in entries:
        nodes = [f"{p}_{key}" for p in "dgsb"]
        for n, v in zip(nodes, volts):
            lines.append(f"V{n} {n} 0 {v:.6f}")
        lines.append(f"X{key} {' '.join(nodes)} {model}")
        lines.append(f"H{key} o_{key} 0 Vd_{key} 1")
    return "\n".join(lines)


def noise_control(keys, grid=NOISE_GRID):
    """A control block running one .noise a key; noise{2k+1} holds the k-th spectrum."""
    lines = ["op", "wrdata op.dat " + " ".join(f"i(vd_{k})" for k in keys)]
    for i, k in enumerate(keys):
        lines += [f"noise v(o_{k}) vdum {grid}", f"setplot noise{2 * i + 1}", f"wrdata n_{k}.dat onoise_spectrum"]
    return "\n".join(lines)


def read_spectra(folder, keys):
    """{key: (f, S A^2/Hz)} from a noise_control run."""
    out = {}
    for k in keys:
        p = Path(folder) / f"n_{k}.dat"
        if not p.is_file():
            raise NoiseError(f"no noise spectrum for {k}")
        try:
            data = np.loadtxt(p, ndmin=2)
        except ValueError as e:
            raise NoiseError(f"garbled noise spectrum {p}: {e}") from e
        if data.shape[0] < 3 or data.shape[1] != 2 or not np.all(np.isfinite(data)) or np.any(data[:, 1] <= 0):
            raise NoiseError(f"{p}: not a noise spectrum")
        out[k] = (data[:, 0], data[:, 1] ** 2)
    return out


# oscillator

def isf_plan(f_guess=F_OUT):
    """Kick schedule: [(time, node index)], and the time after the last kick's window."""
    spacing = KICK_SPACING_CYCLES / f_guess
    kicks = [(T_SETTLE + i * spacing, i % len(ISF_NODES)) for i in range(KICKS_PER_NODE * len(ISF_NODES))]
    return kicks, kicks[-1][0] + spacing


def _pwl(times, amp):
    pts = ["0 0"]
    for t in times:
        pts += [f"{t:.6e} 0", f"{t + 2e-12:.6e} {amp:.6g}", f"{t + KICK_WIDTH:.6e} {amp:.6g}",
                f"{t + KICK_WIDTH + 2e-12:.6e} 0"]
    return "pwl(" + " ".join(pts) + ")"


def isf_deck(corner, band, vctrl, tank_nodes, f_osc):
    """Two copies of the oscillator in one transient (same time steps), one kicked; then two bias steps."""
    import osc
    body = osc.osc_body(corner, band, f"{vctrl:.4f}")
    ports = " ".join(f"t{k}{s}" for k in range(4) for s in "pn")
    lines = [f".subckt noise_osc {ports}", body, ".ends noise_osc"]
    for copy in ("r", "k"):
        lines.append(f"X{copy} " + " ".join(f"{copy}{k}{s}" for k in range(4) for s in "pn") + " noise_osc")
    kicks, t_end = isf_plan(f_osc)
    for idx, (name, _, node, q) in enumerate(ISF_NODES):
        times = [t for t, i in kicks if i == idx]
        for copy, scale in (("r", 0.0), ("k", 1.0)):
            lines.append(f"Ikick_{name}_{copy} 0 {node.format(copy=copy)} {_pwl(times, scale * q / KICK_WIDTH)}")
    ib_reg, ib_cpl = osc.IB_REG, osc.IB_CPL
    # bias steps: +1 % into the regeneration and then the coupling tail references (shared by the four tanks)
    t1 = t_end + STEP_QUIET
    t2 = t1 + STEP_SETTLE + STEP_MEASURE
    for copy, scale in (("r", 0.0), ("k", 1.0)):
        for node, t0, amp in (("ib_reg", t1, 0.01 * ib_reg), ("ib_cpl", t2, 0.01 * ib_cpl)):
            lines.append(f"Istep_{node}_{copy} 0 x{copy}.{node} pwl(0 0 {t0:.6e} 0 {t0 + 0.2e-9:.6e} "
                         f"{scale * amp:.6g})")
    t_stop = t2 + STEP_SETTLE + STEP_MEASURE
    waves = [f"v({c}{k}{s})" for c in "rk" for k in range(4) for s in "pn"] + [f"v({n})" for n in tank_nodes]
    ctl = [f"tran {TSTEP / 4:.4g} {t_stop:.4g} {T_SETTLE - 1e-9:.4g} {TSTEP:.4g}", "set wr_singlescale",
           "wrdata isf.dat " + " ".join(waves)]
    # klu: the two copies' matrix; the default solver's waves within 10 nV, a sixth less CPU
    deck = deck_text(corner, f"noise: oscillator impulse sensitivity, band {band}, vctrl {vctrl:.3f} V",
                     "\n".join(lines), includes=("analog/lecor_osc.spice",), control="\n".join(ctl),
                     options="method=trap reltol=1e-3 klu")
    return deck, kicks, (t1, t2, t_stop)


def tank0_nets(subs):
    """Hierarchical names (in the unkicked copy) of tank 0's local nets used by its noisy devices."""
    devs = device_lines(subs, "lecor_tank", list(TANK_DEVICES) + list(MIRRORS.values()))
    port_map = {"vdd": "xr.vdd", "vss": "0", "tp": "r0p", "tn": "r0n", "cgp": "xr.xosc.cgp0",
                "cgn": "xr.xosc.cgn0", "ib_reg": "xr.ib_reg", "ib_cpl": "xr.ib_cpl", "vctrl": "xr.vctrl"}
    nets = {}
    for name, (conns, _) in devs.items():
        for c in conns:
            nets[c] = port_map.get(c, f"xr.xosc.xtank0.{c}")
    return devs, nets


def free_frequency(corner, band, vctrl):
    """The oscillator's frequency at the point, from a short band-end run (the kicks' schedule needs it)."""
    import osc
    folder = run(corner, "noise_f0", osc.end_deck(corner, band, vctrl, corner.netlist.read_text()))
    return osc.end_point(*read_wrdata(folder / "waves.dat", osc.WAVE_NAMES))[0]


def phase_gap(theta):
    """Largest gap (rad) between sorted phases on the circle."""
    th = np.sort(np.mod(np.asarray(theta, float), 2 * math.pi))
    if th.size == 0:
        raise NoiseError("no phases")
    return float(np.max(np.diff(np.concatenate([th, [th[0] + 2 * math.pi]]))))


def oscillator(corner, band, vctrl, f, kvco):
    """Open-loop phase spectra (rad^2/Hz at the carrier) of the oscillator's sources on f, and details."""
    subs = _subckts(corner)
    devs, nets = tank0_nets(subs)
    probe = sorted({v for v in nets.values() if v != "0"})
    f_guess = free_frequency(corner, band, vctrl)
    deck, kicks, (t1, t2, t_stop) = isf_deck(corner, band, vctrl, probe, f_guess)
    folder = run(corner, "noise_isf", deck)
    names = [f"{c}{k}{s}" for c in "rk" for k in range(4) for s in "pn"] + probe
    t, w = read_wrdata(folder / "isf.dat", names)
    if t[-1] < 0.99 * t_stop:
        raise NoiseError("impulse sensitivity run ended early")

    ref_edges, kick_edges, rises = [], [], []
    for k in range(4):
        xr = w[f"r{k}p"] - w[f"r{k}n"]
        xk = w[f"k{k}p"] - w[f"k{k}n"]
        if 0.5 * (np.max(xr) - np.min(xr)) < 0.1:
            raise NoiseError(f"tank {k} does not oscillate")
        ref_edges.append(crossings(t, xr, 0.0, "both"))
        kick_edges.append(crossings(t, xk, 0.0, "both"))
        rises.append(crossings(t, xr, 0.0, "rise"))
    r0 = rises[0]
    f0 = float((np.sum((r0 > T_SETTLE) & (r0 < t1)) - 1) / (r0[r0 < t1][-1] - r0[r0 > T_SETTLE][0]))
    delays = tank_delays(ref_edges, kick_edges, 1 / f0)

    isf = {}
    for idx, (name, tank, _, q) in enumerate(ISF_NODES):
        sel = [i for i, (_, n) in enumerate(kicks) if n == idx]
        times = [kicks[i][0] for i in sel]
        ends = [kicks[i + 1][0] if i + 1 < len(kicks) else isf_plan(f_guess)[1] for i in sel]
        theta, h = isf_from_kicks(delays, times, ends, [q] * len(times), [rises[tank]] * len(times), f0)
        if phase_gap(theta) > 2 * math.pi / 6:
            raise NoiseError(f"kicks at the {name} node leave {math.degrees(phase_gap(theta)):.0f} degrees of the "
                             "cycle unsampled")
        isf[name] = dict(theta=np.array(theta), h=np.array(h), coef=fourier_fit(theta, h))

    base = frequency_shift(delays, t1 - 2e-9, t1, f0)
    df_reg = frequency_shift(delays, t1 + STEP_SETTLE, t2, f0) - base
    df_all = frequency_shift(delays, t2 + STEP_SETTLE, t_stop, f0) - base
    import osc
    ib_ref = {"ib_reg": osc.IB_REG, "ib_cpl": osc.IB_CPL}
    dfdi = {"ib_reg": df_reg / (0.01 * osc.IB_REG), "ib_cpl": (df_all - df_reg) / (0.01 * osc.IB_CPL)}

    def h_of(net, theta):
        if net in QUIET_NETS:
            return np.zeros_like(theta)
        if net not in NET_ISF:
            raise NoiseError(f"no sensitivity measured for a device on net {net}")
        node, shift = NET_ISF[net]
        return fourier_eval(isf[node]["coef"], theta + shift)

    # bias points over one settled cycle of tank 0, just before the first kick
    t_a = r0[r0 < kicks[0][0] - 0.05e-9][-2]
    t_b = r0[r0 < kicks[0][0] - 0.05e-9][-1]
    theta_b = 2 * math.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    t_bias = t_a + (t_b - t_a) * theta_b / (2 * math.pi)
    volts = lambda net, tb: 0.0 if nets[net] == "0" else float(np.interp(tb, t, w[nets[net]]))  # noqa: E731

    entries = []
    for name in TANK_DEVICES:
        conns, model = devs[name]
        for i, tb in enumerate(t_bias):
            entries.append((f"{name}_{i}", model, tuple(volts(c, tb) for c in conns)))
    t_mean = (t_a, t_b)
    for node, name in MIRRORS.items():
        conns, model = devs[name]
        m = (t >= t_mean[0]) & (t <= t_mean[1])
        entries.append((f"{name}_dc", model, tuple(0.0 if nets[c] == "0" else float(np.mean(w[nets[c]][m]))
                                                   for c in conns)))
    keys = [e[0] for e in entries]
    folder = run(corner, "noise_devices", deck_text(corner, "noise: oscillator devices at the cycle's bias points",
                                                     harness(entries), control=noise_control(keys)))
    spectra = read_spectra(folder, keys)

    # a tail's slow noise moves its tank's current as the reference steps did, one tank of four: its pushing
    op = np.loadtxt(folder / "op.dat", ndmin=2)
    i_dev = dict(zip(keys, np.abs(op[0, 1::2] if op.shape[1] == 2 * len(keys) else op[0, 1:])))
    slow = {}
    for node, tail in (("ib_reg", "tail"), ("ib_cpl", "ctail")):
        name = [n for n, (c, _) in devs.items() if c[0] == tail and c[2] in QUIET_NETS][0]
        i_tail = float(np.mean([i_dev[f"{name}_{i}"] for i in range(BIAS_POINTS)]))
        slow[tail] = 2 * math.pi * dfdi[node] * ib_ref[node] / (TANKS * i_tail)

    sphi = {}
    for name, group in TANK_DEVICES.items():
        conns, _ = devs[name]
        d_net, s_net = conns[0], conns[2]
        h_eff = h_of(d_net, theta_b) - h_of(s_net, theta_b)
        fgrid = spectra[f"{name}_0"][0]
        s = np.array([log_interp(f, fgrid, spectra[f"{name}_{i}"][1]) for i in range(BIAS_POINTS)])
        s_w = np.array([float(log_interp([f0], fgrid, spectra[f"{name}_{i}"][1])[0]) for i in range(BIAS_POINTS)])
        gain = slow.get(d_net) if s_net in QUIET_NETS else None
        sphi[group] = sphi.get(group, 0) + TANKS * device_sphi(f, theta_b, h_eff, s, s_w, gain)
    for node, name in MIRRORS.items():
        fgrid, s = spectra[f"{name}_dc"]
        # the four tanks' diodes in parallel on the shared reference node
        sphi["osc_mirror"] = sphi.get("osc_mirror", 0) + pushing_sphi(f, dfdi[node], TANKS * log_interp(f, fgrid, s))

    passive, gates = passive_noise(corner, band, vctrl, f0, float(np.mean(w[nets["cgp"]][(t >= t_a) & (t <= t_b)])),
                                   f)
    sphi["osc_varactor_bias"] = varactor_bias_sphi(f, kvco, gates)
    th = np.linspace(0, 2 * math.pi, 256, endpoint=False)
    s_pas = 0.0
    for net, s_w in passive.items():
        s_pas = s_pas + TANKS * stationary_sphi(f, float(np.mean(h_of(net, th) ** 2)), s_w)
    sphi["osc_passive"] = s_pas
    detail = dict(f_osc=f0, dfdi=dfdi, passive=passive,
                  isf={k: dict(theta=v["theta"].tolist(), h=v["h"].tolist()) for k, v in isf.items()},
                  amplitude=float(0.5 * (np.max(w["r0p"] - w["r0n"]) - np.min(w["r0p"] - w["r0n"]))))
    return sphi, detail


VARACTOR_GATES = ("gv1p", "gv2p", "gv3p", "gv1n", "gv2n", "gv3n")


def passive_noise(corner, band, vctrl, f0, v_cg, f):
    """Noise of the oscillator's passive parts with the tails off: ({node: white current A^2/Hz near the
    carrier at tank 0's nodes and coupling gates}, [voltage noise V^2/Hz on f at each of tank 0's varactor gates]).

    Every tank node and coupling gate is held (tank nodes at the coils' rail vddo, gates at v_cg); the current into
    tank 0's holders near the carrier is each node's own noise: coils, substrate, bank, varactor and bias resistors.
    The varactor gates' noise includes the regulator's (vref_f feeds their taps).
    """
    import osc
    body = osc.osc_body(corner, band, f"{vctrl:.4f}")
    if "ven tail_en 0 {vdd}" not in body:
        raise NoiseError("oscillator body has no tail_en source to turn off")
    body = body.replace("ven tail_en 0 {vdd}", "ven tail_en 0 0")
    lines = [body, "Vdum xdum 0 dc 0 ac 1", "Rdum xdum 0 1k"]
    keys = {"tp": "t0p", "tn": "t0n", "cgp": "xosc.cgp0", "cgn": "xosc.cgn0"}
    for k in range(4):
        for side in "pn":
            if k:
                lines.append(f"Vh_t{k}{side} t{k}{side} vddo 0")
                lines.append(f"Vh_cg{side}{k} xosc.cg{side}{k} 0 {v_cg:.4f}")
    for key, node in keys.items():
        ref, v = ("vddo", 0.0) if key in ("tp", "tn") else ("0", v_cg)
        lines.append(f"Vd_{key} {node} {ref} {v:.4f}")
        lines.append(f"H{key} o_{key} 0 Vd_{key} 1")
    ctl = []
    for i, key in enumerate(keys):
        ctl += [f"noise v(o_{key}) vdum lin 3 {0.9 * f0:.6g} {1.1 * f0:.6g}", f"setplot noise{2 * i + 1}",
                f"wrdata n_{key}.dat onoise_spectrum"]
    for j, g in enumerate(VARACTOR_GATES):
        ctl += [f"noise v(xosc.xtank0.{g}) vdum dec 10 1k 100meg", f"setplot noise{2 * (len(keys) + j) + 1}",
                f"wrdata n_{g}.dat onoise_spectrum"]
    folder = run(corner, "noise_passive", deck_text(corner, "noise: passive parts of the oscillator, tails off",
                                                     "\n".join(lines), includes=("analog/lecor_osc.spice",),
                                                     control="\n".join(ctl)))
    white = {k: float(np.mean(sp)) for k, (_, sp) in read_spectra(folder, list(keys)).items()}
    gates = [log_interp(f, fg, sp) for fg, sp in read_spectra(folder, list(VARACTOR_GATES)).values()]
    return white, gates


def varactor_bias_sphi(f, kvco, gate_noise):
    """Phase spectrum (rad^2/Hz) from the varactor gates' slow bias noise, a bound.

    Each gate's capacitance moves against its well as vctrl's does, and the eight tank nodes share Kvco equally,
    so the gates' gains sum to Kvco / 8 a node; their squares sum to at most 8 (Kvco / 8)^2. The gates are taken
    as independent (their gate resistors are; the ladder taps they hang from are shared).
    """
    worst = np.max(np.asarray(gate_noise, float), axis=0)
    return kvco ** 2 / 8 * worst / np.asarray(f, float) ** 2


# loop blocks

def pump_filter(corner, vctrl, f):
    """Current noise on vctrl (A^2/Hz on f): the pump while both its sources are on, and the filter's R."""
    hi = "{vdd}"
    body = f"""
Vdd vdd 0 {{vdd}}
Vh hi 0 {hi}
Vdum xdum 0 dc 0 ac 1
Rdum xdum 0 1k
* pump with UP and DN both on (the detector's reset overlap), cp_en=1, pre=0, cp_code=01
Xcp vdd 0 hi 0 hi 0 hi 0 hi 0 vcp lecor_cp
Vd_cp vcp 0 {vctrl:.4f}
Hcp o_cp 0 Vd_cp 1
* filter alone, vctrl held
Xlf vlf 0 lecor_lf
Vd_lf vlf 0 {vctrl:.4f}
Hlf o_lf 0 Vd_lf 1
"""
    folder = run(corner, "noise_pump", deck_text(corner, "noise: pump and filter on a held vctrl", body,
                                                  control=noise_control(["cp", "lf"], "dec 10 1k 1g")))
    sp = read_spectra(folder, ["cp", "lf"])
    f_cp, s_cp = sp["cp"]
    f_lf, s_lf = sp["lf"]
    return log_interp(f, f_cp, s_cp), float(s_cp[-1]), log_interp(f, f_lf, s_lf)


def driver_copy(text, rename, prefix):
    """A copy of a driver's lines with its nets renamed and each element's name prefixed."""
    out = []
    for line in text.strip().splitlines():
        tok = line.split()
        tok[0] = tok[0][0] + prefix + tok[0][1:]
        tok = [tok[0]] + [rename.get(x, x) for x in tok[1:]]
        out.append(" ".join(tok))
    return "\n".join(out) + "\n"


def _netlist_defs(corner):
    import osc
    return osc.subckt_defs(corner.netlist.read_text())


def detector(corner, f):
    """The detector in lock (ref and div edges together, each through a real driver, into the pump):
    (UP-and-DN overlap s, per-edge white variance s^2, flicker timing spectrum s^2/Hz, nets counted)."""
    div_driver = driver_copy(REF_DRIVER, {"rs": "ds", "rin": "din", "rb": "db", "ref": "div"}, "D")
    defs = _netlist_defs(corner)
    ports = defs["lecor_pfd"][0] if "lecor_pfd" in defs else []
    conn = dict(zip(ports, ["vdd", "0", "ref", "div", "hi", "up", "upb", "dn", "dnb", "wide"]))
    devices = flatten_devices(defs, "lecor_pfd", "xpfd", conn)
    nets = sorted({n for _, c, _ in devices for n in c if n not in ("0", "vdd", "hi")})
    body = f"""
Vdd vdd 0 {{vdd}}
Vh hi 0 {{vdd}}
Vrs rs 0 pulse(0 {{vdd}} 4.95n 100p 100p 4.9n 10n)
Vds ds 0 pulse(0 {{vdd}} 4.95n 100p 100p 4.9n 10n)
{REF_DRIVER}{div_driver}Xpfd vdd 0 ref div hi up upb dn dnb wide lecor_pfd
Xcp vdd 0 up upb dn dnb hi 0 hi 0 vctrl lecor_cp
Vct vctrl 0 {{vdd/2}}
"""
    ctl = f"tran 2p 40n 0 5p\nset wr_singlescale\nwrdata pfd.dat {' '.join(f'v({n})' for n in nets)}"
    folder = run(corner, "noise_pfd", deck_text(corner, "noise: detector in lock", body, control=ctl,
                                                 options="method=trap"))
    t, w = read_wrdata(folder / "pfd.dat", nets)
    import pfdcp
    vdd = corner.vdd
    m = t > 12e-9
    overlap = pfdcp.overlap_width(t[m], w["up"][m], w["dn"][m], vdd / 2)
    ins = np.sort(np.concatenate([crossings(t, w[n], vdd / 2, "rise") for n in ("ref", "div")]))
    outs = np.sort(np.concatenate([crossings(t, w[n], vdd / 2, "rise") for n in ("up", "dn")]))
    windows = []
    for k in range(2, 4):
        tin = ins[(ins > (k + 0.3) * 10e-9) & (ins < (k + 0.8) * 10e-9)]
        tout = outs[(outs > (k + 0.3) * 10e-9) & (outs < (k + 0.8) * 10e-9)]
        if tin.size < 2 or tout.size < 2:
            raise NoiseError("detector: no ref, div, UP and DN edges in a reference cycle")
        windows.append((float(tin.min()), float(tout.max())))
    var, s_fl, count = logic_timing(corner, "pfd_edges", t, w, devices, windows, vdd, f, {"vdd": vdd, "hi": vdd})
    return overlap, var, s_fl, count


def divider_and_buffer(corner, f):
    """lecor_div clocked by a lecor_obuf from a tank-like sine: timing noise of the div edge and of the
    buffer's out edge (its CMOS nets by their charge, its CML stage by its output noise over its slope).

    Returns {"divider": (var, s_fl, nets), "buffers": (var, s_fl, nets)}.
    """
    import div
    defs = _netlist_defs(corner)
    bconn = dict(zip(defs["lecor_obuf"][0], ["vdd", "0", "tp", "tn", "vdd", "ib", "ck", "out"]))
    dconn = dict(zip(defs["lecor_div"][0], ["vdd", "0", "rstb", "ck", "cnt", "div"]))
    bdev = flatten_devices(defs, "lecor_obuf", "xb", bconn)
    ddev = flatten_devices(defs, "lecor_div", "xd", dconn)
    nets = sorted({n for _, c, _ in bdev + ddev for n in c if n not in ("0", "vdd")} | {"tp", "tn"})
    body = f"""
Vdd vdd 0 {{vdd}}
{div.tank_sources('t', F_OUT, 0.0)}
Iib vdd ib 25u
Vrst rstb 0 pwl(0 0 {div.T_RESET:.4g} 0 {div.T_RESET + 50e-12:.4g} {{vdd}})
Xb vdd 0 tp tn vdd ib ck out lecor_obuf
XCo out 0 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
Xd vdd 0 rstb ck cnt div lecor_div
Ccnt cnt 0 10f
Cdiv div 0 10f
"""
    t_stop = 34e-9
    ctl = (f"tran {TSTEP:.4g} {t_stop:.4g} 20n {TSTEP:.4g}\nset wr_singlescale\n"
           f"wrdata div.dat {' '.join(f'v({n})' for n in nets)}")
    folder = run(corner, "noise_div", deck_text(corner, "noise: divider and buffer edges", body, control=ctl,
                                                 options="method=trap"))
    t, w = read_wrdata(folder / "div.dat", nets)
    vdd = corner.vdd
    t_div = crossings(t, w["div"], vdd / 2, "rise")
    if t_div.size < 1:
        raise NoiseError("divider: no div edge after 20 ns")
    chain = ["xd.q5", "xd.q4", "xd.q3", "xd.q2b", "xd.q2", "xd.q1b", "xd.q1", "ck"]
    tt = float(t_div[-1])
    for n in chain:
        e = crossings(t, w[n], vdd / 2, "both")
        e = e[e <= tt]
        if e.size == 0:
            raise NoiseError(f"divider: {n} has no edge before the one it caused")
        tt = float(e[-1])
    out = {"divider": logic_timing(corner, "div_edges", t, w, ddev, [(tt, float(t_div[-1]))], vdd, f,
                                   {"vdd": vdd})}

    t_out = crossings(t, w["out"], vdd / 2, "rise")[-4:]
    t_in = crossings(t, w["tp"] - w["tn"], 0.0, "rise")
    windows = [(float(t_in[t_in <= x][-1]), float(x)) for x in t_out]
    var, s_fl, count = logic_timing(corner, "buf_edges", t, w, bdev, windows, vdd, f, {"vdd": vdd})
    cp, cn = "xb.cp", "xb.cn"
    tc = crossings(t, w[cp] - w[cn], 0.0, "both")
    k = np.searchsorted(t, tc[-4:])
    slope = float(np.mean(np.abs(np.diff(w[cp] - w[cn])[k - 1] / np.diff(t)[k - 1])))
    out["buffers"] = (var + cml_variance(corner, slope), s_fl, count)
    return out


def cml_variance(corner, slope):
    """The buffer's CML stage: its differential output noise, integrated, over its slope at the crossing (s^2)."""
    body = """
Vdd vdd 0 {vdd}
Vip ip 0 dc {vdd} ac 1
Vin in 0 {vdd}
Iib vdd ib 25u
Xb vdd 0 ip in vdd ib ck out lecor_obuf
XCo out 0 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
Cck ck 0 20f
"""
    ctl = "noise v(xb.cp, xb.cn) vip dec 10 1k 100g\nsetplot noise1\nwrdata n_cml.dat onoise_spectrum"
    folder = run(corner, "noise_cml", deck_text(corner, "noise: the buffer's CML stage at its balance", body,
                                                 control=ctl))
    fg, s = read_spectra(folder, ["cml"])["cml"]
    if not slope > 0:
        raise NoiseError("CML stage: no slope at its crossing")
    return float(np.trapezoid(s, fg)) / slope ** 2


# logic edges

def _evaluate(text, params):
    """{expressions} of a device line evaluated with the instance's parameters."""
    import re

    def one(m):
        try:
            return f"{eval(m.group(1), {'__builtins__': {}}, params):.6g}"
        except Exception as e:  # an expression this reader can't evaluate is a garbled netlist
            raise NoiseError(f"cannot evaluate {{{m.group(1)}}}: {e}") from e
    return re.sub(r"\{([^}]*)\}", one, text)


def flatten_devices(defs, cell, path, conn, params=None):
    """[(name, [d, g, s, b], model text)] of every MOS device under an instance `path` of `cell`.

    conn maps the cell's ports to nets; other nets become `path.net`; 0 stays ground.
    """
    if cell not in defs:
        raise NoiseError(f"{cell} not in the netlist")
    ports, defaults, body = defs[cell]
    values = {k: float(_evaluate(v, {})) for k, v in defaults.items()}
    values.update(params or {})

    def net(n):
        n = n.lower()
        return conn[n] if n in conn else ("0" if n == "0" else f"{path}.{n}")

    out = []
    for line in body:
        tok = line.split()
        if not tok[0].lower().startswith("x"):
            continue
        pos = [t for t in tok[1:] if "=" not in t]
        model = pos[-1].lower()
        inst = {k.lower(): float(_evaluate(v, values)) for k, v in (t.split("=", 1) for t in tok[1:] if "=" in t)}
        name = f"{path}.{tok[0].lower()}"
        if "fet" in model:
            text = _evaluate(" ".join(tok[1 + len(pos):]), values)
            out.append((name, [net(c) for c in pos[:4]], f"{model} {text}"))
        elif model in defs:
            sub_ports = defs[model][0]
            if len(sub_ports) != len(pos) - 1:
                raise NoiseError(f"{name}: {len(pos) - 1} connections for {model}'s {len(sub_ports)} ports")
            out += flatten_devices(defs, model, name, {p: net(c) for p, c in zip(sub_ports, pos[:-1])}, inst)
    return out


def last_crossings(t, waves, nets, vdd, t_from, t_to):
    """{net: (time, slope V/s)} of each rail-to-rail net's last crossing of vdd/2 in [t_from, t_to]."""
    out = {}
    for n in nets:
        y = waves[n]
        m = (t >= t_from - 1e-9) & (t <= t_to)
        if np.min(y[m]) > 0.1 * vdd or np.max(y[m]) < 0.9 * vdd:
            continue
        tc = crossings(t, y, vdd / 2, "both")
        tc = tc[(tc >= t_from) & (tc <= t_to)]
        if tc.size == 0:
            continue
        k = int(np.searchsorted(t, tc[-1]))
        slope = (y[k] - y[k - 1]) / (t[k] - t[k - 1])
        out[n] = (float(tc[-1]), float(slope))
    return out


def edge_noise(charges_white, charges_flicker, f):
    """Per-edge white variance (s^2) and flicker timing spectrum (s^2/Hz) from the nets' charge terms."""
    return float(sum(charges_white)), (sum(charges_flicker) if charges_flicker else np.zeros_like(f))


def net_timing(t_c, current, s_white, s_flicker):
    """One net's edge: white variance S t_c / (2 I^2) of the charge over its swing to the threshold, and the
    slow part t_c^2 S_fl / I^2 (a slow current change moves the edge by t_c dI / I)."""
    if not current > 0 or not t_c > 0:
        raise NoiseError("net_timing: current and time must be positive")
    return s_white * t_c / (2 * current ** 2), t_c ** 2 * np.asarray(s_flicker, float) / current ** 2


def logic_timing(corner, tag, t, waves, devices, edges, vdd, f, fixed=None):
    """Timing noise of a logic block's output edge: (per-edge white variance s^2, flicker spectrum s^2/Hz on f,
    nets counted).

    edges: [(t_from, t_to)] windows from an input edge to the output edge it caused; every rail-to-rail net's
    last crossing in each window is charged by the devices on it (their noise and net current at that bias).
    fixed: {net: volts} of nets held by sources (supplies).
    """
    fixed = dict(fixed or {}, **{"0": 0.0})
    nets = sorted({n for _, conns, _ in devices for n in (conns[0], conns[2]) if n in waves})
    entries, plan = [], []
    for e, (a, b) in enumerate(edges):
        for n, (tc, slope) in last_crossings(t, waves, nets, vdd, a, b).items():
            on = [(i, conns) for i, (_, conns, _) in enumerate(devices) if n in (conns[0], conns[2])]
            keys = []
            for i, conns in on:
                key = f"e{e}n{len(plan)}_{i}"
                volts = tuple(fixed[c] if c in fixed else float(np.interp(tc, t, waves[c])) for c in conns)
                entries.append((key, devices[i][2], volts))
                keys.append((key, 1.0 if conns[2] == n else -1.0))
            plan.append((n, tc, slope, keys))
    if not plan:
        raise NoiseError(f"{tag}: no net crosses mid-rail in the edge windows")
    keys = [k for k, _, _ in entries]
    folder = run(corner, f"noise_{tag}", deck_text(corner, f"noise: {tag} devices at their edges' bias",
                                                     harness(entries), control=noise_control(keys)))
    spectra = read_spectra(folder, keys)
    op = np.loadtxt(folder / "op.dat", ndmin=2)
    if op.shape[1] not in (len(keys) + 1, 2 * len(keys)):
        raise NoiseError(f"{tag}: operating point file has {op.shape[1]} columns for {len(keys)} devices")
    i_dev = dict(zip(keys, -op[0, 1::2] if op.shape[1] == 2 * len(keys) else -op[0, 1:]))
    white, flick = [], []
    for n, tc, slope, ks in plan:
        current = abs(sum(sign * i_dev[k] for k, sign in ks))
        if current < 1e-6:
            raise NoiseError(f"{tag}: net {n} crosses mid-rail with {current * 1e6:.2f} uA of device current")
        fg = spectra[ks[0][0]][0]
        s_w = sum(float(spectra[k][1][-1]) for k, _ in ks)
        s_f = sum(np.clip(log_interp(f, fg, spectra[k][1]) - float(spectra[k][1][-1]), 0, None) for k, _ in ks)
        w, fl = net_timing(vdd / 2 / abs(slope), current, s_w, s_f)
        white.append(w)
        flick.append(fl)
    var, s_fl = edge_noise(white, flick, f)
    return var / len(edges), s_fl / len(edges), len(plan)


def logic_edges_spectrum(f, var, s_flicker, f_sample):
    """Timing spectrum (s^2/Hz, one-sided) of edges at f_sample: white per-edge variance spread flat to
    f_sample / 2, and the slow part."""
    return 2 * var / f_sample + np.asarray(s_flicker, float)


# the estimate

def default_lock(corner):
    import osc
    band, vlock, _, _ = osc.find_lock(corner, workers=1)
    return band, vlock


def offsets():
    """Offsets (Hz) that every spectrum of the estimate is given on: the band, 240 steps."""
    return np.logspace(math.log10(BAND[0]), math.log10(BAND[1]), 241)


class _Now:
    """An executor that runs each call at once, in the caller's thread."""

    def submit(self, fn, *args):
        fut = Future()
        try:
            fut.set_result(fn(*args))
        except Exception as e:  # kept for result(), as a pool's future keeps it
            fut.set_exception(e)
        return fut


def start_runs(corner, band, vctrl, kvco, osc_pool, block_pool, logic_pool=None):
    """The estimate's runs, started: {part: future} for estimate(runs=...). The oscillator's chain (its
    frequency, the kicks, its devices, its passives) in osc_pool; the pump and filter and the detector in
    block_pool; the divider and buffer in logic_pool (block_pool if none)."""
    f = offsets()
    return {"oscillator": osc_pool.submit(oscillator, corner, band, vctrl, f, kvco),
            "pump_filter": block_pool.submit(pump_filter, corner, vctrl, f),
            "detector": block_pool.submit(detector, corner, f),
            "logic": (logic_pool or block_pool).submit(divider_and_buffer, corner, f)}


def estimate(corner, loop, out_dir, band=None, vctrl=None, runs=None):
    """Integrated jitter (10 kHz to 40 MHz at 3.2 GHz) and each source's share, an estimate.

    runs: {part: future} from start_runs at the same band and vctrl, started earlier; without them the runs are
    made here, the oscillator's beside the others (two ngspice at once).
    Returns {"total_ps", "shares": {source: ps}, "not_counted": [...], "note", "f_osc_hz", "json", ...};
    writes noise.json (spectra by source and total, dBc/Hz) into out_dir.
    """
    if band is None or vctrl is None:
        band, vctrl = default_lock(corner)
    f = offsets()
    if runs is None:
        with ThreadPoolExecutor(max_workers=1) as ex:
            runs = start_runs(corner, band, vctrl, loop.kvco, ex, _Now())
            runs["oscillator"].result()
    if sorted(runs) != ["detector", "logic", "oscillator", "pump_filter"]:
        raise NoiseError(f"estimate: runs {sorted(runs)} are not the estimate's four parts")
    s_on, s_on_white, s_lf = runs["pump_filter"].result()
    overlap, det_var, det_fl, det_nets = runs["detector"].result()
    logic = runs["logic"].result()
    osc_sphi, detail = runs["oscillator"].result()
    duty = overlap * F_REF
    raw = {"osc": list(osc_sphi.items()),
           "current": [("pump", gated_current(s_on, s_on_white, duty)), ("filter_r", s_lf)],
           "reference": reference_sphi(f),
           "timing_in": [("detector", logic_edges_spectrum(f, det_var, det_fl, F_REF)),
                         ("divider", logic_edges_spectrum(f, *logic["divider"][:2], F_REF))],
           "timing_out": [("buffers", logic_edges_spectrum(f, *logic["buffers"][:2], detail["f_osc"]))]}
    out = shaped(f, loop, raw)
    shares = {k: integrate_jitter(f, v) * 1e12 for k, v in out.items()}
    total_sphi = sum(out.values())
    total = integrate_jitter(f, total_sphi) * 1e12
    not_counted = ["lecor_bias"]
    note = (f"estimate from .noise and simulated sensitivities (schematic, {corner.name}, band {band}, vctrl "
            f"{vctrl:.3f} V), not a simulated jitter")
    edges = dict(detector_rms_fs=math.sqrt(det_var) * 1e15, detector_nets=det_nets,
                 divider_rms_fs=math.sqrt(logic["divider"][0]) * 1e15, divider_nets=logic["divider"][2],
                 buffer_rms_fs=math.sqrt(logic["buffers"][0]) * 1e15, buffer_nets=logic["buffers"][2])
    raw_lists = {k: ([(n, np.asarray(v).tolist()) for n, v in raw[k]] if isinstance(raw[k], list)
                     else np.asarray(raw[k]).tolist()) for k in raw}
    doc = dict(estimate=True, note=note, corner=corner.name, band=int(band), vctrl=float(vctrl), f=f.tolist(),
               l_dbc={k: (10 * np.log10(v / 2)).tolist() for k, v in out.items()},
               total_dbc=(10 * np.log10(total_sphi / 2)).tolist(), total_ps=total, shares_ps=shares,
               not_counted=not_counted, overlap_ps=overlap * 1e12, f_osc_hz=detail["f_osc"],
               dfdi_hz_per_a=detail["dfdi"], passive_a2_hz=detail["passive"], isf=detail["isf"],
               amplitude_v=detail["amplitude"], edges=edges, raw=raw_lists)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / "noise.json"
    path.write_text(json.dumps(doc, indent=1))
    return dict(total_ps=total, shares=shares, not_counted=not_counted, note=note, f_osc_hz=detail["f_osc"],
                overlap_ps=overlap * 1e12, edges=edges, json=str(path))


def reshaped(path, loop):
    """(total ps, {source: ps}) of an estimate's sources under another loop, from its JSON (no new runs)."""
    f, _, _, doc = load_spectra(path)
    if "raw" not in doc:
        raise NoiseError(f"{path}: no unshaped spectra")
    raw = {k: ([(n, np.asarray(v, float)) for n, v in val] if isinstance(val, list) and val
                and isinstance(val[0], list) and isinstance(val[0][0], str) else np.asarray(val, float))
           for k, val in doc["raw"].items()}
    out = shaped(f, loop, raw)
    shares = {k: integrate_jitter(f, v) * 1e12 for k, v in out.items()}
    return integrate_jitter(f, sum(out.values())) * 1e12, shares


# plot

def load_spectra(path):
    """(f, {source: L dBc/Hz}, total dBc/Hz, document) from an estimate's JSON; fails on anything missing."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"no spectra file {path}")
    try:
        doc = json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise NoiseError(f"garbled spectra file {path}: {e}") from e
    try:
        f = np.asarray(doc["f"], float)
        srcs = {k: np.asarray(v, float) for k, v in doc["l_dbc"].items()}
        total = np.asarray(doc["total_dbc"], float)
    except (KeyError, TypeError, ValueError) as e:
        raise NoiseError(f"{path}: not an estimate's spectra ({e})") from e
    if f.size < 2 or total.shape != f.shape or not srcs or any(v.shape != f.shape for v in srcs.values()):
        raise NoiseError(f"{path}: spectra and frequencies disagree")
    return f, srcs, total, doc


def plot(json_path, png_path, run_name=""):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f, srcs, total, doc = load_spectra(json_path)
    fig, ax = plt.subplots(figsize=(6.0, 3.8), dpi=90)
    ax.set_prop_cycle(color=plt.get_cmap("tab20").colors[::2] + plt.get_cmap("tab20").colors[1::2])
    for k in sorted(srcs, key=lambda k: -doc["shares_ps"].get(k, 0)):
        ax.semilogx(f, srcs[k], lw=1, label=f"{k} ({doc['shares_ps'].get(k, 0) * 1e3:.0f} fs)")
    ax.semilogx(f, total, "k", lw=2, label=f"total ({doc['total_ps'] * 1e3:.0f} fs rms)")
    ax.set_xlabel("offset from 3.2 GHz (Hz)")
    ax.set_ylabel("L (dBc/Hz)")
    ax.set_ylim(max(-200, float(np.min(total)) - 40), float(np.max(total)) + 10)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=6, ncol=2, loc="lower left")
    ax.set_title(f"Phase noise by source, {doc.get('corner', '')}, estimate\n(schematic, lecor_array extracted) "
                 f"{run_name}".strip(), fontsize=8)
    fig.tight_layout()
    fig.savefig(png_path)
    plt.close(fig)


def main(argv):
    if len(argv) >= 3 and argv[0] == "plot":
        plot(argv[1], argv[2], " ".join(argv[3:]))
        return 0
    print("usage: python -m model.noise plot JSON PNG [run name]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
