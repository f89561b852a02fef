"""The ripple bench's method checked in transients (SR-10): the oscillator with its regulator and lecor_bias,
vctrl held at the bench's lock point, 20 mV peak to peak on vdd at 1 MHz (one period fitted after 200 ns) and at
10 MHz (two periods fitted after one), everything on vdd moving with it (the regulator, lecor_bias, the eight
lecor_obin, the tanks' enable inverters, tail_en and the band bits that are set). The frequency's deviation per
volt is fitted in phase and in quadrature and set against the bench's bound at the same frequency (osc_push at
1 MHz and at 10 MHz) and its static form (S_vddo static).

    python benches/ripplecheck.py RUN     RUN: the ripple bench's run folder at the corner (spec/ripple/CORNER of
                                          a `signoff sim` run): its printed figures, header.spice and cells.spice

Prints the figures and exits 0 when the bound holds at both frequencies, 1 when a run or a measurement fails, 2
when the bound is below the measured pushing (the method fails its check).
"""
import math
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
from lecor_meas import MeasureError, read_wrdata  # noqa: E402
from lecor_sim import Corner, SimError, deck_text, emit, run_many  # noqa: E402
import ripple  # noqa: E402

AMP = ripple.V_RIPPLE_PP / 2
T_START = 10e-9                  # the sine starts here, the ring running at full swing
# frequency: (settling before the fit, periods fitted)
RUNS = {1e6: (200e-9, 1), 10e6: (100e-9, 2)}
NEEDED = ("lock_band", "vlock_v", "osc_push_mhz_v", "osc_push_10mhz_mhz_v", "osc_push_static_mhz_v",
          "osc_push_static_10mhz_mhz_v", "s_vddo_mhz_v", "s_vddo_1mhz_mhz_v", "s_vddo_10mhz_mhz_v")
BOUND = {1e6: ("osc_push_mhz_v", "osc_push_static_mhz_v"),
         10e6: ("osc_push_10mhz_mhz_v", "osc_push_static_10mhz_mhz_v")}


def read_figures(text):
    """{name: value} of the `name = number` lines a bench printed; fails on a figure of NEEDED that is missing or
    not a finite number."""
    out = {}
    for line in text.splitlines():
        m = re.fullmatch(r"\s*([A-Za-z_]\w*) = (\S+)\s*", line)
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                raise MeasureError(f"read_figures: {line.strip()!r} is not a number") from None
    missing = [k for k in NEEDED if k not in out or not math.isfinite(out[k])]
    if missing:
        raise MeasureError(f"read_figures: the ripple bench printed no {', '.join(missing)}")
    return out


def header_vdd(text):
    """The corner's supply from its header's `.param vdd=...` line."""
    m = re.findall(r"(?im)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", text)
    if len(m) != 1:
        raise SimError(f"the header sets vdd {len(m)} times, not once")
    return float(m[0])


def check_body(corner, band, vlock, f_sine):
    """osc_copy_body with its regulator, every pin on vdd on one supply carrying AMP sin(2 pi f_sine (t - T_START))."""
    import osc
    body = ripple.osc_copy_body(corner, band, vlock)
    lines = body.splitlines()
    if "vdd vdd 0 {vdd}" not in lines or "ven tail_en 0 {vdd}" not in lines or osc.RAILS not in lines:
        raise SimError("the oscillator body has no vdd source, tail_en or regulator line")
    tied = {"tail_en"} | {l.split()[1] for l in lines
                          if re.fullmatch(r"vb[0-3] b[0-3] 0 \S+", l) and float(l.split()[3]) > 0}
    out = []
    for line in lines:
        tok = line.split()
        if line == "ven tail_en 0 {vdd}" or (re.fullmatch(r"vb[0-3] b[0-3] 0 \S+", line) and tok[1] in tied):
            continue            # tail_en and the set band bits are vdd's node itself, as in ripple.held_copy
        if line == "vdd vdd 0 {vdd}":
            line = f"vdd vdd 0 dc {{vdd}} sin({{vdd}} {AMP:.6g} {f_sine:.6g} {T_START:.4g} 0)"
        elif tok and not tok[0].startswith("*"):
            line = " ".join("vdd" if x in tied else x for x in tok)
        out.append(line)
    return "\n".join(out)


def t_stop(f_sine):
    settle, periods = RUNS[f_sine]
    return T_START + settle + periods / f_sine + 1e-9


