import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import lecor_meas as m  # noqa: E402


def sine(f, t, phase_deg=0.0, amp=1.0, offset=0.0):
    return offset + amp * np.sin(2 * math.pi * f * t - math.radians(phase_deg))


def test_frequency_known_answer():
    t = np.linspace(0, 10e-9, 20001)
    y = sine(3.2e9, t, offset=0.9, amp=0.4)
    f = m.frequency(t, y, 0.9)
    assert f == pytest.approx(3.2e9, rel=1e-4)  # a factor of 2 (counting both edges) fails this


def test_frequency_on_uneven_time_steps():
    rng = np.random.default_rng(1)
    t = np.sort(rng.uniform(0, 20e-9, 40000))
    f = m.frequency(t, sine(1.6e9, t), 0.0)
    assert f == pytest.approx(1.6e9, rel=1e-3)


def test_differential_frequency():
    t = np.linspace(0, 5e-9, 10001)
    p, n = sine(3.0e9, t, amp=0.3, offset=1.8), sine(3.0e9, t, 180, amp=0.3, offset=1.8)
    assert m.differential_frequency(t, p, n) == pytest.approx(3.0e9, rel=1e-4)


def test_crossings_edges_are_not_swapped():
    t = np.linspace(0, 1.0, 1001)
    y = np.where(t < 0.3, 0.0, np.where(t < 0.7, 1.0, 0.0))
    r = m.crossings(t, y, 0.5, "rise")
    f = m.crossings(t, y, 0.5, "fall")
    assert r.size == 1 and f.size == 1
    assert r[0] < 0.31 and f[0] > 0.69


def test_phase_lag_sign_and_size():
    t = np.linspace(0, 20e-9, 80001)
    a = sine(3.2e9, t)
    b = sine(3.2e9, t, phase_deg=45)  # b lags a by 45 degrees
    assert m.phase_lag_deg(t, a, b, 0.0) == pytest.approx(45.0, abs=0.5)
    assert m.phase_lag_deg(t, b, a, 0.0) == pytest.approx(-45.0, abs=0.5)


def test_phase_lag_wraps_near_180():
    t = np.linspace(0, 20e-9, 80001)
    a = sine(1e9, t)
    b = sine(1e9, t, phase_deg=170)
    assert m.phase_lag_deg(t, a, b, 0.0) == pytest.approx(170.0, abs=0.5)
    assert m.phase_lag_deg(t, b, a, 0.0) == pytest.approx(-170.0, abs=0.5)


def test_tone_amplitude_picks_the_right_tone():
    t = np.linspace(0, 200e-9, 200001)
    y = 0.9 + 3e-3 * np.sin(2 * math.pi * 100e6 * t) + 1e-3 * np.sin(2 * math.pi * 200e6 * t)
    assert m.tone_amplitude(t, y, 100e6) == pytest.approx(3e-3, rel=1e-3)
    assert m.tone_amplitude(t, y, 200e6) == pytest.approx(1e-3, rel=1e-3)


def test_tone_amplitude_counts_a_narrow_pulse_by_its_area():
    # a 0.3 ns triangle of 2 mV every 10 ns on a flat line, on a variable-step grid: the 100 MHz component of a
    # pulse train of area A each period T is 2 A / T (less by sinc^2 of the width: 0.9985 here)
    T, width, hgt = 10e-9, 0.3e-9, 2e-3
    t, y = [0.0], [0.5]
    for k in range(40):
        a = k * T + 3.1e-9
        t += [a, a + width / 2, a + width, (k + 1) * T]
        y += [0.5, 0.5 + hgt, 0.5, 0.5]
    t, y = np.array(t), np.array(y)
    want = 2 * (hgt * width / 2) / T * np.sinc(100e6 * width / 2) ** 2
    assert m.tone_amplitude(t, y, 100e6, t_from=0.0, t_to=400e-9) == pytest.approx(want, rel=1e-6)
    # twice the height, twice the tone; a later window of whole periods, the same
    assert m.tone_amplitude(t, 0.5 + 2 * (y - 0.5), 100e6) == pytest.approx(2 * want, rel=1e-6)
    assert m.tone_amplitude(t, y, 100e6, t_from=100e-9, t_to=300e-9) == pytest.approx(want, rel=1e-6)


def test_tone_amplitude_garbled_input_fails():
    with pytest.raises(m.MeasureError):
        m.tone_amplitude(np.array([0.0, 2e-9, 1e-9]), np.zeros(3), 100e6)
    with pytest.raises(m.MeasureError):
        m.tone_amplitude(np.linspace(0, 5e-9, 10), np.zeros(10), 100e6)
    with pytest.raises(m.MeasureError):
        m.tone_amplitude(np.linspace(0, 50e-9, 10), np.zeros(9), 100e6)


def test_fm_spur_known_answer():
    # 75 MHz/V, 1 mV at 100 MHz: beta = 7.5e-4, sideband -68.5 dBc
    assert m.fm_spur_dbc(75e6, 1e-3, 100e6) == pytest.approx(20 * math.log10(3.75e-4), abs=1e-9)
    # twice the ripple is 6 dB more
    assert m.fm_spur_dbc(75e6, 2e-3, 100e6) - m.fm_spur_dbc(75e6, 1e-3, 100e6) == pytest.approx(6.0206, abs=1e-3)


def test_fm_spur_rejects_bad_gain():
    with pytest.raises(m.MeasureError):
        m.fm_spur_dbc(-75e6, 1e-3, 100e6)


def test_frequency_fails_on_flat_signal():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(m.MeasureError):
        m.frequency(t, np.zeros_like(t), 0.5)


def test_read_wrdata_missing_and_garbled(tmp_path):
    with pytest.raises(m.MeasureError):
        m.read_wrdata(tmp_path / "none.txt", ["v(a)"])
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1\n1e-9 x\n")
    with pytest.raises(m.MeasureError):
        m.read_wrdata(bad, ["v(a)"])
    short = tmp_path / "short.txt"
    short.write_text("0 1 0 7 8\n1e-9 2 1e-9 7 8\n")
    with pytest.raises(m.MeasureError):
        m.read_wrdata(short, ["v(a)", "v(b)"])


def test_read_wrdata_round_trip(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text("0 1 0 3\n1e-9 2 1e-9 4\n2e-9 5 2e-9 6\n")
    t, v = m.read_wrdata(p, ["a", "b"])
    assert list(t) == [0, 1e-9, 2e-9]
    assert list(v["a"]) == [1, 2, 5] and list(v["b"]) == [3, 4, 6]


def test_read_wrdata_single_scale(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text("0 1 3\n1e-9 2 4\n2e-9 5 6\n")
    t, v = m.read_wrdata(p, ["a", "b"])
    assert list(v["a"]) == [1, 2, 5] and list(v["b"]) == [3, 4, 6]


def test_pair_edges_known_answer_and_window():
    ref = np.array([0.0, 10e-9, 20e-9, 30e-9])
    div = np.array([0.05e-9, 10.05e-9, 24e-9])   # the third is 4 ns off: outside a 5 ns window only if period 6 ns
    r, d = m.pair_edges(ref, div)
    assert list(d - r) == pytest.approx([0.05e-9, 0.05e-9, 4e-9])
    r, d = m.pair_edges(ref, div, period=6e-9)
    assert list(d - r) == pytest.approx([0.05e-9, 0.05e-9])
    with pytest.raises(m.MeasureError):
        m.pair_edges(ref, np.array([]))
