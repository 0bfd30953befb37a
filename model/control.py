"""Bit-exact reference of rawtide_ctrl, clocked edge by edge in both domains."""

import re
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "rtl" / "rawtide_tables.svh"

FULL_SCALE = 1 << 20
FRACTION_MASK = FULL_SCALE - 1
HALF = 1 << 19
NEAR_INTEGER = 1 << 14
CALIBRATION_OFFSET = 1 << 17
WORD_MAX = 20 << 20
COUNT_MASK = 0x3FF

# constants of the logic
BIAS_CYCLES = 100
SEARCH_SETTLE = 4
SEARCH_CYCLES = 64
COMPARE_CYCLES = 256
RETRY_PRESET_CYCLES = 128
ACQUIRE_CYCLES = 200
ACQUIRE_LIMIT = 4
MAX_RETRIES = 2
FAST_TRIM_UPDATES = 64
TRIM_COUNT_LIMIT = 8
GEAR_A_UPDATES, GEAR_A_STEP = 64, 64
GEAR_B_UPDATES, GEAR_B_STEP = 128, 16
G_MIN = 64 << 8
G_MAX = (128 << 8) - 1
DRIFT_LOW = 72 << 8
DRIFT_HIGH = 120 << 8
MAX_COARSE_MOVES = 3
CLAMP_ERROR_UPDATES = 1024
MOVE_CYCLES = 150
LOCK_WINDOW = 256
LOCK_TOLERANCE = 1
LOSS_LIMIT = 2
SLIP_CYCLES = 64
REF_LOST_CYCLES = 8
SINCE_SATURATED = 255

# reset values
RESET_INTEGER = 18
RESET_FRACTION = 0x40000
RESET_CTRL = 0x0000000B
RESET_GAIN = 95 << 8
RESET_COARSE = 2
RESET_BBTRIM = 64
RESET_BAND = 0

# sequencer states
OFF, BIAS, SEARCH, COMPARE, PRESET, ACQUIRE, CAL, MOVE, LOCKWAIT, LOCKED, FAIL = range(11)
STATE_NAMES = ("OFF", "BIAS", "SEARCH", "COMPARE", "PRESET", "ACQUIRE", "CAL", "MOVE",
               "LOCKWAIT", "LOCKED", "FAIL")
HOLD_STATES = (OFF, BIAS, SEARCH, COMPARE, PRESET)
CALIBRATION_WORD_STATES = (PRESET, ACQUIRE, CAL)
TRACKING_STATES = (LOCKWAIT, LOCKED)

# register map
FREQ, CTRL, STATUS, GAIN = range(4)
CTRL_MASK = (1 << 28) - 1


class TableError(ValueError):
    """A tables include that cannot be read."""


def parse_tables(text):
    """COARSE_TABLE[16][5] and GAIN_TABLE[4][5] from the SystemVerilog localparams."""
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    tables = {}
    for name, rows, columns, width in (("COARSE_TABLE", 16, 5, 2), ("GAIN_TABLE", 4, 5, 8)):
        pattern = (r"localparam\s+(?:(?:bit|logic|int\s+unsigned|int)\s*)?(?:\[\s*(\d+)\s*:\s*0\s*\]\s*)?"
                   + name + r"\s*\[\s*(\d+)\s*\]\s*\[\s*(\d+)\s*\]\s*=\s*'\{(.*?)\}\s*;")
        found = re.findall(pattern, text, flags=re.S)
        if len(found) != 1:
            raise TableError(f"{name}: expected one localparam, found {len(found)}")
        msb, declared_rows, declared_columns, body = found[0]
        if (int(declared_rows), int(declared_columns)) != (rows, columns):
            raise TableError(f"{name}: declared [{declared_rows}][{declared_columns}], expected [{rows}][{columns}]")
        if msb and int(msb) + 1 != width:
            raise TableError(f"{name}: elements of {int(msb) + 1} bits, expected {width}")
        groups = re.findall(r"'\{([^{}]*)\}", body)
        if len(groups) != rows:
            raise TableError(f"{name}: {len(groups)} rows, expected {rows}")
        table = []
        for group in groups:
            items = [item.strip() for item in group.split(",")]
            if len(items) != columns:
                raise TableError(f"{name}: a row of {len(items)} entries, expected {columns}")
            row = [_literal(item, name) for item in items]
            if any(value >= 1 << width for value in row):
                raise TableError(f"{name}: entry wider than {width} bits in {row}")
            table.append(tuple(row))
        tables[name] = tuple(table)
    return tables["COARSE_TABLE"], tables["GAIN_TABLE"]


