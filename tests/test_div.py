import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import div  # noqa: E402
from lecor_meas import MeasureError  # noqa: E402


def edges(period, n, t0=0.0):
    return t0 + period * np.arange(n)


# divides_exactly

def test_divides_exactly_true_for_eight():
    ck = edges(0.3125e-9, 400)
    out = edges(8 * 0.3125e-9, 40, t0=0.1e-9)
    assert div.divides_exactly(ck, out, 8)


def test_divides_exactly_catches_factor_of_two():
    ck = edges(0.3125e-9, 400)
    out4 = edges(4 * 0.3125e-9, 80, t0=0.1e-9)
    out16 = edges(16 * 0.3125e-9, 20, t0=0.1e-9)
    assert not div.divides_exactly(ck, out4, 8)
    assert not div.divides_exactly(ck, out16, 8)


def test_divides_exactly_catches_one_slip():
    ck = edges(1.0, 400)
    out = list(edges(8.0, 40, t0=0.5))
    out[20] += 1.0              # one output period of 9 clocks, the next of 7
    assert not div.divides_exactly(ck, np.array(out), 8)


def test_divides_exactly_respects_t_from():
    ck = edges(1.0, 400)
    out = np.concatenate([[0.5, 2.5, 3.5], edges(8.0, 30, t0=16.5)])   # wild start before reset release
    assert not div.divides_exactly(ck, out, 8)
    assert div.divides_exactly(ck, out, 8, t_from=10.0)


def test_divides_exactly_fails_on_missing_edges():
    ck = edges(1.0, 400)
    with pytest.raises(MeasureError):
        div.divides_exactly(ck, np.array([3.5, 11.5]), 8)
    with pytest.raises(MeasureError):
        div.divides_exactly(np.array([]), edges(8.0, 10), 8)


# highest_passing

def test_highest_passing_stops_at_first_failure_either_order():
    assert div.highest_passing({3.2: True, 3.85: True, 4.2: False, 4.6: True}) == 3.85
    assert div.highest_passing({4.6: True, 4.2: False, 3.85: True, 3.2: True}) == 3.85
    assert div.highest_passing({3.2: True, 3.85: True, 4.2: True, 4.6: True}) == 4.6


def test_highest_passing_fails_when_nothing_divides():
    with pytest.raises(MeasureError):
        div.highest_passing({3.2: False, 3.85: True})
    with pytest.raises(MeasureError):
        div.highest_passing({})


# delay_and_duty

def square(t, period, delay, duty, vdd):
    ph = np.mod(t - delay, period) / period
    return np.where(ph < duty, vdd, 0.0)


def test_delay_and_duty_known_values():
    period, vdd = 312.5e-12, 1.8
    t = np.linspace(0, 40 * period, 40 * 2000 + 1)
    vin = np.sin(2 * np.pi * t / period)             # rising zero crossings at k * period
    vout = square(t, period, 100e-12, 0.45, vdd)
    d, duty = div.delay_and_duty(t, vin, vout, vdd)
    assert d == pytest.approx(100e-12, abs=0.5e-12)
    assert duty == pytest.approx(45.0, abs=0.2)


def test_delay_and_duty_sees_an_inverted_output():
    period, vdd = 312.5e-12, 1.8
    t = np.linspace(0, 40 * period, 40 * 2000 + 1)
    vin = np.sin(2 * np.pi * t / period)
    vout = vdd - square(t, period, 100e-12, 0.45, vdd)    # swapped polarity: rises half a period later
    d, duty = div.delay_and_duty(t, vin, vout, vdd)
    assert d == pytest.approx(100e-12 + 0.45 * period, abs=0.5e-12)
    assert duty == pytest.approx(55.0, abs=0.2)


def test_delay_and_duty_fails_on_flat_output():
    t = np.linspace(0, 10e-9, 10001)
    with pytest.raises(MeasureError):
        div.delay_and_duty(t, np.sin(2 * np.pi * 3.2e9 * t), np.zeros_like(t), 1.8)


# code_from_levels

def test_code_from_levels_bit_order():
    assert div.code_from_levels([1.8, 0.0, 0.0], 1.8) == 0b100
    assert div.code_from_levels([0.0, 0.0, 1.8], 1.8) == 0b001
    assert div.code_from_levels([0.0, 1.79, 0.0], 1.8) == 0b010
    assert div.code_from_levels([1.7, 1.75, 1.71], 1.71) == 7


def test_code_from_levels_rejects_garbage():
    with pytest.raises(MeasureError):
        div.code_from_levels([0.9, 0.0, 0.0], 1.8)
    with pytest.raises(MeasureError):
        div.code_from_levels([0.0, 0.0], 1.8)
    with pytest.raises(MeasureError):
        div.code_from_levels([float("nan"), 0.0, 0.0], 1.8)


# settle_time

def test_settle_time_known_value():
    t = np.linspace(0, 1e-6, 10001)
    y = np.where(t < 20e-9, 0.0, 10e-6 * (1 - np.exp(-(t - 20e-9) / 50e-9)))
    ts = div.settle_time(t, y, 20e-9)
    assert ts == pytest.approx(50e-9 * np.log(10), rel=0.02)     # within 10 % after tau ln 10


def test_settle_time_fails_without_a_final_value():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        div.settle_time(t, np.zeros_like(t), 0.0)


# flip_point

def test_flip_point_rising_and_falling():
    d = [-30, -20, -10, 0, 10, 20, 30]
    assert div.flip_point(d, [1, 1, 1, 1, 0, 0, 0], rising=True) == pytest.approx(5.0)
    assert div.flip_point(d, [0, 0, 1, 1, 1, 1, 1], rising=False) == pytest.approx(-15.0)


def test_flip_point_unsorted_input():
    assert div.flip_point([10, -10, 0, 20], [0, 1, 1, 0], rising=True) == pytest.approx(5.0)
    assert div.flip_point([20, 0, -10, 10], [0, 1, 1, 0], rising=True) == pytest.approx(5.0)


def test_flip_point_rejects_wrong_way_or_no_change():
    d = [-10, 0, 10]
    with pytest.raises(MeasureError):
        div.flip_point(d, [0, 1, 1], rising=True)      # a rising input read 0 before the edge: swapped
    with pytest.raises(MeasureError):
        div.flip_point(d, [1, 1, 1], rising=True)      # offset outside the grid
    with pytest.raises(MeasureError):
        div.flip_point(d, [1, 0, 1], rising=True)      # not monotonic
    with pytest.raises(MeasureError):
        div.flip_point(d, [1, 0], rising=True)         # garbled: lengths differ
