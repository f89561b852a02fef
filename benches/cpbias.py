"""Pump bias bench: each replica-bias loop's phase margin from its loop gain, and the pump's output-noise peak.

The loop gain is measured inside the loop, at the output of each lecor_cp_ota (loop 1: OTA1 driving pg, loop 2:
OTA2 driving ng), by Tian's method: a 0 V source in series at the break and a current source at it, a
voltage-injection and a current-injection run, with the probe both ways round (the two must agree). The noise is
the pump's output-current noise with UP and DN on and vctrl held at vdd/2 (.noise, 500 points a decade).
Floor: the median of that noise density from 1 to 10 MHz. Peak: the largest density from 1 MHz to 1 GHz over
that floor, in dB.
"""
import math
import re

import numpy as np

from lecor_meas import MeasureError, read_wrdata
from lecor_sim import Corner, SimError, deck_text, emit, emit_cost, main_guard, run

CODES = ("00", "01", "10", "11")        # cp_code1 cp_code0: 240 / 300 / 375 / 465 uA at tt
LOOPS = (("1", "xa1"), ("2", "xa2"))    # loop, the lecor_cp_ota instance whose output is broken
OTA = "lecor_cp_ota"
AC_GRID = (100, 1e3, 10e9)              # points a decade, from, to
NOISE_GRID = (500, 1e6, 1e9)
FLOOR_BAND = (1e6, 10e6)
PEAK_BAND = (1e6, 1e9)
MIN_PER_DECADE = 200                    # a Q of 60 is 1.7 % wide: 200 a decade step 1.2 %
AGREE_DEG = 0.5                         # the probe both ways round
AGREE_PCT = 1.0
DC_VECS = ("i(vu)", "i(vd)", "i(vsi)")


# measurements

def tian_loop_gain(v_drv, v_load, i_drv, i_load):
    """Loop gain T (positive at dc for negative feedback) at one break, by Tian's method.

    Voltage-injection run (a series source between the break's two sides): v_drv, v_load, the voltages on the
    driving side (the amplifier's output) and on the load side. Current-injection run (a current into the
    break): i_drv, i_load, the currents flowing into the driving side's and the load side's networks.
    Tv = -v_drv / v_load, Ti = i_drv / i_load, T = (Tv Ti - 1) / (Tv + Ti + 2).
    """
    arrs = [np.asarray(a, complex) for a in (v_drv, v_load, i_drv, i_load)]
    if any(a.ndim != 1 for a in arrs) or len({a.size for a in arrs}) != 1 or arrs[0].size < 2:
        raise MeasureError("tian_loop_gain: four equal arrays of two or more points needed")
    if not all(np.all(np.isfinite(a)) for a in arrs):
        raise MeasureError("tian_loop_gain: non-finite probe values")
    v_drv, v_load, i_drv, i_load = arrs
    if np.any(v_load == 0) or np.any(i_load == 0):
        raise MeasureError("tian_loop_gain: no signal on the load side of the break")
    tv = -v_drv / v_load
    ti = i_drv / i_load
    den = tv + ti + 2
    if np.any(den == 0):
        raise MeasureError("tian_loop_gain: degenerate probe values")
    return (tv * ti - 1) / den


class NoMargin(MeasureError):
    """The loop gain has no margin to take (not above 1 at the grid's lowest frequency, not a negative-feedback
    loop there, or never falling to 1): a figure the circuit does not have, not a garbled input."""


