import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import cpbias  # noqa: E402
from lecor_meas import MeasureError  # noqa: E402
from lecor_sim import SimError  # noqa: E402

F = np.logspace(3, 10, 701)


def two_pole(f, a0, f1, f2):
    s = 2j * math.pi * np.asarray(f, float)
    return a0 / ((1 + s / (2 * math.pi * f1)) * (1 + s / (2 * math.pi * f2)))


def two_pole_pm(a0, f1, f2):
    """Exact unity-gain frequency and phase margin of a0 / ((1 + s/w1)(1 + s/w2))."""
    # (1 + x / f1^2)(1 + x / f2^2) = a0^2 with x = f^2
    a, b, c = 1 / (f1 * f2) ** 2, 1 / f1 ** 2 + 1 / f2 ** 2, 1 - a0 ** 2
    x = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    fu = math.sqrt(x)
    return 180 - math.degrees(math.atan(fu / f1) + math.atan(fu / f2)), fu


@pytest.mark.parametrize("f2", [2e6, 10e6, 40e6, 300e6])
def test_phase_margin_two_pole_known(f2):
    pm_true, fu_true = two_pole_pm(1e4, 1e3, f2)
    pm, fu = cpbias.phase_margin(F, two_pole(F, 1e4, 1e3, f2))
    assert pm == pytest.approx(pm_true, abs=1.0)
    assert fu == pytest.approx(fu_true, rel=0.01)


def test_phase_margin_sees_a_factor_of_two():
    pm1, _ = cpbias.phase_margin(F, two_pole(F, 1e4, 1e3, 10e6))
    pm2, _ = cpbias.phase_margin(F, two_pole(F, 2e4, 1e3, 10e6))
    assert pm1 - pm2 > 5


def test_phase_margin_takes_the_worst_crossing():
    # a resonance that lifts |t| above 1 again past the first crossing: its crossings have less margin
    s = 2j * math.pi * F
    w0 = 2 * math.pi * 50e6
    t = two_pole(F, 1e4, 1e3, 1e9) / (1 + s / (w0 * 20) + (s / w0) ** 2)
    pm, fu = cpbias.phase_margin(F, t)
    db = 20 * np.log10(np.abs(t))
    crossings = np.sum(np.signbit(db[:-1]) != np.signbit(db[1:]))
    assert crossings >= 3
    assert fu > 40e6 and pm < 30


def test_phase_margin_positive_feedback_fails():
    with pytest.raises(MeasureError):
        cpbias.phase_margin(F, -two_pole(F, 1e4, 1e3, 10e6))


def test_phase_margin_below_one_or_never_falling_fails():
    with pytest.raises(MeasureError):
        cpbias.phase_margin(F, two_pole(F, 0.5, 1e3, 10e6))
    with pytest.raises(MeasureError):
        cpbias.phase_margin(F[:100], two_pole(F[:100], 1e4, 1e6, 1e7))


@pytest.mark.parametrize("bad", ["nan", "short", "unequal", "falling"])
def test_phase_margin_garbled_fails(bad):
    f, t = F.copy(), two_pole(F, 1e4, 1e3, 10e6)
    if bad == "nan":
        t[10] = np.nan
    elif bad == "short":
        f, t = f[:2], t[:2]
    elif bad == "unequal":
        t = t[:-1]
    else:
        f = f[::-1]
    with pytest.raises(MeasureError):
        cpbias.phase_margin(f, t)


# a loop of two transconductors and RC nodes, broken between the driver side a and the load side b, with a
# capacitor bridging the break (bilateral), as ngspice would see it with the bench's probe

GM1, GM2, R1, C1, R2, C2, RB, CB, CF = 1e-3, 2e-3, 1e5, 1e-12, 1e4, 5e-12, 1e6, 2e-12, 0.3e-12


def probe_run(f, way, vinj, iinj):
    """(v(a), v(b), i(probe)) of the probe: way 'f' has + on a and injects into b, 'r' + on b, into a."""
    out = []
    for fk in f:
        s = 2j * math.pi * fk
        ya, yb, y1 = 1 / R2 + s * C2, 1 / RB + s * CB, 1 / R1 + s * C1
        # unknowns va, vb, vn1, ip (ip flows from the + node through the source to the - node)
        m = np.zeros((4, 4), complex)
        rhs = np.zeros(4, complex)
        m[0, :3] = [ya + s * CF, -s * CF, GM2]          # currents leaving a (gm2 v(n1) drawn out of a)
        m[1, :3] = [-s * CF, yb + s * CF, 0]            # leaving b
        m[2, :3] = [0, -GM1, y1]                        # n1: gm1 v(b) into n1
        plus, minus = (0, 1) if way == "f" else (1, 0)
        m[plus, 3] += 1
        m[minus, 3] -= 1
        rhs[minus] += iinj
        m[3, plus], m[3, minus], rhs[3] = 1, -1, vinj
        out.append(np.linalg.solve(m, rhs))
    out = np.array(out)
    return out[:, 0], out[:, 1], out[:, 3]


