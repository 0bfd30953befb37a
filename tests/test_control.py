"""The control reference against hand-worked cases of the logic's design note."""

from pathlib import Path

import pytest

from model import control
from model.control import Control, TableError, parse_tables, read_tables

CASES = Path(__file__).resolve().parent / "cases"
TABLES = CASES / "rawtide_tables.svh"


@pytest.fixture(scope="module")
def tables():
    return read_tables(TABLES)


def running(tables, band_override=None, fraction=None, gain_preset=0, ctrl=0):
    """A reference out of reset in both domains, with writes made at the first running ref_clk edge."""
    logic = Control(tables)
    for _ in range(2):
        logic.clock(ref=True, div=False)
        logic.clock(div=True)
    writes = []
    if fraction is not None:
        writes.append((control.FREQ, (18 << 20) | fraction))
    if band_override is not None:
        writes.append((control.CTRL, control.RESET_CTRL | 1 << 4 | band_override << 5 | gain_preset << 12 | ctrl))
    for write in writes:
        logic.clock(ref=True, write=write)
        logic.clock(div=True)
    return logic


def cycle(logic, bb_early=0, skip_div=False):
    logic.clock(ref=True)
    if not skip_div:
        logic.clock(div=True, bb_early=bb_early)


def run_to(logic, state, limit, bb_early=lambda logic: 0):
    for _ in range(limit):
        if logic.state == state:
            return
        cycle(logic, bb_early(logic))
    raise AssertionError(f"never reached {control.STATE_NAMES[state]}, in {control.STATE_NAMES[logic.state]}")


# tables include

def test_tables_read(tables):
    coarse, gain = tables
    assert len(coarse) == 16 and all(len(row) == 5 for row in coarse)
    assert coarse[0][0] == 3 and coarse[8][2] == 2 and coarse[15][4] == 0
    assert gain[2] == (105, 99, 94, 89, 87)
    assert gain[3][4] == 69


def test_tables_element_order(tables):
    """Element [row][column] sits at bits (row * 5 + column) * WIDTH of the vector."""
    text = TABLES.read_text().replace("8'd84, 8'd79", "8'd84, 8'd80", 1)
    _, gain = parse_tables(text)
    assert gain[3][:2] == (84, 80) and gain[2][4] == 87


def test_tables_hex_and_binary_literals():
    text = TABLES.read_text().replace("8'd105", "8'h69").replace("2'd1, 2'd1", "2'b01, 2'd1", 1)
    coarse, gain = parse_tables(text)
    assert gain[2][0] == 105 and coarse[11][0] == 1


def test_tables_of_the_rtl_read():
    coarse, gain = read_tables()
    assert len(coarse) == 16 and all(len(row) == 5 for row in coarse)
    assert len(gain) == 4 and all(len(row) == 5 for row in gain)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("8'd84, 8'd79, 8'd75, 8'd71, 8'd69", "8'd84, 8'd79, 8'd75, 8'd71"),
    lambda text: text.replace("8'd87,", "8'd87, 8'd1,"),
    lambda text: text.replace("8'd99", "8'dx9"),
    lambda text: text.replace("8'd99", "99"),
    lambda text: text.replace("8'd99", "7'd99"),
    lambda text: text.replace("8'd99", "8'd299"),
    lambda text: text.replace("logic [0:159] GAIN_TABLE", "logic [0:158] GAIN_TABLE"),
    lambda text: text.replace("2'd1, 2'd1", "2'd5, 2'd1", 1),
    lambda text: text.replace("localparam logic [0:159] COARSE_TABLE", "localparam logic [0:159] OTHER_TABLE"),
    lambda text: text + text[text.index("localparam logic [0:159] GAIN_TABLE"):],
])
def test_tables_garbled_fail(damage):
    with pytest.raises(TableError):
        parse_tables(damage(TABLES.read_text()))


def test_tables_missing_file_fails(tmp_path):
    with pytest.raises(TableError):
        read_tables(tmp_path / "rawtide_tables.svh")


# word rules

def test_gray_round_trip():
    for value in range(1024):
        gray = control.to_gray(value)
        assert control.from_gray(gray) == value
        assert bin(gray ^ control.to_gray((value + 1) & 1023)).count("1") == 1


