import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import noise  # noqa: E402
import osc  # noqa: E402  (benches/ is on the path once model.noise is imported)
from model.linear import LoopParams  # noqa: E402

F0 = 3.2e9
LOOP = LoopParams(300e-6, 16e3, 22e-12, 1.5e-12, 70e6)


def sine_kicks(charges, c_tank=1.65e-12, amp=0.4, spacing=0.7e-9, t0=3e-9):
    """An ideal sine oscillator (x = amp sin(w t + phi)) kicked by charges into its capacitor.

    Returns pooled crossing times and kicked-minus-unkicked delays, kick times, end times, rising edges and the
    exact phase of each kick. A kick at phase theta moves the phase by (q / c_tank) cos(theta) / amp.
    """
    period = 1 / F0
    t_ref = np.arange(0, t0 + spacing * (len(charges) + 3), period / 2)
    kicks = t0 + spacing * np.arange(len(charges)) + 0.013e-9 * np.arange(len(charges))
    phi_cum = np.zeros_like(t_ref)
    thetas = []
    for tk, q in zip(kicks, charges):
        theta = 2 * math.pi * ((tk + noise.KICK_WIDTH / 2) / period % 1.0)
        thetas.append(theta)
        dphi = (q / c_tank) * math.cos(theta) / amp
        phi_cum += np.where(t_ref > tk + noise.KICK_WIDTH, dphi, 0.0)
    d = -phi_cum / (2 * math.pi * F0)
    ends = list(kicks[1:]) + [kicks[-1] + spacing]
    rises = t_ref[::2]
    return t_ref, d, kicks, np.array(ends), rises, np.array(thetas)


def test_isf_of_a_sine_has_its_sign_and_amplitude():
    q = [5e-15] * 24
    t, d, kicks, ends, rises, thetas = sine_kicks(q)
    theta, h = noise.isf_from_kicks([(t, d)], kicks, ends, q, [rises] * len(q), F0)
    assert np.allclose(np.angle(np.exp(1j * (theta - thetas))), 0, atol=1e-6)
    want = np.cos(thetas) / (1.65e-12 * 0.4)
    assert np.allclose(h, want, rtol=0, atol=0.01 * np.max(np.abs(want)))
    coef = noise.fourier_fit(theta, h)
    assert coef[1] == pytest.approx(1 / (1.65e-12 * 0.4), rel=0.01)
    assert abs(coef[2]) < 0.01 * coef[1] and abs(coef[0]) < 0.01 * coef[1]


def test_isf_divides_by_the_kick_charge():
    t, d, kicks, ends, rises, thetas = sine_kicks([10e-15] * 20)
    _, h = noise.isf_from_kicks([(t, d)], kicks, ends, [5e-15] * 20, [rises] * 20, F0)
    want = np.cos(thetas) / (1.65e-12 * 0.4)
    assert np.allclose(h, 2 * want, atol=0.02 * np.max(np.abs(want)))