def return_ratio(f):
    s = 2j * math.pi * np.asarray(f, float)
    return GM2 / (1 / R2 + s * C2 + 1 / RB + s * CB) * GM1 / (1 / R1 + s * C1)


def probe_vectors(f, loop):
    ac = {}
    for way in "fr":
        va, vb, _ = probe_run(f, way, 1, 0)
        ac[f"v(d_l{loop}{way}v)"], ac[f"v(l_l{loop}{way}v)"] = va, vb
        ac[f"i(vp_l{loop}{way}i)"] = probe_run(f, way, 0, 1)[2]
    return ac


def test_tian_both_ways_round_give_the_return_ratio():
    f = np.logspace(3, 9, 61)
    ac = probe_vectors(f, "1")
    ac.update(probe_vectors(f, "2"))
    gains = cpbias.loop_gains(ac)
    want = return_ratio(f)
    for loop in "12":
        t_f, t_r = gains[loop]
        assert np.allclose(t_f, want, rtol=1e-6)
        assert np.allclose(t_r, want, rtol=1e-6)


def test_tian_voltage_injection_alone_is_not_the_loop_gain():
    # the check above is not trivial: the voltage injection's Tv alone misses by the loading at the break
    f = np.logspace(6, 8, 5)
    va, vb, _ = probe_run(f, "f", 1, 0)
    assert not np.allclose(-va / vb, return_ratio(f), rtol=0.05)


def test_tian_missing_or_garbled_fails():
    z = np.ones(5, complex)
    with pytest.raises(MeasureError):
        cpbias.tian_loop_gain(z, z * 0, z, z)
    with pytest.raises(MeasureError):
        cpbias.tian_loop_gain(z, z, z, z[:4])
    with pytest.raises(MeasureError):
        cpbias.tian_loop_gain(z, z * np.nan, z, z)
    with pytest.raises(KeyError):
        cpbias.loop_gains({})


# noise peak

FN = np.logspace(6, 9, 1501)   # the bench's grid: 500 a decade


def resonant(f, floor, f0, qp, qz):
    """floor x a pole pair over a zero pair at f0: 1 far from f0, exactly qp / qz at f0."""
    x = np.asarray(f, float) / f0
    return floor * np.abs((1 - x * x + 1j * x / qz) / (1 - x * x + 1j * x / qp))


def test_noise_peak_known():
    s = resonant(FN, 50e-12, 100e6, 40, 1)
    pk, fpk, floor = cpbias.noise_peak(FN, s)
    assert pk == pytest.approx(20 * math.log10(40), abs=0.05)
    assert fpk == pytest.approx(100e6, rel=1e-3)
    assert floor == pytest.approx(50e-12, rel=0.01)


def test_noise_peak_flat_is_zero_and_half_the_peak_reads_6_db_less():
    pk, _, _ = cpbias.noise_peak(FN, np.full(FN.size, 50e-12))
    assert pk == pytest.approx(0.0, abs=1e-9)
    a, _, _ = cpbias.noise_peak(FN, resonant(FN, 50e-12, 100e6, 40, 1))
    b, _, _ = cpbias.noise_peak(FN, resonant(FN, 50e-12, 100e6, 20, 1))
    assert a - b == pytest.approx(20 * math.log10(2), abs=0.1)


def test_noise_peak_coarse_grid_fails():
    f = np.logspace(6, 9, 151)   # 50 a decade would step over a Q of 60
    with pytest.raises(MeasureError):
        cpbias.noise_peak(f, resonant(f, 50e-12, 100e6, 60, 1))


@pytest.mark.parametrize("bad", ["short_band", "zero", "nan", "unequal", "falling"])
def test_noise_peak_garbled_fails(bad):
    f, s = FN.copy(), resonant(FN, 50e-12, 100e6, 40, 1)
    if bad == "short_band":
        f, s = f[200:], s[200:]      # starts above 1 MHz
    elif bad == "zero":
        s[5] = 0
    elif bad == "nan":
        s[5] = np.nan
    elif bad == "unequal":
        s = s[:-1]
    else:
        f = f[::-1]
    with pytest.raises(MeasureError):
        cpbias.noise_peak(f, s)