@pytest.mark.parametrize("word, expected", [
    ((15, 0x80000), (16, 0)), ((20, 1), (20, 0)), ((21, 0), (20, 0)), ((20, 0), (20, 0)),
    ((16, 0), (16, 0)), ((19, 0xFFFFF), (19, 0xFFFFF)),
])
def test_word_saturation(word, expected):
    assert control.saturate_word(*word) == expected


def test_near_integer_and_calibration_words():
    assert not control.is_near_integer(0)
    assert control.is_near_integer(1) and control.is_near_integer((1 << 14) - 1)
    assert not control.is_near_integer(1 << 14)
    assert control.is_near_integer((1 << 20) - (1 << 14) + 1)
    assert not control.is_near_integer((1 << 20) - (1 << 14))
    assert control.calibration_word(18, 1) == (18, (1 << 17) + 1)
    nineteen_99 = round(0.99 * (1 << 20))
    assert control.calibration_word(19, nineteen_99) == (19, nineteen_99 - (1 << 17))
    assert control.calibration_word(19, (1 << 20) - 1) == (19, (1 << 20) - 1 - (1 << 17))
    assert control.calibration_word(17, (1 << 20) - 5) == (18, (1 << 17) - 5)


# modulator and code

def test_codes_at_quarter(tables):
    logic = Control(tables)
    assert logic.outputs()["p"] == 2 and logic.outputs()["code"] == 95
    logic.clock(div=True)
    logic.clock(div=True)
    seen = []
    for _ in range(8):
        logic.clock(div=True)
        outputs = logic.outputs()
        seen.append((outputs["p"], outputs["code"]))
    # G = 95: 95 (1 - a) for a = 0.25, 0.5, 0.75, 0, rounded half up, and N + 1 with the carry
    assert seen == [(2, 71), (2, 48), (2, 24), (3, 95)] * 2


def test_code_clamp_and_rounding():
    assert control.dtc_code(control.G_MAX, 0) == 127
    assert control.dtc_code(100 << 8, 1 << 19) == 50
    assert control.dtc_code((100 << 8) + 1, 1 << 19) == 50
    assert control.dtc_code(101 << 8, 1 << 19) == 51
    assert control.dtc_code(0x5F80, 0) == 96


def test_integer_word_holds_accumulator(tables):
    logic = running(tables, fraction=0)
    for _ in range(6):
        cycle(logic)
    assert logic.div.accumulator == 0
    assert logic.outputs()["code"] == 95 and logic.outputs()["p"] == 2


# presets

def test_presets_load_while_hold_is_on(tables):
    """Under band override at band 8 and N = 18, coarse and G take the table's 2 and 94.0 in PRESET,
    before the loop closes, and hold them through calibration start."""
    logic = running(tables, band_override=8)
    loads = []
    while logic.state != control.CAL:
        before = (logic.div.coarse, logic.gain)
        cycle(logic)
        if (logic.div.coarse, logic.gain) != before:
            loads.append((logic.div.coarse, logic.gain, logic.state, logic.outputs()["hold"]))
    assert loads == [(2, 94 << 8, control.PRESET, 1)]
    while not logic.div.calibrating:
        cycle(logic)
    assert (logic.div.coarse, logic.gain) == (2, 94 << 8)


def test_preset_waits_for_the_settings(tables):
    """PRESET after a search or under band override ends at the edge where the settings it would send
    have been acknowledged, so the div_clk domain already holds the preset flag when the loop closes."""
    logic = running(tables, band_override=8)
    while logic.state != control.PRESET:
        cycle(logic)
    cycles = 0
    while logic.state == control.PRESET:
        assert logic.outputs()["hold"] == 1
        cycle(logic)
        cycles += 1
    assert logic.div.settings.preset == 1 and logic.ref.settings_held.preset == 1
    assert 4 <= cycles <= 8


