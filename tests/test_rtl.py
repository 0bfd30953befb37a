"""rawtide_ctrl in Icarus, Yosys and ngspice's d_cosim."""

import os
import re
import resource
import shutil
import subprocess
from fractions import Fraction
from math import floor
from pathlib import Path

import numpy as np
import pytest

from model.control import TableError, read_tables

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build" / "rtl"
IMAGE = BUILD / "rawtide_ctrl.vvp"
TABLES = ROOT / "rtl" / "rawtide_tables.svh"
DECK = CASES / "cosim_ctrl.sp"
IMAGE_IN_DECK = 'sim_args=["build/rtl/rawtide_ctrl.vvp"]'
TESTBENCHES = ("rawtide_mod_tb", "rawtide_cal_tb", "rawtide_lock_tb", "rawtide_handshake_tb",
               "rawtide_ctrl_tb", "rawtide_ctrl_reset_tb")
RTL_FILES = sorted((ROOT / "rtl").glob("*.sv"))

FULL_SCALE = 1 << 20
EIGHTH = 1 << 17
G_MIN = 64 * 256
G_MAX = 128 * 256 - 1
VDD = 1.8


def require_tool(name):
    if shutil.which(name) is None:
        pytest.fail(f"{name} is not on PATH, and the RTL tests need it")


@pytest.fixture(scope="module")
def built():
    require_tool("make")
    require_tool("iverilog")
    require_tool("vvp")
    result = subprocess.run(["make", "rtl"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"make rtl failed:\n{result.stdout}\n{result.stderr}")
    for path in [IMAGE] + [BUILD / f"{name}.vvp" for name in TESTBENCHES]:
        if not path.is_file():
            pytest.fail(f"make rtl did not write {path}")


def run_vvp(image, *arguments, check=True):
    result = subprocess.run(["vvp", "-n", str(image), *arguments],
                            capture_output=True, text=True, timeout=600)
    if check and result.returncode != 0:
        pytest.fail(f"vvp {image.name} failed:\n{result.stdout[-3000:]}\n{result.stderr}")
    return result


def compile_copy(tmp_path, top, testbench, replacements):
    """Builds a testbench against a copy of the RTL in which the given texts are replaced."""
    folder = tmp_path / "rtl"
    folder.mkdir()
    for path in (ROOT / "rtl").iterdir():
        text = path.read_text()
        for name, (old, new) in replacements.items():
            if path.name == name:
                if text.count(old) != 1:
                    pytest.fail(f"{old!r} is not found exactly once in {name}")
                text = text.replace(old, new)
        (folder / path.name).write_text(text)
    image = tmp_path / f"{top}.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-s", top, "-o", str(image),
                             str(testbench), *sorted(str(path) for path in folder.glob("*.sv"))],
                            capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"iverilog failed on the modified copy:\n{result.stdout}\n{result.stderr}")
    return image


# tables

def preset_gain(value):
    """Integer preset to Q8.8 inside the clamps."""
    return min(G_MAX, max(G_MIN, value * 256))


def test_tables_parse():
    coarse, gain = read_tables()
    assert len(coarse) == 16 and all(len(row) == 5 for row in coarse)
    assert len(gain) == 4 and all(len(row) == 5 for row in gain)
    assert TABLES.read_text().splitlines()[0].startswith("// Hand-written")


def test_tables_reader_refuses_a_garbled_file(tmp_path):
    text = TABLES.read_text()
    short = tmp_path / "short.svh"
    short.write_text(text.replace("8'd70\n", "\n", 1))
    with pytest.raises(TableError):
        read_tables(short)
    missing = tmp_path / "missing.svh"
    missing.write_text(text.replace("GAIN_TABLE", "GAINS"))
    with pytest.raises(TableError):
        read_tables(missing)


# modulator and code

def dtc_code(gain, accumulator):
    """code = clamp((G (2^20 - acc) + 2^27) >> 28, 0, 127) with G in Q8.8."""
    return min(127, (gain * (FULL_SCALE - accumulator) + (1 << 27)) >> 28)


def reference(ratio_integer, ratio_fraction, gain, edges, reset_edge=-1):
    """Lines (tag, index, p, code) that the modulator testbench prints."""
    accumulator = 0
    lines = [("reset", 0, ratio_integer - 16, dtc_code(gain, 0))]
    for index in range(1, edges + 1):
        total = accumulator + ratio_fraction
        carry = total >> 20
        accumulator = total % FULL_SCALE
        lines.append(("edge", index, ratio_integer - 16 + carry, dtc_code(gain, accumulator)))
        if index == reset_edge:
            accumulator = 0
            lines.append(("reset", index, ratio_integer - 16, dtc_code(gain, 0)))
    return lines


