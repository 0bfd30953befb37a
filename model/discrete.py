"""Closed loop of the plant and the control reference: lock time, fractional spurs and the phase-step response."""

import math

import numpy as np

from model import control
from model.control import Control
from model.plant import DIV_RISE, REF_RISE, Plant

TYPICAL_WORD = (18, 1 << 18)
NEAR_INTEGER_WORD = (18, 1)

# Spur sweep: fractions j * 2^20 / SPUR_RECORD, so that every word's pattern repeats within one
# record and its spurs fall on whole bins. j = 3 and SPUR_RECORD - 3 are near-integer words.
SPUR_RECORD = 4096
SPUR_WORDS = (
    (16, 3 * 256), (16, 1365 * 256), (17, 61 * 256), (17, 2048 * 256),
    (18, 1024 * 256), (18, 2731 * 256), (19, 200 * 256), (19, 3500 * 256),
    (19, (SPUR_RECORD - 3) * 256), (16, (SPUR_RECORD - 61) * 256),
)
# Bins below this hold the window's own leakage of the mean and of any slow settling.
FIRST_SPUR_BIN = 3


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


def fractional_spur(parameters, word, seed=1, settle_cycles=600, record=SPUR_RECORD, cycle_limit=4000,
                    tables=None):
    """Worst spur (dBc) and its offset (Hz) of one word, measured over record divider edges after lock."""
    loop = start(parameters, word, seed, tables)
    loop.run_until_locked(cycle_limit)
    loop.run_cycles(settle_cycles)
    first = len(loop.plant.div_times)
    loop.run_cycles(record + 2)
    if not loop.control.ref.lock:
        raise LoopError(f"word {word}: lock lost during the spur record")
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
