"""Start-up bench: the ring started from rest under strong coupling, with mismatch and without .ic, must pick
the forward mode."""
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lecor_sim import Corner, SimError, deck_text, emit, emit_cost, main_guard, run  # noqa: E402
import lecor_meas as lm  # noqa: E402
from osc import RAILS, cell_is_real as is_real  # noqa: E402

TSTEP = 6.25e-12
T_RAMP = 10e-9            # supply rise
T_STOP = 250e-9           # rise, the oscillator's regulator from the ramp (vddo at 90 % ~170 ns after it at ss_hot,
                          # full load: the ring grows once vddo passes ~1.35 V), ring growth from the mismatch seed
                          # (~15 ns to full at ss_hot with strong coupling; 184 ns from the supply's 90 % there),
                          # the sampler's reads; inside BIAS (0.32 us)
T_FINAL = 8e-9            # the last 8 ns give the final amplitude, the phases and the code
R_SRC = 2.0               # supply source resistance (bench)
BAND = 8
IB = {"ib_reg": 200e-6, "ib_cpl": 100e-6, "ib_buf": 200e-6, "ib_smp": 10e-6}
PHASES = ["t0p", "t1p", "t2p", "t3p", "t0n", "t1n", "t2n", "t3n"]
N_FULL = 4                # whole buffers on phases 0..3 (the sampled ones), lecor_obin on 4..7


