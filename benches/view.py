"""Bench view: the simulation view in Icarus at the corner, against the model's cold start."""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# the model package (project root) before benches/model.py
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
from lecor_sim import SimError, emit, emit_cost, main_guard  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")
N_DIV = 32
F_RANGE = (3.12e9, 3.28e9)     # the specification's range, at 32 times the reference
MIN_PULSE = 0.40               # the specification's narrowest pulse, a share of the period
HOLD_PPM = 1000.0              # frequency held through the reference's loss
S_SEARCH, S_LOCKED = 6, 9
T_BUILD = 120                  # s
T_RUN = 1200                   # s: one view run


class ViewError(ValueError):
    pass


# the view bench's log: a header, then "t_ps name value..." lines in time order

class Log:
    def __init__(self, corner, ref_ps, events, ended):
        self.corner = corner
        self.ref_ps = ref_ps
        self.events = events          # (t_ps, name, values)
        self.ended = ended            # the run reached its end (not a lock time-out)

    def levels(self, name):
        return [(t, v[0]) for t, n, v in self.events if n == name]

    def first(self, name, value=None, after=-np.inf):
        return next((t for t, v in self.levels(name) if t > after and (value is None or v == value)), None)


def read_log(path):
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"no view log {path}")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3:
        raise ViewError(f"{path}: short view log")
    head = dict(line.split(None, 1) for line in lines[:2] if len(line.split(None, 1)) == 2)
    if set(head) != {"corner", "ref_ps"}:
        raise ViewError(f"{path}: no 'corner' and 'ref_ps' header")
    try:
        ref_ps = float(head["ref_ps"])
    except ValueError as e:
        raise ViewError(f"{path}: garbled ref_ps {head['ref_ps']!r}") from e
    events, ended, t_last = [], False, -np.inf
    for line in lines[2:]:
        parts = line.split()
        try:
            t = float(parts[0])
            name = parts[1]
            if name == "timeout":
                values = ()
            else:
                values = tuple(float(x) if name == "f_osc" else int(x) for x in parts[2:])
                if not values:
                    raise ValueError("no value")
        except (ValueError, IndexError) as e:
            raise ViewError(f"{path}: unparsed line {line!r}") from e
        if name not in ("ref_stop", "ref_return", "f_osc") and t < t_last:
            raise ViewError(f"{path}: time runs back at {line!r}")
        if name not in ("ref_stop", "ref_return", "f_osc"):
            t_last = t
        if name == "end":
            ended = True
        events.append((t, name, values))
    if not ended and not any(n == "timeout" for _, n, _ in events):
        raise ViewError(f"{path}: the run did not finish")
    return Log(head["corner"], ref_ps, events, ended)


def phase_edges(ph):
    """Rising and falling edge times of each of the eight phases from the (t, 8-bit value) changes."""
    rises = [[] for _ in range(8)]
    falls = [[] for _ in range(8)]
    old = 0
    for t, v in ph:
        for k in range(8):
            a, b = (old >> k) & 1, (v >> k) & 1
            if b > a:
                rises[k].append(t)
            elif b < a:
                falls[k].append(t)
        old = v
    return [np.array(r) for r in rises], [np.array(f) for f in falls]


def spacing(rises, t_from, t_to):
    """Over each ph0 cycle inside [t_from, t_to]: (every phase once and in order, worst error from k x 45 degrees,
    cycles judged). Fails with fewer than two cycles."""
    r0 = rises[0][(rises[0] >= t_from) & (rises[0] <= t_to)]
    if r0.size < 3:
        raise ViewError(f"spacing: {r0.size} ph0 rising edges in the window")
    ok, worst = True, 0.0
    for a, b in zip(r0[:-1], r0[1:]):
        period = b - a
        at = [a]
        for k in range(1, 8):
            inside = rises[k][(rises[k] > a) & (rises[k] < b)]
            if inside.size != 1:
                ok = False
                break
            at.append(float(inside[0]))
        if not ok:
            break
        if any(y <= x for x, y in zip(at[:-1], at[1:])):
            ok = False
        worst = max(worst, max(abs((t - a) / period * 360.0 - 45.0 * k) for k, t in enumerate(at)))
    return ok, worst, r0.size - 1


