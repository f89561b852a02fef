import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import plant  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")
V_MARGIN = 0.35           # the model bench prints the pump at 0.35 V, vdd/2 and vdd - 0.35 V
FIGURES = ("preset_v", "band_lock", "vlock_v", "kvco_mhz_v", "icp_ua", "lf_r_kohm", "lf_c1_pf", "c2_total_pf",
           "reset_ps", "cut_ns", "div_delay_ps")


class CaseError(ValueError):
    pass


def read_log(path):
    if not path.is_file():
        raise CaseError(f"no log {path}")
    return path.read_text()


def figures(text, path):
    out = {}
    for line in text.splitlines():
        m = re.match(r"^([a-z_0-9]+) = (\S+)$", line.strip())
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError as e:
                raise CaseError(f"{path}: unparsed figure line {line!r}") from e
    return out


def comment(text, head, path):
    """The pairs of a '# head ...: a:b a:b' line."""
    for line in text.splitlines():
        if line.startswith("# " + head):
            return line[len("# " + head):].split()
    raise CaseError(f"{path}: no line '# {head}'")


def pairs(tokens, path, what):
    try:
        return [tuple(float(x) for x in re.sub(r"n$", "", t).split(":")) for t in tokens]
    except ValueError as e:
        raise CaseError(f"{path}: garbled {what}: {tokens}") from e


def corner_set(spec, corner, label):
    mpath = spec / "model" / corner / "command.log"
    spath = spec / "startup" / corner / "command.log"
    dpath = spec / "div" / corner / "command.log"
    m = read_log(mpath)
    fig = figures(m, mpath)
    missing = [k for k in FIGURES if k not in fig]
    if missing:
        raise CaseError(f"{mpath}: no figure {', '.join(missing)}")
    bands = pairs(comment(m, "every band at the preset (GHz): ", mpath), mpath, "band line")
    if [int(b) for b, _ in bands] != list(range(16)):
        raise CaseError(f"{mpath}: the band line does not list bands 0 to 15")
    band = int(fig["band_lock"])
    curve = pairs(comment(m, f"lock band {band} curve (V:GHz): ", mpath), mpath, "lock curve")
    node = comment(m, "pump node while steered to vctrl, UP/DN (V:pF): ", mpath)
    node = [(float(a), *map(float, b.split("/"))) for a, b in (t.split(":") for t in node)]
    pump = comment(m, "pump UP/DN/leak at 0.35, vdd/2, vdd-0.35 (uA): ", mpath)
    pump = [tuple(float(x.rstrip("n")) for x in t.split("/")) for t in pump]
    if len(pump) != 3 or any(len(p) != 3 for p in pump):
        raise CaseError(f"{mpath}: garbled pump line")
    vdd = curve[-1][0]          # the lock band's last tuning point is at vdd
    s = read_log(spath)
    sfig = figures(s, spath)
    d = read_log(dpath)
    dfig = figures(d, dpath)
    for k, src, p in (("start_ns", sfig, spath), ("forward", sfig, spath), ("bias_start_ns", dfig, dpath),
                      ("smp_loss_ns", dfig, dpath)):
        if k not in src:
            raise CaseError(f"{p}: no figure {k}")
    out = {
        "generated": f"by tb/plant_cases.py from {label}; do not edit",
        "corner": corner,
        "vdd": vdd,
        "v_pre": fig["preset_v"],
        "f_pre_ghz": [f for _, f in bands],
        "band_lock": band,
        "lock_curve": {"v": [v for v, _ in curve], "f_ghz": [f for _, f in curve]},
        "pump": {"v": [V_MARGIN, round(vdd / 2, 4), round(vdd - V_MARGIN, 4)], "i_up_ua": [p[0] for p in pump],
                 "i_dn_ua": [p[1] for p in pump], "i_leak_na": [p[2] for p in pump]},
        "pump_node": {"v": [n[0] for n in node], "c_up_pf": [n[1] for n in node], "c_dn_pf": [n[2] for n in node]},
        "r_kohm": fig["lf_r_kohm"],
        "c1_pf": fig["lf_c1_pf"],
        "c2_pf": fig["c2_total_pf"],
        "reset_ps": fig["reset_ps"],
        "cut_ns": fig["cut_ns"],
        "div_delay_ps": fig["div_delay_ps"],
        "vlock_v": fig["vlock_v"],
        "kvco_mhz_v": fig["kvco_mhz_v"],
        "icp_ua": fig["icp_ua"],
        "bias_start_ns": dfig["bias_start_ns"],
        "ring_start_ns": sfig["start_ns"],
        "forward": int(sfig["forward"]),
        "ord_stop_ns": dfig["smp_loss_ns"],
        "sources": {
            "model bench": "preset, bands at the preset, lock band curve, pump, filter, detector, divider delay",
            "div bench": "bias_start_ns (bias currents settled after en), ord_stop_ns (sampler reads 111 after "
                         "the tanks stop)",
            "startup bench": "ring_start_ns (supply at 90 % to the tank at 90 % of its amplitude, the bias rising "
                             "with the supply: taken whole as the ring's start after tail_en), forward",
            "assumed": "vdd from the lock band's last tuning point; the preset arms' time constant from R and the "
                       "arms' 6/14 share of it; wide 0.1 ns after the reference edge",
        },
    }
    plant.check(out)
    return out


def dumps(d):
    """One key a line."""
    return "{\n" + ",\n".join(f" {json.dumps(k)}: {json.dumps(v)}" for k, v in d.items()) + "\n}\n"


USAGE = 'usage: plant_cases.py RUN_SPEC_DIR "RUN LABEL" [OUT_DIR]'


def main(argv):
    if len(argv) not in (3, 4):
        print(USAGE, file=sys.stderr)
        return 2
    spec, label = Path(argv[1]), argv[2]
    dest = Path(argv[3]) if len(argv) == 4 else ROOT / "tests" / "cases"
    sets = {c: corner_set(spec, c, label) for c in CORNERS}
    dest.mkdir(parents=True, exist_ok=True)
    for c, d in sets.items():
        (dest / f"plant_{c}.json").write_text(dumps(d))
        print(f"{dest / f'plant_{c}.json'}: band {d['band_lock']}, preset {d['v_pre']} V")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (CaseError, plant.PlantError) as e:
        print(f"plant_cases: {e}", file=sys.stderr)
        sys.exit(1)
