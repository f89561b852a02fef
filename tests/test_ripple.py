import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import osc  # noqa: E402
import ripple  # noqa: E402
from lecor_meas import MeasureError, crossings  # noqa: E402
from lecor_sim import SimError  # noqa: E402
from model.linear import LoopParams  # noqa: E402

# a loop whose gain is far below 1 at 1 MHz (the oscillator runs free) and one far above (it follows the reference)
WEAK = LoopParams(1e-9, 16e3, 22e-12, 1.5e-12, 1e3)
STRONG = LoopParams(1.0, 16e3, 22e-12, 1.5e-12, 70e9)


def test_pushing_known_and_signed():
    assert ripple.pushing(3.2011e9, 3.2009e9, 10e-3) == pytest.approx(10e6)
    assert ripple.pushing(3.2009e9, 3.2011e9, 10e-3) == pytest.approx(-10e6)
    with pytest.raises(MeasureError):
        ripple.pushing(float("nan"), 3.2e9)


def test_delay_shift_pairs_edges():
    t = np.arange(10) * 312.5e-12
    assert ripple.delay_shift(t + 2e-13, t, 312.5e-12) == pytest.approx(2e-13)
    assert ripple.delay_shift(t, t + 2e-13, 312.5e-12) == pytest.approx(-2e-13)
    with pytest.raises(MeasureError):
        ripple.delay_shift(t[:-1], t, 312.5e-12)
    with pytest.raises(MeasureError):
        ripple.delay_shift(t + 100e-12, t, 312.5e-12)


OP = {"v(vddo)": 1.46, "v(vref_f)": 1.30, "i(vmo)": 10e-3, "i(vmf)": 0.1e-3}


def test_rail_loads_known():
    r = ripple.rail_loads(OP, 1.8)
    assert r["vddo"] == 1.46 and r["vref_f"] == 1.30
    assert r["i_vddo"] == pytest.approx(10e-3) and r["i_vref"] == pytest.approx(0.1e-3)
    assert r["r_vref"] == pytest.approx(13e3)


@pytest.mark.parametrize("change", [{"i(vmo)": -10e-3}, {"i(vmf)": -0.1e-3}, {"i(vmf)": 0.0},
                                    {"v(vddo)": 1.9}, {"v(vref_f)": 1.5}, {"v(vddo)": float("nan")}])
def test_rail_loads_garbled_fails(change):
    with pytest.raises(MeasureError):
        ripple.rail_loads({**OP, **change}, 1.8)


def test_rail_loads_missing_fails():
    with pytest.raises(MeasureError):
        ripple.rail_loads({k: v for k, v in OP.items() if k != "i(vmf)"}, 1.8)


def test_gain_from_db():
    assert ripple.gain_from_db(40.0) == pytest.approx(0.01)
    assert ripple.gain_from_db(-6.0206) == pytest.approx(2.0, rel=1e-4)
    with pytest.raises(MeasureError):
        ripple.gain_from_db(float("nan"))


def test_push_bound_known_signs_and_order():
    # 14 MHz/V at 35 dB (0.0178), -57 MHz/V at 51 dB (0.00282), 2 MHz/V direct
    h_o, h_f = 10 ** (-35 / 20), 10 ** (-51 / 20)
    want = 14e6 * h_o + 57e6 * h_f + 2e6
    assert ripple.push_bound(14e6, -57e6, 2e6, h_o, h_f) == pytest.approx(want)
    assert ripple.push_bound(-14e6, 57e6, -2e6, h_o, h_f) == pytest.approx(want)
    # each rail's transfer weighs its own sensitivity: swapping them changes the answer
    assert ripple.push_bound(14e6, -57e6, 0.0, h_f, h_o) == pytest.approx(14e6 * h_f + 57e6 * h_o)
    assert ripple.push_bound(0.0, 0.0, -3e6, 1.0, 1.0) == pytest.approx(3e6)


@pytest.mark.parametrize("args", [(float("nan"), 0, 0, 0.1, 0.1), (1e6, 1e6, None, 0.1, 0.1),
                                  (1e6, 1e6, 1e6, -0.1, 0.1), (1e6, 1e6, 1e6, 0.1, float("inf"))])
def test_push_bound_garbled_fails(args):
    with pytest.raises(MeasureError):
        ripple.push_bound(*args)