def freq_ratio(rises0, ref_ps, t_from, t_to):
    """Mean frequency of ph0 over the window against the reference's."""
    r = rises0[(rises0 >= t_from) & (rises0 <= t_to)]
    if r.size < 3:
        raise ViewError(f"freq_ratio: {r.size} ph0 rising edges in the window")
    return (r.size - 1) / (r[-1] - r[0]) * ref_ps


def narrowest(rises, falls):
    """Shortest high or low time of any phase between two of its own edges (ps), and the median ph0 period."""
    widths = []
    for r, f in zip(rises, falls):
        e = np.sort(np.concatenate([r, f]))
        if e.size >= 2:
            widths.append(float(np.min(np.diff(e))))
    if not widths or rises[0].size < 2:
        raise ViewError("narrowest: no complete pulse")
    return min(widths), float(np.median(np.diff(rises[0])))


def coldstart(log):
    """rst_n's release to the first lock (us)."""
    t_rel = log.first("rst_n", 1)
    if t_rel is None:
        raise ViewError("no rst_n release in the log")
    t_lock = log.first("lock", 1, after=t_rel)
    if t_lock is None:
        raise ViewError("no lock after rst_n's release")
    return (t_lock - t_rel) / 1e6


def states_until(log, t_end):
    """(us from rst_n's release, code) at each state entry up to t_end."""
    t_rel = log.first("rst_n", 1)
    if t_rel is None:
        raise ViewError("no rst_n release in the log")
    return [(round((t - t_rel) / 1e6, 3), s) for t, s in log.levels("state") if t_rel < t <= t_end]


def compare_states(view, model):
    """(same codes in the same order, the largest gap in entry time in us over the pairs)."""
    if not view or not model:
        raise ViewError("compare_states: an empty state list")
    same = [s for _, s in view] == [s for _, s in model]
    gap = max(abs(a - b) for (a, _), (b, _) in zip(view, model))
    return same, gap


def err_pct(view_us, model_us):
    if not model_us > 0 or not view_us > 0:
        raise ViewError(f"cold-start times must be positive: view {view_us}, model {model_us}")
    return abs(view_us - model_us) / model_us * 100.0


def rtl_parameter(name, path=ROOT / "rtl" / "lecor_ctrl.sv"):
    if not path.is_file():
        raise ViewError(f"no {path}")
    m = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", path.read_text())
    if not m:
        raise ViewError(f"{path}: no parameter {name}")
    return int(m.group(1))


def reference_loss(log, n_lost):
    """The reference's loss and return: a dict of figures and a list of what failed."""
    t_stop, t_back = log.first("ref_stop"), log.first("ref_return")
    if t_stop is None or t_back is None:
        raise ViewError("no reference stop and return in the log")
    t_lor = log.first("lor", 1, after=t_stop - 1)
    bad = []
    if t_lor is None or t_lor > t_back:
        raise ViewError("lor did not rise while the reference was away")
    delay = t_lor - t_stop
    if not 0 < delay <= (n_lost + 3) * log.ref_ps:
        bad.append(f"lor {delay / 1e3:.1f} ns after the first missing edge (at most {n_lost + 3} cycles)")
    ph = log.levels("ph")
    _, period = narrowest(*phase_edges(ph))
    # each phase ends the pulse it has begun: quiet one period after lor
    late = [(t, v) for t, v in ph if t_lor + period < t < t_back]
    if late:
        bad.append(f"{len(late)} phase edges after lor, first at {late[0][0] / 1e6:.4f} us")
    low = [v for t, v in ph if t < t_back]
    if not low or low[-1] != 0:
        bad.append("the phases are not all low while the reference is away")
    f = [v[0] for t, n, v in log.events if n == "f_osc"]
    if len(f) != 2:
        raise ViewError(f"{len(f)} f_osc lines, want one at the stop and one at the return")
    drift = (f[1] - f[0]) / f[0] * 1e6
    if abs(drift) > HOLD_PPM:
        bad.append(f"frequency moved {drift:.0f} ppm while held")
    t_relock = log.first("lock", 1, after=t_back)
    if t_relock is None:
        raise ViewError("no lock after the reference's return")
    after = [s for t, s in log.levels("state") if t_back < t <= t_relock]
    if S_SEARCH in after or any(s not in (8, 9, 10) for s in after):
        bad.append(f"states between return and relock {after}: a new search or a restart")
    if [v for t, v in log.levels("band") if t_stop < t <= t_relock]:
        bad.append("the band moved")
    found = [v[1] for t, n, v in log.events if n == "reg" and v[0] == 4]
    if len(found) != 2 or found[0] != found[1]:
        bad.append(f"FOUND read {found}, want the same band twice")
    if not [t for t, v in ph if t > t_relock]:
        bad.append("no phase edges after relock")
    return dict(t_stop=t_stop, t_back=t_back, t_lor=t_lor, t_relock=t_relock, lor_delay_ns=delay / 1e3,
                drift_ppm=drift, relock_us=(t_relock - t_back) / 1e6), bad


