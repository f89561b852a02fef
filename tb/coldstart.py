import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb"))
from model import plant  # noqa: E402
import run as tb_run  # noqa: E402


class ColdStartError(RuntimeError):
    pass


def run(params, out_dir, restarts=0):
    plant.check(params)
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    pfile = out_dir / "plant.json"
    pfile.write_text(json.dumps(params) + "\n")
    res = out_dir / "coldstart.json"
    res.unlink(missing_ok=True)
    try:
        r = tb_run.build(out_dir)
    except (Exception, SystemExit) as e:
        raise ColdStartError(f"Icarus could not build the logic: {type(e).__name__}: {e}") from e
    try:
        r.test(test_module="test_coldstart", hdl_toplevel="lecor_ctrl", test_dir=ROOT / "tb", build_dir=out_dir,
               results_xml=str(out_dir / "coldstart.xml"), timescale=("1ps", "1ps"), log_file=out_dir / "sim.log",
               extra_env={"LECOR_PARAMS": str(pfile), "LECOR_RESULTS": str(res), "LECOR_RESTARTS": str(restarts)})
    except SystemExit:
        pass            # a failed case (under pytest) or a simulator's error: the result file tells
    except Exception as e:
        raise ColdStartError(f"cocotb could not run the cold start: {type(e).__name__}: {e}") from e
    if not res.is_file():
        raise ColdStartError(f"the cold start wrote no result (see {out_dir / 'sim.log'})")
    try:
        d = json.loads(res.read_text())
    except json.JSONDecodeError as e:
        raise ColdStartError(f"garbled cold-start result {res}") from e
    if not d.get("lock") or d.get("coldstart_us") is None:
        raise ColdStartError(f"no lock within 60 us at {params.get('corner')}: states {d.get('states')}")
    return d


def main(argv):
    if len(argv) < 3:
        print("usage: coldstart.py PARAMS.json OUT_DIR [RESTARTS]", file=sys.stderr)
        return 2
    try:
        d = run(plant.load(argv[1]), argv[2], int(argv[3]) if len(argv) > 3 else 0)
    except (ColdStartError, plant.PlantError) as e:
        print(f"coldstart: {e}", file=sys.stderr)
        return 1
    print(f"coldstart_us = {d['coldstart_us']:.3f}")
    print(f"# states (us from rst_n's release: code): {d['states']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
