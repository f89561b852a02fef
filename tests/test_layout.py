import importlib.util
import os
import re

import gdstk
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("array", os.path.join(ROOT, "layout", "array.py"))
array = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(array)


def schematic_sizes(text):
    """instance name -> dict of its w/l parameters, from the lecor_array subcircuit"""
    out = {}
    for line in text.splitlines():
        if line.startswith("X"):
            out[line.split()[0]] = {k: float(v) for k, v in re.findall(r"\b([wl])=([0-9.]+)", line)}
    if not out:
        raise ValueError("no instances")
    return out


def size(sizes, name, key):
    if name not in sizes or key not in sizes[name]:
        raise KeyError("%s %s not in the schematic" % (name, key))
    return sizes[name][key]


@pytest.fixture(scope="module")
def sizes():
    with open(os.path.join(ROOT, "analog", "lecor_array.spice")) as f:
        return schematic_sizes(f.read())


@pytest.fixture(scope="module")
def built():
    return array.build()


@pytest.fixture(scope="module")
def flat(built):
    """the top cell flattened once for the tests that count or measure its polygons"""
    _, top, _ = built
    cell = top.copy("flat")
    cell.flatten()
    return cell


def test_sizes_match_the_schematic(sizes):
    for k in range(4):
        for bit in range(4):
            assert size(sizes, "XCb%dp%d" % (bit, k), "w") == pytest.approx(array.CB_W[bit])
            assert size(sizes, "XCb%dn%d" % (bit, k), "l") == pytest.approx(array.CB_W[bit])
            w = size(sizes, "XMs%d_%d" % (bit, k), "w")
            assert w == pytest.approx(array.SW_W[bit])
            assert array.wf(bit) * array.SW_NF[bit] == pytest.approx(w, rel=0.01)   # drawn within LVS's 1 %
            assert size(sizes, "XRx%d_%d" % (bit, k), "l") == pytest.approx(array.RS_L)
        assert size(sizes, "XCcp%d" % k, "w") == pytest.approx(array.CC_W)
        assert size(sizes, "XRbn%d" % k, "l") == pytest.approx(array.RB_L)
        assert size(sizes, "XMbp%d" % k, "w") == pytest.approx(array.INV_WP)
        assert size(sizes, "XMbn%d" % k, "w") == pytest.approx(array.INV_WN)


def test_missing_or_garbled_schematic_fails():
    with pytest.raises(ValueError):
        schematic_sizes("* nothing here\n.end\n")
    with pytest.raises(KeyError):
        size(schematic_sizes("XCb0p0 tp0 x0_0 sky130_fd_pr__cap_mim_m3_1 l=4.65\n"), "XCb0p0", "w")


def test_every_port_labelled_in_the_top_cell(built):
    with open(os.path.join(ROOT, "analog", "lecor_array.spice")) as f:
        ports = next(l.split()[2:] for l in f if l.startswith(".subckt lecor_array"))
    _, top, _ = built
    labels = [l.text for l in top.labels]
    assert sorted(labels) == sorted(ports)


def test_routes_equal_and_wired_as_the_ring(built):
    _, _, wires = built
    assert len(wires) == 8
    lengths = list(wires.values())
    assert max(lengths) - min(lengths) < 0.01
    assert lengths[0] > 2 * array.HW                     # a real route, not an empty one
    # stage k takes stage k+1; stage 3 takes stage 0 crossed
    assert "tp1 -> cgp0" in wires and "tn1 -> cgn0" in wires
    assert "tn0 -> cgp3" in wires and "tp0 -> cgn3" in wires
    assert "tp0 -> cgp3" not in wires


def test_devices_drawn_as_many_as_the_schematic(sizes, flat):
    count = lambda lay: sum(1 for p in flat.polygons if (p.layer, p.datatype) == array.LAY[lay])
    assert count("capm") == sum(1 for n in sizes if n.startswith("XC")) == 40
    assert count("polyres") == sum(1 for n in sizes if n.startswith("XR")) == 40