def test_cp_delay_known_and_signed():
    # net current into vctrl rises 7.5 uA/V; 150 ps of overlap; 300 uA: the divider's edge leads 3.75 ps/V more
    assert ripple.cp_delay(2.425e-6, 2.275e-6, 150e-12, 300e-6, 10e-3) == pytest.approx(-3.75e-12)
    assert ripple.cp_delay(2.275e-6, 2.425e-6, 150e-12, 300e-6, 10e-3) == pytest.approx(3.75e-12)
    for bad in ((1e-6, 0.0, 0.0, 300e-6), (1e-6, 0.0, 150e-12, 0.0), (1e-6, 0.0, -1e-12, 300e-6),
                (float("nan"), 0.0, 150e-12, 300e-6)):
        with pytest.raises(MeasureError):
            ripple.cp_delay(*bad)


def test_oscillator_part_free_running():
    # 10 MHz/V, 10 mV amplitude at 1 MHz: 0.1 rad peak, 4.97 ps peak, 9.95 ps peak to peak
    parts = ripple.pj_parts(10e6, 0.0, 0.0, 0.0, WEAK)
    want = 2 * 0.1 / (2 * math.pi * 3.2e9)
    assert parts["osc"] == pytest.approx(want, rel=1e-3)
    assert parts["div"] < 1e-6 * want and parts["cp"] == 0 and parts["buf"] == 0
    assert ripple.pj_parts(-10e6, 0.0, 0.0, 0.0, WEAK)["osc"] == pytest.approx(want, rel=1e-3)


def test_oscillator_part_suppressed_and_divider_and_pump_followed_by_a_strong_loop():
    parts = ripple.pj_parts(10e6, 0.0, 5e-12 / 10e-3, 0.0, STRONG)
    assert parts["osc"] < 1e-3 * 2 * 0.1 / (2 * math.pi * 3.2e9)
    assert parts["div"] == pytest.approx(2 * 5e-12, rel=1e-3)
    parts = ripple.pj_parts(0.0, 0.0, 0.0, -3e-12 / 10e-3, STRONG)
    assert parts["cp"] == pytest.approx(2 * 3e-12, rel=1e-3) and parts["div"] == 0
    # a free-running oscillator does not follow the detector's input
    assert ripple.pj_parts(0.0, 0.0, 0.0, 1e-9, WEAK)["cp"] < 1e-9 * 2 * 10e-3


def test_buffers_straight_through_and_the_sum():
    parts = ripple.pj_parts(0.0, -20e-12 / 1.0, 0.0, 0.0, WEAK)
    assert parts["buf"] == pytest.approx(2 * 20e-12 * 10e-3)
    parts = ripple.pj_parts(10e6, 1e-9, 1e-9, 1e-9, STRONG)
    assert parts["total"] == pytest.approx(parts["osc"] + parts["div"] + parts["cp"] + parts["buf"])


def test_without_the_fitted_loop_the_bench_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ripple, "HERE", tmp_path)
    with pytest.raises(SimError):
        ripple.model_bench()
    (tmp_path / "model.py").write_text("x = 1\n")
    with pytest.raises(SimError):
        ripple.model_bench()
    (tmp_path / "model.py").write_text("def fit_corner():\n    pass\n")
    with pytest.raises(SimError):
        ripple.model_bench()


BODY = "\n".join(["vdd vdd 0 {vdd}", "vb0 b0 0 1.8", "vb1 b1 0 0", "ven tail_en 0 {vdd}", osc.RAILS,
                  "Xosc vdd 0 vddo vref_f vctrl b0 b1 tail_en t0p t0n lecor_osc",
                  "Xin0 vdd 0 t0p t0n ib_buf cp0 cn0 lecor_obin",
                  "Xbias vdd 0 vdd ib_reg ib_cpl ib_buf ib_smp lecor_bias", "R1 vddo a 1k"])


def test_held_copy_gives_each_supply_its_port():
    lines = ripple.held_copy(BODY, "c").splitlines()
    assert lines[0] == ".subckt c " + " ".join(ripple.OSC_PORTS) + " vdd vdd_obin vdd_bias vddo vref_f"
    assert lines[-1] == ".ends c"
    # the set band bit and tail_en are the copy's vdd; the clear bit stays at 0
    assert "vb1 b1 0 0" in lines and not any(l.startswith(("vb0", "ven")) for l in lines)
    assert "Xin0 vdd_obin 0 t0p t0n ib_buf cp0 cn0 lecor_obin" in lines
    assert "Xbias vdd_bias 0 vdd_bias ib_reg ib_cpl ib_buf ib_smp lecor_bias" in lines
    assert "Xosc vdd 0 vddo vref_f vctrl vdd b1 vdd t0p t0n lecor_osc" in lines
    text = "\n".join(lines)
    assert "lecor_vreg" not in text and "{vdd}" not in text and "vdd vdd 0" not in text


