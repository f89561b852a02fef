"""Divider bench: lecor_div behind two lecor_obuf as on the chip, with the bias, the buffers and the sampler."""
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lecor_meas import MeasureError, crossings, read_wrdata  # noqa: E402
from lecor_sim import Corner, SimError, deck_text, emit, emit_cost, main_guard, run_many  # noqa: E402

FREQS_GHZ = (3.2, 3.85, 4.2, 4.6)   # stepped upward; fmax never exceeds the highest of these
T_RESET = 2e-9                      # rstb released here
RSRC = 200.0                        # tank-like source resistance, ohm
AMP = 0.4                           # tank swing a side, V
MODES = {"fwd45": 45.0, "bwd45": -45.0, "fwd135": 135.0, "bwd135": -135.0}   # lag of tank k+1 on tank k
EXPECT = {"fwd45": 0b000, "bwd45": 0b111, "fwd135": 0b010, "bwd135": 0b101}
T_STOP = 8e-9                       # clock-loss run: tanks stop here
T_SMP = 8e-9                        # mode and offset runs: codes steady from 3.9 ns at the slowest corner (ss_hot)
OFF_DELAYS_PS = tuple(range(-30, 31, 5))    # sampling-instant grid; an offset outside it is an error


# measurements

def divides_exactly(t_ck, t_out, n, t_from=0.0, min_periods=2):
    """True when every period of the divided output, from t_from on, holds exactly n rising ck edges.

    t_ck, t_out: rising-edge times. Fewer than min_periods whole output periods is an error, not a pass.
    """
    t_ck = np.asarray(t_ck, float)
    t_out = np.asarray(t_out, float)
    t_out = t_out[t_out >= t_from]
    if t_out.size < min_periods + 1:
        raise MeasureError(f"divides_exactly: only {t_out.size} output edges after {t_from:g} s")
    if t_ck.size < n * min_periods:
        raise MeasureError("divides_exactly: too few clock edges")
    counts = np.diff(np.searchsorted(t_ck, t_out))
    return bool(np.all(counts == n))


def highest_passing(results):
    """Highest frequency f such that every tested frequency up to f passed; results: {f: bool}.

    Raises when the lowest tested frequency fails (nothing was shown to divide)."""
    if not results:
        raise MeasureError("highest_passing: no results")
    best = None
    for f in sorted(results):
        if not results[f]:
            break
        best = f
    if best is None:
        raise MeasureError(f"highest_passing: fails at the lowest tested frequency {min(results):g}")
    return best


def delay_and_duty(t, vin_diff, vout, vdd, t_from=0.0):
    """Mean delay from each rising zero crossing of vin_diff to the next rising vdd/2 crossing of vout, and
    vout's duty cycle (high time over period) in percent, both over t >= t_from."""
    t = np.asarray(t, float)
    m = t >= t_from
    tin = crossings(t[m], np.asarray(vin_diff, float)[m], 0.0, "rise")
    tr = crossings(t[m], np.asarray(vout, float)[m], vdd / 2, "rise")
    tf = crossings(t[m], np.asarray(vout, float)[m], vdd / 2, "fall")
    if tin.size < 3 or tr.size < 3 or tf.size < 3:
        raise MeasureError("delay_and_duty: too few edges")
    period = np.mean(np.diff(tin))
    delays = []
    for x in tin[:-1]:
        k = np.searchsorted(tr, x)
        if k < tr.size:
            delays.append(tr[k] - x)
    highs = []
    for x in tr[:-1]:
        k = np.searchsorted(tf, x)
        if k < tf.size and tf[k] - x < period:
            highs.append(tf[k] - x)
    if not delays or not highs:
        raise MeasureError("delay_and_duty: no paired edges")
    return float(np.median(delays)), float(np.mean(highs) / period * 100.0)


