"""Running ngspice for the benches; a failed simulation raises SimError and the bench exits non-zero."""
import os
import re
import resource
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


# A bench's reference driver: the source node rs through 50 ohm and a 20 fF input into two kit inverters,
# giving `ref` real edges and a real drive.
REF_DRIVER = """\
Rrs rs rin 50
Crin rin 0 20f
XMr1 rb rin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr2 rb rin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr3 ref rb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr4 ref rb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
"""


class SimError(RuntimeError):
    pass


# ngspice time points of every run this bench made, for emit_cost()
_COST = {"points": 0, "runs": 0, "by_run": {}}
_COST_LOCK = threading.Lock()


def _ngspice_slots(env=None):
    """How many ngspice one bench runs at once: LECOR_NGSPICE_JOBS (a positive whole number) caps the bench's own
    worker counts on a shared host; unset, the benches' own counts stand. The cap changes no deck, only the wait."""
    env = os.environ if env is None else env
    text = env.get("LECOR_NGSPICE_JOBS", "").strip()
    if not text:
        return None
    if not text.isdigit() or int(text) < 1:
        raise SimError(f"LECOR_NGSPICE_JOBS={text!r} is not a positive whole number")
    return threading.BoundedSemaphore(int(text))


_SLOTS = None
_SLOTS_READ = False
_ROWS = re.compile(r"No\. of Data Rows\s*:\s*(\d+)")


def data_rows(log):
    """Time points (data rows) that ngspice reports for the analyses in one run's log."""
    return sum(int(m) for m in _ROWS.findall(log))


class Corner:
    """The corner signoff runs this bench at, from its environment (tt defaults for hand runs)."""

    def __init__(self, env=None):
        env = os.environ if env is None else env
        self.name = env.get("SIGNOFF_CORNER", "tt")
        self.process = env.get("SIGNOFF_PROCESS", "tt")
        self.vdd = float(env.get("SIGNOFF_VDD", "1.8"))
        self.temp = float(env.get("SIGNOFF_TEMP", "27"))
        self.seed = env.get("SIGNOFF_SEED", "") or "1"
        header = env.get("SIGNOFF_HEADER")
        netlist = env.get("SIGNOFF_NETLIST")
        if not header or not netlist:
            raise SimError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set: run the bench through signoff")
        self.header = Path(header)
        self.netlist = Path(netlist)
        for p in (self.header, self.netlist):
            if not p.is_file():
                raise SimError(f"missing {p}")
        self.dir = Path(env.get("SIGNOFF_DIR", "."))
        self.dir.mkdir(parents=True, exist_ok=True)


def deck_text(corner, title, body, includes=(), control="", options=""):
    """A whole ngspice deck: title, the corner's header and cells, the project's parent levels, the body."""
    lines = [f"* {title}", f".include {corner.header}", f".include {corner.netlist}"]
    for inc in includes:
        lines.append(f".include {ROOT / inc}")
    # the header already sets the corner's temperature, {vdd} and the seed
    if options:
        lines.append(f".option {options}")
    lines.append(body.strip())
    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append("set ngbehavior=hsa")
    lines.append(control.strip())
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def _ngspice(folder, timeout):
    """ngspice -b run.sp in folder, its output into run.log: (exit code, CPU seconds of that ngspice)."""
    with open(folder / "run.log", "w") as log:
        p = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        end = time.monotonic() + timeout
        while True:
            pid, status, ru = os.wait4(p.pid, os.WNOHANG)
            if pid:
                p.returncode = os.waitstatus_to_exitcode(status)
                return p.returncode, ru.ru_utime + ru.ru_stime
            if time.monotonic() > end:
                p.kill()
                os.wait4(p.pid, 0)
                p.returncode = -9
                return None, None
            time.sleep(0.05)


SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


def run(corner, name, deck, timeout=3000):
    """Run one deck in its own folder under $SIGNOFF_DIR; return that folder. Fails loudly on any error."""
    global _SLOTS, _SLOTS_READ
    folder = corner.dir / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    with _COST_LOCK:
        if not _SLOTS_READ:
            _SLOTS, _SLOTS_READ = _ngspice_slots(), True
    if _SLOTS is None:
        return _judge(name, folder, *_ngspice(folder, timeout), timeout)
    with _SLOTS:
        return _judge(name, folder, *_ngspice(folder, timeout), timeout)


def _judge(name, folder, code, cpu, timeout):
    """A run's exit and log: raise SimError on any failure, else count its cost and return its folder."""
    if code is None:
        raise SimError(f"{name}: ngspice timed out after {timeout} s")
    log = (folder / "run.log").read_text(errors="replace")
    bad = [l for l in log.splitlines()
           if l.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in l.lower()
           or "timestep too small" in l.lower() or "could not find a valid modelname" in l.lower()]
    if code != 0 or bad:
        raise SimError(f"{name}: ngspice failed (exit {code}): " + "; ".join(bad[:5]))
    with _COST_LOCK:
        _COST["points"] += data_rows(log)
        _COST["runs"] += 1
        _COST["by_run"][name] = cpu
    return folder


def run_many(corner, jobs, workers=1):
    """Run (name, deck) pairs; one thread each, `workers` at once (signoff runs corners side by side)."""
    with ThreadPoolExecutor(max_workers=max(1, workers)) as ex:
        futs = [ex.submit(run, corner, n, d) for n, d in jobs]
        return [f.result() for f in futs]


def emit(name, value, fmt="{:.6g}"):
    """Print one figure for signoff. A value that is None or not finite is an error, never a zero."""
    import math
    if value is None or not math.isfinite(float(value)):
        raise SimError(f"figure {name} has no value")
    print(f"{name} = {fmt.format(float(value))}", flush=True)


def emit_cost():
    """Print the bench's CPU seconds (itself and every ngspice it ran) and ngspice's time points."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime
    emit("cpu_s", cpu, "{:.0f}")
    emit("time_points", _COST["points"], "{:.0f}")
    emit("ngspice_runs", _COST["runs"], "{:.0f}")
    top = sorted(_COST["by_run"].items(), key=lambda kv: -kv[1])[:8]
    if top:
        print("# ngspice CPU s by run (largest): " + ", ".join(f"{n} {c:.0f}" for n, c in top), flush=True)


def main_guard(fn):
    """Run a bench's main; print the reason and exit 1 when a simulation or a measurement fails."""
    from lecor_meas import MeasureError
    try:
        fn()
    except SimError as e:
        print(f"bench failed: {e}", file=sys.stderr, flush=True)
        sys.exit(1)
    except MeasureError as e:
        print(f"bench failed: measurement: {e}", file=sys.stderr, flush=True)
        sys.exit(1)
