import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lecor_sim import Corner, SimError, deck_text, emit, emit_cost, main_guard, run  # noqa: E402
import lecor_meas as lm  # noqa: E402
from osc import RAILS, start_kicks  # noqa: E402

F_TARGET = 3.2e9
TSTEP = 6.25e-12          # 50 steps a cycle
V_MARGIN = 0.35           # vctrl window 0.35 V .. vdd - 0.35 V
PHASES = ["t0p", "t1p", "t2p", "t3p", "t0n", "t1n", "t2n", "t3n"]

# lock search: oscillator with the buffers' input stages only
SEARCH_END = 6e-9
SEARCH_FROM = 2.5e-9
SEARCH_BANDS = (4, 12)
KVCO_GUESS = 70e6         # first secant step only
F_TOL = 2e6               # 0.06 % of 3.2 GHz: a fraction of a degree over the measured cycles
SEARCH_RUNS = 8

# spacing run
T_SETTLE = 8e-9           # after the operating point: the buffers' stage-1 bias settles with ~2.8 ns
T_MEAS = 2.5e-9           # 8 cycles measured
IB = {"ib_reg": 200e-6, "ib_cpl": 100e-6, "ib_buf": 200e-6, "ib_smp": 10e-6}


class PhasesError(SimError):
    pass


def mismatch_on(header_text):
    """True when the header's models draw mismatch (a row's sample), False when nominal; else an error."""
    vals = re.findall(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)\s*$", header_text)
    if len(vals) != 1 or vals[0] not in ("0", "1"):
        raise PhasesError("header sets MC_MM_SWITCH not exactly once to 0 or 1")
    return vals[0] == "1"


def header_seed(header_text):
    """The seed that the header gives ngspice (.option seed=N)."""
    found = re.findall(r"(?im)^\.option.*\bseed\s*=\s*(\d+)", header_text)
    if len(found) != 1:
        raise PhasesError("header sets no single seed")
    return int(found[0])


def band_bits(band):
    if not 0 <= int(band) <= 15:
        raise PhasesError(f"band {band} outside 0..15")
    return [(int(band) >> k) & 1 for k in range(4)]


# decks

def ring_lines(corner, band, vctrl):
    """Supply, controls, band, vctrl and the oscillator with its start kick."""
    v = corner.vdd
    lines = [RAILS,
             "Xosc vdd 0 vddo vref_f vctrl b0 b1 b2 b3 ib_reg ib_cpl cpl_strong tail_en t0p t0n t1p t1n t2p t2n t3p t3n "
             "lecor_osc",
             "vdd vdd 0 {vdd}",
             f"vctrl vctrl 0 {vctrl:.4f}",
             "vcs cpl_strong 0 0",
             "ven tail_en 0 {vdd}"]
    lines += [f"vb{k} b{k} 0 {v if bit else 0}" for k, bit in enumerate(band_bits(band))]
    lines.append("* start: forward-phased charge kick, stage k k/8 of a period after stage 0")
    return lines + start_kicks(3.5e9 - 37e6 * int(band))


def search_body(corner, band, vctrl):
    lines = ring_lines(corner, band, vctrl)
    lines += ["* tails from bench sources; each tank node carries its buffer's input stage",
              f"ireg vdd ib_reg {IB['ib_reg']}", f"icpl vdd ib_cpl {IB['ib_cpl']}"]
    for k in range(8):
        lines.append(f"ibuf{k} vdd ibb{k} {IB['ib_buf'] / 8}")
        lines.append(f"Xin{k} vdd 0 {PHASES[k]} {PHASES[(k + 4) % 8]} ibb{k} cp{k} cn{k} lecor_obin")
    return "\n".join(lines)


def search_deck(corner, band, vctrl):
    ctl = f"tran {TSTEP:.4g} {SEARCH_END:.4g} 0 {TSTEP:.4g}\nwrdata waves.dat v(t0p) v(t0n)"
    return _deck(corner, f"phases lock search, band {band}, vctrl {vctrl:.4f} V",
                 search_body(corner, band, vctrl), ctl)


def pll_loads(pll=True):
    """Bias and the eight buffers with the receiver's 20 fF on each phase; on the clocks the divider, dummy
    loads and sampler wired as in lecor_pll (pll), or a dummy load on every clock; lecor_pll's wire loads."""
    lines = ["Xbias vdd 0 vdd ib_reg ib_cpl ib_buf ib_smp lecor_bias"]
    for k in range(8):
        lines.append(f"Xob{k} vdd 0 {PHASES[k]} {PHASES[(k + 4) % 8]} out_en ib_buf ck{k} ph{k} lecor_obuf")
    if pll:
        lines.append("Xdiv vdd 0 vdd ck0 cnt div lecor_div")
        lines += [f"Xdl{k} vdd 0 ck{k} lecor_dload" for k in range(1, 8)]
        lines.append("Xsmp vdd 0 ck0 ck1 ck2 ck3 ord0 ord1 ord2 ib_smp lecor_sampler")
    else:
        lines.append("* each clock into one dummy load, the replica of a divider and a sampler input")
        lines += [f"Xdl{k} vdd 0 ck{k} lecor_dload" for k in range(8)]
        lines.append("* the sampler's bias current into a kit diode, so the bias cell sees its load")
        lines.append("XMsd ib_smp ib_smp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58")
    lines.append("* wire load estimates of lecor_pll")
    lines += [f"cw_{n} {n} 0 3f" for n in PHASES]
    lines += [f"cw_ck{k} ck{k} 0 3f" for k in range(8)]
    if pll:
        lines.append("cw_div div 0 5f")
    lines.append("* the receiver's sampler on each phase, 20 fF")
    lines += [f"XCo{k} ph{k} 0 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0" for k in range(8)]
    return lines


