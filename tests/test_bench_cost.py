"""The shortened and coarser decks still hold what their measurements need."""
import re
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import div  # noqa: E402
import pfdcp  # noqa: E402
import ripple  # noqa: E402


def corner(vdd):
    return SimpleNamespace(vdd=vdd, header=Path("/h.spice"), netlist=Path("/n.spice"))


def dc_points(deck):
    lo, hi, step = (float(x) for x in re.search(r"^dc vv (\S+) (\S+) (\S+)$", deck, re.M).groups())
    n = round((hi - lo) / step)
    return lo, hi, step, n


@pytest.mark.parametrize("vdd", [1.71, 1.8, 1.89])
def test_pump_sweep_ends_on_the_window_and_keeps_its_points_close(vdd):
    lo, hi, step, n = dc_points(pfdcp.dc_deck(corner(vdd)))
    # the worst up/down match lies at a window end, so both ends are points
    assert lo == pytest.approx(pfdcp.WINDOW_MARGIN)
    assert lo + n * step == pytest.approx(vdd - pfdcp.WINDOW_MARGIN, abs=1e-5)
    assert hi == pytest.approx(vdd - pfdcp.WINDOW_MARGIN)
    assert 0.04 <= step <= 0.0505
    assert n >= 20


def test_sampler_runs_end_at_their_length_and_the_loss_run_keeps_its_tail():
    c = corner(1.8)
    assert re.search(r"^tran 1p 8e-09 0 6.25p$", div.smp_deck(c, 45.0), re.M)
    assert re.search(r"^tran 1p 3.8e-08 0 6.25p$", div.smp_deck(c, 45.0, stop=div.T_STOP), re.M)
    assert re.search(r"^tran 1p 8e-09 0 2p$", div.offset_deck(c, [0, 5, 10], True), re.M)
    # the mode runs read their last 2 ns: at least 2 ns after the codes settle (3.9 ns at ss_hot, the slowest)
    assert div.T_SMP - 2e-9 >= 3.9e-9 + 2e-9


def test_ripple_windows_hold_enough_edges():
    # two divider edges (a period of 32 cycles at 3.2 GHz) and the oscillator's 20 cycles
    assert ripple.T_DIV - ripple.T_DIV_FROM >= 1.5 * 32 / ripple.F_OUT
    assert (ripple.T_OSC - ripple.T_OSC_FROM) * ripple.F_OUT >= 20 + 1