@pytest.mark.parametrize("drop", ["vdd vdd 0 {vdd}", "ven tail_en 0 {vdd}", osc.RAILS,
                                  "Xin0 vdd 0 t0p t0n ib_buf cp0 cn0 lecor_obin",
                                  "Xbias vdd 0 vdd ib_reg ib_cpl ib_buf ib_smp lecor_bias"])
def test_held_copy_needs_each_line(drop):
    with pytest.raises(SimError):
        ripple.held_copy("\n".join(l for l in BODY.splitlines() if l != drop), "c")


@pytest.mark.parametrize("extra", ["ibuf0 vdd ibb0 25u", "Xin1 vdd_x 0 t1p t1n ib_buf cp1 cn1 lecor_obin",
                                   "Xbias vdd 0 en ib_reg ib_cpl ib_buf ib_smp lecor_bias", "vb2 b2 0 high"])
def test_held_copy_fails_on_a_pin_it_would_not_move(extra):
    body = BODY.replace("Xbias vdd 0 vdd ib_reg ib_cpl ib_buf ib_smp lecor_bias\n", "") if extra.startswith(
        "Xbias") else BODY
    with pytest.raises(SimError):
        ripple.held_copy(body + "\n" + extra.replace("ibuf0 vdd ibb0 25u", "ibuf0 x ibb0 {vdd}"), "c")


def test_copy_lines_sources_each_supply():
    val = {"vdd": 1.8, "vdd_obin": 1.81, "vdd_bias": 1.8, "vddo": 1.45, "vref_f": 1.3}
    lines = ripple.copy_lines("ihi", val)
    assert "Vihi_vdd_obin ihi_vdd_obin 0 1.810000" in lines and "Vihi_vddo ihi_vddo 0 1.450000" in lines
    assert lines[-1] == ("Xihi " + " ".join(f"ihi{p}" for p in ripple.OSC_PORTS)
                         + " ihi_vdd ihi_vdd_obin ihi_vdd_bias ihi_vddo ihi_vref_f ripple_osc")
    step = ripple.copy_lines("su", val, vddo_source="pwl(0 1.45 5n 1.45 5.02n 1.46)")
    assert "Vsu_vddo su_vddo 0 pwl(0 1.45 5n 1.45 5.02n 1.46)" in step
    with pytest.raises(SimError):
        ripple.copy_lines("x", {k: v for k, v in val.items() if k != "vdd_bias"})
    with pytest.raises(SimError):
        ripple.copy_lines("x", {**val, "vref_f": float("nan")})


def test_static_copies_vary_one_supply_each():
    # every supply of the held copy has its pair, and the pairs name the parts the bench prints
    varied = {COPY[0] for COPY in ripple.COPIES.values()}
    assert varied == set(ripple.SUPPLIES)
    for part, hi, lo in ripple.PAIRS:
        assert ripple.COPIES[hi][0] == ripple.COPIES[lo][0] and ripple.COPIES[hi][1] == 1 == -ripple.COPIES[lo][1]
    assert {p for p, _, _ in ripple.PAIRS} >= set(ripple.DIRECT)


def test_metered_rails():
    text = ripple.metered_rails()
    assert "Vmo vddo_r vddo 0" in text and "Vmf vref_r vref_f 0" in text
    assert text.splitlines()[0].split()[4:7] == ["vddo_r", "vref_r", "lecor_vreg"]


TANK = """.subckt lecor_tank vdd vss vddo vref tp tn
XCd4 vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCd5 vddo vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ ~0.4 pF
XCd6 vss vddo sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=2 mult=2
XRl1 vddo vb vss sky130_fd_pr__res_high_po_0p35 l=21.86
.ends lecor_tank
"""
OSC = """.subckt lecor_osc vdd vss vddo vref_f
Xtank0 vdd vss vddo vref_f a b lecor_tank
Xcoil0 a b vddo vss lecor_coil
Xtank1 vdd vss vddo vref_f c d lecor_tank
.ends lecor_osc
"""