def _literal(item, name):
    match = re.fullmatch(r"(?:(\d+)?'([bdhBDH]))?([0-9a-fA-F_]+)", item)
    if not match:
        raise TableError(f"{name}: cannot read entry {item!r}")
    _, base, digits = match.groups()
    radix = {"b": 2, "d": 10, "h": 16, None: 10}[base.lower() if base else None]
    try:
        return int(digits.replace("_", ""), radix)
    except ValueError as error:
        raise TableError(f"{name}: cannot read entry {item!r}") from error


def read_tables(path=TABLES):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from error
    return parse_tables(text)


def to_gray(value):
    return value ^ (value >> 1)


def from_gray(value):
    result = value
    shift = value >> 1
    while shift:
        result ^= shift
        shift >>= 1
    return result


def saturate_word(integer, fraction):
    if integer < 16:
        return 16, 0
    if integer > 20 or (integer == 20 and fraction > 0):
        return 20, 0
    return integer, fraction


def is_near_integer(fraction):
    return fraction != 0 and (fraction < NEAR_INTEGER or fraction > FULL_SCALE - NEAR_INTEGER)


def calibration_word(integer, fraction):
    total = (integer << 20) + fraction
    shifted = total + CALIBRATION_OFFSET
    if shifted > WORD_MAX:
        shifted = total - CALIBRATION_OFFSET
    return shifted >> 20, shifted & FRACTION_MASK


def dtc_code(gain, accumulator):
    code = (gain * (FULL_SCALE - accumulator) + (1 << 27)) >> 28
    return min(code, 127)


@dataclass
class WordBundle:
    integer: int = RESET_INTEGER
    fraction: int = RESET_FRACTION
    near: int = 0
    coarse: int = RESET_COARSE
    gain: int = RESET_GAIN
    cal_enable: int = 1
    lms_step: int = 2
    bbtrim_override: int = 0
    bbtrim_value: int = 0
    clear: int = 0


@dataclass
class Snapshot:
    gain: int = RESET_GAIN
    coarse: int = RESET_COARSE
    bbtrim: int = RESET_BBTRIM
    cal_done: int = 0
    cal_error: int = 0


class RefDomain:
    def __init__(self):
        self.reset()

    def reset(self):
        self.reset_sync = [0, 0]
        self.integer = RESET_INTEGER
        self.fraction = RESET_FRACTION
        self.ctrl = RESET_CTRL
        self.state = OFF
        self.timer = 0
        self.band = RESET_BAND
        self.search_bit = 3
        self.search_result = 0
        self.window_start = 0
        self.compare_count = 0
        self.compare_high = 0
        self.count_sync = [0, 0]
        self.last_count = 0
        self.difference = 0
        self.lock = 0
        self.loss_of_lock = 0
        self.search_fail = 0
        self.retries = 0
        self.window_reference = 0
        self.window_count = 0
        self.difference_locked = 0
        self.slip_count = 0
        self.schedule_sync = [0, 0]
        self.lost_sync = [0, 0]
        self.toggle = 0
        self.word_bundle = WordBundle()
        self.word_request = 0
        self.word_ack_sync = [0, 0]
        self.send_pending = 0
        self.pending_clear = 0
        self.snapshot = Snapshot()
        self.snapshot_ack = 0
        self.snapshot_request_sync = [0, 0]

    @property
    def running(self):
        return self.reset_sync[1] == 1

    def field(self, low, width):
        return (self.ctrl >> low) & ((1 << width) - 1)