def test_ctrl_written_after_preset_waits_for_the_next_one(tables):
    """A gain_preset written in ACQUIRE does not reach G at calibration start."""
    logic = running(tables, band_override=8)
    run_to(logic, control.ACQUIRE, 400)
    logic.clock(ref=True, write=(control.CTRL, control.RESET_CTRL | 1 << 4 | 8 << 5 | 110 << 12))
    logic.clock(div=True)
    run_to(logic, control.CAL, 400)
    while not logic.div.calibrating:
        cycle(logic)
    assert logic.div.settings.gain_preset == 110 and logic.gain == 94 << 8


# calibration

def judged_sign(logic):
    return logic.div.judged >> 19


def toward(true_gain):
    """bbpd verdict of a DTC whose period takes true_gain: G below it raises G, above it lowers G."""
    return lambda logic: judged_sign(logic) ^ (logic.gain > true_gain) if logic.div.calibrating else 0


def calibrating(tables, gain_preset=0, ctrl=0):
    """A reference at its first update of calibration, band 8."""
    logic = running(tables, band_override=8, gain_preset=gain_preset, ctrl=ctrl)
    run_to(logic, control.CAL, 400)
    while not logic.div.calibrating:
        cycle(logic, 0)
    return logic


def to_fast_phase(logic, verdict=lambda logic: 0, limit=400):
    """Runs gear A's first pass to its end, where the offset loop's fast phase starts."""
    for _ in range(limit):
        if logic.div.fast_updates != control.FAST_TRIM_UPDATES:
            return
        cycle(logic, verdict(logic))
    raise AssertionError("gear A's first pass did not end")


def test_lms_holds_g_through_the_fast_trim_phase(tables):
    """Calibration starts with the offset loop slow. When gear A's first pass ends, G holds through
    the loop's 64 fast updates, whatever bb_early says, and the second pass then steps by 64."""
    logic = calibrating(tables, gain_preset=100)
    assert logic.div.fast_updates == control.FAST_TRIM_UPDATES
    to_fast_phase(logic, toward(100 << 8))
    held = logic.gain
    for _ in range(control.FAST_TRIM_UPDATES):
        cycle(logic, judged_sign(logic))
    assert logic.gain == held and logic.div.fast_updates == control.FAST_TRIM_UPDATES
    assert logic.div.second_pass == 1 and logic.div.gear_b == 0
    cycle(logic, judged_sign(logic))
    assert logic.gain == held + control.GEAR_A_STEP


def test_lms_holds_no_fast_phase_under_bbtrim_override(tables):
    """With bbtrim held, the offset loop makes no fast updates, and the LMS starts at once."""
    logic = calibrating(tables, gain_preset=100, ctrl=1 << 20 | 70 << 21)
    for _ in range(4):
        cycle(logic, judged_sign(logic))
    assert logic.gain > 100 << 8 and logic.div.bbtrim == 70


def test_lms_sign_and_step(tables):
    """bb_early equal to s of the judged value raises G by 192 at each enabled update of gear A's
    first pass, unequal lowers it, once both signs have been seen."""
    for agree, direction in ((True, 1), (False, -1)):
        logic = calibrating(tables)
        steps = []
        for _ in range(24):
            before = logic.gain
            sign = judged_sign(logic)
            cycle(logic, sign if agree else 1 - sign)
            steps.append(logic.gain - before)
        assert steps[0] == 0 and set(steps[3:]) == {192 * direction}


def test_bbtrim_slow_then_fast(tables):
    """From calibration start bbtrim moves one step in 8 net updates, and in the fast phase one an update."""
    logic = running(tables, band_override=8)
    run_to(logic, control.CAL, 400)
    while not logic.div.calibrating:
        cycle(logic, 0)
    assert logic.div.bbtrim == 64
    for _ in range(10):
        cycle(logic, 1)
    assert logic.div.bbtrim == 63
    to_fast_phase(logic, toward(94 << 8))
    trim = logic.div.bbtrim
    for _ in range(10):
        cycle(logic, 1)
    for _ in range(4):
        cycle(logic, 0)
    assert logic.div.bbtrim == trim - 6


def test_calibration_ends_and_reports(tables):
    logic = running(tables, band_override=8)
    run_to(logic, control.CAL, 400)
    run_to(logic, control.LOCKWAIT, 600, bb_early=toward(0x5ECD))
    assert logic.div.cal_done == 1
    assert control.DRIFT_LOW <= logic.gain <= control.DRIFT_HIGH


