"""The logic bench's counting and its failure when a part cannot run, and one case end to end."""

import json
import shutil

import pytest

from benches import logic


def record(case, *results):
    return {"case": case, "device": "rtl", "cycles": 10,
            "checks": [{"name": name, "passed": passed, "detail": ""} for name, passed in results]}


def test_failures_count_checks_and_crashes():
    records = [record("lock_16_0", ("every edge equal to the reference", True), ("lock held", False)),
               record("cycle_slip", ("every edge equal to the reference", False), ("loss_of_lock set", False))]
    failures, misses = logic.count_failures(records, ["lock_16_0", "cycle_slip", "reset_mid_run"])
    assert failures == 4
    assert misses[-1].startswith("reset_mid_run: ended without a record")
    assert logic.count_failures([record("lock_16_0", ("lock held", True))], [])[0] == 0


def test_results_file_read(tmp_path):
    results = tmp_path / "results.xml"
    results.write_text('<testsuites><testsuite><testcase name="lock_16_0"/>'
                       '<testcase name="cycle_slip"><failure message="x"/></testcase>'
                       '<testcase name="reset_mid_run"><error message="y"/></testcase></testsuite></testsuites>')
    assert logic.failed_tests(results) == ["cycle_slip", "reset_mid_run"]


@pytest.mark.parametrize("text", ["<testsuites><testsuite></testsuite></testsuites>", "<testsuites><testcase"])
def test_results_file_garbled_fails(tmp_path, text):
    results = tmp_path / "results.xml"
    results.write_text(text)
    with pytest.raises(logic.BenchError):
        logic.failed_tests(results)


def test_results_file_missing_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.failed_tests(tmp_path / "results.xml")


def test_reset_test_output_garbled(tmp_path, monkeypatch):
    """A reset test that prints no count, or a count that is not a number, fails the bench."""
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH, and the logic bench needs it")
    for body in ('$display("done");', '$display("unknown_outputs = x");'):
        test = tmp_path / "reset_tb.sv"
        test.write_text(f"module reset_tb; initial begin {body} end endmodule\n")
        monkeypatch.setattr(logic, "RESET_TEST", test)
        monkeypatch.setattr(logic, "sources", lambda standin: [])
        monkeypatch.setattr(logic, "ROOT", tmp_path)
        with pytest.raises(logic.BenchError):
            logic.run_reset_test(tmp_path)


def test_reset_test_count_read(tmp_path, monkeypatch):
    test = tmp_path / "reset_tb.sv"
    test.write_text('module reset_tb; initial begin $display("unknown_outputs = 3"); end endmodule\n')
    monkeypatch.setattr(logic, "RESET_TEST", test)
    monkeypatch.setattr(logic, "sources", lambda standin: [])
    assert logic.run_reset_test(tmp_path) == 3


def test_missing_reset_test_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "RESET_TEST", logic.ROOT / "tb" / "no_such_reset_tb.sv")
    with pytest.raises(logic.BenchError):
        logic.run_reset_test(tmp_path)


def test_one_case_against_the_reference(tmp_path):
    """The cocotb harness itself, with the control reference as the device."""
    records, failed = logic.run_cases(tmp_path, standin=True, cases=["lock_18_25"])
    assert failed == []
    assert [item["case"] for item in records] == ["lock_18_25"]
    checks = {check["name"]: check["passed"] for check in records[0]["checks"]}
    assert all(checks.values()) and "every edge equal to the reference" in checks and "G converged" in checks
    assert json.loads((tmp_path / "summary.jsonl").read_text())["device"] == "reference stand-in"
