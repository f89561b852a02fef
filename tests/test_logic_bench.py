import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT))
import coldstart  # noqa: E402
import logic  # noqa: E402
import plant_cases  # noqa: E402
import run as tb_run  # noqa: E402
from lecor_sim import SimError  # noqa: E402
from model import plant  # noqa: E402



def test_reset_x_reads_the_one_line():
    assert logic.reset_x("VCD info\nreset_x = 3\n") == 3
    assert logic.reset_x("reset_x = 0\n$finish\n") == 0


@pytest.mark.parametrize("text", ["", "reset_x = x\n", "reset_x = 0\nreset_x = 0\n", "reset_x = -1\n",
                                  "reset_x =\n"])
def test_reset_x_missing_or_garbled_fails(text):
    with pytest.raises(SimError):
        logic.reset_x(text)


def rec(case, checks, failures):
    return dict(case=case, checks=checks, failures=failures, failed=["x"] * failures, notes={})


def test_summary_adds_up():
    s = dict(cases=2, failures=3, failed=["b"], records=[rec("a", 10, 0), rec("b", 12, 3)])
    assert logic.check_summary(s) is s


@pytest.mark.parametrize("s", [
    dict(cases=2, failures=0, failed=[], records=[rec("a", 10, 0), rec("b", 12, 3)]),   # failures don't add up
    dict(cases=3, failures=0, failed=[], records=[rec("a", 10, 0)]),                    # a case lost
    dict(cases=0, failures=0, failed=[], records=[]),                                   # nothing ran
    dict(cases=1, failures=5, failed=["a"], records=[rec("a", 2, 5)]),                  # more failed than checked
    dict(cases=1, records=[rec("a", 2, 0)]),                                            # no failures figure
])
def test_summary_that_does_not_add_up_fails(s):
    with pytest.raises(SimError):
        logic.check_summary(s)


XML = """<?xml version='1.0' encoding='utf-8'?>
<testsuites name="cocotb tests"><testsuite name="test_lecor">{}</testsuite></testsuites>
"""


def write_run(tmp, names, recs):
    xml = tmp / "results_00.xml"
    xml.write_text(XML.format("".join(f'<testcase classname="test_lecor" name="{n}" />' for n in names)))
    res = tmp / "results.jsonl"
    res.write_text("".join(json.dumps(r) + "\n" for r in recs))
    return xml, res


def test_a_case_with_no_record_counts_as_a_failure(tmp_path):
    xml, res = write_run(tmp_path, ["a", "b"], [rec("a", 5, 0)])
    s = tb_run.summarise([xml], res, ["a", "b"])
    assert (s["cases"], s["failures"], s["failed"]) == (2, 1, ["b"])
    xml, res = write_run(tmp_path, ["a", "b"], [rec("a", 5, 2), rec("b", 4, 0)])
    s = tb_run.summarise([xml], res, ["b", "a"])
    assert (s["cases"], s["failures"], s["failed"]) == (2, 2, ["a"])


def test_missing_or_garbled_cocotb_results_fail(tmp_path):
    xml, res = write_run(tmp_path, ["a"], [rec("a", 5, 0)])
    with pytest.raises(tb_run.RunError):
        tb_run.summarise([tmp_path / "none.xml"], res, ["a"])
    with pytest.raises(tb_run.RunError):
        tb_run.summarise([xml], res, ["a", "b"])            # a case that never ran
    res.write_text('{"case": "a", "checks": 5\n')
    with pytest.raises(tb_run.RunError):
        tb_run.summarise([xml], res, ["a"])
    xml.write_text("<testsuites><testsuite>")
    with pytest.raises(tb_run.RunError):
        tb_run.summarise([xml], res, ["a"])


def test_the_build_folder_stays_out_of_the_sources():
    with pytest.raises(tb_run.RunError):
        tb_run.run(ROOT / "tb" / "build")


