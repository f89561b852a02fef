import json
import os
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import plant  # noqa: E402

CASES = ROOT / "tests" / "cases"
F_REF = 100e6
N_DIV = 32

S = dict(RESET=0, BIAS=1, LIVE=2, ORDER=3, RESTART=4, NORMAL=5, SEARCH=6, CLOSE=7, LOCKWAIT=8, LOCKED=9, LOR=10,
         FAIL=11)
NAME = {v: k for k, v in S.items()}
# bias_en tail_en cpl_strong pre cp_en arm out_en lock, the contract's table
ROW = {
    0: (0, 0, 1, 1, 0, 0, 0, 0), 1: (1, 1, 1, 1, 0, 0, 0, 0), 2: (1, 1, 1, 1, 0, 0, 0, 0),
    3: (1, 1, 1, 1, 0, 0, 0, 0), 4: (1, 0, 1, 1, 0, 0, 0, 0), 5: (1, 1, 0, 1, 0, 0, 0, 0),
    6: (1, 1, 0, 1, 0, 0, 0, 0), 7: (1, 1, 0, 0, 1, 0, 0, 0), 8: (1, 1, 0, 0, 1, 0, 0, 0),
    9: (1, 1, 0, 0, 1, 1, 1, 1), 10: (1, 1, 0, 0, 0, 0, 0, 0), 11: (1, 0, 1, 1, 0, 0, 0, 0),
}
ROW_NAMES = ("bias_en", "tail_en", "cpl_strong", "pre", "cp_en", "arm", "out_en", "lock")
PLANT_CTL = ("bias_en", "tail_en", "cpl_strong", "band", "cp_en", "pre", "cp_code", "arm")
OUTPUTS = ROW_NAMES + ("band", "cp_code", "cal_fail", "order_fail", "lor", "reg_rdata")
A = dict(CTRL=0, BAND=1, CP=2, STATUS=3, FOUND=4, COUNT_LO=5, COUNT_HI=6, RESTARTS=7)


class Checker:
    """Counts checks and failed checks of one case; a failed check is logged and kept. With stop, the first failed
    check ends the case as cocotb's assert does: its record is written and the case fails there."""

    def __init__(self, dut, case, stop=False):
        self.dut, self.case = dut, case
        self.stop = stop
        self.checks = 0
        self.failed = []
        self.notes = {}
        self.written = False

    def check(self, ok, what):
        self.checks += 1
        if not ok:
            t = get_sim_time("ns")
            self.failed.append(f"{t / 1e3:.3f} us: {what}")
            self.dut._log.error(f"check failed at {t / 1e3:.3f} us: {what}")
            if self.stop:
                self.write()
        return bool(ok)

    def eq(self, got, want, what):
        return self.check(got == want, f"{what}: {got} (want {want})")

    def write(self):
        """Append this case's record to the result file, and fail the cocotb test when a check failed."""
        rec = dict(case=self.case, checks=self.checks, failures=len(self.failed), failed=self.failed,
                   notes=self.notes)
        path = os.environ.get("LECOR_RESULTS")
        if path and not self.written:
            self.written = True
            with open(path, "a") as f:
                f.write(json.dumps(rec) + "\n")
        assert not self.failed, f"{self.case}: {len(self.failed)} failed checks: {self.failed[:3]}"


def val(h):
    """An integer from a handle; None when any bit is X or Z."""
    v = h.value
    return int(v) if v.is_resolvable else None