def judge_main(log, n_lost):
    """Figures of the main run: cold start, phases while locked, the reference's loss and return."""
    if not log.ended:
        raise ViewError("the view did not lock within the run")
    out = dict(coldstart_us=coldstart(log))
    loss, bad = reference_loss(log, n_lost)
    ph = log.levels("ph")
    rises, falls = phase_edges(ph)
    t_lock = log.first("lock", 1)
    windows = [(t_lock + 100e3, loss["t_stop"]), (loss["t_relock"] + 100e3, np.inf)]
    ok, worst, ratio = True, 0.0, []
    for a, b in windows:
        o, w, _ = spacing(rises, a, b)
        ok, worst = ok and o, max(worst, w)
        ratio.append(freq_ratio(rises[0], log.ref_ps, a, b))
    width, period = narrowest(rises, falls)
    out.update(phase_order_ok=int(ok), spacing_err_deg=worst, freq_ratio=ratio[0], freq_ratio_relock=ratio[1],
               min_pulse_pct=width / period * 100.0, lor_delay_ns=loss["lor_delay_ns"],
               hold_drift_ppm=loss["drift_ppm"], relock_us=loss["relock_us"])
    if width < MIN_PULSE * period:
        bad.append(f"a pulse of {width:.1f} ps in a period of {period:.1f} ps")
    if any(v for _, v in log.levels("cal_fail")) or any(v for _, v in log.levels("order_fail")):
        bad.append("cal_fail or order_fail set")
    out["lor_ok"] = int(not bad)
    out["lor_failed"] = bad
    return out


def judge_range(log):
    """32 times the reference after lock at a range end: the ratio, or None without lock."""
    if not log.ended:
        return None
    t_lock = log.first("lock", 1)
    rises, _ = phase_edges(log.levels("ph"))
    return freq_ratio(rises[0], log.ref_ps, t_lock + 100e3, np.inf)


# runs

def build(folder, corner):
    vvp = folder / "view.vvp"
    srcs = [ROOT / "view" / "lecor_view.sv"] + sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "tb" / "view_tb.sv"]
    missing = [str(p) for p in srcs if not p.is_file()]
    if missing or len(srcs) < 4:
        raise SimError(f"view: missing sources {missing}")
    cmd = ["iverilog", "-g2012", f'-DLECOR_CORNER="{corner}"', "-I", str(ROOT / "view"), "-o", str(vvp)]
    run_cmd(cmd + [str(p) for p in srcs], folder / "build.log", T_BUILD)
    return vvp


def run_cmd(cmd, log, timeout):
    try:
        r = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise SimError(f"view: {cmd[0]} could not run: {e}") from e
    log.write_text(r.stdout + r.stderr)
    if r.returncode != 0 or "error" in (r.stdout + r.stderr).lower():
        raise SimError(f"view: {cmd[0]} exited {r.returncode}: {(r.stdout + r.stderr)[-400:]}")


