import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import vreg  # noqa: E402
from cpbias import worst  # noqa: E402
from lecor_meas import MeasureError  # noqa: E402
from lecor_sim import SimError  # noqa: E402

F = np.logspace(3, 10, 351)      # the bench's grid: 50 a decade


# supply rejection

def one_pole(f, a, fp):
    return a / (1 + 1j * np.asarray(f, float) / fp)


def test_psrr_known_answer():
    # 0.1 / |1 + j 10|: 20 + 10 log10(101) dB at 1 MHz
    assert vreg.psrr_at(F, one_pole(F, 0.1, 1e5), 1e6) == pytest.approx(20 + 10 * math.log10(101), abs=0.01)
    assert vreg.psrr_at(F, np.full(F.size, 0.01 + 0j), 1e6) == pytest.approx(40.0, abs=1e-9)


def test_psrr_sees_a_factor_of_two_and_the_sign():
    a = vreg.psrr_at(F, np.full(F.size, 0.01 + 0j), 1e6)
    b = vreg.psrr_at(F, np.full(F.size, 0.02 + 0j), 1e6)
    assert a - b == pytest.approx(20 * math.log10(2), abs=1e-9)
    # an output that moves more than the supply has negative rejection
    assert vreg.psrr_at(F, np.full(F.size, 2 + 0j), 1e6) == pytest.approx(-20 * math.log10(2), abs=1e-9)


def test_psrr_min_takes_the_worst_point():
    # a band-pass peak (Q 10) at 3 MHz lifts the output to 0.5: 6 dB there, 40 dB far from it
    w0 = 3e6
    s = 1j * F / w0
    h = 0.01 + 0.49 * (0.1 * s) / (1 + 0.1 * s + s * s)
    db, f = vreg.psrr_min(F, h, (1e4, 1e8))
    assert f == pytest.approx(w0, rel=0.05)
    assert db == pytest.approx(-20 * math.log10(0.5), abs=1.5)


@pytest.mark.parametrize("bad", ["outside", "nan", "unequal", "zero", "falling"])
def test_psrr_garbled_fails(bad):
    f, h, f0 = F.copy(), one_pole(F, 0.1, 1e5), 1e6
    if bad == "outside":
        f0 = 1e11
    elif bad == "nan":
        h[20] = np.nan
    elif bad == "unequal":
        h = h[:-1]
    elif bad == "zero":
        h[:] = 0
    else:
        f = f[::-1]
    with pytest.raises(MeasureError):
        vreg.psrr_at(f, h, f0)


def test_psrr_min_band_not_covered_fails():
    with pytest.raises(MeasureError):
        vreg.psrr_min(F[F < 5e7], one_pole(F[F < 5e7], 0.1, 1e5), (1e4, 1e8))


# dropout

def ideal_ldo(vdd, vnom, drop):
    return np.minimum(vnom, np.asarray(vdd) - drop)


@pytest.mark.parametrize("drop", [0.1, 0.2])
def test_dropout_known_answer(drop):
    vdd = np.arange(1.2, 1.95, 0.005)
    v = vreg.dropout(vdd, ideal_ldo(vdd, 1.45, drop), 1.45)
    # out of the 1 % band at vdd = 0.99 * 1.45 + drop, where vout = 0.99 * 1.45
    assert v == pytest.approx(drop, abs=1e-6)


def test_dropout_sweep_not_low_enough_or_never_within_fails():
    vdd = np.arange(1.7, 1.95, 0.005)
    with pytest.raises(MeasureError):
        vreg.dropout(vdd, ideal_ldo(vdd, 1.45, 0.1), 1.45)      # in regulation over the whole sweep
    vdd = np.arange(1.2, 1.95, 0.005)
    with pytest.raises(MeasureError):
        vreg.dropout(vdd, ideal_ldo(vdd, 1.45, 0.1) - 0.1, 1.45)   # never within 1 % of nominal


