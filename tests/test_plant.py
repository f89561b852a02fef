import copy
import hashlib
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import plant  # noqa: E402

CASES = ROOT / "tests" / "cases"
T = 10e-9


def tt():
    return plant.load(CASES / "plant_tt.json")


def flat(f_ghz=3.2):
    """tt with every band flat at f_ghz in the lock band (a known frequency)."""
    d = copy.deepcopy(tt())
    d["lock_curve"]["f_ghz"] = [f_ghz] * len(d["lock_curve"]["v"])
    d["f_pre_ghz"] = list(f_ghz + 0.04 * (d["band_lock"] - np.arange(16)))
    return d


def run(p, ctl, t0, t1):
    p.set_controls(ctl)
    out = []
    k = int(round(t0 / T))
    while k * T < t1 - 1e-15:
        out += p.run((k + 1) * T, [k * T])
        k += 1
    return out


def rising(edges, name, t0=0.0, t1=np.inf):
    return np.array([t for t, n, v in edges if n == name and v == 1 and t0 <= t < t1])


def started(d, band=None):
    """A plant with its ring running at the preset, and the time its ring started."""
    p = plant.Plant(d)
    band = d["band_lock"] if band is None else band
    ctl = plant.Controls(bias_en=1, tail_en=1, band=band)
    out = run(p, ctl, 0.0, 400e-9)
    ords = [t for t, n, v in out if n == "ord" and v == plant.ORD_FORWARD]
    return p, ctl, out, ords


def test_known_frequency_gives_512_counts_and_32_cycles_a_divider_edge():
    d = flat(3.2)
    p, ctl, out, ords = started(d)
    t0 = 1e-6
    out = run(p, ctl, 400e-9, t0 + 1.3e-6)
    assert rising(out, "cnt_clk", t0, t0 + 1.28e-6).size == 512
    div = rising(out, "div_clk")
    assert np.diff(div) == pytest.approx(np.full(div.size - 1, 32 / 3.2e9), rel=1e-9)
    cnt = rising(out, "cnt_clk")
    # the divider's edge is div_delay after every fourth cnt rising edge
    k = np.searchsorted(cnt, div[5] - d["div_delay_ps"] * 1e-12 - 1e-15)
    assert cnt[k] == pytest.approx(div[5] - d["div_delay_ps"] * 1e-12, abs=1e-15)
    # cnt falls 4 cycles after it rises, div 16
    cnt_f = np.array([t for t, n, v in out if n == "cnt_clk" and v == 0])
    assert (cnt_f[cnt_f > cnt[3]][0] - cnt[3]) == pytest.approx(4 / 3.2e9, rel=1e-9)
    div_f = np.array([t for t, n, v in out if n == "div_clk" and v == 0])
    assert (div_f[div_f > div[3]][0] - div[3]) == pytest.approx(16 / 3.2e9, rel=1e-9)


def test_no_edge_before_the_ring_starts_and_forward_code_after():
    d = tt()
    p, ctl, out, ords = started(d)
    t_start = (d["bias_start_ns"] + d["ring_start_ns"]) * 1e-9
    first = min(t for t, n, v in out if n in ("cnt_clk", "div_clk"))
    assert ords == [pytest.approx(t_start, abs=1e-12)]
    assert t_start <= first < t_start + 8 / 3.0e9
    # tails off: edges stop, 111 after the sampler's own time
    ctl.tail_en = 0
    out = run(p, ctl, 400e-9, 500e-9)
    assert not rising(out, "cnt_clk", 401e-9).size
    assert [(round(t * 1e9, 3), v) for t, n, v in out if n == "ord"] == [(400 + d["ord_stop_ns"], 7)]


def test_a_band_above_the_target_counts_more_than_one_below_in_both_orders():
    d = tt()
    hi, lo = d["band_lock"] - 1, d["band_lock"] + 1      # codes below the lock band run faster
    counts = {}
    for order in ((hi, lo), (lo, hi)):
        p, ctl, out, _ = started(d, band=order[0])
        t = 400e-9
        for band in order:
            ctl.band = band
            out = run(p, ctl, t, t + 1.36e-6)
            counts[(order, band)] = rising(out, "cnt_clk", t + 80e-9, t + 1.36e-6).size
            t += 1.36e-6
    for order in ((hi, lo), (lo, hi)):
        assert counts[(order, hi)] > counts[(order, lo)]
    # about 6 counts a band step at 6.25 MHz a count
    f = d["f_pre_ghz"]
    assert counts[((hi, lo), hi)] == pytest.approx(f[hi] * 1e9 * 1.28e-6 / 8, abs=1.5)
    assert counts[((hi, lo), lo)] == pytest.approx(f[lo] * 1e9 * 1.28e-6 / 8, abs=1.5)


@pytest.fixture(scope="module")
def locked():
    """tt from 0.3 V: preset for 3 us, then the loop closed for 9 us."""
    d = tt()
    p = plant.Plant(d)
    p.v = p.vc1 = 0.3
    ctl = plant.Controls(bias_en=1, tail_en=1, band=d["band_lock"])
    run(p, ctl, 0.0, 3e-6)
    v_preset = p.v
    ctl.pre, ctl.cp_en = 0, 1
    out = run(p, ctl, 3e-6, 12e-6)
    return d, p, ctl, out, v_preset


