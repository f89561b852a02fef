import asyncio
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT))
import env as tb_env  # noqa: E402


class Value(int):
    is_resolvable = True


class Unknown:
    is_resolvable = False


class Handle:
    def __init__(self, v):
        self.value = Value(v) if v is not None else Unknown()


class Log:
    def error(self, msg):
        pass


class Dut:
    _log = Log()

    def __init__(self, state=0):
        self.state = Handle(state)
        self.lock = Handle(0)
        self.cal_fail = Handle(0)


@pytest.fixture
def at_1500ns(monkeypatch):
    monkeypatch.setattr(tb_env, "get_sim_time", lambda unit: {"ns": 1500.0, "ps": 1.5e6}[unit])


def records(path):
    return [json.loads(x) for x in path.read_text().splitlines()]


def test_with_stop_the_first_failed_check_ends_the_case_and_is_recorded(tmp_path, monkeypatch, at_1500ns):
    res = tmp_path / "results.jsonl"
    monkeypatch.setenv("LECOR_RESULTS", str(res))
    c = tb_env.Checker(Dut(), "a", stop=True)
    assert c.check(True, "one") and c.eq(3, 3, "two")
    with pytest.raises(AssertionError):
        c.eq(2, 3, "three")
    assert records(res) == [dict(case="a", checks=3, failures=1, failed=["1.500 us: three: 2 (want 3)"], notes={})]
    with pytest.raises(AssertionError):
        c.write()
    assert len(records(res)) == 1


def test_without_stop_failed_checks_run_on_to_the_end(tmp_path, monkeypatch, at_1500ns):
    res = tmp_path / "results.jsonl"
    monkeypatch.setenv("LECOR_RESULTS", str(res))
    c = tb_env.Checker(Dut(), "b")
    assert not c.check(False, "one") and not c.check(False, "two") and c.check(True, "three")
    assert not res.exists()
    with pytest.raises(AssertionError):
        c.write()
    assert [(r["checks"], r["failures"]) for r in records(res)] == [(3, 2)]
    ok = tb_env.Checker(Dut(), "c", stop=True)
    ok.check(True, "one")
    ok.write()
    assert [(r["case"], r["checks"], r["failures"]) for r in records(res)][-1] == ("c", 1, 0)


class Clocked(tb_env.Env):
    """Env on a counted clock: the logic enters state `to` at cycle `at`."""

    def __init__(self, to=None, at=0):
        super().__init__(Dut(state=tb_env.S["LOCKWAIT"]), "w")
        self.to, self.at = to, at

    def now_us(self):
        return self.k * self.t_ref / 1e6

    async def cycles(self, n):
        self.k += n
        if self.to is not None and self.k >= self.at:
            self.dut.state = Handle(self.to)


def test_held_in_fail_only_in_fail_with_nothing_to_come():
    e = Clocked()
    assert not e.held_in_fail()
    e.dut.state = Handle(tb_env.S["FAIL"])
    assert e.held_in_fail()
    e.bus.append(dict(kind="w", addr=0, data=3, done=False))
    assert not e.held_in_fail()
    e.bus = []
    e.bus_now = dict(kind="w", addr=0, data=3, done=False, phase=1)
    assert not e.held_in_fail()
    e.bus_now = None
    e.rst_at = (10, 14)
    assert not e.held_in_fail()
    e.rst_at = None
    e.dut.state = Handle(None)
    assert not e.held_in_fail()


def lock(e):
    return e.v("lock") == 1


def test_a_lock_wait_ends_at_fail_and_only_with_fail_ends():
    e = Clocked(to=tb_env.S["FAIL"], at=40)
    assert asyncio.run(e.until(lock, 60.0, step=4, fail_ends=True)) is False
    assert e.k == 40 and e.chk.notes["held_in_fail_us"] == pytest.approx(0.4)
    e = Clocked(to=tb_env.S["FAIL"], at=40)
    assert asyncio.run(e.until(lock, 60.0, step=4)) is False
    assert e.k == 6000 and "held_in_fail_us" not in e.chk.notes
    # a restart still to be written: the wait runs its whole bound
    e = Clocked(to=tb_env.S["FAIL"], at=40)
    e.bus.append(dict(kind="w", addr=0, data=3, done=False))
    assert asyncio.run(e.until(lock, 60.0, step=4, fail_ends=True)) is False
    assert e.k == 6000


def test_a_cond_met_in_fail_still_holds():
    e = Clocked(to=tb_env.S["FAIL"], at=40)
    e.dut.cal_fail = Handle(1)
    assert asyncio.run(e.until(lambda x: x.v("cal_fail") == 1 and x.v("state") == tb_env.S["FAIL"], 60.0,
                               step=4, fail_ends=True)) is True
    assert e.k == 40
    e = Clocked(to=tb_env.S["SEARCH"], at=12)
    assert asyncio.run(e.until_state(tb_env.S["SEARCH"], 10.0, fail_ends=True)) is True
    assert e.k == 12
