import importlib.util
import os
import re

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


def test_devices_drawn_as_many_as_the_schematic(sizes, built):
    _, top, _ = built
    flat = top.copy("flat")
    flat.flatten()
    count = lambda lay: sum(1 for p in flat.polygons if (p.layer, p.datatype) == array.LAY[lay])
    assert count("capm") == sum(1 for n in sizes if n.startswith("XC")) == 40
    assert count("polyres") == sum(1 for n in sizes if n.startswith("XR")) == 40


def test_halves_and_turns():
    out_p, out_n, in_p, in_n = array.section_wire_lengths()
    assert out_p == pytest.approx(out_n) and in_p == pytest.approx(in_n)
    assert array.rot(1, 1.0, 0.0) == (0.0, -1.0)           # one turn is -90 degrees
    assert array.rot(4, 1.0, 2.0) == (1.0, 2.0)
