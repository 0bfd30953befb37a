"""Closed loop of the plant and the control reference: lock time, fractional spurs and the phase-step response."""

import math

import numpy as np

from model import continuous, control
from model.control import Control
from model.plant import DIV_RISE, REF_RISE, Plant

TYPICAL_WORD = (18, 1 << 18)
NEAR_INTEGER_WORD = (18, 1)

# Spur sweep. Fractions j * 2^20 / SPUR_RECORD repeat within one record, so their spurs fall on
# whole bins: the ten first words, 3/4096 above and below every integer from 16 to 20, and two
# near 1/2. The words 2^-20 from an integer repeat only every 2^20 cycles (21 ms), and are
# measured from one whole period of the DTC's residual (slow_word_spur).
SPUR_RECORD = 4096
RECORD_STEP = control.FULL_SCALE // SPUR_RECORD
SPUR_WORDS = (
    (16, 3 * RECORD_STEP), (16, 1365 * RECORD_STEP), (17, 61 * RECORD_STEP), (17, 2048 * RECORD_STEP),
    (18, 1024 * RECORD_STEP), (18, 2731 * RECORD_STEP), (19, 200 * RECORD_STEP), (19, 3500 * RECORD_STEP),
    (19, (SPUR_RECORD - 3) * RECORD_STEP), (16, (SPUR_RECORD - 61) * RECORD_STEP),
    (17, 3 * RECORD_STEP), (18, 3 * RECORD_STEP), (19, 3 * RECORD_STEP),
    (16, (SPUR_RECORD - 3) * RECORD_STEP), (17, (SPUR_RECORD - 3) * RECORD_STEP),
    (18, (SPUR_RECORD - 3) * RECORD_STEP),
    (16, 2045 * RECORD_STEP), (18, 2051 * RECORD_STEP),
    (16, 1), (17, 1), (18, 1), (19, 1), (19, control.FULL_SCALE - 1),
)
# Bins below this hold the window's own leakage of the mean and of any slow settling.
FIRST_SPUR_BIN = 3
# The loop's own record of a slow word must follow the DTC's residual at its accumulator values
# within this, rms, for the whole period's residual to stand for the output.
STATIC_AGREEMENT_S = 1e-12


class LoopError(RuntimeError):
    """The loop did not reach the state a measurement needs."""


def word_register(word):
    integer, fraction = word
    return (integer << 20) | fraction


def ratio(word):
    integer, fraction = word
    return integer + fraction / control.FULL_SCALE


class Loop:
    """The plant closed around the control reference, one edge at a time."""

    def __init__(self, parameters, seed=1, tables=None):
        self.parameters = parameters
        self.plant = Plant(parameters, seed=seed)
        self.control = Control(tables)
        self.plant.drive(self.control.outputs())
        self.writes = []
        self.ref_edges = 0
        self.lock_times = []
        # the accumulator after the add at each divider edge, in step with plant.div_times
        self.accumulators = []

    def write(self, address, data):
        """A register write at the next ref_clk edge (queued behind earlier ones, one an edge)."""
        self.writes.append((address, data))

    def step(self):
        plant, logic = self.plant, self.control
        event = plant.advance()
        if event.kind == REF_RISE:
            write = self.writes.pop(0) if self.writes and logic.ref.running else None
            locked_before = logic.ref.lock
            logic.clock(ref=True, write=write)
            self.ref_edges += 1
            if logic.ref.lock and not locked_before:
                self.lock_times.append(event.time)
        elif event.kind == DIV_RISE:
            logic.clock(div=True, bb_early=plant.bb_early)
            self.accumulators.append(logic.div.accumulator)
        plant.drive(logic.outputs())
        return event

    def run_cycles(self, cycles):
        stop = self.ref_edges + cycles
        while self.ref_edges < stop:
            self.step()

    def run_until_locked(self, cycle_limit):
        """Runs until lock is asserted and returns its time, or raises after cycle_limit reference cycles."""
        stop = self.ref_edges + cycle_limit
        count = len(self.lock_times)
        while len(self.lock_times) == count:
            if self.ref_edges >= stop:
                state = control.STATE_NAMES[self.control.state]
                raise LoopError(f"no lock within {cycle_limit} reference cycles (sequencer in {state})")
            self.step()
        return self.lock_times[-1]


def start(parameters, word, seed=1, tables=None):
    loop = Loop(parameters, seed=seed, tables=tables)
    if word != (control.RESET_INTEGER, control.RESET_FRACTION):
        loop.write(control.FREQ, word_register(word))
    return loop


