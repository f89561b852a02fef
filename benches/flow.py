"""Bench flow: lecor_ctrl through the kit's stock OpenROAD flow, read after routing."""
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from lecor_sim import SimError, emit, main_guard  # noqa: E402

CORNERS = ("slow", "fast")
PLACE = Path("sky130hd") / "lecor_ctrl" / "base"


def _number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError) as e:
        raise SimError(f"{what}: not a number: {text!r}") from e
    if not math.isfinite(value):
        raise SimError(f"{what}: not finite: {text!r}")
    return value


def read_slack(text):
    """Worst setup and hold slack in ns over the corners, from the lines 'CORNER setup|hold SLACK'."""
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        m = re.fullmatch(r"\s*(\w+)\s+(setup|hold)\s+(\S+)\s*", line)
        if not m:
            raise SimError(f"slack report: unparsed line {line!r}")
        corner, kind, value = m.groups()
        if corner not in CORNERS:
            raise SimError(f"slack report: unknown corner {corner!r}")
        if (corner, kind) in found:
            raise SimError(f"slack report: {corner} {kind} twice")
        found[(corner, kind)] = _number(value, f"slack report, {corner} {kind}")
    missing = [f"{c} {k}" for c in CORNERS for k in ("setup", "hold") if (c, k) not in found]
    if missing:
        raise SimError("slack report: no " + ", ".join(missing))
    return (min(found[(c, "setup")] for c in CORNERS), min(found[(c, "hold")] for c in CORNERS), found)


def _metrics(text, what):
    try:
        data = json.loads(text)
    except json.JSONDecodeError as e:
        raise SimError(f"{what}: garbled JSON: {e}") from e
    if not isinstance(data, dict):
        raise SimError(f"{what}: not a JSON object")
    return data


def _metric(data, key, what):
    if key not in data:
        raise SimError(f"{what}: no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SimError(f"{what}: {key} is not a number: {value!r}")
    return _number(value, f"{what}, {key}")


def read_route(text):
    """Detailed-route violations from the route step's metrics."""
    value = _metric(_metrics(text, "route metrics"), "detailedroute__route__drc_errors", "route metrics")
    if value < 0 or value != int(value):
        raise SimError(f"route metrics: violation count {value!r}")
    return int(value)


def read_area(text):
    """Cells (without fill and taps), core and die area in um2 from the final report's metrics."""
    data = _metrics(text, "final metrics")
    cells = _metric(data, "finish__design__instance__count__stdcell", "final metrics")
    core = _metric(data, "finish__design__core__area", "final metrics")
    die = _metric(data, "finish__design__die__area", "final metrics")
    if cells <= 0 or core <= 0 or die < core:
        raise SimError(f"final metrics: cells {cells}, core {core}, die {die}")
    return int(cells), core, die


def read_time(text):
    """User plus system and wall seconds from '/usr/bin/time -f "user %U sys %S wall %e"'."""
    m = re.fullmatch(r"\s*user\s+(\S+)\s+sys\s+(\S+)\s+wall\s+(\S+)\s*", text)
    if not m:
        raise SimError(f"flow time: unparsed {text.strip()[:80]!r}")
    user, system, wall = (_number(v, "flow time") for v in m.groups())
    return user + system, wall


def read_syncs(synth, final):
    """Synchronisers kept whole by synthesis, and those with both flops in the routed netlist."""
    kept = set(re.findall(r"^module \\lecor_(?:rst)?sync\$lecor_ctrl\.(\S+)\s*\(", synth, re.M))
    if not kept:
        raise SimError("synthesised netlist: no synchroniser module")
    stages = {}
    for inst in re.findall(r"^\s*sky130_fd_sc_hd__df\w+\s+\\?(\S+)\s*\(", final, re.M):
        m = re.fullmatch(r"(.+)/(meta|q|rst_n)(?:\[\d+\])?\$\S*", inst)
        if m:
            stages.setdefault(m.group(1), {}).setdefault(m.group(2), 0)
            stages[m.group(1)][m.group(2)] += 1
    whole = {name for name, s in stages.items()
             if s.get("meta", 0) > 0 and s.get("meta") == s.get("q", 0) + s.get("rst_n", 0)}
    return len(kept), len(kept & whole), sum(sum(s.values()) for n, s in stages.items() if n in kept)


def run_flow(folder):
    log = folder / "run.log"
    with open(log, "w") as out:
        try:
            r = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(folder / "flow")], cwd=ROOT,
                               stdout=out, stderr=subprocess.STDOUT)
        except OSError as e:
            raise SimError(f"flow/run.sh could not run: {e}") from e
    if r.returncode != 0:
        raise SimError(f"flow/run.sh exited {r.returncode}: {log.read_text()[-600:]}")


def _read(path):
    if not path.is_file():
        raise SimError(f"missing {path}")
    return path.read_text()


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or str(folder) == ".":
        raise SimError("give a folder or set SIGNOFF_DIR")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    run_flow(folder)
    work = folder / "flow"
    failed = []
    steps = (
        (lambda: read_route(_read(work / "logs" / PLACE / "5_2_route.json")),
         lambda v: emit("route_violations", v, "{:.0f}")),
        (lambda: read_slack(_read(work / "reports" / PLACE / "lecor_slack.rpt")),
         lambda v: (emit("setup_slack_ns", v[0], "{:.3f}"), emit("hold_slack_ns", v[1], "{:.3f}"),
                    print("# slack by corner: " + ", ".join(f"{c} {k} {s:.3f}" for (c, k), s in v[2].items()),
                          flush=True))),
        (lambda: read_area(_read(work / "logs" / PLACE / "6_report.json")),
         lambda v: (emit("cells", v[0], "{:.0f}"), emit("core_area_um2", v[1], "{:.0f}"),
                    emit("die_area_um2", v[2], "{:.0f}"))),
        (lambda: read_syncs(_read(work / "results" / PLACE / "1_2_yosys.v"),
                            _read(work / "results" / PLACE / "6_final.v")),
         lambda v: (emit("syncs", v[0], "{:.0f}"), emit("syncs_kept", v[1], "{:.0f}"),
                    emit("sync_flops", v[2], "{:.0f}"))),
        (lambda: read_time(_read(work / "time.txt")),
         lambda v: (emit("cpu_s", v[0], "{:.0f}"), emit("wall_s", v[1], "{:.0f}"))),
    )
    for read, show in steps:
        try:
            show(read())
        except SimError as e:
            failed.append(str(e))
            print(f"# {e}", flush=True)
    if failed:
        raise SimError("; ".join(failed))


if __name__ == "__main__":
    main_guard(main)
