import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import osc  # noqa: E402
from lecor_meas import MeasureError  # noqa: E402


# overlap

def test_overlap_known_answer():
    # band 0 spans 3.40..3.50, band 1 spans 3.36..3.45: overlap 3.45 - 3.40 = 50 MHz of a 100 MHz span
    assert osc.overlap_pct([3.40e9, 3.36e9], [3.50e9, 3.45e9]) == pytest.approx(50.0)


def test_overlap_picks_the_worst_pair_in_either_order():
    f_bot = np.array([3.40e9, 3.36e9, 3.29e9])
    f_top = np.array([3.50e9, 3.45e9, 3.38e9])   # pair 0-1: 50 %, pair 1-2: 20 MHz of 90 = 22.2 %
    assert osc.overlap_pct(f_bot, f_top) == pytest.approx(100 * 0.02 / 0.09)
    f_bot2 = np.array([3.40e9, 3.39e9, 3.33e9])
    f_top2 = np.array([3.50e9, 3.42e9, 3.42e9])  # now pair 0-1 is worst: 20 MHz of 100
    assert osc.overlap_pct(f_bot2, f_top2) == pytest.approx(20.0)


def test_overlap_gap_is_negative():
    assert osc.overlap_pct([3.40e9, 3.30e9], [3.50e9, 3.38e9]) < 0


@pytest.mark.parametrize("f_bot,f_top", [
    ([3.4e9], [3.5e9]),                         # one band
    ([3.4e9, 3.3e9], [3.5e9]),                  # unequal lengths
    ([3.4e9, math.nan], [3.5e9, 3.45e9]),       # garbled
    ([3.5e9, 3.3e9], [3.4e9, 3.45e9]),          # a band that falls with vctrl
])
def test_overlap_bad_input_fails(f_bot, f_top):
    with pytest.raises(MeasureError):
        osc.overlap_pct(f_bot, f_top)


# lock point

def test_crossing_known_answer():
    v = np.linspace(0.35, 1.45, 12)
    f = 3.1e9 + 75e6 * v
    vx, slope = osc.crossing_on_curve(v, f, 3.2e9)
    assert vx == pytest.approx(0.1e9 / 75e6, abs=1e-6)
    assert slope == pytest.approx(75e6, rel=1e-6)


def test_crossing_misses_and_garbage():
    v = np.linspace(0.35, 1.45, 12)
    assert osc.crossing_on_curve(v, 3.0e9 + 50e6 * v, 3.2e9) is None
    with pytest.raises(MeasureError):
        osc.crossing_on_curve(v[:2], v[:2], 3.2e9)
    with pytest.raises(MeasureError):
        osc.crossing_on_curve(v, v[:-1], 3.2e9)


def test_lock_candidates_nearest_centre_first():
    f_bot = [3.30e9, 3.12e9, 3.10e9]
    f_top = [3.40e9, 3.22e9, 3.30e9]
    # band 0 misses; band 1 crosses at 0.35 + 0.8*1.1 = 1.23; band 2 at 0.35 + 0.5*1.1 = 0.9 (the centre)
    assert osc.lock_candidates(f_bot, f_top, 0.35, 1.45) == [2, 1]
    assert osc.lock_candidates(f_bot[::-1], f_top[::-1], 0.35, 1.45) == [0, 1]
    with pytest.raises(MeasureError):
        osc.lock_candidates([3.3e9], [3.4e9], 0.35, 1.45)


# waveforms

def tank_waves(f, amp, t_end, tstep=6.25e-12, lag_deg=45.0):
    t = np.arange(0, t_end, tstep)
    ph = 2 * math.pi * f * t
    w = {
        "t0p": 1.8 + amp / 2 * np.sin(ph), "t0n": 1.8 - amp / 2 * np.sin(ph),
        "t1p": 1.8 + amp / 2 * np.sin(ph - math.radians(lag_deg)),
        "t1n": 1.8 - amp / 2 * np.sin(ph - math.radians(lag_deg)),
        # cgp0 leads tp1 by 45 degrees
        "cgp0": 1.24 + 0.2 * np.sin(ph - math.radians(lag_deg) + math.radians(45)),
    }
    return t, w