@pytest.mark.parametrize("bad", ["nan", "unequal", "falling", "nominal"])
def test_dropout_garbled_fails(bad):
    vdd = np.arange(1.2, 1.95, 0.005)
    vout, vnom = ideal_ldo(vdd, 1.45, 0.1), 1.45
    if bad == "nan":
        vout[5] = np.nan
    elif bad == "unequal":
        vout = vout[:-1]
    elif bad == "falling":
        vdd, vout = vdd[::-1], vout[::-1]
    else:
        vnom = float("nan")
    with pytest.raises(MeasureError):
        vreg.dropout(vdd, vout, vnom)


# settling

def first_order(tau, t0=20e-9, t_end=3e-6, n=3001, final=1.45):
    t = np.linspace(0, t_end, n)
    y = np.where(t < t0, 0.0, final * (1 - np.exp(-(t - t0) / tau)))
    return t, y


@pytest.mark.parametrize("tau", [50e-9, 100e-9])
def test_settle_known_answer(tau):
    t, y = first_order(tau)
    # within 1 % after tau ln(100)
    assert vreg.settle_time(t, y, 20e-9) == pytest.approx(tau * math.log(100), rel=0.01)


def test_settle_overshoot_counts():
    t = np.linspace(0, 3e-6, 3001)
    y = 1.45 * (1 + 0.1 * np.exp(-t / 100e-9))      # 10 % above, decaying
    assert vreg.settle_time(t, y, 0.0) == pytest.approx(100e-9 * math.log(10), rel=0.01)


@pytest.mark.parametrize("bad", ["ramp", "t0", "nan", "short", "already"])
def test_settle_garbled_or_unsettled_fails(bad):
    t, y = first_order(100e-9)
    t0 = 20e-9
    if bad == "ramp":
        y = t * 1e6                                  # never settles
    elif bad == "t0":
        t0 = 5e-6
    elif bad == "nan":
        y[100] = np.nan
    elif bad == "short":
        t, y = t[:5], y[:5]
    else:
        y = np.full(t.size, 1.45)
    with pytest.raises(MeasureError):
        vreg.settle_time(t, y, t0)


# start-up overshoot

def start_run(bump, tau=50e-9, t0=20e-9, t_end=3e-6, n=3001, final=1.45):
    """0 before t0, then final (1 + bump exp(-(t - t0) / tau)): a peak of 100 bump % just after t0."""
    t = np.linspace(0, t_end, n)
    y = np.where(t < t0, 0.0, final * (1 + bump * np.exp(-(t - t0) / tau)))
    return t, y


@pytest.mark.parametrize("bump", [0.04, 0.08])
def test_overshoot_known_answer(bump):
    t, y = start_run(bump)
    # t0 is on the grid: the whole bump
    assert vreg.overshoot_pct(t, y, 20e-9) == pytest.approx(100 * bump, rel=1e-3)


def test_overshoot_a_dip_or_a_rise_from_below_is_not_one():
    t, y = start_run(-0.1)                          # 10 % below, recovering
    assert abs(vreg.overshoot_pct(t, y, 20e-9)) < 0.01
    t, y = first_order(100e-9)
    assert 0 <= vreg.overshoot_pct(t, y, 20e-9) < 0.01


def test_overshoot_before_t0_does_not_count():
    t, y = start_run(0.02)
    y = np.where(t < 10e-9, 2.0, y)                 # 38 % high, but before t0
    assert vreg.overshoot_pct(t, y, 20e-9) == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("bad", ["ramp", "t0", "nan", "short", "unequal", "negative"])
def test_overshoot_garbled_or_unsettled_fails(bad):
    t, y = start_run(0.05)
    t0 = 20e-9
    if bad == "ramp":
        y = t * 1e6
    elif bad == "t0":
        t0 = 5e-6
    elif bad == "nan":
        y[200] = np.nan
    elif bad == "short":
        t, y = t[:5], y[:5]
    elif bad == "unequal":
        y = y[:-1]
    else:
        y = -y
    with pytest.raises(MeasureError):
        vreg.overshoot_pct(t, y, t0)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_overshoot_and_settling_both_orders(order):
    ov = [("step_no", 3.6), ("ramp_no", 3.9), ("step_full", 0.4), ("ramp_full", -0.1)]
    st = [("step_no", 0.13e-6), ("step_full", 0.24e-6), ("ramp_full", 0.2e-6)]
    if order:
        ov, st = ov[::-1], st[::-1]
    assert worst(dict(ov), "max") == ("ramp_no", 3.9)
    assert worst(dict(st), "max") == ("step_full", 0.24e-6)