def check_deck(corner, band, vlock, f_sine):
    names = [f"c{p}" for p in ripple.OSC_PORTS]      # the tank nodes read as copy "c" (ripple.copy_bins)
    body = check_body(corner, band, vlock, f_sine)
    settle, _ = RUNS[f_sine]
    ctl = (f"tran {ripple.TSTEP:.4g} {t_stop(f_sine):.4g} {T_START + settle - 2e-9:.4g} {ripple.TSTEP:.4g}\n"
           "set wr_singlescale\nwrdata check.dat " + " ".join(f"v({p})" for p in ripple.OSC_PORTS))
    deck = deck_text(corner, f"ripplecheck: {AMP * 2e3:.0f} mV pk-pk at {f_sine / 1e6:g} MHz on vdd, band {band}, "
                     f"vctrl {vlock:.4f} V", body, includes=("analog/lecor_osc.spice",), control=ctl,
                     options="method=trap reltol=1e-3 klu")
    return deck, names


def measured(folder, names, f_sine):
    """(S per V of vdd, complex: in phase + j quadrature; rms residual Hz) over the fitted periods."""
    t, w = read_wrdata(folder / "check.dat", names)
    settle, periods = RUNS[f_sine]
    t0 = T_START + settle
    edges = t0 + ripple.BIN * np.arange(int(round(periods / f_sine / ripple.BIN)) + 1)
    f = ripple.copy_bins(t, w, "c", edges)
    return ripple.sine_response(edges[:-1] + ripple.BIN / 2, f, f_sine, T_START, AMP)


def verdict(s_meas, bound, static):
    """(ratio measured / bound, the static form's error (static - measured) / measured); all in Hz/V."""
    if not all(math.isfinite(x) for x in (abs(s_meas), bound, static)) or bound <= 0 or abs(s_meas) == 0:
        raise MeasureError("verdict: a figure is not finite or not positive")
    return abs(s_meas) / bound, (static - abs(s_meas)) / abs(s_meas)


def main(argv):
    if len(argv) != 2:
        raise SimError("usage: ripplecheck.py RUN (the ripple bench's run folder at the corner)")
    folder = Path(argv[1]).resolve()
    log = folder / "command.log"
    for p in (log, folder / "header.spice", folder / "cells.spice"):
        if not p.is_file():
            raise SimError(f"no {p}: run the ripple bench at the corner first")
    fig = read_figures(log.read_text(errors="replace"))
    header = folder / "header.spice"
    env = {"SIGNOFF_CORNER": folder.name, "SIGNOFF_VDD": str(header_vdd(header.read_text())),
           "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
           "SIGNOFF_DIR": str(folder / "ripplecheck")}
    corner = Corner(env)
    band, vlock = int(fig["lock_band"]), fig["vlock_v"]
    print(f"# ripplecheck at {corner.name} (vdd {corner.vdd} V): band {band}, vctrl {vlock:.4f} V; "
          f"{AMP * 2e3:.0f} mV pk-pk on vdd", flush=True)
    decks = {f: check_deck(corner, band, vlock, f) for f in RUNS}
    folders = run_many(corner, [(f"check_{f / 1e6:g}mhz", decks[f][0]) for f in RUNS], workers=2)
    ok = True
    for (f, (_, names)), fo in zip(decks.items(), folders):
        s, rms = measured(fo, names, f)
        key, skey = BOUND[f]
        bound, static = fig[key] * 1e6, fig[skey] * 1e6
        ratio, err = verdict(s, bound, static)
        tag = f"{f / 1e6:g}mhz"
        print(f"# {f / 1e6:g} MHz: measured {s.real / 1e6:+.3f} in phase, {s.imag / 1e6:+.3f} in quadrature MHz/V "
              f"(fit residual {rms / 1e3:.2f} kHz rms); the bench's bound {bound / 1e6:.3f}, its static form "
              f"{static / 1e6:.3f} MHz/V", flush=True)
        emit(f"check_push_{tag}_mhz_v", abs(s) / 1e6, "{:.3f}")
        emit(f"check_bound_{tag}_mhz_v", bound / 1e6, "{:.3f}")
        emit(f"check_measured_over_bound_{tag}", ratio, "{:.3f}")
        emit(f"check_static_err_{tag}_pct", 100 * err, "{:.1f}")
        ok = ok and ratio <= 1
    if not ok:
        print("RIPPLECHECK FAIL: the bench's bound is below the measured pushing", file=sys.stderr, flush=True)
        return 2
    print("ripplecheck: the bench's bound holds at 1 and 10 MHz", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (SimError, MeasureError) as e:
        print(f"RIPPLECHECK FAIL: {type(e).__name__}: {e}", file=sys.stderr, flush=True)
        sys.exit(1)