def poly_licon_misses(polygons):
    """poly contacts that overhang their poly or lack 0.1 um of npc all round (the kit's licon.15); polygons are
    one flat cell's. The sign-off's KLayout deck checks npc's enclosure of poly contacts only inside areaid:core,
    so this stands in for the rest. Returns [(x, y, what)] at each miss's licon centre."""
    layer = lambda n: [p for p in polygons if (p.layer, p.datatype) == array.LAY[n]]
    licon, poly, npc = layer("licon"), layer("poly"), layer("npc")
    on_poly = [p for p in licon if any(gdstk.inside(list(p.points) + [tuple(p.points.mean(0))], poly))]
    if not on_poly:
        raise ValueError("no poly contact to check")
    misses = []
    for p in on_poly:
        x, y = (round(float(v), 3) for v in p.points.mean(0))
        if sum(q.area() for q in gdstk.boolean(p, poly, "not")) > 1e-6:
            misses.append((x, y, "overhangs its poly"))
        if sum(q.area() for q in gdstk.boolean(gdstk.offset(p, 0.1, join="miter"), npc, "not")) > 1e-6:
            misses.append((x, y, "npc under 0.1 um"))
    return misses


def test_poly_contacts_inside_poly_and_npc(flat):
    assert poly_licon_misses(flat.polygons) == []


def _head(slot_x, npc_margin, poly_w=0.35):
    """one resistor head: poly, a 0.19 x 2.0 slot at slot_x, npc npc_margin beyond the poly"""
    box = lambda lay, x0, y0, x1, y1: gdstk.rectangle((x0, y0), (x1, y1), *array.LAY[lay])
    h = poly_w / 2
    return [box("poly", -h, 0, h, 4.0), box("licon", slot_x - 0.095, 0.08, slot_x + 0.095, 2.08),
            box("npc", -h - npc_margin, -npc_margin, h + npc_margin, 4.0 + npc_margin)]


def test_poly_licon_misses_known_answers():
    assert poly_licon_misses(_head(0.0, 0.095)) == []                 # 0.175 of npc round the slot
    assert poly_licon_misses(_head(0.0, 0.02)) == []                  # 0.1: the rule itself
    assert poly_licon_misses(_head(0.0, 0.015)) == [(0.0, 1.08, "npc under 0.1 um")]   # 0.095
    assert poly_licon_misses(_head(0.0, -0.03)) == [(0.0, 1.08, "npc under 0.1 um")]   # 0.05: half the rule
    # a slot 0.09 beyond a 2.85 um head's edge, npc 0.095 beyond the poly: 0.095 of npc on the poly's side
    misses = poly_licon_misses(_head(1.42, 0.095, poly_w=2.85))
    assert [m[2] for m in misses] == ["overhangs its poly", "npc under 0.1 um"]
    assert poly_licon_misses(_head(1.42 - 0.09 - 0.08, 0.095, poly_w=2.85)) == []   # the slot 0.08 inside
    for x in (0.03, -0.03):                                           # 0.07 on one side, either side
        assert poly_licon_misses(_head(x, 0.02)) == [(x, 1.08, "npc under 0.1 um")]


def test_poly_licon_misses_without_contacts_fails():
    with pytest.raises(ValueError):
        poly_licon_misses([])
    with pytest.raises(ValueError):
        poly_licon_misses(_head(0.0, 0.095)[:1] + _head(0.0, 0.095)[2:])   # poly and npc, no licon


def test_halves_and_turns():
    out_p, out_n, in_p, in_n = array.section_wire_lengths()
    assert out_p == pytest.approx(out_n) and in_p == pytest.approx(in_n)
    assert array.rot(1, 1.0, 0.0) == (0.0, -1.0)           # one turn is -90 degrees
    assert array.rot(4, 1.0, 2.0) == (1.0, 2.0)
