import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import pfdcp  # noqa: E402
from lecor_meas import MeasureError  # noqa: E402


def square(t, t_rise, width, period, tr=20e-12):
    """0/1 pulse train with linear edges of tr."""
    ph = np.mod(t - t_rise, period)
    y = np.clip(ph / tr, 0, 1) - np.clip((ph - width) / tr, 0, 1)
    return y


T = np.linspace(0, 100e-9, 200001)


def test_pulse_widths_known():
    y = square(T, 5e-9, 300e-12, 10e-9)
    w = pfdcp.pulse_widths(T, y, 0.5)
    assert w.size >= 9
    assert np.allclose(w, 300e-12, atol=1e-12)


def test_overlap_width_is_the_common_part_not_either_pulse():
    up = square(T, 5e-9, 500e-12, 10e-9)          # UP from 5.0 to 5.5 ns
    dn = square(T, 5.3e-9, 400e-12, 10e-9)        # DN from 5.3 to 5.7 ns: overlap 200 ps
    assert pfdcp.overlap_width(T, up, dn, 0.5) == pytest.approx(200e-12, abs=2e-12)
    assert pfdcp.overlap_width(T, dn, up, 0.5) == pytest.approx(200e-12, abs=2e-12)


def test_overlap_width_without_overlap_fails():
    up = square(T, 5e-9, 200e-12, 10e-9)
    dn = square(T, 6e-9, 200e-12, 10e-9)
    with pytest.raises(MeasureError):
        pfdcp.overlap_width(T, up, dn, 0.5)


def test_edge_offsets_sign_and_size():
    ref = np.arange(10) * 10e-9 + 5e-9
    div = ref + 40e-12                               # divider lags by 40 ps
    off = pfdcp.edge_offsets(ref, div, 10e-9)
    assert np.allclose(off, 40e-12)
    off = pfdcp.edge_offsets(div, ref, 10e-9)       # swapped: leads by 40 ps
    assert np.allclose(off, -40e-12)


def test_edge_offsets_unpaired_fails():
    ref = np.arange(10) * 10e-9
    with pytest.raises(MeasureError):
        pfdcp.edge_offsets(ref, np.array([]), 10e-9)
    with pytest.raises(MeasureError):
        pfdcp.edge_offsets(ref[:1], ref[:1], 10e-9)


def test_updn_match_picks_worst_in_both_orders():
    up = np.array([300e-6, 300e-6, 300e-6])
    dn = np.array([285e-6, 300e-6, 297e-6])        # worst 15 / 292.5 = 5.128 %
    assert pfdcp.updn_match_pct(up, dn) == pytest.approx(15 / 292.5 * 100, rel=1e-9)
    assert pfdcp.updn_match_pct(dn, up) == pytest.approx(15 / 292.5 * 100, rel=1e-9)
    assert pfdcp.updn_match_pct(up[::-1], dn[::-1]) == pytest.approx(15 / 292.5 * 100, rel=1e-9)
    # signs of the ammeter readings do not matter
    assert pfdcp.updn_match_pct(-up, dn) == pytest.approx(15 / 292.5 * 100, rel=1e-9)


def test_updn_match_bad_input_fails():
    with pytest.raises(MeasureError):
        pfdcp.updn_match_pct([1e-4, 1e-4], [1e-4])
    with pytest.raises(MeasureError):
        pfdcp.updn_match_pct([0.0, 1e-4], [0.0, 1e-4])


def test_fit_lf_recovers_values():
    f = np.logspace(4, math.log10(20e6), 60)
    y = pfdcp.lf_admittance(f, 16e3, 22e-12, 1.0e-12)
    r, c1, c2 = pfdcp.fit_lf(f, y)
    assert r == pytest.approx(16e3, rel=1e-4)
    assert c1 == pytest.approx(22e-12, rel=1e-4)
    assert c2 == pytest.approx(1.0e-12, rel=1e-3)
    # R doubled is told apart
    r2, _, _ = pfdcp.fit_lf(f, pfdcp.lf_admittance(f, 32e3, 22e-12, 1.0e-12))
    assert r2 == pytest.approx(32e3, rel=1e-4)


def test_fit_lf_garbled_fails():
    f = np.logspace(4, 7, 30)
    y = pfdcp.lf_admittance(f, 16e3, 22e-12, 1.0e-12)
    with pytest.raises(MeasureError):
        pfdcp.fit_lf(f[:3], y[:3])
    y_bad = y.copy()
    y_bad[10] = np.nan
    with pytest.raises(MeasureError):
        pfdcp.fit_lf(f, y_bad)
    # a plain capacitor (no R-C1 branch shape) is not an R-C1-C2 filter within 2 % everywhere
    rng = np.random.default_rng(1)
    with pytest.raises(MeasureError):
        pfdcp.fit_lf(f, y * (1 + 0.2 * rng.standard_normal(f.size)))


