import sys
from pathlib import Path

import cocotb
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from env import A, CASES, Env, S, plant, target_ref, val  # noqa: E402

T_COLD = 60.0         # us: a cold start that takes longer has failed
T_SPEC = 30.0         # us: the cold-start limit
WIN = 128             # reference cycles a count window
CAL_REACH = 120e6     # target beyond an end band at the preset (more than the 75 MHz cal_fail reach)
case = cocotb.test(timeout_time=200, timeout_unit="us")


def new_env(dut, name, **kw):
    """The bench around a case: its first failed check ends the case (recorded as failed), as cocotb's assert
    does."""
    return Env(dut, name, stop=True, **kw)


async def cold_start(env, us=T_COLD):
    """From reset to lock; the time from rst_n's release to lock = 1 (us), None when it never came."""
    await env.start()
    ok = await env.until(lambda e: e.v("lock") == 1, us, step=4, fail_ends=True)
    if not ok:
        return None
    t_rel = env.edge_ps(env.rst_release) / 1e6 + env.t_ref / 2e6
    t_lock = next(t for t, v in env.lock_edges if v == 1)
    return t_lock - t_rel


async def locked(dut, case, **kw):
    env = new_env(dut, case, **kw)
    t = await cold_start(env)
    env.chk.check(t is not None, "first lock within 60 us")
    return env, t


def states_since(env, t_us):
    return [s for t, s in env.states if t >= t_us]


def state_cycles(env):
    """Reference cycles spent in each state visited once (the last visit of each)."""
    out = {}
    for (t, st), (t1, _) in zip(env.states[:-1], env.states[1:]):
        out[st] = round((t1 - t) * 1e6 / env.t_ref)
    return out


def search_trials(f_pre, f):
    """Bands the search counts at the preset: four binary steps, a band faster than f keeps its bit, then the
    bracketing band not counted in the fourth step (or the end band again)."""
    code, trials = 0, []
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        trials.append(trial)
        if f_pre[trial] > f:
            code = trial
    last = trials[-1]
    fifth = code if f_pre[last] <= f else min(last + 1, 15)
    return trials, fifth, code


async def read_count(env):
    """COUNT_HI:COUNT_LO by the bus; None when a read is unknown."""
    hi, lo = await env.read(A["COUNT_HI"]), await env.read(A["COUNT_LO"])
    return None if hi is None or lo is None else hi << 8 | lo


def no_out_en(env, what):
    env.chk.check(not any(v == 1 for _, v in env.out_en_edges), f"out_en never 1 ({what})")


def runts(edges, t_min_us):
    """Pulses of a level (edges (us, value)) shorter than t_min_us."""
    return [(a, b) for (a, va), (b, _) in zip(edges[:-1], edges[1:]) if b - a < t_min_us]


def freeze_watch(env, band, cp):
    """Every cycle with lor = 1 or in LOR: band and cp_code as they were."""
    bad = []

    def fn(e):
        if e.v("lor") == 1 or e.v("state") == S["LOR"]:
            if e.v("band") != band or e.v("cp_code") != cp:
                bad.append((round(e.now_us(), 3), e.v("band"), e.v("cp_code")))
    env.on_cycle.append(fn)
    return bad


# cold start

@case
async def cold_start_to_lock(dut):
    env = new_env(dut, "cold_start_to_lock")
    t = await cold_start(env)
    c = env.chk
    if c.check(t is not None, "lock within 60 us"):
        c.notes["coldstart_us"] = round(t, 3)
        dut._log.info(f"cold start to lock: {t:.3f} us; states {env.states}")
        c.check(t <= T_SPEC, f"cold start {t:.2f} us within {T_SPEC} us")
        c.eq(env.v("out_en"), 1, "out_en with lock")
        c.eq(env.v("band"), env.params["band_lock"], "band picked")
        c.eq([s for _, s in env.states], [0, 1, 2, 3, 5, 6, 7, 8, 9], "states passed")
        dwell = state_cycles(env)
        c.eq(dwell.get(S["BIAS"]), 32, "BIAS cycles")
        c.eq(dwell.get(S["NORMAL"]), 32, "NORMAL cycles")
        c.eq(dwell.get(S["CLOSE"]), 1, "CLOSE cycles")
        c.check(WIN <= dwell.get(S["LIVE"], 0) <= WIN + 12, f"LIVE: one window ({dwell.get(S['LIVE'])} cycles)")
        c.notes["windows"] = env.windows
    env.chk.write()