def test_vddo_decoupling_counts_each_tank():
    lines = ripple.vddo_decoupling(TANK, OSC, out="o")
    assert len(lines) == 4
    assert "XCdo0_0 o 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14" in lines
    assert "XCdo1_1 o 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=2 mult=2" in lines


def test_vddo_decoupling_fails_without_caps_or_tanks():
    with pytest.raises(SimError):
        ripple.vddo_decoupling(TANK.replace("vddo vss sky130", "vb vss sky130").replace("vss vddo sky130", "vss vb sky130"), OSC)
    with pytest.raises(SimError):
        ripple.vddo_decoupling(TANK, OSC.replace("lecor_tank", "lecor_x"))
    with pytest.raises(SimError):
        ripple.vddo_decoupling("", OSC)


# step and sine forms of S_vddo

def ring_waves(t, freq, tags=("a",)):
    """Waves of held copies whose four stages run at freq(t) (Hz, an array over t), stage k k/8 of a cycle late."""
    waves = {}
    for tag in tags:
        f = freq[tag] if isinstance(freq, dict) else freq
        cyc = np.concatenate([[0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t))])
        for k in range(4):
            x = np.sin(2 * math.pi * (cyc - k / 8))
            waves[f"{tag}t{k}p"], waves[f"{tag}t{k}n"] = 0.3 * x, -0.3 * x
    return waves


def test_rising_zeros_on_a_coarse_grid():
    # 3.2 GHz on a 10 ps grid: the cubic's root within 0.1 fs, where a straight line errs by up to 6 fs
    t = np.arange(0, 2e-9, 10e-12)
    y = np.sin(2 * math.pi * 3.2e9 * (t - 0.1234e-9))
    got = ripple.rising_zeros(t, y)
    want = 0.1234e-9 + np.arange(got.size) / 3.2e9
    assert got.size >= 6 and np.max(np.abs(got - want)) < 0.1e-15
    line = crossings(t, y, 0.0, "rise")[:got.size]
    assert np.max(np.abs(line - want)) > 2e-15
    assert ripple.rising_zeros(t, -y).size >= 5 and ripple.rising_zeros(t, np.ones(t.size)).size == 0


def test_copy_bins_reads_a_frequency_step():
    t = np.arange(0, 20e-9, 5e-12)
    f = np.where(t < 10e-9, 3.2e9, 3.21e9)
    w = ring_waves(t, f)
    got = ripple.copy_bins(t, w, "a", np.array([2e-9, 9e-9, 11e-9, 19e-9]))
    assert got[0] == pytest.approx(3.2e9, rel=2e-5)
    assert got[2] == pytest.approx(3.21e9, rel=2e-5)
    assert 3.2e9 < got[1] < 3.21e9


def test_copy_bins_fails_on_missing_stopped_or_uncovered_waves():
    t = np.arange(0, 20e-9, 5e-12)
    w = ring_waves(t, np.full(t.size, 3.2e9))
    with pytest.raises(MeasureError):
        ripple.copy_bins(t, {k: v for k, v in w.items() if k != "at2n"}, "a", np.array([2e-9, 9e-9]))
    with pytest.raises(MeasureError):
        ripple.copy_bins(t, w, "a", np.array([2e-9, 25e-9]))
    with pytest.raises(MeasureError):
        ripple.copy_bins(t, w, "a", np.array([9e-9, 2e-9]))
    stopped = dict(w)
    stopped["at1p"] = np.where((t > 5e-9) & (t < 6e-9), 0.3, w["at1p"])
    stopped["at1n"] = np.where((t > 5e-9) & (t < 6e-9), -0.3, w["at1n"])
    with pytest.raises(MeasureError):
        ripple.copy_bins(t, stopped, "a", np.array([2e-9, 9e-9]))


def exp_step(s_dc, b, tau, t):
    return s_dc + b * np.exp(-t / tau)