# lock time

def lock_time(parameters, word, seed=1, cycle_limit=4000, tables=None):
    """Seconds from power-up (bias start-up, search, calibration) to the lock flag at word (N, F)."""
    loop = start(parameters, word, seed, tables)
    return loop.run_until_locked(cycle_limit)


def lock_time_worst(parameters, words=(TYPICAL_WORD, NEAR_INTEGER_WORD), seed=1, cycle_limit=4000, tables=None):
    """Worst lock time over words, with each word's time in the order given."""
    times = np.array([lock_time(parameters, word, seed, cycle_limit, tables) for word in words])
    return float(times.max()), times


# spurs

def spur_spectrum(errors_s, f_ref_hz, f_out_hz):
    """Spur level (dBc at f_out_hz) and offset of every bin of a periodic Hann-windowed record.

    errors_s is the output's timing error at the reference rate over a whole number of periods of
    its pattern. A tone of amplitude A seconds reads 20 log10(pi f_out A).
    """
    errors = np.asarray(errors_s, dtype=float)
    if errors.ndim != 1 or errors.size < 16:
        raise ValueError("spur record must be one-dimensional with at least 16 samples")
    if not np.all(np.isfinite(errors)):
        raise ValueError("spur record holds a value that is not a number")
    if not (f_ref_hz > 0 and f_out_hz > 0):
        raise ValueError("frequencies must be positive")
    length = errors.size
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(length) / length)
    spectrum = np.fft.rfft((errors - errors.mean()) * window)
    amplitude = 2 * np.abs(spectrum) / window.sum()
    with np.errstate(divide="ignore"):
        levels = 20 * np.log10(np.pi * f_out_hz * amplitude)
    offsets = np.arange(spectrum.size) * f_ref_hz / length
    return levels, offsets


def worst_spur(errors_s, f_ref_hz, f_out_hz, first_bin=FIRST_SPUR_BIN):
    levels, offsets = spur_spectrum(errors_s, f_ref_hz, f_out_hz)
    if levels.size <= first_bin:
        raise ValueError("spur record too short for its first bin")
    index = first_bin + int(np.argmax(levels[first_bin:]))
    return float(levels[index]), float(offsets[index])


def output_errors(plant, word, first, count):
    """Divider edges first to first + count: edge time less its ring cycle count at the ideal period."""
    times = np.array(plant.div_times[first:first + count])
    counts = np.array(plant.div_counts[first:first + count], dtype=float)
    if times.size != count:
        raise LoopError(f"only {times.size} divider edges of {count} recorded")
    period = 1 / (plant.parameters.f_ref_hz * ratio(word))
    errors = times - counts * period
    return errors - errors.mean()


def pattern_period(fraction):
    """Reference cycles in which the modulator's pattern at this fraction repeats."""
    return control.FULL_SCALE // math.gcd(fraction, control.FULL_SCALE)


def static_errors(plant, word, coarse, gain, accumulators):
    """The DTC's residual at each accumulator value: the delay of the code that G and the value
    give, less (1 - a) output periods, mean removed. Where the loop follows the pattern, this is the
    timing error of the divider edge after the one whose add left the value."""
    values = np.asarray(accumulators, dtype=np.int64)
    codes = np.minimum((gain * (control.FULL_SCALE - values) + (1 << 27)) >> 28, 127)
    delays = plant.dtc_delay[coarse]
    delays = delays[0] + plant.dtc_gain_scale * (delays[codes] - delays[0])
    period = 1 / (plant.parameters.f_ref_hz * ratio(word))
    errors = delays - (1 - values / control.FULL_SCALE) * period
    return errors - errors.mean()


def closed_loop_response(parameters, band, vtune, word):
    """|H(f)| from the reference's phase to the output's, at the lock point, from the filter's ladder
    and the ring's gain there."""
    icp = (parameters.icp_up_a + parameters.icp_dn_a) / 2
    kvco = parameters.kvco_hz_per_v(band, vtune)
    transimpedance = continuous.ladder(parameters.r1_ohm, parameters.c1_f, parameters.c2_f,
                                       parameters.r3_ohm, parameters.c3_f)

    def response(frequency_hz):
        gain = continuous.open_loop_gain(frequency_hz, icp, kvco, ratio(word), transimpedance, parameters.f_ref_hz)
        return np.abs(gain / (1 + gain))
    return response


