import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import edge  # noqa: E402

T = 10e-9
R, C1, C2 = 16e3, 22e-12, 1.5e-12


def blocks(kvco=75e6, c_up=0.0, c_dn=0.0, i_up=300e-6, i_dn=300e-6, t_cut=1e-9, delay=0.7e-9):
    v = np.linspace(0, 1.8, 10)
    tuning = edge.Tuning(v, 3.2e9 + kvco * (v - 0.9))
    pump = edge.Pump(v, np.full(10, i_up), np.full(10, i_dn), np.zeros(10), (0, 1.8), (c_up, c_up), (c_dn, c_dn))
    return edge.Blocks(tuning, pump, R, C1, C2, 0.2e-9, t_cut, delay)


def refs(n=40, t0=5e-9):
    return t0 + T * np.arange(n)


def step_response(b, step, n=11, arm=True):
    tr = refs()
    s = edge.start_state(b, tr[0] - 0.5e-9, 0.9, 0.9, tr, tr[0] + step, arm=arm)
    run = edge.simulate(b, s, tr, tr[n] + T / 2, arm=arm)
    return edge.phase_errors(tr, run.t_div, 0, n), run


def test_filter_step_closed_form():
    b = blocks()
    i, t = 300e-6, 7e-9
    v, vc1 = edge.filter_step(b, 0.9, 0.9, i, t)
    ct = C1 + C2
    tau = R * C1 * C2 / ct
    v_exact = 0.9 + i * t / ct + i * R * C1 ** 2 / ct ** 2 * (1 - math.exp(-t / tau))
    assert v == pytest.approx(v_exact, rel=1e-12)
    assert C1 * (vc1 - 0.9) + C2 * (v - 0.9) == pytest.approx(i * t, rel=1e-12)


def test_filter_step_against_state_space_integration():
    b = blocks()
    i = -200e-6

    def f(_, x):
        v, vc1 = x
        ir = (v - vc1) / R
        return [(i - ir) / C2, ir / C1]

    sol = solve_ivp(f, (0, 30e-9), [1.0, 0.8], rtol=1e-10, atol=1e-13, t_eval=[30e-9])
    v, vc1 = edge.filter_step(b, 1.0, 0.8, i, 30e-9)
    assert v == pytest.approx(sol.y[0, -1], abs=1e-7)
    assert vc1 == pytest.approx(sol.y[1, -1], abs=1e-7)
    # exact: two half steps land where one whole step does
    v2, c2 = edge.filter_step(b, *edge.filter_step(b, 1.0, 0.8, i, 15e-9), i, 15e-9)
    assert (v2, c2) == pytest.approx((v, vc1), abs=1e-12)


def test_locked_loop_stays_locked():
    e, run = step_response(blocks(), 0.0)
    assert np.max(np.abs(e)) < 1e-12
    # cnt = f / 8: four counts a reference period at 3.2 GHz
    assert run.count(refs()[2], refs()[3]) == 4


def test_late_divider_is_corrected_with_rising_vctrl():
    e, run = step_response(blocks(), 0.5e-9)
    assert e[0] == pytest.approx(0.5e-9, abs=1e-13)
    assert 0 < e[10] < 0.5 * e[0]
    assert np.all(np.diff(e) < 0)
    assert run.state.v > 0.9


def test_early_divider_is_corrected_the_other_way():
    e, run = step_response(blocks(), -0.5e-9)
    assert e[0] == pytest.approx(-0.5e-9, abs=1e-13)
    assert -0.5 * abs(e[0]) < e[10] < 0
    assert run.state.v < 0.9


def test_swapped_step_sign_fails_the_comparison():
    e_pos, _ = step_response(blocks(), 0.5e-9)
    e_neg, _ = step_response(blocks(), -0.5e-9)
    assert edge.agree_pct(e_pos, e_pos) == 0.0
    assert edge.agree_pct(e_neg, e_pos) > 100.0
    assert edge.agree_pct(e_pos, e_neg) > 100.0


def test_half_the_pump_current_fails_the_comparison():
    e, _ = step_response(blocks(), 0.5e-9)
    e_half, _ = step_response(blocks(i_up=150e-6, i_dn=150e-6), 0.5e-9)
    assert edge.agree_pct(e_half, e) > 20.0


