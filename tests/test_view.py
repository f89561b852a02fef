import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "view"))
sys.path.insert(0, str(ROOT))
import gen_timing  # noqa: E402
import view  # noqa: E402

T = 10000.0           # reference period (ps)
P = 312.5             # 32 x 100 MHz (ps)


def ph_changes(t0, cycles, period=P, order=range(8)):
    """(t, 8-bit value) changes of eight ideal phases from t0: phase order[j] rises at t0 + j period / 8."""
    out, v = [], 0
    for c in range(cycles):
        for j in range(8):
            t = t0 + c * period + j * period / 8
            k = order[j]
            v |= 1 << k
            v &= ~(1 << ((k + 4) % 8))
            out.append((t, v))
    return out


def write_log(path, events, ref_ps=T, end=True, corner="tt"):
    lines = [f"corner {corner}", f"ref_ps {ref_ps:.6f}"]
    lines += [f"{t:.3f} {name} " + " ".join(str(x) for x in vals) for t, name, vals in events]
    if end:
        lines.append(f"{events[-1][0] + 1:.3f} end 0")
    path.write_text("\n".join(lines) + "\n")
    return path


# phases

def test_spacing_known_answer_and_a_late_phase():
    rises, _ = view.phase_edges(ph_changes(0.0, 20))
    ok, worst, n = view.spacing(rises, 0.0, 20 * P)
    assert ok and worst < 1e-9 and n >= 18
    # ph3 5 ps late: 5 / 312.5 x 360 = 5.76 degrees
    late = [(t + 5.0 if (v & 8) and not (old & 8) else t, v) for (t, v), (_, old) in
            zip(ph_changes(0.0, 20), [(0, 0)] + ph_changes(0.0, 20)[:-1])]
    rises, _ = view.phase_edges(sorted(late))
    ok, worst, _ = view.spacing(rises, 0.0, 20 * P)
    assert ok and worst == pytest.approx(5.76, abs=0.01)


def test_spacing_swapped_phases_fail_the_order():
    order = [0, 1, 2, 4, 3, 5, 6, 7]
    rises, _ = view.phase_edges(ph_changes(0.0, 10, order=order))
    ok, _, _ = view.spacing(rises, 0.0, 10 * P)
    assert not ok


def test_spacing_needs_cycles():
    rises, _ = view.phase_edges(ph_changes(0.0, 1))
    with pytest.raises(view.ViewError):
        view.spacing(rises, 0.0, P)


def test_freq_ratio_known_answer():
    rises, _ = view.phase_edges(ph_changes(0.0, 100))
    assert view.freq_ratio(rises[0], T, 0.0, 1e9) == pytest.approx(32.0, rel=1e-9)
    rises, _ = view.phase_edges(ph_changes(0.0, 100, period=2 * P))
    assert view.freq_ratio(rises[0], T, 0.0, 1e9) == pytest.approx(16.0, rel=1e-9)


def merge(edges):
    """(t, 8-bit value) changes from {phase: [(t, level)]}."""
    v, out = 0, []
    for t, k, level in sorted((t, k, lv) for k, e in edges.items() for t, lv in e):
        v = (v | 1 << k) if level else (v & ~(1 << k))
        out.append((t, v))
    return out


def test_narrowest_finds_a_runt_on_any_phase():
    ph0 = [(c * P + h * P / 2, 1 - h) for c in range(10) for h in (0, 1)]
    width, period = view.narrowest(*view.phase_edges(merge({0: ph0, 5: [(1000.0, 1), (1040.0, 0)]})))
    assert width == pytest.approx(40.0) and period == pytest.approx(P)
    width, _ = view.narrowest(*view.phase_edges(merge({0: ph0})))
    assert width == pytest.approx(P / 2)


def test_narrowest_unequal_pulses_both_orders():
    a = [(0.0, 1), (100.0, 0), (400.0, 1), (700.0, 0), (1000.0, 1)]       # ph0: 100 high, then 300 high
    b = [(0.0, 1), (300.0, 0), (400.0, 1), (500.0, 0), (1000.0, 1)]       # ph0: 300 high, then 100 high
    assert view.narrowest(*view.phase_edges(a))[0] == pytest.approx(100.0)
    assert view.narrowest(*view.phase_edges(b))[0] == pytest.approx(100.0)


