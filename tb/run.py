import copy
import json
import sys
import xml.etree.ElementTree as ET
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TB = ROOT / "tb"


class RunError(RuntimeError):
    pass


def build(build_dir, rtl=None):
    from cocotb_tools.runner import get_runner
    r = get_runner("icarus")
    srcs = sorted(Path(rtl or ROOT / "rtl").glob("*.sv"))
    if not srcs:
        raise RunError("no rtl/*.sv")
    r.build(sources=srcs, hdl_toplevel="lecor_ctrl", build_dir=build_dir, timescale=("1ps", "1ps"),
            build_args=["-g2012"], always=True, log_file=build_dir / "build.log")
    return r


GROUP = 6         # cases a simulator process: Icarus slows as a process runs on through many cases
WORKERS = 2       # simulator processes at once


def case_names(module="test_lecor"):
    """The cocotb tests of a module, in their order."""
    sys.path.insert(0, str(TB))
    import importlib
    from cocotb._decorators import TestGenerator
    mod = importlib.import_module(module)
    return [v.name for v in vars(mod).values() if isinstance(v, TestGenerator)]


def run(build_dir, cases=None, module="test_lecor", workers=WORKERS, rtl=None):
    """Run the cases; returns the summary dict."""
    build_dir = Path(build_dir).resolve()
    if build_dir.is_relative_to(ROOT / "tb") or build_dir.is_relative_to(ROOT / "rtl"):
        raise RunError("the build folder must be outside the sources")
    build_dir.mkdir(parents=True, exist_ok=True)
    res = build_dir / "results.jsonl"
    res.unlink(missing_ok=True)
    for x in build_dir.glob("results_*.xml"):
        x.unlink()
    try:
        names = case_names(module)
    except Exception as e:
        raise RunError(f"the cases can't be read: {type(e).__name__}: {e}") from e
    if cases:
        unknown = [c for c in cases if c not in names]
        if unknown:
            raise RunError(f"no such case: {unknown}")
        names = [n for n in names if n in cases]
    groups = [names[i:i + GROUP] for i in range(0, len(names), GROUP)]
    try:
        r = build(build_dir, rtl)
    except (Exception, SystemExit) as e:
        raise RunError(f"Icarus could not build the logic: {type(e).__name__}: {e}") from e

    def one(j):
        # a runner keeps a run's settings on itself: a copy for each process. It exits on a failed case (under
        # pytest) or a simulator's error; the result files then tell which
        try:
            copy.copy(r).test(test_module=module, hdl_toplevel="lecor_ctrl", test_dir=TB, build_dir=build_dir,
                              results_xml=str(build_dir / f"results_{j:02d}.xml"), testcase=groups[j],
                              extra_env={"LECOR_RESULTS": str(res)}, timescale=("1ps", "1ps"),
                              log_file=build_dir / f"sim_{j:02d}.log")
        except SystemExit:
            pass

    try:
        with ThreadPoolExecutor(max_workers=max(1, workers)) as ex:
            for f in [ex.submit(one, j) for j in range(len(groups))]:
                f.result()
    except Exception as e:
        raise RunError(f"cocotb could not run: {type(e).__name__}: {e}") from e
    return summarise([build_dir / f"results_{j:02d}.xml" for j in range(len(groups))], res, names)


def summarise(xmls, res, names):
    tests = []
    for xml in xmls:
        if not xml.is_file():
            raise RunError(f"no cocotb result {xml}")
        try:
            tests += [tc.get("name") for tc in ET.parse(xml).getroot().iter("testcase")]
        except ET.ParseError as e:
            raise RunError(f"garbled cocotb result {xml}: {e}") from e
    if sorted(tests) != sorted(names):
        raise RunError(f"cocotb ran {len(tests)} of {len(names)} cases: missing {sorted(set(names) - set(tests))}")
    recs = {}
    if res.is_file():
        for line in res.read_text().splitlines():
            try:
                d = json.loads(line)
                recs[d["case"]] = d
            except (json.JSONDecodeError, KeyError) as e:
                raise RunError(f"garbled result line {line!r}") from e
    cases = []
    for name in tests:
        d = recs.get(name)
        if d is None:
            # it crashed or timed out before its checks were counted
            d = dict(case=name, checks=1, failures=1, failed=["no result: the case did not finish"], notes={})
        cases.append(d)
    out = dict(cases=len(cases), failures=sum(d["failures"] for d in cases),
               failed=[d["case"] for d in cases if d["failures"]], records=cases)
    (res.parent / "summary.json").write_text(json.dumps(out, indent=1) + "\n")
    return out


USAGE = "usage: run.py BUILD_DIR [CASE ...]"


def main(argv):
    if len(argv) < 2:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        s = run(argv[1], argv[2:] or None)
    except RunError as e:
        print(f"run: {e}", file=sys.stderr)
        return 1
    print(f"cases = {s['cases']}")
    print(f"failures = {s['failures']}")
    for d in s["records"]:
        print(f"# {d['case']}: {d['checks']} checks, {d['failures']} failed" +
              "".join(f"\n#   {m}" for m in d["failed"][:5]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