MODEL_LOG = """# search preset: vctrl 0.7626 V with pre = 1 (0.4237 vdd)
# every band at the preset (GHz): {bands}
# lock band 6 curve (V:GHz): 0.00:3.1692 0.20:3.1746 0.76:3.2114 1.60:3.2557 1.80:3.2584
# pump node while steered to vctrl, UP/DN (V:pF): 0.15:0.20/1.78 0.90:0.26/0.26 1.65:1.91/0.17
# pump UP/DN/leak at 0.35, vdd/2, vdd-0.35 (uA): 297.8/287.8/0.2n  297.4/296.5/0.0n  293.9/297.5/0.0n
preset_v = 0.7626
band_lock = 6
vlock_v = 0.6328
kvco_mhz_v = 83.20
icp_ua = 295.6
lf_r_kohm = 15.965
lf_c1_pf = 22.016
c2_total_pf = 1.853
reset_ps = 187.9
cut_ns = 1.045
div_delay_ps = 711.7
"""


def fake_run(tmp, model=None):
    bands = " ".join(f"{b}:{3.45 - 0.035 * b:.4f}" for b in range(16))
    for corner in plant_cases.CORNERS:
        for bench, text in (("model", model if model is not None else MODEL_LOG.format(bands=bands)),
                            ("startup", "forward = 1\nstart_ns = 34.20\n"),
                            ("div", "bias_start_ns = 168.4\nsmp_loss_ns = 15.0\n")):
            d = tmp / bench / corner
            d.mkdir(parents=True, exist_ok=True)
            (d / "command.log").write_text(text)
    return tmp


def test_case_generator_reads_the_logs(tmp_path):
    d = plant_cases.corner_set(fake_run(tmp_path), "tt", "a test run")
    assert d["vdd"] == 1.8 and d["band_lock"] == 6 and d["f_pre_ghz"][3] == pytest.approx(3.345)
    assert d["lock_curve"]["v"] == [0.0, 0.2, 0.76, 1.6, 1.8]
    assert d["pump"]["v"] == [0.35, 0.9, 1.45] and d["pump"]["i_dn_ua"] == [287.8, 296.5, 297.5]
    assert d["pump"]["i_leak_na"] == [0.2, 0.0, 0.0]
    assert d["pump_node"]["c_dn_pf"] == [1.78, 0.26, 0.17]
    assert (d["cut_ns"], d["div_delay_ps"], d["ring_start_ns"], d["bias_start_ns"]) == (1.045, 711.7, 34.2, 168.4)
    assert "tb/plant_cases.py" in d["generated"] and "a test run" in d["generated"]


def test_case_generator_fails_on_a_missing_line_or_log(tmp_path):
    bands = " ".join(f"{b}:{3.45 - 0.035 * b:.4f}" for b in range(16))
    text = MODEL_LOG.format(bands=bands)
    with pytest.raises(plant_cases.CaseError):
        plant_cases.corner_set(fake_run(tmp_path / "a", text.replace("cut_ns = 1.045\n", "")), "tt", "x")
    with pytest.raises(plant_cases.CaseError):
        plant_cases.corner_set(fake_run(tmp_path / "b", text.replace("# lock band 6", "# lock band 7")), "tt", "x")
    run = fake_run(tmp_path / "c")
    (run / "startup" / "tt" / "command.log").unlink()
    with pytest.raises(plant_cases.CaseError):
        plant_cases.corner_set(run, "tt", "x")


def test_cold_start_known_answer_and_a_ring_that_never_starts_forward(tmp_path):
    d = plant.load(ROOT / "tests" / "cases" / "plant_tt.json")
    r = coldstart.run(d, tmp_path / "a")
    # BIAS, LIVE, ORDER, NORMAL, a five-count search and three LOCKWAIT windows: 14 to 16 us
    assert 14.0 < r["coldstart_us"] < 16.0
    assert [s for _, s in r["states"]] == [0, 1, 2, 3, 5, 6, 7, 8, 9] and r["band"] == d["band_lock"]
    d["forward"] = 0
    with pytest.raises(coldstart.ColdStartError):
        coldstart.run(d, tmp_path / "b")
    del d["cut_ns"]
    with pytest.raises(plant.PlantError):
        coldstart.run(d, tmp_path / "c")
