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

from tests.cases import tt_parameters

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
TOP = RTL / "rawtide_ctrl.sv"
TABLES = RTL / "rawtide_tables.svh"
RESET_TEST = ROOT / "tb" / "rawtide_ctrl_reset_tb.sv"
TEST_MODULE = "test_rawtide_ctrl"

# the cases of the logic bench, each of which must report
CASES = (
    "lock_16_0", "lock_18_25", "lock_20_0", "lock_band_overlap", "frequency_offset_no_lock", "cycle_slip",
    "integer_word", "half_word", "near_integer_word", "near_integer_18", "near_integer_19_99",
    "offset_and_jitter", "dtc_drift", "frequency_sweep", "frequency_steps", "calibration_error",
    "reset_mid_run", "reference_stop", "register_traffic", "late_reference", "gain_preset_far",
    "ring_bypass", "move_rescale",
)


class BenchError(RuntimeError):
    pass


def sources():
    return sorted(RTL.glob("*.sv"))


def run_cases(folder, cases=None, jitter=None):
    """Builds rawtide_ctrl and runs the cocotb cases, returning the summary records and the names of failed tests."""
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
    runner.build(sources=sources(), includes=[RTL], hdl_toplevel="rawtide_ctrl", build_dir=build,
                 timescale=("1ps", "1ps"), build_args=["-g2012"], always=True, log_file=build / "build.log")
    environment = {
        "PYTHONPATH": os.pathsep.join([str(ROOT), os.environ.get("PYTHONPATH", "")]),
        "RAWTIDE_LOGIC_SUMMARY": str(summary),
        "RAWTIDE_BBPD_JITTER": jitter or "",
    }
    results = runner.test(test_module=TEST_MODULE, hdl_toplevel="rawtide_ctrl", test_dir=ROOT / "tb",
                          build_dir=build, extra_env=environment, testcase=cases,
                          results_xml=str(build / "results.xml"), log_file=build / "test.log")
    ran, failed_names = read_results(results)
    missing = sorted(set(cases or CASES) - set(ran))
    if missing:
        raise BenchError(f"cases that did not run: {', '.join(missing)}")
    records = []
    if summary.is_file():
        records = [json.loads(line) for line in summary.read_text().splitlines() if line.strip()]
    return records, ran, failed_names


def run_reset_test(folder):
    """unknown_outputs printed by the reset test, or BenchError when it cannot run or prints none."""
    if not RESET_TEST.is_file():
        raise BenchError(f"{RESET_TEST.relative_to(ROOT)} is missing")
    image = folder / "reset_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(RTL), "-o", str(image), str(RESET_TEST),
                               *map(str, sources())], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"reset test does not compile:\n{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    found = [line.split("=", 1)[1].strip() for line in ran.stdout.splitlines()
             if line.strip().startswith("unknown_outputs")]
    if len(found) != 1:
        raise BenchError(f"reset test printed {len(found)} unknown_outputs lines (exit {ran.returncode})")
    try:
        unknown = int(found[0])
    except ValueError as error:
        raise BenchError(f"reset test printed unknown_outputs = {found[0]!r}") from error
    # The test stops with an error exactly when it counts unknown bits, so any other exit is a crash.
    if (ran.returncode != 0) != (unknown > 0):
        raise BenchError(f"reset test exited {ran.returncode} with unknown_outputs = {unknown}")
    return unknown


def read_results(results):
    """Names of the cocotb tests that ran, and of those that failed or errored, from its xUnit file."""
    try:
        tree = ElementTree.parse(results)
    except (OSError, ElementTree.ParseError) as error:
        raise BenchError(f"cannot read {results}: {error}") from error
    cases = list(tree.iter("testcase"))
    if not cases:
        raise BenchError(f"{results} lists no test")
    failed = [case.get("name") for case in cases if case.find("failure") is not None or case.find("error") is not None]
    return [case.get("name") for case in cases], failed


def count_failures(records, ran, failed_names):
    """Failed checks over every case; a case that ran and left no record (a crash) counts once."""
    failures = 0
    misses = []
    for record in records:
        for check in record["checks"]:
            if not check["passed"]:
                failures += 1
                misses.append(f"{record['case']}: {check['name']}: {check['detail']}")
    recorded = {record["case"] for record in records}
    for name in ran:
        if name not in recorded:
            failures += 1
            state = "failed" if name in failed_names else "passed"
            misses.append(f"{name}: {state} without a record (see the cocotb log)")
    return failures, misses


def describe_plant(jitter=None, path=tt_parameters.CHARACTERISATION):
    """What the plant runs on, or BenchError when the characterisation cannot be read."""
    try:
        document = tt_parameters.characterisation(path)
        parameters = tt_parameters.characterised(jitter, path)
    except ValueError as error:
        raise BenchError(str(error)) from error
    return (f"plant {path.name}, generated by {document['generated_by']}; "
            f"bbpd jitter {parameters.bbpd_jitter_s * 1e12:.2f} ps rms")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")))
    parser.add_argument("--case", action="append", help="run this case alone (repeatable)")
    parser.add_argument("--bbpd-jitter", help='"estimate" for the model bench\'s whole estimate, or seconds; '
                        "a run outside CI")
    arguments = parser.parse_args(argv)
    folder = arguments.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    problems = []
    failures = None
    print(f"logic: device {TOP.relative_to(ROOT)} in Icarus, tables {TABLES.relative_to(ROOT)}")
    for path in (TOP, TABLES):
        if not path.is_file():
            problems.append(f"{path.relative_to(ROOT)} is missing")
    try:
        print(f"logic: {describe_plant(arguments.bbpd_jitter)}")
    except BenchError as error:
        problems.append(str(error))
    if not problems:
        try:
            records, ran, failed_names = run_cases(folder, arguments.case, arguments.bbpd_jitter)
        except BenchError as error:
            problems.append(str(error))
        else:
            for record in records:
                state = "met" if all(check["passed"] for check in record["checks"]) else "MISS"
                print(f"logic: case {record['case']}: {state}, {record['cycles']} reference cycles")
            failures, misses = count_failures(records, ran, failed_names)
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
