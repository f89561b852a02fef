import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import lock_meas as lm  # noqa: E402
from lecor_meas import MeasureError  # noqa: E402

T = 10e-9


def refs(n=40, t0=5e-9):
    return t0 + T * np.arange(n)


def test_settled_locked_and_unlocked():
    r = refs()
    ok, worst, ppm = lm.settled(r, r + 20e-12)
    assert ok and worst == pytest.approx(20e-12) and abs(ppm) < 1e-6
    ok, worst, _ = lm.settled(r, r + 60e-12)  # 60 ps off: over the 50 ps bound
    assert not ok and worst == pytest.approx(60e-12)


def test_settled_worst_is_picked_in_either_order():
    r = refs()
    d = r.copy()
    d[-3] += 45e-12
    d[-7] -= 55e-12
    ok, worst, _ = lm.settled(r, d)
    assert not ok and worst == pytest.approx(55e-12)
    d2 = r.copy()
    d2[-3] -= 55e-12
    d2[-7] += 45e-12
    ok2, worst2, _ = lm.settled(r, d2)
    assert not ok2 and worst2 == pytest.approx(55e-12)


def test_settled_frequency_error():
    r = refs()
    # divider period 200 ppm long: oscillator 200 ppm slow, phase drifting 2 ps a cycle (inside 50 ps)
    d = r[0] + T * (1 + 200e-6) * np.arange(r.size)
    d = d - (d[-1] - r[-1])  # last edges aligned
    ok, _, ppm = lm.settled(r, d)
    assert ppm == pytest.approx(-200, rel=1e-3) and not ok


def test_settled_fails_on_too_few_edges():
    with pytest.raises(MeasureError):
        lm.settled(refs(5), refs(5))


def test_count_and_sign_right_and_wrong():
    r = refs(15)
    # divider 500 ps late at first, the error halving each cycle; the control voltage rising (Kvco > 0)
    err = 500e-12 * 0.5 ** np.arange(15)
    d = r + err
    osc = np.concatenate([d[k] + (T / 32) * np.arange(32) for k in range(14)])
    tv = np.linspace(0, 200e-9, 201)
    v = 0.9 + 1e-3 * tv / 200e-9
    ok, counts, e0, e1, dv = lm.count_and_sign(r, d, osc, tv, v)
    assert ok and counts == [32] * 10 and e0 == pytest.approx(500e-12) and dv > 0
    # the same error with the control voltage falling: the wrong sign
    ok, *_ = lm.count_and_sign(r, d, osc, tv, 1.8 - v)
    assert not ok
    # 31 cycles in one period: wrong count
    osc31 = np.concatenate([d[k] + (T / 32) * np.arange(31 if k == 4 else 32) for k in range(14)])
    ok, counts, *_ = lm.count_and_sign(r, d, osc31, tv, v)
    assert not ok and counts[4] == 31


def test_count_and_sign_needs_a_phase_error():
    r = refs(15)
    osc = np.concatenate([r[k] + (T / 32) * np.arange(32) for k in range(14)])
    with pytest.raises(MeasureError):
        lm.count_and_sign(r, r, osc, [0, 1], [0.9, 0.9])
