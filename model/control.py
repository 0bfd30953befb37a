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
TIMER_MASK = 0x7FF

# constants of the logic
BIAS_CYCLES = 100
SEARCH_SETTLE = 4
SEARCH_CYCLES = 64
COMPARE_CYCLES = 256
RETRY_PRESET_CYCLES = 128
PRESET_LIMIT_CYCLES = 256
ACQUIRE_CYCLES = 200
ACQUIRE_LIMIT = 4
LOCK_LIMIT_CYCLES = 1024
MAX_RETRIES = 2
BYPASS_RELEASE_CYCLES = BIAS_CYCLES + SEARCH_CYCLES
FAST_TRIM_UPDATES = 64
TRIM_COUNT_LIMIT = 8
GEAR_A_FIRST_STEP, GEAR_A_FIRST_MIN_UPDATES = 192, 64
GEAR_A_STEP, GEAR_A_MIN_UPDATES, GEAR_A_MAX_UPDATES = 64, 32, 320
GEAR_A_WINDOW, GEAR_A_SHARE = 32, 12
GEAR_B_STEP, GEAR_B_UPDATES, GEAR_B_SHARE = 16, 128, 32
MAX_RESTARTS = 3
G_MIN = 64 << 8
G_MAX = (128 << 8) - 1
DRIFT_LOW = 72 << 8
DRIFT_HIGH = 120 << 8
MAX_COARSE_MOVES = 3
CLAMP_ERROR_UPDATES = 1024
CLAMP_MOVE_UPDATES = 4
MOVE_CYCLES = 120
SCALE_STEPS = 9
TRACK_COARSE_STEP, TRACK_COARSE_UPDATES = 16, 8
LOCK_WINDOW = 256
LOCK_TOLERANCE = 1
LOSS_LIMIT = 2
SLIP_CYCLES = 8
REF_LOST_CYCLES = 8
SINCE_SATURATED = 255

# reset values
RESET_INTEGER = 18
RESET_FRACTION = 0x40000
RESET_CTRL = 0x0000000B
RESET_GAIN = 95 << 8
RESET_COARSE = 2
RESET_BBTRIM = 64
RESET_BAND = 8

# sequencer states
OFF, BIAS, SEARCH, COMPARE, PRESET, ACQUIRE, CAL, MOVE, LOCKWAIT, LOCKED, FAIL = range(11)
STATE_NAMES = ("OFF", "BIAS", "SEARCH", "COMPARE", "PRESET", "ACQUIRE", "CAL", "MOVE",
               "LOCKWAIT", "LOCKED", "FAIL")
HOLD_STATES = (OFF, BIAS, SEARCH, COMPARE, PRESET)
CALIBRATION_WORD_STATES = (PRESET, ACQUIRE, CAL)
TRACKING_STATES = (LOCKWAIT, LOCKED)
CLOSED_STATES = (ACQUIRE, CAL, MOVE, LOCKWAIT)

# register map
FREQ, CTRL, STATUS, GAIN = range(4)
CTRL_MASK = (1 << 28) - 1


class TableError(ValueError):
    """A tables include that cannot be read."""


def parse_tables(text):
    """COARSE_TABLE[16][5] and GAIN_TABLE[4][5], as rows indexed by N - 16, from the packed vectors of the include."""
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    tables = {}
    for name, rows, columns, width in (("COARSE_TABLE", 16, 5, 2), ("GAIN_TABLE", 4, 5, 8)):
        pattern = r"localparam\s+logic\s*\[\s*0\s*:\s*(\d+)\s*\]\s*" + name + r"\s*=\s*\{(.*?)\}\s*;"
        found = re.findall(pattern, text, flags=re.S)
        if len(found) != 1:
            raise TableError(f"{name}: expected one packed localparam, found {len(found)}")
        top, body = found[0]
        if int(top) + 1 != rows * columns * width:
            raise TableError(f"{name}: declared [0:{top}], expected [0:{rows * columns * width - 1}]")
        items = [item.strip() for item in body.split(",")]
        if len(items) != rows * columns:
            raise TableError(f"{name}: {len(items)} elements, expected {rows * columns}")
        values = [_literal(item, name, width) for item in items]
        tables[name] = tuple(tuple(values[row * columns:(row + 1) * columns]) for row in range(rows))
    return tables["COARSE_TABLE"], tables["GAIN_TABLE"]