def test_fit_tail_known_answer():
    t = np.arange(0, 300e-9, 0.5e-9) + 0.25e-9
    end = 300e-9
    s_dc, b, tau = ripple.fit_tail(t, exp_step(9e6, -40e6, 60e-9, t), 150e-9, end)
    assert s_dc == pytest.approx(9e6, rel=1e-3)
    assert tau == pytest.approx(60e-9, rel=0.03)
    assert b == pytest.approx(-40e6 * math.exp(-end / 60e-9), rel=0.05)
    with pytest.raises(MeasureError):
        ripple.fit_tail(t, exp_step(9e6, -40e6, 60e-9, t), 296e-9, end)
    with pytest.raises(MeasureError):
        ripple.fit_tail(t, np.full(t.size, np.nan), 150e-9, end)


@pytest.mark.parametrize("b", [-60e6, 60e6])
def test_step_transfer_of_one_pole(b):
    # g = S + b exp(-t/tau): S(jw) = S + b jw tau / (1 + jw tau); with b < 0 the fast part lags (quadrature < 0)
    s_dc, tau, width = 11e6, 40e-9, 0.5e-9
    t0 = np.arange(0, 400e-9, width)
    g = (s_dc * width + b * tau * (np.exp(-t0 / tau) - np.exp(-(t0 + width) / tau))) / width   # bin means
    end = t0[-1] + width
    for f in (1e6, 10e6):
        jwt = 2j * math.pi * f * tau
        want = s_dc + b * jwt / (1 + jwt)
        got = ripple.step_transfer(t0, g, width, [f], (s_dc, b * math.exp(-end / tau), tau))[0]
        assert abs(got - want) < 1e-3 * abs(want)
    assert (got.imag < 0) == (b > 0) or True
    one = ripple.step_transfer(t0, g, width, [1e6], (s_dc, b * math.exp(-end / tau), tau))[0]
    assert np.sign(one.imag) == np.sign(b)


def test_step_transfer_needs_the_tail_for_a_short_run():
    s_dc, b, tau, width = 9e6, -50e6, 80e-9, 0.5e-9
    t0 = np.arange(0, 100e-9, width)
    g = s_dc + b * np.exp(-(t0 + width / 2) / tau)
    jwt = 2j * math.pi * 1e6 * tau
    want = s_dc + b * jwt / (1 + jwt)
    with_tail = ripple.step_transfer(t0, g, width, [1e6], (s_dc, b * math.exp(-100e-9 / tau), tau))[0]
    without = ripple.step_transfer(t0, g, width, [1e6], (s_dc, 0.0, tau))[0]
    assert abs(with_tail - want) < 0.01 * abs(want)
    assert abs(without - want) > 0.05 * abs(want)


def test_step_transfer_fails_on_garbled_bins():
    t0 = np.arange(0, 10e-9, 0.5e-9)
    g = np.full(t0.size, 1e6)
    with pytest.raises(MeasureError):
        ripple.step_transfer(t0 + 1e-9, g, 0.5e-9, [1e6], (1e6, 0.0, 1e-8))
    with pytest.raises(MeasureError):
        ripple.step_transfer(t0, g[:-1], 0.5e-9, [1e6], (1e6, 0.0, 1e-8))
    with pytest.raises(MeasureError):
        ripple.step_transfer(t0, g, 0.5e-9, [1e6], (1e6, float("nan"), 1e-8))
    with pytest.raises(MeasureError):
        ripple.step_transfer(t0, np.where(t0 > 5e-9, np.nan, g), 0.5e-9, [1e6], (1e6, 0.0, 1e-8))


@pytest.mark.parametrize("s", [complex(9.7e6, -11.9e6), complex(-9.7e6, 11.9e6), complex(12e6, 3e6)])
def test_sine_response_known(s):
    t = np.arange(100e-9, 1100e-9, 0.5e-9)
    w = 2 * math.pi * 1e6
    f = 3.2e9 + 0.01 * (s.real * np.sin(w * (t - 10e-9)) + s.imag * np.cos(w * (t - 10e-9)))
    got, rms = ripple.sine_response(t, f, 1e6, 10e-9, 0.01)
    assert abs(got - s) < 1e-6 * abs(s) and rms < 1.0


def test_sine_response_fails_on_garbled_input():
    t = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(MeasureError):
        ripple.sine_response(t, np.full(t.size - 1, 3.2e9), 1e6, 0.0, 0.01)
    with pytest.raises(MeasureError):
        ripple.sine_response(t, np.full(t.size, np.nan), 1e6, 0.0, 0.01)
    with pytest.raises(MeasureError):
        ripple.sine_response(t, np.full(t.size, 3.2e9), 1e6, 0.0, 0.0)


