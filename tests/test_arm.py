"""Tests of the arm bench's per-cycle judgement: right and wrong signs, pause, thresholds, bad input fails."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import arm  # noqa: E402
from lecor_meas import MeasureError  # noqa: E402

P = 10e-9
T = np.linspace(0, 60e-9, 600001)


def pump(pulses):
    """Current waveform from (start, width, amps) pulses."""
    i = np.zeros_like(T)
    for s, w, a in pulses:
        i[(T >= s) & (T < s + w)] += a
    return i


DIV = np.array([5e-9, 15e-9, 25e-9, 35e-9, 45e-9])


def test_right_way_is_not_counted_and_charge_is_measured():
    ref = DIV - 1e-9                                  # reference leads: divider lags 1 ns, UP is right
    i = pump([(r, 1e-9, 300e-6) for r in ref])
    cyc = arm.cycle_judgements(T, i, ref, DIV, period=P)
    assert len(cyc) == 5
    for e, q, w in cyc:
        assert e == pytest.approx(1e-9, abs=1e-15)
        assert q == pytest.approx(300e-15, rel=1e-3)
        assert not w


def test_wrong_way_counted_for_both_signs():
    ref = DIV - 1e-9                                  # UP is right, the pump sinks: wrong
    i = pump([(r, 1e-9, -300e-6) for r in ref])
    assert all(w for _, _, w in arm.cycle_judgements(T, i, ref, DIV, period=P))
    ref = DIV + 2e-9                                  # divider leads: DN is right, the pump sources: wrong
    i = pump([(d, 0.2e-9, 300e-6) for d in DIV])
    assert all(w for _, _, w in arm.cycle_judgements(T, i, ref, DIV, period=P))
    i = pump([(d, 0.2e-9, -300e-6) for d in DIV])    # and sinking is right
    assert not any(w for _, _, w in arm.cycle_judgements(T, i, ref, DIV, period=P))


def test_pause_without_reference_wants_dn():
    ref = np.array([4e-9])                            # only the first cycle has a reference edge
    i = pump([(d, 1e-9, -300e-6) for d in DIV])
    cyc = arm.cycle_judgements(T, i, ref, DIV, period=P)
    assert cyc[1][0] is None and not cyc[1][2]
    i = pump([(d, 0.2e-9, 300e-6) for d in DIV[1:]])  # a reset-only UP pulse while the reference is away
    cyc = arm.cycle_judgements(T, i, ref, DIV, period=P)
    assert [w for _, _, w in cyc[1:]] == [True, True, True, True]


def test_thresholds_leave_lock_dither_alone():
    ref = DIV - 50e-12                                # 50 ps error, opposite 30 fC: below the error threshold
    i = pump([(r, 0.1e-9, -300e-6) for r in ref])
    assert not any(w for _, _, w in arm.cycle_judgements(T, i, ref, DIV, period=P))
    ref = DIV - 1e-9                                  # 1 ns error, opposite 15 fC: below the charge threshold
    i = pump([(r, 0.05e-9, -300e-6) for r in ref])
    assert not any(w for _, _, w in arm.cycle_judgements(T, i, ref, DIV, period=P))


def test_bad_input_fails():
    with pytest.raises(MeasureError):
        arm.cycle_judgements(T, np.zeros(10), DIV, DIV, period=P)
    with pytest.raises(MeasureError):
        arm.cycle_judgements(T, np.zeros_like(T), DIV, DIV[:1], period=P)
    with pytest.raises(MeasureError):               # no whole period fits in the record
        arm.cycle_judgements(T[:1000], np.zeros(1000), DIV, DIV, period=P)


def test_reference_schedule():
    e = arm.ref_edges()
    assert e.size == arm.N_CYC - (arm.PAUSE[1] - arm.PAUSE[0])
    d = np.diff(e)
    assert np.isclose(d, 13e-9, atol=1e-13, rtol=0).sum() == 1
    assert np.isclose(d, 7e-9, atol=1e-13, rtol=0).sum() == 1
    assert np.isclose(d, 11 * P, atol=1e-13, rtol=0).sum() == 1