# cold start, states

def test_coldstart_and_error_share():
    log = view.Log("tt", T, [(47000.0, "rst_n", (1,)), (15022000.0, "lock", (1,))], True)
    assert view.coldstart(log) == pytest.approx(14.975)
    assert view.err_pct(14.975, 14.975) == 0.0
    assert view.err_pct(16.355, 14.975) == pytest.approx(9.2154, abs=1e-3)
    assert view.err_pct(13.595, 14.975) == pytest.approx(9.2154, abs=1e-3)
    with pytest.raises(view.ViewError):
        view.err_pct(14.975, 0.0)


def test_coldstart_without_lock_fails():
    log = view.Log("tt", T, [(47000.0, "rst_n", (1,)), (15022000.0, "lock", (0,))], True)
    with pytest.raises(view.ViewError):
        view.coldstart(log)


def test_compare_states_gap_both_orders():
    a = [(0.025, 1), (0.345, 2), (1.725, 3)]
    b = [(0.025, 1), (0.355, 2), (1.725, 3)]
    assert view.compare_states(a, b) == (True, pytest.approx(0.01))
    assert view.compare_states(b, a) == (True, pytest.approx(0.01))
    assert view.compare_states(a, [(0.025, 1), (0.345, 2), (1.725, 4)])[0] is False


# the log

def test_read_log_round_trip(tmp_path):
    p = write_log(tmp_path / "v.log", [(47000.0, "rst_n", (1,)), (100.0e3, "reg", (4, 6)),
                                       (2e5, "f_osc", (3.2e9,))])
    log = view.read_log(p)
    assert log.ref_ps == T and log.ended and log.first("reg") == 100.0e3


@pytest.mark.parametrize("text", [
    "", "corner tt\nref_ps 10000\n",
    "corner tt\nref_ps ten\n1 lock 1\n2 end 0\n",
    "corner tt\nref_ps 10000\n1 lock x\n2 end 0\n",
    "corner tt\nref_ps 10000\n1 lock\n2 end 0\n",
    "corner tt\nref_ps 10000\n5 lock 1\n2 lor 1\n6 end 0\n",
    "corner tt\nref_ps 10000\n1 lock 1\n2 lor 1\n",
    "ref_ps 10000\n1 lock 1\n2 end 0\n",
])
def test_read_log_garbled_or_unfinished_fails(tmp_path, text):
    p = tmp_path / "v.log"
    p.write_text(text)
    with pytest.raises(view.ViewError):
        view.read_log(p)


def test_read_log_missing_fails(tmp_path):
    with pytest.raises(view.ViewError):
        view.read_log(tmp_path / "none.log")


def loss_events(lor_at=95e3, late_edge=False, search=False, drift=1e5):
    """Lock at 15.022 us, the reference stopped at 15.362 us and back 1 us later, relock at 20 us (ps)."""
    t_stop, t_back = 15362e3, 16362e3
    ev = [(47000.0, "rst_n", (1,)), (15022e3, "lock", (1,))]
    ev += [(t, "ph", (v,)) for t, v in ph_changes(15022e3, 20)]
    ev += [(t_stop, "ref_stop", (1536,)), (t_stop - 5e3, "f_osc", (3.2e9,))]
    t_lor = t_stop + lor_at
    ev += [(t_lor, "lor", (1,)), (t_lor, "lock", (0,))]
    last = ph_changes(15022e3, 20)[-1][0]
    ev += [(last + P / 8 * j, "ph", ((0xF0 << j) & 0xF0,)) for j in range(1, 5)]
    if late_edge:
        ev += [(t_lor + 5000.0, "ph", (1,)), (t_lor + 5200.0, "ph", (0,))]
    ev += [(t_back - 5e3, "f_osc", (3.2e9 + drift,)), (t_back, "ref_return", (1636,))]
    ev += [(t_back + 20e3, "state", (6 if search else 10,)), (t_back + 700e3, "state", (8,))]
    ev += [(20e6, "state", (9,)), (20e6, "lock", (1,))]
    ev += [(t, "ph", (v,)) for t, v in ph_changes(20e6 + 10.0, 20)]
    ev += [(15037e3, "reg", (4, 6)), (20.1e6, "reg", (4, 6))]
    return sorted(ev, key=lambda e: e[0])