def _literal(item, name, width):
    match = re.fullmatch(r"(\d+)\s*'\s*([bdhBDH])\s*([0-9a-fA-F_]+)", item)
    if not match:
        raise TableError(f"{name}: cannot read element {item!r}")
    size, base, digits = match.groups()
    if int(size) != width:
        raise TableError(f"{name}: element {item!r} is not {width} bits wide")
    try:
        value = int(digits.replace("_", ""), {"b": 2, "d": 10, "h": 16}[base.lower()])
    except ValueError as error:
        raise TableError(f"{name}: cannot read element {item!r}") from error
    if value >= 1 << width:
        raise TableError(f"{name}: element {item!r} does not fit in {width} bits")
    return value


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


def preset_gain(value):
    """Integer preset to Q8.8, inside G_MIN and G_MAX."""
    return min(G_MAX, max(G_MIN, value << 8))


def rescaled_gain(gain, integer, fraction):
    """G at the move from a near-integer word's calibration word to the requested word (N, F):
    G W_cal / W, with W_cal - W = +-2^17, so G +- round(G 2^17 / W), inside G_MIN and G_MAX."""
    word = (integer << 20) + fraction
    return _step_gain(gain, ((gain << 18) // word + 1) >> 1, word + CALIBRATION_OFFSET <= WORD_MAX)


def _step_gain(gain, delta, up):
    return min(gain + delta, G_MAX) if up else max(gain - delta, G_MIN)


@dataclass(frozen=True)
class Settings:
    integer: int = RESET_INTEGER
    fraction: int = RESET_FRACTION
    near: int = 0
    band: int = RESET_BAND
    cal_enable: int = 1
    lms_step: int = 2
    coarse_override: int = 0
    coarse_value: int = 0
    gain_preset: int = 0
    bbtrim_override: int = 0
    bbtrim_value: int = 0
    freq_written: int = 0
    move: int = 0
    preset: int = 0


@dataclass(frozen=True)
class Snapshot:
    gain: int = RESET_GAIN
    coarse: int = RESET_COARSE
    bbtrim: int = RESET_BBTRIM
    cal_done: int = 0
    cal_error: int = 0


class Search:
    """Band register and search counters (ref_clk)."""

    def __init__(self):
        self.band = RESET_BAND
        self.timer = 0
        self.bit_index = 0
        self.result = 0
        self.upper = 0
        self.window_start = 0
        self.lower_count = 0


class LockDetector:
    """Edge counter D, lock window and loss tests (ref_clk)."""

    def __init__(self):
        self.count_previous = 0
        self.difference = 0
        self.window_reference = 0
        self.window_count = 0
        self.difference_locked = 0
        self.slip_count = 0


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
        self.retries = 0
        self.lock = 0
        self.loss_of_lock = 0
        self.search_fail = 0
        self.freq_written = 0
        self.ring_bypass = 1
        self.bypass_timer = 0
        self.search = Search()
        self.detector = LockDetector()
        self.count_sync = [0, 0]
        self.schedule_sync = [0, 0]
        self.ref_lost_sync = [0, 0]
        self.loss_toggle_sync = [0, 0]
        self.loss_toggle_previous = 0
        self.toggle = 0
        self.settings_held = Settings()
        self.settings_request = 0
        self.settings_ack_sync = [0, 0]
        self.snapshot = Snapshot()
        self.snapshot_ack = 0
        self.snapshot_request_sync = [0, 0]

    @property
    def running(self):
        return self.reset_sync[1] == 1

    @property
    def band(self):
        return self.search.band

    def field(self, low, width):
        return (self.ctrl >> low) & ((1 << width) - 1)


class DivDomain:
    def __init__(self):
        self.reset()

    def reset(self):
        self.reset_sync = [0, 0]
        self.settings = Settings()
        self.settings_request_sync = [0, 0]
        self.settings_ack = 0
        self.accumulator = 0
        self.carry = 0
        self.judged = 0
        self.judged_previous = 0
        self.gain = RESET_GAIN
        self.coarse = RESET_COARSE
        self.coarse_moves = 0
        self.restarts = 0
        self.gear_b = 0
        self.second_pass = 0
        self.gear_count = 0
        self.gear_b_raises = 0
        self.directions = 0
        self.window_raises = 0
        self.low_age = SINCE_SATURATED
        self.high_age = SINCE_SATURATED
        self.clamp_run = 0
        self.moving_previous = 0
        self.scaling = 0
        self.scale_count = 0
        self.scale_remainder = 0
        self.scale_quotient = 0
        self.coarse_updates = 0
        self.schedule_done = 0
        self.cal_done = 0
        self.cal_error = 0
        self.bbtrim = RESET_BBTRIM
        self.fast_updates = 0
        self.trim_count = 0
        self.cal_sync = [0, 0]
        self.cal_previous = 0
        self.tracking_sync = [0, 0]
        self.gray = 0
        self.toggle_sync = [0, 0]
        self.toggle_previous = 0
        self.quiet = 0
        self.changes = 0
        self.ref_lost = 0
        self.loss_toggle = 0
        self.snapshot = Snapshot()
        self.snapshot_request = 0
        self.snapshot_ack_sync = [0, 0]

    @property
    def running(self):
        return self.reset_sync[1] == 1

    @property
    def calibrating(self):
        """True when the next edge is an edge of calibration, after its start."""
        return bool(self.cal_sync[1] and self.cal_previous and not self.schedule_done)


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
        return (ref.settings_request, ref.settings_held, self._cal_level(), self._tracking_level(),
                ref.toggle, ref.snapshot_ack)

    def _div_view(self):
        div = self.div
        return (div.gray, div.schedule_done, div.ref_lost, div.loss_toggle, div.settings_ack,
                div.snapshot_request, div.snapshot)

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
        gray, schedule_done, ref_lost, loss_toggle, settings_ack, snapshot_request, snapshot = view

        # synchronizer outputs before this edge, then the shift
        count = from_gray(ref.count_sync[1])
        schedule_synced = ref.schedule_sync[1]
        loss_event = ref.loss_toggle_sync[1] != ref.loss_toggle_previous
        settings_idle = ref.settings_ack_sync[1] == ref.settings_request
        snapshot_new = ref.snapshot_request_sync[1] != ref.snapshot_ack
        ref.loss_toggle_previous = ref.loss_toggle_sync[1]
        ref.count_sync = [gray, ref.count_sync[0]]
        ref.schedule_sync = [schedule_done, ref.schedule_sync[0]]
        ref.ref_lost_sync = [ref_lost, ref.ref_lost_sync[0]]
        ref.loss_toggle_sync = [loss_toggle, ref.loss_toggle_sync[0]]
        ref.settings_ack_sync = [settings_ack, ref.settings_ack_sync[0]]
        ref.snapshot_request_sync = [snapshot_request, ref.snapshot_request_sync[0]]
        ref.toggle ^= 1

        # settings to div_clk, from the registers before this edge
        settings = self._settings()
        word_sent = (ref.settings_held.integer, ref.settings_held.fraction) == (ref.integer, ref.fraction)
        delivered = settings_idle and settings == ref.settings_held
        if settings != ref.settings_held and settings_idle:
            ref.settings_held = settings
            ref.settings_request ^= 1

        # status snapshot from div_clk
        if snapshot_new:
            ref.snapshot = snapshot
            ref.snapshot_ack ^= 1

        # sequencer, search and lock detector on the registers before this edge
        freq_write = write is not None and write[0] == FREQ
        self._sequence(count, schedule_synced, word_sent, delivered, loss_event, freq_write)

        # registers
        if write is not None:
            address, data = write
            if address == FREQ:
                ref.integer, ref.fraction = saturate_word((data >> 20) & 0x1F, data & FRACTION_MASK)
            elif address == CTRL:
                ref.ctrl = data & CTRL_MASK

    def _settings(self):
        ref = self.ref
        integer, fraction = ref.integer, ref.fraction
        near = is_near_integer(fraction)
        if near and ref.state in CALIBRATION_WORD_STATES:
            integer, fraction = calibration_word(integer, fraction)
        return Settings(integer=integer, fraction=fraction, near=int(near), band=ref.band,
                        cal_enable=ref.field(1, 1), lms_step=ref.field(2, 2), coarse_override=ref.field(9, 1),
                        coarse_value=ref.field(10, 2), gain_preset=ref.field(12, 8),
                        bbtrim_override=ref.field(20, 1), bbtrim_value=ref.field(21, 7),
                        freq_written=ref.freq_written, move=int(ref.state == MOVE),
                        preset=int(ref.state == PRESET))

    def _sequence(self, count, schedule_synced, word_sent, delivered, loss_event, freq_write):
        ref = self.ref
        search, detector = ref.search, ref.detector
        state = ref.state
        enable = ref.field(0, 1)
        band_override = ref.field(4, 1)
        restart = freq_write and state not in (OFF, BIAS)

        # search and lock detector outputs
        window = (count - search.window_start) & COUNT_MASK
        step_end = state == SEARCH and search.timer == SEARCH_SETTLE + SEARCH_CYCLES - 1
        result_next = search.band if window <= SEARCH_CYCLES else search.result
        search_done = step_end and search.bit_index == 0
        search_top = search_done and result_next == 15
        compare_end = state == COMPARE and search.timer == SEARCH_SETTLE + COMPARE_CYCLES - 1
        compare_done = compare_end and search.upper

        difference = detector.difference
        drift = difference > ACQUIRE_LIMIT or difference < -ACQUIRE_LIMIT
        window_offset = _signed10(difference - detector.window_reference)
        window_pass = (state == LOCKWAIT and abs(window_offset) <= LOCK_TOLERANCE
                       and detector.window_count == LOCK_WINDOW - 1)
        lock_offset = _signed10(difference - detector.difference_locked)
        checking = state == LOCKED and ref.lock
        loss = checking and (abs(lock_offset) >= LOSS_LIMIT
                             or (lock_offset != 0 and detector.slip_count == SLIP_CYCLES - 1))

        # a loss in lock, and a drift or a lock window that never holds before lock
        lost = checking and (loss or loss_event)
        timed_out = state == LOCKWAIT and not window_pass and ref.timer >= LOCK_LIMIT_CYCLES - 1
        retry = state in CLOSED_STATES and (drift or timed_out)

        # next state
        next_state, timer = state, (ref.timer + 1) & TIMER_MASK
        retries = ref.retries
        search_start = band_load = close = window_begin = False
        band_step = 0
        lock_set = lock_clear = fail_set = False
        if not enable:
            next_state, timer = OFF, 0
        elif restart or lost or (state == BIAS and ref.timer == BIAS_CYCLES - 1):
            lock_clear = lost
            timer, retries = 0, 0
            if band_override:
                band_load = True
                next_state = PRESET
            else:
                search_start = True
                next_state = SEARCH
        elif retry and ref.retries == MAX_RETRIES:
            next_state, fail_set = FAIL, True
        elif retry:
            # the band steps in the drift's direction, and stays after a timeout with D at zero
            retries = ref.retries + 1
            band_step = (difference > 0) - (difference < 0)
            next_state, timer = PRESET, 0
        elif state == OFF:
            next_state, timer = BIAS, 0
        elif state == SEARCH:
            if search_top:
                next_state, timer = PRESET, 0
            elif search_done:
                next_state = COMPARE
        elif state == COMPARE:
            if compare_done:
                next_state, timer = PRESET, 0
        elif state == PRESET:
            # vctrl's 128 cycles after a band retry, then the settings that carry the presets
            if (ref.retries == 0 or ref.timer >= RETRY_PRESET_CYCLES - 1) and delivered:
                next_state, timer, close = ACQUIRE, 0, True
            elif ref.timer == PRESET_LIMIT_CYCLES - 1:
                next_state, fail_set = FAIL, True
        elif state == ACQUIRE:
            if ref.timer == ACQUIRE_CYCLES - 1:
                next_state = CAL
        elif state == CAL:
            if schedule_synced:
                near = is_near_integer(ref.fraction)
                next_state, timer = (MOVE if near else LOCKWAIT), 0
                window_begin = not near
        elif state == MOVE:
            if not word_sent:
                timer = ref.timer
            elif ref.timer == MOVE_CYCLES - 1:
                next_state, timer, window_begin = LOCKWAIT, 0, True
        elif state == LOCKWAIT:
            if window_pass and not loss_event:
                next_state, lock_set = LOCKED, True

        # band register and search counters
        self._search_edge(count, window, step_end, result_next, search_start, band_load, band_step)

        # edge counter and lock window
        if close:
            detector.difference = 0
        elif state >= ACQUIRE:
            detector.difference = _signed10(difference + 1 - ((count - detector.count_previous) & COUNT_MASK))
        detector.count_previous = count
        if window_begin:
            detector.window_reference = difference
            detector.window_count = 0
        elif state == LOCKWAIT:
            if abs(window_offset) > LOCK_TOLERANCE:
                detector.window_reference = difference
                detector.window_count = 0
            elif detector.window_count == LOCK_WINDOW - 1:
                detector.difference_locked = difference
                detector.slip_count = 0
            else:
                detector.window_count += 1
        if checking:
            detector.slip_count = (detector.slip_count + 1) % SLIP_CYCLES if lock_offset != 0 else 0

        # sequencer registers
        if not enable or restart or lock_clear or loss_event:
            ref.lock = 0
        elif lock_set:
            ref.lock = 1
        if ref.ring_bypass:
            if ref.bypass_timer == BYPASS_RELEASE_CYCLES - 1:
                ref.ring_bypass = 0
            ref.bypass_timer = (ref.bypass_timer + 1) & 0xFF
        if freq_write:
            ref.loss_of_lock = 0
            ref.search_fail = 0
        else:
            if lost:
                ref.loss_of_lock = 1
            if fail_set:
                ref.search_fail = 1
        if freq_write:
            ref.freq_written = 1
        elif next_state == CAL and state != CAL:
            ref.freq_written = 0
        ref.state, ref.timer, ref.retries = next_state, timer, retries

    def _search_edge(self, count, window, step_end, result_next, start, load, band_step):
        ref = self.ref
        search = ref.search
        state = ref.state
        if start:
            search.band, search.result, search.bit_index, search.timer = 8, 0, 3, 0
        elif load:
            search.band = ref.field(5, 4)
        elif band_step:
            search.band = _clamp(search.band + band_step, 0, 15)
        elif state in (SEARCH, COMPARE):
            timer = search.timer
            search.timer = (timer + 1) & 0x1FF
            if timer == SEARCH_SETTLE - 1:
                search.window_start = count
            if step_end:
                search.timer = 0
                search.result = result_next
                if search.bit_index == 0:
                    search.band = result_next
                    search.upper = 0
                else:
                    search.band = result_next | 1 << (search.bit_index - 1)
                    search.bit_index -= 1
            if state == COMPARE and timer == SEARCH_SETTLE + COMPARE_CYCLES - 1:
                search.timer = 0
                if not search.upper:
                    search.lower_count = window
                    search.upper = 1
                    search.band = search.result + 1
                else:
                    nearer = abs(window - COMPARE_CYCLES) < abs(search.lower_count - COMPARE_CYCLES)
                    search.band = search.result + 1 if nearer else search.result

    # div_clk domain

    def _div_edge(self, view, bb_early):
        div = self.div
        if not self.rst_n:
            return
        if not div.running:
            div.reset_sync = [1, div.reset_sync[0]]
            return
        settings_request, settings_held, cal_level, tracking_level, toggle, snapshot_ack = view

        # synchronizer outputs before this edge, then the shift
        settings_new = div.settings_request_sync[1] != div.settings_ack
        calibrate = div.cal_sync[1]
        track = div.tracking_sync[1]
        toggled = div.toggle_sync[1] != div.toggle_previous
        snapshot_idle = div.snapshot_ack_sync[1] == div.snapshot_request
        div.settings_request_sync = [settings_request, div.settings_request_sync[0]]
        div.cal_sync = [cal_level, div.cal_sync[0]]
        div.tracking_sync = [tracking_level, div.tracking_sync[0]]
        div.toggle_previous = div.toggle_sync[1]
        div.toggle_sync = [toggle, div.toggle_sync[0]]
        div.snapshot_ack_sync = [snapshot_ack, div.snapshot_ack_sync[0]]

        # status snapshot to ref_clk, from the registers before this edge
        if snapshot_idle:
            div.snapshot = Snapshot(div.gain, div.coarse, div.bbtrim, div.cal_done, div.cal_error)
            div.snapshot_request ^= 1

        self._watch_reference(toggled)
        div.gray = to_gray((from_gray(div.gray) + 1) & COUNT_MASK)

        # calibration, offset loop and modulator on the registers before this edge
        settings = div.settings
        start, update, fast_start = self._calibrate(settings, bb_early, calibrate, track)
        self._offset_loop(settings, bb_early, start, update, fast_start)
        div.cal_previous = calibrate
        div.judged_previous = div.judged
        div.judged = div.accumulator
        if settings.fraction == 0:
            div.accumulator, div.carry = 0, 0
        else:
            total = div.accumulator + settings.fraction
            div.accumulator, div.carry = total & FRACTION_MASK, total >> 20

        # settings from ref_clk
        if settings_new:
            div.settings = settings_held
            div.settings_ack ^= 1

    def _watch_reference(self, toggled):
        """ref_lost after REF_LOST_CYCLES div_clk edges without a reference toggle, cleared after as many toggles."""
        div = self.div
        if toggled:
            div.quiet = 0
            if div.ref_lost:
                div.changes += 1
                if div.changes == REF_LOST_CYCLES:
                    div.ref_lost, div.changes = 0, 0
        elif div.quiet != REF_LOST_CYCLES:
            div.quiet += 1
            if div.quiet == REF_LOST_CYCLES and not div.ref_lost:
                div.ref_lost = 1
                div.loss_toggle ^= 1
                div.changes = 0

    def _calibrate(self, settings, bb_early, calibrate, track):
        """Sign-LMS on G, the step schedule, coarse moves and the calibration flags; returns (start,
        update) for the offset loop."""
        div = self.div
        start = calibrate and not div.cal_previous
        calibrating = calibrate and div.cal_previous and not div.schedule_done
        tracking = track and not calibrate
        update = (calibrating or tracking) and settings.cal_enable
        column = min(settings.integer - 16, 4)
        trim_fast = not settings.bbtrim_override and div.fast_updates != FAST_TRIM_UPDATES

        # judged value, its sign and the both-signs gate
        sign = div.judged >> 19
        jump = abs(div.judged - div.judged_previous) >= HALF
        low_age = 0 if not sign else min(div.low_age + 1, SINCE_SATURATED)
        high_age = 0 if sign else min(div.high_age + 1, SINCE_SATURATED)
        both_signs = low_age < SINCE_SATURATED and high_age < SINCE_SATURATED
        fraction_zero = settings.fraction == 0
        gate = jump if tracking and settings.near else both_signs
        enabled = update and not trim_fast and not fraction_zero and gate
        counted = calibrating and (enabled or (update and not trim_fast and fraction_zero))

        # sign-LMS step and clamps
        if tracking:
            step = TRACK_COARSE_STEP if div.coarse_updates else 1 << settings.lms_step
        else:
            step = GEAR_B_STEP if div.gear_b else GEAR_A_STEP if div.second_pass else GEAR_A_FIRST_STEP
        rise = 1 if bb_early == sign else 0
        total = div.gain + step if rise else div.gain - step
        over, under = total > G_MAX, total < G_MIN
        gain_after = _clamp(total, G_MIN, G_MAX) if enabled else div.gain

        # directions of gear A's last updates and of gear B, this update included
        gear_a_update = calibrating and enabled and not div.gear_b
        window_mask = (1 << GEAR_A_WINDOW) - 1
        if gear_a_update:
            leaving = div.directions >> (GEAR_A_WINDOW - 1)
            directions = (div.directions << 1 | rise) & window_mask
            window_raises = div.window_raises + rise - leaving
        else:
            directions, window_raises = div.directions, div.window_raises
        gear_b_raises = div.gear_b_raises + (rise if calibrating and enabled and div.gear_b else 0)
        count = div.gear_count + 1
        window_balanced = GEAR_A_SHARE <= window_raises <= GEAR_A_WINDOW - GEAR_A_SHARE
        gear_b_balanced = GEAR_B_SHARE <= gear_b_raises <= GEAR_B_UPDATES - GEAR_B_SHARE

        # coarse moves, on a clamp or outside the drift window after a converged gear B
        moves_left = div.coarse_moves != MAX_COARSE_MOVES
        clamp_move = (calibrating and enabled and moves_left and div.clamp_run >= CLAMP_MOVE_UPDATES - 1
                      and ((over and div.coarse != 3) or (under and div.coarse != 0)))
        gear_a = counted and not clamp_move and not div.gear_b
        minimum = GEAR_A_MIN_UPDATES if div.second_pass else GEAR_A_FIRST_MIN_UPDATES
        gear_a_done = gear_a and count >= minimum and (fraction_zero or window_balanced)
        gear_a_stuck = gear_a and not gear_a_done and count == GEAR_A_MAX_UPDATES
        gear_b_done = counted and not clamp_move and div.gear_b and count == GEAR_B_UPDATES
        converged = gear_b_done and (fraction_zero or gear_b_balanced)
        restart = (gear_a_stuck or (gear_b_done and not converged)) and div.restarts != MAX_RESTARTS
        window_high, window_low = gain_after > DRIFT_HIGH, gain_after < DRIFT_LOW
        window_move = (converged and not fraction_zero and moves_left
                       and ((window_high and div.coarse != 3) or (window_low and div.coarse != 0)))
        schedule_end = (gear_a_stuck or gear_b_done) and not restart and not window_move
        move = clamp_move or window_move
        move_up = over if clamp_move else window_high
        coarse_moved = div.coarse + (1 if move_up else -1)
        gain_next = preset_gain(self.gain_table[coarse_moved][column]) if move else gain_after
        at_clamp = gain_next in (G_MIN, G_MAX)
        clamp_run = min(div.clamp_run + 1, CLAMP_ERROR_UPDATES) if at_clamp else 0

        fast_start = gear_a_done and not div.second_pass and not settings.bbtrim_override
        if start:
            div.coarse_moves = div.restarts = 0
            div.gear_b = div.gear_count = div.gear_b_raises = 0
            div.second_pass = 0
            div.low_age = div.high_age = SINCE_SATURATED
            div.clamp_run = 0
            div.schedule_done = 0 if settings.cal_enable else 1
            div.cal_done = 0
            div.coarse_updates = 0
        else:
            if not calibrate:
                div.schedule_done = 0
            elif calibrating and not settings.cal_enable:
                div.schedule_done = 1
            if update:
                div.low_age, div.high_age = low_age, high_age
            div.directions, div.window_raises = directions, window_raises
            if move or restart:
                if move:
                    div.coarse = coarse_moved
                    div.coarse_moves += 1
                else:
                    div.restarts += 1
                div.second_pass = div.gear_b = div.gear_count = div.gear_b_raises = 0
            elif gear_a_done:
                div.gear_b = div.second_pass
                div.second_pass = 1
                div.gear_count = div.gear_b_raises = 0
            elif counted:
                div.gear_count = count
                div.gear_b_raises = gear_b_raises
            div.gain = gain_next
            if schedule_end:
                div.schedule_done = 1
                div.cal_done = 1 if fraction_zero or (converged and gain_after not in (G_MIN, G_MAX)) else 0
            if enabled:
                div.clamp_run = clamp_run
                if clamp_run == CLAMP_ERROR_UPDATES:
                    div.cal_error = 1
            if enabled and tracking and div.coarse_updates:
                div.coarse_updates -= 1

        self._rescale(settings)

        # presets, ahead of any update at the same edge
        if settings.preset:
            coarse = settings.coarse_value if settings.coarse_override else self.coarse_table[settings.band][column]
            div.coarse = coarse
            div.gain = preset_gain(settings.gain_preset or self.gain_table[coarse][column])

        # A FREQ write holds the flags at zero until the next calibration starts.
        if settings.freq_written:
            div.cal_done = div.cal_error = div.clamp_run = 0
        return start, update, fast_start

    def _rescale(self, settings):
        """The move's rescaling of G: nine div_clk edges of a restoring division after the move flag
        is first held, then G moves by half of one more than the quotient, as the RTL computes it."""
        div = self.div
        word = (settings.integer << 20) + settings.fraction
        moving_before, div.moving_previous = div.moving_previous, settings.move
        if settings.move and not moving_before and settings.cal_enable:
            div.scaling, div.scale_count = 1, 0
            div.scale_remainder, div.scale_quotient = div.gain << 9, 0
        elif div.scaling and not settings.move:
            div.scaling = 0
        elif div.scaling:
            doubled = div.scale_remainder << 1
            bit = 1 if doubled >= word else 0
            quotient = div.scale_quotient << 1 | bit
            if div.scale_count == SCALE_STEPS - 1:
                div.scaling = 0
                div.gain = _step_gain(div.gain, (quotient + 1) >> 1, word + CALIBRATION_OFFSET <= WORD_MAX)
                div.coarse_updates = TRACK_COARSE_UPDATES
            div.scale_count += 1
            div.scale_remainder = doubled - word if bit else doubled
            div.scale_quotient = quotient & 0xFF

    def _offset_loop(self, settings, bb_early, start, update, fast_start):
        div = self.div
        if start:
            div.bbtrim = settings.bbtrim_value if settings.bbtrim_override else RESET_BBTRIM
            div.fast_updates, div.trim_count = FAST_TRIM_UPDATES, 0
        elif settings.bbtrim_override:
            div.bbtrim = settings.bbtrim_value
        elif update:
            if div.fast_updates != FAST_TRIM_UPDATES:
                div.fast_updates += 1
                div.bbtrim = _clamp(div.bbtrim + (-1 if bb_early else 1), 0, 127)
            else:
                count = div.trim_count + (1 if bb_early else -1)
                if count == TRIM_COUNT_LIMIT:
                    div.bbtrim, count = _clamp(div.bbtrim - 1, 0, 127), 0
                elif count == -TRIM_COUNT_LIMIT:
                    div.bbtrim, count = _clamp(div.bbtrim + 1, 0, 127), 0
                div.trim_count = count
        if fast_start:
            div.fast_updates = 0

    # outputs

    def outputs(self):
        div, ref = self.div, self.ref
        return {
            "p": (div.settings.integer - 16 + div.carry) & 0xF,
            "code": dtc_code(div.gain, div.accumulator),
            "coarse": div.coarse,
            "bbtrim": div.bbtrim,
            "band": ref.band,
            "pump_enable": 0 if ref.state in HOLD_STATES else 1,
            "hold": 1 if ref.state in HOLD_STATES else 0,
            "ring_bypass": ref.ring_bypass,
            "lock": ref.lock & (div.ref_lost ^ 1),
        }

    def read(self, address):
        """reg_rdata for reg_addr, combinational."""
        ref = self.ref
        snapshot = ref.snapshot
        if address == FREQ:
            return (ref.integer << 20) | ref.fraction
        if address == CTRL:
            return ref.ctrl
        if address == STATUS:
            lock = ref.lock & (ref.ref_lost_sync[1] ^ 1)
            fresh = ref.freq_written ^ 1
            return (lock | ref.loss_of_lock << 1 | (snapshot.cal_done & fresh) << 2
                    | (snapshot.cal_error & fresh) << 3 | ref.search_fail << 4 | ref.band << 5
                    | snapshot.coarse << 9 | snapshot.bbtrim << 11 | (snapshot.gain >> 8) << 18
                    | ref.state << 26 | ref.retries << 30)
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
