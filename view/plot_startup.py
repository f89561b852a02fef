"""Start-up timing of the simulation view at each corner, from the view bench's runs."""
import datetime
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import view as bench  # noqa: E402

USAGE = "usage: plot_startup.py OUT.png RUN_FOLDER ...  (each RUN_FOLDER holds view/CORNER/view.log)"

CORNERS = ("tt", "ss_hot", "ff_cold")
TRACES = ("bias_en", "tail_en", "cpl_strong", "search", "cp_en", "lock", "out_en")
NAMES = {1: "BIAS", 2: "LIVE", 3: "ORDER", 5: "NORMAL", 6: "SEARCH", 8: "LOCKWAIT", 9: "LOCKED"}
S_SEARCH = 6


def find_logs(folders):
    logs = {}
    for folder in folders:
        folder = Path(folder)
        spec = folder / "spec" if (folder / "spec" / "view").is_dir() else folder
        for corner in CORNERS:
            p = spec / "view" / corner / "view.log"
            if p.is_file():
                logs[corner] = p
    if not logs:
        raise bench.ViewError(f"no view/CORNER/view.log under {', '.join(str(f) for f in folders)}")
    return {c: logs[c] for c in CORNERS if c in logs}


def steps(log, name, t_rel, t_end):
    """(us, level) of a control from rst_n's release to t_end, as a step trace."""
    if name == "search":
        pts = [(t, int(s == S_SEARCH)) for t, s in log.levels("state")]
    else:
        pts = log.levels(name)
    if not pts:
        raise bench.ViewError(f"no {name} in the log")
    level = 0
    xs, ys = [0.0], []
    for t, v in pts:
        if t <= t_rel:
            level = v
        elif t <= t_end:
            ys.append(level)
            xs.append((t - t_rel) / 1e6)
            level = v
    ys += [level, level]
    xs.append((t_end - t_rel) / 1e6)
    return xs, ys


def draw(logs, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(len(logs), 1, figsize=(8.0, 1.9 * len(logs) + 0.9), sharex=True, squeeze=False)
    stamp = []
    for ax, (corner, path) in zip(axes[:, 0], logs.items()):
        log = bench.read_log(path)
        t_rel = log.first("rst_n", 1)
        t_lock = log.first("lock", 1, after=t_rel)
        if t_rel is None or t_lock is None:
            raise bench.ViewError(f"{path}: no release or no lock")
        t_stop = log.first("ref_stop")
        t_end = min(t_lock + 0.3e6, t_stop if t_stop is not None else float("inf"))
        for j, name in enumerate(TRACES):
            xs, ys = steps(log, name, t_rel, t_end)
            y0 = len(TRACES) - 1 - j
            ax.step(xs, [y0 + 0.7 * y for y in ys], where="post", lw=1.2)
        ax.set_yticks([len(TRACES) - 1 - j + 0.35 for j in range(len(TRACES))], TRACES, fontsize=8)
        ax.set_ylim(-0.3, len(TRACES) + 1.6)
        for t, s in log.levels("state"):
            if t_rel < t <= t_lock and s in NAMES:
                x = (t - t_rel) / 1e6
                ax.axvline(x, color="0.8", lw=0.6, zorder=0)
                ax.text(x, len(TRACES) - 0.1, NAMES[s], fontsize=6, rotation=90, va="bottom", ha="right")
        found = [v[1] for t, n, v in log.events if n == "reg" and v[0] == 4]
        ax.set_title(f"{corner}: lock {(t_lock - t_rel) / 1e6:.3f} us after rst_n, band {found[0] if found else '?'}",
                     fontsize=9, loc="left")
        ax.grid(axis="x", alpha=0.3)
        stamp.append(datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
                     .strftime("%Y-%m-%d %H:%M"))
    axes[-1, 0].set_xlabel("time from rst_n's release (us)")
    fig.suptitle("Simulation view in Icarus: the logic's RTL around the analog part fitted by the model bench "
                 f"(model, not transistors), view bench runs of {min(stamp)} UTC", fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    plt.close(fig)


def main(argv):
    if len(argv) < 3:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        draw(find_logs(argv[2:]), argv[1])
    except bench.ViewError as e:
        print(f"plot_startup: {e}", file=sys.stderr)
        return 1
    print(f"{argv[1]}: {Path(argv[1]).stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
