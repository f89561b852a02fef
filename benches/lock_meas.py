import numpy as np

from lecor_meas import MeasureError, pair_edges  # noqa: F401 (pair_edges is used by the loop bench too)


def settled(t_ref, t_div, n_div=32, f_target=3.2e9, n=10, max_err=50e-12, ppm=100.0):
    """Return (locked, worst phase error in s, frequency error in ppm) over the last n reference cycles."""
    r, d = pair_edges(t_ref, t_div)
    if d.size < n + 1:
        raise MeasureError(f"settled: {d.size} paired divider edges, need {n + 1}")
    err = d[-n:] - r[-n:]
    worst = float(np.max(np.abs(err)))
    t_div_period = (d[-1] - d[-1 - n]) / n
    f_osc = n_div / t_div_period
    ppm_err = (f_osc / f_target - 1.0) * 1e6
    return bool(worst <= max_err and abs(ppm_err) <= ppm), worst, ppm_err


def cycles_between(t_osc, t_div, n):
    """Oscillator rising edges in each of the first n divider periods."""
    t_osc = np.asarray(t_osc, float)
    t_div = np.asarray(t_div, float)
    if t_div.size < n + 1:
        raise MeasureError(f"cycles_between: {t_div.size} divider edges, need {n + 1}")
    return [int(np.count_nonzero((t_osc >= t_div[k]) & (t_osc < t_div[k + 1]))) for k in range(n)]


def count_and_sign(t_ref, t_div, t_osc, t_v, v, n_div=32, n=10, kvco_sign=1.0):
    """Judge the transistor run: (ok, counts, first error s, last error s, control-voltage change V).

    err = t_div - t_ref: positive when the divider is late, which needs a faster oscillator, so the control
    voltage must move with sign(err) * sign(Kvco), and |err| must fall.
    """
    r, d = pair_edges(t_ref, t_div)
    if d.size < n + 1:
        raise MeasureError(f"count_and_sign: {d.size} paired divider edges, need {n + 1}")
    counts = cycles_between(t_osc, d, n)
    err = d - r
    e0, e_end = float(err[0]), float(err[n])
    if abs(e0) < 20e-12:
        raise MeasureError("count_and_sign: the run started with no phase error to correct")
    t_v = np.asarray(t_v, float)
    v = np.asarray(v, float)
    v0 = float(np.interp(d[0], t_v, v))
    v1 = float(np.interp(d[n], t_v, v))
    dv = v1 - v0
    right_sign = np.sign(dv) == np.sign(e0) * np.sign(kvco_sign) and abs(e_end) < abs(e0)
    ok = all(c == n_div for c in counts) and bool(right_sign)
    return ok, counts, e0, e_end, dv