# targets from each corner's curves

def nearest(f_pre, f):
    return int(np.argmin(np.abs(np.asarray(f_pre) - f)))


async def target_case(dut, corner, where):
    params = plant.load(CASES / f"plant_{corner}.json")
    f_pre = np.asarray(params["f_pre_ghz"]) * 1e9
    b = params["band_lock"]
    if where == "mid":
        f = f_pre[b]
    else:
        # four tenths of the way to the next slower band: the nearest is b, 0.1 step (3 to 4 counts of the
        # fifth window) from the edge
        f = f_pre[b] + 0.4 * (f_pre[b + 1] - f_pre[b])
    env = new_env(dut, f"target_{where}_{corner}", params=params, f_ref=target_ref(f))
    want = nearest(f_pre, f)
    env.chk.notes.update(target_ghz=round(f / 1e9, 5), want_band=want)
    t = await cold_start(env)
    c = env.chk
    trials, fifth, _ = search_trials(f_pre, f)
    t_s = next((t for t, st in env.states if st == S["SEARCH"]), None)
    seen = [b for t, _, b in env.bands if t_s is not None and t <= t_s][-1:] + \
        [b for t, st, b in env.bands if t_s is not None and t > t_s and st == S["SEARCH"]]
    # a trial within 1.5 counts of the target may go either way: judged only where the count is clear
    clear = all(abs(f_pre[x] - f) > 1.5 * 6.25e6 for x in trials)
    if clear:
        c.eq(seen[:5], trials + [fifth], "search: four binary trials and the fifth band")
    c.eq(await env.read(A["FOUND"]), want, f"band picked for {f / 1e9:.4f} GHz at {corner} (FOUND)")
    if c.check(t is not None, f"lock at {f / 1e9:.4f} GHz within 60 us"):
        c.notes["coldstart_us"] = round(t, 3)
        c.eq(env.v("band"), want, "band in use at lock")
        c.eq(env.v("out_en"), 1, "out_en with lock")
        c.check(t <= T_SPEC, f"cold start {t:.2f} us within {T_SPEC} us")
    c.eq(env.v("cal_fail"), 0, "cal_fail")
    c.write()


@case
async def target_mid_tt(dut):
    await target_case(dut, "tt", "mid")


@case
async def target_edge_tt(dut):
    await target_case(dut, "tt", "edge")


@case
async def target_mid_ss_hot(dut):
    await target_case(dut, "ss_hot", "mid")


@case
async def target_edge_ss_hot(dut):
    await target_case(dut, "ss_hot", "edge")


@case
async def target_mid_ff_cold(dut):
    await target_case(dut, "ff_cold", "mid")


@case
async def target_edge_ff_cold(dut):
    await target_case(dut, "ff_cold", "edge")


# a search that cannot succeed

async def beyond_case(dut, end):
    f_pre = np.asarray(plant.load(CASES / "plant_tt.json")["f_pre_ghz"]) * 1e9
    f = f_pre[0] + CAL_REACH if end == 0 else f_pre[15] - CAL_REACH
    env = new_env(dut, f"beyond_band{end}", f_ref=target_ref(f))
    env.chk.notes["target_ghz"] = round(f / 1e9, 4)
    await env.start()
    ok = await env.until(lambda e: e.v("cal_fail") == 1, T_COLD, step=4)
    c = env.chk
    c.check(ok, f"cal_fail for a target {f / 1e9:.4f} GHz beyond band {end}")
    c.eq(env.v("band"), end, "band at the failure")
    await env.cycles(50)
    c.eq(env.v("state"), S["FAIL"], "state after cal_fail")
    c.eq(env.v("order_fail"), 0, "order_fail")
    no_out_en(env, "cal_fail")
    c.eq(env.v("lock"), 0, "lock")
    c.eq(await env.read(A["STATUS"]), (S["FAIL"] << 4) | 0x02, "STATUS")
    # sticky until restart
    await env.write(A["CTRL"], 0x03)
    await env.cycles(2)
    c.eq((env.v("cal_fail"), env.v("state") in (S["RESET"], S["BIAS"])), (0, True), "restart clears cal_fail")
    c.write()


