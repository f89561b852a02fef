"""The simulation view's timing per corner and its parameter sets, from the model bench's runs."""
import datetime
import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import plant  # noqa: E402

USAGE = "usage: gen_timing.py RUN_FOLDER ... [--out DIR]  (each RUN_FOLDER holds model/CORNER/coldstart/plant.json)"

VIEW = ROOT / "view"
CORNERS = ("tt", "ss_hot", "ff_cold")
SET = Path("model") / "{corner}" / "coldstart" / "plant.json"
LOG = Path("model") / "{corner}" / "command.log"


class TimingError(ValueError):
    pass


def grid_points(view_sv=VIEW / "lecor_view.sv"):
    """N_GRID of the view: its tables' points from 0 to vdd."""
    if not view_sv.is_file():
        raise TimingError(f"no view {view_sv}")
    m = re.search(r"localparam\s+int\s+N_GRID\s*=\s*(\d+)\s*;", view_sv.read_text())
    if not m or int(m.group(1)) < 3:
        raise TimingError(f"{view_sv}: no N_GRID of three or more points")
    return int(m.group(1))


def spec_folder(folder):
    folder = Path(folder)
    return folder / "spec" if (folder / "spec" / "model").is_dir() else folder


def find_sets(folders):
    """{corner: (path of its parameter set, the bench's command.log)}, each corner once."""
    found = {}
    for folder in folders:
        spec = spec_folder(folder)
        if not (spec / "model").is_dir():
            raise TimingError(f"{folder}: no model bench run in it")
        for corner in CORNERS:
            p = spec / str(SET).format(corner=corner)
            if p.parent.parent.is_dir():
                if corner in found:
                    raise TimingError(f"corner {corner} found twice: {found[corner][0]} and {p}")
                found[corner] = (p, spec / str(LOG).format(corner=corner))
    missing = [c for c in CORNERS if c not in found]
    if missing:
        raise TimingError(f"no model bench run at {', '.join(missing)}")
    return found


def coldstart_us(log):
    """The model bench's coldstart_us at that run (its command.log)."""
    if not log.is_file():
        raise TimingError(f"no log {log}")
    found = re.findall(r"^coldstart_us = (\S+)$", log.read_text(errors="replace"), re.M)
    if len(found) != 1:
        raise TimingError(f"{log}: {len(found)} 'coldstart_us = ' lines")
    try:
        return float(found[0])
    except ValueError as e:
        raise TimingError(f"{log}: garbled coldstart_us {found[0]!r}") from e


def load_set(path, corner):
    try:
        d = plant.load(path)
    except plant.PlantError as e:
        raise TimingError(str(e)) from e
    if d["corner"] != corner:
        raise TimingError(f"{path}: corner {d['corner']!r}, found under {corner}")
    return d


def utc(path):
    t = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return t.strftime("%Y-%m-%d %H:%M UTC")


def tables(d, n):
    """The view's tables on n points from 0 to vdd, from the plant built on the set (SI units)."""
    p = plant.Plant(d)
    v = np.linspace(0.0, p.vdd, n)
    pump = p.pumps[1]
    return {
        "tune": np.interp(v, p.v_grid, p.f_grid),
        "i_up": np.interp(v, pump.v, pump.i_up),
        "i_dn": np.interp(v, pump.v, pump.i_dn),
        "i_leak": np.interp(v, pump.v, pump.i_leak),
        "c_up": np.interp(v, pump.v_node, pump.c_up),
        "c_dn": np.interp(v, pump.v_node, pump.c_dn),
    }


def scalars(d):
    return {
        "vdd": float(d["vdd"]),
        "v_pre": float(d["v_pre"]),
        "r": float(d["r_kohm"]) * 1e3,
        "c1": float(d["c1_pf"]) * 1e-12,
        "c2": float(d["c2_pf"]) * 1e-12,
        "t_reset": float(d["reset_ps"]) * 1e-12,
        "t_cut": float(d["cut_ns"]) * 1e-9,
        "t_div": float(d["div_delay_ps"]) * 1e-12,
        "t_bias": float(d["bias_start_ns"]) * 1e-9,
        "t_ring": float(d["ring_start_ns"]) * 1e-9,
        "t_ord_stop": float(d["ord_stop_ns"]) * 1e-9,
    }


