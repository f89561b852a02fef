"""Small PNG plots for the docs, from the waveform files a bench left in its run folder.

    plot.py lock   RUN_FOLDER OUT.png   the loop bench's settling run (vctrl and phase error per reference cycle)
    plot.py tuning RUN_FOLDER OUT.png   the oscillator bench's tuning curves, all bands (tuning.csv)
"""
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
    a1.set_title("Lock at tt: settling run (transistor PFD, CP, LF; fitted oscillator)", fontsize=9)
    a2.plot(r * 1e6, (d - r) * 1e12, ".", ms=2)
    a2.axhline(50, color="gray", lw=0.5)
    a2.axhline(-50, color="gray", lw=0.5)
    a2.set_ylabel("t_div - t_ref (ps)")
    a2.set_xlabel("time (us)")
    a2.set_yscale("symlog", linthresh=100)
    fig.tight_layout()
    fig.savefig(out)


def plot_tuning(folder, out):
    files = sorted(Path(folder).glob("*/tuning.csv"))
    if not files:
        raise SystemExit(f"no tuning.csv under {folder}")
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for f in files:
        data = np.genfromtxt(f, delimiter=",", names=True)
        for b in np.unique(data["band"]):
            sel = data["band"] == b
            ax.plot(data["vctrl"][sel], data["f_ghz"][sel], lw=0.8)
        ax.text(data["vctrl"][0], data["f_ghz"][0], f.parent.name, fontsize=6)
    ax.axhspan(3.12, 3.28, color="0.9", zorder=0)
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("frequency (GHz)")
    ax.set_title("Tuning curves, 16 bands, normal coupling (schematic)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in ("lock", "tuning"):
        raise SystemExit(__doc__)
    {"lock": plot_lock, "tuning": plot_tuning}[sys.argv[1]](sys.argv[2], sys.argv[3])
