import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lecor_sim import Corner, deck_text, emit, emit_cost, main_guard, run  # noqa: E402
import lecor_meas as lm  # noqa: E402
import phases as ph  # noqa: E402

TSTEP = 6.25e-12
T_SETTLE = 8e-9           # after the operating point: the buffers' duty within 0.05 % (design notes)
VERNIER = 32              # toggle every (2 + 1/32) periods: each toggle 1/32 of a period later on the ring,
K_CYCLES = 2              # each disable (enable) 1/16 later than the last
N_TOGGLE = 40             # 20 disables and 20 enables: 16 positions each, and cover for a period ~0.1 % off
T_TAIL = 4                # periods after the last toggle
EN_EDGE = 30e-12          # the driver's source edges (10-90 % about 24 ps)
RUNT_BAND = 0.25          # a rail's band: within 25 % of the supply of it


# deck

def toggle_times(period, t_first=T_SETTLE, n=N_TOGGLE, k=K_CYCLES, vernier=VERNIER):
    """Times at which the driver's source switches out_en: every (k + 1/vernier) periods, n of them."""
    step = (k + 1.0 / vernier) * period
    return t_first + step * np.arange(n)


def en_source(vdd, times, edge=EN_EDGE):
    """PWL text of the driver's source: high (outputs on) until the first toggle, then alternating; the
    driver's two inverters give out_en the source's level."""
    pts = [(0.0, vdd)]
    level = vdd
    for tt in times:
        nxt = 0.0 if level > 0 else vdd
        pts += [(tt, level), (tt + edge, nxt)]
        level = nxt
    return "pwl(" + " ".join(f"{a:.6g} {b:.4g}" for a, b in pts) + ")"


EN_DRIVER = """\
* out_en driver: the source through 50 ohm and a 20 fF input into two kit inverters, out_en to eight buffers
Rens ens enin 50
Cenin enin 0 20f
XMe1 enb enin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMe2 enb enin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMe3 out_en enb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMe4 out_en enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wire load estimate: out_en to the eight buffers, ~200 um
cw_en out_en 0 10f
"""


def outen_body(corner, band, vctrl, times):
    lines = ph.ring_lines(corner, band, vctrl)
    lines += ph.pll_loads(pll=False)
    lines.append(f"vens ens 0 {en_source(corner.vdd, times)}")
    lines.append(EN_DRIVER)
    return "\n".join(lines)


def outen_deck(corner, band, vctrl, period):
    times = toggle_times(period)
    t_stop = times[-1] + T_TAIL * period
    names = " ".join(f"v(ph{k})" for k in range(8))
    ctl = (f"tran {TSTEP:.4g} {t_stop:.4g} {T_SETTLE - 2 * period:.4g} {TSTEP:.4g}\n"
           f"wrdata waves.dat {names} v(t0p) v(t0n) v(out_en)")
    # klu: with the default solver the initial operating point of the eight enable retimers (latches half open
    # with both clocks at mid-rail) fails every stepping method at ff_cold and falls back to a transient op
    text = deck_text(corner, f"outen: band {band}, vctrl {vctrl:.4f} V, {len(times)} toggles", outen_body(
        corner, band, vctrl, times), includes=("analog/lecor_osc.spice",), control=ctl,
        options="method=trap reltol=1e-3 klu")
    return text, times, t_stop


# measurement

def pulses(t, y, level, t_from, t_to):
    """Whole pulses of y between t_from and t_to, cut at `level`: (widths, high), high True for a high pulse."""
    up = lm.crossings(t, y, level, "rise")
    down = lm.crossings(t, y, level, "fall")
    c = np.concatenate([up, down])
    rising = np.concatenate([np.ones(up.size, bool), np.zeros(down.size, bool)])
    order = np.argsort(c, kind="stable")
    c, rising = c[order], rising[order]
    keep = (c >= t_from) & (c <= t_to)
    c, rising = c[keep], rising[keep]
    if c.size < 3:
        raise lm.MeasureError(f"only {c.size} crossings in the window")
    if np.any(rising[1:] == rising[:-1]):
        raise lm.MeasureError("crossings do not alternate")
    return np.diff(c), rising[:-1]