def code_from_levels(levels, vdd):
    """Bits from settled logic levels [ord0, ord1, ord2] read as the binary number ord0 ord1 ord2.

    A level between 20 % and 80 % of vdd is not a logic level: an error."""
    if len(levels) != 3:
        raise MeasureError("code_from_levels: three levels expected")
    code = 0
    for v in levels:
        if not math.isfinite(v):
            raise MeasureError("code_from_levels: non-finite level")
        if v > 0.8 * vdd:
            bit = 1
        elif v < 0.2 * vdd:
            bit = 0
        else:
            raise MeasureError(f"code_from_levels: {v:.3f} V is neither 0 nor 1")
        code = code * 2 + bit
    return code


def flip_point(delays, bits, rising=True):
    """Delay at which the sampled bit flips: the midpoint of the two grid points around the one change.

    For a rising input the bit reads 1 while the edge comes before the sampling instant (delay below it) and 0
    after it; for a falling input the other way round. No change, more than one change, or a change the
    wrong way is an error."""
    if len(delays) != len(bits) or len(delays) < 2:
        raise MeasureError("flip_point: delays and bits must be equal lists of two or more")
    order = np.argsort(delays)
    d = np.asarray(delays, float)[order]
    b = np.asarray(bits, int)[order]
    if not set(b.tolist()) <= {0, 1}:
        raise MeasureError("flip_point: bits must be 0 or 1")
    before, after = (1, 0) if rising else (0, 1)
    changes = np.nonzero(np.diff(b) != 0)[0]
    if changes.size != 1:
        raise MeasureError(f"flip_point: {changes.size} changes over the grid")
    k = changes[0]
    if b[k] != before or b[k + 1] != after:
        raise MeasureError("flip_point: the bit changes the wrong way")
    return float((d[k] + d[k + 1]) / 2)


def settle_time(t, y, t0, frac=0.1):
    """Time after t0 at which y enters and stays within frac of its final value."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    final = y[-1]
    if not math.isfinite(final) or final == 0:
        raise MeasureError("settle_time: no final value")
    bad = np.nonzero((t >= t0) & (np.abs(y - final) > frac * abs(final)))[0]
    if bad.size == 0:
        return 0.0
    if bad[-1] + 1 >= t.size:
        raise MeasureError("settle_time: never settles")
    return float(t[bad[-1] + 1] - t0)


# decks

def tank_sources(name, f, phase_deg, stop=None):
    """A tank-like pair nodes {name}p/{name}n: vdd +- AMP sin, lagging phase_deg, through RSRC."""
    if stop is None:
        return (f"V{name}p s{name}p 0 sin({{vdd}} {AMP} {f:.6g} 0 0 {-phase_deg:.6g})\n"
                f"V{name}n s{name}n 0 sin({{vdd}} {-AMP} {f:.6g} 0 0 {-phase_deg:.6g})\n"
                f"R{name}p s{name}p {name}p {RSRC:g}\nR{name}n s{name}n {name}n {RSRC:g}\n")
    ph = math.radians(phase_deg)
    w = 2 * math.pi * f
    return (f"B{name}p s{name}p 0 V = {{vdd}} + {AMP}*sin({w:.8g}*time - {ph:.8g})*(time < {stop:.6g} ? 1 : 0)\n"
            f"B{name}n s{name}n 0 V = {{vdd}} - {AMP}*sin({w:.8g}*time - {ph:.8g})*(time < {stop:.6g} ? 1 : 0)\n"
            f"R{name}p s{name}p {name}p {RSRC:g}\nR{name}n s{name}n {name}n {RSRC:g}\n")


def div_deck(corner, f):
    t_end = T_RESET + 1e-9 + 3.3 * 32 / f
    if f < 3.3e9:
        t_end = max(t_end, 32e-9)     # the 3.2 GHz deck also settles the buffer for delay and duty
    body = f"""
Vdd vdd 0 {{vdd}}
Vdb vddb 0 {{vdd}}
Vss vss 0 0
{tank_sources('t', f, 0.0)}
Iib1 vdd ib1 25u
Iib2 vdd ib2 25u
Ven en 0 {{vdd}}
Vrst rstb 0 pwl(0 0 {T_RESET:.4g} 0 {T_RESET + 50e-12:.4g} {{vdd}})
XB1 vdd vss tp tn en ib1 ck1 out1 lecor_obuf
XB2 vddb vss tp tn en ib2 ck2 out2 lecor_obuf
Co1 out1 0 20f
Co2 out2 0 20f
XD vdd vss rstb ck1 cnt div lecor_div
XL vdd vss ck2 lecor_dload
Ccnt cnt 0 10f
Cdiv div 0 10f
"""
    tmax = 1 / (50 * f)
    ctl = f"""
