import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import outen  # noqa: E402
from lecor_meas import MeasureError  # noqa: E402

T = 312.5e-12
VDD = 1.8
DT = 0.5e-12
EDGE = 20e-12


def wave(levels):
    """A waveform from (duration, level) segments joined by EDGE-long ramps; returns (t, y)."""
    ts, ys, now = [0.0], [levels[0][1]], 0.0
    for (dur, lev), (_, nxt) in zip(levels, levels[1:] + [levels[-1]]):
        now += dur
        ts += [now - EDGE / 2, now + EDGE / 2]
        ys += [lev, nxt]
    t = np.arange(0, now, DT)
    return t, np.interp(t, ts, ys)


def clock(n, duty=0.5):
    seg = []
    for _ in range(n):
        seg += [(duty * T, VDD), ((1 - duty) * T, 0.0)]
    return seg


def test_pulses_known_widths():
    t, y = wave(clock(3) + [(0.3 * T, VDD), (0.5 * T, 0.0)] + clock(3))
    w, high = outen.pulses(t, y, VDD / 2, 0, t[-1])
    short = int(np.argmin(w))
    assert w[short] == pytest.approx(0.3 * T, abs=1e-12)
    assert high[short]
    assert np.median(w) == pytest.approx(0.5 * T, abs=1e-12)


def test_min_pulse_both_orders():
    t, a = wave(clock(3) + [(0.3 * T, VDD), (0.5 * T, 0.0)] + clock(3))     # high 30 %
    _, b = wave(clock(3) + [(0.5 * T, VDD), (0.35 * T, 0.0)] + clock(3))    # low 35 %
    _, c = wave(clock(3) + [(0.5 * T, VDD), (0.2 * T, 0.0)] + clock(3))     # low 20 %
    n = min(a.size, b.size, c.size)
    t, a, b, c = t[:n], a[:n], b[:n], c[:n]
    pct, k, kind, count, n_runt = outen.min_pulse(t, [a, b], VDD, T, 0, t[-1])
    assert (round(pct, 2), k, kind, n_runt) == (30.0, 0, "high", 0)
    assert count > 20
    pct, k, kind, _, _ = outen.min_pulse(t, [b, a], VDD, T, 0, t[-1])
    assert (round(pct, 2), k, kind) == (30.0, 1, "high")
    pct, k, kind, _, _ = outen.min_pulse(t, [a, c], VDD, T, 0, t[-1])
    assert (round(pct, 2), k, kind) == (20.0, 1, "low")
    pct, k, kind, _, _ = outen.min_pulse(t, [c, a], VDD, T, 0, t[-1])
    assert (round(pct, 2), k, kind) == (20.0, 0, "low")


def test_share_of_the_period():
    t, y = wave(clock(6, duty=0.45))
    pct = outen.min_pulse(t, [y], VDD, T, 0, t[-1])[0]
    assert pct == pytest.approx(45.0, abs=0.01)
    assert outen.min_pulse(t, [y], VDD, 2 * T, 0, t[-1])[0] == pytest.approx(22.5, abs=0.01)


def test_runts():
    glitch = clock(3) + [(0.5 * T, VDD), (0.2 * T, 0.0), (0.05 * T, 0.35 * VDD), (0.25 * T, 0.0)] + clock(3)
    t, y = wave(glitch)
    assert len(outen.runts(t, y, VDD, 0, t[-1])) == 1
    pct, k, kind, _, n_runt = outen.min_pulse(t, [y], VDD, T, 0, t[-1])
    assert (pct, kind, n_runt) == (0.0, "runt", 1)
    small = clock(3) + [(0.5 * T, VDD), (0.2 * T, 0.0), (0.05 * T, 0.15 * VDD), (0.25 * T, 0.0)] + clock(3)
    t, y = wave(small)
    assert outen.runts(t, y, VDD, 0, t[-1]) == []
    dip = clock(3) + [(0.2 * T, VDD), (0.05 * T, 0.6 * VDD), (0.25 * T, VDD), (0.5 * T, 0.0)] + clock(3)
    t, y = wave(dip)
    assert len(outen.runts(t, y, VDD, 0, t[-1])) == 1


def test_on_share():
    seg = [(0.5 * T, 0.0)]
    for _ in range(4):
        seg += clock(2) + [(2 * T, 0.0)]
    t, y = wave(seg)
    assert outen.on_share_pct(t, y, VDD / 2, 0, 16 * T, T) == pytest.approx(50.0)
    t, y = wave([(0.5 * T, 0.0)] + clock(16))
    assert outen.on_share_pct(t, y, VDD / 2, 0, 16 * T, T) == pytest.approx(100.0)
    with pytest.raises(MeasureError):
        outen.on_share_pct(t, y, VDD / 2, 0, 16 * T, 0.0)


def test_vernier_spreads_the_toggles():
    times = outen.toggle_times(T, t_first=0.0, n=32, k=2, vernier=32)
    assert times.size == 32
    pos = np.sort((times / T) % 1.0)
    assert np.allclose(np.diff(pos), 1 / 32, atol=1e-9)
    ref = np.arange(-1, 80) * T
    assert outen.largest_gap_pct(times[0::2], ref, T) == pytest.approx(100 / 16, abs=1e-6)
    assert outen.largest_gap_pct(times[1::2], ref, T) == pytest.approx(100 / 16, abs=1e-6)
    assert outen.largest_gap_pct(times[0:4:2], ref, T) == pytest.approx(100 - 100 / 16, abs=1e-6)


def test_en_source_alternates():
    src = outen.en_source(VDD, [1e-9, 2e-9, 3e-9], edge=30e-12)
    vals = [float(x) for x in src[4:-1].split()]
    pts = list(zip(vals[0::2], vals[1::2]))
    assert pts[0] == (0.0, VDD)
    assert [v for _, v in pts[1:]] == [VDD, 0.0, 0.0, VDD, VDD, 0.0]
    assert all(b > a for (a, _), (b, _) in zip(pts[1:], pts[2:]))


def test_missing_or_garbled_input_fails():
    t, y = wave(clock(3))
    with pytest.raises(MeasureError):
        outen.pulses(t, np.zeros_like(t), VDD / 2, 0, t[-1])
    with pytest.raises(MeasureError):
        outen.min_pulse(t, [y], VDD, 0.0, 0, t[-1])
    with pytest.raises(MeasureError):
        outen.pulses(t, y, VDD / 2, 2 * T, 2.2 * T)
    with pytest.raises(MeasureError):
        outen.runts(t[:-1], y, VDD, 0, t[-1])
    with pytest.raises(MeasureError):
        outen.largest_gap_pct([0.5 * T], np.arange(5) * T, T)
    with pytest.raises(MeasureError):
        outen.largest_gap_pct([-T, 0.5 * T], np.arange(5) * T, T)


def test_default_vernier_covers_a_period_off_by_a_tenth_of_a_percent():
    for err in (-1e-3, 0.0, 1e-3):
        actual = T * (1 + err)
        times = outen.toggle_times(T, t_first=0.0)
        ref = np.arange(-1, 200) * actual
        assert times.size == outen.N_TOGGLE
        assert outen.largest_gap_pct(times[0::2], ref, actual) < 7.0
        assert outen.largest_gap_pct(times[1::2], ref, actual) < 7.0
