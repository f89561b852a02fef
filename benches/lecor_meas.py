"""Measurements of ngspice waveforms; each raises MeasureError on missing, short or garbled input."""
import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def read_wrdata(path, names):
    """Read an ngspice `wrdata` file written for the vectors `names` (in that order).

    wrdata writes a time column before every vector (all must agree), or one alone with `set wr_singlescale`.
    Returns (t, {name: y}).
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as e:
        raise MeasureError(f"garbled waveform file {path}: {e}") from e
    if data.shape[0] < 2 or data.shape[1] not in (2 * len(names), len(names) + 1):
        raise MeasureError(f"{path}: expected {2 * len(names)} or {len(names) + 1} columns of data, "
                           f"got shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    t = data[:, 0]
    if data.shape[1] == len(names) + 1:
        if np.any(np.diff(t) <= 0):
            raise MeasureError(f"{path}: time is not increasing")
        return t, {n: data[:, k + 1] for k, n in enumerate(names)}
    for k in range(1, len(names)):
        if not np.allclose(data[:, 2 * k], t, rtol=0, atol=1e-15):
            raise MeasureError(f"{path}: time columns disagree")
    if np.any(np.diff(t) <= 0):
        raise MeasureError(f"{path}: time is not increasing")
    return t, {n: data[:, 2 * k + 1] for k, n in enumerate(names)}


def crossings(t, y, level, edge="rise"):
    """Times where y crosses `level`, linearly interpolated; edge is 'rise', 'fall' or 'both'."""
    t = np.asarray(t, float)
    y = np.asarray(y, float) - level
    if t.shape != y.shape or t.size < 2:
        raise MeasureError("crossings: t and y must be equal arrays of two or more points")
    s = np.signbit(y)
    if edge == "rise":
        idx = np.nonzero(s[:-1] & ~s[1:])[0]
    elif edge == "fall":
        idx = np.nonzero(~s[:-1] & s[1:])[0]
    elif edge == "both":
        idx = np.nonzero(s[:-1] != s[1:])[0]
    else:
        raise MeasureError(f"crossings: unknown edge {edge!r}")
    y0, y1 = y[idx], y[idx + 1]
    return t[idx] + (t[idx + 1] - t[idx]) * (-y0) / (y1 - y0)


def high_pulses(t, y, level):
    """(start, width) of each complete high pulse of y at `level` (rising crossing to the next falling one)."""
    rise = crossings(t, y, level, "rise")
    fall = crossings(t, y, level, "fall")
    out = []
    for r in rise:
        k = np.searchsorted(fall, r)
        if k < fall.size:
            out.append((float(r), float(fall[k] - r)))
    return out


def frequency(t, y, level, t_from=None, t_to=None, min_cycles=4):
    """Mean frequency of y over [t_from, t_to] from its rising crossings of `level` (Hz)."""
    tc = crossings(t, y, level, "rise")
    if t_from is not None:
        tc = tc[tc >= t_from]
    if t_to is not None:
        tc = tc[tc <= t_to]
    if tc.size < min_cycles + 1:
        raise MeasureError(f"frequency: only {tc.size} rising crossings in the window")
    return (tc.size - 1) / (tc[-1] - tc[0])


def differential_frequency(t, p, n, **kw):
    """Frequency of the differential signal p - n, crossing at zero."""
    return frequency(t, np.asarray(p) - np.asarray(n), 0.0, **kw)


def phase_lag_deg(t, a, b, level, t_from=None):
    """Mean phase by which b lags a, in degrees in (-180, 180], from their rising crossings."""
    ta = crossings(t, a, level, "rise")
    tb = crossings(t, b, level, "rise")
    if t_from is not None:
        ta, tb = ta[ta >= t_from], tb[tb >= t_from]
    if ta.size < 3 or tb.size < 2:
        raise MeasureError("phase_lag_deg: too few edges")
    period = np.mean(np.diff(ta))
    lags = []
    for x in tb:
        k = np.searchsorted(ta, x) - 1
        if k < 0:
            continue
        lags.append((x - ta[k]) / period * 360.0)
    if not lags:
        raise MeasureError("phase_lag_deg: no edge of b follows an edge of a")
    # circular mean, folded to (-180, 180]
    ang = np.deg2rad(np.array(lags))
    m = math.degrees(math.atan2(np.mean(np.sin(ang)), np.mean(np.cos(ang))))
    return 180.0 if m <= -180.0 else m


def pair_edges(t_ref, t_div, period=None):
    """Pair each divider edge with the nearest reference edge within half a period (by default the reference's
    median period); returns (ref, div) arrays of equal length."""
    t_ref = np.asarray(t_ref, float)
    t_div = np.asarray(t_div, float)
    if t_ref.size < 2 or t_div.size < 1:
        raise MeasureError("pair_edges: too few edges")
    if period is None:
        period = float(np.median(np.diff(t_ref)))
    out_r, out_d = [], []
    for d in t_div:
        k = int(np.argmin(np.abs(t_ref - d)))
        if abs(t_ref[k] - d) < period / 2:
            out_r.append(t_ref[k])
            out_d.append(d)
    if not out_r:
        raise MeasureError("pair_edges: no divider edge lies within half a period of a reference edge")
    return np.array(out_r), np.array(out_d)


def tone_amplitude(t, y, f, t_from=None, t_to=None):
    """Amplitude (peak) of the component of y at frequency f over a whole number of its periods.

    The Fourier integral of the waveform as ngspice gives it, linear between its time points, taken segment by
    segment in closed form: a variable-step transient's narrow features (the pump's pulses on vctrl, a few
    hundred ps wide) count by their area, as no uniform resampling would.
    """
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    if t.shape != y.shape or t.size < 2 or np.any(np.diff(t) < 0):
        raise MeasureError("tone_amplitude: time and values must be equal arrays, time not falling")
    t0 = t[0] if t_from is None else t_from
    t1 = t[-1] if t_to is None else t_to
    n_per = math.floor((t1 - t0) * f + 1e-9)
    if n_per < 1:
        raise MeasureError("tone_amplitude: window shorter than one period")
    t1 = t0 + n_per / f
    if t0 < t[0] or t1 > t[-1] + 1e-15:
        raise MeasureError("tone_amplitude: window outside the waveform")
    t1 = min(t1, t[-1])
    inside = (t > t0) & (t < t1)
    ts = np.concatenate(([t0], t[inside], [t1]))
    ys = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    w = 2 * math.pi * f
    h = np.diff(ts)
    keep = h > 0
    e = np.exp(-1j * w * (ts - t0))
    # over a segment y = ya + s (t - ta): the integral of y e^{-jwt} is j/w (yb eb - ya ea) + s/w^2 (eb - ea); the
    # first terms telescope, and eb - ea = ea (e^{-jwh} - 1) is taken as -2j sin(wh/2) e^{-jwh/2} ea
    s = np.diff(ys)[keep] / h[keep]
    de = -2j * np.sin(w * h[keep] / 2) * np.exp(-1j * w * h[keep] / 2) * e[:-1][keep]
    total = 1j / w * (ys[-1] * e[-1] - ys[0] * e[0]) + np.sum(s * de) / w ** 2
    return 2.0 * abs(total) / (t1 - t0)


def fm_spur_dbc(kvco_hz_per_v, v_tone, f_tone):
    """Sideband of a narrow-band FM carrier: a tone of v_tone volts (peak) at f_tone on a VCO of gain kvco.

    beta = Kvco * V / f; each first sideband is beta/2 of the carrier.
    """
    if kvco_hz_per_v <= 0 or f_tone <= 0 or v_tone < 0:
        raise MeasureError("fm_spur_dbc: gain and tone frequency must be positive, amplitude not negative")
    beta = kvco_hz_per_v * v_tone / f_tone
    if beta == 0:
        return -math.inf
    return 20.0 * math.log10(beta / 2.0)