def test_preset_pulls_vctrl_and_the_closed_loop_locks_at_the_lock_point(locked):
    d, p, ctl, out, v_preset = locked
    assert v_preset == pytest.approx(d["v_pre"], abs=1e-3)
    assert p.v == pytest.approx(d["vlock_v"], abs=5e-3)
    div = rising(out, "div_clk", 11e-6)
    ref = np.round(div / T) * T
    assert np.max(np.abs(div - ref)) < 20e-12
    assert not [v for t, n, v in out if n == "wide" and t > 11e-6 and v]


def test_a_late_reference_raises_wide_at_its_edge(locked):
    d, p, ctl, _, _ = locked
    p = p.copy()
    ctl = plant.Controls(**vars(ctl))
    ctl.arm = 1
    p.set_controls(ctl)
    # the reference steps 3 ns late at edge 1205: a DN pulse of 3 ns, cut at t_cut while armed
    refs = [k * T + (3e-9 if k >= 1205 else 0.0) for k in range(1200, 1210)]
    out = []
    for k in range(1200, 1210):
        out += p.run((k + 1) * T + 3.5e-9, refs)
    wide = [(round(t * 1e9, 1), v) for t, n, v in out if n == "wide"]
    # DN opens at the divider's edge near 12050 ns and is over t_cut before the late edge at 12053 ns
    assert wide[:6] == [(12000.1 + 10 * j, 0) for j in range(5)] + [(12053.1, 1)]
    # armed: the pump delivered about t_cut of DN, not 3 ns
    assert p.v < d["vlock_v"]


def test_held_vctrl_drifts_only_by_leakage():
    d = tt()
    p = plant.Plant(d, leak=-1e-6)
    ctl = plant.Controls(bias_en=1, tail_en=1, band=d["band_lock"], pre=0)
    run(p, ctl, 0.0, 1e-6)
    # 1 uA out of C1 + C2 for 1 us, and its drop across R (tau about 30 ns, settled)
    r, c1, ct = d["r_kohm"] * 1e3, d["c1_pf"] * 1e-12, (d["c1_pf"] + d["c2_pf"]) * 1e-12
    assert p.v == pytest.approx(d["v_pre"] - 1e-6 * 1e-6 / ct - 1e-6 * r * c1 ** 2 / ct ** 2, abs=0.5e-3)


def test_wrong_and_dead_modes():
    d = tt()
    p = plant.Plant(d, starts=["wrong", "dead"])
    ctl = plant.Controls(bias_en=1, tail_en=1, band=6)
    out = run(p, ctl, 0.0, 400e-9)
    assert [v for t, n, v in out if n == "ord"] == [plant.ORD_WRONG]
    ctl.tail_en = 0
    run(p, ctl, 400e-9, 900e-9)
    ctl.tail_en = 1
    out = run(p, ctl, 900e-9, 1.5e-6)
    assert not rising(out, "cnt_clk").size and not [e for e in out if e[1] == "ord"]
    assert p.ord == plant.ORD_STOPPED


def test_every_case_file_loads():
    for c in ("tt", "ss_hot", "ff_cold"):
        d = plant.load(CASES / f"plant_{c}.json")
        assert d["corner"] == c and "tb/plant_cases.py" in d["generated"]


def test_missing_file_fails(tmp_path):
    with pytest.raises(plant.PlantError):
        plant.load(tmp_path / "none.json")


def test_garbled_file_fails(tmp_path):
    f = tmp_path / "bad.json"
    f.write_text((CASES / "plant_tt.json").read_text()[:-40])
    with pytest.raises(plant.PlantError):
        plant.load(f)
    d = tt()
    del d["cut_ns"]
    f.write_text(json.dumps(d))
    with pytest.raises(plant.PlantError):
        plant.load(f)
    d = tt()
    d["f_pre_ghz"] = d["f_pre_ghz"][::-1]       # rising with the code
    with pytest.raises(plant.PlantError):
        plant.Plant(d)
    d = tt()
    d["lock_curve"]["f_ghz"][3] = "x"
    with pytest.raises(plant.PlantError):
        plant.Plant(d)


def test_cp_code_scales_the_pump_by_its_table():
    p = plant.Plant(tt())
    i = [p.pumps[k].icp(0.9) for k in range(4)]
    assert [x / i[1] for x in i] == pytest.approx([240 / 300, 1.0, 375 / 300, 465 / 300], rel=1e-12)
    assert i[1] == pytest.approx(0.5 * (297.4 + 296.5) * 1e-6, rel=1e-9)