def phase_margin(f, t):
    """(phase margin deg, unity-gain frequency Hz) of a loop gain t(f): the least margin over every crossing
    of |t| = 1, with the phase unwrapped from the lowest frequency, where t must be above 1 and near 0 deg
    (NoMargin otherwise; a garbled input raises a plain MeasureError)."""
    f = np.asarray(f, float)
    t = np.asarray(t, complex)
    if f.ndim != 1 or f.shape != t.shape or f.size < 3:
        raise MeasureError("phase_margin: f and t must be equal arrays of three or more points")
    if not np.all(np.isfinite(f)) or not np.all(np.isfinite(t)) or np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError("phase_margin: f must be positive and rising, t finite")
    mag = np.abs(t)
    if np.any(mag == 0):
        raise MeasureError("phase_margin: loop gain is zero somewhere")
    db = 20 * np.log10(mag)
    ph = np.degrees(np.unwrap(np.angle(t)))
    if db[0] <= 0:
        raise NoMargin(f"loop gain {db[0]:.1f} dB at {f[0]:.3g} Hz, the grid's lowest: not above 1, so no crossing "
                       f"from above and no margin (|t| at most {db.max():.1f} dB, at {f[int(np.argmax(db))]:.3g} Hz)")
    if abs(ph[0]) > 60:
        raise NoMargin(f"loop gain {db[0]:.1f} dB at {ph[0]:.0f} deg at {f[0]:.3g} Hz: not a negative-feedback loop")
    idx = np.nonzero(np.signbit(db[:-1]) != np.signbit(db[1:]))[0]
    if idx.size == 0:
        raise NoMargin(f"loop gain never falls to 1 on the grid ({db[-1]:.1f} dB at {f[-1]:.3g} Hz)")
    best = None
    lf = np.log10(f)
    for k in idx:
        a = db[k] / (db[k] - db[k + 1])
        fu = 10 ** (lf[k] + a * (lf[k + 1] - lf[k]))
        pm = 180.0 + ph[k] + a * (ph[k + 1] - ph[k])
        if best is None or pm < best[0]:
            best = (float(pm), float(fu))
    return best


def noise_peak(f, s, floor_band=FLOOR_BAND, peak_band=PEAK_BAND, min_per_decade=MIN_PER_DECADE):
    """(peak dB over the floor, its frequency Hz, floor) of an amplitude density s(f) (A/rtHz).

    Floor: the median of s over floor_band. Peak: the largest s over peak_band, 20 log10(peak / floor).
    The grid must hold min_per_decade points a decade over the whole peak band.
    """
    f = np.asarray(f, float)
    s = np.asarray(s, float)
    if f.ndim != 1 or f.shape != s.shape or f.size < 3:
        raise MeasureError("noise_peak: f and s must be equal arrays of three or more points")
    if not np.all(np.isfinite(f)) or not np.all(np.isfinite(s)) or np.any(np.diff(f) <= 0) or np.any(f <= 0):
        raise MeasureError("noise_peak: f must be positive and rising, s finite")
    if np.any(s <= 0):
        raise MeasureError("noise_peak: a noise density is not positive")
    tol = 1 + 1e-9
    if f[0] > floor_band[0] * tol or f[0] > peak_band[0] * tol or f[-1] < floor_band[1] / tol \
            or f[-1] < peak_band[1] / tol:
        raise MeasureError("noise_peak: the spectrum does not cover the floor and peak bands")
    mp = (f >= peak_band[0] / tol) & (f <= peak_band[1] * tol)
    step = np.max(np.diff(np.log10(f[mp]))) if np.sum(mp) > 1 else 1.0
    if step > 1.0 / min_per_decade * 1.01:
        raise MeasureError(f"noise_peak: {1 / step:.0f} points a decade, fewer than {min_per_decade}")
    mf = (f >= floor_band[0] / tol) & (f <= floor_band[1] * tol)
    floor = float(np.median(s[mf]))
    k = int(np.argmax(np.where(mp, s, -np.inf)))
    return 20 * math.log10(s[k] / floor), float(f[k]), floor


def worst(values, pick):
    """(key, value) of the worst of {key: value}: pick 'min' or 'max'."""
    if not values:
        raise MeasureError("worst: no values")
    for k, v in values.items():
        if v is None or not math.isfinite(float(v)):
            raise MeasureError(f"worst: {k} has no value")
    if pick == "min":
        k = min(values, key=lambda x: values[x])
    elif pick == "max":
        k = max(values, key=lambda x: values[x])
    else:
        raise MeasureError(f"worst: unknown pick {pick!r}")
    return k, float(values[k])


# the cell with its loops broken

