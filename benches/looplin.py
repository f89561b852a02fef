"""Linear-loop bench: the loop's phase margin at the lock point from the pfdcp bench's block runs.

The oscillator's gain and varactor load at the lock point (osc.find_lock), the pump's UP and DN mean there (its dc
sweep) and the filter's R, C1 and C2 (its admittance): the same decks as the pfdcp bench's, without its lock run,
into model/linear.py's loop.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pfdcp  # noqa: E402
from lecor_sim import Corner, SimError, emit, emit_cost, main_guard  # noqa: E402


def main():
    corner = Corner()
    kvco, vlock, cvar, measured = pfdcp.oscillator_gain(corner)
    if not measured:
        raise SimError("no oscillator gain from benches/osc.py: no phase margin")
    _, _, icp_lock = pfdcp.pump_sweep(corner, vlock)
    r, c1, c2 = pfdcp.filter_values(corner)
    emit("kvco_mhz_v", kvco / 1e6)
    emit("vlock_v", vlock, "{:.4f}")
    emit("icp_lock_ua", icp_lock * 1e6)
    emit("lf_r_kohm", r / 1e3)
    emit("lf_c1_pf", c1 * 1e12)
    emit("c2_total_pf", (c2 + cvar) * 1e12)
    emit("pm_deg", pfdcp.loop_pm_deg(icp_lock, r, c1, c2 + cvar, kvco), "{:.2f}")
    emit_cost()


if __name__ == "__main__":
    main_guard(main)