def test_start_keys():
    assert vreg.start_keys() == ["step_no", "step_full", "ramp_no", "ramp_full"]


# margins and the worst

def test_wrapped_margin():
    assert vreg.wrapped_margin(376.0) == pytest.approx(16.0)
    assert vreg.wrapped_margin(190.0) == pytest.approx(-170.0)
    assert vreg.wrapped_margin(50.0) == pytest.approx(50.0)
    assert vreg.wrapped_margin(-10.0) == pytest.approx(-10.0)
    with pytest.raises(MeasureError):
        vreg.wrapped_margin(float("nan"))


@pytest.mark.parametrize("order", [0, 1])
def test_worst_margin_and_rejection_both_orders(order):
    pm = [(("1", "no"), 64.6), (("1", "light"), 51.5), (("2", "full"), 91.4)]
    ps = [("no", 35.8), ("full", 34.4), ("light", 36.1)]
    if order:
        pm, ps = pm[::-1], ps[::-1]
    assert worst(dict(pm), "min") == (("1", "light"), 51.5)
    assert worst(dict(ps), "min") == ("full", 34.4)


# the Tian probe's currents: a known loop

def tian_copies(a, ro, ri, way):
    """ngspice's view of the probe in a unilateral loop: an amplifier of gain -a (output resistance ro) on the
    driving side d, an input resistance ri on the load side l. Returns (v_d, v_l) of the voltage copy and i(vp)
    of the current copy; T = a ri / (ri + ro)."""
    out = []
    for vs, ij in ((1.0, 0.0), (0.0, 1.0)):
        vd, vl, ip = [], [], []
        for ak in np.atleast_1d(a):
            # unknowns v_d, v_l, i (through the source from its + node to its - node)
            if way == "f":      # + on d, injection into l
                m = [[1 / ro, ak / ro, 1], [0, -1 / ri, 1], [1, -1, 0]]
                rhs = [0, -ij, vs]
            else:               # + on l, injection into d
                m = [[1 / ro, ak / ro, -1], [0, -1 / ri, -1], [-1, 1, 0]]
                rhs = [ij, 0, vs]
            x = np.linalg.solve(np.array(m, complex), np.array(rhs, complex))
            vd.append(x[0]), vl.append(x[1]), ip.append(x[2])
        out.append((np.array(vd), np.array(vl), np.array(ip)))
    (vd, vl, _), (_, _, ip) = out
    return vd, vl, ip


@pytest.mark.parametrize("way", ["f", "r"])
def test_loop_gain_known_answer_both_ways(way):
    f = np.logspace(3, 9, 61)
    a = 300 / (1 + 1j * f / 1e5)
    ro, ri = 2e3, 8e3
    vd, vl, ip = tian_copies(a, ro, ri, way)
    ac = {"v(d_kv)": vd, "v(l_kv)": vl, "i(vp_ki)": ip}
    t = vreg.loop_gain(ac, "kv", "ki", way)
    assert np.allclose(t, a * ri / (ri + ro), rtol=1e-9)
    pm, fu = vreg.phase_margin(f, t)
    assert 85 < pm < 95
    # the other way's currents read as this way's give a wrong loop gain
    t_wrong = vreg.loop_gain(ac, "kv", "ki", "r" if way == "f" else "f")
    assert not np.allclose(t_wrong, a * ri / (ri + ro), rtol=1e-3)


# the cell with its loops broken

