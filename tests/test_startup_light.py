import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import startup as su  # noqa: E402
from lecor_meas import MeasureError  # noqa: E402

VDD = 1.8
F = 3.2e9


def waves(t_bias=40e-9, t_ring=60e-9, lag=45.0, t_stop=su.T_STOP):
    """Supply ramp to 9 ns; ib_reg steps to 0.9 V at t_bias; stage k lags stage 0 by k x lag degrees, its
    envelope rising from 0 to 0.4 V between t_ring - 20 ns and t_ring."""
    t = np.arange(0, t_stop, 5e-12)
    w = {"vdd": np.clip(t / 10e-9, 0, 1) * VDD, "ib_reg": np.where(t >= t_bias, 0.9, 0.0)}
    env = 0.4 * np.clip((t - (t_ring - 20e-9)) / 20e-9, 0, 1)
    for k in range(4):
        d = env * np.sin(2 * np.pi * F * t - np.radians(k * lag))
        w[f"t{k}p"] = VDD + d / 2
        w[f"t{k}n"] = VDD - d / 2
    return t, w


def test_light_known_start_times_and_forward_mode():
    r = su.measure_light(*waves(), VDD)
    assert r["bias_ns"] == pytest.approx(40 - 9, abs=0.1)        # from the supply at 90 %: 9 ns
    assert r["start_ns"] == pytest.approx(60 - 2 - 9, abs=0.6)   # envelope at 90 % two ns before its top
    assert r["forward_phase"] == 1
    assert r["lag_deg"] == pytest.approx(45.0, abs=1.0)


def test_light_later_bias_reads_later_either_way():
    a = su.measure_light(*waves(t_bias=30e-9), VDD)["bias_ns"]
    b = su.measure_light(*waves(t_bias=50e-9), VDD)["bias_ns"]
    assert b - a == pytest.approx(20.0, abs=0.1)


def test_light_backward_ring_is_not_forward():
    r = su.measure_light(*waves(lag=-45.0), VDD)
    assert r["forward_phase"] == 0


def test_light_dead_ring_has_no_start_time():
    t, w = waves()
    for k in range(4):
        w[f"t{k}p"] = w[f"t{k}n"] = np.full(t.size, VDD)
    r = su.measure_light(t, w, VDD)
    assert r["forward_phase"] == 0 and "start_ns" not in r


def test_light_short_run_or_no_bias_fails():
    with pytest.raises(MeasureError):
        su.measure_light(*waves(t_stop=0.5 * su.T_STOP), VDD)
    t, w = waves()
    w["ib_reg"] = np.zeros(t.size)
    with pytest.raises(MeasureError):
        su.measure_light(t, w, VDD)
