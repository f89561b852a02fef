import json
import os
import sys
from pathlib import Path

import cocotb

sys.path.insert(0, str(Path(__file__).resolve().parent))
from env import Env  # noqa: E402

T_MAX = 60.0      # us


@cocotb.test()
async def coldstart(dut):
    params = json.loads(Path(os.environ["LECOR_PARAMS"]).read_text())
    restarts = int(os.environ.get("LECOR_RESTARTS", "0"))
    env = Env(dut, "coldstart", params=params, starts=["wrong"] * restarts)
    await env.start()
    # FAIL (cal_fail or order_fail) ends it early: no lock will come
    ok = await env.until(lambda e: e.v("lock") == 1 or e.v("state") == 11, T_MAX, step=2)
    ok = ok and env.v("lock") == 1
    t_rel = env.edge_ps(env.rst_release) / 1e6 + env.t_ref / 2e6
    t_lock = next((t for t, v in env.lock_edges if v == 1), None)
    out = dict(lock=bool(ok and t_lock is not None), coldstart_us=None if t_lock is None else t_lock - t_rel,
               states=[(round(t - t_rel, 3), s) for t, s in env.states], band=env.v("band"),
               checks=env.chk.checks, failed=env.chk.failed)
    Path(os.environ["LECOR_RESULTS"]).write_text(json.dumps(out) + "\n")
    assert out["lock"], "no lock within 60 us"