def slow_word_spur(loop, word, first, record):
    """Worst spur and offset of a word whose pattern outlasts the record, from one whole period.

    A pattern this slow lies almost wholly inside the loop's bandwidth, where the output follows the
    DTC's residual, so we take the residual at every accumulator value of a period from the coarse
    setting and G that the loop holds, shape it by the closed loop, and read its spurs coherently.
    The loop's own record must first agree with the residual at the same accumulator values.
    """
    plant, logic = loop.plant, loop.control
    integer, fraction = word
    coarse, gain = logic.div.coarse, logic.div.gain
    if len(loop.accumulators) != len(plant.div_times):
        raise LoopError("the accumulator record is out of step with the divider edges")
    measured = output_errors(plant, word, first, record)
    expected = static_errors(plant, word, coarse, gain, loop.accumulators[first - 1:first - 1 + record])
    disagreement = float(np.sqrt(np.mean((measured - expected) ** 2)))
    if not disagreement <= STATIC_AGREEMENT_S:
        raise LoopError(f"word {word}: the loop's record is {disagreement * 1e12:.2f} ps rms from the DTC's "
                        f"residual, over the {STATIC_AGREEMENT_S * 1e12:g} ps that the whole-period figure needs")
    values = (loop.accumulators[-1] + fraction * np.arange(pattern_period(fraction), dtype=np.int64)) \
        % control.FULL_SCALE
    levels, offsets = spur_spectrum(static_errors(plant, word, coarse, gain, values),
                                    plant.parameters.f_ref_hz, plant.parameters.f_ref_hz * ratio(word))
    response = closed_loop_response(plant.parameters, plant.band, plant.vtune, word)
    with np.errstate(divide="ignore"):
        levels = levels[1:] + 20 * np.log10(response(offsets[1:]))
    index = int(np.argmax(levels))
    return float(levels[index]), float(offsets[1:][index])


def fractional_spur(parameters, word, seed=1, settle_cycles=600, record=SPUR_RECORD, cycle_limit=4000,
                    tables=None):
    """Worst spur (dBc) and its offset (Hz) of one word, measured over record divider edges after lock,
    or over one whole period of the DTC's residual when the word's pattern outlasts the record."""
    loop = start(parameters, word, seed, tables)
    loop.run_until_locked(cycle_limit)
    loop.run_cycles(settle_cycles)
    first = len(loop.plant.div_times)
    loop.run_cycles(record + 2)
    if not loop.control.ref.lock:
        raise LoopError(f"word {word}: lock lost during the spur record")
    if pattern_period(word[1]) > record:
        return slow_word_spur(loop, word, first, record)
    errors = output_errors(loop.plant, word, first, record)
    return worst_spur(errors, parameters.f_ref_hz, parameters.f_ref_hz * ratio(word))


def fractional_spurs(parameters, words=SPUR_WORDS, seed=1, settle_cycles=600, record=SPUR_RECORD,
                     cycle_limit=4000, tables=None):
    """Worst spur over words (dBc), with each word's worst level and offset in the order given."""
    levels, offsets = [], []
    for word in words:
        level, offset = fractional_spur(parameters, word, seed, settle_cycles, record, cycle_limit, tables)
        levels.append(level)
        offsets.append(offset)
    levels = np.array(levels)
    return float(levels.max()), levels, np.array(offsets)


# phase step

def phase_step_response(parameters, word=TYPICAL_WORD, step_s=200e-12, cycles=140, seed=1, settle_cycles=300,
                        cycle_limit=4000, tables=None):
    """Detector error (divider edge less ref_dtc, seconds) of each reference cycle after the reference
    is moved step_s later, from lock at word. Element 0 is the first cycle after the step."""
    loop = start(parameters, word, seed, tables)
    loop.run_until_locked(cycle_limit)
    loop.run_cycles(settle_cycles)
    plant = loop.plant
    plant.reference.phase_step(step_s)
    stepped_at = plant.reference.next_rise
    loop.run_cycles(cycles + 2)
    times = np.array(plant.detector_times)
    errors = np.array(plant.detector_errors)
    after = errors[times >= stepped_at]
    if after.size < cycles:
        raise LoopError(f"only {after.size} detector cycles after the step")
    return after[:cycles]


def spur_dbc_rule(amplitude_s, f_out_hz):
    """The plan's rule of thumb: a periodic error of amplitude A gives 20 log10(pi f A) dBc."""
    return 20 * math.log10(math.pi * f_out_hz * amplitude_s)
