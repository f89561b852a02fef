import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
from model import edge  # noqa: E402
from benches import model as mb  # noqa: E402
import osc  # noqa: E402
from lecor_meas import MeasureError  # noqa: E402

TCK = 312.5e-12


def test_trace_delay_follows_the_chain():
    ck = 1e-9 + TCK * np.arange(100)
    q1 = ck[::2] + 40e-12                   # toggles on every second ck edge, 40 ps later
    q2 = q1[::2] + 60e-12
    out = q2[::2] + 100e-12
    assert mb.trace_delay(out, [q2, q1, ck]) == pytest.approx(200e-12)
    # an edge caused one clock later is still traced to its own clock
    assert mb.trace_delay(out + TCK, [q2 + TCK, q1 + TCK, ck]) == pytest.approx(200e-12)


def test_trace_delay_fails_without_a_cause():
    with pytest.raises(MeasureError):
        mb.trace_delay([1e-9], [[2e-9]])
    with pytest.raises(MeasureError):
        mb.trace_delay([], [[0.5e-9]])


def test_edges_per_period():
    ck = TCK * np.arange(200)
    assert mb.edges_per_period(ck, ck[::8] + 1e-12) == [8] * 24
    assert mb.edges_per_period(ck, ck[::32] + 1e-12) == [32] * 6
    with pytest.raises(MeasureError):
        mb.edges_per_period(ck, [1e-9])


def test_band_step_takes_the_larger_step_either_side():
    f = np.array([3.30, 3.26, 3.20, 3.17, 3.13]) * 1e9
    assert mb.band_step(f, 2) == pytest.approx(60e6)
    g = np.array([3.30, 3.23, 3.20, 3.14, 3.10]) * 1e9
    assert mb.band_step(g, 2) == pytest.approx(60e6)
    assert mb.band_step(f, 0) == pytest.approx(40e6)
    with pytest.raises(MeasureError):
        mb.band_step(f[::-1], 2)


def test_search_pick_nearest_band():
    f = np.array([3.30, 3.26, 3.21, 3.17, 3.13]) * 1e9
    assert mb.search_pick(f) == 2
    assert mb.search_pick(np.array([3.30, 3.26, 3.19, 3.17]) * 1e9) == 2
    with pytest.raises(MeasureError):
        mb.search_pick(np.array([3.30, 3.26]) * 1e9)


def test_extreme_lock_points_on_a_straight_curve():
    v = np.linspace(0, 1.8, 10)
    tu = edge.Tuning(v, 3.19e9 + 50e6 * (v - 0.9))
    (v_hi_band, k1), (v_lo_band, k2) = mb.extreme_lock_points(tu, 0.9, 20e6)
    # a band 20 MHz above the target at the preset locks 0.4 V lower, one 20 MHz below locks 0.4 V higher
    assert v_hi_band == pytest.approx(0.5, abs=1e-6)
    assert v_lo_band == pytest.approx(1.3, abs=1e-6)
    assert k1 == pytest.approx(50e6, rel=1e-6) and k2 == pytest.approx(50e6, rel=1e-6)
    with pytest.raises(MeasureError):
        mb.extreme_lock_points(tu, 0.9, 60e6)


def test_extreme_lock_points_around_the_preset_not_mid_supply():
    v = np.linspace(0, 1.8, 19)
    tu = edge.Tuning(v, 3.2e9 + 40e6 * np.tanh((v - 0.75) / 0.3))
    (a, ka), (b, kb) = mb.extreme_lock_points(tu, 0.75, 20e6)
    # symmetric about the preset, so equal gains either side; about vdd/2 the lower band sees the flatter side
    assert a == pytest.approx(0.75 - 0.3 * np.arctanh(0.5), abs=2e-3)
    assert b == pytest.approx(0.75 + 0.3 * np.arctanh(0.5), abs=2e-3)
    assert ka == pytest.approx(kb, rel=0.03)
    (_, k_hi), (_, k_lo) = mb.extreme_lock_points(tu, 0.9, 20e6)
    assert k_lo < 0.8 * k_hi


def test_plateau_centre_of_a_known_curve():
    v = np.linspace(0, 1.8, 37)
    tu = edge.Tuning(v, 3.2e9 + 40e6 * np.tanh((v - 0.75) / 0.3))
    assert mb.plateau_centre(tu) == pytest.approx(0.75, abs=0.01)
    # a flat top from 0.5 to 1.0 V with unequal shoulders: the span's centre, not the steepest sample
    g = np.interp(v, [0, 0.5, 0.6, 1.0, 1.3, 1.8], [10, 70, 71, 70, 20, 10]) * 1e6
    tu2 = edge.Tuning(v, 3.1e9 + np.concatenate([[0], np.cumsum(0.5 * (g[1:] + g[:-1]) * np.diff(v))]))
    assert mb.plateau_centre(tu2) == pytest.approx(0.75, abs=0.03)
    with pytest.raises(MeasureError):
        mb.plateau_centre(edge.Tuning(v, np.full(v.size, 3.2e9)))


