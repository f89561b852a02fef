import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import area  # noqa: E402
from area import AreaError  # noqa: E402

LEAF = """* a leaf with one device of each kind
.subckt leaf a b w=2
XM1 a b a b sky130_fd_pr__nfet_01v8 w={w} l=0.5 m=3 mult=3 $ three fingers
XC1 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=2 mult=2
XR1 a b b sky130_fd_pr__res_high_po_1p41 l=10
R1 a b 1k
C1 a b 1p
.ends leaf
"""
TOP = """.subckt top a b
+ c
xl1 a b leaf
xl2 a c leaf w=4
xmid a b mid
cw a b 3f
.ends top
.subckt mid a b
xl3 a b leaf
.ends mid
"""


def cells(tmp_path, text=LEAF + TOP):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return area.read_cells([path])


def test_leaf_known_answer(tmp_path):
    sums = area.drawn(cells(tmp_path), "leaf")
    # 3 x 2 x (0.5 + 0.58), 2 x 10 x 10, 1.41 x 10; the ideal R and C count nothing
    assert sums == pytest.approx({"mos": 6.48, "mim": 200.0, "res": 14.1})
    assert area.estimate(sums) == pytest.approx(4 * 6.48 + 1.3 * 200 + 3 * 14.1)


def test_parameters_reach_the_devices(tmp_path):
    found = cells(tmp_path)
    assert area.drawn(found, "leaf", {"w": 4.0})["mos"] == pytest.approx(12.96)
    # the parent's w=4 doubles one instance's transistors, and mid adds a third leaf at its default
    assert area.drawn(found, "top")["mos"] == pytest.approx(6.48 + 12.96 + 6.48)
    assert area.drawn(found, "top")["mim"] == pytest.approx(600.0)


def test_table_counts_leaf_instances_through_levels_above(tmp_path, monkeypatch):
    monkeypatch.setattr(area, "LEVELS_ABOVE", {"mid"})
    rows = {(r[0], tuple(sorted(r[2].items()))): r for r in area.table(cells(tmp_path), "top")}
    plain, wide = rows[("leaf", ())], rows[("leaf", (("w", 4.0),))]
    assert plain[1] == 2 and wide[1] == 1
    assert plain[4] == pytest.approx(2 * area.estimate({"mos": 6.48, "mim": 200, "res": 14.1}))
    assert wide[4] == pytest.approx(area.estimate({"mos": 12.96, "mim": 200, "res": 14.1}))


def test_resistor_widths():
    assert area.resistor_width("sky130_fd_pr__res_high_po_0p35") == 0.35
    assert area.resistor_width("sky130_fd_pr__res_high_po_2p85") == 2.85
    with pytest.raises(AreaError):
        area.resistor_width("sky130_fd_pr__res_generic_po")


@pytest.mark.parametrize("slip", [
    lambda t: t.replace("xl1 a b leaf", "xl1 a b leaf_missing"),
    lambda t: t.replace("w={w} l=0.5", "w={width} l=0.5"),
    lambda t: t.replace("w={w} l=0.5", "w=abc l=0.5"),
    lambda t: t.replace(" l=0.5 m=3", " m=3"),
    lambda t: t.replace("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__ind_05_125"),
    lambda t: t.replace("w=10 l=10 m=2", "w= l=10 m=2"),
    lambda t: "+ c\n" + t,
], ids=["missing subckt", "unknown parameter", "garbled size", "no length", "no rule", "empty value",
        "stray continuation"])
def test_a_garbled_netlist_fails(tmp_path, slip):
    with pytest.raises(AreaError):
        area.drawn(cells(tmp_path, slip(LEAF + TOP)), "top")


def test_the_project_netlists_read(tmp_path):
    found = area.read_cells(sorted((area.ROOT / "analog").glob("*.spice")))
    rows = area.table(found, "lecor_pll")
    names = {r[0] for r in rows}
    assert {"lecor_vreg", "lecor_tank", "lecor_array", "lecor_obuf"} <= names
    assert not names & area.LEVELS_ABOVE
    assert all(r[4] > 0 for r in rows if r[0] != "lecor_coil")
