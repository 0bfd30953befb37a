"""The logic bench's counting and its failure when a part cannot run, and one case end to end."""

import json
import re
import shutil

import numpy as np
import pytest

from benches import logic
from tb import outcomes
from tests.cases import tt_parameters


def record(case, *results):
    return {"case": case, "cycles": 10,
            "checks": [{"name": name, "passed": passed, "detail": ""} for name, passed in results]}


def test_failures_count_checks_and_crashes():
    records = [record("lock_16_0", ("every edge equal to the reference", True), ("lock held", False)),
               record("cycle_slip", ("every edge equal to the reference", False), ("loss_of_lock set", False))]
    ran = ["lock_16_0", "cycle_slip", "reset_mid_run", "half_word"]
    failures, misses = logic.count_failures(records, ran, ["lock_16_0", "cycle_slip", "reset_mid_run"])
    assert failures == 5
    assert misses[-2].startswith("reset_mid_run: failed without a record")
    assert misses[-1].startswith("half_word: passed without a record")
    assert logic.count_failures([record("lock_16_0", ("lock held", True))], ["lock_16_0"], [])[0] == 0


def test_results_file_read(tmp_path):
    results = tmp_path / "results.xml"
    results.write_text('<testsuites><testsuite><testcase name="lock_16_0"/>'
                       '<testcase name="cycle_slip"><failure message="x"/></testcase>'
                       '<testcase name="reset_mid_run"><error message="y"/></testcase></testsuite></testsuites>')
    ran, failed = logic.read_results(results)
    assert ran == ["lock_16_0", "cycle_slip", "reset_mid_run"]
    assert failed == ["cycle_slip", "reset_mid_run"]


@pytest.mark.parametrize("text", ["<testsuites><testsuite></testsuite></testsuites>", "<testsuites><testcase"])
def test_results_file_garbled_fails(tmp_path, text):
    results = tmp_path / "results.xml"
    results.write_text(text)
    with pytest.raises(logic.BenchError):
        logic.read_results(results)


def test_results_file_missing_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.read_results(tmp_path / "results.xml")


def reset_test(tmp_path, monkeypatch, body):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH, and the logic bench needs it")
    test = tmp_path / "reset_tb.sv"
    test.write_text(f"module reset_tb; initial begin {body} end endmodule\n")
    monkeypatch.setattr(logic, "RESET_TEST", test)
    monkeypatch.setattr(logic, "sources", lambda: [])
    monkeypatch.setattr(logic, "ROOT", tmp_path)
    return logic.run_reset_test(tmp_path)


@pytest.mark.parametrize("body", ['$display("done");', '$display("unknown_outputs = x");',
                                  '$display("unknown_outputs = 0"); $display("unknown_outputs = 0");',
                                  '$display("unknown_outputs = 0"); $fatal(1, "crash");',
                                  '$display("unknown_outputs = 2");'])
def test_reset_test_output_garbled(tmp_path, monkeypatch, body):
    """No count, a count that is not a number, two counts, or an exit that disagrees with the count fail."""
    with pytest.raises(logic.BenchError):
        reset_test(tmp_path, monkeypatch, body)


def test_reset_test_count_read(tmp_path, monkeypatch):
    assert reset_test(tmp_path, monkeypatch, '$display("unknown_outputs = 0");') == 0
    assert reset_test(tmp_path, monkeypatch, '$display("unknown_outputs = 3"); $fatal(1, "unknown");') == 3


def test_missing_reset_test_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "RESET_TEST", logic.ROOT / "tb" / "no_such_reset_tb.sv")
    with pytest.raises(logic.BenchError):
        logic.run_reset_test(tmp_path)


def test_case_list_is_the_test_module():
    """Every case the bench expects is a cocotb test, and every cocotb test is expected."""
    text = (logic.ROOT / "tb" / f"{logic.TEST_MODULE}.py").read_text()
    tests = re.findall(r"^@cocotb\.test\(\)\nasync def (\w+)\(", text, re.M)
    assert sorted(tests) == sorted(logic.CASES) and len(set(logic.CASES)) == len(logic.CASES) == 21


def test_one_case_against_the_rtl(tmp_path):
    """The cocotb harness end to end, with rawtide_ctrl as the device."""
    records, ran, failed = logic.run_cases(tmp_path, cases=["lock_18_25"])
    assert ran == ["lock_18_25"] and failed == []
    assert [item["case"] for item in records] == ["lock_18_25"]
    checks = {check["name"]: check["passed"] for check in records[0]["checks"]}
    assert all(checks.values()) and "every edge equal to the reference" in checks and "G converged" in checks
    assert json.loads((tmp_path / "summary.jsonl").read_text())["case"] == "lock_18_25"


# outcomes the cases expect

def plant(steps=(8e-12, 10e-12, 13e-12, 17e-12), bands=None):
    """The first-cut set with DTC steps and band frequencies at 0.4, 0.85 and 1.3 V of our choosing."""
    parameters = tt_parameters.parameters()
    parameters.dtc_delay_s = np.array([1.5e-9 + step * np.arange(128) for step in steps])
    if bands is not None:
        parameters.band_curves = {band: (np.array([0.4, 0.85, 1.3]), np.array(points, dtype=float))
                                  for band, points in enumerate(bands)}
    return parameters