def subckt_block(text, name):
    """Lines of `.subckt name ... .ends` in a netlist text, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        s = raw.strip()
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:].strip()
        else:
            lines.append(s)
    out, inside = [], False
    for s in lines:
        tok = s.split()
        if not inside and len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1].lower() == name:
            inside = True
        if inside:
            out.append(s)
            if tok and tok[0].lower() == ".ends":
                return out
    raise SimError(f"subckt {name} not found whole in the netlist")


def probed_copy(text, cell, ota, loops, n_ota):
    """`cell` as `{cell}_probed`: each loop's ota output (the ota's third port) taken to a port of its own
    (brk_drv{k}) and the net it drove made a port after it, so that a probe outside joins them. Fails unless each
    ota instance in `loops` ((loop, instance) pairs) is found once, with the ota's n_ota nodes."""
    block = subckt_block(text, cell)
    head = block[0].split()
    ports = [t for t in head[2:] if "=" not in t and t.lower() != "params:"]
    params = [t for t in head[2:] if "=" in t]
    body, found = [], {}
    for s in block[1:-1]:
        s = re.split(r"\s\$", s, maxsplit=1)[0]      # an inline comment
        tok = s.split()
        name = tok[0].lower() if tok else ""
        loop = next((k for k, inst in loops if inst == name), None)
        if loop is not None:
            nodes = [t for t in tok[1:] if "=" not in t]
            if len(nodes) != n_ota + 1 or nodes[-1].lower() != ota:
                raise SimError(f"{name} is not a {ota} instance with {n_ota} nodes")
            if loop in found:
                raise SimError(f"{name} appears twice in {cell}")
            found[loop] = nodes[2]
            nodes[2] = f"brk_drv{loop}"
            tok = [tok[0]] + nodes + [t for t in tok[1:] if "=" in t]
        body.append(" ".join(tok))
    if set(found) != {k for k, _ in loops}:
        raise SimError(f"{cell}: {ota} instances {sorted(i for _, i in loops)} not all found")
    extra = []
    for k, _ in loops:
        if found[k].lower() in [p.lower() for p in ports]:
            raise SimError(f"loop {k}'s net {found[k]} is a port of {cell}")
        extra += [f"brk_drv{k}", found[k]]
    lines = [f".subckt {cell}_probed " + " ".join(ports + extra + params)] + body + [f".ends {cell}_probed"]
    return "\n".join(lines), found


def probed_cell(text):
    """lecor_cp as `lecor_cp_probed`, each loop's OTA output broken for the probe (probed_copy)."""
    return probed_copy(text, "lecor_cp", OTA, LOOPS, 6)


def code_pins(code):
    """(cp_code0, cp_code1) nets of `code`, written cp_code1 cp_code0."""
    if len(code) != 2 or set(code) - {"0", "1"}:
        raise SimError(f"cp_code {code!r} is not two bits")
    return ("hi" if code[1] == "1" else "0"), ("hi" if code[0] == "1" else "0")


def pins(code):
    """lecor_cp's pins with UP and DN on, cp_en = 1, pre = 0, at `code` (cp_code1 cp_code0)."""
    c0, c1 = code_pins(code)
    return f"hi 0 hi 0 hi 0 {c0} {c1}"


# decks

def probe_vectors(key):
    """The vectors a probe copy gives: both sides' voltages (voltage injection), the probe's current (current
    injection)."""
    return [f"v(d_{key})", f"v(l_{key})"] if key.endswith("v") else [f"i(vp_{key})"]