def test_spur_from_tone_uses_gain_and_amplitude():
    # 1 mV at 100 MHz on 75 MHz/V: beta = 7.5e-4, sideband -68.5 dBc; double gain is +6 dB
    from lecor_meas import fm_spur_dbc
    a = fm_spur_dbc(75e6, 1e-3, 100e6)
    assert a == pytest.approx(20 * math.log10(7.5e-4 / 2), abs=1e-9)
    assert fm_spur_dbc(150e6, 1e-3, 100e6) - a == pytest.approx(6.0206, abs=1e-3)


def test_pump_at_is_the_mean_of_up_and_dn_at_the_point():
    v = np.linspace(0.35, 1.45, 111)
    i_up = 300e-6 - 20e-6 * (v - 0.35)          # 300 uA at 0.35 V falling to 278 uA
    i_dn = 280e-6 + 20e-6 * (v - 0.35)
    assert pfdcp.pump_at(v, i_up, i_dn, 0.35) == pytest.approx(290e-6, rel=1e-9)
    assert pfdcp.pump_at(v, i_up * 2, i_dn * 2, 0.9) == pytest.approx(580e-6, rel=1e-9)
    # the same answer with UP and DN given either way round
    assert pfdcp.pump_at(v, i_dn, i_up, 0.9) == pytest.approx(pfdcp.pump_at(v, i_up, i_dn, 0.9), rel=1e-12)


def test_pump_at_fails_outside_the_sweep_or_on_garbled_input():
    v = np.linspace(0.35, 1.45, 111)
    i = np.full(v.size, 300e-6)
    for vx in (0.3, 1.5, float("nan")):
        with pytest.raises(MeasureError):
            pfdcp.pump_at(v, i, i, vx)
    bad = i.copy()
    bad[50] = np.nan
    with pytest.raises(MeasureError):
        pfdcp.pump_at(v, bad, i, 0.9)
    with pytest.raises(MeasureError):
        pfdcp.pump_at(v[:-1], i, i, 0.9)
    with pytest.raises(MeasureError):
        pfdcp.pump_at(v[::-1], i, i, 0.9)
    with pytest.raises(MeasureError):
        pfdcp.pump_at(v, -i, -i, 0.9)       # current the wrong way


def pm_by_hand(icp, r, c1, c2, kvco, n=32):
    """Phase margin of the charge-pump loop from its closed form: atan(w tz) - atan(w tp) at |G| = 1."""
    tz, tp, ct = r * c1, r * c1 * c2 / (c1 + c2), c1 + c2

    def mag(w):
        return icp * kvco / (n * ct * w ** 2) * math.sqrt(1 + (w * tz) ** 2) / math.sqrt(1 + (w * tp) ** 2)
    lo, hi = 2 * math.pi * 1e3, 2 * math.pi * 1e10
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if mag(mid) > 1 else (lo, mid)
    w = math.sqrt(lo * hi)
    return math.degrees(math.atan(w * tz) - math.atan(w * tp))


def test_loop_pm_known_answer():
    vals = (296e-6, 16e3, 22e-12, 1.83e-12, 81e6)
    pm = pfdcp.loop_pm_deg(*vals)
    assert pm == pytest.approx(pm_by_hand(*vals), abs=0.01)
    assert 55 < pm < 62
    # R halved (the fault lf_r_half) takes it well under 50 degrees
    assert pfdcp.loop_pm_deg(296e-6, 8e3, 22e-12, 1.83e-12, 81e6) == pytest.approx(
        pm_by_hand(296e-6, 8e3, 22e-12, 1.83e-12, 81e6), abs=0.01)
    assert pfdcp.loop_pm_deg(296e-6, 8e3, 22e-12, 1.83e-12, 81e6) < 48
    # twice the gain moves it by degrees, not by rounding
    assert abs(pfdcp.loop_pm_deg(592e-6, 16e3, 22e-12, 1.83e-12, 81e6) - pm) > 3


def test_loop_pm_garbled_input_fails():
    for vals in ((0.0, 16e3, 22e-12, 1.83e-12, 81e6), (296e-6, -16e3, 22e-12, 1.83e-12, 81e6),
                 (296e-6, 16e3, float("nan"), 1.83e-12, 81e6), (296e-6, 16e3, 22e-12, 1.83e-12, float("inf"))):
        with pytest.raises(MeasureError):
            pfdcp.loop_pm_deg(*vals)


def test_looplin_without_a_measured_oscillator_gain_fails(monkeypatch):
    import looplin
    from lecor_sim import SimError
    monkeypatch.setattr(looplin, "Corner", lambda: None)
    monkeypatch.setattr(pfdcp, "oscillator_gain", lambda c: (75e6, 0.9, 0.5e-12, False))
    with pytest.raises(SimError):
        looplin.main()