def runts(t, y, vdd, t_from, t_to, band=RUNT_BAND):
    """Times of excursions that leave a rail's band and come back to it without crossing half the supply."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    if t.shape != y.shape or t.size < 2:
        raise lm.MeasureError("runts: t and y must be equal arrays of two or more points")
    lo, hi, mid = band * vdd, (1 - band) * vdd, 0.5 * vdd
    out = []
    state, crossed, left_at = None, False, None
    for tk, v in zip(t, y):
        if tk < t_from or tk > t_to:
            continue
        if v <= lo or v >= hi:
            here = "low" if v <= lo else "high"
            if state == here and left_at is not None and not crossed:
                out.append(left_at)
            state, crossed, left_at = here, False, None
        elif state is not None:
            if left_at is None:
                left_at = tk
            if (state == "low" and v >= mid) or (state == "high" and v <= mid):
                crossed = True
    return out


def min_pulse(t, waves, vdd, period, t_from, t_to):
    """Narrowest high or low pulse on any of the waves as a share of the period (%), a runt counting as 0.

    Returns (pct, wave index, 'high'/'low'/'runt', pulses counted, runts)."""
    if not period > 0:
        raise lm.MeasureError("period must be positive")
    best = (math.inf, None, None)
    count, n_runt = 0, 0
    for k, y in enumerate(waves):
        w, high = pulses(t, y, 0.5 * vdd, t_from, t_to)
        count += w.size
        j = int(np.argmin(w))
        if w[j] < best[0]:
            best = (float(w[j]), k, "high" if high[j] else "low")
        r = runts(t, y, vdd, t_from, t_to)
        n_runt += len(r)
        if r:
            best = (0.0, k, "runt")
    return 100.0 * best[0] / period, best[1], best[2], count, n_runt


def on_share_pct(t, y, level, t_from, t_to, period):
    """Rising edges of y between t_from and t_to per ring cycle there, %: 50 when enabled half the time."""
    if not period > 0 or not t_to > t_from:
        raise lm.MeasureError("on_share_pct needs a positive period and window")
    up = lm.crossings(t, y, level, "rise")
    return 100.0 * np.sum((up >= t_from) & (up < t_to)) / ((t_to - t_from) / period)


def largest_gap_pct(t_toggle, t_ref, period):
    """Largest gap between the toggles' positions in the reference's cycle (circular), % of the period."""
    tr = np.asarray(t_ref, float)
    tg = np.asarray(t_toggle, float)
    if tr.size < 2 or tg.size < 2:
        raise lm.MeasureError("largest_gap_pct: too few edges")
    pos = []
    for x in tg:
        k = np.searchsorted(tr, x) - 1
        if k < 0:
            raise lm.MeasureError("a toggle lies before the first reference edge")
        pos.append(((x - tr[k]) / period) % 1.0)
    pos = np.sort(pos)
    gaps = np.diff(np.append(pos, pos[0] + 1.0))
    return 100.0 * float(gaps.max())


# main

def main():
    corner = Corner()
    band, vctrl, f_lock = ph.find_lock(corner)
    deck, times, t_stop = outen_deck(corner, band, vctrl, 1.0 / f_lock)
    fo = run(corner, "outen", deck)
    names = [f"ph{k}" for k in range(8)] + ["t0p", "t0n", "out_en"]
    t, w = lm.read_wrdata(fo / "waves.dat", names)
    if t[-1] < 0.99 * t_stop:
        raise lm.MeasureError("outen run ended early")
    vdd = corner.vdd
    ref = lm.crossings(t, w["t0p"] - w["t0n"], 0.0, "rise")
    if ref.size < 2 * len(times):
        raise lm.MeasureError(f"the ring made only {ref.size} cycles")
    period = float(np.mean(np.diff(ref)))
    en = lm.crossings(t, w["out_en"], 0.5 * vdd, "both")
    en = en[en > times[0] - period]
    if en.size != len(times):
        raise lm.MeasureError(f"out_en switched {en.size} times, the source {len(times)}")
    t_from, t_to = times[0] - period, t[-1]
    pct, k, kind, count, n_runt = min_pulse(t, [w[f"ph{j}"] for j in range(8)], vdd, period, t_from, t_to)
    share = [on_share_pct(t, w[f"ph{j}"], 0.5 * vdd, en[0], en[-1], period) for j in range(8)]
    off_gap = largest_gap_pct(en[0::2], ref, period)
    on_gap = largest_gap_pct(en[1::2], ref, period)
    print(f"# narrowest: a {kind} pulse on ph{k}", flush=True)
    emit("min_pulse_pct", pct, "{:.2f}")
    emit("toggles", en.size, "{:.0f}")
    emit("pulses", count, "{:.0f}")
    emit("runts", n_runt, "{:.0f}")
    emit("on_share_min_pct", min(share), "{:.1f}")
    emit("on_share_max_pct", max(share), "{:.1f}")
    emit("off_gap_pct", off_gap, "{:.2f}")
    emit("on_gap_pct", on_gap, "{:.2f}")
    emit("freq_ghz", 1e-9 / period, "{:.5f}")
    emit_cost()


if __name__ == "__main__":
    main_guard(main)