def test_clamp_moves_coarse(tables):
    """G driven up to G_MAX steps the coarse range up and presets G from the gain table."""
    logic = calibrating(tables, gain_preset=120)
    assert logic.div.coarse == 2 and logic.gain == 120 << 8
    for _ in range(600):
        cycle(logic, judged_sign(logic))
        if logic.div.coarse_moves:
            break
    assert logic.div.coarse == 3
    assert logic.gain == tables[1][3][2] << 8


def test_gear_a_ends_when_its_window_goes_both_ways(tables):
    """From 66.0 toward 118.8, gear A's first pass runs past its minimum of 64 and ends at the first
    update whose last 32 hold 12 or more of each direction. The second pass, after the fast trim
    phase, does the same from its minimum of 32, then gear B converges with no restart."""
    logic = calibrating(tables, gain_preset=66)
    verdict = toward(0x76CD)

    def run_pass(finished):
        raises = []
        while not finished():
            before = logic.gain
            cycle(logic, verdict(logic))
            if logic.gain != before:
                raises.append(logic.gain > before)
        window = raises[-control.GEAR_A_WINDOW:]
        assert control.GEAR_A_SHARE <= sum(window) <= control.GEAR_A_WINDOW - control.GEAR_A_SHARE
        return len(raises)

    assert run_pass(lambda: logic.div.second_pass) > control.GEAR_A_FIRST_MIN_UPDATES
    for _ in range(control.FAST_TRIM_UPDATES):
        cycle(logic, verdict(logic))
    assert run_pass(lambda: logic.div.gear_b) >= control.GEAR_A_MIN_UPDATES
    run_to(logic, control.LOCKWAIT, 600, bb_early=verdict)
    assert logic.div.cal_done == 1 and logic.div.restarts == 0 and abs(logic.gain - 0x76CD) <= 32


@pytest.mark.parametrize("period, restarted", [(4, False), (5, True)])
def test_gear_b_converges_on_a_quarter_each_way(tables, period, restarted):
    """Gear B lowering G at every 4th update (32 of 128) has converged; at every 5th (25) it restarts."""
    logic = calibrating(tables, gain_preset=94)
    verdict = toward(0x5E40)
    while not logic.div.gear_b:
        cycle(logic, verdict(logic))
    for update in range(control.GEAR_B_UPDATES):
        sign = judged_sign(logic)
        cycle(logic, 1 - sign if update % period == period - 1 else sign)
    assert logic.div.restarts == (1 if restarted else 0)
    assert logic.div.schedule_done == (0 if restarted else 1)
    assert logic.div.cal_done == (0 if restarted else 1)


def test_restarts_and_moves_are_counted_apart(tables):
    """Toward a G beyond G_MAX from 66.0 at coarse 2, G clamps and moves to coarse 3, then sits at
    G_MAX. Gear A never balances there and runs to its cap four times: three restarts, one move."""
    logic = calibrating(tables, gain_preset=66)
    run_to(logic, control.LOCKWAIT, 3000, bb_early=toward(300 << 8))
    assert logic.div.coarse_moves == 1 and logic.div.restarts == control.MAX_RESTARTS
    assert logic.div.coarse == 3 and logic.gain == control.G_MAX
    assert logic.div.cal_done == 0 and logic.div.cal_error == 1


# band search

def search(tables, rates):
    """Search with div_clk at rates[band] times ref_clk, returning the bands tried and the one kept."""
    logic = running(tables)
    phase = 0.0
    tried = []
    started = None
    for cycles in range(1000):
        logic.clock(ref=True)
        if not tried or tried[-1] != logic.ref.band:
            tried.append(logic.ref.band)
        phase += rates[logic.ref.band]
        while phase >= 1:
            phase -= 1
            logic.clock(div=True)
        if logic.state == control.SEARCH and started is None:
            started = cycles
        if logic.state == control.PRESET:
            return tried, logic.ref.band, cycles - started
    raise AssertionError("search did not end")