def simulate(vvp, folder, name, args):
    log = folder / f"{name}.log"
    log.unlink(missing_ok=True)
    run_cmd(["vvp", "-n", str(vvp), f"+log={log}"] + args, folder / f"{name}.vvp.log", T_RUN)
    return read_log(log)


def model_coldstart(params, folder):
    import coldstart as cs
    try:
        return cs.run(params, folder)
    except cs.ColdStartError as e:
        raise SimError(f"model cold start: {e}") from e


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or str(folder) == ".":
        raise SimError("give a folder or set SIGNOFF_DIR")
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    if corner not in CORNERS:
        raise SimError(f"the view has timing at {', '.join(CORNERS)}, not {corner}")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    from model import plant
    try:
        params = plant.load(ROOT / "view" / f"plant_{corner}.json")
    except plant.PlantError as e:
        raise SimError(f"view: {e}") from e
    vvp = build(folder, corner)
    refs = {name: N_DIV / f * 1e12 for name, f in zip(("low", "high"), F_RANGE)}
    try:
        with ThreadPoolExecutor(max_workers=2) as ex:
            f_model = ex.submit(model_coldstart, params, folder / "model")
            f_main = ex.submit(simulate, vvp, folder, "view", [])
            model = f_model.result()
            log = f_main.result()
            f_range = {n: ex.submit(simulate, vvp, folder, f"view_{n}", [f"+ref_ps={p:.6f}", "+gap=0"])
                       for n, p in refs.items()}
            ranges = {n: f.result() for n, f in f_range.items()}
        if log.corner != corner:
            raise ViewError(f"the view ran at {log.corner}, not {corner}")
        d = judge_main(log, rtl_parameter("N_LOST"))
        view_states = states_until(log, log.first("lock", 1))
        model_states = [(t, s) for t, s in model["states"] if s != 0]
        same, gap = compare_states(view_states, model_states)
        ratios = {n: judge_range(lg) for n, lg in ranges.items()}
        err = err_pct(d["coldstart_us"], model["coldstart_us"])
    except ViewError as e:
        raise SimError(f"view: {e}") from e
    emit("coldstart_us", d["coldstart_us"], "{:.3f}")
    emit("model_coldstart_us", model["coldstart_us"], "{:.3f}")
    emit("coldstart_err_pct", err, "{:.2f}")
    emit("states_match", int(same), "{:.0f}")
    emit("state_gap_us", gap, "{:.3f}")
    if not same:
        print(f"# states (us: code) view {view_states}, model {model_states}", flush=True)
    emit("phase_order_ok", d["phase_order_ok"], "{:.0f}")
    emit("spacing_err_deg", d["spacing_err_deg"], "{:.4f}")
    emit("freq_ratio", d["freq_ratio"], "{:.6f}")
    print(f"# after relock: freq_ratio {d['freq_ratio_relock']:.6f}", flush=True)
    emit("min_pulse_pct", d["min_pulse_pct"], "{:.2f}")
    emit("lor_delay_ns", d["lor_delay_ns"], "{:.2f}")
    emit("hold_drift_ppm", d["hold_drift_ppm"], "{:.1f}")
    emit("lor_ok", d["lor_ok"], "{:.0f}")
    for m in d["lor_failed"]:
        print(f"# reference loss: {m}", flush=True)
    emit("relock_us", d["relock_us"], "{:.3f}")
    for n, f in zip(ratios, F_RANGE):
        r = ratios[n]
        print(f"# at {f / 1e9:.2f} GHz (reference {f / N_DIV / 1e6:.4f} MHz): "
              + ("no lock" if r is None else f"locked, freq_ratio {r:.6f}"), flush=True)
    emit("range_lock", sum(r is not None and abs(r - N_DIV) < 1e-3 * N_DIV for r in ratios.values()), "{:.0f}")
    emit_cost()


if __name__ == "__main__":
    main_guard(main)
