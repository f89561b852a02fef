"""lecor_sim.run: every deck is run (no result is shared or kept between runs) and a failed run fails loudly; the
cap on ngspice runs at once reads only a positive whole number."""
import sys
import threading
import time
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import lecor_sim  # noqa: E402


def corner_at(d):
    return SimpleNamespace(dir=d, header=d / "header.spice", netlist=d / "cells.spice", netlist_text="")


def tiny(r="1k"):
    return ("* divider\nv1 n1 0 1\nr1 n1 n2 {r}\nr2 n2 0 1k\n"
            ".control\nop\nprint v(n2) > out.txt\n.endc\n.end\n").format(r=r)


@pytest.fixture
def cost(monkeypatch):
    monkeypatch.setattr(lecor_sim, "_COST", {"points": 0, "runs": 0, "by_run": {}})
    monkeypatch.setattr(lecor_sim, "_SLOTS_READ", False)
    monkeypatch.delenv("LECOR_NGSPICE_JOBS", raising=False)


def test_the_same_deck_twice_is_run_twice(tmp_path, cost):
    fa = lecor_sim.run(corner_at(tmp_path), "div", tiny())
    (fa / "out.txt").unlink()
    fb = lecor_sim.run(corner_at(tmp_path), "div", tiny())
    assert lecor_sim._COST["runs"] == 2
    assert "5.000000e-01" in (fb / "out.txt").read_text()
    fc = lecor_sim.run(corner_at(tmp_path), "div2k", tiny("2k"))
    assert "3.333333e-01" in (fc / "out.txt").read_text()
    assert set(lecor_sim._COST["by_run"]) == {"div", "div2k"}


def test_a_failed_run_fails(tmp_path, cost):
    bad = tiny().replace("r2 n2 0 1k", "r2 n2 0 1k\nxq n2 0 nosuchcell")
    with pytest.raises(lecor_sim.SimError):
        lecor_sim.run(corner_at(tmp_path), "bad", bad)
    assert lecor_sim._COST["runs"] == 0


@pytest.mark.parametrize("text", ["0", "-1", "two", "1.5"])
def test_the_cap_reads_only_a_positive_whole_number(text):
    with pytest.raises(lecor_sim.SimError):
        lecor_sim._ngspice_slots({"LECOR_NGSPICE_JOBS": text})


def test_no_cap_unless_set():
    assert lecor_sim._ngspice_slots({}) is None
    assert lecor_sim._ngspice_slots({"LECOR_NGSPICE_JOBS": " "}) is None


def test_the_cap_holds_runs_at_once(tmp_path, cost, monkeypatch):
    monkeypatch.setenv("LECOR_NGSPICE_JOBS", "2")
    now, most, lock = [0], [0], threading.Lock()

    def slow(folder, timeout):
        with lock:
            now[0] += 1
            most[0] = max(most[0], now[0])
        time.sleep(0.05)
        with lock:
            now[0] -= 1
        (folder / "run.log").write_text("No. of Data Rows : 1\n")
        return 0, 0.0

    monkeypatch.setattr(lecor_sim, "_ngspice", slow)
    lecor_sim.run_many(corner_at(tmp_path), [(f"r{k}", tiny()) for k in range(6)], workers=6)
    assert most[0] == 2 and lecor_sim._COST["runs"] == 6