def test_read_preset(tmp_path):
    (tmp_path / "preset.txt").write_text(" 1.80000000e+00  7.71400000e-01\n")
    assert mb.read_preset(tmp_path, 1.8) == pytest.approx(0.7714)
    with pytest.raises(MeasureError):
        mb.read_preset(tmp_path / "none", 1.8)
    for text in ("1.8 abc\n", "1.8 0.77\n1.8 0.78\n", "1.8 1.75\n", "1.8\n"):
        (tmp_path / "preset.txt").write_text(text)
        with pytest.raises(MeasureError):
            mb.read_preset(tmp_path, 1.8)


def test_lock_band_points_span_the_supply_and_hold_the_preset():
    pts = mb.lock_band_points(1.8, 0.7714)
    assert pts[0] == 0.0 and pts[-1] == 1.8 and 0.7714 in pts and 0.9 not in pts and len(pts) >= 9
    assert np.all(np.diff(pts) > 0)


def write_pump(folder, v, iu, idn, io, f=(1e6, 2e6), c=0.1e-12):
    folder.mkdir(parents=True, exist_ok=True)
    rows = np.column_stack([v, -iu, v, idn, v, -io])
    np.savetxt(folder / "pump_dc.txt", rows)
    f = np.asarray(f)
    np.savetxt(folder / "pump_ac.txt", np.column_stack([f, 2 * np.pi * f * c]))


def test_read_pump_signs(tmp_path):
    v = np.linspace(0, 1.8, 37)
    write_pump(tmp_path, v, np.full(37, 300e-6), np.full(37, 290e-6), np.full(37, 1e-9))
    vv, iu, idn, il, c = mb.read_pump(tmp_path, 1.8)
    assert iu[5] == pytest.approx(300e-6) and idn[5] == pytest.approx(290e-6) and il[5] == pytest.approx(1e-9)
    assert c == pytest.approx(0.1e-12)


def test_read_pump_fails_on_missing_or_garbled(tmp_path):
    with pytest.raises(MeasureError):
        mb.read_pump(tmp_path, 1.8)
    v = np.linspace(0, 1.0, 21)      # does not reach vdd
    write_pump(tmp_path, v, np.full(21, 3e-4), np.full(21, 3e-4), np.zeros(21))
    with pytest.raises(MeasureError):
        mb.read_pump(tmp_path, 1.8)
    (tmp_path / "pump_dc.txt").write_text("0 1 2\nnot numbers\n")
    with pytest.raises(MeasureError):
        mb.read_pump(tmp_path, 1.8)


def test_read_slew_known_capacitance(tmp_path):
    pts = mb.slew_points(1.8)
    t = np.linspace(0, 6.5e-9, 651)
    cols = [t]
    c_up, c_dn = 0.5e-12, 0.2e-12
    for _ in pts:
        cols.append(np.full(t.size, -(300e-6 - c_up * mb.SLEW_RATE)))  # UP sources: i(vm) negative
        cols.append(np.full(t.size, 300e-6 - c_dn * mb.SLEW_RATE))
    np.savetxt(tmp_path / "slew.txt", np.column_stack(cols))
    v_dc = np.linspace(0, 1.8, 5)
    v, cu, cd = mb.read_slew(tmp_path, 1.8, v_dc, np.full(5, 300e-6), np.full(5, 300e-6))
    assert cu == pytest.approx(np.full(pts.size, c_up), rel=1e-6)
    assert cd == pytest.approx(np.full(pts.size, c_dn), rel=1e-6)
    with pytest.raises(MeasureError):
        mb.read_slew(tmp_path / "none", 1.8, v_dc, np.full(5, 300e-6), np.full(5, 300e-6))


def test_read_pfd_reset_and_cut(tmp_path):
    vdd = 1.8
    t = np.arange(0, 26e-9, 5e-12)

    def pulse(a, b):
        return np.where((t >= a) & (t < b), vdd, 0.0)

    ref = pulse(5e-9, 9e-9) + pulse(15e-9, 19e-9)
    div = pulse(5.3e-9, 9.3e-9) + pulse(18e-9, 22e-9)
    # pair 1: UP 5.0 .. 5.5, DN 5.3 .. 5.5 (200 ps reset); pair 2: UP cut after 1.05 ns, DN 18.0 .. 18.2
    up = pulse(5e-9, 5.5e-9) + pulse(15e-9, 16.05e-9)
    dn = pulse(5.3e-9, 5.5e-9) + pulse(18e-9, 18.2e-9)
    np.savetxt(tmp_path / "pfd.txt", np.column_stack([t, ref, div, up, dn]))
    t_reset, t_cut = mb.read_pfd(tmp_path, vdd)
    assert t_reset == pytest.approx(200e-12, abs=6e-12)
    assert t_cut == pytest.approx(1.05e-9, abs=6e-12)
    # not cut: the UP pulse runs to the divider's edge, which must fail
    up2 = pulse(5e-9, 5.5e-9) + pulse(15e-9, 18.2e-9)
    np.savetxt(tmp_path / "pfd.txt", np.column_stack([t, ref, div, up2, dn]))
    with pytest.raises(MeasureError):
        mb.read_pfd(tmp_path, vdd)


