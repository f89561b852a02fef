import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import arm  # noqa: E402
from lecor_meas import MeasureError  # noqa: E402

P = 10e-9
T = np.linspace(0, 60e-9, 600001)


def pump(pulses):
    """Current waveform from (start, width, amps) pulses."""
    i = np.zeros_like(T)
    for s, w, a in pulses:
        i[(T >= s) & (T < s + w)] += a
    return i


DIV = np.array([5e-9, 15e-9, 25e-9, 35e-9, 45e-9])


def test_right_way_is_not_counted_and_charge_is_measured():
    ref = DIV - 1e-9                                  # reference leads: divider lags 1 ns, UP is right
    i = pump([(r, 1e-9, 300e-6) for r in ref])
    cyc = arm.cycle_judgements(T, i, ref, DIV, period=P)
    assert len(cyc) == 5
    for e, q, w in cyc:
        assert e == pytest.approx(1e-9, abs=1e-15)
        assert q == pytest.approx(300e-15, rel=1e-3)
        assert not w


def test_wrong_way_counted_for_both_signs():
    ref = DIV - 1e-9                                  # UP is right, the pump sinks: wrong
    i = pump([(r, 1e-9, -300e-6) for r in ref])
    assert all(w for _, _, w in arm.cycle_judgements(T, i, ref, DIV, period=P))
    ref = DIV + 2e-9                                  # divider leads: DN is right, the pump sources: wrong
    i = pump([(d, 0.2e-9, 300e-6) for d in DIV])
    assert all(w for _, _, w in arm.cycle_judgements(T, i, ref, DIV, period=P))
    i = pump([(d, 0.2e-9, -300e-6) for d in DIV])    # and sinking is right
    assert not any(w for _, _, w in arm.cycle_judgements(T, i, ref, DIV, period=P))


def test_pause_without_reference_wants_dn():
    ref = np.array([4e-9])                            # only the first cycle has a reference edge
    i = pump([(d, 1e-9, -300e-6) for d in DIV])
    cyc = arm.cycle_judgements(T, i, ref, DIV, period=P)
    assert cyc[1][0] is None and not cyc[1][2]
    i = pump([(d, 0.2e-9, 300e-6) for d in DIV[1:]])  # a reset-only UP pulse while the reference is away
    cyc = arm.cycle_judgements(T, i, ref, DIV, period=P)
    assert [w for _, _, w in cyc[1:]] == [True, True, True, True]


def test_thresholds_leave_lock_dither_alone():
    ref = DIV - 50e-12                                # 50 ps error, opposite 30 fC: below the error threshold
    i = pump([(r, 0.1e-9, -300e-6) for r in ref])
    assert not any(w for _, _, w in arm.cycle_judgements(T, i, ref, DIV, period=P))
    ref = DIV - 1e-9                                  # 1 ns error, opposite 15 fC: below the charge threshold
    i = pump([(r, 0.05e-9, -300e-6) for r in ref])
    assert not any(w for _, _, w in arm.cycle_judgements(T, i, ref, DIV, period=P))


def test_bad_input_fails():
    with pytest.raises(MeasureError):
        arm.cycle_judgements(T, np.zeros(10), DIV, DIV, period=P)
    with pytest.raises(MeasureError):
        arm.cycle_judgements(T, np.zeros_like(T), DIV, DIV[:1], period=P)
    with pytest.raises(MeasureError):               # no whole period fits in the record
        arm.cycle_judgements(T[:1000], np.zeros(1000), DIV, DIV, period=P)


def test_reference_schedule():
    e = arm.ref_edges()
    assert e.size == arm.N_CYC - (arm.PAUSE[1] - arm.PAUSE[0])
    d = np.diff(e)
    assert np.isclose(d, 13e-9, atol=1e-13, rtol=0).sum() == 1
    assert np.isclose(d, 7e-9, atol=1e-13, rtol=0).sum() == 1
    assert np.isclose(d, 11 * P, atol=1e-13, rtol=0).sum() == 1


def square(t, highs):
    """0/1 waveform, high over each (start, stop)."""
    y = np.zeros_like(t)
    for a, b in highs:
        y[(t >= a) & (t < b)] = 1.0
    return y


def ramp_case(widths, threshold=1.0e-9, side="up", period=5e-9, n_lead=1):
    """A ramp of pulses, one a cycle, and the wide a detector with this threshold would give: high over the
    cycle after each cycle whose pulse is longer than the threshold."""
    n = len(widths) + n_lead + 2
    t_ref = 1e-9 + period * np.arange(n)
    t = np.linspace(0, t_ref[-1] + period, 200001)
    pulses, other, highs = [], [], []
    for k, w in enumerate(widths):
        j = k + n_lead
        start = t_ref[j] + 0.1e-9 if side == "up" else t_ref[j + 1] - w + 0.2e-9
        pulses.append((start, w))
        other.append((start + w - 0.2e-9, 0.2e-9))
        if w > threshold:
            highs.append((t_ref[j + 1] + 0.6e-9, t_ref[j + 2] + 0.6e-9))
    up, dn = (pulses, other) if side == "up" else (other, pulses)
    return t, square(t, highs), t_ref, up, dn