CELL_TEXT = """\
.subckt lecor_vreg_ota inp inn out nb nbx vdd vss mt=2 mx=1
XM5 t nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m={mt}
.ends lecor_vreg_ota
.subckt lecor_vreg vdd vss en vout vref_f mp=200 mcs=30
XA1 fb vr g1 ng vss vdd vss lecor_vreg_ota mt=8 $ 80 uA
XMP vout g1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 m={mp}
XA2 vrf ff g2 ng nbx vout vss lecor_vreg_ota mt=2 mx=8
XMN2 vout g2 vref_f vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5
.ends lecor_vreg
"""


def test_probed_cell_breaks_each_ota_output():
    text, nets = vreg.probed_cell(CELL_TEXT)
    assert nets == {"1": "g1", "2": "g2"}
    lines = text.splitlines()
    assert lines[0] == ".subckt lecor_vreg_probed vdd vss en vout vref_f brk_drv1 g1 brk_drv2 g2 mp=200 mcs=30"
    assert "XA1 fb vr brk_drv1 ng vss vdd vss lecor_vreg_ota mt=8" in lines
    assert "XA2 vrf ff brk_drv2 ng nbx vout vss lecor_vreg_ota mt=2 mx=8" in lines
    assert any(l.startswith("XMP vout g1 ") for l in lines)


def test_probed_cell_of_the_project_cell():
    _, nets = vreg.probed_cell((ROOT / "analog" / "lecor_vreg.spice").read_text())
    assert nets == {"1": "g1", "2": "g2"}


def test_probed_cell_six_port_ota():
    # the ota's node count is read from its own subckt: the cell before the start-up tail had six
    text = CELL_TEXT.replace("inp inn out nb nbx vdd vss", "inp inn out nb vdd vss")
    text = text.replace("g1 ng vss vdd vss", "g1 ng vdd vss").replace("g2 ng nbx vout vss", "g2 ng vout vss")
    _, nets = vreg.probed_cell(text)
    assert nets == {"1": "g1", "2": "g2"}


@pytest.mark.parametrize("bad", ["missing", "twice", "nodes", "port", "no_ota"])
def test_probed_cell_garbled_fails(bad):
    text = CELL_TEXT
    if bad == "missing":
        text = text.replace("XA2 vrf ff g2 ng nbx vout vss lecor_vreg_ota mt=2 mx=8\n", "")
    elif bad == "twice":
        text = text.replace("XMP ", "XA1 fb vr g1 ng vss vdd vss lecor_vreg_ota\nXMP ")
    elif bad == "nodes":
        text = text.replace("XA2 vrf ff g2 ng nbx vout vss", "XA2 vrf ff g2 ng vout vss")
    elif bad == "port":
        text = text.replace("vout vref_f mp", "vout vref_f g2 mp")
    else:
        text = text.replace(".subckt lecor_vreg_ota", ".subckt lecor_other_ota")
    with pytest.raises(SimError):
        vreg.probed_cell(text)


def test_probed_cell_no_cell_fails():
    with pytest.raises(SimError):
        vreg.probed_cell(CELL_TEXT.replace("lecor_vreg ", "lecor_other "))


def test_loads_decoupling_at_every_load():
    # the four tanks' ~0.4 pF MIM (lecor_tank's XCd5) on vout at no, light and full load; never on vref_f
    for load in vreg.LOADS:
        caps = [x for x in vreg.loads("k", load) if x.startswith("XCl_k ")]
        assert caps == ["XCl_k o_k 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 m=4 mult=4"]
    assert len(vreg.loads("k", "no")) == 1


def test_loads_currents():
    full, light = vreg.loads("k", "full"), vreg.loads("k", "light")
    assert len(full) == 3 and len(light) == 3
    assert "I = 0.017 *" in full[1] and "I = 0.0005 *" in light[1]
    assert full[2] == "Rl_k f_k 0 13000" and light[2] == "Rl_k f_k 0 13000"


def test_loads_unknown_fails():
    with pytest.raises(SimError):
        vreg.loads("k", "half")


# a figure the circuit does not have (NoValue) against a garbled input (MeasureError alone)