class DivDomain:
    def __init__(self):
        self.reset()

    def reset(self):
        self.reset_sync = [0, 0]
        self.word = WordBundle()
        self.word_request_sync = [0, 0]
        self.word_ack = 0
        self.accumulator = 0
        self.accumulator_1 = 0
        self.accumulator_2 = 0
        self.carry = 0
        self.gain = RESET_GAIN
        self.coarse = RESET_COARSE
        self.bbtrim = RESET_BBTRIM
        self.trim_count = 0
        self.fast_updates = 0
        self.since_low = SINCE_SATURATED
        self.since_high = SINCE_SATURATED
        self.schedule_count = 0
        self.coarse_moves = 0
        self.clamp_count = 0
        self.cal_done = 0
        self.cal_error = 0
        self.calibrating = 0
        self.schedule_done = 0
        self.cal_sync = [0, 0]
        self.cal_previous = 0
        self.tracking_sync = [0, 0]
        self.gray = 0
        self.toggle_sync = [0, 0]
        self.toggle_previous = 0
        self.lost_count = 0
        self.ref_lost = 0
        self.snapshot = Snapshot()
        self.snapshot_request = 0
        self.snapshot_ack_sync = [0, 0]

    @property
    def running(self):
        return self.reset_sync[1] == 1


class Control:
    """rawtide_ctrl as the Logic design note gives it, advanced by clock() one edge (or a coincident pair) at a time."""

    def __init__(self, tables=None):
        if tables is None:
            tables = read_tables()
        self.coarse_table, self.gain_table = tables
        self.ref = RefDomain()
        self.div = DivDomain()
        self.rst_n = 1

    # reset

    def set_reset(self, rst_n):
        """Asynchronous reset: low resets both domains at once, release goes through each synchronizer."""
        self.rst_n = 1 if rst_n else 0
        if not self.rst_n:
            self.ref.reset()
            self.div.reset()

    # clocks

    def clock(self, ref=False, div=False, bb_early=0, write=None):
        """One rising edge of ref_clk, div_clk or both at the same instant.

        write is (address, data) when reg_write is sampled high at this ref_clk edge.
        Both domains read the other's registers as they were before the edge.
        """
        ref_view = self._ref_view() if div else None
        div_view = self._div_view() if ref else None
        if ref:
            self._ref_edge(div_view, write)
        if div:
            self._div_edge(ref_view, 1 if bb_early else 0)

    def _ref_view(self):
        ref = self.ref
        return (ref.word_request, ref.word_bundle, self._cal_level(), self._tracking_level(),
                ref.toggle, ref.snapshot_ack)

    def _div_view(self):
        div = self.div
        return (div.gray, div.schedule_done, div.ref_lost, div.word_ack, div.snapshot_request, div.snapshot)

    def _cal_level(self):
        return 1 if self.ref.state == CAL else 0

    def _tracking_level(self):
        return 1 if self.ref.state in TRACKING_STATES else 0

    # ref_clk domain

    def _ref_edge(self, view, write):
        ref = self.ref
        if not self.rst_n:
            return
        if not ref.running:
            ref.reset_sync = [1, ref.reset_sync[0]]
            return
        gray, schedule_done, ref_lost, word_ack, snapshot_request, snapshot = view

        # synchronizers
        count_now = from_gray(ref.count_sync[1])
        schedule_synced = ref.schedule_sync[1]
        lost_synced = ref.lost_sync[1]
        word_idle = ref.word_ack_sync[1] == ref.word_request
        snapshot_new = ref.snapshot_request_sync[1] != ref.snapshot_ack
        ref.count_sync = [gray, ref.count_sync[0]]
        ref.schedule_sync = [schedule_done, ref.schedule_sync[0]]
        ref.lost_sync = [ref_lost, ref.lost_sync[0]]
        ref.word_ack_sync = [word_ack, ref.word_ack_sync[0]]
        ref.snapshot_request_sync = [snapshot_request, ref.snapshot_request_sync[0]]
        ref.toggle ^= 1

        # status snapshot from div_clk
        if snapshot_new:
            ref.snapshot = Snapshot(**vars(snapshot))
            ref.snapshot_ack ^= 1

        # edge counter
        arrived = (count_now - ref.last_count) & COUNT_MASK
        difference_before = ref.difference
        ref.difference = _signed10(ref.difference + 1 - arrived)
        ref.last_count = count_now

        # registers
        enable_before = ref.field(0, 1)
        ctrl_before = ref.ctrl
        freq_written = False
        if write is not None:
            address, data = write
            if address == FREQ:
                ref.integer, ref.fraction = saturate_word((data >> 20) & 0x1F, data & FRACTION_MASK)
                freq_written = True
            elif address == CTRL:
                ref.ctrl = data & CTRL_MASK

        # sequencer
        send = self._sequence(count_now, difference_before, schedule_synced, enable_before, ctrl_before,
                              freq_written) or freq_written

        if lost_synced:
            ref.loss_of_lock = 1
            ref.lock = 0

        # word handshake to div_clk
        if freq_written:
            ref.pending_clear = 1
        if send:
            ref.send_pending = 1
        if ref.send_pending and word_idle:
            ref.word_bundle = self._compose_word(ref.pending_clear)
            ref.word_request ^= 1
            ref.send_pending = 0
            ref.pending_clear = 0

    def _sequence(self, count_now, difference, schedule_synced, enable, ctrl, freq_written):
        ref = self.ref
        state = ref.state
        band_override = (ctrl >> 4) & 1
        band_value = (ctrl >> 5) & 0xF

        if freq_written:
            ref.lock = 0
            ref.loss_of_lock = 0
            ref.search_fail = 0

        if not enable:
            if state != OFF:
                ref.state = OFF
                ref.timer = 0
                ref.lock = 0
            return False

        if freq_written and state not in (OFF, BIAS):
            ref.retries = 0
            return self._start_search(band_override, band_value)

        if state == OFF:
            self._enter(BIAS)
        elif state == BIAS:
            if ref.timer == BIAS_CYCLES - 1:
                ref.retries = 0
                return self._start_search(band_override, band_value)
            ref.timer += 1
        elif state == SEARCH:
            count = self._window(count_now, SEARCH_CYCLES)
            if count is not None:
                if count <= SEARCH_CYCLES:
                    ref.search_result = ref.band
                if ref.search_bit == 0:
                    if ref.search_result == 15:
                        ref.band = 15
                        return self._enter_acquire()
                    ref.band = ref.search_result
                    ref.compare_high = 0
                    self._enter(COMPARE)
                else:
                    ref.search_bit -= 1
                    ref.band = ref.search_result | (1 << ref.search_bit)
                    ref.timer = 0
        elif state == COMPARE:
            count = self._window(count_now, COMPARE_CYCLES)
            if count is not None:
                if not ref.compare_high:
                    ref.compare_count = count
                    ref.compare_high = 1
                    ref.band = ref.search_result + 1
                    ref.timer = 0
                else:
                    if abs(count - COMPARE_CYCLES) < abs(ref.compare_count - COMPARE_CYCLES):
                        ref.band = ref.search_result + 1
                    else:
                        ref.band = ref.search_result
                    return self._enter_acquire()
        elif state == PRESET:
            if ref.timer == RETRY_PRESET_CYCLES - 1:
                return self._enter_acquire()
            ref.timer += 1
        elif state == ACQUIRE:
            if difference > ACQUIRE_LIMIT or difference < -ACQUIRE_LIMIT:
                if ref.retries == MAX_RETRIES:
                    ref.search_fail = 1
                    self._enter(FAIL)
                else:
                    ref.retries += 1
                    step = 1 if difference > 0 else -1
                    ref.band = min(15, max(0, ref.band + step))
                    self._enter(PRESET)
            elif ref.timer == ACQUIRE_CYCLES - 1:
                self._enter(CAL)
            else:
                ref.timer += 1
        elif state == CAL:
            if schedule_synced:
                if is_near_integer(ref.fraction):
                    self._enter(MOVE)
                    return True
                self._enter_lockwait(difference)
        elif state == MOVE:
            if ref.timer == MOVE_CYCLES - 1:
                self._enter_lockwait(difference)
            else:
                ref.timer += 1
        elif state == LOCKWAIT:
            if abs(difference - ref.window_reference) > LOCK_TOLERANCE:
                ref.window_reference = difference
                ref.window_count = 0
            elif ref.window_count == LOCK_WINDOW - 1:
                ref.lock = 1
                ref.difference_locked = difference
                ref.slip_count = 0
                self._enter(LOCKED)
            else:
                ref.window_count += 1
        elif state == LOCKED:
            if ref.lock:
                offset = difference - ref.difference_locked
                if abs(offset) >= LOSS_LIMIT:
                    self._lose_lock()
                elif offset != 0:
                    if ref.slip_count == SLIP_CYCLES - 1:
                        self._lose_lock()
                    else:
                        ref.slip_count += 1
                else:
                    ref.slip_count = 0
        return False

    def _enter(self, state):
        self.ref.state = state
        self.ref.timer = 0

    def _start_search(self, band_override, band_value):
        ref = self.ref
        if band_override:
            ref.band = band_value
            return self._enter_acquire()
        ref.search_bit = 3
        ref.search_result = 0
        ref.band = 8
        self._enter(SEARCH)
        return True

    def _enter_acquire(self):
        self.ref.difference = 0
        self._enter(ACQUIRE)
        return True

    def _enter_lockwait(self, difference):
        self.ref.window_reference = difference
        self.ref.window_count = 0
        self._enter(LOCKWAIT)

    def _lose_lock(self):
        self.ref.loss_of_lock = 1
        self.ref.lock = 0

    def _window(self, count_now, cycles):
        """Count of one search window: sampled SEARCH_SETTLE cycles after the band was set and cycles later."""
        ref = self.ref
        if ref.timer == SEARCH_SETTLE - 1:
            ref.window_start = count_now
        if ref.timer == SEARCH_SETTLE + cycles - 1:
            return (count_now - ref.window_start) & COUNT_MASK
        ref.timer += 1
        return None

    def _compose_word(self, clear):
        ref = self.ref
        integer, fraction = ref.integer, ref.fraction
        near = is_near_integer(fraction)
        if near and ref.state in CALIBRATION_WORD_STATES:
            integer, fraction = calibration_word(integer, fraction)
        index = integer - 16
        coarse = ref.field(10, 2) if ref.field(9, 1) else self.coarse_table[ref.band][index]
        gain_preset = ref.field(12, 8)
        gain = (gain_preset if gain_preset else self.gain_table[coarse][index]) << 8
        return WordBundle(integer=integer, fraction=fraction, near=int(near), coarse=coarse, gain=gain,
                          cal_enable=ref.field(1, 1), lms_step=ref.field(2, 2),
                          bbtrim_override=ref.field(20, 1), bbtrim_value=ref.field(21, 7), clear=clear)

    # div_clk domain

    def _div_edge(self, view, bb_early):
        div = self.div
        if not self.rst_n:
            return
        if not div.running:
            div.reset_sync = [1, div.reset_sync[0]]
            return
        word_request, word_bundle, cal_level, tracking_level, toggle, snapshot_ack = view

        # synchronizers
        word_new = div.word_request_sync[1] != div.word_ack
        cal_synced = div.cal_sync[1]
        cal_start = cal_synced and not div.cal_previous
        tracking = div.tracking_sync[1]
        toggled = div.toggle_sync[1] != div.toggle_previous
        snapshot_idle = div.snapshot_ack_sync[1] == div.snapshot_request
        div.word_request_sync = [word_request, div.word_request_sync[0]]
        div.cal_previous = cal_synced
        div.cal_sync = [cal_level, div.cal_sync[0]]
        div.tracking_sync = [tracking_level, div.tracking_sync[0]]
        div.toggle_previous = div.toggle_sync[1]
        div.toggle_sync = [toggle, div.toggle_sync[0]]
        div.snapshot_ack_sync = [snapshot_ack, div.snapshot_ack_sync[0]]

        # status snapshot to ref_clk, from the registers before this edge
        if snapshot_idle:
            div.snapshot = Snapshot(div.gain, div.coarse, div.bbtrim, div.cal_done, div.cal_error)
            div.snapshot_request ^= 1

        # reference watch
        if toggled:
            div.lost_count = 0
            div.ref_lost = 0
        elif div.lost_count == REF_LOST_CYCLES - 1:
            div.ref_lost = 1
        else:
            div.lost_count += 1

        div.gray = to_gray((from_gray(div.gray) + 1) & COUNT_MASK)

        # loops, on the registers before this edge
        word = div.word
        judged = div.accumulator_1
        judged_before = div.accumulator_2
        self._loops(word, judged, judged_before, bb_early, cal_synced, cal_start, tracking)

        # modulator
        div.accumulator_2 = div.accumulator_1
        div.accumulator_1 = div.accumulator
        if word.fraction == 0:
            div.accumulator = 0
            div.carry = 0
        else:
            total = div.accumulator + word.fraction
            div.carry = total >> 20
            div.accumulator = total & FRACTION_MASK

        # word handshake from ref_clk
        if word_new:
            div.word = word_bundle
            div.word_ack ^= 1
            if word_bundle.clear:
                div.cal_done = 0
                div.cal_error = 0

    def _loops(self, word, judged, judged_before, bb_early, cal_synced, cal_start, tracking):
        div = self.div
        if word.bbtrim_override:
            div.bbtrim = word.bbtrim_value

        if not cal_synced:
            div.schedule_done = 0
            div.calibrating = 0

        if cal_start:
            div.coarse = word.coarse
            div.gain = word.gain
            div.bbtrim = word.bbtrim_value if word.bbtrim_override else RESET_BBTRIM
            div.trim_count = 0
            div.fast_updates = 0
            div.since_low = SINCE_SATURATED
            div.since_high = SINCE_SATURATED
            div.schedule_count = 0
            div.coarse_moves = 0
            div.clamp_count = 0
            div.cal_done = 0
            div.calibrating = word.cal_enable
            div.schedule_done = 0 if word.cal_enable else 1
            return

        calibrating = div.calibrating and cal_synced
        if not (calibrating or tracking) or not word.cal_enable:
            return

        sign = judged >> 19
        both_seen = div.since_low < SINCE_SATURATED and div.since_high < SINCE_SATURATED
        if sign:
            div.since_high = 0
            div.since_low = min(div.since_low + 1, SINCE_SATURATED)
        else:
            div.since_low = 0
            div.since_high = min(div.since_high + 1, SINCE_SATURATED)

        # bbpd offset loop
        if not word.bbtrim_override:
            if calibrating and div.fast_updates < FAST_TRIM_UPDATES:
                div.fast_updates += 1
                div.bbtrim = _clamp(div.bbtrim + (-1 if bb_early else 1), 0, 127)
            else:
                count = div.trim_count + (1 if bb_early else -1)
                if count == TRIM_COUNT_LIMIT:
                    div.bbtrim = _clamp(div.bbtrim - 1, 0, 127)
                    count = 0
                elif count == -TRIM_COUNT_LIMIT:
                    div.bbtrim = _clamp(div.bbtrim + 1, 0, 127)
                    count = 0
                div.trim_count = count

        # sign-LMS on G
        if calibrating:
            if word.fraction == 0:
                self._schedule_step(word, None)
                return
            if not both_seen:
                return
            step = GEAR_A_STEP if div.schedule_count < GEAR_A_UPDATES else GEAR_B_STEP
        else:
            if word.fraction == 0:
                return
            if word.near:
                jump = abs(judged - judged_before) >= HALF
                if not jump:
                    return
            elif not both_seen:
                return
            step = 1 << word.lms_step

        gain = div.gain + step if bb_early == sign else div.gain - step
        clamp = 0
        if gain > G_MAX:
            gain, clamp = G_MAX, 1
        elif gain < G_MIN:
            gain, clamp = G_MIN, -1
        div.gain = gain
        if calibrating:
            if not (clamp and self._move_coarse(word, clamp)):
                self._schedule_step(word, gain)
        if div.gain in (G_MIN, G_MAX):
            div.clamp_count += 1
            if div.clamp_count >= CLAMP_ERROR_UPDATES:
                div.clamp_count = CLAMP_ERROR_UPDATES
                div.cal_error = 1
        else:
            div.clamp_count = 0

    def _schedule_step(self, word, gain):
        div = self.div
        div.schedule_count += 1
        if div.schedule_count < GEAR_A_UPDATES + GEAR_B_UPDATES:
            return
        if gain is not None:
            if gain > DRIFT_HIGH and self._move_coarse(word, 1):
                return
            if gain < DRIFT_LOW and self._move_coarse(word, -1):
                return
        div.calibrating = 0
        div.schedule_done = 1
        div.cal_done = 1 if gain is None or G_MIN < gain < G_MAX else 0

    def _move_coarse(self, word, direction):
        """Step the coarse range toward the side that frees G, preset G and restart the schedule."""
        div = self.div
        coarse = div.coarse + direction
        if div.coarse_moves >= MAX_COARSE_MOVES or not 0 <= coarse <= 3:
            return False
        div.coarse = coarse
        div.coarse_moves += 1
        div.gain = self.gain_table[coarse][word.integer - 16] << 8
        div.schedule_count = 0
        return True

    # outputs

    def outputs(self):
        div, ref = self.div, self.ref
        return {
            "p": (div.word.integer - 16 + div.carry) & 0xF,
            "code": dtc_code(div.gain, div.accumulator),
            "coarse": div.coarse,
            "bbtrim": div.bbtrim,
            "band": ref.band,
            "pump_enable": 0 if ref.state in HOLD_STATES else 1,
            "hold": 1 if ref.state in HOLD_STATES else 0,
            "lock": ref.lock & (div.ref_lost ^ 1),
        }

    def read(self, address):
        """reg_rdata for reg_addr, combinational."""
        ref, div = self.ref, self.div
        snapshot = ref.snapshot
        if address == FREQ:
            return (ref.integer << 20) | ref.fraction
        if address == CTRL:
            return ref.ctrl
        if address == STATUS:
            lock = ref.lock & (div.ref_lost ^ 1)
            return (lock | ref.loss_of_lock << 1 | snapshot.cal_done << 2 | snapshot.cal_error << 3
                    | ref.search_fail << 4 | ref.band << 5 | snapshot.coarse << 9 | snapshot.bbtrim << 11
                    | (snapshot.gain >> 8) << 18 | ref.state << 26 | ref.retries << 30)
        if address == GAIN:
            return snapshot.gain
        return 0

    @property
    def state(self):
        return self.ref.state

    @property
    def gain(self):
        return self.div.gain


def _signed10(value):
    value &= COUNT_MASK
    return value - 1024 if value & 0x200 else value


def _clamp(value, low, high):
    return low if value < low else high if value > high else value