async def reachable_case(dut, end, d):
    """Target d beyond an end band at the preset, inside its tuning reach: no cal_fail, lock on that band."""
    f_pre = np.asarray(plant.load(CASES / "plant_tt.json")["f_pre_ghz"]) * 1e9
    f = f_pre[0] + d if end == 0 else f_pre[15] - d
    env = new_env(dut, f"reach_band{end}", f_ref=target_ref(f))
    env.chk.notes["target_ghz"] = round(f / 1e9, 4)
    t = await cold_start(env)
    c = env.chk
    c.eq(env.v("cal_fail"), 0, "cal_fail")
    if c.check(t is not None, f"lock on band {end} at {f / 1e9:.4f} GHz"):
        c.eq(env.v("band"), end, "band")
        c.notes["coldstart_us"] = round(t, 3)
    c.write()


@case
async def reach_band0(dut):
    await reachable_case(dut, 0, 30e6)


@case
async def reach_band15(dut):
    await reachable_case(dut, 15, 25e6)


@case
async def beyond_band0(dut):
    await beyond_case(dut, 0)


@case
async def beyond_band15(dut):
    await beyond_case(dut, 15)


# reference lost while locked

@case
async def reference_stops_mid_lock(dut):
    env, t = await locked(dut, "reference_stops_mid_lock")
    c = env.chk
    await env.cycles(300)
    band, cp = env.v("band"), env.v("cp_code")
    bad = freeze_watch(env, band, cp)
    k0 = env.k + 5
    t_gap = env.edge_ps(k0) / 1e6
    env.gap(k0, 100)
    await env.cycles(110)
    c.check(any(v == 1 for tt, v in env.lor_edges if tt >= t_gap), "lor during the stop")
    falls = [tt for tt, v in env.out_en_edges if v == 0 and tt >= t_gap]
    if c.check(bool(falls), "out_en falls after the reference stops"):
        c.check(falls[0] - t_gap < 0.2, f"out_en falls {1e3 * (falls[0] - t_gap):.0f} ns after the stop "
                                        "(within 8 div cycles and the flop)")
    # a new CP while lor holds the codes: cp_code stays until LOR is left
    if c.check(env.v("state") == S["LOR"], f"LOR after the reference returns: {states_since(env, t_gap)}"):
        await env.write(A["CP"], cp ^ 3)
        await env.cycles(2)
        c.eq(env.v("cp_code"), cp, "cp_code frozen in LOR after a CP write")
    ok = await env.until(lambda e: e.v("lock") == 1 and e.v("out_en") == 1, 20.0, fail_ends=True)
    c.check(ok, "relock within 20 us of the reference's return")
    c.eq(env.v("cp_code"), cp ^ 3, "cp_code = CP once LOR is left")
    seen = states_since(env, t_gap)
    c.check(S["LOR"] in seen, f"LOR entered: {seen}")
    c.check(S["SEARCH"] not in seen and S["ORDER"] not in seen, f"relock without a search: {seen}")
    c.eq(env.v("band"), band, "band after relock")
    c.eq(bad, [], "band and cp_code frozen while lor")
    c.eq(runts([x for x in env.out_en_edges if x[0] >= t_gap - 1], env.t_ref / 1e6), [], "out_en runts")
    c.write()


# reference gaps at a window's first, middle and last cycle

