import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import flow  # noqa: E402
from lecor_sim import SimError  # noqa: E402


def slack_report(slow_setup, fast_setup, slow_hold, fast_hold):
    return (f"slow setup {slow_setup}\nslow hold {slow_hold}\n"
            f"fast setup {fast_setup}\nfast hold {fast_hold}\n")


def test_slack_known_answer():
    setup, hold, by_corner = flow.read_slack(slack_report("1.2500", "4.0000", "0.3000", "0.0800"))
    assert setup == pytest.approx(1.25)
    assert hold == pytest.approx(0.08)
    assert by_corner[("fast", "setup")] == pytest.approx(4.0)


def test_slack_worst_in_both_orders():
    assert flow.read_slack(slack_report("-0.2", "0.5", "0.1", "0.2"))[:2] == (pytest.approx(-0.2), pytest.approx(0.1))
    assert flow.read_slack(slack_report("0.5", "-0.2", "0.2", "0.1"))[:2] == (pytest.approx(-0.2), pytest.approx(0.1))


def test_slack_setup_and_hold_not_swapped():
    setup, hold, _ = flow.read_slack("fast hold 0.01\nslow setup 2.0\nslow hold 0.5\nfast setup 3.0\n")
    assert (setup, hold) == (pytest.approx(2.0), pytest.approx(0.01))


@pytest.mark.parametrize("text", [
    "",
    "slow setup 1.0\nslow hold 0.1\nfast setup 1.0\n",
    "slow setup 1.0\nslow hold 0.1\nfast setup 1.0\nfast hold nan\n",
    "slow setup 1.0\nslow hold 0.1\nfast setup 1.0\nfast hold 0.1x\n",
    "slow setup 1.0\nslow hold 0.1\nfast setup 1.0\nfast hold 0.1\nslow setup 0.9\n",
    "slow setup 1.0\nslow hold 0.1\nfast setup 1.0\nfast hold 0.1\ntypical setup 0.9\n",
    "worst slack max 1.0\n",
])
def test_slack_missing_or_garbled_fails(text):
    with pytest.raises(SimError):
        flow.read_slack(text)


def test_route_known_answer():
    assert flow.read_route(json.dumps({"detailedroute__route__drc_errors": 0})) == 0
    assert flow.read_route(json.dumps({"detailedroute__route__drc_errors": 17, "other": 1})) == 17


@pytest.mark.parametrize("text", [
    "",
    "{",
    "[]",
    json.dumps({"detailedroute__route__wirelength": 100}),
    json.dumps({"detailedroute__route__drc_errors": "0"}),
    json.dumps({"detailedroute__route__drc_errors": -1}),
    json.dumps({"detailedroute__route__drc_errors": 1.5}),
])
def test_route_missing_or_garbled_fails(text):
    with pytest.raises(SimError):
        flow.read_route(text)


def test_area_known_answer():
    text = json.dumps({"finish__design__instance__count__stdcell": 1869, "finish__design__core__area": 30000.5,
                       "finish__design__die__area": 32000.0})
    assert flow.read_area(text) == (1869, pytest.approx(30000.5), pytest.approx(32000.0))


@pytest.mark.parametrize("data", [
    {"finish__design__core__area": 30000.0, "finish__design__die__area": 32000.0},
    {"finish__design__instance__count__stdcell": 1869, "finish__design__core__area": 32000.0,
     "finish__design__die__area": 30000.0},
    {"finish__design__instance__count__stdcell": 0, "finish__design__core__area": 3.0,
     "finish__design__die__area": 4.0},
])
def test_area_missing_or_garbled_fails(data):
    with pytest.raises(SimError):
        flow.read_area(json.dumps(data))


def test_time_known_answer():
    assert flow.read_time("user 120.50 sys 9.50 wall 140.25\n") == (pytest.approx(130.0), pytest.approx(140.25))


@pytest.mark.parametrize("text", ["", "Command exited with non-zero status 2\n", "user 1 sys x wall 3"])
def test_time_garbled_fails(text):
    with pytest.raises(SimError):
        flow.read_time(text)


SYNTH = """module \\lecor_sync$lecor_ctrl.u_ord (clk, rst_n, d, q);
endmodule
module \\lecor_rstsync$lecor_ctrl.u_rst_ref (clk, arst_n, rst_n);
endmodule
module lecor_ctrl (clk_ref);
endmodule
"""

FINAL = """ sky130_fd_sc_hd__dfstp_1 \\u_ord/meta[0]$_DFF_PN1_ (.CLK(clk_ref));
 sky130_fd_sc_hd__dfstp_1 \\u_ord/meta[1]$_DFF_PN1_ (.CLK(clk_ref));
 sky130_fd_sc_hd__dfstp_2 \\u_ord/q[0]$_DFF_PN1_ (.CLK(clk_ref));
 sky130_fd_sc_hd__dfstp_1 \\u_ord/q[1]$_DFF_PN1_ (.CLK(clk_ref));
 sky130_fd_sc_hd__dfrtp_1 \\u_rst_ref/meta$_DFF_PN0_ (.CLK(clk_ref));
 sky130_fd_sc_hd__dfrtp_4 \\u_rst_ref/rst_n$_DFF_PN0_ (.CLK(clk_ref));
 sky130_fd_sc_hd__dfrtp_1 \\state[0]$_DFF_PN0_ (.CLK(clk_ref));
"""


def test_syncs_known_answer():
    assert flow.read_syncs(SYNTH, FINAL) == (2, 2, 6)


def test_sync_missing_stage_found():
    final = FINAL.replace(" sky130_fd_sc_hd__dfrtp_1 \\u_rst_ref/meta$_DFF_PN0_ (.CLK(clk_ref));\n", "")
    assert flow.read_syncs(SYNTH, final) == (2, 1, 5)


def test_syncs_without_synchroniser_modules_fail():
    with pytest.raises(SimError):
        flow.read_syncs("module lecor_ctrl (clk_ref);\nendmodule\n", FINAL)
