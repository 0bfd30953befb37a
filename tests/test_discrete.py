"""Spur measurement on known records, and the closed loop of plant and control reference at tt."""

from pathlib import Path

import numpy as np
import pytest

from model import control, discrete
from model.control import read_tables
from tests.cases.tt_parameters import parameters as tt_parameters

TABLES = Path(__file__).resolve().parent / "cases" / "rawtide_tables.svh"
F_REF = 50e6
RECORD = 4096


@pytest.fixture(scope="module")
def tables():
    return read_tables(TABLES)


@pytest.fixture(scope="module")
def parameters():
    return tt_parameters()


# spur measurement

def test_sine_spur_level_and_offset():
    index = np.arange(RECORD)
    errors = 10e-12 * np.sin(2 * np.pi * 7 * index / RECORD + 0.3)
    level, offset = discrete.worst_spur(errors, F_REF, 1e9)
    # the plan's rule: 10 ps at 1.0 GHz is -30 dBc
    assert level == pytest.approx(discrete.spur_dbc_rule(10e-12, 1e9), abs=0.01)
    assert level == pytest.approx(-30.06, abs=0.01)
    assert offset == pytest.approx(7 * F_REF / RECORD)


def test_spur_factor_of_two():
    index = np.arange(RECORD)
    small = 5e-12 * np.cos(2 * np.pi * 40 * index / RECORD)
    large = 10e-12 * np.cos(2 * np.pi * 40 * index / RECORD)
    assert discrete.worst_spur(large, F_REF, 1e9)[0] - discrete.worst_spur(small, F_REF, 1e9)[0] == \
        pytest.approx(6.02, abs=0.01)
    assert discrete.worst_spur(small, F_REF, 2e9)[0] - discrete.worst_spur(small, F_REF, 1e9)[0] == \
        pytest.approx(6.02, abs=0.01)


def test_sawtooth_fundamental():
    """A sawtooth of peak-to-peak P has a fundamental of amplitude P / pi."""
    period = 256
    index = np.arange(RECORD)
    errors = 20e-12 * ((index % period) / period - 0.5)
    level, offset = discrete.worst_spur(errors, F_REF, 912.5e6)
    assert offset == pytest.approx(F_REF / period)
    assert level == pytest.approx(discrete.spur_dbc_rule(20e-12 / np.pi, 912.5e6), abs=0.05)


def test_worst_of_two_tones_in_both_orders():
    index = np.arange(RECORD)
    for first, second in ((3e-12, 8e-12), (8e-12, 3e-12)):
        errors = first * np.sin(2 * np.pi * 11 * index / RECORD) + second * np.sin(2 * np.pi * 300 * index / RECORD)
        level, offset = discrete.worst_spur(errors, F_REF, 1e9)
        assert offset == pytest.approx((11 if first > second else 300) * F_REF / RECORD)
        assert level == pytest.approx(discrete.spur_dbc_rule(8e-12, 1e9), abs=0.01)


@pytest.mark.parametrize("record, f_out", [
    (np.array([1e-12, np.nan] * 32), 1e9),
    (np.zeros(8), 1e9),
    (np.zeros((64, 2)), 1e9),
    (np.zeros(64), 0.0),
])
def test_spur_bad_input_fails(record, f_out):
    with pytest.raises(ValueError):
        discrete.worst_spur(record, F_REF, f_out)


# closed loop

def divider_frequency(loop, cycles=201):
    times = np.array(loop.plant.div_times[-cycles:])
    return (times.size - 1) / (times[-1] - times[0])


@pytest.mark.parametrize("word", [(16, 0), (18, 1 << 18), (20, 0)])
def test_locks_at_word(parameters, tables, word):
    loop = discrete.start(parameters, word, tables=tables)
    when = loop.run_until_locked(4000)
    assert 25e-6 < when < 40e-6
    loop.run_cycles(600)
    assert loop.control.ref.lock
    # divider edges at the reference rate once the loop has settled, and the output at N.F times it
    assert divider_frequency(loop) == pytest.approx(F_REF, rel=1e-6)
    ring = np.array(loop.plant.div_counts[-201:])
    output = (ring[-1] - ring[0]) / (loop.plant.div_times[-1] - loop.plant.div_times[-201])
    assert output == pytest.approx(F_REF * discrete.ratio(word), rel=1e-6)
    assert loop.control.div.cal_done == 1


def test_lock_time_worst_is_near_integer(parameters, tables):
    """18 + 2^-20 takes MOVE's 121 cycles (2.42 us) more than 18.25, and a few of calibration."""
    worst, times = discrete.lock_time_worst(parameters, tables=tables)
    assert worst == times.max() == times[1]
    assert times[1] - times[0] == pytest.approx(2.5e-6, abs=0.3e-6)


def test_lock_time_reports_no_lock(parameters, tables):
    with pytest.raises(discrete.LoopError):
        discrete.lock_time(parameters, (18, 1 << 18), cycle_limit=1000, tables=tables)