def test_search_choice(tables):
    # bands up to 3 count 62 or less in 64 cycles and the others 65 or more, so the binary search
    # tries 8, 4, 2, 3 and ends at 3; the comparison then keeps the band nearer 256 counts
    rates = {band: 0.90 + 0.02 * band if band < 4 else 1.10 + 0.02 * band for band in range(16)}
    rates[3] = 0.96
    rates[4] = 1.03
    tried, kept, cycles = search(tables, rates)
    assert tried == [8, 4, 2, 3, 4]
    assert kept == 4
    assert cycles == 4 * (4 + 64) + 2 * (4 + 256)

    rates[4] = 1.06
    tried, kept, _ = search(tables, rates)
    assert tried == [8, 4, 2, 3, 4, 3]
    assert kept == 3


def test_search_at_top_band_skips_comparison(tables):
    tried, kept, cycles = search(tables, {band: 0.9 for band in range(16)})
    assert tried == [8, 12, 14, 15]
    assert kept == 15 and cycles == 4 * (4 + 64)


# lock

def locked(tables):
    logic = running(tables, band_override=8)
    run_to(logic, control.CAL, 400)
    run_to(logic, control.LOCKWAIT, 600, bb_early=toward(0x5ECD))
    return logic


def test_lock_window(tables):
    logic = locked(tables)
    cycles = 0
    while not logic.outputs()["lock"]:
        cycle(logic)
        cycles += 1
    assert cycles == 256
    assert logic.read(control.STATUS) & 1


def test_lock_window_restarts_on_drift(tables):
    logic = locked(tables)
    for _ in range(100):
        cycle(logic)
    cycle(logic, skip_div=True)
    cycle(logic, skip_div=True)
    cycles = 0
    while not logic.outputs()["lock"]:
        cycle(logic)
        cycles += 1
    assert 256 <= cycles <= 260


def test_single_slip_sets_loss_after_8_cycles(tables):
    logic = locked(tables)
    while not logic.outputs()["lock"]:
        cycle(logic)
    cycle(logic, skip_div=True)
    cycles = 0
    while logic.outputs()["lock"]:
        cycle(logic)
        cycles += 1
        assert cycles < 40
    assert 7 <= cycles <= 11
    assert logic.read(control.STATUS) >> 1 & 1


@pytest.mark.parametrize("departed, lost", [(7, False), (8, True), (15, True)])
def test_departure_that_returns(tables, departed, lost):
    """D one count off for a few edges and back, as when the loop walks a dropped edge back. A
    departure of 8 edges is a loss, which starts the search again at once."""
    logic = locked(tables)
    while not logic.outputs()["lock"]:
        cycle(logic)
    cycle(logic, skip_div=True)
    seen = 0
    for index in range(40):
        if index == departed:
            logic.clock(div=True)
        detector = logic.ref.detector
        if logic.state == control.LOCKED:
            seen += control._signed10(detector.difference - detector.difference_locked) != 0
        cycle(logic)
    assert seen == (control.SLIP_CYCLES if lost else departed)
    assert logic.outputs()["lock"] == (not lost)
    # under band override the sequencer starts again at PRESET
    assert (logic.state == control.LOCKED) == (not lost) and logic.ref.retries == 0
    assert logic.read(control.STATUS) >> 1 & 1 == lost


def test_two_counts_set_loss_at_once(tables):
    logic = locked(tables)
    while not logic.outputs()["lock"]:
        cycle(logic)
    for _ in range(2):
        cycle(logic, skip_div=True)
    for _ in range(4):
        cycle(logic)
    assert not logic.outputs()["lock"]
    assert logic.read(control.STATUS) >> 1 & 1


def test_reference_lost_before_lock_is_no_loss(tables):
    """div_clk edges with no reference, as at a power-up where the reference starts late."""
    logic = Control(tables)
    for _ in range(2):
        logic.clock(div=True)
    for _ in range(12):
        logic.clock(div=True)
    assert logic.div.ref_lost == 1
    for _ in range(20):
        cycle(logic)
    assert logic.ref.state == control.BIAS
    assert not logic.read(control.STATUS) >> 1 & 1