def no_value(fn, *args):
    with pytest.raises(vreg.NoValue):
        fn(*args)


def garbled(fn, *args):
    with pytest.raises(MeasureError) as e:
        fn(*args)
    assert not isinstance(e.value, vreg.NoValue)


def test_dropout_no_value_or_garbled():
    vdd = np.arange(1.2, 1.95, 0.005)
    no_value(vreg.dropout, vdd, ideal_ldo(vdd, 1.45, 0.1) - 0.1, 1.45)         # out of the band at the top
    no_value(vreg.dropout, vdd[vdd > 1.7], ideal_ldo(vdd[vdd > 1.7], 1.45, 0.1), 1.45)   # in band at the bottom
    no_value(vreg.dropout, vdd, ideal_ldo(vdd, 1.45, 0.1), -0.2)              # the rail not positive
    garbled(vreg.dropout, vdd, ideal_ldo(vdd, 1.45, 0.1)[:-1], 1.45)
    garbled(vreg.dropout, vdd, ideal_ldo(vdd, 1.45, 0.1), float("nan"))


def test_settle_and_overshoot_no_value_or_garbled():
    t, y = first_order(100e-9)
    for fn in (vreg.settle_time, vreg.overshoot_pct):
        no_value(fn, t, t * 1e6, 20e-9)                   # still rising at the end of the run
        garbled(fn, t, y, 5e-6)                           # t0 after the run
        garbled(fn, t[:5], y[:5], 20e-9)
        bad = y.copy()
        bad[100] = np.nan
        garbled(fn, t, bad, 20e-9)
    no_value(vreg.settle_time, t, np.full(t.size, 1.45), 20e-9)    # already settled at t0
    no_value(vreg.overshoot_pct, t, -y, 20e-9)                     # the final value not positive


# loop margins with no crossing

def two_pole(f, a0, p1, p2):
    s = 1j * np.asarray(f, float)
    return a0 / ((1 + s / p1) * (1 + s / p2))


@pytest.mark.parametrize("a0", [1e3, 2e3])
def test_loop_margin_known_answer(a0):
    p1, p2 = 1e4, 1e7
    # |t| = 1 where a0^2 = (1 + (fu/p1)^2)(1 + (fu/p2)^2); margin 180 - atan(fu/p1) - atan(fu/p2)
    x = np.logspace(5, 9, 400001)
    fu = x[np.argmin(np.abs(a0 ** 2 - (1 + (x / p1) ** 2) * (1 + (x / p2) ** 2)))]
    pm_true = 180 - math.degrees(math.atan(fu / p1) + math.atan(fu / p2))
    pm, u = vreg.loop_margin(F, two_pole(F, a0, p1, p2))
    assert pm == pytest.approx(pm_true, abs=0.3)
    assert u == pytest.approx(fu, rel=0.01)


def test_loop_margin_sees_a_factor_of_two_and_the_sign():
    pm1, u1 = vreg.loop_margin(F, two_pole(F, 1e3, 1e4, 1e7))
    pm2, u2 = vreg.loop_margin(F, two_pole(F, 2e3, 1e4, 1e7))
    assert pm1 - pm2 > 8 and u2 / u1 > 1.5       # 51.9 -> 38.7 deg, 7.86 -> 12.5 MHz
    no_value(vreg.loop_margin, F, -two_pole(F, 1e3, 1e4, 1e7))   # the same loop with its sign swapped


def test_loop_margin_no_crossing_says_why():
    with pytest.raises(vreg.NoValue, match="-20.0 dB at 1e\\+03 Hz"):
        vreg.loop_margin(F, two_pole(F, 0.1, 1e4, 1e7))          # below 1 from the grid's start
    with pytest.raises(vreg.NoValue, match="never falls to 1"):
        vreg.loop_margin(F, np.full(F.size, 100 + 0j))
    with pytest.raises(vreg.NoValue, match="not a negative-feedback loop"):
        vreg.loop_margin(F, -two_pole(F, 1e3, 1e4, 1e7))