def test_reference_known_sequence():
    lines = reference(18, 262144, 100 * 256, 8)
    assert [line[3] for line in lines] == [100, 75, 50, 25, 100, 75, 50, 25, 100]
    assert [line[2] for line in lines] == [2, 2, 2, 2, 3, 2, 2, 2, 3]


def test_reference_rounds_and_clamps():
    # G (1 - a) rounded to nearest, in exact fractions
    for gain, accumulator in ((101 * 256, FULL_SCALE // 2), (100 * 256, 3 * FULL_SCALE // 8),
                              (0x5F40, 0x4_0000), (0x7A13, 0xA_5A5B)):
        exact = Fraction(gain, 256) * (1 - Fraction(accumulator, FULL_SCALE))
        assert dtc_code(gain, accumulator) == min(127, floor(exact + Fraction(1, 2)))
    assert dtc_code(101 * 256, FULL_SCALE // 2) == 51
    # G_MAX at a = 0 rounds to 128, which the clamp takes to 127
    assert (G_MAX * FULL_SCALE + (1 << 27)) >> 28 == 128
    assert dtc_code(G_MAX, 0) == 127


ICARUS_CASES = {
    "quarter": dict(ratio_integer=18, ratio_fraction=262144, gain=100 * 256, edges=12, reset_edge=4),
    "quarter_fraction_gain": dict(ratio_integer=18, ratio_fraction=262144, gain=0x5F40, edges=8),
    "clamp_high": dict(ratio_integer=17, ratio_fraction=262144, gain=G_MAX, edges=8),
    "half_rounding": dict(ratio_integer=18, ratio_fraction=262144, gain=101 * 256, edges=8),
    "integer": dict(ratio_integer=19, ratio_fraction=0, gain=127 * 256, edges=6),
    "integer_top": dict(ratio_integer=20, ratio_fraction=0, gain=95 * 256, edges=4),
    "low_end": dict(ratio_integer=16, ratio_fraction=0x6_0000, gain=G_MIN, edges=16),
    "odd_fraction": dict(ratio_integer=19, ratio_fraction=0xA_5A5B, gain=0x5D37, edges=40,
                         reset_edge=23),
}


def run_modulator(settings):
    arguments = [f"+{name}={value}" for name, value in settings.items()]
    result = run_vvp(BUILD / "rawtide_mod_tb.vvp", *arguments)
    lines = []
    for text in result.stdout.splitlines():
        if not text.startswith(("edge ", "reset ")):
            continue
        match = re.fullmatch(r"(edge|reset) (\d+) p (\d+) code (\d+) accumulator (\d+)", text)
        if match is None:
            pytest.fail(f"unknown or unreadable output in testbench line: {text!r}")
        tag, index, p, code, _ = match.groups()
        lines.append((tag, int(index), int(p), int(code)))
    return lines


@pytest.mark.parametrize("name", ICARUS_CASES)
def test_modulator_against_reference(built, name):
    settings = ICARUS_CASES[name]
    expected = reference(**settings)
    printed = run_modulator(settings)
    assert len(printed) == len(expected), f"{len(printed)} lines printed, {len(expected)} expected"
    for got, want in zip(printed, expected):
        assert got == want, f"{name}: printed {got}, expected {want}"


def test_modulator_cases_reach_every_p_and_the_clamp():
    lines = [line for settings in ICARUS_CASES.values() for line in reference(**settings)]
    assert {line[2] for line in lines} == {0, 1, 2, 3, 4}
    assert 127 in {line[3] for line in lines}


# LMS, coarse moves and offset loop on div_clk

CAL_LINE = re.compile(
    r"edge (\d+) start (\d) update (\d) enabled (\d) judged (\d+) previous (\d+) bb_early (\d) "
    r"gain (\d+) coarse (\d) bbtrim (\d+) done (\d) cal_done (\d) cal_error (\d)")
CAL_FIELDS = ("edge", "start", "update", "enabled", "judged", "previous", "bb_early", "gain",
              "coarse", "bbtrim", "done", "cal_done", "cal_error")


def run_calibration(**settings):
    """Update lines (values held before each edge) and the final line of the LMS testbench."""
    arguments = [f"+{name}={value}" for name, value in settings.items()]
    result = run_vvp(BUILD / "rawtide_cal_tb.vvp", *arguments)
    lines, final = [], None
    for text in result.stdout.splitlines():
        if text.startswith("edge "):
            match = CAL_LINE.fullmatch(text)
            if match is None:
                pytest.fail(f"unreadable testbench line: {text!r}")
            lines.append(dict(zip(CAL_FIELDS, map(int, match.groups()))))
        elif text.startswith("final "):
            final = dict(zip(text.split()[1::2], map(int, text.split()[2::2])))
    if not lines or final is None:
        pytest.fail(f"the LMS testbench printed no updates or no final line:\n{result.stdout[-2000:]}")
    return lines, final


def test_lms_pairs_bb_early_with_the_value_two_edges_back(built):
    """At F = 0.25 from G = 110 toward 90.30, every gear-A update moves G down."""
    fraction = 0x4_0000
    lines, final = run_calibration(ratio_fraction=fraction, gain_preset=110, true_gain=0x5A4D)
    assert lines[0]["start"] == 1
    updates = [line for line in lines if line["update"]]
    for line in updates:
        assert line["judged"] == (line["edge"] - 1) * fraction % FULL_SCALE, line
        assert line["previous"] == (line["edge"] - 2) * fraction % FULL_SCALE, line

    # G after each enabled update is the value held at the next line
    enabled = [index for index, line in enumerate(updates) if line["enabled"]]
    gains = [updates[index + 1]["gain"] if index + 1 < len(updates) else final["gain"]
             for index in enabled]
    assert updates[0]["gain"] == 110 * 256
    assert gains[:64] == [110 * 256 - 64 * (count + 1) for count in range(64)]
    assert gains[63] == 94 * 256
    assert len(enabled) == 192
    assert updates[enabled[-1]]["done"] == 0 and final["cal_done"] == 1
    assert abs(final["gain"] - 0x5A4D) <= 32, final


def test_lms_sign_rule_on_every_update(built):
    """G + mu when bb_early equals the judged value's top bit, G - mu otherwise."""
    lines, final = run_calibration(ratio_fraction=0xA_5A5B, gain_preset=100, true_gain=0x6123)
    updates = [line for line in lines if line["update"]]
    count = 0
    for index, line in enumerate(updates[:-1]):
        if not line["enabled"]:
            assert updates[index + 1]["gain"] == line["gain"]
            continue
        count += 1
        step = 64 if count <= 64 else 16
        sign = 1 if line["bb_early"] == line["judged"] >> 19 else -1
        assert updates[index + 1]["gain"] == line["gain"] + sign * step, line
    assert count >= 190 and final["cal_done"] == 1


def test_integer_word_calibrates_without_moving_g(built):
    lines, final = run_calibration(ratio_fraction=0, gain_preset=100, true_gain=0x5A4D)
    updates = [line for line in lines if line["update"]]
    assert len(updates) == 192
    assert not any(line["enabled"] for line in updates)
    assert {line["gain"] for line in lines[1:]} == {100 * 256} and final["gain"] == 100 * 256
    assert final["cal_done"] == 1


def enabled_steps(lines, final):
    """G's change at each enabled update, in Q8.8 LSBs, with the coarse setting it was made at."""
    updates = [line for line in lines if line["update"]]
    after = [line["gain"] for line in updates[1:]] + [final["gain"]]
    return [(following - line["gain"], line["coarse"]) for line, following in zip(updates, after) if line["enabled"]]


def test_clamp_moves_coarse_and_presets_from_the_table(built):
    """From 70.0 toward 50.0 with coarse 2, G clamps at 64.0 and coarse moves down to the table's
    112.0. Two restarts take G back to 64.0, where no move is left, so cal_done stays low."""
    _, gain_table = read_tables()
    moved = preset_gain(gain_table[1][2])
    lines, final = run_calibration(ratio_fraction=0x4_0000, gain_preset=70, coarse_value=2,
                                   true_gain=50 * 256)
    first = next(line for line in lines if line["coarse"] == 1)
    assert first["gain"] == moved
    assert min(line["gain"] for line in lines) == G_MIN
    assert final["coarse"] == 1 and final["gain"] == G_MIN
    assert final["cal_done"] == 0 and final["cal_error"] == 0


def test_gear_b_one_way_restarts_the_schedule(built):
    """From 66.0 toward 94.8, the first schedule stops at 90.0 with every gear-B update upward, so
    the schedule restarts from gear A at 90.0 and ends converged, with coarse kept."""
    true_gain = 0x5ECD
    lines, final = run_calibration(ratio_fraction=0x4_0000, gain_preset=66, true_gain=true_gain)
    steps = enabled_steps(lines, final)
    assert len(steps) == 2 * 192
    assert [step for step, _ in steps[:192]] == [64] * 64 + [16] * 128
    assert 66 * 256 + sum(step for step, _ in steps[:192]) == 90 * 256
    assert {abs(step) for step, _ in steps[192:256]} == {64}
    assert {abs(step) for step, _ in steps[256:]} == {16}
    assert {coarse for _, coarse in steps} == {2}
    assert final["cal_done"] == 1 and abs(final["gain"] - true_gain) <= 32


def test_no_convergence_after_three_restarts_leaves_cal_done_low(built):
    """Toward a G beyond G_MAX at coarse 3, G climbs to the clamp and every gear B runs one way:
    three restarts, then the schedule ends with cal_done low."""
    lines, final = run_calibration(ratio_fraction=0x4_0000, gain_preset=100, coarse_value=3,
                                   true_gain=200 * 256)
    steps = enabled_steps(lines, final)
    assert len(steps) == 4 * 192
    assert all(step >= 0 for step, _ in steps)
    assert final["coarse"] == 3 and final["gain"] == G_MAX
    assert final["cal_done"] == 0


def test_drift_window_moves_coarse_at_the_end_of_the_schedule(built):
    """From 100.0 toward 123.0, gear B converges above 120.0 and coarse moves up to the table's
    78.0, from where one restart brings G back to 123.0 at coarse 3."""
    _, gain_table = read_tables()
    moved = preset_gain(gain_table[3][2])
    true_gain = 123 * 256
    lines, final = run_calibration(ratio_fraction=0x4_0000, gain_preset=100, true_gain=true_gain)
    before = [line for line in lines if line["coarse"] == 2]
    assert abs(before[-1]["gain"] - true_gain) <= 32
    first = next(line for line in lines if line["coarse"] == 3)
    assert first["gain"] == moved
    assert final["coarse"] == 3 and abs(final["gain"] - true_gain) <= 32 and final["cal_done"] == 1


def test_clamp_error_after_1024_updates_at_the_clamp(built):
    lines, final = run_calibration(ratio_fraction=0x4_0000, gain_preset=70, coarse_value=0,
                                   true_gain=50 * 256, track_edges=1000)
    enabled = [line for line in lines if line["enabled"]]
    # G reaches 64.0 at enabled update 24 and sits there from then on
    at_clamp = [index for index, line in enumerate(enabled) if line["gain"] == G_MIN]
    assert at_clamp[0] == 24
    error = next(index for index, line in enumerate(enabled) if line["cal_error"])
    assert error == 24 + 1023, "cal_error must follow the 1024th enabled update at the clamp"
    assert final["cal_error"] == 1 and final["cal_done"] == 0 and final["coarse"] == 0


@pytest.mark.parametrize("near_integer", [1, 0])
def test_tracking_gate_for_near_integer_words(built, near_integer):
    """At F = 0x3000, tracking updates only on jumps when the word is near-integer."""
    lines, _ = run_calibration(ratio_fraction=0x3000, near_integer=near_integer, gain_preset=94,
                               true_gain=0x5E40, track_edges=2000)
    tracking = [line for line in lines if line["update"] and line["edge"] > lines[0]["edge"] + 400]
    jumps = [abs(line["judged"] - line["previous"]) >= 1 << 19 for line in tracking]
    assert len(tracking) > 1700 and 18 <= sum(jumps) <= 24
    enabled = [line["enabled"] == 1 for line in tracking]
    if near_integer:
        assert enabled == jumps
        for line, following in zip(tracking, tracking[1:]):
            step = following["gain"] - line["gain"]
            assert step == (4 if line["bb_early"] == line["judged"] >> 19 else -4) * line["enabled"]
    else:
        assert all(enabled)


def test_offset_loop_fast_then_slow(built):
    """bb_early is 1 for the first 10 updates and 0 after: 54, 108 after 64, then one step in 8."""
    lines, _ = run_calibration(pattern="trim", gain_preset=94)
    trims = [line["bbtrim"] for line in lines if line["update"]]
    assert trims[0] == 64
    assert trims[10] == 54 and trims[64] == 108
    assert trims[65:72] == [108] * 7 and trims[72] == 109 and trims[80] == 110


# lock detector

@pytest.mark.parametrize("scenario, events", [
    ("steady", ["277 pass"]),
    ("wobble", ["277 pass"]),
    ("break", ["378 pass"]),
    ("slip", ["277 pass", "392 loss"]),
    ("recover", ["277 pass"]),
    ("jump", ["277 pass", "329 loss"]),
])
def test_lock_window_and_loss(built, scenario, events):
    """Window from edge 21: pass at 277; a 2-count break at edge 121 restarts it; a one-count
    slip that lasts 64 cycles is a loss, 63 is not; a 2-count jump is a loss at once."""
    result = run_vvp(BUILD / "rawtide_lock_tb.vvp", f"+scenario={scenario}")
    printed = [line.removeprefix("cycle ") for line in result.stdout.splitlines()
               if line.startswith("cycle ")]
    assert printed == events
    assert "done" in result.stdout


@pytest.mark.parametrize("scenario, direction", [("drift", "1"), ("drift_down", "0")])
def test_acquire_drift_beyond_four(built, scenario, direction):
    result = run_vvp(BUILD / "rawtide_lock_tb.vvp", f"+scenario={scenario}")
    printed = [line for line in result.stdout.splitlines() if line.startswith("cycle ")]
    assert printed and printed[0] == f"cycle 16 drift {direction}"


# handshake

def run_handshake(image, send, receive):
    result = run_vvp(image, f"+send_period={send}", f"+receive_period={receive}")
    match = re.search(r"words (\d+) torn (\d+) skipped (\d+) unsteady (\d+) last (\d+) launched (\d+)",
                      result.stdout)
    if match is None:
        pytest.fail(f"the handshake testbench printed no summary:\n{result.stdout}")
    return dict(zip(("words", "torn", "skipped", "unsteady", "last", "launched"),
                    map(int, match.groups())))


@pytest.mark.parametrize("send, receive", [(20000, 17310), (16130, 25000), (25000, 16130)])
def test_handshake_passes_every_word_whole(built, send, receive):
    summary = run_handshake(BUILD / "rawtide_handshake_tb.vvp", send, receive)
    assert summary["words"] > 150
    assert summary["torn"] == 0 and summary["skipped"] == 0 and summary["unsteady"] == 0
    assert summary["launched"] - summary["last"] <= 1


def test_handshake_test_catches_a_sender_that_does_not_wait(built, tmp_path):
    # deliberate test bug: the sender launches without waiting for ack
    image = compile_copy(tmp_path, "rawtide_handshake_tb", CASES / "rawtide_handshake_tb.sv",
                         {"rawtide_handshake.sv": ("end else if (launch && idle) begin",
                                                   "end else if (launch) begin")})
    summary = run_handshake(image, 20000, 17310)
    assert summary["skipped"] > 0 or summary["unsteady"] > 0


# whole logic around the ring stand-in

def run_scenario(name):
    result = run_vvp(BUILD / "rawtide_ctrl_tb.vvp", f"+scenario={name}")
    if "done" not in result.stdout.splitlines():
        pytest.fail(f"scenario {name} did not finish:\n{result.stdout[-2000:]}")
    events = []
    for text in result.stdout.splitlines():
        match = re.fullmatch(r"cycle (\d+) (state|lock|word|status|write|ref_lost) (.*)", text)
        if match:
            cycle, kind, rest = match.groups()
            events.append((int(cycle), kind, rest.split()))
        elif text.startswith("reference "):
            events.append((None, text, []))
    return events


def states(events):
    return [(cycle, int(rest[0]), int(rest[2])) for cycle, kind, rest in events if kind == "state"]


def status_fields(word):
    value = int(word, 16)
    return dict(lock=value & 1, loss_of_lock=value >> 1 & 1, cal_done=value >> 2 & 1,
                cal_error=value >> 3 & 1, search_fail=value >> 4 & 1, band=value >> 5 & 15,
                coarse=value >> 9 & 3, bbtrim=value >> 11 & 127, gain=value >> 18 & 255,
                state=value >> 26 & 15, retries=value >> 30)


def statuses(events):
    return [(cycle, status_fields(rest[0])) for cycle, kind, rest in events if kind == "status"]


def calibration_word(word):
    fraction = word % FULL_SCALE
    if fraction == 0 or (1 << 14) <= fraction <= FULL_SCALE - (1 << 14):
        return word
    return word + EIGHTH if word + EIGHTH <= 20 * FULL_SCALE else word - EIGHTH


def test_power_up_search_and_lock(built):
    events = run_scenario("search")
    seen = states(events)
    assert [state for _, state, _ in seen] == [1, 2, 3, 5, 6, 8, 9]
    entry = {state: cycle for cycle, state, _ in seen}
    assert entry[2] - entry[1] == 100
    assert entry[3] - entry[2] == 4 * 68
    assert entry[5] - entry[3] == 2 * 260
    assert entry[6] - entry[5] == 200
    assert entry[9] - entry[8] == 256
    assert 190 <= entry[8] - entry[6] <= 210
    # band 7 runs at 894 MHz and band 8 at 947 MHz with hold on, for 912.5 MHz
    assert [band for _, state, band in seen if state == 5] == [7]
    assert (entry[9], "lock", ["1"]) in events
    # about 31 us from reset release
    assert 1500 <= entry[9] <= 1600
    _, status = statuses(events)[-1]
    assert status["lock"] and status["cal_done"] and status["state"] == 9 and status["band"] == 7


def test_search_keeps_the_nearer_faster_band(built):
    """At 927 MHz the binary search ends at band 7, and band 8 is nearer in the 256-cycle count."""
    events = run_scenario("search_upper")
    seen = states(events)
    assert [band for _, state, band in seen if state == 3] == [7]
    assert [band for _, state, band in seen if state == 5] == [8]
    assert seen[-1][1] == 9


def test_freq_write_restarts_and_words_arrive_whole(built):
    events = run_scenario("restart")
    writes = [(cycle, int(rest[1], 16)) for cycle, kind, rest in events if kind == "write"]
    assert len(writes) == 4
    seen = states(events)
    reads = statuses(events)

    # the slip sets loss_of_lock, and the write clears it at once
    before = [status for cycle, status in reads if cycle < writes[0][0]]
    assert before[-1]["loss_of_lock"] == 1 and before[-1]["lock"] == 0
    after = [(cycle, status) for cycle, status in reads if cycle > writes[0][0]]
    assert after[0][0] == writes[0][0] + 1
    assert after[0][1]["loss_of_lock"] == 0 and after[0][1]["state"] == 2
    assert after[1][1]["cal_done"] == 0

    # every write restarts at SEARCH on the next edge, including one during a search
    for cycle, _ in writes:
        assert (cycle + 1, 2) in [(entry, state) for entry, state, _ in seen]
    last_search = writes[3][0] + 1
    assert next(entry for entry, state, _ in seen if state == 3 and entry > last_search) - last_search == 272

    # relock at 16.0 (band 5, 799 MHz), 20.0 (band 9, 1003 MHz) and 19.5 (band 8)
    locks = [cycle for cycle, kind, rest in events if kind == "lock" and rest == ["1"]]
    assert len(locks) == 4
    bands = [band for entry, state, band in seen if state == 9]
    assert bands == [7, 5, 9, 8]

    # the div_clk domain only ever runs words that were written, or their calibration words
    allowed = {18 * FULL_SCALE + 0x4_0000}
    for _, data in writes:
        allowed |= {data, calibration_word(data)}
    words = [int(rest[0]) * FULL_SCALE + int(rest[1]) for _, kind, rest in events if kind == "word"]
    assert words and set(words) <= allowed
    assert words[-1] == writes[-1][1]


def test_near_integer_words_calibrate_an_eighth_away(built):
    events = run_scenario("near_integer")
    seen = states(events)
    words = [(cycle, int(rest[0]) * FULL_SCALE + int(rest[1]))
             for cycle, kind, rest in events if kind == "word"]
    requested = [18 * FULL_SCALE + 1, 19 * FULL_SCALE + 0xF_D70A]
    calibrated = [18 * FULL_SCALE + 1 + EIGHTH, 19 * FULL_SCALE + 0xF_D70A - EIGHTH]
    assert [word for _, word in words] == [18 * FULL_SCALE + 0x4_0000, requested[0], calibrated[0],
                                           requested[0], requested[1], calibrated[1], requested[1]]
    locks = [cycle for cycle, kind, rest in events if kind == "lock" and rest == ["1"]]
    assert len(locks) == 2
    for lock_cycle, word in zip(locks, requested):
        back = max(cycle for cycle, value in words if value == word and cycle < lock_cycle)
        move = max(entry for entry, state, _ in seen if state == 7 and entry < lock_cycle)
        wait = max(entry for entry, state, _ in seen if state == 8 and entry < lock_cycle)
        assert move < back < wait and wait - move == 151 and lock_cycle - wait == 256
    for cycle, word in words:
        if word in calibrated:
            state = max((entry, state) for entry, state, _ in seen if entry <= cycle)[1]
            assert state == 5


def test_band_retries_then_fail(built):
    events = run_scenario("fail")
    seen = states(events)
    assert [(state, band) for _, state, band in seen] == [(1, 8), (5, 0), (4, 1), (5, 1), (4, 2), (5, 2), (10, 2)]
    presets = [(entry, state) for entry, state, _ in seen]
    for (entry, state), (following, _) in zip(presets, presets[1:]):
        if state == 4:
            assert following - entry == 128
    _, status = statuses(events)[-1]
    assert status["search_fail"] == 1 and status["retries"] == 2 and status["state"] == 10
    assert status["lock"] == 0


def test_late_reference_sets_no_loss_of_lock(built):
    """div_clk runs 2 us before the reference: the watchdog reports it lost, which is no loss of lock."""
    events = run_scenario("late_reference")
    lost = [cycle for cycle, kind, rest in events if kind == "ref_lost" and rest == ["1"]]
    first_state = min(cycle for cycle, kind, _ in events if kind == "state")
    assert lost and lost[0] < first_state
    _, status = statuses(events)[-1]
    assert status["lock"] == 1 and status["state"] == 9
    assert status["loss_of_lock"] == 0


def test_lock_drops_while_the_reference_is_stopped(built):
    events = run_scenario("ref_lost")
    kinds = [(kind, rest) for _, kind, rest in events]
    stopped = kinds.index(("reference stopped", []))
    restarted = kinds.index(("reference restarted", []))
    assert ("lock", ["0"]) in kinds[stopped:restarted]
    assert ("lock", ["1"]) not in kinds[restarted:]
    _, status = statuses(events)[-1]
    assert status["loss_of_lock"] == 1 and status["lock"] == 0


# reset test

def parse_unknown(text):
    match = re.search(r"^unknown_outputs = (\d+)$", text, re.M)
    if match is None:
        pytest.fail(f"the reset test printed no unknown_outputs line:\n{text[-2000:]}")
    return int(match.group(1))


def test_reset_test_passes(built):
    require_tool("make")
    result = subprocess.run(["make", "--no-print-directory", "rtl-reset"], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    assert parse_unknown(result.stdout) == 0


def test_reset_test_fails_on_a_flop_without_reset(built, tmp_path):
    # deliberate test bug: bbtrim keeps its unknown start value through reset
    image = compile_copy(tmp_path, "rawtide_ctrl_reset_tb", ROOT / "tb" / "rawtide_ctrl_reset_tb.sv",
                         {"rawtide_trim.sv": ("            bbtrim       <= BBTRIM_PRESET;\n            fast_updates <= '0;\n            count        <= '0;\n        end else if (start)",
                                              "            fast_updates <= '0;\n            count        <= '0;\n        end else if (start)")})
    result = run_vvp(image, check=False)
    assert result.returncode != 0
    # bbtrim drives 7 pins and 7 STATUS bits
    assert parse_unknown(result.stdout) == 14


# synthesis

def synthesise(top, files, tmp_path):
    require_tool("yosys")
    names = " ".join(str(path.relative_to(ROOT)) for path in files)
    script = (f"read_slang -D SYNTHESIS {names} --top {top}; synth -top {top}; check -assert; "
              "select -assert-none t:$dlatch t:$_DLATCH*; stat")
    result = subprocess.run(["yosys", "-p", script], cwd=ROOT, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, timeout=600)
    (tmp_path / "yosys.log").write_text(result.stdout)
    assert result.returncode == 0, result.stdout[-2000:]
    flops = {kind: int(count) for count, kind in re.findall(r"^\s+(\d+)\s+\$_(S?DFFE?_\w+)_\s*$",
                                                              result.stdout, re.M)}
    return result.stdout, flops


def test_yosys_synthesises_rawtide_ctrl_without_latches(tmp_path):
    """Yosys (read_slang) maps rawtide_ctrl with no latch and no check problem."""
    log, flops = synthesise("rawtide_ctrl", RTL_FILES, tmp_path)
    total = sum(flops.values())
    print(f"rawtide_ctrl: {total} flops {flops}")
    assert total > 400
    # every flop has an asynchronous reset or set
    assert all("PN" in kind for kind in flops), flops
    assert "Warning" not in log.replace("ABC: Warning: The network is combinational", "")


def test_yosys_modulator_flops(tmp_path):
    """20 accumulator bits and the registered carry, no more."""
    _, flops = synthesise("rawtide_mod", [ROOT / "rtl" / "rawtide_mod.sv"], tmp_path)
    assert sum(flops.values()) == 21


# d_cosim in ngspice

def read_wrdata(path):
    try:
        with open(path) as handle:
            names = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        pytest.fail(f"cannot read the waveforms in {path}: {error}")
    if data.shape[0] < 100 or data.shape[1] != len(names):
        pytest.fail(f"{path} holds {data.shape} values for {len(names)} names")
    return {name: data[:, column] for column, name in enumerate(names)}


def rising_edges(time, voltage):
    above = voltage > VDD / 2
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (VDD / 2 - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def word(waves, time, name, width):
    value = 0
    for bit in reversed(range(width)):
        column = waves.get(f"v({name}{bit})" if width > 1 else f"v({name})")
        if column is None:
            pytest.fail(f"{name}{bit} is missing from the co-simulation waveforms")
        level = np.interp(time, waves["time"], column)
        if VDD * 0.2 < level < VDD * 0.8:
            pytest.fail(f"{name}{bit} is at {level:.2f} V at {time * 1e9:.2f} ns")
        value = 2 * value + int(level > VDD / 2)
    return value


def test_cosim_runs_rawtide_ctrl(built, tmp_path):
    require_tool("ngspice")
    if IMAGE.resolve().as_posix() != IMAGE.resolve().as_posix().lower():
        pytest.fail(f"ngspice lowercases the d_cosim image path, so {IMAGE.resolve()} "
                    "cannot be loaded from a folder with capitals in its name")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not Path(pdk, "sky130A").is_dir():
        pytest.fail("PDK_ROOT must name the folder that holds sky130A")

    deck = DECK.read_text()
    if deck.count(IMAGE_IN_DECK) != 1:
        pytest.fail(f"{DECK} must name the image once as {IMAGE_IN_DECK}")
    (tmp_path / DECK.name).write_text(deck.replace(IMAGE_IN_DECK, f'sim_args=["{IMAGE.resolve()}"]'))

    # A d_cosim whose image cannot be opened hangs rather than failing, hence the timeout.
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run(["ngspice", "-b", DECK.name], cwd=tmp_path,
                                capture_output=True, text=True, timeout=900)
    except subprocess.TimeoutExpired:
        pytest.fail("ngspice ran for more than 900 s (an image it cannot open makes d_cosim hang)")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"{DECK.name}: {cpu_seconds:.1f} CPU seconds")

    log = result.stdout + result.stderr
    (tmp_path / "ngspice.log").write_text(log)
    assert "rawtide_ctrl: Icarus image running" in log, "the log shows no d_cosim run of the image"
    for failure in ("Unable to open input file", "mismatched XSPICE/co-simulator",
                    "Timestep too small", "simulation(s) aborted"):
        assert failure not in log, f"ngspice log reports: {failure}\n{log[-3000:]}"

    waves = read_wrdata(tmp_path / "cosim_ctrl.txt")
    for name in ("time", "v(ref_clk)", "v(div_clk)"):
        if name not in waves:
            pytest.fail(f"{name} is missing from the co-simulation waveforms")
    edges = rising_edges(waves["time"], waves["v(div_clk)"])
    assert len(edges) == 15, f"{len(edges)} rising edges of div_clk, 15 expected"

    # The div_clk domain leaves reset at its second edge, so the accumulator adds from the third.
    expected = reference(18, 0x4_0000, 95 * 256, len(edges) - 2)
    samples = [(edges[0] - 5e-9, expected[0])]
    for index, edge in enumerate(edges, start=1):
        line = expected[max(0, index - 2)]
        samples += [(edge + 1e-9, line), (edge + 19e-9, line)]
    for time, want in samples:
        got = (word(waves, time, "p", 4), word(waves, time, "code", 7))
        assert got == want[2:], f"at {time * 1e9:.1f} ns: p and code {got}, expected {want[2:]}"
        settings = (word(waves, time, "band", 4), word(waves, time, "coarse", 2),
                    word(waves, time, "bbtrim", 7), word(waves, time, "hold", 1),
                    word(waves, time, "pump_enable", 1), word(waves, time, "lock", 1))
        assert settings == (8, 2, 64, 1, 0, 0), f"at {time * 1e9:.1f} ns: {settings}"