def loop_deck(corner, cell_text, code):
    """One code: both loops, the probe both ways, both injections (one AC run over independent copies), and
    the pump's currents and supply (operating point)."""
    vdd = corner.vdd
    lines = [cell_text, "Vdd vdd 0 {vdd}", "Vh hi 0 {vdd}", f"Vct vct 0 {vdd / 2:.4f}"]
    probes = []
    for loop, _ in LOOPS:
        for way in ("f", "r"):
            for inj in ("v", "i"):
                key = f"l{loop}{way}{inj}"
                brk = []
                for k, _ in LOOPS:
                    brk += [f"d_{key}", f"l_{key}"] if k == loop else [f"n{k}_{key}", f"n{k}_{key}"]
                lines.append(f"Xp_{key} vdd 0 {pins(code)} vct " + " ".join(brk) + " lecor_cp_probed")
                # forward: + on the driving side, current into the load side; reverse: the other way round
                plus, minus = (f"d_{key}", f"l_{key}") if way == "f" else (f"l_{key}", f"d_{key}")
                lines.append(f"Vp_{key} {plus} {minus} dc 0 ac {1 if inj == 'v' else 0}")
                lines.append(f"Ip_{key} 0 {minus} dc 0 ac {1 if inj == 'i' else 0}")
                probes.append(key)
    # pump currents at vctrl = vdd/2: UP alone, DN alone; supply when idle (both steered to the dummy)
    c0, c1 = code_pins(code)
    lines += [f"Xu vdd 0 hi 0 0 hi hi 0 {c0} {c1} cu lecor_cp", "Vu vct cu 0",
              f"Xd vdd 0 0 hi hi 0 hi 0 {c0} {c1} cd lecor_cp", "Vd vct cd 0",
              "Vsi vdd si 0", f"Xi si 0 0 hi 0 hi hi 0 {c0} {c1} ci lecor_cp", "Vi vct ci 0"]
    n, f0, f1 = AC_GRID
    lets, cols = [], []
    for key in probes:
        for v in probe_vectors(key):
            tag = re.sub(r"\W", "_", v)
            lets += [f"let re_{tag} = real({v})", f"let im_{tag} = imag({v})"]
            cols += [f"re_{tag}", f"im_{tag}"]
    control = "\n".join([
        "op",
        "print " + " ".join(DC_VECS) + " > dc.txt",
        f"ac dec {n} {f0:.4g} {f1:.4g}",
        *lets,
        "set wr_singlescale",
        "wrdata ac.txt " + " ".join(cols),
    ])
    return deck_text(corner, f"cpbias loops, cp_code {code}: Tian probes at the OTA outputs", "\n".join(lines),
                     control=control), probes


def noise_deck(corner):
    """The pump's output-current noise with UP and DN on, vctrl held at vdd/2, one copy and one .noise a code."""
    vdd = corner.vdd
    lines = ["Vdd vdd 0 {vdd}", "Vh hi 0 {vdd}", "Vdum xdum 0 dc 0 ac 1", "Rdum xdum 0 1k"]
    ctl = []
    n, f0, f1 = NOISE_GRID
    for i, code in enumerate(CODES):
        lines += [f"Xn_{code} vdd 0 {pins(code)} vn_{code} lecor_cp",
                  f"Vn_{code} vn_{code} 0 {vdd / 2:.4f}",
                  f"Hn_{code} o_{code} 0 Vn_{code} 1"]
        ctl += [f"noise v(o_{code}) vdum dec {n} {f0:.4g} {f1:.4g}", f"setplot noise{2 * i + 1}",
                f"wrdata n_{code}.txt onoise_spectrum"]
    return deck_text(corner, "cpbias noise: pump output current, UP and DN on, vctrl held", "\n".join(lines),
                     control="\n".join(ctl))


# reading