def test_high_pulses_known_answer():
    t = np.linspace(0, 10e-9, 10001)
    y = square(t, [(1e-9, 2.5e-9), (6e-9, 6.2e-9)])
    p = arm.high_pulses(t, y, 0.5)
    assert len(p) == 2
    assert p[0][0] == pytest.approx(1e-9, abs=2e-12) and p[0][1] == pytest.approx(1.5e-9, abs=2e-12)
    assert p[1][1] == pytest.approx(0.2e-9, abs=2e-12)


def two_ramps(thr_up, thr_dn, reverse=False):
    """An UP ramp, then a DN ramp, each side with its own threshold."""
    w = list(np.arange(0.7e-9, 1.41e-9, 0.05e-9))
    if reverse:
        w = w[::-1]
    tu, wu, ru, uu, du = ramp_case(w, threshold=thr_up, side="up")
    td, wd, rd, ud, dd = ramp_case(w, threshold=thr_dn, side="dn")
    shift = tu[-1] + 1e-9
    t = np.concatenate([tu, td + shift])
    return (t, np.concatenate([wu, wd]), np.concatenate([ru, rd + shift]),
            uu + [(s + shift, x) for s, x in ud], du + [(s + shift, x) for s, x in dd])


def test_wide_threshold_known_answer():
    t, wide, t_ref, up, dn = two_ramps(1.02e-9, 1.02e-9)
    side = arm.wide_threshold(t, wide, 0.5, t_ref, up, dn)
    for k in ("up", "dn"):
        assert side[k][0] == pytest.approx(1.05e-9, abs=1e-13) and side[k][1] == pytest.approx(1.0e-9, abs=1e-13)


def test_wide_threshold_in_both_orders_and_per_side():
    for reverse in (False, True):
        t, wide, t_ref, up, dn = two_ramps(1.02e-9, 0.92e-9, reverse)
        side = arm.wide_threshold(t, wide, 0.5, t_ref, up, dn)
        assert side["up"][0] == pytest.approx(1.05e-9, abs=1e-13)
        assert side["dn"] == (pytest.approx(0.95e-9, abs=1e-13), pytest.approx(0.9e-9, abs=1e-13))
        t, wide, t_ref, up, dn = two_ramps(0.92e-9, 1.02e-9, reverse)
        side = arm.wide_threshold(t, wide, 0.5, t_ref, up, dn)
        assert side["up"][0] == pytest.approx(0.95e-9, abs=1e-13)
        assert side["dn"][0] == pytest.approx(1.05e-9, abs=1e-13)


def test_wide_threshold_one_side_silent_fails():
    w = list(np.arange(0.7e-9, 1.41e-9, 0.05e-9))
    t, wide, t_ref, up, dn = ramp_case(w, threshold=1.02e-9, side="up")
    with pytest.raises(MeasureError):           # DN never set wide
        arm.wide_threshold(t, wide, 0.5, t_ref, up, dn)


def test_wide_threshold_garbled_fails():
    t, wide, t_ref, up, dn = two_ramps(1.02e-9, 1.02e-9)
    arm.wide_threshold(t, wide, 0.5, t_ref, up, dn)
    with pytest.raises(MeasureError):           # wide never high
        arm.wide_threshold(t, np.zeros_like(t), 0.5, t_ref, up, dn)
    with pytest.raises(MeasureError):           # wide always high
        arm.wide_threshold(t, np.ones_like(t), 0.5, t_ref, up, dn)
    bad = wide.copy()                           # the shortest UP pulse (cycle 1) read high: not monotone
    k = int(np.searchsorted(t, 0.5 * (t_ref[2] + t_ref[3])))
    bad[k - 100:k + 100] = 1.0
    with pytest.raises(MeasureError):
        arm.wide_threshold(t, bad, 0.5, t_ref, up, dn)
    with pytest.raises(MeasureError):           # unequal arrays
        arm.wide_threshold(t, wide[:-1], 0.5, t_ref, up, dn)