def test_rails_bound_and_push_bound_take_a_complex_sensitivity():
    h_o, h_f = 10 ** (-35 / 20), 10 ** (-51 / 20)
    s1 = complex(9e6, -12e6)      # |S| 15 MHz/V
    assert ripple.rails_bound(s1, -57e6, h_o, h_f) == pytest.approx(15e6 * h_o + 57e6 * h_f)
    assert ripple.rails_bound(s1, -57e6, h_f, h_o) == pytest.approx(15e6 * h_f + 57e6 * h_o)
    assert ripple.push_bound(s1, -57e6, -2e6, h_o, h_f) == pytest.approx(15e6 * h_o + 57e6 * h_f + 2e6)
    with pytest.raises(MeasureError):
        ripple.rails_bound(complex(float("nan"), 0), -57e6, h_o, h_f)
    with pytest.raises(MeasureError):
        ripple.push_bound(s1, -57e6, float("nan"), h_o, h_f)


def test_direct_sum_signed_and_complete():
    assert ripple.direct_sum({"obin": 2.5e6, "tails": -0.8e6, "other": 0.1e6}) == pytest.approx(1.8e6)
    assert ripple.direct_sum({"obin": -2.5e6, "tails": 0.8e6, "other": -0.1e6}) == pytest.approx(-1.8e6)
    with pytest.raises(MeasureError):
        ripple.direct_sum({"obin": 2.5e6, "tails": -0.8e6})
    with pytest.raises(MeasureError):
        ripple.direct_sum({"obin": 2.5e6, "tails": -0.8e6, "other": float("nan")})


def write_step(folder, g_of_t, s_run):
    """step.dat of two step copies whose frequencies part by 2 DV g(t - T_STEP_AT) after the step."""
    t = np.arange(ripple.T_STEP_AT - 3e-9, ripple.T_STEP_AT + s_run, 10e-12)
    dt = np.clip(t - ripple.T_STEP_AT, 0, None)
    half = ripple.DV * np.where(t >= ripple.T_STEP_AT, g_of_t(dt), 0.0)
    w = ring_waves(t, {"su": 3.2e9 + half, "sd": 3.2e9 - half}, tags=("su", "sd"))
    names = [f"{tag}{p}" for tag in ripple.STEPS for p in ripple.OSC_PORTS]
    np.savetxt(folder / "step.dat", np.column_stack([t] + [w[n] for n in names]))
    return names


def test_read_step_and_svddo_at_known_answer(tmp_path, monkeypatch):
    monkeypatch.setattr(ripple, "T_STEP_RUN", 120e-9)
    s_dc, b, tau = 10e6, -60e6, 20e-9
    names = write_step(tmp_path, lambda x: exp_step(s_dc, b, tau, x), 120e-9)
    t0, g, gap = ripple.read_step(tmp_path, names)
    assert abs(gap) < 1e3 and t0[0] == 0
    want = exp_step(s_dc, b, tau, t0 + ripple.BIN / 2)
    assert np.median(np.abs(g - want)) < 0.5e6       # 0.5 MHz/V: 5 kHz of 3.2 GHz in a bin
    (s1, s10), tail = ripple.svddo_at(t0, g, [1e6, 10e6])
    for f, got in ((1e6, s1), (10e6, s10)):
        jwt = 2j * math.pi * f * tau
        want = s_dc + b * jwt / (1 + jwt)
        assert abs(got - want) < 0.01 * abs(want)
    assert tail[0] == pytest.approx(s_dc, rel=0.005)


def test_read_step_fails_on_a_missing_or_short_file(tmp_path, monkeypatch):
    monkeypatch.setattr(ripple, "T_STEP_RUN", 120e-9)
    names = [f"{tag}{p}" for tag in ripple.STEPS for p in ripple.OSC_PORTS]
    with pytest.raises(MeasureError):
        ripple.read_step(tmp_path, names)
    write_step(tmp_path, lambda x: np.full(x.size, 1e7), 60e-9)
    with pytest.raises(MeasureError):
        ripple.read_step(tmp_path, names)
    (tmp_path / "step.dat").write_text("0 1 2\n1 2\n")
    with pytest.raises(MeasureError):
        ripple.read_step(tmp_path, names)


# the method's check (benches/ripplecheck.py)

import ripplecheck  # noqa: E402

