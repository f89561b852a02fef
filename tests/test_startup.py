import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import startup as su  # noqa: E402
from lecor_meas import MeasureError  # noqa: E402
from lecor_sim import SimError  # noqa: E402

F = 3.2e9
VDD = 1.8


def run_waves(step_deg=45.0, amp=0.8, tau=2e-9, t_grow=20e-9, code=0, t_stop=su.T_STOP):
    """A start-up run: supply ramp, stage k at -k*step_deg, amplitude growing as a logistic around t_grow."""
    t = np.arange(0, t_stop, 6.25e-12)
    env = amp / (1 + np.exp(-(t - t_grow) / tau))
    w = {"vdd": np.interp(t, [0, su.T_RAMP, t_stop], [0, VDD, VDD])}
    for k in range(4):
        s = env / 2 * np.sin(2 * math.pi * F * t - math.radians(step_deg * k))
        w[f"t{k}p"] = VDD + s
        w[f"t{k}n"] = VDD - s
    for k in range(3):
        w[f"ord{k}"] = np.full_like(t, VDD if (code >> k) & 1 else 0.0)
    return t, w


def test_forward_known_answer():
    t, w = run_waves()
    r = su.measure(t, w, VDD)
    assert r["forward"] == 1 and r["forward_phase"] == 1 and r["ord_code"] == 0
    assert r["lag_deg"] == pytest.approx(45.0, abs=0.5)
    assert [round(x) for x in r["lags"]] == [45, 90, 135]
    assert r["amp_v"] == pytest.approx(0.8, rel=0.01)
    # 90 % of a logistic is reached ln(9) tau after its midpoint; the supply is at 90 % at 0.9 T_RAMP
    expect = (20e-9 + math.log(9) * 2e-9 - 0.9 * su.T_RAMP) * 1e9
    assert r["start_ns"] == pytest.approx(expect, abs=0.3)


def test_backward_and_135_modes_are_not_forward():
    for step, code in ((-45.0, 7), (135.0, 2), (-135.0, 5)):
        t, w = run_waves(step_deg=step, code=code)
        r = su.measure(t, w, VDD)
        assert r["forward"] == 0 and r["forward_phase"] == 0


def test_forward_phases_with_a_wrong_code_is_not_forward():
    t, w = run_waves(code=7)
    r = su.measure(t, w, VDD)
    assert r["forward_phase"] == 1 and r["forward"] == 0 and r["ord_code"] == 7


def test_stopped_ring_reads_not_forward():
    t, w = run_waves(amp=0.0, code=0)
    r = su.measure(t, w, VDD)
    assert r["forward"] == 0 and "start_ns" not in r


def test_unsteady_code_is_none():
    t, w = run_waves()
    w["ord1"] = np.where(t > t[-1] - 1e-9, VDD, 0.0)
    assert su.ord_code(t, w, VDD, t[-1] - 3e-9) is None


def test_short_or_garbled_run_fails():
    t, w = run_waves(t_stop=su.T_STOP / 2)
    with pytest.raises(MeasureError):
        su.measure(t, w, VDD)
    t, w = run_waves()
    w["vdd"] = np.zeros_like(t)               # the supply never came up
    with pytest.raises(MeasureError):
        su.measure(t, w, VDD)


def test_mismatch_header(tmp_path):
    class C:
        header = tmp_path / "h.spice"
        dir = tmp_path
    C.header.write_text("* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n")
    text = su.mismatch_header(C).read_text()
    assert ".param MC_MM_SWITCH=1" in text and ".param MC_PR_SWITCH=0" in text
    C.header.write_text("* tt\n.param MC_PR_SWITCH=0\n")
    with pytest.raises(SimError):
        su.mismatch_header(C)


def test_sampled_phases_have_whole_buffers_and_every_tank_node_two_loads():
    class C:
        vdd = VDD
    cells = "".join(f".subckt {n} a\nXM1 a a 0 0 n w=1 l=1\n.ends\n"
                    for n in ("lecor_bias", "lecor_dload", "lecor_sampler"))
    body = su.startup_body(C, cells)
    loads = {n: [] for n in su.PHASES}
    ck_of = {}
    for line in body.splitlines():
        tok = line.split("$")[0].split()
        if tok and tok[-1] in ("lecor_obin", "lecor_obuf"):
            loads[tok[3]].append(tok[-1])
            loads[tok[4]].append(tok[-1])
            if tok[-1] == "lecor_obuf":
                ck_of[tok[7]] = tok[3]
        if tok and tok[-1] == "lecor_sampler":
            smp = tok[3:7]
    assert all(sorted(v) == ["lecor_obin", "lecor_obuf"] for v in loads.values())
    # the sampler's ck0..ck3 are whole buffers' clocks in phase with T0+..T3+
    assert [ck_of[c] for c in smp] == ["t0p", "t1p", "t2p", "t3p"]
