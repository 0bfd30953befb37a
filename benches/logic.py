"""Logic bench: the cocotb cases of rawtide_ctrl around the plant, and the Icarus reset test."""

import argparse
import json
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
TOP = RTL / "rawtide_ctrl.sv"
TABLES = RTL / "rawtide_tables.svh"
STANDIN = ROOT / "tb" / "rawtide_ctrl_standin.sv"
STANDIN_TABLES = ROOT / "tests" / "cases" / "rawtide_tables.svh"
RESET_TEST = ROOT / "tb" / "rawtide_ctrl_reset_tb.sv"
TEST_MODULE = "test_rawtide_ctrl"


class BenchError(RuntimeError):
    pass


def sources(standin):
    if standin:
        return [STANDIN]
    return sorted(RTL.glob("*.sv"))


def run_cases(folder, standin, cases=None):
    """Builds and runs the cocotb cases, returning the summary records and the names of failed tests."""
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed ({error}); make setup installs it") from error
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")

    build = folder / "cocotb"
    summary = folder / "summary.jsonl"
    summary.unlink(missing_ok=True)
    runner = get_runner("icarus")
    top = "rawtide_ctrl_standin" if standin else "rawtide_ctrl"
    runner.build(sources=sources(standin), includes=[RTL], hdl_toplevel=top, build_dir=build,
                 timescale=("1ps", "1ps"), build_args=["-g2012"], always=True, log_file=build / "build.log")
    environment = {
        "PYTHONPATH": os.pathsep.join([str(ROOT), os.environ.get("PYTHONPATH", "")]),
        "RAWTIDE_LOGIC_DEVICE": "reference" if standin else "rtl",
        "RAWTIDE_TABLES": str(STANDIN_TABLES if standin else TABLES),
        "RAWTIDE_LOGIC_SUMMARY": str(summary),
    }
    results = runner.test(test_module=TEST_MODULE, hdl_toplevel=top, test_dir=ROOT / "tb", build_dir=build,
                          extra_env=environment, testcase=cases, results_xml=str(build / "results.xml"),
                          log_file=build / "test.log")
    failed_names = failed_tests(results)
    records = []
    if summary.is_file():
        records = [json.loads(line) for line in summary.read_text().splitlines() if line.strip()]
    return records, failed_names


def run_reset_test(folder):
    """unknown_outputs printed by the reset test, or BenchError when it cannot run or prints none."""
    if not RESET_TEST.is_file():
        raise BenchError(f"{RESET_TEST.relative_to(ROOT)} is missing")
    image = folder / "reset_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(RTL), "-o", str(image), str(RESET_TEST),
                               *map(str, sources(False))], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"reset test does not compile:\n{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    found = [line.split("=", 1)[1].strip() for line in ran.stdout.splitlines()
             if line.strip().startswith("unknown_outputs")]
    if ran.returncode != 0 or len(found) != 1:
        raise BenchError(f"reset test printed {len(found)} unknown_outputs lines (exit {ran.returncode})")
    try:
        return int(found[0])
    except ValueError as error:
        raise BenchError(f"reset test printed unknown_outputs = {found[0]!r}") from error


def failed_tests(results):
    """Names of the cocotb tests that failed or errored, from its xUnit file."""
    try:
        tree = ElementTree.parse(results)
    except (OSError, ElementTree.ParseError) as error:
        raise BenchError(f"cannot read {results}: {error}") from error
    cases = list(tree.iter("testcase"))
    if not cases:
        raise BenchError(f"{results} lists no test")
    return [case.get("name") for case in cases if case.find("failure") is not None or case.find("error") is not None]


def count_failures(records, failed_names):
    """Failed checks over every case; a failed case that left no record (a crash) counts once."""
    failures = 0
    misses = []
    for record in records:
        for check in record["checks"]:
            if not check["passed"]:
                failures += 1
                misses.append(f"{record['case']}: {check['name']}: {check['detail']}")
    recorded = {record["case"] for record in records}
    for name in failed_names:
        if name not in recorded:
            failures += 1
            misses.append(f"{name}: ended without a record (see the cocotb log)")
    return failures, misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")))
    parser.add_argument("--case", action="append", help="run this case alone (repeatable)")
    arguments = parser.parse_args(argv)
    folder = arguments.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    standin = not TOP.is_file()
    problems = []
    if standin:
        problems.append(f"{TOP.relative_to(ROOT)} is missing: the cases ran against the control reference "
                        "as the device, which checks the bench and the model but not the RTL")
    elif not TABLES.is_file():
        problems.append(f"{TABLES.relative_to(ROOT)} is missing")

    print(f"logic: device {'control reference stand-in' if standin else 'rtl/rawtide_ctrl.sv'}, "
          f"tables {(STANDIN_TABLES if standin else TABLES).relative_to(ROOT)}")
    failures = None
    if standin or TABLES.is_file():
        try:
            records, failed_names = run_cases(folder, standin, arguments.case)
        except BenchError as error:
            problems.append(str(error))
        else:
            for record in records:
                state = "met" if all(check["passed"] for check in record["checks"]) else "MISS"
                print(f"logic: case {record['case']}: {state}, {record['cycles']} reference cycles")
            failures, misses = count_failures(records, failed_names)
            for miss in misses:
                print(f"logic: miss: {miss}")

    unknown = None
    try:
        unknown = run_reset_test(folder)
    except BenchError as error:
        problems.append(str(error))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"logic: CPU {usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime:.1f} s")
    if failures is not None:
        print(f"failures = {failures}")
    if unknown is not None:
        print(f"unknown_outputs = {unknown}")
    # A part that could not run fails the command, so neither row can pass on a bench that did not.
    for problem in problems:
        print(f"logic: cannot run: {problem}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