def test_a_live_fit_gives_the_same_parameter_set():
    from types import SimpleNamespace as NS
    from model import edge
    d = tt()
    pu, pn, lc = d["pump"], d["pump_node"], d["lock_curve"]
    pump = edge.Pump(pu["v"], np.array(pu["i_up_ua"]) * 1e-6, np.array(pu["i_dn_ua"]) * 1e-6,
                     np.array(pu["i_leak_na"]) * 1e-9, pn["v"], np.array(pn["c_up_pf"]) * 1e-12,
                     np.array(pn["c_dn_pf"]) * 1e-12)
    fit = NS(corner="tt", vdd=d["vdd"], v_pre=d["v_pre"], f_pre=np.array(d["f_pre_ghz"]) * 1e9,
             band=d["band_lock"], tuning=edge.Tuning(lc["v"], np.array(lc["f_ghz"]) * 1e9), pump=pump,
             r=d["r_kohm"] * 1e3, c1=d["c1_pf"] * 1e-12, blocks=NS(c2=d["c2_pf"] * 1e-12),
             t_reset=d["reset_ps"] * 1e-12, t_cut=d["cut_ns"] * 1e-9, div_delay=d["div_delay_ps"] * 1e-12,
             vlock=d["vlock_v"], kvco=d["kvco_mhz_v"] * 1e6)
    live = plant.params_from_fit(fit, plant.startup_figures(d))
    for k in plant.KEYS:
        a, b = live[k], d[k]
        if isinstance(b, dict):
            for j in b:
                assert a[j] == pytest.approx(b[j], rel=1e-9), (k, j)
        elif isinstance(b, str):
            assert a == b, k
        else:
            assert a == pytest.approx(b, rel=1e-9), k
    with pytest.raises(plant.PlantError):
        plant.params_from_fit(fit, {"bias_start_ns": 100.0})


def pinned_run():
    """tt from 0.3 V: a start cut short, a forward start at the preset, then the loop closed and armed at cp_code
    10, with a missing and two late reference edges, and a step taken twice from a snapshot every seventh cycle."""
    d = tt()
    p = plant.Plant(d, starts=["wrong"])
    p.v = p.vc1 = 0.3
    out = []
    ctl = plant.Controls(bias_en=1, tail_en=1, band=d["band_lock"])
    for k in range(60):
        if k == 20:
            ctl.tail_en = 0
        if k == 25:
            ctl.tail_en = 1
        if k == 40:
            ctl.pre, ctl.cp_en, ctl.arm, ctl.cp_code = 0, 1, 1, 2
        p.set_controls(ctl)
        snap = p.snapshot()
        late = 3e-9 if k in (50, 51) else 0.0
        if k % 7 == 3:
            p.run(k * T + 4e-9, [k * T + late])
            p.restore(snap)
        out += p.run((k + 1) * T, [] if k == 45 else [k * T + late])
    return p, out


def test_a_short_run_gives_the_same_events_to_the_bit():
    # pinned from the model before its hot paths were made cheaper (design notes, CI's cost: the plant model):
    # the digest holds every float of every event
    p, out = pinned_run()
    assert len(out) == 374
    assert hashlib.sha256(repr(out).encode()).hexdigest() == \
        "5c9ad38d0515864879b919e4a70639a4578345dc6b8f9cea2af8ac3dec3abb50"
    assert (p.t, p.v, p.vc1, p.cyc) == (6e-07, 0.17364043544939634, 0.49937049618325036, 1009.6682031863302)
    assert [e for e in out if e[1] == "ord"] == [(2.8419999999999996e-07, "ord", 0)]
    assert all(type(t) is float for t, _, _ in out)


def test_the_fast_pump_and_interpolation_are_the_pumps_own_to_the_bit():
    p = plant.Plant(tt())
    v = np.concatenate([np.linspace(-0.2, 2.0, 2001), [0.0, p.vdd, 0.9]])
    for pump in p.pumps:
        for up in (0, 1):
            for dn in (0, 1):
                for x in v.tolist():
                    assert plant._current(pump, x, up, dn) == pump.current(x, up, dn)
                    assert plant._c_node(pump, x, up, dn) == pump.c_node(x, up, dn)
    assert np.array_equal(p.freq(v, 3), np.interp(v, p.v_grid, p.f_grid) + p.f_shift[3])
    assert p.freq(v, 3)[0] > p.freq(v, 4)[0]


def test_the_open_pulse_is_the_earlier_in_both_orders():
    assert plant._open(True, True, 2e-9, 5e-9) == 2e-9
    assert plant._open(True, True, 5e-9, 2e-9) == 2e-9
    assert plant._open(True, False, 3e-9, None) == 3e-9
    assert plant._open(False, True, None, 4e-9) == 4e-9
    assert plant._open(False, False, 3e-9, 4e-9) is None


def test_a_snapshot_is_its_own_copy():
    d = tt()
    p = plant.Plant(d)
    ctl = plant.Controls(bias_en=1, tail_en=1, band=d["band_lock"])
    run(p, ctl, 0.0, 300e-9)
    snap = p.snapshot()
    a = p.run(310e-9, [300e-9])
    state = repr([(k, getattr(p, k)) for k in p.STATE])
    for _ in range(2):
        p.restore(snap)
        p.pending.append((1.0, 1))
        p.restore(snap)
        assert p.run(310e-9, [300e-9]) == a
        assert repr([(k, getattr(p, k)) for k in p.STATE]) == state
