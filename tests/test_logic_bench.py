"""The logic bench's counting and its failure when a part cannot run, and one case end to end."""

import json
import re
import shutil

import pytest

from benches import logic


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