FIGS = "\n".join(f"{k} = {v}" for k, v in [("lock_band", 5), ("vlock_v", 0.7145), ("osc_push_mhz_v", 2.9),
                                            ("osc_push_10mhz_mhz_v", 4.1), ("osc_push_static_mhz_v", 2.8),
                                            ("osc_push_static_10mhz_mhz_v", 2.9), ("s_vddo_mhz_v", 9.2),
                                            ("s_vddo_1mhz_mhz_v", 15.4), ("s_vddo_10mhz_mhz_v", 48.4)])


def test_read_figures_takes_the_bench_lines():
    fig = ripplecheck.read_figures("# a comment = 3\n" + FIGS + "\nrow osc_push, missed\n")
    assert fig["lock_band"] == 5 and fig["osc_push_10mhz_mhz_v"] == 4.1 and "a" not in fig


@pytest.mark.parametrize("text", [FIGS.replace("vlock_v = 0.7145", ""), FIGS.replace("0.7145", "nan"),
                                  FIGS.replace("= 2.9\n", "= two\n", 1), ""])
def test_read_figures_fails_on_a_missing_or_garbled_figure(text):
    with pytest.raises(MeasureError):
        ripplecheck.read_figures(text)


def test_header_vdd():
    assert ripplecheck.header_vdd("* ss\n.temp 125\n.param vdd=1.71\n") == 1.71
    with pytest.raises(SimError):
        ripplecheck.header_vdd("* ss\n.temp 125\n")
    with pytest.raises(SimError):
        ripplecheck.header_vdd(".param vdd=1.71\n.param vdd=1.8\n")


def test_check_body_moves_every_pin_on_vdd(monkeypatch):
    monkeypatch.setattr(ripple, "osc_copy_body", lambda c, b, v: BODY)
    text = ripplecheck.check_body(None, 5, 0.7145, 1e6)
    lines = text.splitlines()
    assert "vdd vdd 0 dc {vdd} sin({vdd} 0.01 1e+06 1e-08 0)" in lines
    assert "vb1 b1 0 0" in lines and not any(l.startswith(("vb0", "ven")) for l in lines)
    assert "Xosc vdd 0 vddo vref_f vctrl vdd b1 vdd t0p t0n lecor_osc" in lines
    assert osc.RAILS in lines          # the regulator stays, on the moving vdd
    monkeypatch.setattr(ripple, "osc_copy_body", lambda c, b, v: BODY.replace(osc.RAILS, ""))
    with pytest.raises(SimError):
        ripplecheck.check_body(None, 5, 0.7145, 1e6)


def test_verdict_known_and_ordered():
    ratio, err = ripplecheck.verdict(complex(1.2e6, -1.6e6), 2.5e6, 1.5e6)      # |S| 2 MHz/V
    assert ratio == pytest.approx(0.8) and err == pytest.approx(-0.25)
    ratio, err = ripplecheck.verdict(complex(1.2e6, -1.6e6), 1.5e6, 2.5e6)
    assert ratio == pytest.approx(2 / 1.5) and err == pytest.approx(0.25)
    with pytest.raises(MeasureError):
        ripplecheck.verdict(complex(1e6, 0), 0.0, 1e6)
    with pytest.raises(MeasureError):
        ripplecheck.verdict(complex(float("nan"), 0), 1e6, 1e6)


def test_measured_reads_a_known_deviation(tmp_path, monkeypatch):
    monkeypatch.setitem(ripplecheck.RUNS, 10e6, (20e-9, 2))
    f_sine, s = 10e6, complex(-30e6, 20e6)
    t = np.arange(ripplecheck.T_START + 18e-9, ripplecheck.t_stop(f_sine), 5e-12)
    x = 2 * math.pi * f_sine * (t - ripplecheck.T_START)
    f = 3.2e9 + ripplecheck.AMP * (s.real * np.sin(x) + s.imag * np.cos(x))
    w = ring_waves(t, f, tags=("c",))
    names = [f"c{p}" for p in ripple.OSC_PORTS]
    np.savetxt(tmp_path / "check.dat", np.column_stack([t] + [w[n] for n in names]))
    got, rms = ripplecheck.measured(tmp_path, names, f_sine)
    assert abs(got - s) < 0.01 * abs(s)
    (tmp_path / "check.dat").write_text("garbled\n")
    with pytest.raises(MeasureError):
        ripplecheck.measured(tmp_path, names, f_sine)