def phases_body(corner, band, vctrl):
    lines = ring_lines(corner, band, vctrl)
    lines += pll_loads()
    lines.append("ven_out out_en 0 {vdd}")
    return "\n".join(lines)


WAVES = [f"ph{k}" for k in range(8)] + PHASES


def phases_deck(corner, band, vctrl):
    names = " ".join(f"v({n})" for n in WAVES)
    ctl = (f"tran {TSTEP:.4g} {T_SETTLE + T_MEAS:.4g} {T_SETTLE:.4g} {TSTEP:.4g}\n"
           f"wrdata waves.dat {names}")
    return _deck(corner, f"phases: band {band}, vctrl {vctrl:.4f} V, outputs enabled",
                 phases_body(corner, band, vctrl), ctl)


def _deck(corner, title, body, control):
    # klu: the default solver's waves (spacings within 0.001 degree), about 30 % less CPU on this large matrix
    return deck_text(corner, title, body, includes=("analog/lecor_osc.spice",), control=control,
                     options="method=trap reltol=1e-3 klu")


# measurement

def rising_edges(t, y, level):
    return lm.crossings(t, y, level, "rise")


def phase_deg(edges, period, t0):
    """Circular mean phase (deg, 0..360) of edge times against t0 and a period."""
    e = np.asarray(edges, float)
    if e.size < 2:
        raise lm.MeasureError("phase_deg: fewer than two edges")
    ang = 2 * math.pi * (e - t0) / period
    m = math.degrees(math.atan2(np.mean(np.sin(ang)), np.mean(np.cos(ang))))
    return m % 360.0


def spacings_deg(t, waves, level, min_cycles=8):
    """Spacing (deg) from each phase's rising edges to the next phase's (ph7 to ph0 last), each modulo the period.

    waves: eight arrays ph0..ph7 on the time base t. The period is the mean of ph0's rising edges; each phase's
    position is the circular mean of its edges over the window. Returns (spacings, period).
    """
    if len(waves) != 8:
        raise lm.MeasureError(f"spacings_deg needs eight phases, got {len(waves)}")
    edges = [rising_edges(t, w, level) for w in waves]
    for k, e in enumerate(edges):
        if e.size < min_cycles + 1:
            raise lm.MeasureError(f"ph{k}: only {e.size} rising edges")
    e0 = edges[0]
    period = (e0[-1] - e0[0]) / (e0.size - 1)
    jit = np.max(np.abs(np.diff(e0) - period))
    if jit > 0.05 * period:
        raise lm.MeasureError(f"ph0's period varies by {jit / period * 100:.1f} % in the window")
    for k, e in enumerate(edges[1:], 1):
        pk = (e[-1] - e[0]) / (e.size - 1)
        if abs(pk - period) > 0.01 * period:
            raise lm.MeasureError(f"ph{k} runs at a period {pk / period:.3f} x ph0's")
    pos = [phase_deg(e, period, e0[0]) for e in edges]
    sp = np.array([(pos[(k + 1) % 8] - pos[k]) % 360.0 for k in range(8)])
    return sp, period


def spacing_error(spacings):
    """Worst |spacing - 45 deg| and the pair (k, k+1) where it is."""
    sp = np.asarray(spacings, float)
    if sp.size != 8 or not np.all(np.isfinite(sp)):
        raise lm.MeasureError("spacing_error needs eight finite spacings")
    turns = round(sp.sum() / 360.0)
    if turns < 1 or abs(sp.sum() - 360.0 * turns) > 1e-6:
        raise lm.MeasureError(f"spacings sum to {sp.sum():.3f} deg, not a whole number of turns")
    err = np.abs(sp - 45.0)
    k = int(np.argmax(err))
    return float(err[k]), k


# lock point