# worst of

def test_worst_both_orders():
    assert cpbias.worst({"a": 40.0, "b": 70.0}, "min") == ("a", 40.0)
    assert cpbias.worst({"b": 70.0, "a": 40.0}, "min") == ("a", 40.0)
    assert cpbias.worst({"a": 40.0, "b": 70.0}, "max") == ("b", 70.0)
    assert cpbias.worst({"b": 70.0, "a": 40.0}, "max") == ("b", 70.0)
    assert cpbias.worst({("1", "00"): 80.0, ("2", "11"): -3.0}, "min") == (("2", "11"), -3.0)


def test_worst_missing_fails():
    with pytest.raises(MeasureError):
        cpbias.worst({}, "min")
    with pytest.raises(MeasureError):
        cpbias.worst({"a": 1.0, "b": None}, "min")
    with pytest.raises(MeasureError):
        cpbias.worst({"a": 1.0, "b": float("nan")}, "max")
    with pytest.raises(MeasureError):
        cpbias.worst({"a": 1.0}, "mean")


# the cell with its loops broken

CELL = """* cells
.subckt lecor_cp_ota inp inn out nb vdd vss
XM1 a inp t vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
.ends lecor_cp_ota
.subckt lecor_cp vdd vss up upb dn dnb cp_en pre cp_code0 cp_code1 vctrl
XA1 x vmid pg nb vdd vss lecor_cp_ota
XMref x pg vdd vdd sky130_fd_pr__pfet_01v8 w=30
+ l=2
XA2 y vmid ng nb vdd vss lecor_cp_ota lt=4
XCng ng vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
.ends lecor_cp
"""


def test_probed_cell_breaks_each_ota_output():
    text, nets = cpbias.probed_cell(CELL)
    assert nets == {"1": "pg", "2": "ng"}
    lines = text.splitlines()
    assert lines[0].split()[-4:] == ["brk_drv1", "pg", "brk_drv2", "ng"]
    assert "XA1 x vmid brk_drv1 nb vdd vss lecor_cp_ota" in lines
    assert "XA2 y vmid brk_drv2 nb vdd vss lecor_cp_ota lt=4" in lines
    assert "XMref x pg vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2" in lines
    assert lines[-1] == ".ends lecor_cp_probed"


def test_probed_cell_missing_or_doubled_ota_fails():
    with pytest.raises(SimError):
        cpbias.probed_cell(CELL.replace("XA2 y vmid ng nb vdd vss lecor_cp_ota lt=4\n", ""))
    with pytest.raises(SimError):
        cpbias.probed_cell(CELL.replace("XCng", "XA1 y vmid ng nb vdd vss lecor_cp_ota\nXCng"))
    with pytest.raises(SimError):
        cpbias.probed_cell(CELL.replace(".ends lecor_cp\n", ""))
    with pytest.raises(SimError):
        cpbias.probed_cell(CELL.replace("XA1 x vmid pg nb vdd vss lecor_cp_ota", "XA1 x vmid pg nb vdd lecor_cp_ota"))


def test_read_print(tmp_path):
    p = tmp_path / "dc.txt"
    p.write_text("i(vu) = -2.97361e-04\ni(vd) = 2.965e-04\n")
    assert cpbias.read_print(p, ["i(vu)", "i(vd)"]) == {"i(vu)": -2.97361e-04, "i(vd)": 2.965e-04}
    with pytest.raises(MeasureError):
        cpbias.read_print(p, ["i(vu)", "i(vsi)"])
    p.write_text("i(vu) = -2.9x7e-04\n")
    with pytest.raises(MeasureError):
        cpbias.read_print(p, ["i(vu)"])
    with pytest.raises(MeasureError):
        cpbias.read_print(tmp_path / "none.txt", ["i(vu)"])


def test_pins_follow_the_code_bits():
    # cp_code1 cp_code0: "01" is cp_code0 high (300 uA at tt), "10" cp_code1 high
    assert cpbias.pins("01").split()[-2:] == ["hi", "0"]
    assert cpbias.pins("10").split()[-2:] == ["0", "hi"]
    with pytest.raises(SimError):
        cpbias.pins("2")