tran {tmax / 4:.4g} {t_end:.4g} 0 {tmax:.4g}
meas tran ivddb avg i(Vdb) from=20n to={t_end:.4g}
wrdata wave.dat v(tp) v(tn) v(ck1) v(ck2) v(out1) v(cnt) v(div)
"""
    return deck_text(corner, f"lecor div bench: divider at {f / 1e9:.3f} GHz", body, control=ctl,
                     options="method=trap")


def bias_deck(corner):
    obufs = "\n".join(f"XOB{k} vdd vss vdd vdd vss ib_buf ck{k} out{k} lecor_obuf" for k in range(8))
    body = f"""
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Ven en 0 pwl(0 0 20n 0 20.1n {{vdd}})
X1 vdd vss en ib_osc ib_cpl ib_buf ib_smp lecor_bias
Vmo ib_osc io 0
Vmc ib_cpl ic 0
Vms ib_smp is 0
XLO io io vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XLC ic ic vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
XLS is is vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
{obufs}
"""
    ctl = """
tran 0.2n 1.02u 0 1n
wrdata bias.dat i(Vmo) i(Vmc) i(Vms) v(ib_buf)
"""
    # ib_buf runs straight into the eight buffers here; its value is taken in bias_buf (an op with a meter)
    return deck_text(corner, "lecor div bench: bias currents", body, control=ctl)


def bias_buf_deck(corner):
    body = """
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
X1 vdd vss en ib_osc ib_cpl ib_buf ib_smp lecor_bias
Vmb ib_buf ibb 0
XLO ib_osc ib_osc vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XLC ib_cpl ib_cpl vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
XLS ib_smp ib_smp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
""" + "\n".join(f"XOB{k} vdd vss vdd vdd vss ibb ck{k} out{k} lecor_obuf" for k in range(8)) + "\n"
    ctl = """
op
print i(Vmb)
"""
    return deck_text(corner, "lecor div bench: ib_buf into eight buffers", body, control=ctl)


def smp_deck(corner, lag_deg, stop=None):
    f = 3.2e9
    parts = ["Vdd vdd 0 {vdd}", "Vss vss 0 0", "Ven en 0 {vdd}"]
    for k in range(4):
        parts.append(tank_sources(f"t{k}", f, k * lag_deg, stop))
        parts.append(f"Iib{k} vdd ib{k} 25u")
        parts.append(f"XB{k} vdd vss t{k}p t{k}n en ib{k} ck{k} out{k} lecor_obuf")
        parts.append(f"Co{k} out{k} 0 20f")
        parts.append(f"XL{k} vdd vss ck{k} lecor_dload")
    parts.append("Iis vdd ibs 10u")
    parts.append("XS vdd vss ck0 ck1 ck2 ck3 ord0 ord1 ord2 ibs lecor_sampler")
    body = "\n".join(parts)
    t_end = T_SMP if stop is None else stop + 30e-9
    ctl = f"""