class Env:
    """The bench around lecor_ctrl: the reference (with gaps), the analog part at a corner and the bus."""

    def __init__(self, dut, case, corner="tt", f_ref=F_REF, starts=(), leak=0.0, params=None, stop=False):
        self.dut = dut
        self.chk = Checker(dut, case, stop=stop)
        self.params = params if params is not None else plant.load(CASES / f"plant_{corner}.json")
        self.plant = plant.Plant(self.params, starts=starts, leak=leak)
        self.f_ref = f_ref
        self.t_ref = 1e12 / f_ref                 # ps
        self.t0 = 0                               # ps of reference cycle 0
        self.k = 0                                # reference cycle now running
        self.gaps = set()                         # cycles with no reference edge
        self.states = []                          # (us, state) at every change
        self.state = None
        self.row_seen = set()                     # (state visit) rows already judged
        self.visit = 0
        self.ctl = None
        self.dirty = False
        self.bus = []                             # pending bus operations
        self.bus_now = None
        self.out_en_edges = []
        self.lock_edges = []
        self.lor_edges = []
        self.windows = []                         # (us, state, count, void, wide) of every window decided
        self.bands = []                           # (us, state, band) at every band change
        # the count window inside lecor_ctrl (u_window: win, t, done, count, void_win, wide_win), for the trace
        # and for placing reference gaps in a window; the ports do not show it
        try:
            self.win = dut.u_window
            for n in ("win", "t", "done", "count", "void_win", "wide_win"):
                getattr(self.win, n)
        except AttributeError:
            self.win = None
        self.on_cycle = []                        # callables(env) at every reference cycle
        self.stopped = False
        self.rst_at = None                        # (cycle, cycle): rst_n low from the first to the second
        self.regs_shadow = {}

    # time

    def edge_ps(self, k):
        return int(round(self.t0 + k * self.t_ref))

    def now_us(self):
        return get_sim_time("ps") / 1e6

    # start-up

    async def start(self, reset_cycles=4):
        dut = self.dut
        for name, v in (("clk_ref", 0), ("div_clk", 0), ("cnt_clk", 0), ("ord", 7), ("wide", 0), ("reg_addr", 0),
                        ("reg_wdata", 0), ("reg_we", 0), ("reg_re", 0), ("rst_n", 0)):
            getattr(dut, name).value = v
        await Timer(1, "ns")
        # every output known while rst_n = 0 with div_clk and cnt_clk stopped
        for name in OUTPUTS:
            self.chk.check(val(getattr(dut, name)) is not None, f"{name} unknown in reset")
        self.t0 = get_sim_time("ps") + 1000
        self.k = 0
        self.rst_release = reset_cycles
        for name in PLANT_CTL:
            cocotb.start_soon(self._watch(getattr(dut, name)))
        cocotb.start_soon(self._watch_level(dut.out_en, self.out_en_edges))
        cocotb.start_soon(self._watch_level(dut.lock, self.lock_edges))
        cocotb.start_soon(self._watch_level(dut.lor, self.lor_edges))
        cocotb.start_soon(self._loop())
        # rst_n released at mid-cycle rst_release; the bus is live two cycles later
        await self.cycles(self.rst_release + 3)
        for name in OUTPUTS:
            self.chk.check(val(getattr(dut, name)) is not None, f"{name} unknown right after reset")

    async def _watch(self, h):
        while True:
            await h.value_change
            self.dirty = True

    async def _watch_level(self, h, edges):
        while True:
            await h.value_change
            edges.append((get_sim_time("ps") / 1e6, val(h)))

    def read_controls(self):
        d = self.dut
        vals = {n: val(getattr(d, n)) for n in PLANT_CTL}
        bad = [n for n, v in vals.items() if v is None]
        if bad:
            self.chk.check(False, f"controls unknown: {bad}")
            vals = {n: (v or 0) for n, v in vals.items()}
        return plant.Controls(**vals)

    # the cycle loop

    async def _loop(self):
        dut, p = self.dut, self.plant
        await Timer(self.edge_ps(0) - get_sim_time("ps"), "ps")
        while not self.stopped:
            k = self.k
            t0, t1 = self.edge_ps(k), self.edge_ps(k + 1)
            gap = k in self.gaps
            if not gap:
                dut.clk_ref.value = 1
            await Timer(1, "ps")
            self.ctl = self.read_controls()
            self.dirty = False
            if not self.bands or self.bands[-1][2] != self.ctl.band:
                self.bands.append((round(self.now_us(), 3), val(dut.state), self.ctl.band))
            self._monitor(k, gap)
            for fn in list(self.on_cycle):
                fn(self)
            p.set_controls(self.ctl)
            snap = p.snapshot()
            events = p.run(t1 * 1e-12, [] if gap else [t0 * 1e-12])
            mid = t0 + int(round(self.t_ref / 2))
            events.append((mid * 1e-12, "mid", 0))
            events.sort(key=lambda e: e[0])
            j = 0
            while j < len(events):
                te, name, v = events[j]
                tps = max(int(round(te * 1e12)), t0 + 1)
                now = get_sim_time("ps")
                if tps > now:
                    await Timer(tps - now, "ps")
                if name == "mid":
                    if not gap:
                        dut.clk_ref.value = 0
                    # rst_n changes at mid-cycle, away from the reference edge
                    if k == self.rst_release:
                        dut.rst_n.value = 1
                    if self.rst_at is not None and k == self.rst_at[0]:
                        dut.rst_n.value = 0
                    if self.rst_at is not None and k == self.rst_at[1]:
                        dut.rst_n.value = 1
                        self.rst_at = None
                    self._bus_step(gap)
                else:
                    getattr(dut, name).value = v
                j += 1
                if self.dirty:
                    # a control changed inside the cycle (lor acts at once): step again from here
                    self.dirty = False
                    ctl = self.read_controls()
                    tn = get_sim_time("ps") * 1e-12
                    p.restore(snap)
                    p.run(tn, [] if gap else [t0 * 1e-12])
                    p.set_controls(ctl)
                    snap = p.snapshot()
                    rest = p.run(t1 * 1e-12, [] if gap else [t0 * 1e-12])
                    rest = [e for e in rest if e[0] > tn] + [e for e in events[j:] if e[1] == "mid"]
                    events = sorted(rest, key=lambda e: e[0])
                    j = 0
            now = get_sim_time("ps")
            if t1 > now:
                await Timer(t1 - now, "ps")
            self.k += 1

    def _monitor(self, k, gap):
        """State trace and the contract's control row in every state."""
        d = self.dut
        s = val(d.state)
        w = self.win
        if w is not None and val(w.done) == 1:
            self.windows.append((round(self.now_us(), 3), s, val(w.count), val(w.void_win), val(w.wide_win)))
        if s != self.state:
            self.states.append((round(self.now_us(), 3), s))
            self.state = s
            self.visit += 1
        if s is None or self.visit in self.row_seen or s not in ROW:
            return
        # judged in the state's first cycle: every control of the row, with the register overrides
        got = tuple(val(getattr(d, n)) for n in ROW_NAMES)
        want = list(ROW[s])
        ctrl = self.regs_shadow.get("CTRL", 0x01)
        if ctrl & 0x10:
            want[6] = 0
        if ctrl & 0x20:
            want[2] = (ctrl >> 6) & 1
        if val(d.lor):
            want[4] = want[6] = want[7] = 0
        self.row_seen.add(self.visit)
        self.chk.check(got == tuple(want), f"state {NAME.get(s, s)}: controls {dict(zip(ROW_NAMES, got))}, "
                                           f"want {dict(zip(ROW_NAMES, want))}")

    # register bus: set up at mid-cycle, taken at the next reference rising edge

    def _bus_step(self, gap):
        d = self.dut
        op = self.bus_now
        if op is not None:
            if op["phase"] == 1 and not gap:
                # the rising edge of this cycle took it
                d.reg_we.value = 0
                d.reg_re.value = 0
                op["phase"] = 2
                if op["kind"] == "w":
                    # the controls take the new CTRL from the next edge on
                    if op["addr"] == A["CTRL"]:
                        self.regs_shadow["CTRL"] = op["data"] & 0x7D
                    op["done"] = True
                    self.bus_now = None
                return
            if op["phase"] == 2:
                if op["kind"] == "r" and not gap:
                    op["data"] = val(d.reg_rdata)
                    op["done"] = True
                    self.bus_now = None
                return
            return
        if self.bus:
            op = self.bus_now = self.bus.pop(0)
            d.reg_addr.value = op["addr"]
            if op["kind"] == "w":
                d.reg_wdata.value = op["data"]
                d.reg_we.value = 1
            else:
                d.reg_re.value = 1
            op["phase"] = 1

    async def write(self, addr, data):
        op = dict(kind="w", addr=addr, data=data, done=False)
        self.bus.append(op)
        while not op["done"]:
            await self.cycles(1)

    async def read(self, addr):
        op = dict(kind="r", addr=addr, data=None, done=False)
        self.bus.append(op)
        while not op["done"]:
            await self.cycles(1)
        return op["data"]

    # waiting

    async def cycles(self, n):
        """Wait n reference cycles (to just after that cycle's edge)."""
        k = self.k + n
        while self.k < k:
            await Timer(max(1, self.edge_ps(self.k + 1) - get_sim_time("ps") + 2), "ps")

    def held_in_fail(self):
        """The logic sits in FAIL with no bus operation and no reset to come: it stays there, as FAIL is left only
        by a restart, CTRL.en = 0 or rst_n (doc/logic.md, Sequence and timing)."""
        return val(self.dut.state) == S["FAIL"] and not self.bus and self.bus_now is None and self.rst_at is None

    async def until(self, cond, us, step=8, fail_ends=False):
        """Wait until cond(env) holds, checked every `step` cycles, for at most `us`; True when it held. With
        fail_ends (a cond that FAIL never meets: lock, or a state FAIL can't reach), the wait ends, False, as soon
        as the logic is held in FAIL."""
        t_end = self.now_us() + us
        while self.now_us() < t_end:
            if cond(self):
                return True
            if fail_ends and self.held_in_fail():
                self.chk.notes.setdefault("held_in_fail_us", round(self.now_us(), 3))
                return False
            await self.cycles(step)
        return bool(cond(self))

    async def until_state(self, s, us, fail_ends=False):
        return await self.until(lambda e: val(e.dut.state) == s, us, step=1, fail_ends=fail_ends)

    def v(self, name):
        return val(getattr(self.dut, name))

    def stop(self):
        self.stopped = True

    # reference

    def gap(self, k0, n):
        """No reference edge in cycles k0 .. k0 + n - 1 (clk_ref held low)."""
        self.gaps.update(range(k0, k0 + n))

    def visited(self, since_us=0.0):
        return [s for t, s in self.states if t >= since_us]


def target_ref(f_target):
    """Reference frequency that puts the loop's target (32 times it) at f_target."""
    return f_target / N_DIV