def array_lines(name, values, width=112):
    """name = '{...}; wrapped, eight spaces in."""
    items = [f"{x:.9g}" for x in values]
    lines, line = [], f"        {name} = '{{"
    for k, s in enumerate(items):
        s += "};" if k == len(items) - 1 else ","
        if len(line) + len(s) + 1 > width:
            lines.append(line.rstrip())
            line = "            "
        line += s + " "
    lines.append(line.rstrip())
    return lines


def corner_block(d, n):
    out = []
    for k, x in scalars(d).items():
        out.append(f"        {k:<10} = {x:.9g};")
    out.append(f"        forward    = {int(d['forward'])};")
    out += array_lines("f_pre", np.asarray(d["f_pre_ghz"], float) * 1e9)
    for k, x in tables(d, n).items():
        out += array_lines(k, x)
    return out


def svh_text(sets, head, n):
    lines = [f"// {head}", "task automatic timing(input string corner);"]
    for j, (corner, d) in enumerate(sets.items()):
        lines.append(f"    {'if' if j == 0 else 'end else if'} (corner == \"{corner}\") begin")
        lines += corner_block(d, n)
    lines += ["    end else begin",
              f"        $fatal(1, \"lecor_view: no timing for corner %s ({', '.join(sets)})\", corner);",
              "    end", "endtask", ""]
    return "\n".join(lines)


def dumps(d):
    """One key a line."""
    return "{\n" + ",\n".join(f" {json.dumps(k)}: {json.dumps(v)}" for k, v in d.items()) + "\n}\n"


def commit():
    try:
        r = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                           timeout=20)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise TimingError(f"git could not run: {e}") from e
    if r.returncode != 0 or not r.stdout.strip():
        raise TimingError("git gave no commit")
    return r.stdout.strip()


def generate(folders, out=VIEW, rev=None):
    """Write out/lecor_view_timing.svh and out/plant_CORNER.json; returns {corner: (set, coldstart_us)}."""
    n = grid_points()
    found = find_sets(folders)
    rev = rev or commit()
    sets, done = {}, {}
    for corner in CORNERS:
        path, log = found[corner]
        d = load_set(path, corner)
        cold = coldstart_us(log)
        run = f"{path.parent.parent.relative_to(ROOT) if path.is_relative_to(ROOT) else path.parent.parent}"
        d = dict(d)
        d["generated"] = (f"by view/gen_timing.py from the model bench's live fit at {corner} ({run}, finished "
                          f"{utc(path)}, the circuits of commit {rev}; its cold start {cold:.3f} us); do not edit")
        sets[corner] = d
        done[corner] = (d, cold)
    runs = ", ".join(f"{c} {utc(found[c][0])}" for c in CORNERS)
    head = (f"generated by `.venv/bin/python view/gen_timing.py {' '.join(str(f) for f in folders)}` from the "
            f"model bench runs on the circuits of commit {rev} ({runs}); do not edit")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "lecor_view_timing.svh").write_text(svh_text(sets, head, n))
    for corner, d in sets.items():
        (out / f"plant_{corner}.json").write_text(dumps(d))
    return done


def main(argv):
    args = list(argv[1:])
    out = VIEW
    if "--out" in args:
        k = args.index("--out")
        if k + 1 >= len(args):
            print(USAGE, file=sys.stderr)
            return 2
        out = Path(args[k + 1])
        del args[k:k + 2]
    if not args:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        done = generate(args, out)
    except TimingError as e:
        print(f"gen_timing: {e}", file=sys.stderr)
        return 1
    for corner, (d, cold) in done.items():
        print(f"{corner}: band {d['band_lock']}, preset {d['v_pre']} V, model cold start {cold:.3f} us")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