def test_reference_stop_drops_lock(tables):
    logic = locked(tables)
    while not logic.outputs()["lock"]:
        cycle(logic)
    for _ in range(7):
        logic.clock(div=True)
    assert logic.outputs()["lock"]
    for _ in range(3):
        logic.clock(div=True)
    assert not logic.outputs()["lock"]
    for _ in range(6):
        cycle(logic)
    assert logic.read(control.STATUS) >> 1 & 1
    assert not logic.outputs()["lock"]


# the ring's bypass

def test_ring_bypass_opens_at_164_whatever_the_writes(tables):
    """Closed from reset, open at the 164th ref_clk edge after the ref_clk domain leaves reset, and
    neither a FREQ write before that nor one after moves it. A reset closes it again."""
    logic = Control(tables)
    assert logic.outputs()["ring_bypass"] == 1
    logic.clock(ref=True)
    logic.clock(ref=True)
    assert logic.ref.running
    for edge in range(1, 200):
        write = (control.FREQ, 19 << 20) if edge == 50 else None
        logic.clock(ref=True, write=write)
        assert logic.outputs()["ring_bypass"] == (1 if edge < control.BYPASS_RELEASE_CYCLES else 0), edge
    assert control.BYPASS_RELEASE_CYCLES == 164
    logic.clock(ref=True, write=(control.FREQ, 18 << 20))
    for _ in range(600):
        logic.clock(ref=True)
    assert logic.outputs()["ring_bypass"] == 0
    logic.set_reset(0)
    assert logic.outputs()["ring_bypass"] == 1


# a sequencer that always ends

def closed_loop(tables, drops=()):
    """A reference under band override at band 8 from power-up, div_clk with every ref_clk edge but
    for the cycles in drops, counted from loop closing."""
    logic = running(tables, band_override=8)
    states = []
    closed = None
    for cycles in range(4000):
        if logic.state == control.ACQUIRE and closed is None:
            closed = cycles
        skip = closed is not None and (cycles - closed) in drops
        cycle(logic, toward(0x5ECD)(logic), skip_div=skip)
        if not states or states[-1][1] != logic.state:
            states.append((cycles, logic.state))
        if logic.state == control.FAIL:
            break
    return logic, states


def test_drift_in_calibration_retries(tables):
    """Five divider edges lost in CAL take D past +-4: the sequencer retries at once, stepping the
    band up toward the slow divider, and closes the loop again."""
    logic, states = closed_loop(tables, drops=range(250, 300, 10))
    order = [state for _, state in states]
    assert order == [control.BIAS, control.PRESET, control.ACQUIRE, control.CAL, control.PRESET, control.ACQUIRE,
                     control.CAL, control.LOCKWAIT, control.LOCKED]
    closed = states[2][0]
    assert states[4][0] - closed < 300 and logic.ref.retries == 1 and logic.ref.band == 9


def test_loss_in_lock_searches_again_with_the_flag_sticky(tables):
    logic = locked(tables)
    while not logic.outputs()["lock"]:
        cycle(logic)
    for _ in range(2):
        cycle(logic, skip_div=True)
    for _ in range(10):
        if logic.state != control.LOCKED:
            break
        cycle(logic)
    # under band override the search is skipped and the sequencer starts again at PRESET
    assert logic.state == control.PRESET and logic.ref.loss_of_lock == 1 and not logic.outputs()["lock"]
    run_to(logic, control.LOCKED, 2000, bb_early=toward(0x5ECD))
    while not logic.outputs()["lock"]:
        cycle(logic)
    assert logic.read(control.STATUS) & 3 == 3


def test_lockwait_times_out_after_1024_cycles(tables):
    """D two counts off and back every 64 cycles in LOCKWAIT: no window holds, D never passes +-4,
    and each LOCKWAIT lasts 1024 cycles before a retry, the third ending in FAIL."""
    logic = running(tables, band_override=8)
    entered = []
    count = 0
    for _ in range(8000):
        if logic.state == control.LOCKWAIT:
            if not entered or entered[-1][1] is not None:
                entered.append([count, None])
            phase = (count - entered[-1][0]) % 64
            if phase in (10, 11):
                cycle(logic, skip_div=True)
            elif phase in (40, 41):
                cycle(logic)
                logic.clock(div=True)
            else:
                cycle(logic)
        else:
            if entered and entered[-1][1] is None:
                entered[-1][1] = count
            if logic.state == control.FAIL:
                break
            cycle(logic, toward(0x5ECD)(logic))
        count += 1
    assert [end - begin for begin, end in entered] == [control.LOCK_LIMIT_CYCLES] * 3
    assert logic.state == control.FAIL and logic.read(control.STATUS) >> 4 & 1
    assert not logic.outputs()["lock"]