tran 1p {t_end:.4g} 0 6.25p
wrdata smp.dat v(ord0) v(ord1) v(ord2) v(ck0)
"""
    # klu: the default solver's waves (within 20 nV), 10-25 % less CPU
    return deck_text(corner, f"lecor div bench: sampler, lag {lag_deg:g} deg", body, control=ctl,
                     options="method=trap klu")


def offset_deck(corner, delays_ps, rising):
    """Sampler alone: ck0 rises at 1 ns + k T; ckN (N = 1..3) has its rising (or falling) edge delays_ps[N-1]
    after ck0's; pulses with 30 ps edges through 200 ohm."""
    T = 312.5e-12
    lo, hi = ("0", "{vdd}") if rising else ("{vdd}", "0")
    lines = ["Vdd vdd 0 {vdd}", "Vss vss 0 0",
             f"Vc0 s0 0 pulse(0 {{vdd}} 1n 30p 30p {T / 2 - 30e-12:.6g} {T:.6g})", "Rc0 s0 ck0 200"]
    for k, dl in enumerate(delays_ps, start=1):
        lines.append(f"Vc{k} s{k} 0 pulse({lo} {hi} {1e-9 + dl * 1e-12:.6g} 30p 30p {T / 2 - 30e-12:.6g} {T:.6g})")
        lines.append(f"Rc{k} s{k} ck{k} 200")
    lines += ["Iis vdd ibs 10u", "XS vdd vss ck0 ck1 ck2 ck3 ord0 ord1 ord2 ibs lecor_sampler"]
    ctl = f"""
tran 1p {T_SMP:.4g} 0 2p
wrdata off.dat v(ord0) v(ord1) v(ord2)
"""
    return deck_text(corner, "lecor div bench: sampler offset", "\n".join(lines), control=ctl,
                     options="method=trap klu")


def offset_jobs(corner):
    """(name, deck, rising, delays) for the offset grid, three delays a deck."""
    out = []
    for rising in (True, False):
        grid = list(OFF_DELAYS_PS)
        while len(grid) % 3:
            grid.append(grid[-1])
        for i in range(0, len(grid), 3):
            dls = grid[i:i + 3]
            name = f"off_{'r' if rising else 'f'}{i // 3}"
            out.append((name, offset_deck(corner, dls, rising), rising, dls))
    return out


# main