@pytest.mark.parametrize("bad", ["nan", "unequal", "falling", "zero", "short"])
def test_loop_margin_garbled_fails(bad):
    f, t = F.copy(), two_pole(F, 1e3, 1e4, 1e7)
    if bad == "nan":
        t[30] = np.nan
    elif bad == "unequal":
        t = t[:-1]
    elif bad == "falling":
        f = f[::-1]
    elif bad == "zero":
        t[30] = 0
    else:
        f, t = f[:2], t[:2]
    garbled(vreg.loop_margin, f, t)


def test_loop_margins_keeps_the_loops_with_a_margin():
    good, none = two_pole(F, 1e3, 1e4, 1e7), two_pole(F, 0.1, 1e4, 1e7)
    other = two_pole(F, 2e3, 1e4, 1e7)
    pm, ugf, lacking, disagree = vreg.loop_margins(F, {("1", "no"): (good, good), ("2", "no"): (none, none),
                                                        ("1", "full"): (other, other * (1 + 1e-4))})
    assert set(pm) == set(ugf) == {("1", "no"), ("1", "full")}
    assert pm[("1", "no")] - pm[("1", "full")] > 8
    assert list(lacking) == [("2", "no")] and "not above 1" in lacking[("2", "no")]
    assert disagree < 0.01


def test_loop_margins_ways_disagreeing_fail():
    good, none = two_pole(F, 1e3, 1e4, 1e7), two_pole(F, 0.1, 1e4, 1e7)
    for a, b in ((good, none), (none, good), (good, two_pole(F, 1.2e3, 1e4, 1e7))):
        garbled(vreg.loop_margins, F, {("1", "no"): (a, b)})


# the figures printed, and those without a value

def test_figures_take_lack_and_worst(capsys):
    fig = vreg.Figures()
    assert fig.take("x_v", lambda: 1.5) == 1.5
    assert fig.take(["a_deg", "b_mhz"], vreg.loop_margin, F, two_pole(F, 0.1, 1e4, 1e7)) is None
    with pytest.raises(MeasureError):
        fig.take("c_v", vreg.loop_margin, F[:-1], two_pole(F, 1e3, 1e4, 1e7))
    for order in (0, 1):
        vals = [("no", 3.0), ("full", None), ("light", 1.0)]
        assert fig.worst("w_db", dict(vals[::-1] if order else vals), "min") == (None, None)
        vals = [("no", 3.0), ("full", 2.0), ("light", 4.0)]
        assert fig.worst("m_db", dict(vals[::-1] if order else vals), "min") == ("full", 2.0)
    fig.summary()
    out = capsys.readouterr().out.splitlines()
    assert out[0].startswith("# no value: a_deg, b_mhz: loop gain -20.0 dB")
    assert out[1] == "# no value: w_db: no value at full" and out[2] == "m_db = 2"
    assert out[-1] == "# figures without a value (4; their rows fail): a_deg, b_mhz, w_db, w_db"
    assert not any(l.startswith(("a_deg", "b_mhz", "w_db", "c_v")) for l in out)


# the report: the regulator's state is printed whatever its loop gains do

class FakeCorner:
    def __init__(self, folder):
        self.vdd, self.dir = 1.8, folder