def test_end_point_known_answer():
    t, w = tank_waves(3.2e9, 0.8, osc.T_END)
    w["vctrl"] = np.full_like(t, 0.35)
    w["ivctrl"] = np.zeros_like(t)
    f, amp = osc.end_point(t, w)
    assert f == pytest.approx(3.2e9, rel=2e-4)
    assert amp == pytest.approx(0.8, rel=2e-3)
    t2, w2 = tank_waves(2.9e9, 0.4, osc.T_END)   # the bottom of the range, half the swing
    w2["vctrl"] = w2["ivctrl"] = np.zeros_like(t2)
    f2, amp2 = osc.end_point(t2, w2)
    assert f2 == pytest.approx(2.9e9, rel=2e-4)
    assert amp2 == pytest.approx(0.4, rel=2e-3)


def test_end_point_dead_or_short_fails():
    t, w = tank_waves(3.2e9, 0.01, osc.T_END)
    w["vctrl"] = w["ivctrl"] = np.zeros_like(t)
    with pytest.raises(MeasureError):
        osc.end_point(t, w)
    t, w = tank_waves(3.2e9, 0.8, osc.T_END / 2)
    w["vctrl"] = w["ivctrl"] = np.zeros_like(t)
    with pytest.raises(MeasureError):
        osc.end_point(t, w)


def ramp_waves(c_f, sign=1.0, f0=3.1e9, kv=80e6, v0=0.35, v1=1.45):
    """A ramp run: frequency rising kv Hz/V with vctrl, the source delivering c_f * dv/dt."""
    tstop = osc.T_HOLD0 + osc.T_RAMP + osc.T_HOLD1
    t = np.arange(0, tstop, 6.25e-12)
    v = np.interp(t, [0, osc.T_HOLD0, osc.T_HOLD0 + osc.T_RAMP, tstop], [v0, v0, v1, v1])
    fr = f0 + kv * v
    ph = 2 * math.pi * np.cumsum(fr) * 6.25e-12
    rate = np.gradient(v, t)
    w = {"t0p": 1.8 + 0.4 * np.sin(ph), "t0n": 1.8 - 0.4 * np.sin(ph),
         "t1p": 1.8 + 0.4 * np.sin(ph - math.pi / 4), "t1n": 1.8 - 0.4 * np.sin(ph - math.pi / 4),
         "cgp0": 1.24 + 0.2 * np.sin(ph), "vctrl": v, "ivctrl": -sign * c_f * rate}
    return t, w


def test_ramp_curve_known_answer():
    t, w = ramp_waves(1.2e-12)
    cv = osc.ramp_curve(t, w, 0.35, 1.45)
    assert np.allclose(cv["c"], 1.2e-12, rtol=0.02)
    vx, slope, c = osc.lock_from_curve(cv, 3.2e9)
    assert vx == pytest.approx(0.1e9 / 80e6, abs=0.01)
    assert slope == pytest.approx(80e6, rel=0.03)
    assert c == pytest.approx(1.2e-12, rel=0.02)
    assert cv["lag"] == pytest.approx(45.0, abs=0.5)
    assert cv["lead"] == pytest.approx(45.0, abs=0.5)


def test_ramp_curve_wrong_sign_or_short_fails():
    t, w = ramp_waves(1.2e-12, sign=-1.0)
    with pytest.raises(MeasureError):
        osc.ramp_curve(t, w, 0.35, 1.45)
    t, w = ramp_waves(1.2e-12)
    m = t < osc.T_HOLD0 + osc.T_RAMP / 2
    with pytest.raises(MeasureError):
        osc.ramp_curve(t[m], {k: x[m] for k, x in w.items()}, 0.35, 1.45)


# oxide stress

def test_vox_picks_the_largest_in_either_order():
    t = np.linspace(0, 1e-9, 200)
    s = np.sin(2 * math.pi * 3.2e9 * t)
    waves = {"a.g": 1.2 + 0.6 * s, "a.d": 1.8 - 0.7 * s, "a.s": np.full_like(t, 0.5), "b.g": 1.0 + 0.2 * s}
    d1 = ("a.m1", "a.d", "a.g", "a.s", "0")      # Vgd peaks at (1.2 - 1.8) - 1.3 = -1.9 -> 1.9
    d2 = ("b.m2", "vdd", "b.g", "0", "0")        # Vgs 1.2, Vgd -0.8 - 0.2...: well under
    waves["vdd"] = np.full_like(t, 1.8)
    for devs in ([d1, d2], [d2, d1]):
        v, name, kind = osc.vox_from_waves(devs, waves)
        assert name == "a.m1" and kind == "gd"
        assert v == pytest.approx(1.9, abs=0.01)