def test_tank_wire_loads_from_the_level_above():
    text = "\n".join(f"cw_t{k}{s} t{k}{s} vss {k + 2}f" for k in range(4) for s in "pn") + "\ncw_ck0 ck0 vss 3f\n"
    lines = osc.tank_wire_loads(text)
    assert len(lines) == 8 and "cw_t2n t2n 0 4f" in lines
    with pytest.raises(osc.OscError):
        osc.tank_wire_loads(text.replace("cw_t3n t3n vss 5f", ""))
    with pytest.raises(osc.OscError):
        osc.tank_wire_loads(text.replace("cw_t3n t3n", "cw_t3n t3p"))


class FakeCorner:
    name = "tt"
    vdd = 1.8
    header = Path("/nonexistent/header.spice")
    netlist = Path("/nonexistent/netlist.spice")


def test_tuning_deck_counts_the_wire_loads_once():
    obin = ".subckt lecor_obin vdd vss ip in ib cp cn\nXM1 cn ip vss vss n w=1 l=1\n.ends\n"
    deck = mb.tuning_deck(FakeCorner, 7, 0.77, obin)
    pll = (ROOT / "analog/lecor_pll.spice").read_text()
    for line in osc.tank_wire_loads(pll):
        name, node = line.split()[:2]
        assert sum(1 for x in deck.splitlines() if x.split()[:2] == [name, node]) == 1
    assert sum(1 for x in deck.splitlines() if x.lower().startswith("cw_t")) == 8


@pytest.mark.parametrize("vdd", [1.71, 1.8, 1.89])
def test_pump_sweep_ends_at_vdd(vdd):
    class C(FakeCorner):
        pass
    C.vdd = vdd
    line = next(x for x in mb.pump_deck(C).splitlines() if x.startswith("dc vv"))
    start, stop, step = (float(x) for x in line.split()[2:5])
    n = round(vdd / step)
    # the last point, n steps up, is vdd itself; the stop lies beyond it and short of the next
    assert start == 0 and n * step == pytest.approx(vdd, abs=1e-9) and vdd < stop < vdd + step


def test_bisect_bands_picks_as_the_full_scan_does_with_fewer_runs():
    f = 3.5e9 - 37e6 * np.arange(16)            # falls as the code rises
    for target in (3.2e9, 3.21e9, 3.19e9, 3.5e9, 3.5e9 - 37e6 * 15):
        runs = []
        pick, seen = mb.bisect_bands(lambda b: runs.append(b) or f[b], f_target=target)
        assert pick == mb.search_pick(f, f_target=target)
        assert len(runs) <= 6 and set(seen) == set(runs)


def test_bisect_bands_takes_the_nearer_of_the_pair_either_way():
    f = np.array([3.5e9 - 40e6 * b for b in range(16)])
    lo = 7                                       # bands 7 and 8 bracket the target
    assert mb.bisect_bands(lambda b: f[b], f_target=f[lo] - 10e6)[0] == lo
    assert mb.bisect_bands(lambda b: f[b], f_target=f[lo] - 30e6)[0] == lo + 1


def test_bisect_bands_fails_beyond_the_end_bands():
    f = 3.5e9 - 37e6 * np.arange(16)
    with pytest.raises(MeasureError):
        mb.bisect_bands(lambda b: f[b], f_target=3.6e9)
    with pytest.raises(MeasureError):
        mb.bisect_bands(lambda b: f[b], f_target=2.9e9)


def test_tunings_deck_is_each_tuning_deck_in_one_run():
    obin = ".subckt lecor_obin vdd vss ip in ib cp cn\nXM1 cn ip vss vss n w=1 l=1\n.ends\n"
    pts = [("tune_b07_0.770", 7, 0.77), ("tune_b09_0.770", 9, 0.77), ("tune_b07_1.450", 7, 1.45)]
    deck = mb.tunings_deck(FakeCorner, pts, obin)
    single = mb.tuning_deck(FakeCorner, 7, 0.77, obin)
    head, ctl = deck.split(".control")
    assert head.split("\n", 1)[1] == single.split(".control")[0].split("\n", 1)[1]
    ctl = ctl.splitlines()
    tran = mb.tuning_control().splitlines()[0]
    assert tran.split()[2] == f"{mb.T_TUNE:.4g}" and [x for x in ctl if x.startswith("tran")] == [tran] * 3
    assert [x.split()[1] for x in ctl if x.startswith("wrdata")] == [f"{n}.dat" for n, _, _ in pts]
    assert ctl.count("reset") == 2
    # the second point changes the band alone, the third vctrl alone
    second = ctl[ctl.index("reset"):ctl.index(tran, ctl.index("reset"))]
    third = ctl[ctl.index("reset", ctl.index("reset") + 1):]
    assert any(x.startswith("alter @vb3[dc]") for x in second) and not any("@vctrl" in x for x in second)
    assert "alter @vctrl[dc] = 14500 * 1e-4" in third and not any("@vb" in x for x in third)