def fake_runs(monkeypatch, a0):
    """The four runs' results, read as the bench reads them: an ideal regulator (1.45 V, 0.1 V dropout, first-order
    start-ups) whose loops all have the loop gain a0 / (1 + j f / 100 kHz), seen through the probe both ways."""
    vs = np.arange(1.2, 1.95 + 1e-9, 0.005)
    t, y = first_order(50e-9, t_end=6e-6, n=6001)
    tran = {f"{x}_{k}": y * (1 if x == "o" else 1.3 / 1.45) for k in vreg.start_keys() for x in ("o", "f")}
    a = a0 / (1 + 1j * F / 1e5)
    ac = {}
    for load in vreg.LOADS:
        for loop, _ in vreg.LOOPS:
            for way in ("f", "r"):
                vd, vl, ip = tian_copies(a, 2e3, 8e3, way)
                ac[f"v(d_{load}{loop}{way}v)"], ac[f"v(l_{load}{loop}{way}v)"] = vd, vl
                ac[f"i(vp_{load}{loop}{way}i)"] = ip
        ac[f"v(o_s{load})"] = np.full(F.size, 0.02 + 0j)      # 34 dB
        ac[f"v(f_s{load})"] = np.full(F.size, 0.004 + 0j)     # 48 dB
    dc = {"v(o_full)": 1.4577, "v(f_full)": 1.3009, "v(o_no)": 1.4812, "v(f_no)": 1.3114,
          "i(vdd_no)": -160e-6, "i(vdd_off)": -0.2e-6, "i(vdd_full)": -14.26e-3}

    def wrdata(path, names):
        if path.name == "sweep.txt":
            return vs, {"o": ideal_ldo(vs, 1.45, 0.1), "f": np.full(vs.size, 1.3)}
        return t, {n: tran[n] for n in names}

    monkeypatch.setattr(vreg, "read_print", lambda path, names: dc)
    monkeypatch.setattr(vreg, "read_wrdata", wrdata)
    monkeypatch.setattr(vreg, "read_ac", lambda path, vecs: (F, ac))


def figures_of(text):
    return {l.split(" = ")[0]: float(l.split(" = ")[1]) for l in text.splitlines() if " = " in l and l[0] != "#"}


def test_report_with_loops_that_cross(monkeypatch, capsys, tmp_path):
    fake_runs(monkeypatch, 300.0)
    fig = vreg.report(FakeCorner(tmp_path), {"1": "g1", "2": "g2"}, [], tmp_path, tmp_path, tmp_path, tmp_path)
    got = figures_of(capsys.readouterr().out)
    assert fig.lacking == []
    assert got["vout_v"] == 1.4577 and got["iq_ua"] == pytest.approx(160.0)
    assert got["dropout_v"] == pytest.approx(0.1, abs=1e-6)
    assert got["psrr_db"] == pytest.approx(20 * math.log10(50), abs=1e-3)
    assert got["psrr_ref_db"] == pytest.approx(20 * math.log10(250), abs=1e-3)
    assert got["settle_us"] == pytest.approx(0.05 * math.log(100), rel=0.01)
    # T = 240 / (1 + j f / 100 kHz): crossing at 24 MHz, margin 90.2 deg
    assert got["pm_deg"] == pytest.approx(90.24, abs=0.1) and got["ugf1_full_mhz"] == pytest.approx(24.0, rel=0.01)
    assert got["probe_ways_deg"] < 0.01


def test_report_with_loops_that_never_cross(monkeypatch, capsys, tmp_path):
    fake_runs(monkeypatch, 0.5)
    fig = vreg.report(FakeCorner(tmp_path), {"1": "g1", "2": "g2"}, [], tmp_path, tmp_path, tmp_path, tmp_path)
    out = capsys.readouterr().out
    got = figures_of(out)
    # the regulator's state is measured and printed all the same
    for name in ("vout_v", "vref_f_v", "iq_ua", "ioff_ua", "dropout_v", "vout_171_v", "psrr_db", "psrr_ref_db",
                 "overshoot_pct", "settle_us", "settle_ref_us"):
        assert name in got
    assert got["vout_v"] == 1.4577 and got["dropout_v"] == pytest.approx(0.1, abs=1e-6)
    # no margin, no ugf, no worst: said on '#' lines
    assert not any(k.startswith(("pm", "ugf", "probe_ways")) for k in got)
    assert "# no value: pm1_no_deg, ugf1_no_mhz: loop 1 at no load: loop gain -8.0 dB at 1e+03 Hz" in out
    assert "# no value: pm_deg: no value at loop 1 at no load" in out
    assert set(fig.lacking) >= {"pm_deg", "probe_ways_deg", "pm2_full_deg", "ugf2_full_mhz"}
    assert len(fig.lacking) == 2 * 6 + 2