async def gap_case(dut, n, where):
    env, t = await locked(dut, f"gap_{n}_{where}")
    c = env.chk
    await env.cycles(20)
    band = env.v("band")
    pos = {"first": 0, "middle": WIN // 2 - 1, "last": WIN - 1}[where]
    plan = {}

    def place(e):
        # the window started at this cycle's edge: its cycle pos ends at edge k + pos + 1
        if "k" not in plan and e.v("state") == S["LOCKED"] and val(e.win.win) == 1 and val(e.win.t) == 0:
            plan["k"] = e.k + pos + 1
            plan["t"] = e.edge_ps(plan["k"]) / 1e6
            e.gap(plan["k"], n)
    if not c.check(env.win is not None, "the count window (u_window) is visible to place the gap"):
        c.write()
        return
    env.on_cycle.append(place)
    await env.until(lambda e: "k" in plan, 5.0, step=1, fail_ends=True)
    if not c.check("k" in plan, "a window in LOCKED to place the gap"):
        c.write()
        return
    # past the end of the window that held the gap, and of the next one
    await env.cycles(n + 2 * WIN + 30)
    ok = await env.until(lambda e: e.v("out_en") == 1 and e.v("lock") == 1 and e.v("state") == S["LOCKED"],
                         20.0, fail_ends=True)
    seen = states_since(env, plan["t"])
    c.check(S["SEARCH"] not in seen, f"no search after a gap of {n}: {seen}")
    c.check(ok, "outputs back on within 20 us")
    c.eq(env.v("band"), band, "band after the gap")
    if n == 1:
        c.check(not [x for x in env.lock_edges if x[0] >= plan["t"]], "a single missing edge keeps lock")
    lor = [x for x in env.lor_edges if x[0] >= plan["t"] and x[1] == 1]
    c.eq(bool(lor), n >= 8, f"lor after {n} missing edges (8 div cycles with no change)")
    c.notes["states_after"] = seen
    c.notes["windows_after"] = [w for w in env.windows if w[0] >= plan["t"] - 1.4][:4]
    c.write()


for _n in (1, 7, 8, 200):
    for _w in ("first", "middle", "last"):
        async def _g(dut, n=_n, w=_w):
            await gap_case(dut, n, w)
        _g.__name__ = _g.__qualname__ = f"gap_{_n}_{_w}"
        globals()[_g.__name__] = case(_g)


# the ring

@case
async def ring_dead_after_tail_en(dut):
    env = new_env(dut, "ring_dead_after_tail_en", starts=["dead"] * 8)
    await env.start()
    ok = await env.until(lambda e: e.v("order_fail") == 1, T_COLD, step=4)
    c = env.chk
    c.check(ok, "order_fail after the restarts")
    await env.cycles(20)
    seq = [s for _, s in env.states]
    c.eq(seq.count(S["RESTART"]), 3, f"restarts before order_fail: {seq}")
    c.eq(env.v("state"), S["FAIL"], "state")
    c.eq(env.v("cal_fail"), 0, "cal_fail")
    c.eq(await env.read(A["RESTARTS"]), 3, "RESTARTS")
    c.eq(await env.read(A["STATUS"]), (S["FAIL"] << 4) | 0x04, "STATUS")
    no_out_en(env, "dead ring")
    c.write()


@case
async def ring_stops_while_locked(dut):
    env, t = await locked(dut, "ring_stops_while_locked")
    c = env.chk
    await env.cycles(100)
    t_stop = env.now_us()
    env.plant.stop_ring()
    await env.cycles(2 * (WIN + 10) + 10)
    lk = [x for x, v in env.lock_edges if v == 0 and x >= t_stop]
    oe = [x for x, v in env.out_en_edges if v == 0 and x >= t_stop]
    lim = 2 * (WIN + 8) * env.t_ref / 1e6
    c.check(bool(lk) and lk[0] - t_stop <= lim, f"lock falls within two windows: {lk[:1]} from {t_stop:.3f} us")
    c.check(bool(oe) and oe[0] - t_stop <= lim, f"out_en falls within two windows: {oe[:1]}")
    c.check(S["ORDER"] in states_since(env, t_stop), "back to ORDER")
    c.notes["lock_fall_ns"] = round(1e3 * (lk[0] - t_stop), 1) if lk else None
    c.write()


@case
async def ring_wrong_mode(dut):
    env = new_env(dut, "ring_wrong_mode", starts=["wrong"])
    t = await cold_start(env)
    c = env.chk
    seq = [s for _, s in env.states]
    c.check(t is not None, "lock after the restart")
    c.eq(seq.count(S["RESTART"]), 1, f"one restart: {seq}")
    c.eq(state_cycles(env).get(S["RESTART"]), 50, "RESTART: tails off 50 cycles")
    c.eq(await env.read(A["RESTARTS"]), 1, "RESTARTS")
    c.eq(env.v("order_fail"), 0, "order_fail")
    c.write()


@case
async def three_restarts_then_good(dut):
    env = new_env(dut, "three_restarts_then_good", starts=["wrong", "dead", "wrong", "forward"])
    t = await cold_start(env)
    c = env.chk
    seq = [s for _, s in env.states]
    if c.check(t is not None, "lock after three restarts"):
        c.notes["coldstart_us"] = round(t, 3)
        c.check(t <= T_SPEC, f"cold start {t:.2f} us within {T_SPEC} us (DR-9)")
    c.eq(seq.count(S["RESTART"]), 3, f"three restarts: {seq}")
    c.eq(env.v("order_fail"), 0, "order_fail")
    c.eq(await env.read(A["RESTARTS"]), 3, "RESTARTS")
    c.write()


# lock that is not phase lock, and a loop that never locks

@case
async def slip_with_count_right(dut):
    env, t = await locked(dut, "slip_with_count_right")
    c = env.chk
    await env.cycles(300)
    t_leak = env.now_us()
    # 60 uA out of vctrl: more than the armed pump's 300 uA x t_cut a cycle can put back
    env.plant.leak = -60e-6
    await env.cycles(40)
    lk = [x for x, v in env.lock_edges if v == 0 and x >= t_leak]
    c.check(bool(lk), "lock clears while the loop slips")
    c.eq(env.v("out_en"), 0, "out_en")
    cnt = await read_count(env)
    c.check(cnt is not None and abs(cnt - 512) <= 1, f"last window's count {cnt} looks right")
    c.notes["lock_fall_ns"] = round(1e3 * (lk[0] - t_leak), 1) if lk else None
    c.write()


@case
async def lockwait_timeout(dut):
    # 45 uA out of vctrl: the loop holds frequency with pulses of about 1.5 ns, every cycle wide
    env = new_env(dut, "lockwait_timeout", leak=-45e-6)
    await env.start()
    ok = await env.until(lambda e: e.v("cal_fail") == 1, 60.0, step=8)
    c = env.chk
    c.check(ok, "cal_fail after two LOCKWAIT time-outs")
    seq = [s for _, s in env.states]
    lw = [j for j, s in enumerate(seq) if s == S["LOCKWAIT"]]
    c.eq(len(lw), 2, f"two LOCKWAIT visits: {seq}")
    if len(lw) == 2:
        c.eq(seq[lw[0] + 1], S["SEARCH"], "first time-out: one more search")
        c.eq(seq[lw[1] + 1], S["FAIL"], "second time-out: FAIL")
        t_lw = [t for t, s in env.states if s == S["LOCKWAIT"]]
        t_out = [env.states[j + 1][0] for j in lw]
        for a, b in zip(t_lw, t_out):
            c.check(abs((b - a) - 1000 * env.t_ref / 1e6) < 0.05, f"time-out after {b - a:.3f} us (10 us)")
    no_out_en(env, "LOCKWAIT time-outs")
    c.write()


# registers and modes

@case
async def registers(dut):
    env = new_env(dut, "registers")
    await env.start()
    c = env.chk
    await env.cycles(6)
    reset = {0: 0x01, 1: 0x08, 2: 0x01, 4: 0x00, 5: 0x00, 6: 0x00, 7: 0x00}
    for a in range(16):
        want = reset.get(a, 0x00 if a >= 8 else None)
        got = await env.read(a)
        if want is not None:
            c.eq(got, want, f"reset value at 0x{a:x}")
        else:
            c.eq(got & 0x0F, 0x00, f"STATUS flags after reset (0x{got:02x})")
    await env.write(A["CTRL"], 0x00)         # en = 0: held in RESET
    await env.cycles(3)
    c.eq(env.v("state"), S["RESET"], "en = 0 holds RESET")
    for data, want in ((0x00, 0x00), (0xFC, 0x7C), (0xA8, 0x28), (0x54, 0x54), (0x80, 0x00)):
        await env.write(A["CTRL"], data)
        c.eq(await env.read(A["CTRL"]), want, f"CTRL after writing 0x{data:02x}")
    for b in range(16):
        await env.write(A["BAND"], 0xF0 | b)
        c.eq(await env.read(A["BAND"]), b, f"BAND after writing 0x{0xF0 | b:02x}")
    for cp in range(4):
        await env.write(A["CP"], 0xFC | cp)
        c.eq(await env.read(A["CP"]), cp, f"CP after writing 0x{0xFC | cp:02x}")
        await env.cycles(2)
        c.eq(env.v("cp_code"), cp, "cp_code follows CP")
    before = {a: await env.read(a) for a in range(3, 8)}
    for a in range(3, 16):
        await env.write(a, 0xFF)
    for a in range(3, 8):
        c.eq(await env.read(a), before[a], f"read-only 0x{a:x} ignores a write")
    for a in range(8, 16):
        c.eq(await env.read(a), 0x00, f"unused 0x{a:x} reads 0")
    c.eq(await env.read(A["STATUS"]) >> 4, S["RESET"], "STATUS state while en = 0")
    await env.write(A["CTRL"], 0x01)
    await env.cycles(3)
    c.eq(env.v("state"), S["BIAS"], "en = 1 leaves RESET")
    c.write()


@case
async def mode_manual_band(dut):
    env = new_env(dut, "mode_manual_band")
    await env.start()
    b = env.params["band_lock"]
    await env.write(A["BAND"], b)
    await env.write(A["CTRL"], 0x05)
    ok = await env.until(lambda e: e.v("lock") == 1, T_COLD, fail_ends=True)
    c = env.chk
    c.check(ok, "lock in manual mode")
    c.check(S["SEARCH"] not in [s for _, s in env.states], f"no search: {env.states}")
    c.eq(env.v("band"), b, "band = BAND")
    c.eq(await env.read(A["FOUND"]), b, "FOUND = BAND")
    c.write()


@case
async def mode_hold(dut):
    env, t = await locked(dut, "mode_hold")
    c = env.chk
    await env.write(A["CTRL"], 0x09)
    await env.cycles(20)
    band, cp = env.v("band"), env.v("cp_code")
    t0 = env.now_us()
    env.plant.leak = -60e-6
    ok = await env.until(lambda e: e.v("lock") == 0, 3.0, step=1)
    c.check(ok, "loss of lock under hold")
    c.eq(env.v("out_en"), 0, "out_en falls with lock")
    await env.cycles(1300)                    # past the 1000-cycle time-out
    seen = states_since(env, t0)
    c.check(set(seen) <= {S["LOCKWAIT"], S["LOCKED"]}, f"hold stays in the closed loop: {seen}")
    c.eq((env.v("band"), env.v("cp_code")), (band, cp), "band and cp_code frozen")
    c.eq(env.v("cal_fail"), 0, "no time-out under hold")
    env.plant.leak = 0.0
    ok = await env.until(lambda e: e.v("lock") == 1, 15.0, fail_ends=True)
    c.check(ok, "relock under hold once the leakage is gone")
    c.write()


@case
async def mode_outputs_off(dut):
    env, t = await locked(dut, "mode_outputs_off")
    c = env.chk
    c.eq(await env.read(A["STATUS"]), (S["LOCKED"] << 4) | 0x01, "STATUS while locked")
    c.eq(await env.read(A["FOUND"]), env.params["band_lock"], "FOUND")
    cnt = await read_count(env)
    c.check(cnt is not None and abs(cnt - 512) <= 1, f"COUNT while locked: {cnt}")
    await env.cycles(5)
    c.eq(val(dut.reg_rdata), None if cnt is None else cnt & 0xFF, "reg_rdata held after the read")
    await env.write(A["CTRL"], 0x11)
    await env.cycles(3)
    c.eq((env.v("lock"), env.v("out_en"), env.v("state")), (1, 0, S["LOCKED"]), "out_off: locked, outputs off")
    await env.cycles(300)
    c.eq(env.v("out_en"), 0, "out_en stays off")
    await env.write(A["CTRL"], 0x01)
    await env.cycles(3)
    c.eq((env.v("lock"), env.v("out_en")), (1, 1), "outputs back on")
    c.write()


@case
async def mode_restart(dut):
    env, t = await locked(dut, "mode_restart")
    c = env.chk
    t0 = env.now_us()
    await env.write(A["CTRL"], 0x03)
    await env.cycles(2)
    c.eq(await env.read(A["CTRL"]), 0x01, "CTRL after restart (restart reads 0)")
    ok = await env.until(lambda e: e.v("lock") == 1, T_COLD, fail_ends=True)
    seen = states_since(env, t0)
    c.check(seen[:3] == [S["RESET"], S["BIAS"], S["LIVE"]], f"restart runs again from RESET: {seen}")
    c.check(ok, "lock again after restart")
    c.write()


@case
async def mode_coupling_override(dut):
    env = new_env(dut, "mode_coupling_override")
    await env.start()
    c = env.chk
    await env.write(A["CTRL"], 0x21)          # override to weak
    await env.cycles(2)
    c.eq(env.v("cpl_strong"), 0, "cpl_ovr with cpl_val = 0 in BIAS")
    ok = await env.until_state(S["SEARCH"], 10.0, fail_ends=True)
    c.check(ok, "start-up under the override")
    await env.write(A["CTRL"], 0x61)          # override to strong
    await env.cycles(2)
    c.eq(env.v("cpl_strong"), 1, "cpl_ovr with cpl_val = 1 in SEARCH")
    await env.write(A["CTRL"], 0x01)
    await env.cycles(2)
    c.eq(env.v("cpl_strong"), 0, "the row's value without the override in SEARCH")
    ok = await env.until(lambda e: e.v("lock") == 1, T_COLD, fail_ends=True)
    c.check(ok, "lock")
    c.write()


@case
async def mode_enable_off(dut):
    env, t = await locked(dut, "mode_enable_off")
    c = env.chk
    await env.write(A["CTRL"], 0x00)
    await env.cycles(100)
    c.eq(env.v("state"), S["RESET"], "en = 0: RESET")
    row = tuple(env.v(n) for n in ("bias_en", "tail_en", "cpl_strong", "pre", "cp_en", "arm", "out_en", "lock"))
    c.eq(row, (0, 0, 1, 1, 0, 0, 0, 0), "RESET row with en = 0")
    await env.write(A["CTRL"], 0x01)
    ok = await env.until(lambda e: e.v("lock") == 1, T_COLD, fail_ends=True)
    c.check(ok, "lock after en = 1")
    c.write()


@case
async def reset_mid_search(dut):
    env = new_env(dut, "reset_mid_search")
    await env.start()
    c = env.chk
    ok = await env.until_state(S["SEARCH"], 10.0, fail_ends=True)
    c.check(ok, "search reached")
    await env.cycles(200)
    env.rst_at = (env.k + 2, env.k + 6)
    await env.cycles(4)
    row = tuple(env.v(n) for n in ("bias_en", "tail_en", "cpl_strong", "pre", "cp_en", "arm", "out_en", "lock"))
    c.eq((env.v("state"), row), (S["RESET"], (0, 0, 1, 1, 0, 0, 0, 0)), "in reset: RESET row")
    c.eq((env.v("band"), env.v("cp_code")), (8, 1), "codes in reset")
    t_rel = env.edge_ps(env.k + 2) / 1e6
    ok = await env.until(lambda e: e.v("lock") == 1, T_COLD, fail_ends=True)
    c.check(ok, "lock after the reset")
    c.check(states_since(env, t_rel)[:3] == [S["BIAS"], S["LIVE"], S["ORDER"]] or
            states_since(env, t_rel - 0.05)[:4] == [S["RESET"], S["BIAS"], S["LIVE"], S["ORDER"]],
            f"start again from BIAS: {states_since(env, t_rel - 0.05)}")
    c.eq(env.v("band"), env.params["band_lock"], "band picked after the reset")
    c.write()


@case
async def reference_stops_mid_search(dut):
    env = new_env(dut, "reference_stops_mid_search")
    await env.start()
    c = env.chk
    ok = await env.until_state(S["SEARCH"], 10.0, fail_ends=True)
    c.check(ok, "search reached")
    await env.cycles(300)                      # inside the third step
    t_gap = env.now_us()
    env.gap(env.k + 3, 60)
    await env.cycles(70)
    c.check(any(v == 1 for t, v in env.lor_edges if t >= t_gap), "lor during the search")
    ok = await env.until(lambda e: e.v("lor") == 0, 5.0, step=1)
    c.check(ok, "lor clears")
    t_clr = env.now_us()
    await env.cycles(20)
    after = [b for t, st, b in env.bands if t >= t_clr - 0.05 and st == S["SEARCH"]]
    c.check(after[:1] == [8], f"the search starts again from its first step: bands {after}")
    ok = await env.until(lambda e: e.v("lock") == 1, T_COLD, fail_ends=True)
    c.check(ok, "lock after the search")
    c.eq(env.v("band"), env.params["band_lock"], "band")
    c.write()