def mismatch_header(corner):
    """The corner's header with the kit's mismatch switched on (seed from the header)."""
    text = corner.header.read_text()
    new, n = re.subn(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", ".param MC_MM_SWITCH=1", text)
    if n != 1:
        raise SimError("header has no '.param MC_MM_SWITCH=0' line to switch mismatch on")
    path = corner.dir / "header_mm.spice"
    path.write_text(new)
    return path


def startup_body(corner, netlist_text, n_full=N_FULL, sampler=True):
    """The deck's body; n_full = 0 and sampler = False give the light form (input stages only, no sampler)."""
    v = corner.vdd
    vmid = 0.5 * v
    lines = [
        f"vsup sup 0 pwl(0 0 {T_RAMP:.4g} {v})",
        "* supply source resistance (bench)",
        f"rsup sup vdd {R_SRC}",
        f"vctrl vctrl 0 {vmid:.4f}",
    ]
    for k in range(4):
        lines.append(f"vb{k} b{k} 0 pwl(0 0 {T_RAMP:.4g} {v if (BAND >> k) & 1 else 0})")
    if is_real(netlist_text, "lecor_bias"):
        lines.append("Xbias vdd 0 vdd ib_reg ib_cpl ib_buf ib_smp lecor_bias")
    else:
        lines.append("* lecor_bias is still a placeholder: bench current sources that rise with the supply")
        for n in ("ib_reg", "ib_cpl", "ib_buf", "ib_smp"):
            lines.append(f"i{n} vdd {n} pwl(0 0 {T_RAMP:.4g} {IB[n]})")
    lines.append(RAILS)
    lines.append("Xosc vdd 0 vddo vref_f vctrl b0 b1 b2 b3 ib_reg ib_cpl vdd vdd t0p t0n t1p t1n t2p t2n t3p t3n lecor_osc")
    # four buffers and four input stages share ib_buf (200 uA: 25 uA each through their parallel input diodes);
    # buffers enabled, out on 20 fF
    for k in range(n_full):
        lines.append(f"Xbuf{k} vdd 0 {PHASES[k]} {PHASES[(k + 4) % 8]} vdd ib_buf ck{k} out{k} lecor_obuf")
        lines.append(f"XCo{k} out{k} 0 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0 $ 20 fF: out's load")
    for k in range(n_full, 8):
        lines.append(f"Xin{k} vdd 0 {PHASES[k]} {PHASES[(k + 4) % 8]} ib_buf cp{k} cn{k} lecor_obin")
        lines.append(f"XCp{k} cp{k} 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 $ ~15 fF: stage 1's load, "
                     "sized for the tank frequency of a whole buffer (band 8, tt)")
        lines.append(f"XCn{k} cn{k} 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 $ same, other rail")
    if not sampler:
        lines.append("* light form: no sampler; its 10 uA bias into a diode stand-in (the sampler's input NMOS)")
        lines.append("XMsmp ib_smp ib_smp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1")
        return "\n".join(lines)
    lines.append("Xsmp vdd 0 ck0 ck1 ck2 ck3 ord0 ord1 ord2 ib_smp lecor_sampler")
    if is_real(netlist_text, "lecor_dload"):
        lines.append("* every ck carries one lecor_dload (on ck0 it stands for the divider's first stage)")
        for k in range(N_FULL):
            lines.append(f"Xdl{k} vdd 0 ck{k} lecor_dload")
    else:
        lines.append("* lecor_dload is still a placeholder: 20 fF stand-ins on every ck")
        for k in range(N_FULL):
            lines.append(f"XCk{k} ck{k} 0 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0")
    return "\n".join(lines)


def startup_deck(corner, header, netlist_text):
    body = startup_body(corner, netlist_text)
    ctl = "\n".join([
        f"tran {TSTEP:.4g} {T_STOP:.4g} 0 {TSTEP:.4g}",
        "wrdata waves.dat v(vdd) v(t0p) v(t0n) v(t1p) v(t1n) v(t2p) v(t2n) v(t3p) v(t3n) v(ord0) v(ord1) v(ord2)",
    ])
    # klu: the default solver's waves (within 2 uV), about 30 % less CPU on this large matrix
    text = deck_text(corner, "startup: supply ramp, strong coupling, mismatch, no .ic", body,
                     includes=("analog/lecor_osc.spice",), control=ctl, options="method=trap reltol=1e-3 klu")
    # the mismatch header in place of the corner's
    return text.replace(f".include {corner.header}\n", f".include {header}\n", 1)


def light_deck(corner, header, netlist_text):
    """The start-up deck with every tank node on a buffer input stage and no sampler: the bias and ring start
    times and the mode, for the cold-start model (the ring sees the same transistors; about a third of the
    whole deck's time)."""
    body = startup_body(corner, netlist_text, n_full=0, sampler=False)
    ctl = "\n".join([
        f"tran {TSTEP:.4g} {T_STOP:.4g} 0 {TSTEP:.4g}",
        "wrdata waves.dat " + " ".join(f"v({n})" for n in LIGHT_NAMES),
    ])
    text = deck_text(corner, "start-up, light: supply ramp, strong coupling, mismatch, input stages only", body,
                     includes=("analog/lecor_osc.spice",), control=ctl, options="method=trap reltol=1e-3")
    return text.replace(f".include {corner.header}\n", f".include {header}\n", 1)


LIGHT_NAMES = ["vdd", "ib_reg", "t0p", "t0n", "t1p", "t1n", "t2p", "t2n", "t3p", "t3n"]


def measure_light(t, w, vdd):
    """Bias and ring start times of a light run: dict(bias_ns, start_ns, forward_phase, amp_v, lag_deg).

    bias_ns: supply at 90 % to ib_reg (the tanks' bias mirror) within 10 % of its final value for good;
    start_ns: supply at 90 % to stage 0's envelope at 90 % of its final amplitude (as measure()).
    """
    if t[-1] < 0.95 * T_STOP:
        raise lm.MeasureError("start-up run ended early")
    sup = lm.crossings(t, w["vdd"], 0.9 * vdd, "rise")
    if sup.size == 0:
        raise lm.MeasureError("supply never reaches 90 %")
    t_from = t[-1] - T_FINAL
    m = t >= t_from
    ib = w["ib_reg"]
    ib_final = float(np.mean(ib[m]))
    if not ib_final > 0.1:
        raise lm.MeasureError(f"bias never starts (ib_reg {ib_final:.3f} V at the end)")
    off = np.nonzero(np.abs(ib - ib_final) > 0.1 * ib_final)[0]
    t_bias = t[off[-1] + 1] if off.size and off[-1] + 1 < t.size else t[0]
    out = dict(bias_ns=max(t_bias - sup[0], 0.0) * 1e9)
    diffs = [w[f"t{k}p"] - w[f"t{k}n"] for k in range(4)]
    amp = 0.5 * (float(np.max(diffs[0][m])) - float(np.min(diffs[0][m])))
    out["amp_v"] = amp
    if not amp > 0.1:
        out.update(forward_phase=0)
        return out
    lags, fwd = ring_mode(t, diffs, t_from)
    c, p = envelope(t, diffs[0], 0.5e-9)
    up = np.nonzero(p >= 0.9 * amp)[0]
    out.update(forward_phase=int(fwd), lag_deg=lags[0], start_ns=(c[up[0]] - sup[0]) * 1e9)
    return out


WAVE_NAMES = ["vdd", "t0p", "t0n", "t1p", "t1n", "t2p", "t2n", "t3p", "t3n", "ord0", "ord1", "ord2"]


def envelope(t, x, win):
    """Peak |x| in consecutive windows of length win: (window centres, peaks)."""
    edges = np.arange(t[0], t[-1] + 1e-18, win)
    c, p = [], []
    for a, b in zip(edges[:-1], edges[1:]):
        m = (t >= a) & (t < b)
        if np.any(m):
            c.append(0.5 * (a + b))
            p.append(float(np.max(np.abs(x[m]))))
    if len(p) < 2:
        raise lm.MeasureError("envelope: too few windows")
    return np.array(c), np.array(p)


def ring_mode(t, diffs, t_from):
    """Lags (deg) of stages 1..3 behind stage 0 and whether they read the forward 45-degree mode."""
    lags = [lm.phase_lag_deg(t, diffs[0], d, 0.0, t_from=t_from) for d in diffs[1:]]
    fwd = all(abs((lag - 45.0 * (k + 1) + 180.0) % 360.0 - 180.0) < 22.5 for k, lag in enumerate(lags))
    return lags, fwd


def ord_code(t, w, vdd, t_from):
    """The sampler's code ord2 ord1 ord0 (as a number) if it is steady after t_from, else None."""
    m = t >= t_from
    code = 0
    for k in range(3):
        y = w[f"ord{k}"][m]
        if np.all(y > 0.8 * vdd):
            code |= 1 << k
        elif not np.all(y < 0.2 * vdd):
            return None
    return code


def measure(t, w, vdd):
    """Figures of one start-up run: dict(forward, start_ns, lag_deg, ord_code, amp_v, forward_phase)."""
    if t[-1] < 0.95 * T_STOP:
        raise lm.MeasureError("start-up run ended early")
    t_from = t[-1] - T_FINAL
    diffs = [w[f"t{k}p"] - w[f"t{k}n"] for k in range(4)]
    m = t >= t_from
    amp = 0.5 * (float(np.max(diffs[0][m])) - float(np.min(diffs[0][m])))
    out = dict(amp_v=amp, ord_code=ord_code(t, w, vdd, t[-1] - 3e-9))
    if not amp > 0.1:
        out.update(forward=0, forward_phase=0)
        return out
    lags, fwd = ring_mode(t, diffs, t_from)
    sup = lm.crossings(t, w["vdd"], 0.9 * vdd, "rise")
    if sup.size == 0:
        raise lm.MeasureError("supply never reaches 90 %")
    c, p = envelope(t, diffs[0], 0.5e-9)
    up = np.nonzero(p >= 0.9 * amp)[0]
    t90 = c[up[0]]
    out.update(forward_phase=int(fwd), lag_deg=lags[0], start_ns=(t90 - sup[0]) * 1e9, lags=lags)
    fwd_ord = out["ord_code"] == 0
    out["forward"] = int(fwd and fwd_ord)
    return out


def main():
    corner = Corner()
    nl = corner.netlist.read_text()
    if not is_real(nl, "lecor_sampler"):
        raise SimError("lecor_sampler is a placeholder: the mode cannot be read from its code")
    header = mismatch_header(corner)
    folder = run(corner, "startup", startup_deck(corner, header, nl))
    t, w = lm.read_wrdata(folder / "waves.dat", WAVE_NAMES)
    r = measure(t, w, corner.vdd)
    code = r["ord_code"]
    print(f"# stage-0 differential amplitude {r['amp_v']:.3f} V; sampler code "
          f"{'unsteady' if code is None else format(code, '03b')}"
          + (f"; lags {', '.join(f'{x:.1f}' for x in r['lags'])} deg" if "lags" in r else "; the ring did not start"),
          flush=True)
    emit("forward", r["forward"], "{:.0f}")
    emit("forward_phase", r["forward_phase"], "{:.0f}")
    if code is not None:
        emit("ord_code", code, "{:.0f}")
    emit("amp_v", r["amp_v"], "{:.3f}")
    if "start_ns" in r:
        emit("start_ns", r["start_ns"], "{:.2f}")
        emit("lag_deg", r["lag_deg"], "{:.1f}")
    emit_cost()


if __name__ == "__main__":
    main_guard(main)