def test_wide_agreement_counts_both_faults():
    per = 10e-9
    t_ref = 5e-9 + per * np.arange(40)
    err = np.zeros(40)
    err[10:14] = 2e-9                            # divider 2 ns late: UP pulses over 1.5 ns
    err[25:28] = -2e-9                           # divider 2 ns early: DN pulses
    t_div = t_ref + err
    t = np.linspace(0, t_ref[-1] + per, 400001)
    # right wide: UP cycle j read high after ref j+1; DN pulse starting in cycle j-1 read after ref j
    highs = [(t_ref[j + 1] + 0.6e-9, t_ref[j + 2] + 0.6e-9) for j in range(10, 14)]
    highs += [(t_ref[j] + 0.6e-9, t_ref[j + 1] + 0.6e-9) for j in range(25, 28)]
    good = square(t, highs)
    fh, miss, n_lock, n_long = arm.wide_agreement(t, good, 0.5, t_ref, t_div, period=per)
    assert (fh, miss, n_long) == (0, 0, 7) and n_lock > 25
    # wide one cycle late on the DN side: those cycles missed, and the cycles after them read high in lock
    highs = [(t_ref[j + 1] + 0.6e-9, t_ref[j + 2] + 0.6e-9) for j in range(10, 14)]
    highs += [(t_ref[j + 1] + 0.6e-9, t_ref[j + 2] + 0.6e-9) for j in range(25, 28)]
    fh, miss, _, _ = arm.wide_agreement(t, square(t, highs), 0.5, t_ref, t_div, period=per)
    assert miss == 1 and fh == 0
    fh, miss, _, _ = arm.wide_agreement(t, np.ones_like(t), 0.5, t_ref, t_div, period=per)
    assert fh == n_lock and miss == 0
    with pytest.raises(MeasureError):
        arm.wide_agreement(t, good[:-1], 0.5, t_ref, t_div, period=per)
    with pytest.raises(MeasureError):
        arm.wide_agreement(t, good, 0.5, t_ref[:2], t_div, period=per)


def test_ramp_schedule():
    ref, div, t_arm = arm.ramp_edges()
    off = div - ref
    n = arm.RAMP_OFFSETS.size
    assert np.allclose(np.diff(ref), arm.RAMP_PERIOD)
    before = ref < t_arm
    assert off[before].max() == pytest.approx(arm.RAMP_OFFSETS[-1])
    assert off[before].min() == pytest.approx(-arm.RAMP_OFFSETS[-1])
    assert (off[before] > 0).sum() == n and (off[before] < 0).sum() == n
    assert sorted(off[~before][off[~before] != 0]) == pytest.approx([-arm.RAMP_CUT, arm.RAMP_CUT])
    # the armed cycles lie well after the last ramp cycle: quiet cycles read the last ramp pulse
    assert ref[before][-1] - ref[before][-arm.RAMP_QUIET - 1] == pytest.approx(arm.RAMP_QUIET * arm.RAMP_PERIOD)


def test_armed_cut_known_answer_and_failures():
    up = [(1e-9, 0.2e-9), (50e-9, 1.05e-9), (60e-9, 0.2e-9)]
    dn = [(1e-9, 0.2e-9), (50.9e-9, 0.2e-9), (64e-9, 1.10e-9)]
    cut = arm.armed_cut(up, dn, 45e-9)
    assert cut["up"] == pytest.approx(1.05e-9) and cut["dn"] == pytest.approx(1.10e-9)
    cut = arm.armed_cut(up[::-1], dn[::-1], 45e-9)   # either order
    assert cut["up"] == pytest.approx(1.05e-9) and cut["dn"] == pytest.approx(1.10e-9)
    assert arm.armed_cut(up, [(64e-9, 0.6e-9)] + dn, 45e-9)["dn"] == pytest.approx(1.10e-9)
    with pytest.raises(MeasureError):            # only a reset pulse on DN after arm rose
        arm.armed_cut(up, dn[:2], 45e-9)
    with pytest.raises(MeasureError):            # UP not cut: the whole 2.2 ns
        arm.armed_cut([(50e-9, 2.2e-9)], dn, 45e-9)


def test_wide_agreement_leaves_the_pause_alone():
    per = 10e-9
    k = np.arange(40)
    t_ref = 5e-9 + per * k[(k < 20) | (k >= 25)]             # five reference edges left out
    t_div = 5e-9 + per * k                                    # divider edges go on, aligned
    t = np.linspace(0, t_div[-1] + per, 400001)
    fh, miss, n_lock, n_long = arm.wide_agreement(t, np.zeros_like(t), 0.5, t_ref, t_div, period=per)
    # 35 cycles, less the two read past the end, less four: the one before the gap, the gap, the two after
    assert (fh, miss, n_long, n_lock) == (0, 0, 0, 29)
    high = square(t, [(t_ref[20] + 0.6e-9, t_ref[21] + 0.6e-9)])   # wide after the pause: not judged
    assert arm.wide_agreement(t, high, 0.5, t_ref, t_div, period=per)[0] == 0
    high = square(t, [(t_ref[23] + 0.6e-9, t_ref[24] + 0.6e-9)])   # the third cycle after: judged
    assert arm.wide_agreement(t, high, 0.5, t_ref, t_div, period=per)[0] == 1
