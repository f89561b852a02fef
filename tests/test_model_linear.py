import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import linear  # noqa: E402


def second_order(icp=300e-6, r=16e3, c1=22e-12, kvco=75e6, n=32):
    # C2 = 0: G = K (1 + s tau) / s^2, K = Icp Kvco / (N C1), tau = R C1
    return linear.LoopParams(icp=icp, r=r, c1=c1, c2=0.0, kvco=kvco, n=n)


def closed_form(p):
    k = p.icp * p.kvco / (p.n * p.c1)
    tau = p.r * p.c1
    # |G(j w)| = 1: w^4 = K^2 (1 + w^2 tau^2)
    a = (k * tau) ** 2
    wc = math.sqrt((a + math.sqrt(a * a + 4 * k * k)) / 2)
    pm = math.degrees(math.atan(wc * tau))
    # H = K (1 + s tau) / (s^2 + K tau s + K): wn^2 = K, 2 zeta wn = K tau
    wn = math.sqrt(k)
    zeta = k * tau / (2 * wn)
    b = 2 * zeta ** 2 + 1
    w3 = wn * math.sqrt(b + math.sqrt(b * b + 1))
    return wc / (2 * math.pi), pm, w3 / (2 * math.pi)


@pytest.mark.parametrize("icp, kvco", [(300e-6, 75e6), (150e-6, 75e6), (300e-6, 150e6)])
def test_second_order_pm_and_bw(icp, kvco):
    p = second_order(icp=icp, kvco=kvco)
    fc, pm, bw = closed_form(p)
    fc_model, pm_model = linear.phase_margin(p)
    assert fc_model == pytest.approx(fc, rel=1e-4)
    assert pm_model == pytest.approx(pm, abs=0.01)
    assert linear.bandwidth(p) == pytest.approx(bw, rel=1e-4)


def test_third_pole_costs_phase():
    p = second_order()
    p3 = linear.LoopParams(icp=p.icp, r=p.r, c1=p.c1, c2=1.5e-12, kvco=p.kvco, n=p.n)
    _, pm = linear.phase_margin(p)
    _, pm3 = linear.phase_margin(p3)
    assert 5 < pm - pm3 < 25


def test_half_the_gain_halves_about_the_bandwidth():
    bw = linear.bandwidth(second_order())
    bw_half = linear.bandwidth(second_order(icp=150e-6))
    assert 0.4 < bw_half / bw < 0.75