def test_vox_missing_node_fails():
    with pytest.raises(MeasureError):
        osc.vox_from_waves([("m", "d", "g", "s", "0")], {"d": np.zeros(3), "g": np.zeros(3)})
    with pytest.raises(MeasureError):
        osc.vox_from_waves([], {})


def test_flatten_names_nested_nodes():
    text = """
.subckt leaf a b vss
XM1 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XR1 g vss vss sky130_fd_pr__res_high_po_0p35 l=1
.ends leaf
.subckt top p q vss
Xl1 p mid vss leaf
Xl2 mid q vss leaf
.ends top
"""
    subs = osc.subckt_bodies(text)
    devs = osc.flatten_mos(subs, "top", "xt", {"p": "n1", "q": "n2", "vss": "0"})
    assert devs == [("xt.xl1.xm1", "n1", "xt.xl1.g", "xt.mid", "0"),
                    ("xt.xl2.xm1", "xt.mid", "xt.xl2.g", "n2", "0")]


def test_obuf_placeholder_detected():
    assert not osc.obuf_is_real(".subckt lecor_obuf vdd vss ip in en ib ck out\n.ends lecor_obuf\n")
    assert osc.obuf_is_real(".subckt lecor_obuf vdd vss ip in en ib ck out\nXM1 ck ip vss vss n w=1 l=1\n.ends\n")


# loads on the tank nodes

OBIN = ".subckt lecor_obin vdd vss ip in ib cp cn\nXM1 cn ip vss vss n w=1 l=1\n.ends\n"
OBUF = ".subckt lecor_obuf vdd vss ip in en ib ck out\nXM1 ck ip vss vss n w=1 l=1\n.ends\n"
TANKS = ["t0p", "t1p", "t2p", "t3p", "t0n", "t1n", "t2n", "t3n"]


class FakeCorner:
    vdd = 1.8


def tank_loads(body):
    """{tank node: [(cell, 'ip' or 'in', instance)]} from the body's lecor_obin and lecor_obuf lines."""
    loads = {n: [] for n in TANKS}
    for line in body.splitlines():
        tok = line.split("$")[0].split()
        if tok and tok[-1] in ("lecor_obin", "lecor_obuf"):
            loads[tok[3]].append((tok[-1], "ip", tok[0]))
            loads[tok[4]].append((tok[-1], "in", tok[0]))
    return loads


def test_every_tank_node_carries_two_input_stages():
    body = osc.osc_body(FakeCorner, 8, "0.9", netlist_text=OBIN)
    loads = tank_loads(body)
    assert all(sorted(s for _, s, _ in v) == ["in", "ip"] for v in loads.values())
    assert all(c == "lecor_obin" for v in loads.values() for c, _, _ in v)
    # load k takes phase k and its opposite: t0p is the ip of load 0 and the in of load 4
    assert ("lecor_obin", "ip", "Xin0") in loads["t0p"] and ("lecor_obin", "in", "Xin4") in loads["t0p"]


def test_whole_buffers_where_asked():
    body = osc.osc_body(FakeCorner, 8, "0.9", netlist_text=OBIN + OBUF, buffers=(2, 5))
    loads = tank_loads(body)
    assert ("lecor_obuf", "ip", "Xbuf2") in loads["t2p"] and ("lecor_obuf", "in", "Xbuf2") in loads["t2n"]
    assert ("lecor_obuf", "ip", "Xbuf5") in loads["t1n"] and ("lecor_obuf", "in", "Xbuf5") in loads["t1p"]
    assert sum(c == "lecor_obuf" for v in loads.values() for c, _, _ in v) == 4
    assert all(len(v) == 2 for v in loads.values())


@pytest.mark.parametrize("netlist,buffers", [
    (OBUF, ()),                 # no input stage in the netlist
    (OBIN, (0,)),               # a whole buffer asked for, none in the netlist
    (OBIN + OBUF, (8,)),        # no such phase
])
def test_loads_missing_cell_fails(netlist, buffers):
    with pytest.raises(osc.OscError):
        osc.osc_body(FakeCorner, 8, "0.9", netlist_text=netlist, buffers=buffers)


# band ends in one run

@pytest.mark.parametrize("text,expr", [
    ("1.4500", "14500 * 1e-4"),     # the netlist reads 1.4500000000000002, alter's own 1.4500 one bit lower
    ("0.3500", "3500 * 1e-4"),
    ("1.8", "18 * 1e-1"),
    ("0", "0"),
    ("4.571e-11", "4571 * 1e-14"),
    ("-0.05", "-5 * 1e-2"),
    ("25", "25"),
])
def test_netlist_number_known_answer(text, expr):
    assert osc.netlist_number(text) == expr