def test_tanks_weigh_equally_and_a_lost_edge_fails():
    # tank 0 crosses twice as often as tank 1 in the window; its delay must not count twice
    tr = [np.arange(20) * 0.5e-10, np.arange(10) * 1e-10 + 3e-11]
    tk = [tr[0] + 3e-15, tr[1] + 1e-15]
    delays = noise.tank_delays(tr, tk, 3.125e-10)
    assert noise.mean_delay_at(delays, 0.95e-9) == pytest.approx(2e-15, rel=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.tank_delays(tr, [tk[0][:-1], tk[1]], 3.125e-10)
    with pytest.raises(noise.NoiseError):
        noise.mean_delay_at(delays, -1e-9)


def test_frequency_shift_sign():
    t = np.arange(200) * 1.5625e-10
    # the kicked run's crossings fall behind by 1 ppm of elapsed time: it runs 1 ppm slow
    delays = [(t, 1e-6 * t), (t + 5e-11, 1e-6 * (t + 5e-11))]
    assert noise.frequency_shift(delays, 0, t[-1], F0) == pytest.approx(-1e-6 * F0, rel=1e-6)


def test_flat_phase_noise_integrates_to_the_closed_form():
    f = np.logspace(4, math.log10(40e6), 400)
    level = 10 ** (-110 / 10)
    sigma = noise.integrate_jitter(f, 2 * level * np.ones_like(f))
    want = math.sqrt(2 * level * (40e6 - 1e4)) / (2 * math.pi * F0)
    assert sigma == pytest.approx(want, rel=1e-6)


def test_integration_needs_the_whole_band():
    f = np.logspace(5, math.log10(40e6), 100)
    with pytest.raises(noise.NoiseError):
        noise.integrate_jitter(f, np.ones_like(f) * 1e-12)
    f = np.logspace(4, 7, 100)
    with pytest.raises(noise.NoiseError):
        noise.integrate_jitter(f, np.ones_like(f) * 1e-12)
    f = np.logspace(4, 8, 100)
    bad = np.ones_like(f) * 1e-12
    bad[5] = np.nan
    with pytest.raises(noise.NoiseError):
        noise.integrate_jitter(f, bad)


def test_reference_floor_and_close_in():
    s = noise.reference_sphi(np.array([1e4, 1e9]))
    assert 10 * math.log10(s[0] / 2) == pytest.approx(-130, abs=0.01)
    assert 10 * math.log10(s[1] / 2) == pytest.approx(-150, abs=0.01)


def test_shaping_in_band_and_out_of_band():
    f = np.array([1e3, 1e9])
    one = np.ones(2)
    out = noise.shaped(f, LOOP, {"osc": [("osc_x", one)], "current": [("pump", one * 1e-24)],
                                 "reference": one, "timing_in": [("divider", one * 1e-30)],
                                 "timing_out": [("buffers", one * 1e-30)]})
    n = LOOP.n
    # far in band the loop follows the reference (x N^2) and cancels the oscillator; far out the reverse
    assert out["reference"][0] == pytest.approx(n ** 2, rel=0.01)
    assert out["reference"][1] < 1e-3
    assert out["osc_x"][0] < 1e-3 and out["osc_x"][1] == pytest.approx(1, rel=0.01)
    assert out["pump"][0] == pytest.approx((2 * math.pi / LOOP.icp) ** 2 * n ** 2 * 1e-24, rel=0.01)
    assert out["divider"][0] == pytest.approx((2 * math.pi * F0) ** 2 * 1e-30, rel=0.01)
    assert np.allclose(out["buffers"], (2 * math.pi * F0) ** 2 * 1e-30)


def test_device_white_and_flicker():
    f = np.array([1e4, 1e6])
    k = 16
    theta = 2 * math.pi * np.arange(k) / k
    s_w = np.full(k, 1e-22)
    flick = 1e-18 / f
    s = s_w[:, None] + np.tile(flick, (k, 1))
    w = (2 * math.pi * f) ** 2
    # constant sensitivity: white and flicker both reach the phase
    got = noise.device_sphi(f, theta, np.full(k, 2e12), s, s_w)
    assert np.allclose(got, (4e24 * 1e-22 + 4e24 * flick) / w, rtol=1e-6)
    # a sensitivity of zero mean: the flicker cancels, the white stays (mean of cos^2 = 1/2)
    got = noise.device_sphi(f, theta, 2e12 * np.cos(theta), s, s_w)
    assert np.allclose(got, 0.5 * 4e24 * 1e-22 / w, rtol=1e-6)
    # sensitivity and noise on the same half cycle add; on opposite halves they don't cancel the white
    half = (np.cos(theta) > 0).astype(float)
    s_half = s_w[:, None] + half[:, None] * flick
    got = noise.device_sphi(f, theta, 2e12 * half, s_half, s_w)
    assert np.allclose(got, (0.5 * 4e24 * 1e-22 + (0.5 * 2e12) ** 2 * flick) / w, rtol=1e-6)
    with pytest.raises(noise.NoiseError):
        noise.device_sphi(f, theta[:-1], np.ones(k - 1), s, s_w)


def test_pushing_and_gated_current():
    f = np.array([1e5, 1e6])
    assert np.allclose(noise.pushing_sphi(f, 2e9, np.array([1e-24, 1e-24])), 4e18 * 1e-24 / f ** 2)
    s_on = np.array([1e-20, 1e-22])
    got = noise.gated_current(s_on, 1e-22, 0.02)
    assert got[1] == pytest.approx(0.02 * 1e-22)
    assert got[0] == pytest.approx(0.02 * 1e-22 + 0.02 ** 2 * (1e-20 - 1e-22))
    with pytest.raises(noise.NoiseError):
        noise.gated_current(s_on, 1e-22, 0.0)


def test_edge_timing_folds_the_wide_band():
    fn = np.linspace(1e3, 20e9, 20001)
    s0 = 1e-17
    got = noise.edge_timing_spectrum(np.array([1e6]), np.full(fn.size, s0), fn, 1e10, 3.2e9)
    want = (s0 + 2 * s0 * (20e9 - 1.6e9) / 3.2e9) / 1e20
    assert got[0] == pytest.approx(want, rel=1e-3)
    with pytest.raises(noise.NoiseError):
        noise.edge_timing_spectrum(np.array([1e6]), np.full(10, s0), np.linspace(1e3, 1e9, 10), 1e10, 3.2e9)


def test_spectra_files_missing_or_garbled_fail(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_spectra(tmp_path, ["xm1_0"])
    (tmp_path / "n_xm1_0.dat").write_text("1e3 2e-11\nnot a number\n")
    with pytest.raises(noise.NoiseError):
        noise.read_spectra(tmp_path, ["xm1_0"])
    (tmp_path / "n_xm1_0.dat").write_text("1e3 2e-11\n1e4 1e-11\n1e5 0\n")
    with pytest.raises(noise.NoiseError):
        noise.read_spectra(tmp_path, ["xm1_0"])
    (tmp_path / "n_xm1_0.dat").write_text("1e3 2e-11\n1e4 1e-11\n1e5 5e-12\n")
    f, s = noise.read_spectra(tmp_path, ["xm1_0"])["xm1_0"]
    assert s[0] == pytest.approx(4e-22)


def test_plot_input_missing_or_garbled_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.load_spectra(tmp_path / "none.json")
    p = tmp_path / "n.json"
    p.write_text("{not json")
    with pytest.raises(noise.NoiseError):
        noise.load_spectra(p)
    p.write_text(json.dumps({"f": [1, 2], "l_dbc": {"pump": [1]}, "total_dbc": [1, 2]}))
    with pytest.raises(noise.NoiseError):
        noise.load_spectra(p)
    p.write_text(json.dumps({"f": [1e4, 1e5], "l_dbc": {"pump": [-100, -110]}, "total_dbc": [-100, -110],
                             "shares_ps": {"pump": 0.1}, "total_ps": 0.1, "corner": "tt"}))
    png = tmp_path / "n.png"
    noise.plot(p, png)
    assert png.stat().st_size > 1000


def test_net_timing_known_charge_noise():
    # 1e-22 A^2/Hz over 20 ps: charge variance 1e-33 C^2; at 100 uA the edge moves by 1e-33 / 1e-8 = 1e-25 s^2
    var, slow = noise.net_timing(20e-12, 100e-6, 1e-22, np.array([1e-20]))
    assert var == pytest.approx(1e-25)
    assert slow[0] == pytest.approx((20e-12) ** 2 * 1e-20 / 1e-8)
    with pytest.raises(noise.NoiseError):
        noise.net_timing(20e-12, 0.0, 1e-22, np.array([1e-20]))


def test_logic_edges_spread_flat_to_half_the_rate():
    f = np.array([1e4, 1e6])
    got = noise.logic_edges_spectrum(f, 1e-26, np.array([1e-33, 0.0]), 100e6)
    assert np.allclose(got, [2e-26 / 100e6 + 1e-33, 2e-26 / 100e6])


def test_flatten_evaluates_parameters_and_names_nets():
    text = """
.subckt inv a y vdd vss wn=0.42 wp=0.84
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd=1 ps=1
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd=1 ps=1 $ note
.ends inv
.subckt top i o vdd vss
Xi1 i m vdd vss inv wn=1
Xi2 m o vdd vss inv
.ends top
"""
    devs = noise.flatten_devices(osc.subckt_defs(text), "top", "xt", {"i": "in", "o": "out", "vdd": "vdd",
                                                                       "vss": "0"})
    assert [d[0] for d in devs] == ["xt.xi1.xmn", "xt.xi1.xmp", "xt.xi2.xmn", "xt.xi2.xmp"]
    assert devs[0][1] == ["xt.m", "in", "0", "0"]
    assert "w=1 " in devs[0][2] and "ad=0.29 " in devs[0][2]
    assert "w=0.42 " in devs[2][2] and "$" not in devs[1][2]
    with pytest.raises(noise.NoiseError):
        noise.flatten_devices(osc.subckt_defs(text), "nothere", "x", {})


def test_last_crossings_rail_to_rail_only():
    t = np.linspace(0, 1e-9, 10001)
    ramp = np.clip((t - 0.3e-9) / 50e-12, 0, 1) * 1.8        # rises through 0.9 V at 0.325 ns, 36 V/ns
    small = 1.8 - 0.3 * np.clip((t - 0.3e-9) / 50e-12, 0, 1)  # never crosses mid-rail
    got = noise.last_crossings(t, {"a": ramp, "b": small}, ["a", "b"], 1.8, 0.2e-9, 0.9e-9)
    assert list(got) == ["a"]
    assert got["a"][0] == pytest.approx(0.325e-9, abs=1e-13)
    assert got["a"][1] == pytest.approx(1.8 / 50e-12, rel=1e-3)


def test_device_slow_gain_replaces_the_sensitivity_mean():
    f = np.array([1e4])
    k = 8
    theta = 2 * math.pi * np.arange(k) / k
    s_w = np.full(k, 1e-22)
    s = s_w[:, None] + 4e-20
    got = noise.device_sphi(f, theta, np.zeros(k), s, s_w, slow_gain=3e9)
    assert got[0] == pytest.approx((3e9 * 2e-10) ** 2 / (2 * math.pi * 1e4) ** 2, rel=1e-6)


def test_varactor_bias_bound():
    f = np.array([1e6])
    got = noise.varactor_bias_sphi(f, 70e6, [np.array([1e-16]), np.array([4e-16])])
    assert got[0] == pytest.approx(70e6 ** 2 / 8 * 4e-16 / 1e12)


def test_phase_gap_on_the_circle():
    assert noise.phase_gap(np.arange(16) * 2 * math.pi / 16) == pytest.approx(2 * math.pi / 16)
    assert noise.phase_gap([0.1, 0.2, 6.2]) == pytest.approx(6.0, abs=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.phase_gap([])


def test_reshaped_under_another_loop(tmp_path):
    f = np.logspace(4, math.log10(40e6), 200)
    raw = {"reference": (2e-15 * np.ones_like(f)).tolist(),
           "osc": [["osc_pair", (1e-3 / f ** 2).tolist()]]}
    doc = {"f": f.tolist(), "l_dbc": {"reference": [0.0] * f.size}, "total_dbc": [0.0] * f.size, "raw": raw}
    p = tmp_path / "n.json"
    p.write_text(json.dumps(doc))
    total, shares = noise.reshaped(p, LOOP)
    out = noise.shaped(f, LOOP, {"reference": np.array(raw["reference"]), "osc": [("osc_pair", 1e-3 / f ** 2)]})
    assert shares["reference"] == pytest.approx(noise.integrate_jitter(f, out["reference"]) * 1e12)
    assert total == pytest.approx(math.hypot(shares["reference"], shares["osc_pair"]))
    # a wider loop lets in more of the reference and less of the oscillator
    wide = LoopParams(600e-6, 16e3, 22e-12, 1.5e-12, 70e6)
    _, wider = noise.reshaped(p, wide)
    assert wider["reference"] > shares["reference"] and wider["osc_pair"] < shares["osc_pair"]
    del doc["raw"]
    p.write_text(json.dumps(doc))
    with pytest.raises(noise.NoiseError):
        noise.reshaped(p, LOOP)


def test_phase_gap_in_either_order():
    th = [0.0, 0.5, 1.0, 4.0]
    assert noise.phase_gap(th) == pytest.approx(3.0)
    assert noise.phase_gap(th[::-1]) == pytest.approx(3.0)


def test_estimate_takes_only_its_four_runs():
    from concurrent.futures import Future
    done = Future()
    done.set_result(None)
    for runs in ({"oscillator": done}, {k: done for k in ("oscillator", "pump_filter", "detector", "logic", "x")}):
        with pytest.raises(noise.NoiseError):
            noise.estimate(None, LOOP, "unused", band=5, vctrl=0.75, runs=runs)


def test_now_executor_runs_at_once_and_keeps_failures_for_result():
    now = noise._Now()
    seen = []
    fut = now.submit(lambda a, b: seen.append(a + b) or a * b, 2, 3)
    assert seen == [5] and fut.result() == 6
    bad = now.submit(lambda: 1 / 0)
    with pytest.raises(ZeroDivisionError):
        bad.result()