def _search_run(corner, band, vctrl, tag):
    fo = run(corner, tag, search_deck(corner, band, vctrl))
    t, w = lm.read_wrdata(fo / "waves.dat", ["t0p", "t0n"])
    if t[-1] < 0.95 * SEARCH_END:
        raise lm.MeasureError(f"{tag}: run ended early")
    m = t >= SEARCH_FROM
    amp = 0.5 * float(np.ptp(w["t0p"][m] - w["t0n"][m]))
    if not amp > 0.1:
        raise lm.MeasureError(f"{tag}: stage 0 does not oscillate ({amp:.3f} V)")
    return lm.differential_frequency(t, w["t0p"], w["t0n"], t_from=SEARCH_FROM, min_cycles=6)


def find_lock(corner, log=print):
    """(band, vctrl, f) of this sample: the band nearest 3.2 GHz at the window centre (as the logic's search
    picks it), then vctrl by secant steps on that band. About six short runs."""
    vbot, vtop = V_MARGIN, corner.vdd - V_MARGIN
    vmid = 0.5 * (vbot + vtop)
    runs = 0

    def f_at(band, v):
        nonlocal runs
        runs += 1
        if runs > SEARCH_RUNS:
            raise PhasesError("lock search: too many runs")
        f = _search_run(corner, band, v, f"lock_{runs:02d}_b{band:02d}")
        log(f"# lock search: band {band:2d}, vctrl {v:.4f} V: {f / 1e9:.5f} GHz")
        return f

    ba, bb = SEARCH_BANDS
    fa, fb = f_at(ba, vmid), f_at(bb, vmid)
    if not fa > fb:
        raise PhasesError("frequency does not fall as the band code rises")
    step = (fa - fb) / (bb - ba)
    band = int(min(15, max(0, round(ba + (fa - F_TARGET) / step))))
    known = {ba: fa, bb: fb}

    def f_mid(b):
        if b not in known:
            known[b] = f_at(b, vmid)
        return known[b]

    f = f_mid(band)
    while abs(f - F_TARGET) > 0.4 * step:
        nxt = band + (1 if f > F_TARGET else -1)
        if not 0 <= nxt <= 15 or abs(f_mid(nxt) - F_TARGET) >= abs(f - F_TARGET):
            break
        band, f = nxt, f_mid(nxt)
    v0, f0 = vmid, known[band]
    v1 = min(vtop, max(vbot, v0 + (F_TARGET - f0) / KVCO_GUESS))
    f1 = f_at(band, v1)
    while abs(f1 - F_TARGET) > F_TOL:
        if f1 == f0:
            raise PhasesError("lock search: the frequency does not move with vctrl")
        v2 = v1 + (F_TARGET - f1) * (v1 - v0) / (f1 - f0)
        if not vbot - 0.1 <= v2 <= vtop + 0.1:
            raise PhasesError(f"lock search: 3.2 GHz lies outside band {band}'s window (vctrl {v2:.3f} V)")
        v0, f0, v1 = v1, f1, v2
        f1 = f_at(band, v1)
    return band, v1, f1


# main

def main():
    corner = Corner()
    head = corner.header.read_text()
    mm, seed = mismatch_on(head), header_seed(head)
    if mm and os.environ.get("SIGNOFF_SEED", str(seed)) != str(seed):
        raise PhasesError(f"SIGNOFF_SEED {os.environ['SIGNOFF_SEED']} but the header's seed is {seed}")
    print(f"# {'mismatch sample' if mm else 'nominal models (no mismatch)'}, seed {seed}", flush=True)
    band, vctrl, _ = find_lock(corner)
    fo = run(corner, "phases", phases_deck(corner, band, vctrl))
    t, w = lm.read_wrdata(fo / "waves.dat", WAVES)
    if t[-1] < T_SETTLE + 0.95 * T_MEAS:
        raise lm.MeasureError("spacing run ended early")
    sp, period = spacings_deg(t, [w[f"ph{k}"] for k in range(8)], 0.5 * corner.vdd, min_cycles=6)
    err, k = spacing_error(sp)
    tank = [w[PHASES[j]] - w[PHASES[(j + 4) % 8]] for j in range(8)]
    sp_t, _ = spacings_deg(t, tank, 0.0, min_cycles=6)
    err_t, k_t = spacing_error(sp_t)
    print("# buffered (deg): " + " ".join(f"{j}-{(j + 1) % 8}:{s:.3f}" for j, s in enumerate(sp)), flush=True)
    print("# tanks (deg):    " + " ".join(f"{j}-{(j + 1) % 8}:{s:.3f}" for j, s in enumerate(sp_t)), flush=True)
    print(f"# worst pair ph{k}-ph{(k + 1) % 8}; tanks' worst {k_t}-{(k_t + 1) % 8}", flush=True)
    emit("spacing_err_deg", err, "{:.3f}")
    emit("tank_spacing_err_deg", err_t, "{:.3f}")
    emit("freq_ghz", 1e-9 / period, "{:.5f}")
    emit("band_lock", band, "{:.0f}")
    emit("vlock_v", vctrl, "{:.4f}")
    emit("mismatch", int(mm), "{:.0f}")
    emit_cost()


if __name__ == "__main__":
    main_guard(main)