def test_fractional_spur_sweep(parameters, tables):
    """A coherent word's spurs fall on whole bins of the record, and 18 + 2^-20's on multiples of
    50 MHz / 2^20, the rate at which its pattern repeats."""
    words = ((18, 1024 * 256), (19, (RECORD - 3) * 256), (18, 1))
    worst, levels, offsets = discrete.fractional_spurs(parameters, words, settle_cycles=300, tables=tables)
    assert worst == levels.max()
    bins = offsets / (F_REF / np.array([RECORD, RECORD, 1 << 20]))
    assert np.allclose(bins, np.round(bins)) and np.all(bins >= 1)
    assert np.all(levels < -30)


def test_sweep_holds_near_integer_words_on_both_sides_of_every_integer():
    words = set(discrete.SPUR_WORDS)
    assert len(words) == len(discrete.SPUR_WORDS) >= 20
    for integer in range(16, 20):
        assert (integer, 3 * 256) in words and (integer, 1) in words
        assert (integer, (RECORD - 3) * 256) in words
    assert (19, (1 << 20) - 1) in words
    assert sum(1 for _, fraction in words if abs(fraction - (1 << 19)) < 1 << 12) >= 3


@pytest.mark.parametrize("fraction, period", [(1, 1 << 20), ((1 << 20) - 1, 1 << 20), (3 * 256, 4096),
                                              (1 << 18, 4), (0, 1)])
def test_pattern_period(fraction, period):
    assert discrete.pattern_period(fraction) == period


class StillPlant:
    """A plant whose DTC is exactly linear: 10 ps a code from 1 ns."""

    def __init__(self, word, scale=1.0):
        self.parameters = type("P", (), {"f_ref_hz": F_REF})()
        self.dtc_delay = np.tile(1e-9 + 10e-12 * np.arange(128), (4, 1))
        self.dtc_gain_scale = scale


def test_static_errors_of_an_exact_gain_are_the_quantization():
    """G of one period leaves only the rounding of the code, under half a code either way; G 2 %
    short leaves a sawtooth of 2 % of a period."""
    word = (20, 1)
    period = 1 / (F_REF * 20)
    exact = round(period / 10e-12 * 256)
    values = np.arange(0, 1 << 20, 97)
    quantized = discrete.static_errors(StillPlant(word), word, 2, exact, values)
    assert np.ptp(quantized) < 10.5e-12 and np.ptp(quantized) > 9e-12
    short = discrete.static_errors(StillPlant(word), word, 2, round(exact * 0.98), values)
    assert np.ptp(short) == pytest.approx(0.02 * period, abs=11e-12)
    # with G short the code falls short by more as (1 - a) grows, so the error is lowest just after a wrap
    assert short[1] < short[-1]


def test_closed_loop_response_passes_low_and_cuts_high(parameters):
    response = discrete.closed_loop_response(parameters, 8, 0.85, (18, 1 << 18))
    assert response(np.array([1e3]))[0] == pytest.approx(1, abs=1e-3)
    assert response(np.array([20e6]))[0] < 0.1


def test_slow_word_needs_its_record_to_follow_the_residual(parameters, tables):
    """The whole-period figure of a slow word stands only when the loop's own record follows the
    DTC's residual. Edges moved 5 ps in half the record break that, and an accumulator record out
    of step with the divider edges is refused."""
    word = (18, 1)
    loop = discrete.start(parameters, word, tables=tables)
    loop.run_until_locked(4000)
    loop.run_cycles(300)
    first = len(loop.plant.div_times)
    loop.run_cycles(RECORD + 2)
    level, offset = discrete.slow_word_spur(loop, word, first, RECORD)
    assert level < -30 and offset >= F_REF / (1 << 20)
    times = list(loop.plant.div_times)
    for index in range(first, first + RECORD // 2):
        loop.plant.div_times[index] += 5e-12
    with pytest.raises(discrete.LoopError, match="rms from the DTC"):
        discrete.slow_word_spur(loop, word, first, RECORD)
    loop.plant.div_times[:] = times
    loop.accumulators.pop()
    with pytest.raises(discrete.LoopError, match="out of step"):
        discrete.slow_word_spur(loop, word, first, RECORD)


def test_spur_sweep_sees_an_uncalibrated_dtc(parameters, tables):
    """G held at a preset 20 % low leaves the sawtooth's residue, which the sweep must see."""
    word = (18, 64 * 256)
    uncalibrated = control.RESET_CTRL & ~2 | 76 << 12
    loop = discrete.start(parameters, word, tables=tables)
    loop.write(control.CTRL, uncalibrated)
    loop.run_until_locked(4000)
    loop.run_cycles(300)
    first = len(loop.plant.div_times)
    loop.run_cycles(RECORD + 2)
    errors = discrete.output_errors(loop.plant, word, first, RECORD)
    level, offset = discrete.worst_spur(errors, F_REF, F_REF * discrete.ratio(word))
    assert loop.control.gain == 76 << 8
    assert level > -30
    assert offset == pytest.approx(64 * F_REF / RECORD)


def test_phase_step_response(parameters, tables):
    response = discrete.phase_step_response(parameters, cycles=140, tables=tables)
    assert response.shape == (140,)
    assert response[0] == pytest.approx(-200e-12, abs=15e-12)
    assert np.abs(response[-40:]).max() < 40e-12
    assert response.max() > 0