@pytest.mark.parametrize("text", ["1k", "pulse(0", "", ".", "1.23456789012345678"])
def test_netlist_number_bad_input_fails(text):
    with pytest.raises(osc.OscError):
        osc.netlist_number(text)


def test_alter_lines_only_changed_sources():
    base = osc.osc_body(FakeCorner, 0, "0.3500", netlist_text=OBIN)
    body = osc.osc_body(FakeCorner, 5, "1.4500", netlist_text=OBIN)
    alters = osc.alter_lines(base, body)
    assert "alter @vctrl[dc] = 14500 * 1e-4" in alters
    assert "alter @vb0[dc] = 18 * 1e-1" in alters and "alter @vb2[dc] = 18 * 1e-1" in alters
    assert not any(a.startswith(("alter @vb1", "alter @vb3", "alter @ikick0")) for a in alters)
    kick = next(x for x in body.splitlines() if x.startswith("ikick1"))
    assert f"alter @ikick1[pulse] = [ {kick.split('(')[1].rstrip(')')} ]" in alters
    assert osc.alter_lines(base, base) == []


@pytest.mark.parametrize("change", [
    lambda b: b.replace("cw_t0p t0p 0", "cw_t0p t0n 0"),          # a node, not a value
    lambda b: b.replace("vcs cpl_strong 0 0", "vcs cpl_strong 0 {vdd}"),  # an expression, not a number
    lambda b: b + "\nr9 t0p 0 1k",                                 # a device more
])
def test_alter_lines_other_changes_fail(change):
    base = osc.osc_body(FakeCorner, 3, "0.9000", netlist_text=OBIN)
    with pytest.raises(osc.OscError):
        osc.alter_lines(base, change(base))


class DeckCorner(FakeCorner):
    header = Path("/nonexistent/header.spice")
    netlist = Path("/nonexistent/netlist.spice")


def test_ends_deck_one_tran_a_point():
    pts = [("end_b00_0.350", 0, 0.35), ("end_b00_1.450", 0, 1.45), ("end_b07_0.350", 7, 0.35)]
    deck = osc.ends_deck(DeckCorner, pts, OBIN)
    single = osc.end_deck(DeckCorner, 0, 0.35, OBIN)
    ctl = deck.split(".control")[1].splitlines()
    assert deck.split(".control")[0].split("\n", 1)[1] == single.split(".control")[0].split("\n", 1)[1]
    assert [x for x in ctl if x.startswith("tran")] == [osc.end_control().splitlines()[0]] * 3
    assert [x.split()[1] for x in ctl if x.startswith("wrdata")] == [f"{n}.dat" for n, _, _ in pts]
    assert ctl.count("reset") == 2 and ctl.count("destroy all") == 3
    # each point's sources set after its reset and before its tran
    third = ctl[ctl.index("reset", ctl.index("reset") + 1):]
    assert "alter @vb0[dc] = 18 * 1e-1" in third[:third.index(osc.end_control().splitlines()[0])]


def test_shares_keep_order_and_split_evenly():
    assert osc.shares(list(range(32)), 2) == [list(range(16)), list(range(16, 32))]
    assert osc.shares([1, 2, 3, 4], 2) == [[1, 2], [3, 4]]
    assert osc.shares([5], 2) == [[5]] and osc.shares([], 2) == [] and osc.shares([1, 2], 0) == [[1, 2]]
    assert [len(p) for p in osc.shares(list(range(5)), 2)] == [2, 3]


def test_fresh_batch_names_the_run_and_clears_only_its_points_data(tmp_path):
    class Here:
        dir = tmp_path
    pts = [("end_b00_0.350", 0, 0.35), ("end_b07_1.450", 7, 1.45)]
    folder = tmp_path / "end_b00_0.350..b07_1.450"
    folder.mkdir()
    for n in ("end_b00_0.350", "end_b07_1.450", "other"):
        (folder / f"{n}.dat").write_text("stale")
    assert osc.fresh_batch(Here, pts, "end") == folder.name
    assert sorted(p.name for p in folder.iterdir()) == ["other.dat"]
    assert osc.fresh_batch(Here, pts[:1], "end") == "end_b00_0.350"
    with pytest.raises(Exception):
        osc.read_points(folder, pts)
