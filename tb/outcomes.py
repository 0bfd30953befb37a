"""What the logic bench's cases expect, from the plant's parameters and the logic's tables."""

import math

import numpy as np

from model import continuous, control

FULL_SCALE = 1 << 20
DTC_CODES = 127
COARSE_SETTINGS = 4


def ratio(word):
    return word[0] + word[1] / FULL_SCALE


def word_for(frequency, f_ref):
    value = round(frequency / f_ref * FULL_SCALE)
    return value >> 20, value & (FULL_SCALE - 1)


def calibration_ratio(word):
    """The ratio that the logic calibrates a word at: plus or minus 1/8 for a near-integer word."""
    if control.is_near_integer(word[1]):
        return ratio(control.calibration_word(*word))
    return ratio(word)


def release_cycle(reset_edge):
    """The ref_clk edge at which the ring's bypass opens, counted like reset_edge, the edge at which
    the ref_clk domain leaves reset."""
    return reset_edge + control.BYPASS_RELEASE_CYCLES


def dtc_step(parameters, coarse):
    delays = np.asarray(parameters.dtc_delay_s, dtype=float)[coarse]
    return (delays[DTC_CODES] - delays[0]) / DTC_CODES


def codes_a_period(parameters, coarse, ratio_value, f_ref=None):
    """G for one output period at this coarse setting."""
    return 1 / ((f_ref or parameters.f_ref_hz) * ratio_value) / dtc_step(parameters, coarse)


def longest_coarse(parameters):
    return max(range(COARSE_SETTINGS), key=lambda coarse: dtc_step(parameters, coarse))


def longest_range(parameters):
    return dtc_step(parameters, longest_coarse(parameters)) * DTC_CODES


def unspanned_reference(parameters, ratio_value, margin):
    """A reference frequency that puts the output period at margin times the DTC's longest range."""
    return 1 / (ratio_value * margin * longest_range(parameters))


def search_band(parameters, ratio_value):
    """The band that the search is expected to keep: the nearest at the preset voltage."""
    preset = {band: parameters.ring_hz(band, parameters.vpreset_v) for band in parameters.band_curves}
    return continuous.search_band(preset, parameters.f_ref_hz * ratio_value)


def overlap_word(parameters, centre):
    """The word in the middle of the overlap of two neighbouring bands over 0.4 to 1.3 V, for the
    pair whose overlap lies nearest centre (Hz), and that pair."""
    best = None
    for band in sorted(parameters.band_curves)[:-1]:
        low = parameters.ring_hz(band + 1, 0.4)
        high = parameters.ring_hz(band, 1.3)
        if high <= low:
            continue
        middle = (low + high) / 2
        if best is None or abs(middle - centre) < abs(best[0] - centre):
            best = (middle, band)
    if best is None:
        raise ValueError("no two neighbouring bands overlap")
    return word_for(best[0], parameters.f_ref_hz), (best[1], best[1] + 1)


def leak_for_offset(parameters, offset):
    """Current drawn from vctrl that holds the divider edge offset later than ref_dtc in lock."""
    icp = (parameters.icp_up_a + parameters.icp_dn_a) / 2
    return offset * icp * parameters.f_ref_hz


def balanced_bbtrim(parameters, detector_error):
    """bbtrim at which the bbpd's decision point sits on the loop's lock point, unrounded."""
    return parameters.bbtrim_zero_code + (detector_error - parameters.bbpd_offset_s) / parameters.bbtrim_step_s


def fast_trim_spread(parameters):
    """rms dither of bbtrim about its balance in the offset loop's fast phase, in trim steps.

    x steps from the balance, an update moves bbtrim back with a net probability of 2 phi(0) x / sigma,
    for sigma the bbpd's jitter in steps, so the walk settles with a variance of sigma / (4 phi(0)).
    """
    if not parameters.bbtrim_step_s > 0 or not parameters.bbpd_jitter_s >= 0:
        raise ValueError("bbtrim step must be positive and bbpd jitter not negative")
    sigma = parameters.bbpd_jitter_s / parameters.bbtrim_step_s
    return math.sqrt(sigma * math.sqrt(2 * math.pi) / 4)


def jump_interval(fraction):
    """Reference cycles between the code's whole-period steps, where tracking updates G."""
    return FULL_SCALE / min(fraction, FULL_SCALE - fraction)


def tracking_cycles(fraction, codes, lms_step):
    """Reference cycles for tracking at a near-integer word to move G by codes."""
    return math.ceil(codes * 256 / (1 << lms_step)) * jump_interval(fraction)


def diverging_coarse(tables, band, integer):
    """The coarse setting at which calibration ends when every update raises G, by the logic's rules.

    Gear A's first pass never sees both directions, so each schedule runs until G has clamped at
    G_MAX for four updates in a row, which moves coarse up with a preset from the gain table while
    moves are left, or until the pass's cap, which restarts it while restarts are left. Restarts and
    moves are counted apart.
    """
    coarse_table, gain_table = tables
    column = min(integer - 16, 4)
    coarse = coarse_table[band][column]
    gain = control.preset_gain(gain_table[coarse][column])
    moves = restarts = clamp_run = 0
    clamps = (control.G_MIN, control.G_MAX)
    while True:
        for _ in range(control.GEAR_A_MAX_UPDATES):
            if gain + control.GEAR_A_FIRST_STEP > control.G_MAX and clamp_run >= control.CLAMP_MOVE_UPDATES - 1 \
                    and moves < control.MAX_COARSE_MOVES and coarse < COARSE_SETTINGS - 1:
                coarse, moves = coarse + 1, moves + 1
                gain = control.preset_gain(gain_table[coarse][column])
                clamp_run = clamp_run + 1 if gain in clamps else 0
                break
            gain = min(gain + control.GEAR_A_FIRST_STEP, control.G_MAX)
            clamp_run = clamp_run + 1 if gain in clamps else 0
        else:
            if restarts == control.MAX_RESTARTS:
                return coarse
            restarts += 1