def read_print(path, names):
    """{name: value} from an ngspice `print` of scalars into a file."""
    try:
        text = path.read_text()
    except OSError as e:
        raise MeasureError(f"no file {path}: {e}") from e
    out = {}
    for line in text.splitlines():
        m = re.match(r"\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if m:
            try:
                out[m.group(1).lower()] = float(m.group(2))
            except ValueError as e:
                raise MeasureError(f"{path}: garbled value {line!r}") from e
    missing = [n for n in names if n.lower() not in out]
    if missing:
        raise MeasureError(f"{path}: missing {missing}")
    return {n: out[n.lower()] for n in names}


def read_ac(path, vecs):
    """(f, {vector: complex}) from `wrdata` of real and imaginary parts, one scale column."""
    names = []
    for v in vecs:
        names += [f"re:{v}", f"im:{v}"]
    f, d = read_wrdata(path, names)
    return f, {v: d[f"re:{v}"] + 1j * d[f"im:{v}"] for v in vecs}


def read_noise(path):
    """(f, A/rtHz) of one `wrdata ... onoise_spectrum`."""
    f, d = read_wrdata(path, ["s"])
    return f, d["s"]


def probe_gain(ac, key_v, key_i, way):
    """T at one break from its voltage-injection copy key_v and current-injection copy key_i, the probe's + side
    on the driving side (way "f") or on the load side ("r")."""
    vd, vl = ac[f"v(d_{key_v})"], ac[f"v(l_{key_v})"]
    ip = ac[f"i(vp_{key_i})"]
    # ip leaves the + node into the source: into the + side's network -ip, into the - side's ip + 1
    if way == "f":
        i_drv, i_load = -ip, ip + 1
    else:
        i_load, i_drv = -ip, ip + 1
    return tian_loop_gain(vd, vl, i_drv, i_load)


def loop_gains(ac):
    """{loop: (T forward, T reverse)} of one code from its probe copies (the probe both ways round)."""
    return {loop: tuple(probe_gain(ac, f"l{loop}{way}v", f"l{loop}{way}i", way) for way in "fr")
            for loop, _ in LOOPS}


def main():
    corner = Corner()
    cell_text, nets = probed_cell(corner.netlist.read_text())
    pm, ugf, dc, disagree = {}, {}, {}, 0.0
    for code in CODES:
        deck, probes = loop_deck(corner, cell_text, code)
        folder = run(corner, f"loops_{code}", deck)
        try:
            f, ac = read_ac(folder / "ac.txt", [v for key in probes for v in probe_vectors(key)])
            dc[code] = read_print(folder / "dc.txt", DC_VECS)
            for loop, (t_f, t_r) in loop_gains(ac).items():
                p_f, u_f = phase_margin(f, t_f)
                p_r, u_r = phase_margin(f, t_r)
                if abs(p_f - p_r) > AGREE_DEG or abs(u_f / u_r - 1) * 100 > AGREE_PCT:
                    raise MeasureError(f"loop {loop}: the probe both ways round disagrees: "
                                       f"{p_f:.2f} / {p_r:.2f} deg, {u_f / 1e6:.3f} / {u_r / 1e6:.3f} MHz")
                disagree = max(disagree, abs(p_f - p_r))
                pm[(loop, code)] = p_f
                ugf[(loop, code)] = u_f
        except MeasureError as e:
            raise SimError(f"loops_{code}: {e}") from e

    folder = run(corner, "noise", noise_deck(corner))
    try:
        peak, fpk, floor = {}, {}, {}
        for code in CODES:
            fn, s = read_noise(folder / f"n_{code}.txt")
            peak[code], fpk[code], floor[code] = noise_peak(fn, s)
    except MeasureError as e:
        raise SimError(f"noise: {e}") from e

    (lw, cw), pm_worst = worst(pm, "min")
    c_pk, pk_worst = worst(peak, "max")
    print(f"# loop 1: OTA {LOOPS[0][1]} into {nets['1']}; loop 2: OTA {LOOPS[1][1]} into {nets['2']}; "
          f"worst margin loop {lw} code {cw}, worst peak code {c_pk}; floor: median 1-10 MHz", flush=True)
    emit("cp_bias_pm_deg", pm_worst)
    emit("cp_noise_peak_db", pk_worst)
    for code in CODES:
        for loop, _ in LOOPS:
            emit(f"pm{loop}_c{code}_deg", pm[(loop, code)])
            emit(f"ugf{loop}_c{code}_mhz", ugf[(loop, code)] / 1e6)
    for code in CODES:
        emit(f"noise_peak_c{code}_db", peak[code])
        emit(f"noise_fpeak_c{code}_mhz", fpk[code] / 1e6)
        emit(f"noise_floor_c{code}_pa", floor[code] * 1e12)
    for code in CODES:
        emit(f"icp_up_c{code}_ua", -dc[code]["i(vu)"] * 1e6)
        emit(f"icp_dn_c{code}_ua", dc[code]["i(vd)"] * 1e6)
        emit(f"idd_idle_c{code}_ua", dc[code]["i(vsi)"] * 1e6)
    emit("probe_ways_deg", disagree)
    emit_cost()


if __name__ == "__main__":
    main_guard(main)
