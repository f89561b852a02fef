"""The periodic jitter parts are added peak to peak as if in phase, so pj_pp_ps is a bound."""
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
from lecor_meas import MeasureError, crossings, differential_frequency, read_wrdata  # noqa: E402
from lecor_sim import Corner, SimError, deck_text, emit, emit_cost, main_guard, run_many  # noqa: E402
from model.linear import closed_loop, error_tf  # noqa: E402

F_RIPPLE = 1e6
V_RIPPLE_PP = 20e-3
DV = 10e-3                  # each copy's supply offset
F_OUT = 3.2e9
TSTEP = 6.25e-12            # 50 steps a cycle
T_OSC = 13e-9               # 7 ns (22 cycles) measured: pushing within 0.13 % of 10 ns's at the three corners
T_OSC_FROM = 6e-9
T_RESET = 2e-9
T_DIV = 28e-9               # two divider edges (about 14 and 24 ns) and 50 buffer edges after T_DIV_FROM
T_DIV_FROM = 12e-9


def fit_function():
    """benches/model.py's fit_corner (loaded by path: its name would hide the model package)."""
    path = HERE / "model.py"
    if not path.is_file():
        raise SimError("benches/model.py is not there: no fitted loop, so no ripple figure")
    spec = importlib.util.spec_from_file_location("lecor_model_bench", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    if not hasattr(mod, "fit_corner"):
        raise SimError("benches/model.py has no fit_corner: no fitted loop, so no ripple figure")
    return mod.fit_corner


# measurements

def pushing(f_hi, f_lo, dv=DV):
    """Sensitivity (per V) from values on vdd + dv and vdd - dv."""
    if not (np.isfinite(f_hi) and np.isfinite(f_lo)) or dv <= 0:
        raise MeasureError("pushing: values must be finite and dv positive")
    return (f_hi - f_lo) / (2 * dv)


def delay_shift(t_hi, t_lo, period):
    """Mean of (t_hi - t_lo) over edges paired one to one; the copies must keep the same edge count."""
    t_hi = np.asarray(t_hi, float)
    t_lo = np.asarray(t_lo, float)
    if t_hi.size < 2 or t_hi.size != t_lo.size:
        raise MeasureError(f"delay_shift: {t_hi.size} and {t_lo.size} edges")
    d = t_hi - t_lo
    if np.max(np.abs(d)) > period / 4:
        raise MeasureError("delay_shift: the copies' edges are not paired")
    return float(np.mean(d))


def pj_parts(k_osc, d_buf, d_div, loop, f_ripple=F_RIPPLE, v_pp=V_RIPPLE_PP, f0=F_OUT):
    """Peak-to-peak periodic jitter (s) at the outputs of each part, and their sum.

    k_osc: oscillator pushing (Hz/V); d_buf, d_div: delay per V of the buffers and the divider (s/V).
    """
    amp = v_pp / 2
    phase = abs(k_osc) * amp / f_ripple * abs(complex(error_tf(f_ripple, loop)))
    parts = {"osc": 2 * phase / (2 * math.pi * f0),
             "div": 2 * abs(d_div) * amp * abs(complex(closed_loop(f_ripple, loop))) / loop.n,
             "buf": 2 * abs(d_buf) * amp}
    for k, v in parts.items():
        if not math.isfinite(v):
            raise MeasureError(f"pj_parts: {k} not finite")
    parts["total"] = parts["osc"] + parts["div"] + parts["buf"]
    return parts


# decks

def supply_copy(body, name, ports):
    """A block's bench body as a subckt whose supply source takes the parameter vsup."""
    if "vdd vdd 0 {vdd}" not in body:
        raise SimError(f"{name}: no supply source to parameterise")
    return "\n".join([f".subckt {name} {' '.join(ports)} vsup=1.8", body.replace("vdd vdd 0 {vdd}", "vdd vdd 0 {vsup}"),
                      f".ends {name}"])


def osc_deck(corner, band, vlock):
    """Two oscillator copies at the lock point, each with lecor_bias, on vdd + DV and vdd - DV."""
    import osc
    body = osc.osc_body(corner, band, f"{vlock:.4f}")
    refs = [l for l in body.splitlines() if l.startswith(("ireg ", "icpl "))]
    if len(refs) != 2:
        raise SimError("oscillator body: tail reference sources not found")
    for r in refs:
        body = body.replace(r, "")
    body += ("\n* tail references from lecor_bias on the copy's own supply; the others into kit diodes\n"
             "Xbias vdd 0 vdd ib_reg ib_cpl ib_buf ib_smp lecor_bias\n"
             "XDbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58\n"
             "XDsmp ib_smp ib_smp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58")
    ports = [f"t{k}{s}" for k in range(4) for s in "pn"]
    lines = [supply_copy(body, "ripple_osc", ports)]
    for tag, sign in (("hi", 1), ("lo", -1)):
        lines.append(f"X{tag} " + " ".join(f"{tag}{p}" for p in ports) + f" ripple_osc vsup={{vdd{sign * DV:+.4f}}}")
    names = [f"{tag}{p}" for tag in ("hi", "lo") for p in ports]
    ctl = (f"tran {TSTEP:.4g} {T_OSC:.4g} {T_OSC_FROM - 1e-9:.4g} {TSTEP:.4g}\nset wr_singlescale\n"
           "wrdata osc.dat " + " ".join(f"v({n})" for n in names))
    # klu: the default solver's waves (within 10 nV), about 7 % less CPU
    deck = deck_text(corner, f"ripple: oscillator pushing, band {band}, vctrl {vlock:.3f} V", "\n".join(lines),
                     includes=("analog/lecor_osc.spice",), control=ctl, options="method=trap reltol=1e-3 klu")
    return deck, names


def bufdiv_deck(corner):
    """Buffers, and dividers clocked by buffers on the nominal supply, each pair on vdd + DV and vdd - DV."""
    import div
    body = f"""
Vnom vnom 0 {{vdd}}
Vhi vhi 0 {{vdd+{DV}}}
Vlo vlo 0 {{vdd-{DV}}}
{div.tank_sources('t', F_OUT, 0.0)}
Ven en 0 {{vdd}}
Vrst rstb 0 pwl(0 0 {T_RESET:.4g} 0 {T_RESET + 50e-12:.4g} {{vdd}})
* buffers on the two supplies
Ibh vhi ibh 25u
Ibl vlo ibl 25u
XBh vhi 0 tp tn en ibh ckh outh lecor_obuf
XBl vlo 0 tp tn en ibl ckl outl lecor_obuf
XCoh outh 0 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
XCol outl 0 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
XCkh ckh 0 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
XCkl ckl 0 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
* dividers on the two supplies, each clocked by its own buffer on the nominal supply
Ibdh vnom ibdh 25u
Ibdl vnom ibdl 25u
XBdh vnom 0 tp tn en ibdh cdh odh lecor_obuf
XBdl vnom 0 tp tn en ibdl cdl odl lecor_obuf
XCodh odh 0 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
XCodl odl 0 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
XDh vhi 0 rstb cdh cnth divh lecor_div
XDl vlo 0 rstb cdl cntl divl lecor_div
Ccnth cnth 0 10f
Ccntl cntl 0 10f
Cdivh divh 0 10f
Cdivl divl 0 10f
"""
    names = ["tp", "tn", "outh", "outl", "divh", "divl"]
    ctl = (f"tran {TSTEP / 4:.4g} {T_DIV:.4g} 0 {TSTEP:.4g}\nset wr_singlescale\n"
           "wrdata bufdiv.dat " + " ".join(f"v({n})" for n in names))
    # klu: the default solver's waves (within 10 nV), about 7 % less CPU
    return deck_text(corner, "ripple: buffer and divider delay against their supply", body, control=ctl,
                     options="method=trap klu"), names


# main

def measure(corner, band, vlock):
    """(oscillator Hz/V, buffer s/V, divider s/V, the copies' frequencies) at the corner."""
    (od, onames), (bd, bnames) = osc_deck(corner, band, vlock), bufdiv_deck(corner)
    fo, fb = run_many(corner, [("ripple_osc", od), ("ripple_bufdiv", bd)], workers=2)

    t, w = read_wrdata(fo / "osc.dat", onames)
    f = {tag: np.mean([differential_frequency(t, w[f"{tag}t{k}p"], w[f"{tag}t{k}n"], t_from=T_OSC_FROM,
                                              t_to=T_OSC, min_cycles=20) for k in range(4)])
         for tag in ("hi", "lo")}
    k_osc = pushing(f["hi"], f["lo"])

    t, w = read_wrdata(fb / "bufdiv.dat", bnames)
    vdd = corner.vdd
    m = t > T_DIV_FROM
    edge = lambda name, v: crossings(t[m], w[name][m], v / 2, "rise")  # noqa: E731
    d_buf = delay_shift(edge("outh", vdd + DV), edge("outl", vdd - DV), 1 / F_OUT) / (2 * DV)
    d_div = delay_shift(edge("divh", vdd + DV), edge("divl", vdd - DV), 32 / F_OUT) / (2 * DV)
    return k_osc, d_buf, d_div, f


def main():
    corner = Corner()
    fit_corner = fit_function()
    # the linear loop alone: the lock band from every band's run (the model and loop benches' own two runs, taken
    # made under the run cache), its curve from six points over the window, no detector or divider run
    fit = fit_corner(corner, workers=2, log=print, full=False, all_bands=True)
    k_osc, d_buf, d_div, f = measure(corner, fit.band, fit.vlock)
    print(f"# oscillator at band {fit.band}, vctrl {fit.vlock:.3f} V: {f['lo'] / 1e9:.6f} GHz on vdd - 10 mV, "
          f"{f['hi'] / 1e9:.6f} GHz on vdd + 10 mV", flush=True)
    parts = pj_parts(k_osc, d_buf, d_div, fit.loop)
    emit("osc_push_mhz_v", k_osc / 1e6, "{:.3f}")
    emit("buf_push_ps_v", d_buf * 1e12, "{:.3f}")
    emit("div_push_ps_v", d_div * 1e12, "{:.3f}")
    emit("pj_osc_ps", parts["osc"] * 1e12, "{:.4f}")
    emit("pj_div_ps", parts["div"] * 1e12, "{:.4f}")
    emit("pj_buf_ps", parts["buf"] * 1e12, "{:.4f}")
    emit("pj_pp_ps", parts["total"] * 1e12, "{:.4f}")
    emit_cost()


if __name__ == "__main__":
    main_guard(main)
