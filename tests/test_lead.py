import math
import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "lead.sp"
F = 3.2e9
# each coupling gate's source, in the deck's order of paths
PATHS = [("cgp0", "tp1"), ("cgn0", "tn1"), ("cgp1", "tp2"), ("cgn1", "tn2"),
         ("cgp2", "tp3"), ("cgn2", "tn3"), ("cgp3", "tn0"), ("cgn3", "tp0")]
PHASE = {"tp0": 0, "tp1": -45, "tp2": -90, "tp3": -135, "tn0": 180, "tn1": 135, "tn2": 90, "tn3": 45}


def control_block():
    text = DECK.read_text()
    m = re.search(r"(?ms)^\.control\n.*?^\.endc\n", text)
    assert m, "benches/lead.sp has no control block"
    # the bench's tails are not in these circuits
    return re.sub(r"(?m)^let itail.*\n^echo \"tail_ma.*\n", "", m.group(0))


def run_deck(circuit, tmp_path):
    sources = "\n".join(f"v{n} {n} 0 dc 1.8 ac 0.4 {ph}" for n, ph in PHASE.items())
    deck = f"lead measurement test\n{sources}\n{circuit}\n{control_block()}.end\n"
    (tmp_path / "t.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    out = done.stdout + done.stderr
    leads = [float(x) for x in re.findall(r"(?m)^lead_deg = (\S+)", out)]
    gains = [float(x) for x in re.findall(r"(?m)^cg_gain = (\S+)", out)]
    return leads, gains, out


def high_pass(gate, src, r, c, k):
    return f"c{k} {src} {gate} {c}\nr{k} {gate} 0 {r}"


def test_high_pass_known_answers_each_path_from_its_source(tmp_path):
    # a different corner on each path: lead = atan(1 / (w R C)), gain = cos(lead)
    rs = [500, 600, 700, 800, 900, 1000, 1100, 1200]
    c = 66e-15
    circuit = "\n".join(high_pass(g, s, r, c, k) for k, ((g, s), r) in enumerate(zip(PATHS, rs)))
    leads, gains, out = run_deck(circuit, tmp_path)
    want = [math.degrees(math.atan(1 / (2 * math.pi * F * r * c))) for r in rs]
    assert leads == pytest.approx(want, abs=0.01), out
    assert gains == pytest.approx([math.cos(math.radians(w)) for w in want], rel=1e-3)


def test_wrong_source_reads_45_degrees_off(tmp_path):
    # cgp0 taken from tp0 (its own stage), which leads tp1 by 45 degrees: the phase lead reads 45 degrees more
    circuit = "\n".join(high_pass(g, "tp0" if k == 0 else s, 750, 66e-15, k) for k, (g, s) in enumerate(PATHS))
    leads, _, out = run_deck(circuit, tmp_path)
    assert leads[0] - leads[1] == pytest.approx(45.0, abs=0.01), out


@pytest.mark.parametrize("inv,lag_first,want", [
    (False, True, -45.0),      # low-pass: a lag, not a lead (sign)
    (True, False, -135.0),     # inverted high-pass: third quadrant
    (True, True, 135.0),       # inverted low-pass: second quadrant
])
def test_quadrants(tmp_path, inv, lag_first, want):
    lines = []
    for k, (g, s) in enumerate(PATHS):
        mid = f"m{k}" if inv else g
        if lag_first:
            lines.append(f"r{k} {s} {mid} 750\nc{k} {mid} 0 {1 / (2 * math.pi * F * 750)}")
        else:
            lines.append(f"c{k} {s} {mid} {1 / (2 * math.pi * F * 750)}\nr{k} {mid} 0 750")
        if inv:
            lines.append(f"e{k} {g} 0 {mid} 0 -1")
    leads, _, out = run_deck("\n".join(lines), tmp_path)
    assert len(leads) == 8, out
    assert leads == pytest.approx([want] * 8, abs=0.01)


def test_missing_gate_node_fails(tmp_path):
    # cgn3 is not in the circuit: ngspice errors and no lead is printed
    circuit = "\n".join(high_pass(g, s, 750, 66e-15, k) for k, (g, s) in enumerate(PATHS) if g != "cgn3")
    leads, _, out = run_deck(circuit, tmp_path)
    assert leads == []
    assert re.search(r"(?mi)^error", out), out
