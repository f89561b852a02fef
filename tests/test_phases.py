import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import phases as ph  # noqa: E402
from lecor_meas import MeasureError  # noqa: E402

T = 312.5e-12
VDD = 1.8


def square(t, delay, duty=0.5, edge=20e-12):
    """A trapezoid clock of period T, rising (at vdd/2) at `delay`, high for duty x T."""
    x = (t - delay + edge) % T - edge
    up = np.clip(x / edge + 0.5, 0, 1)
    down = np.clip((x - duty * T) / edge + 0.5, 0, 1)
    return VDD * (up - down)


def waves(pos_deg, duty=None, n=10, dt=0.5e-12):
    t = np.arange(0, n * T, dt)
    duty = duty or [0.5] * len(pos_deg)
    return t, [square(t, 50e-12 + p / 360 * T, d) for p, d in zip(pos_deg, duty)]


IDEAL = [45.0 * k for k in range(8)]


def test_ideal_spacing_is_zero():
    t, w = waves(IDEAL)
    sp, period = ph.spacings_deg(t, w, VDD / 2)
    assert period == pytest.approx(T, rel=1e-6)
    assert np.allclose(sp, 45.0, atol=1e-3)
    assert ph.spacing_error(sp)[0] < 1e-3


def test_known_error_and_pair():
    pos = list(IDEAL)
    pos[2] = 92.0                       # ph1-ph2 47, ph2-ph3 43
    t, w = waves(pos)
    sp, _ = ph.spacings_deg(t, w, VDD / 2)
    assert sp[1] == pytest.approx(47.0, abs=0.01)
    assert sp[2] == pytest.approx(43.0, abs=0.01)
    err, k = ph.spacing_error(sp)
    assert err == pytest.approx(2.0, abs=0.01)
    assert k in (1, 2)


def test_worst_in_both_orders():
    a = [45, 48, 42, 45, 45, 44, 46, 45]     # errors 3 at pair 1, 1 at pair 5
    b = [45, 44, 46, 45, 45, 48, 42, 45]     # errors 1 at pair 1, 3 at pair 5
    assert ph.spacing_error(a) == (3.0, 1)
    assert ph.spacing_error(b) == (3.0, 5)


def test_wrap_from_ph7_to_ph0():
    pos = list(IDEAL)
    pos[7] = 311.0                       # ph6-ph7 41, ph7-ph0 49
    t, w = waves(pos)
    sp, _ = ph.spacings_deg(t, w, VDD / 2)
    assert sp[7] == pytest.approx(49.0, abs=0.01)
    assert ph.spacing_error(sp)[0] == pytest.approx(4.0, abs=0.01)


def test_rising_edges_only():
    duty = [0.5, 0.5, 0.3, 0.5, 0.5, 0.7, 0.5, 0.5]   # falling edges 20 % of a period off
    t, w = waves(IDEAL, duty)
    sp, _ = ph.spacings_deg(t, w, VDD / 2)
    assert ph.spacing_error(sp)[0] < 1e-3


def test_swapped_phases_read_as_a_large_error():
    pos = list(IDEAL)
    pos[1], pos[2] = pos[2], pos[1]
    t, w = waves(pos)
    sp, _ = ph.spacings_deg(t, w, VDD / 2)
    assert sp.sum() == pytest.approx(720.0)     # the order goes round twice
    assert ph.spacing_error(sp)[0] > 40


def test_missing_or_garbled_input_fails():
    t, w = waves(IDEAL)
    with pytest.raises(MeasureError):
        ph.spacings_deg(t, w[:7], VDD / 2)
    with pytest.raises(MeasureError):
        ph.spacings_deg(t, w[:7] + [np.zeros_like(t)], VDD / 2)
    t2, w2 = waves(IDEAL, n=4)
    with pytest.raises(MeasureError):
        ph.spacings_deg(t2, w2, VDD / 2)
    bad = list(w)
    bad[3] = square(t * 1.05, 0.0)           # another frequency
    with pytest.raises(MeasureError):
        ph.spacings_deg(t, bad, VDD / 2)
    with pytest.raises(MeasureError):
        ph.spacing_error([45.0] * 7)
    with pytest.raises(MeasureError):
        ph.spacing_error([45.0] * 7 + [float("nan")])
    with pytest.raises(MeasureError):
        ph.spacing_error([45.0] * 7 + [50.0])   # does not close the circle


def test_header_mismatch_and_seed():
    nominal = ".param MC_MM_SWITCH=0\n.option seed=1 reltol=1e-3\n"
    sample = ".param MC_MM_SWITCH=1\n.option seed=7 reltol=1e-3\n"
    assert ph.mismatch_on(nominal) is False
    assert ph.mismatch_on(sample) is True
    assert ph.header_seed(sample) == 7
    with pytest.raises(ph.PhasesError):
        ph.mismatch_on(".option seed=1\n")
    with pytest.raises(ph.PhasesError):
        ph.header_seed(".param MC_MM_SWITCH=1\n")
