import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import ripple  # noqa: E402
from lecor_meas import MeasureError  # noqa: E402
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


def test_oscillator_part_free_running():
    # 10 MHz/V, 10 mV amplitude at 1 MHz: 0.1 rad peak, 4.97 ps peak, 9.95 ps peak to peak
    parts = ripple.pj_parts(10e6, 0.0, 0.0, WEAK)
    want = 2 * 0.1 / (2 * math.pi * 3.2e9)
    assert parts["osc"] == pytest.approx(want, rel=1e-3)
    assert parts["div"] < 1e-6 * want and parts["buf"] == 0
    assert ripple.pj_parts(-10e6, 0.0, 0.0, WEAK)["osc"] == pytest.approx(want, rel=1e-3)


def test_oscillator_part_suppressed_and_divider_followed_by_a_strong_loop():
    parts = ripple.pj_parts(10e6, 0.0, 5e-12 / 10e-3, STRONG)
    assert parts["osc"] < 1e-3 * 2 * 0.1 / (2 * math.pi * 3.2e9)
    assert parts["div"] == pytest.approx(2 * 5e-12, rel=1e-3)


def test_buffers_straight_through_and_the_sum():
    parts = ripple.pj_parts(0.0, -20e-12 / 1.0, 0.0, WEAK)
    assert parts["buf"] == pytest.approx(2 * 20e-12 * 10e-3)
    parts = ripple.pj_parts(10e6, 1e-9, 1e-9, WEAK)
    assert parts["total"] == pytest.approx(parts["osc"] + parts["div"] + parts["buf"])


def test_without_the_fitted_loop_the_bench_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ripple, "HERE", tmp_path)
    with pytest.raises(SimError):
        ripple.fit_function()
    (tmp_path / "model.py").write_text("x = 1\n")
    with pytest.raises(SimError):
        ripple.fit_function()


def test_supply_copy_needs_its_supply():
    with pytest.raises(SimError):
        ripple.supply_copy("vcc vcc 0 1.8", "c", ["a"])
    text = ripple.supply_copy("vdd vdd 0 {vdd}\nR1 vdd a 1k", "c", ["a"])
    assert "vdd vdd 0 {vsup}" in text and text.startswith(".subckt c a vsup=1.8")
