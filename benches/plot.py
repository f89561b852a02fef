import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lecor_meas as lm  # noqa: E402
import lock_meas  # noqa: E402


def plot_lock(folder, out):
    folder = Path(folder)
    t, w = lm.read_wrdata(folder / "settle" / "settle.dat", ["ref", "div", "vctrl"])
    vdd = float(np.max(w["ref"]))
    r, d = lock_meas.pair_edges(lm.crossings(t, w["ref"], vdd / 2), lm.crossings(t, w["div"], vdd / 2))
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True, dpi=100)
    a1.plot(t * 1e6, w["vctrl"], lw=0.8)
    a1.set_ylabel("vctrl (V)")
    a1.set_title("Lock at tt: loop bench, settling run, schematic\n(transistor PFD, CP, LF; oscillator, its array "
                 "extracted, and divider fitted at the corner)", fontsize=8)
    a2.plot(r * 1e6, (d - r) * 1e12, ".", ms=2)
    a2.axhline(50, color="gray", lw=0.5)
    a2.axhline(-50, color="gray", lw=0.5)
    a2.set_ylabel("t_div - t_ref (ps)")
    a2.set_xlabel("time (us)")
    a2.set_yscale("symlog", linthresh=100)
    fig.tight_layout()
    fig.savefig(out)


def plot_tuning(prefix, out):
    prefix = Path(prefix)
    files = sorted(prefix.parent.glob(prefix.name + "*/tuning.csv"))
    if not files:
        raise SystemExit(f"no tuning.csv in {prefix}*")
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for f, colour in zip(files, ("tab:blue", "tab:red", "tab:green", "tab:orange")):
        data = np.genfromtxt(f, delimiter=",", names=True)
        for k, b in enumerate(np.unique(data["band"])):
            sel = data["band"] == b
            ax.plot(data["vctrl"][sel], data["f_ghz"][sel], lw=0.8, color=colour,
                    label=f.parent.name if k == 0 else None)
    ax.axhspan(3.12, 3.28, color="0.9", zorder=0, label="3.12-3.28 GHz (row)")
    ax.legend(fontsize=7, loc="upper left")
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("frequency (GHz)")
    ax.set_title("Tuning curves, 16 bands, normal coupling\n(osc bench, schematic, lecor_array extracted; lock band "
                 "ramped)", fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


USAGE = """usage: plot.py lock RUN_FOLDER OUT.png
       plot.py tuning RUN_PREFIX OUT.png"""


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in ("lock", "tuning"):
        raise SystemExit(USAGE)
    {"lock": plot_lock, "tuning": plot_tuning}[sys.argv[1]](sys.argv[2], sys.argv[3])