def test_codes_a_period_and_calibration_ratio():
    parameters = plant()
    assert outcomes.codes_a_period(parameters, 1, 18.25) == pytest.approx(1 / 912.5e6 / 10e-12)
    assert outcomes.codes_a_period(parameters, 1, 18.25, f_ref=25e6) == pytest.approx(2 / 912.5e6 / 10e-12)
    assert outcomes.calibration_ratio((18, 1 << 18)) == 18.25
    assert outcomes.calibration_ratio((18, 1)) == pytest.approx(18.125 + 2**-20)
    assert outcomes.calibration_ratio(outcomes.word_for(19.99 * 50e6, 50e6)) == pytest.approx(19.865, abs=2**-20)


@pytest.mark.parametrize("steps, longest", [((8e-12, 10e-12, 13e-12, 17e-12), 3), ((8e-12, 10e-12, 19e-12, 17e-12), 2)])
def test_unspanned_reference_beyond_the_longest_range(steps, longest):
    parameters = plant(steps)
    assert outcomes.longest_coarse(parameters) == longest
    reference = outcomes.unspanned_reference(parameters, 18.25, 1.2)
    assert 1 / (reference * 18.25) == pytest.approx(1.2 * 127 * steps[longest])


def tables_with(coarse_at_band_8, gains_of_column_2):
    coarse = [[0] * 5 for _ in range(16)]
    coarse[8][2] = coarse_at_band_8
    gains = [[64, 64, value, 64, 64] for value in gains_of_column_2]
    return coarse, gains


@pytest.mark.parametrize("start, gains, expected", [
    # preset 101 ends its first schedule at 125, restarts, clamps and moves to 2, where 78 ends at
    # 102 and restarts once more, which is the third move
    (1, (127, 101, 78, 64), 2),
    # every setting clamps within its first schedule: three moves take 0 to 3
    (0, (127, 120, 120, 120), 3),
    # at the longest setting a clamp cannot move, so the three restarts are spent there
    (3, (127, 101, 78, 120), 3),
    # 80 ends at 104 and restarts, clamps in gear B of the next schedule and moves to 1, where 115
    # clamps and moves to 2 with the third move
    (0, (80, 115, 120, 64), 2),
])
def test_diverging_coarse_walks_the_rules(start, gains, expected):
    assert outcomes.diverging_coarse(tables_with(start, gains), 8, 18) == expected


def test_overlap_word_and_its_failure():
    bands = [[800e6 * 1.06**band * scale for scale in (0.96, 1.0, 1.04)] for band in range(16)]
    parameters = plant(bands=bands)
    word, pair = outcomes.overlap_word(parameters, 900e6)
    low, high = parameters.ring_hz(pair[1], 0.4), parameters.ring_hz(pair[0], 1.3)
    assert pair == (2, 3) and outcomes.ratio(word) * 50e6 == pytest.approx((low + high) / 2, abs=50)
    narrow = [[800e6 * 1.10**band * scale for scale in (0.98, 1.0, 1.02)] for band in range(16)]
    with pytest.raises(ValueError):
        outcomes.overlap_word(plant(bands=narrow), 900e6)


def test_offset_current_and_bbtrim_balance():
    parameters = plant()
    parameters.icp_up_a = parameters.icp_dn_a = 100e-6
    assert outcomes.leak_for_offset(parameters, 30e-12) == pytest.approx(150e-9)
    parameters.bbpd_offset_s, parameters.bbtrim_step_s = -16e-12, 1.2e-12
    assert outcomes.balanced_bbtrim(parameters, 20e-12) == pytest.approx(64 + 30)
    parameters.bbpd_offset_s = 16e-12
    assert outcomes.balanced_bbtrim(parameters, 20e-12) == pytest.approx(64 + 10 / 3)


def test_tracking_cycles_near_an_integer():
    assert outcomes.jump_interval((1 << 14) - 1) == pytest.approx(64.004, abs=1e-3)
    assert outcomes.jump_interval((1 << 20) - 100) == pytest.approx(10485.76)
    assert outcomes.tracking_cycles((1 << 14) - 1, 5.0, 3) == pytest.approx(160 * 64.004, abs=0.1)
    assert outcomes.tracking_cycles((1 << 14) - 1, 5.0, 2) == pytest.approx(320 * 64.004, abs=0.1)


def test_search_band_is_the_nearest_at_the_preset():
    bands = [[800e6 * 1.06**band * scale for scale in (0.96, 1.0, 1.04)] for band in range(16)]
    parameters = plant(bands=bands)
    parameters.vpreset_v = 0.85
    assert outcomes.search_band(parameters, 800e6 * 1.06**5 * 1.02 / 50e6) == 5
    assert outcomes.search_band(parameters, 800e6 * 1.06**5 * 1.04 / 50e6) == 6
