import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
from model import edge  # noqa: E402
from benches import loop  # noqa: E402
from lecor_meas import MeasureError  # noqa: E402

VDD = 1.8


def nand(*x):
    return 0 if all(x) else 1


def settles(state, ck):
    """The six-NAND flip-flop of lecor_pfd (D = 1, clrb = 1) holds this state with this clock level."""
    n1, n2, n3, n4, q, qb = (state[k] for k in ("n1", "n2", "n3", "n4", "q", "qb"))
    return (n4 == nand(n3, 1) and n1 == nand(n4, n2) and n2 == nand(n1, ck, 1) and n3 == nand(n2, ck, n4)
            and q == nand(n2, qb) and qb == nand(q, n3, 1))


@pytest.mark.parametrize("ref_high, div_high", [(False, False), (False, True), (True, False)])
def test_pfd_cleared_is_a_held_state(ref_high, div_high):
    text = loop.pfd_cleared("xpfd", VDD, ref_high=ref_high, div_high=div_high)
    ics = {m[0]: float(m[1]) for m in re.findall(r"v\(([\w.]+)\)=([\d.eE+-]+)", text)}
    assert ics["xpfd.clrbu"] == pytest.approx(VDD)
    assert ics["xpfd.clrbd"] == pytest.approx(VDD)
    for ff, ck in (("xfu", ref_high), ("xfd", div_high)):
        st = {n: int(round(ics[f"xpfd.{ff}.{n}"] / VDD)) for n in ("n1", "n2", "n3", "n4", "q", "qb")}
        assert st["q"] == 0
        assert settles(st, int(ck))
        assert not settles(st, int(not ck))


def test_curve_pwl_follows_the_curve_and_is_flat_beyond():
    tu = edge.Tuning([0, 0.9, 1.8], [3.1e9, 3.2e9, 3.24e9])
    nums = [float(x) for x in loop.curve_pwl(tu, VDD).split(",")]
    v, f = np.array(nums[0::2]), np.array(nums[1::2])
    assert np.all(np.diff(v) > 0)
    assert f[0] == pytest.approx(3.1) and f[-1] == pytest.approx(3.24)
    assert np.interp(0.9, v, f) == pytest.approx(3.2, abs=1e-6)
    assert v[0] < 0 and v[-1] > VDD


def model_run(b, step, n=12):
    tr = 5e-9 + 10e-9 * np.arange(n + 2)
    s = edge.start_state(b, 4e-9, 0.9, 0.9, tr, tr[0] + step)
    r = edge.simulate(b, s, tr, tr[n] + 5e-9)
    t = np.linspace(0, tr[-1], 200)
    w = {"vctrl": np.interp(t, r.trace[:, 0], r.trace[:, 1]), "zc": np.full(t.size, 0.9)}
    return tr, r.t_div, t, w


def blocks(i=300e-6):
    v = np.linspace(0, 1.8, 10)
    return edge.Blocks(edge.Tuning(v, 3.2e9 + 75e6 * (v - 0.9)),
                       edge.Pump(v, np.full(10, i), np.full(10, i), np.zeros(10)),
                       16e3, 22e-12, 1.5e-12, 0.2e-9, 1e-9, 0.7e-9)


def test_replay_of_the_model_agrees_with_itself():
    b = blocks()
    tr, td, t, w = model_run(b, 0.5e-9)
    e_m, e_r = loop.replay(b, t, w, tr, td, 4e-9, 11)
    assert e_r[0] == pytest.approx(0.5e-9, abs=1e-13)
    assert edge.agree_pct(e_m, e_r) < 0.5


def test_replay_sees_a_loop_of_half_the_gain():
    tr, td, t, w = model_run(blocks(150e-6), 0.5e-9)
    e_m, e_r = loop.replay(blocks(), t, w, tr, td, 4e-9, 11)
    assert edge.agree_pct(e_m, e_r) > 20


def test_replay_fails_with_too_few_edges():
    b = blocks()
    tr, td, t, w = model_run(b, 0.5e-9, n=4)
    with pytest.raises(MeasureError):
        loop.replay(b, t, w, tr, td, 4e-9, 11)