def test_preset_without_div_clk_fails(tables):
    """A div_clk that never runs holds the settings undelivered: PRESET gives up at its 256th cycle."""
    logic = running(tables, band_override=8)
    entered = None
    for cycles in range(600):
        logic.clock(ref=True)
        if logic.state == control.PRESET and entered is None:
            entered = cycles
        if logic.state == control.FAIL:
            break
    assert logic.state == control.FAIL and logic.ref.search_fail == 1
    assert cycles - entered == control.PRESET_LIMIT_CYCLES


# the move of a near-integer word

@pytest.mark.parametrize("gain, word, expected", [
    (102 << 8, (18, 1), 26293),
    (90 << 8, (19, (1 << 20) - 1), 22896),
    (100 << 8, (16, 3 << 8), 25800),
    (control.G_MAX, (16, 1), control.G_MAX),
    (control.G_MIN, (19, (1 << 20) - 1), control.G_MIN),
])
def test_rescaled_gain(gain, word, expected):
    """G (N + F) at calibration over (N + F) requested, rounded to the LSB and clamped: up by about
    1/(8 N) when calibrated above (102.0 at 18.125 + 2^-20 is 102.708 at 18 + 2^-20), down when
    calibrated below (90.0 at 19.875 - 2^-20 is 89.438 at 20 - 2^-20)."""
    assert control.rescaled_gain(gain, *word) == expected


def test_move_rescales_g_nine_edges_after_the_word_arrives(tables):
    """At 18 + 2^-20, G is calibrated at 18.125 + 2^-20 and rescaled once the requested word has
    reached the div_clk domain in MOVE, and the first tracking updates take 16 LSBs."""
    logic = running(tables, band_override=8, fraction=1)
    run_to(logic, control.MOVE, 2000, bb_early=toward(0x5ECD))
    held = logic.gain
    edges = 0
    while not logic.div.settings.move:
        cycle(logic)
    while logic.gain == held:
        cycle(logic)
        edges += 1
        assert edges < 20
    assert edges == control.SCALE_STEPS + 1
    assert logic.gain == control.rescaled_gain(held, 18, 1)
    assert logic.div.coarse_updates == control.TRACK_COARSE_UPDATES
    run_to(logic, control.LOCKWAIT, control.MOVE_CYCLES + 10)


def test_one_clamp_from_a_preset_at_g_min_moves_nothing(tables):
    """A preset at G_MIN and a single update that would lower it: G stays at the clamp and coarse
    holds, and only the fourth consecutive clamp moves coarse down."""
    logic = calibrating(tables, gain_preset=64)
    coarse = logic.div.coarse
    clamps = 0
    for _ in range(40):
        cycle(logic, 1 - judged_sign(logic))
        if logic.div.coarse != coarse:
            break
        clamps += logic.div.clamp_run > clamps
    assert logic.div.coarse == coarse - 1
    assert clamps == control.CLAMP_MOVE_UPDATES - 1


# registers

def test_registers_after_reset(tables):
    logic = Control(tables)
    assert logic.read(control.FREQ) == (18 << 20) | 0x40000
    assert logic.read(control.CTRL) == 0xB
    assert logic.read(control.GAIN) == 95 << 8
    status = logic.read(control.STATUS)
    assert status >> 9 & 3 == 2 and status >> 11 & 0x7F == 64 and status >> 18 & 0xFF == 95
    assert logic.read(5) == 0


def test_freq_write_saturates(tables):
    logic = running(tables)
    logic.clock(ref=True, write=(control.FREQ, 21 << 20 | 5))
    assert logic.read(control.FREQ) == 20 << 20
    logic.clock(ref=True, write=(control.FREQ, 0xFE000000 | 19 << 20 | 7))
    assert logic.read(control.FREQ) == 19 << 20 | 7
