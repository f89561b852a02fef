import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tb"))
from lecor_sim import SimError, emit, emit_cost, main_guard  # noqa: E402

T_RESET = 120         # s: the reset test's compile and run


def reset_x(text):
    """N of the one 'reset_x = N' line the reset test prints."""
    found = re.findall(r"^\s*reset_x\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise SimError(f"reset test printed {len(found)} 'reset_x = N' lines")
    if not re.fullmatch(r"\d+", found[0]):
        raise SimError(f"reset test: garbled reset_x {found[0]!r}")
    return int(found[0])


def run_reset(folder):
    srcs = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    tb = ROOT / "tb" / "reset_tb.sv"
    if not srcs or not tb.is_file():
        raise SimError("reset test: no rtl/*.sv or tb/reset_tb.sv")
    vvp = folder / "reset.vvp"
    steps = (["iverilog", "-g2012", "-o", str(vvp), str(tb)] + srcs, ["vvp", "-n", str(vvp)])
    out = ""
    for cmd in steps:
        try:
            r = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, timeout=T_RESET)
        except (OSError, subprocess.TimeoutExpired) as e:
            raise SimError(f"reset test: {cmd[0]} could not run: {e}") from e
        out += r.stdout + r.stderr
        (folder / "reset.log").write_text(out)
        if r.returncode != 0:
            raise SimError(f"reset test: {cmd[0]} exited {r.returncode}: {(r.stdout + r.stderr)[-400:]}")
    return reset_x(out)


def check_summary(s):
    """The cocotb run's summary: whole and consistent, or an error."""
    try:
        n, fails, recs = s["cases"], s["failures"], s["records"]
        ok = (isinstance(n, int) and isinstance(fails, int) and n == len(recs) and n > 0 and fails >= 0
              and fails == sum(int(r["failures"]) for r in recs)
              and all(int(r["checks"]) >= int(r["failures"]) >= 0 for r in recs))
    except (KeyError, TypeError, ValueError) as e:
        raise SimError(f"garbled case summary: {e}") from e
    if not ok:
        raise SimError("case summary does not add up")
    return s


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or str(folder) == ".":
        raise SimError("give a folder or set SIGNOFF_DIR")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    x = run_reset(folder)
    import run as tb_run
    try:
        s = check_summary(tb_run.run(folder / "cocotb"))
    except tb_run.RunError as e:
        raise SimError(str(e)) from e
    emit("reset_x", x, "{:.0f}")
    emit("cases", s["cases"], "{:.0f}")
    emit("failures", s["failures"], "{:.0f}")
    for r in s["records"]:
        if r["failures"]:
            first = r["failed"][0] if r["failed"] else ""
            print(f"# failed case {r['case']}: {r['failures']} of {r['checks']} checks; first: {first}", flush=True)
    cold = next((r["notes"].get("coldstart_us") for r in s["records"] if r["case"] == "cold_start_to_lock"), None)
    if cold is not None:
        print(f"# cold start to lock at tt (model with the logic): {cold:.3f} us", flush=True)
    (folder / "cases.json").write_text(json.dumps(s, indent=1) + "\n")
    emit_cost()


if __name__ == "__main__":
    main_guard(main)