def test_node_capacitance_slows_the_correction():
    e, _ = step_response(blocks(), 0.5e-9)
    e_c, _ = step_response(blocks(c_up=1.5e-12, c_dn=1.5e-12), 0.5e-9)
    # half the charge of each pulse stays on the steered node: a slower correction
    assert e_c[10] > e[10] + 50e-12


def test_armed_detector_cuts_a_long_pulse():
    tr = refs()
    b = blocks()
    # armed: UP is cut after t_cut (1 ns) and stays cut through the reset; not armed: UP for the whole 3 ns
    for arm, q_exact in ((True, 1e-9 * 300e-6), (False, 3e-9 * 300e-6)):
        s = edge.start_state(b, 2e-9, 0.9, 0.9, tr, tr[0] + 3e-9, arm=arm)
        run = edge.simulate(b, s, tr, tr[0] + 3.6e-9, arm=arm)
        q = C2 * (run.state.v - 0.9) + C1 * (run.state.vc1 - 0.9)
        assert q == pytest.approx(q_exact, rel=1e-6)
        assert run.wide == [0]


def test_divider_delay_places_the_first_edge():
    tr = refs()
    for delay in (0.1e-9, 0.7e-9):
        b = blocks(delay=delay)
        s = edge.start_state(b, 1e-9, 0.9, 0.9, tr, tr[0])
        run = edge.simulate(b, s, tr, 40e-9)
        assert run.t_div[0] == pytest.approx(tr[0], abs=1e-13)
        assert np.diff(run.t_div) == pytest.approx(np.full(run.t_div.size - 1, T), abs=2e-12)


def test_tuning_curve_is_flat_beyond_its_points():
    tu = edge.Tuning([0.0, 0.9, 1.8], [3.1e9, 3.2e9, 3.25e9])
    assert tu.freq(-0.5) == pytest.approx(3.1e9)
    assert tu.freq(2.5) == pytest.approx(3.25e9)
    assert tu.kvco(2.5) == 0.0
    assert tu.vctrl_at(3.2e9) == pytest.approx(0.9)
    assert tu.vctrl_at(3.3e9) is None


def test_agree_pct_known_answer_and_worst_in_either_order():
    x = np.linspace(500e-12, 0, 11)
    a = x.copy()
    a[3] += 50e-12
    a[7] -= 30e-12
    assert edge.agree_pct(a, x) == pytest.approx(10.0)
    b = x.copy()
    b[3] -= 30e-12
    b[7] += 50e-12
    assert edge.agree_pct(b, x) == pytest.approx(10.0)


@pytest.mark.parametrize("a, x", [
    ([1e-10, 2e-10], [1e-10, 2e-10, 3e-10]),
    ([1e-10, float("nan")], [1e-10, 2e-10]),
    ([1e-10, 1e-10], [2e-10, 2e-10]),
    ([1e-10], [1e-10]),
])
def test_agree_pct_fails_on_bad_input(a, x):
    with pytest.raises(edge.ModelError):
        edge.agree_pct(a, x)


def test_bad_blocks_fail():
    v = np.linspace(0, 1.8, 5)
    with pytest.raises(edge.ModelError):
        edge.Tuning(v[::-1], np.full(5, 3.2e9))
    with pytest.raises(edge.ModelError):
        edge.Tuning([0, 1], [3.1e9, 3.2e9])
    with pytest.raises(edge.ModelError):
        edge.Pump(v, -np.full(5, 3e-4), np.full(5, 3e-4), np.zeros(5))
    with pytest.raises(edge.ModelError):
        edge.Pump(v, np.full(5, 3e-4), np.full(4, 3e-4), np.zeros(5))
    with pytest.raises(edge.ModelError):
        edge.Pump(v, np.full(5, 3e-4), np.full(5, 3e-4), np.zeros(5), (0, 1.8), (-1e-12, 0), (0, 0))
    with pytest.raises(edge.ModelError):
        blocks(delay=-1e-9)
    with pytest.raises(edge.ModelError):
        edge.phase_errors(refs(3), refs(3), 0, 5)