def test_reference_loss_good():
    log = view.Log("tt", T, loss_events(), True)
    d, bad = view.reference_loss(log, 8)
    assert not bad
    assert d["lor_delay_ns"] == pytest.approx(95.0)
    assert d["relock_us"] == pytest.approx(3.638)
    assert d["drift_ppm"] == pytest.approx(31.25)


@pytest.mark.parametrize("kw", [dict(lor_at=125e3), dict(late_edge=True), dict(search=True), dict(drift=4e6)])
def test_reference_loss_faults(kw):
    log = view.Log("tt", T, loss_events(**kw), True)
    _, bad = view.reference_loss(log, 8)
    assert bad


def test_rtl_parameter_reads_the_count(tmp_path):
    assert view.rtl_parameter("N_LOST") == 8
    p = tmp_path / "x.sv"
    p.write_text("module x; endmodule\n")
    with pytest.raises(view.ViewError):
        view.rtl_parameter("N_LOST", p)


# the timing generator

def fake_run(tmp_path, sets, cold="14.975"):
    for corner, d in sets.items():
        f = tmp_path / "run" / "spec" / "model" / corner
        (f / "coldstart").mkdir(parents=True)
        (f / "coldstart" / "plant.json").write_text(json.dumps(d))
        (f / "command.log").write_text(f"preset_v = 0.76\ncoldstart_us = {cold}\n")
    return tmp_path / "run"


def case_sets():
    return {c: json.loads((ROOT / "tests" / "cases" / f"plant_{c}.json").read_text()) for c in gen_timing.CORNERS}


def test_generator_writes_every_corner(tmp_path):
    run = fake_run(tmp_path, case_sets())
    done = gen_timing.generate([run], tmp_path / "out", rev="abc1234")
    text = (tmp_path / "out" / "lecor_view_timing.svh").read_text()
    assert text.startswith("// generated by")
    for c in gen_timing.CORNERS:
        assert f'(corner == "{c}")' in text
        d = json.loads((tmp_path / "out" / f"plant_{c}.json").read_text())
        assert d["generated"].startswith("by view/gen_timing.py") and done[c][1] == 14.975
    # the lock band's curve: tt's band 6 passes 3.2114 GHz at 0.76 V
    n = gen_timing.grid_points()
    tune = gen_timing.tables(case_sets()["tt"], n)["tune"]
    v = np.linspace(0.0, 1.8, n)
    assert np.interp(0.76, v, tune) == pytest.approx(3.2114e9, rel=1e-5)
    # pump in amperes, capacitances in farads
    tab = gen_timing.tables(case_sets()["tt"], n)
    assert 2.8e-4 < tab["i_up"][n // 2] < 3.1e-4 and 1e-13 < tab["c_up"][n // 2] < 1e-12


def test_generator_missing_corner_fails(tmp_path):
    sets = case_sets()
    del sets["ss_hot"]
    with pytest.raises(gen_timing.TimingError):
        gen_timing.generate([fake_run(tmp_path, sets)], tmp_path / "out", rev="abc1234")


def test_generator_garbled_set_fails(tmp_path):
    sets = case_sets()
    sets["tt"] = dict(sets["tt"])
    del sets["tt"]["r_kohm"]
    with pytest.raises(gen_timing.TimingError):
        gen_timing.generate([fake_run(tmp_path, sets)], tmp_path / "out", rev="abc1234")
    run = fake_run(tmp_path / "b", case_sets())
    (run / "spec" / "model" / "tt" / "coldstart" / "plant.json").write_text("{not json")
    with pytest.raises(gen_timing.TimingError):
        gen_timing.generate([run], tmp_path / "out", rev="abc1234")


def test_generator_garbled_log_fails(tmp_path):
    run = fake_run(tmp_path, case_sets(), cold="fast")
    with pytest.raises(gen_timing.TimingError):
        gen_timing.generate([run], tmp_path / "out", rev="abc1234")


def test_generator_wrong_corner_fails(tmp_path):
    sets = case_sets()
    sets["tt"] = dict(sets["tt"], corner="ff_cold")
    with pytest.raises(gen_timing.TimingError):
        gen_timing.generate([fake_run(tmp_path, sets)], tmp_path / "out", rev="abc1234")