def main():
    c = Corner()
    jobs = [(f"div_f{int(round(fg * 1000))}", div_deck(c, fg * 1e9)) for fg in FREQS_GHZ]
    jobs.append(("bias", bias_deck(c)))
    jobs.append(("bias_buf", bias_buf_deck(c)))
    for name, lag in MODES.items():
        jobs.append((f"smp_{name}", smp_deck(c, lag)))
    jobs.append(("smp_loss", smp_deck(c, MODES["fwd45"], stop=T_STOP)))
    offs = offset_jobs(c)
    jobs += [(n, d) for n, d, _, _ in offs]
    folders = dict(zip([n for n, _ in jobs], run_many(c, jobs, workers=2)))

    try:
        # divider: edge counts at each frequency
        ok = {}
        for fg in FREQS_GHZ:
            name = f"div_f{int(round(fg * 1000))}"
            t, w = read_wrdata(folders[name] / "wave.dat", ["tp", "tn", "ck1", "ck2", "out1", "cnt", "div"])
            half = c.vdd / 2
            tck = crossings(t, w["ck1"], half, "rise")
            tcnt = crossings(t, w["cnt"], half, "rise")
            tdiv = crossings(t, w["div"], half, "rise")
            t0 = T_RESET + 0.5e-9
            try:
                ok_cnt = divides_exactly(tck, tcnt, 8, t_from=t0, min_periods=3)
                ok_div = divides_exactly(tck, tdiv, 32, t_from=t0, min_periods=2)
            except MeasureError:
                ok_cnt = ok_div = False     # a divider that stops or runs wild gives too few edges
            ok[fg] = ok_cnt and ok_div
            print(f"# {fg:.3f} GHz: cnt/8 {'ok' if ok_cnt else 'WRONG'}, div/32 {'ok' if ok_div else 'WRONG'}",
                  flush=True)
            if fg == FREQS_GHZ[0]:
                emit("cnt_ok_3p2", 1 if ok_cnt and ok_div else 0, "{:.0f}")
                d_out, duty_out = delay_and_duty(t, w["tp"] - w["tn"], w["out1"], c.vdd, t_from=20e-9)
                d_ck, duty_ck = delay_and_duty(t, w["tp"] - w["tn"], w["ck1"], c.vdd, t_from=20e-9)
                d_ck2, _ = delay_and_duty(t, w["tp"] - w["tn"], w["ck2"], c.vdd, t_from=20e-9)
                emit("obuf_delay_ps", d_out * 1e12, "{:.1f}")
                emit("obuf_ck_delay_ps", d_ck * 1e12, "{:.1f}")
                emit("obuf_duty_pct", duty_out, "{:.2f}")
                emit("obuf_ck_duty_pct", duty_ck, "{:.2f}")
                emit("dload_skew_ps", (d_ck2 - d_ck) * 1e12, "{:.2f}")
                log = (folders[name] / "run.log").read_text()
                ivdd = [l for l in log.splitlines() if l.strip().startswith("ivddb")]
                if not ivdd:
                    raise MeasureError("obuf supply current was not measured")
                emit("obuf_power_mw", abs(float(ivdd[0].split("=")[1].split()[0])) * c.vdd * 1e3, "{:.3f}")
        emit("fmax_ghz", highest_passing(ok), "{:.3f}")

        # bias currents and start-up
        t, b = read_wrdata(folders["bias"] / "bias.dat", ["iosc", "icpl", "ismp", "vbuf"])
        end = t >= 0.95e-6
        for nm, key in (("ib_osc_ua", "iosc"), ("ib_cpl_ua", "icpl"), ("ib_smp_ua", "ismp")):
            emit(nm, float(np.mean(b[key][end])) * 1e6, "{:.2f}")
        log = (folders["bias_buf"] / "run.log").read_text()
        ib = [l for l in log.splitlines() if l.strip().lower().startswith("i(vmb)")]
        if not ib:
            raise MeasureError("ib_buf was not measured")
        emit("ib_buf_ua", float(ib[0].split("=")[1]) * 1e6, "{:.2f}")
        ts = max(settle_time(t, b[k], 20e-9) for k in ("iosc", "icpl", "ismp"))
        emit("bias_start_ns", ts * 1e9, "{:.1f}")

        # sampler codes
        all_ok = True
        for name in MODES:
            t, s = read_wrdata(folders[f"smp_{name}"] / "smp.dat", ["o0", "o1", "o2", "ck0"])
            end = t >= t[-1] - 2e-9
            code = code_from_levels([float(np.mean(s[k][end])) for k in ("o0", "o1", "o2")], c.vdd)
            emit(f"smp_code_{name}", code, "{:.0f}")
            all_ok = all_ok and code == EXPECT[name]
        emit("sampler_ok", 1 if all_ok else 0, "{:.0f}")
        t, s = read_wrdata(folders["smp_loss"] / "smp.dat", ["o0", "o1", "o2", "ck0"])
        end = t >= t[-1] - 2e-9
        emit("smp_loss_code", code_from_levels([float(np.mean(s[k][end])) for k in ("o0", "o1", "o2")], c.vdd),
             "{:.0f}")
        hi = (s["o0"] > 0.8 * c.vdd) & (s["o1"] > 0.8 * c.vdd) & (s["o2"] > 0.8 * c.vdd)
        after = np.nonzero((t > T_STOP) & hi)[0]
        if after.size == 0:
            raise MeasureError("clock loss: the outputs never all went high")
        emit("smp_loss_ns", (t[after[0]] - T_STOP) * 1e9, "{:.1f}")

        # sampling instant against ck0's rising edge
        res = {True: ([], []), False: ([], [])}
        for name, _, rising, dls in offs:
            t, o = read_wrdata(folders[name] / "off.dat", ["o0", "o1", "o2"])
            end = t >= t[-1] - 1e-9
            code = code_from_levels([float(np.mean(o[k][end])) for k in ("o0", "o1", "o2")], c.vdd)
            for j, dl in enumerate(dls):
                res[rising][0].append(dl)
                res[rising][1].append((code >> (2 - j)) & 1)
        off_r = flip_point(*res[True], rising=True)
        off_f = flip_point(*res[False], rising=False)
        emit("smp_offset_rise_ps", off_r, "{:.1f}")
        emit("smp_offset_fall_ps", off_f, "{:.1f}")
        emit("smp_offset_ps", off_r if abs(off_r) >= abs(off_f) else off_f, "{:.1f}")
    except MeasureError as e:
        raise SimError(f"measurement failed: {e}") from e
    emit_cost()


if __name__ == "__main__":
    main_guard(main)
