"""The run cache: its key follows what a deck simulates and nothing else, and a reused run is judged as a new one."""
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import lecor_sim  # noqa: E402
import run_cache  # noqa: E402

CELLS = """* The cells of bench {bench}
.subckt inner a b
r1 a b 1k
.ends inner
.subckt outer a b
xi a b inner
c1 b 0 1p
.ends outer
.subckt unused a b
r9 a b 9k
.ends unused
"""
HEADER = """* tt
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.temp 27
.param vdd=1.8
"""


def bench_dir(tmp, name, cells=None, header=None):
    d = tmp / name
    d.mkdir()
    (d / "cells.spice").write_text(cells if cells is not None else CELLS.format(bench=name))
    (d / "header.spice").write_text(header if header is not None else HEADER)
    return d


def deck(d, body="xo n1 0 outer\nv1 n1 0 1\n", extra=""):
    return (f"* a title\n.include {d / 'header.spice'}\n.include {d / 'cells.spice'}\n{extra}{body}"
            ".control\nop\n.endc\n.end\n")


def key(d, text):
    return run_cache.deck_key(text, d / "cells.spice", [d.parent], lecor_sim.SPICEINIT)


def test_same_simulation_in_two_benches_folders_has_one_key(tmp_path):
    a, b = bench_dir(tmp_path, "model"), bench_dir(tmp_path, "loop")
    assert key(a, deck(a)) == key(b, deck(b))
    # comments and a cell the deck never reaches do not count
    b2 = bench_dir(tmp_path, "ripple", cells=CELLS.format(bench="ripple").replace(".subckt unused a b\nr9 a b 9k\n",
                                                                                   ".subckt unused a b\nr9 a b 1\n"))
    assert key(a, deck(a)) == key(b2, deck(b2).replace("* a title", "* another title\n* a note"))


@pytest.mark.parametrize("change", [
    lambda d: (d / "cells.spice").write_text(CELLS.format(bench="x").replace("r1 a b 1k", "r1 a b 2k")),  # reached
    lambda d: (d / "cells.spice").write_text(CELLS.format(bench="x").replace("c1 b 0 1p", "c1 b 0 2p")),
    lambda d: (d / "header.spice").write_text(HEADER.replace(".temp 27", ".temp -40")),
    lambda d: (d / "header.spice").write_text(HEADER.replace("models_fet", "models_bjt")),
])
def test_anything_the_deck_reads_changes_the_key(tmp_path, change):
    a, b = bench_dir(tmp_path, "a"), bench_dir(tmp_path, "b")
    change(b)
    assert key(a, deck(a)) != key(b, deck(b))


def test_a_deck_line_or_an_included_file_changes_the_key(tmp_path):
    a = bench_dir(tmp_path, "a")
    (a / "part.spice").write_text("r2 n1 0 1k\n")
    k1 = key(a, deck(a, extra=f".include {a / 'part.spice'}\n"))
    (a / "part.spice").write_text("r2 n1 0 2k\n")
    assert key(a, deck(a, extra=f".include {a / 'part.spice'}\n")) != k1
    assert key(a, deck(a)) != key(a, deck(a, body="xo n1 0 outer\nv1 n1 0 1.1\n"))


def test_what_the_key_cannot_read_gives_no_key(tmp_path):
    a = bench_dir(tmp_path, "a")
    with pytest.raises(run_cache.Unkeyable):
        key(a, deck(a, extra=f".include {a / 'missing.spice'}\n"))
    with pytest.raises(run_cache.Unkeyable):
        key(a, deck(a, extra=".lib /opt/pdk/x.lib tt\n"))
    with pytest.raises(run_cache.Unkeyable):
        key(a, deck(a).replace(f".include {a / 'cells.spice'}\n", ""))
    with pytest.raises(run_cache.Unkeyable):
        run_cache.split_cells(".subckt a x\nr1 x 0 1\n")


def corner_at(d):
    return SimpleNamespace(dir=d, header=d / "header.spice", netlist=d / "cells.spice")


def tiny(d, r="1k"):
    return (f"* divider\n.include {d / 'cells.spice'}\nv1 n1 0 1\nr1 n1 n2 {r}\nr2 n2 0 1k\n"
            ".control\nop\nprint v(n2) > out.txt\n.endc\n.end\n")


@pytest.fixture
def cache(tmp_path, monkeypatch):
    c = tmp_path / "cache"
    c.mkdir()
    monkeypatch.setenv(run_cache.ENV, str(c))
    monkeypatch.setattr(lecor_sim, "_COST", {"points": 0, "runs": 0, "by_run": {}, "reused": [], "unkeyed": {}})
    return c


def test_an_identical_run_is_taken_and_a_changed_one_is_made(tmp_path, cache):
    a = bench_dir(tmp_path, "a", header="* none\n")
    b = bench_dir(tmp_path, "b", header="* none\n")
    fa = lecor_sim.run(corner_at(a), "div", tiny(a))
    fb = lecor_sim.run(corner_at(b), "div", tiny(b))
    assert lecor_sim._COST["reused"] == ["div"]
    assert (fb / "out.txt").read_text() == (fa / "out.txt").read_text()
    assert "5.000000e-01" in (fb / "out.txt").read_text()
    assert (fb / "run.sp").read_text() == tiny(b)
    fc = lecor_sim.run(corner_at(b), "div2k", tiny(b, "2k"))
    assert lecor_sim._COST["reused"] == ["div"]
    assert "3.333333e-01" in (fc / "out.txt").read_text()


def test_a_failed_run_is_not_kept(tmp_path, cache):
    a = bench_dir(tmp_path, "a", header="* none\n")
    bad = tiny(a).replace("r2 n2 0 1k", "r2 n2 0 1k\nxq n2 0 nosuchcell")
    for _ in range(2):
        with pytest.raises(lecor_sim.SimError):
            lecor_sim.run(corner_at(a), "bad", bad)
    assert lecor_sim._COST["reused"] == []
    assert not [p for p in cache.iterdir() if p.is_dir()]


def test_a_cache_named_but_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv(run_cache.ENV, str(tmp_path / "nowhere"))
    a = bench_dir(tmp_path, "a", header="* none\n")
    with pytest.raises(lecor_sim.SimError):
        lecor_sim.run(corner_at(a), "div", tiny(a))
