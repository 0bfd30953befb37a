"""Drift bench: the band and DTC coarse setting chosen at one temperature end, held to the other."""

import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import measure
from model import continuous, control

ROOT = Path(__file__).resolve().parents[1]
RING_FIXTURE = ROOT / "benches/ring_fixture.spice"
DTC_DECK = ROOT / "benches/dtc.sp"
TABLES = ROOT / "rtl/rawtide_tables.svh"

TEMPERATURES = (-40.0, 100.0)
SUPPLIES = (1.71, 1.89)
F_REF = 50e6
FRACTION_BITS = 20
WORD_LOW = 16 << FRACTION_BITS
WORD_STEPS = 400

# band search
BANDS = 16
SEARCH_CYCLES, COMPARE_CYCLES = control.SEARCH_CYCLES, control.COMPARE_CYCLES

# lock range, the points of each held band's curve, and those added near an end of the range
VTUNE_LOW, VTUNE_HIGH = 0.4, 1.3
HOLD_VTUNES = (0.55, 1.15)
LOW_VTUNES, HIGH_VTUNES = (0.4, 0.5), (1.2, 1.3)
# A band's end of the range is measured when its words land beyond the two points and come
# within this much of the least margin. Between the points the line is good to about 5 mV.
# Beyond them it reads a lock voltage up to about 50 mV high for a word near 0.4 V, where the
# ring's gain falls to half (ss at -40 C), so a band left out cannot hold the worst case.
REFINE_WINDOW = 0.1

# G and the coarse rule, in codes
COARSE_SETTINGS = 4
DTC_CODES = 127
G_MIN, G_MAX = control.G_MIN / 256, control.G_MAX / 256
WINDOW_LOW, WINDOW_HIGH = control.DRIFT_LOW / 256, control.DRIFT_HIGH / 256

# ring runs, sized as in the osc bench but one period shorter
RING_SETTLE = 3.5e-9
RING_PERIODS = 4
RING_STEPS = 50
FAST_MARGIN, SLOW_MARGIN = 1.06, 0.94
BAND_RATIO = 1.052
# Band 0's run is sized for anything from ss at -40 C to ff at 100 C.
FIRST_BAND_ESTIMATE = 0.56e9
FIRST_FAST_MARGIN, FIRST_SLOW_MARGIN = 1.55, 0.7
# gain that sizes the held points from the search's frequency
SIZING_GAIN = 0.15

# DTC runs: codes 127 and 0 on two edges for each setting, the coarse pins moving 14 ns
# after the second edge, once the ramp is reset
DTC_FIRST_EDGE = 2
DTC_SWITCH = 55e-9
DTC_EDGE_PERIOD = 20e-9
DTC_TAIL = 10e-9
# The dtc bench's reltol of 2e-4 is there for its INL. Spans at 5e-4 came out 0.05 to 0.13 %
# shorter (tt, -40 C, 1.71 V) for a third less CPU time, which moves G by 0.2 codes at most.
DTC_RELTOL = 5e-4

# loop at the held lock points: the ring's gain from two runs either side of the lock voltage,
# the pump's up current into vctrl held there, and the filter's transimpedance with the ring
# on vtune, all at the holding end
GAIN_STEP = 0.05
LOOP_AC = "ac dec 20 1k 100meg"
# The up current does not depend on the trim, which acts on the sink alone.
PUMP_TRIM = 0.9
PUMP_LINE = re.compile(r"^pump_up_(\d+)\s*=\s*(\S+)\s*$", re.M)
WORKERS = 2

SPAN_LINE = re.compile(r"^coarse setting\s+(\d+)\s+spans\s+(\S+)\s+s\b", re.M)
PRESET_LINE = re.compile(r"^vpreset\s*=\s*(\S+)\s*$", re.M)


class DriftError(RuntimeError):
    pass


@dataclass(frozen=True)
class Condition:
    temp: float
    vdd: float

    @property
    def name(self):
        return f"{'m' if self.temp < 0 else ''}{abs(self.temp):g}c_{self.vdd:.2f}".replace(".", "v")

    def __str__(self):
        return f"{self.temp:g} C, {self.vdd:.2f} V"


# words
def word_hz(word):
    return word * F_REF / 2**FRACTION_BITS


def has_fraction(word):
    return word & control.FRACTION_MASK != 0


def words(frequencies):
    """FREQ words across 0.8 to 1.0 GHz, with both sides of every place where the search's choice changes."""
    grid = [WORD_LOW + round(index * (4 << FRACTION_BITS) / WORD_STEPS) for index in range(WORD_STEPS + 1)]
    extra = []
    for low, high in zip(grid[:-1], grid[1:]):
        if search_bands(frequencies, word_hz(low)) == search_bands(frequencies, word_hz(high)):
            continue
        while high - low > 1:
            middle = (low + high) // 2
            if search_bands(frequencies, word_hz(middle)) == search_bands(frequencies, word_hz(low)):
                low = middle
            else:
                high = middle
        extra += [low, high]
    return sorted(set(grid + extra))


# band search
def search_counts(band_hz, target_hz, cycles):
    """The div_clk counts that a window of cycles reference periods can give.

    The divider's phase against the window is unknown, so a count of x periods reads as
    floor(x) or one more.
    """
    periods = cycles * band_hz / target_hz
    whole = round(periods)
    if abs(periods - whole) < 1e-9:
        return (whole,)
    return (math.floor(periods), math.floor(periods) + 1)


def search_bands(frequencies, target_hz):
    """Every band the search can keep: a binary search on 64-cycle counts, then the nearer of
    two bands on 256, the slower on a tie, taking each count both ways where it can fall."""
    kept = set()

    def compare(band):
        if band == BANDS - 1:
            kept.add(band)
            return
        for slow in search_counts(frequencies[band], target_hz, COMPARE_CYCLES):
            for fast in search_counts(frequencies[band + 1], target_hz, COMPARE_CYCLES):
                kept.add(band + 1 if abs(fast - COMPARE_CYCLES) < abs(slow - COMPARE_CYCLES) else band)

    def step(band, bit):
        if bit < 0:
            compare(band)
            return
        trial = band | (1 << bit)
        for count in search_counts(frequencies[trial], target_hz, SEARCH_CYCLES):
            step(trial if count <= SEARCH_CYCLES else band, bit - 1)

    step(0, 3)
    return tuple(sorted(kept))


# lock voltage
def lock_voltage(curve, target_hz):
    """vtune at which the curve reaches the target, linear between points and beyond the ends."""
    points = sorted(curve)
    if len(points) < 2:
        raise DriftError("a curve needs two points")
    vtune = np.array([point[0] for point in points])
    freq = np.array([point[1] for point in points])
    if np.any(np.diff(freq) <= 0):
        raise DriftError("a tuning curve that does not rise with vtune")
    segment = int(np.clip(np.searchsorted(freq, target_hz) - 1, 0, len(points) - 2))
    slope = (freq[segment + 1] - freq[segment]) / (vtune[segment + 1] - vtune[segment])
    return float(vtune[segment] + (target_hz - freq[segment]) / slope)


def voltage_margin(vtune):
    return min(vtune - VTUNE_LOW, VTUNE_HIGH - vtune)


def refinements(curves, targets):
    """The (band, vtune) points that each holding end must add, at the end of the range where
    a band's words land beyond its points and come within REFINE_WINDOW of the least margin.

    curves[hold][band] holds the points measured so far and targets[band] the words in Hz
    that the search can put on the band.
    """
    sides = {}
    for hold, bands in curves.items():
        for band, curve in bands.items():
            voltages = [lock_voltage(curve, target) for target in targets[band]]
            measured = [vtune for vtune, _ in curve]
            sides[hold, band] = (min(voltages) - VTUNE_LOW, min(voltages) < min(measured),
                                 VTUNE_HIGH - max(voltages), max(voltages) > max(measured))
    least = min(min(low, high) for low, _, high, _ in sides.values())
    added = {hold: [] for hold in curves}
    for (hold, band), (low, low_beyond, high, high_beyond) in sides.items():
        measured = {vtune for vtune, _ in curves[hold][band]}
        if low_beyond and low < least + REFINE_WINDOW:
            added[hold] += [(band, vtune) for vtune in LOW_VTUNES if vtune not in measured]
        if high_beyond and high < least + REFINE_WINDOW:
            added[hold] += [(band, vtune) for vtune in HIGH_VTUNES if vtune not in measured]
    return added


# coarse rule and G
def calibrated_word(word):
    """The word that calibration runs: near-integer words move by 1/8, as the logic moves them."""
    integer, fraction = control.saturate_word(word >> FRACTION_BITS, word & control.FRACTION_MASK)
    if control.is_near_integer(fraction):
        integer, fraction = control.calibration_word(integer, fraction)
    return (integer << FRACTION_BITS) + fraction


def gain(word, step):
    """G for one output period of the word at this DTC step, in codes."""
    return 1 / word_hz(word) / step


def choose_coarse(coarse_table, band, word, steps):
    """Coarse setting at the end of calibration, with the schedule taken to converge on the DTC's G.

    The setting starts from the table at the calibration word's N. A G that the schedule
    would drive into a clamp also lies outside the drift window, so one window test covers
    both kinds of move.
    """
    calibrated = calibrated_word(word)
    coarse = int(coarse_table[band][min((calibrated >> FRACTION_BITS) - 16, 4)])
    if not has_fraction(calibrated):
        return coarse
    for _ in range(control.MAX_COARSE_MOVES):
        value = gain(calibrated, steps[coarse])
        if value > WINDOW_HIGH and coarse < COARSE_SETTINGS - 1:
            coarse += 1
        elif value < WINDOW_LOW and coarse > 0:
            coarse -= 1
        else:
            break
    return coarse


def gain_margin(value):
    return min(value - G_MIN, G_MAX - value)


# cases
@dataclass
class Case:
    word: int
    choose: Condition
    hold: Condition
    band: int
    vtune: float
    coarse: int
    gain_choose: float
    gain_hold: float

    @property
    def word_hz(self):
        return word_hz(self.word)

    @property
    def voltage_margin(self):
        return voltage_margin(self.vtune)

    @property
    def gain_margin(self):
        return gain_margin(self.gain_hold)


def worst(cases, key):
    """The case with the least margin by key; the first of equals."""
    cases = list(cases)
    if not cases:
        raise DriftError("no cases to judge")
    return min(cases, key=key)


def choices(choose_ends, search, steps, coarse_table):
    """(choosing end, word, band, coarse setting) for every word at every choosing end, and every
    band the search can keep for it."""
    result = []
    for choose in choose_ends:
        for word in words(search[choose]):
            for band in search_bands(search[choose], word_hz(word)):
                result.append((choose, word, band, choose_coarse(coarse_table, band, word, steps[choose])))
    return result


def evaluate(choose_ends, hold_ends, search, curves, steps, coarse_table):
    """Every case: a word, a choosing end, and each temperature and supply end it is held at.

    search[end] holds the 16 band frequencies at vpreset at a choosing end, curves[hold][band]
    the (vtune, Hz) points of a band at a holding end, and steps[condition] the DTC step of
    each coarse setting in seconds.
    """
    cases = []
    for choose, word, band, coarse in choices(choose_ends, search, steps, coarse_table):
        for hold in hold_ends:
            cases.append(Case(word=word, choose=choose, hold=hold, band=band,
                              vtune=lock_voltage(curves[hold][band], word_hz(word)), coarse=coarse,
                              gain_choose=gain(word, steps[choose][coarse]), gain_hold=gain(word, steps[hold][coarse])))
    return cases


def describe(case):
    return (f"word {case.word_hz / 1e6:.4f} MHz, band {case.band} chosen at {case.choose}, held at {case.hold}: "
            f"lock voltage {case.vtune:.3f} V (margin {case.voltage_margin * 1e3:.0f} mV), coarse {case.coarse}, "
            f"G {case.gain_choose:.2f} at the choosing end, {case.gain_hold:.2f} held (margin {case.gain_margin:.2f})")


def write_cases(path, cases):
    with open(path, "w") as handle:
        handle.write("# word_mhz choose_c choose_v hold_c hold_v band vtune_v margin_v coarse g_choose g_hold margin_codes\n")
        for case in cases:
            handle.write(f"{case.word_hz / 1e6:.6f} {case.choose.temp:g} {case.choose.vdd:.2f} {case.hold.temp:g} "
                         f"{case.hold.vdd:.2f} {case.band} {case.vtune:.4f} {case.voltage_margin:.4f} {case.coarse} "
                         f"{case.gain_choose:.3f} {case.gain_hold:.3f} {case.gain_margin:.3f}\n")


# loop at the held lock points
def segment_gain(curve, vtune):
    """Slope in Hz/V of the held curve's line at vtune, as lock_voltage draws it."""
    points = sorted(curve)
    voltages = np.array([point[0] for point in points])
    freqs = np.array([point[1] for point in points])
    segment = int(np.clip(np.searchsorted(voltages, vtune) - 1, 0, len(points) - 2))
    return float((freqs[segment + 1] - freqs[segment]) / (voltages[segment + 1] - voltages[segment]))


def loop_candidates(cases, curves):
    """The held cases where the loop's bandwidth lies farthest either way.

    The bandwidth goes as Icp R1 Kvco / N, and Kvco / N is the ring's gain over its
    frequency times the reference, so at each holding end the cases with the least and the
    most gain over frequency on the held curves stand for the rest. Icp R1 and the
    filter move with the holding end, which every end answers for with its own pair.
    Returns distinct cases, in the order of the holding ends.
    """
    chosen = []
    holds = []
    for case in cases:
        if case.hold not in holds:
            holds.append(case.hold)
    for hold in holds:
        mine = [case for case in cases if case.hold == hold]

        def relative(case):
            return segment_gain(curves[hold][case.band], case.vtune) / case.word_hz
        for pick in (min(mine, key=relative), max(mine, key=relative)):
            if pick not in chosen:
                chosen.append(pick)
    if not chosen:
        raise DriftError("no held cases for the loop")
    return chosen


def loop_key(case):
    return case.band, round(case.vtune, 4)


def local_gain(lower, upper, step=GAIN_STEP):
    """Hz/V from the ring's frequencies a step either side of the lock voltage."""
    gain = (upper - lower) / (2 * step)
    if not gain > 0:
        raise DriftError(f"the ring's gain {gain:g} Hz/V is not positive")
    return gain


@dataclass
class HeldLoop:
    case: Case
    kvco: float
    icp: float
    bandwidth: float
    margin: float

    @property
    def relative_gain(self):
        return self.kvco / self.case.word_hz


def held_loop(case, kvco, icp, frequency, transimpedance, vtoi):
    """Bandwidth and margin of the loop at a held lock point, the V-to-I's lag taken with the filter."""
    frequency = np.asarray(frequency, dtype=float)
    vtoi = np.asarray(vtoi, dtype=complex)
    if vtoi.size == 0 or vtoi[0] == 0 or not np.all(np.isfinite(vtoi)):
        raise DriftError("the V-to-I's transfer is empty, not a number or zero at its lowest frequency")
    if not icp > 0:
        raise DriftError(f"the pump's up current {icp:g} A is not positive")
    ratio = case.word / 2**FRACTION_BITS
    try:
        response = continuous.Transimpedance(frequency, np.asarray(transimpedance, dtype=complex) * vtoi / vtoi[0])
        bandwidth, margin = continuous.loop_figures(icp, kvco, ratio, response, F_REF)
    except ValueError as error:
        raise DriftError(f"the loop at {case.word_hz / 1e6:.4f} MHz held at {case.hold}: {error}") from None
    return HeldLoop(case=case, kvco=kvco, icp=icp, bandwidth=bandwidth, margin=margin)


def loop_extremes(loops):
    """The held loops with the least and the most bandwidth and the least margin; the first of equals."""
    loops = list(loops)
    if not loops:
        raise DriftError("no held loops to judge")
    return (min(loops, key=lambda loop: loop.bandwidth), max(loops, key=lambda loop: loop.bandwidth),
            min(loops, key=lambda loop: loop.margin))


def describe_loop(loop):
    return (f"word {loop.case.word_hz / 1e6:.4f} MHz, band {loop.case.band} chosen at {loop.case.choose}, held at "
            f"{loop.case.hold}: lock voltage {loop.case.vtune:.3f} V, Kvco {loop.kvco / 1e6:.1f} MHz/V "
            f"({100 * loop.relative_gain:.2f} %/V), Icp {loop.icp * 1e6:.2f} uA, bandwidth "
            f"{loop.bandwidth / 1e6:.3f} MHz, margin {loop.margin:.1f} deg")


def loop_file(index):
    return f"loop_{index}.txt"


def loop_deck(condition, header, netlist, points, gain_points):
    """The filter's transimpedance with the ring at (band, vtune) points, then ring runs at
    (band, vtune, estimated Hz) points for its gain there.

    The ring fixture's ideal source holds vctrl, so the transimpedance from the pump's
    current to vtune is v(vtune) over the source's current.
    """
    lines = ring_lines(condition, "filter and ring at the held lock points", header, netlist)
    control_at = lines.index(".control")
    lines[control_at:control_at] = [
        "* vring held for AC behind a meter, so that the V-to-I's output current can be read",
        "vmeter_vring xvco.vring vring_hold 0", "chold_vring vring_hold 0 1"]
    lines += ["alter @vtune_source[acmag] = 1"]
    for index, (band, vtune) in enumerate(points):
        lines += select_band(band)
        lines += [f"alter vtune_source dc = {vtune:g}", LOOP_AC, "let z = v(vtune)/(-i(vtune_source))",
                  "let g = i(vmeter_vring)/v(vtune)", "let z_real = real(z)", "let z_imag = imag(z)",
                  "let g_real = real(g)", "let g_imag = imag(g)",
                  f"wrdata {loop_file(index)} z_real z_imag g_real g_imag", "destroy all"]
    # The hold on vring would freeze the ring in the runs for its gain, so it goes first.
    lines += ["alter @vtune_source[acmag] = 0", "alter chold_vring = 1e-18", "save vco_out"]
    for band, vtune, estimate in gain_points:
        lines += ring_run_lines(band, vtune, estimate)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_deck(condition, header, netlist, vtunes):
    """The pump's up current into vctrl held at each vtune, from a bias cell of its own."""
    lines = [f"* rawtide-synth drift: the pump's current at the held lock points at {condition}",
             f".include {header}", f".include {netlist}", "vsup vdd 0 {vdd}",
             "xbias ibias_cp ibias_vco vpreset vdd 0 bias",
             "xload_vco ibias_vco ibias_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=2 "
             "ad=2.32 as=4.64 pd=16.58 ps=33.16",
             "cw_ibias_cp ibias_cp 0 10f", "cw_ibias_vco ibias_vco 0 10f", "cw_vpreset vpreset 0 10f",
             "* up steered into vctrl, dn idle, both behind 1 kOhm like the detector's drivers",
             "rup up vdd 1k", "rupb upb 0 1k", "rdn dn 0 1k", "rdnb dnb vdd 1k", "rclk ref_clk vdd 1k",
             "renable pump_enable vdd 1k",
             "xcp up upb dn dnb ref_clk pump_enable ibias_cp vctrl vdd 0 cp",
             "vvctrl vctrl 0 0.85", f"vtrim_force xcp.trim 0 {PUMP_TRIM:g}",
             ".control", "set num_threads=1"]
    for index, vtune in enumerate(vtunes):
        lines += [f"alter vvctrl dc = {vtune:g}", "op", f"let up_{index} = i(vvctrl)",
                  f"echo pump_up_{index} = $&up_{index}", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_currents(log, count):
    """The pump's up current of each point, in amperes, from the deck's lines."""
    found = {}
    for match in PUMP_LINE.finditer(log):
        try:
            found[int(match.group(1))] = float(match.group(2))
        except ValueError as error:
            raise DriftError(f"unreadable pump line: {match.group(0)}") from error
    missing = [index for index in range(count) if index not in found]
    if missing:
        raise DriftError(f"the loop log gives no pump current for point {missing}")
    return [found[index] for index in range(count)]


def loop_response(path):
    """Frequencies, transimpedance and V-to-I transfer of one point's AC run."""
    data = measure.load_columns(path, ("frequency", "z_real", "z_imag", "g_real", "g_imag"))
    return data["frequency"], data["z_real"] + 1j * data["z_imag"], data["g_real"] + 1j * data["g_imag"]


# decks
def condition_header(text, condition):
    """The corner's header with its temperature and supply replaced."""
    lines = text.splitlines()
    temps = [index for index, line in enumerate(lines) if re.match(r"\s*\.temp\s", line, re.I)]
    supplies = [index for index, line in enumerate(lines) if re.match(r"\s*\.param\s+vdd\s*=", line, re.I)]
    if len(temps) != 1 or len(supplies) != 1:
        raise DriftError(f"the header holds {len(temps)} .temp and {len(supplies)} .param vdd lines, not one each")
    lines[temps[0]] = f".temp {condition.temp:g}"
    lines[supplies[0]] = f".param vdd={condition.vdd:g}"
    return "\n".join(lines) + "\n"


def ring_file(band, vtune):
    return f"ring_{band}_{vtune:g}.txt"


def search_file(band):
    return f"search_{band}.txt"


def ring_lines(condition, title, header, netlist):
    if not RING_FIXTURE.is_file():
        raise DriftError(f"{RING_FIXTURE} is missing")
    return [f"* rawtide-synth drift: {title} at {condition}", f".include {header}", f".include {netlist}",
            f".include {RING_FIXTURE}", ".option klu", ".control", "set num_threads=1", "set wr_vecnames",
            "set wr_singlescale", "option method=trap"]


def select_band(band):
    return [f"alter vselect{bit} dc = {(band >> bit) & 1}" for bit in range(4)]


def search_deck(condition, header, netlist):
    """Every band at vpreset, as the search sees it with hold on.

    Each band's run is sized from the band below, as the osc bench sizes its runs.
    """
    half = condition.vdd / 2
    lines = ring_lines(condition, "every band at vpreset", header, netlist)
    lines += ["op", "let preset = v(vpreset)", "echo vpreset = $&preset", "set preset = \"$&preset\"",
              "destroy all", "save vco_out", "alter vtune_source dc = $preset",
              f"set estimate = {FIRST_BAND_ESTIMATE:g}", f"set fast = {FIRST_FAST_MARGIN:g}",
              f"set slow = {FIRST_SLOW_MARGIN:g}"]
    for band in range(BANDS):
        lines += select_band(band)
        lines += [f"let step = 1/({RING_STEPS}*$fast*$estimate)",
                  f"let stop = {RING_SETTLE:g} + {RING_PERIODS + 0.5:g}/($slow*$estimate)",
                  "tran $&step $&stop",
                  f"meas tran edge_first when v(vco_out)={half:g} rise=1 from={RING_SETTLE:g}",
                  f"meas tran edge_last when v(vco_out)={half:g} rise={RING_PERIODS} from={RING_SETTLE:g}",
                  f"let next = {BAND_RATIO:g}*{RING_PERIODS - 1}/(edge_last - edge_first)",
                  "set estimate = \"$&next\"", f"set fast = {FAST_MARGIN:g}", f"set slow = {SLOW_MARGIN:g}",
                  f"wrdata {search_file(band)} v(vco_out)", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_run_lines(band, vtune, estimate):
    """One run of the ring at a band and vtune, its step and length sized from the estimated Hz."""
    return select_band(band) + [
        f"alter vtune_source dc = {vtune:g}",
        f"tran {1 / (RING_STEPS * FAST_MARGIN * estimate):.4e} "
        f"{RING_SETTLE + (RING_PERIODS + 0.5) / (SLOW_MARGIN * estimate):.4e}",
        f"wrdata {ring_file(band, vtune)} v(vco_out)", "destroy all"]


def hold_deck(condition, header, netlist, points):
    """Runs of the ring at (band, vtune, estimated Hz) points."""
    lines = ring_lines(condition, "held bands", header, netlist) + ["save vco_out"]
    for band, vtune, estimate in points:
        lines += ring_run_lines(band, vtune, estimate)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def point_estimate(search_hz, preset, vtune):
    return search_hz * math.exp(SIZING_GAIN * (vtune - preset))


def dtc_deck(condition, header, netlist, settings):
    """The dtc bench's circuit with codes 127 and 0 on two edges for each coarse setting asked for.

    Each setting's delays have measures of their own, because a failed measure would keep
    the value of the setting before.
    """
    title, body = DTC_DECK.read_text().split("\n", 1)
    match = re.search(r"^\.control\b", body, re.M)
    if not match:
        raise DriftError(f"{DTC_DECK} has no .control block to end its circuit")
    circuit = body[:match.start()]
    for bit in range(2):
        source = re.compile(rf"^vsearch_coarse{bit}\s+(\S+)\s+(\S+)\s.*$", re.M)
        found = source.findall(circuit)
        if len(found) != 1:
            raise DriftError(f"{DTC_DECK} has {len(found)} vsearch_coarse{bit} sources, not one")
        replacement = f"vsearch_coarse{bit} {found[0][0]} {found[0][1]} pwl({coarse_pwl(settings, bit, condition.vdd)})"
        circuit = source.sub(lambda _: replacement, circuit)
    last_edge = DTC_FIRST_EDGE + 2 * len(settings) - 1
    lines = [f"{title} at {condition}", f".include {header}", f".include {netlist}", circuit,
             ".control", "set num_threads=1", f"option reltol={DTC_RELTOL:g}",
             f"let half = {condition.vdd / 2:g}", "set level = \"$&half\"",
             f"tran 10p {(last_edge - 1) * DTC_EDGE_PERIOD + DTC_TAIL:.4g} 0 2n"]
    for index, setting in enumerate(settings):
        high, low = DTC_FIRST_EDGE + 2 * index, DTC_FIRST_EDGE + 2 * index + 1
        lines += [f"meas tran high_{index} trig v(ref_buf) val=$level rise={high} targ v(ref_dtc) val=$level rise={high}",
                  f"meas tran low_{index} trig v(ref_buf) val=$level rise={low} targ v(ref_dtc) val=$level rise={low}",
                  f"let span = high_{index} - low_{index}",
                  f"echo coarse setting {setting} spans $&span s from $&low_{index} s"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def coarse_pwl(settings, bit, vdd):
    """PWL of one coarse pin: each setting for its two edges, moving 14 ns after the second."""
    levels = [vdd * ((setting >> bit) & 1) for setting in settings]
    points = [(0.0, levels[0])]
    for index in range(1, len(settings)):
        moment = DTC_SWITCH + (index - 1) * 2 * DTC_EDGE_PERIOD
        points += [(moment, levels[index - 1]), (moment + 100e-12, levels[index])]
    return " ".join(f"{time:.4g} {level:g}" for time, level in points)


# simulation
def run_ngspice(deck_text, folder, stem):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{stem}.sp"
    deck.write_text(deck_text)
    log = folder / f"{stem}.log"
    with open(folder / f"{stem}.out", "w") as output:
        process = subprocess.Popen(["ngspice", "-b", deck.name, "-o", log.name], cwd=folder,
                                   stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    print(f"drift: {folder.name}/{deck.name} took {usage.ru_utime + usage.ru_stime:.1f} CPU seconds")
    text = log.read_text(errors="replace") if log.exists() else ""
    text += (folder / f"{stem}.out").read_text(errors="replace")
    errors = [line for line in text.splitlines()
              if line.lstrip().lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()
              or "simulation(s) aborted" in line]
    if process.returncode != 0 or errors:
        detail = errors[0].strip() if errors else f"exit status {process.returncode}"
        raise DriftError(f"ngspice failed on {deck}: {detail}")
    return text


def wave_frequency(path, vdd):
    """Mean frequency after the settling time, from a run that holds RING_PERIODS rising edges there."""
    data = measure.load_columns(path, ("time", "v(vco_out)"))
    edges = measure.crossings(data["time"], data["v(vco_out)"], vdd / 2, "rise")
    if np.count_nonzero(edges >= RING_SETTLE) < RING_PERIODS:
        raise DriftError(f"{path}: fewer than {RING_PERIODS} rising edges after {RING_SETTLE * 1e9:g} ns")
    return measure.frequency(data["time"], data["v(vco_out)"], vdd / 2, start=RING_SETTLE)


def preset_voltage(log):
    found = PRESET_LINE.findall(log)
    if len(found) != 1:
        raise DriftError(f"the search log gives {len(found)} vpreset lines, not one")
    try:
        value = float(found[0])
    except ValueError as error:
        raise DriftError(f"unreadable vpreset = {found[0]}") from error
    if not VTUNE_LOW < value < VTUNE_HIGH:
        raise DriftError(f"vpreset = {found[0]} V lies outside the lock range")
    return value


def coarse_spans(log, settings):
    """DTC span of each coarse setting asked for, in seconds, from the deck's lines."""
    spans = {}
    for match in SPAN_LINE.finditer(log):
        try:
            spans[int(match.group(1))] = float(match.group(2))
        except ValueError as error:
            raise DriftError(f"unreadable coarse setting line: {match.group(0)}") from error
    missing = [setting for setting in settings if setting not in spans]
    if missing:
        raise DriftError(f"the dtc log gives no span for coarse setting {missing}")
    spans = {setting: spans[setting] for setting in settings}
    if not all(math.isfinite(value) and value > 0 for value in spans.values()):
        raise DriftError("a DTC span that is not a positive number")
    return spans


# the bench
@dataclass
class Corner:
    name: str
    vdd: float
    header: str
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") if not os.environ.get(key)]
        if missing:
            raise DriftError(f"not run by signoff: {', '.join(missing)} unset")
        try:
            header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            vdd = float(os.environ["SIGNOFF_VDD"])
        except (OSError, ValueError) as error:
            raise DriftError(f"unreadable corner: {error}") from error
        return cls(name=os.environ.get("SIGNOFF_CORNER", "?"), vdd=vdd, header=header,
                   netlist=Path(os.environ["SIGNOFF_NETLIST"]), folder=Path(os.environ["SIGNOFF_DIR"]))

    def header_path(self, condition):
        return self.folder / f"header_{condition.name}.spice"


def search_run(corner, condition):
    """Band frequencies at vpreset, and vpreset."""
    folder = corner.folder / f"ring_{condition.name}"
    log = run_ngspice(search_deck(condition, corner.header_path(condition), corner.netlist), folder, "search")
    preset = preset_voltage(log)
    return np.array([wave_frequency(folder / search_file(band), condition.vdd) for band in range(BANDS)]), preset


def hold_run(corner, condition, points, stem):
    folder = corner.folder / f"ring_{condition.name}"
    run_ngspice(hold_deck(condition, corner.header_path(condition), corner.netlist, points), folder, stem)
    return {(band, vtune): wave_frequency(folder / ring_file(band, vtune), condition.vdd) for band, vtune, _ in points}


def dtc_run(corner, condition, settings):
    """DTC step in seconds of each coarse setting asked for, keyed by setting."""
    folder = corner.folder / f"dtc_{condition.name}"
    log = run_ngspice(dtc_deck(condition, corner.header_path(condition), corner.netlist, settings), folder, "dtc")
    return {setting: span / DTC_CODES for setting, span in coarse_spans(log, settings).items()}


def loop_run(corner, condition, points, gain_points):
    """(frequency, transimpedance, V-to-I) of each (band, vtune) point, and the ring's
    frequency at each gain point, keyed by (band, vtune)."""
    folder = corner.folder / f"loop_{condition.name}"
    run_ngspice(loop_deck(condition, corner.header_path(condition), corner.netlist, points, gain_points), folder,
                "loop")
    responses = {point: loop_response(folder / loop_file(index)) for index, point in enumerate(points)}
    ring = {(band, vtune): wave_frequency(folder / ring_file(band, vtune), condition.vdd)
            for band, vtune, _ in gain_points}
    return responses, ring


def pump_run(corner, condition, vtunes):
    """The pump's up current at each vtune, keyed by vtune."""
    folder = corner.folder / f"pump_{condition.name}"
    log = run_ngspice(pump_deck(condition, corner.header_path(condition), corner.netlist, vtunes), folder, "pump")
    return dict(zip(vtunes, pump_currents(log, len(vtunes))))


def held_loops(corner, cases, curves, search, presets, choose_ends):
    """The loop at the candidate held points, each from its own gain, pump and filter runs."""
    candidates = loop_candidates(cases, curves)
    by_hold = {}
    for case in candidates:
        points = by_hold.setdefault(case.hold, [])
        if loop_key(case) not in points:
            points.append(loop_key(case))

    # Both runs of a point share one time step, sized at the lock voltage.
    def gain_points(hold, points):
        same = next(end for end in choose_ends if end.temp == hold.temp)
        return [(band, round(vtune + side * GAIN_STEP, 4), point_estimate(search[same][band], presets[same], vtune))
                for band, vtune in points for side in (-1, 1)]

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        loops = {hold: pool.submit(loop_run, corner, hold, points, gain_points(hold, points))
                 for hold, points in by_hold.items()}
        pumps = {hold: pool.submit(pump_run, corner, hold, sorted({vtune for _, vtune in points}))
                 for hold, points in by_hold.items()}
        loops = {hold: run.result() for hold, run in loops.items()}
        pumps = {hold: run.result() for hold, run in pumps.items()}
    found = []
    for case in candidates:
        band, vtune = loop_key(case)
        responses, ring = loops[case.hold]
        kvco = local_gain(ring[band, round(vtune - GAIN_STEP, 4)], ring[band, round(vtune + GAIN_STEP, 4)])
        found.append(held_loop(case, kvco, pumps[case.hold][vtune], *responses[band, vtune]))
    return found


def read_tables():
    try:
        coarse, gains = control.read_tables(TABLES)
    except control.TableError as error:
        raise DriftError(str(error)) from error
    return np.array(coarse), np.array(gains)


def main(argv=None):
    argparse.ArgumentParser(description=__doc__.splitlines()[0]).parse_args(argv)
    corner = Corner.from_environment()
    coarse_table, _ = read_tables()
    print(f"drift: corner {corner.name}, netlist {corner.netlist}, fixture {RING_FIXTURE}")

    choose_ends = [Condition(temp, corner.vdd) for temp in TEMPERATURES]
    hold_ends = [Condition(temp, vdd) for temp in TEMPERATURES for vdd in SUPPLIES]
    for condition in set(choose_ends + hold_ends):
        corner.header_path(condition).write_text(condition_header(corner.header, condition))

    # every band at vpreset and every coarse setting at the choosing ends
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        searches = {end: pool.submit(search_run, corner, end) for end in choose_ends}
        dtcs = {end: pool.submit(dtc_run, corner, end, list(range(COARSE_SETTINGS))) for end in choose_ends}
        search, presets = {}, {}
        for end, run in searches.items():
            search[end], presets[end] = run.result()
        steps = {end: run.result() for end, run in dtcs.items()}
    for end in choose_ends:
        print(f"drift: bands at vpreset = {presets[end]:.4f} V at {end}: "
              + " ".join(f"{value / 1e6:.1f}" for value in search[end]) + " MHz")

    # the bands, coarse settings and words that each holding end must answer for
    chosen = choices(choose_ends, search, steps, coarse_table)
    targets, settings_needed = {}, set()
    for choose, word, band, coarse in chosen:
        targets.setdefault(band, []).append(word_hz(word))
        settings_needed.add(coarse)
    bands = sorted(targets)
    settings_needed = sorted(settings_needed)

    # held curves inside the range, then its ends where the margin is least
    def points_at(hold, wanted):
        same = next(end for end in choose_ends if end.temp == hold.temp)
        return [(band, vtune, point_estimate(search[same][band], presets[same], vtune)) for band, vtune in wanted]

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = {hold: pool.submit(hold_run, corner, hold, points_at(hold, [(band, vtune) for band in bands
                                                                          for vtune in HOLD_VTUNES]), "hold")
                for hold in hold_ends}
        dtcs = {hold: pool.submit(dtc_run, corner, hold, settings_needed) for hold in hold_ends if hold not in steps}
        curves = {hold: {band: [(vtune, run.result()[band, vtune]) for vtune in HOLD_VTUNES] for band in bands}
                  for hold, run in runs.items()}
        steps.update({hold: run.result() for hold, run in dtcs.items()})
    ends = refinements(curves, targets)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = {hold: pool.submit(hold_run, corner, hold, points_at(hold, wanted), "ends")
                for hold, wanted in ends.items() if wanted}
        for hold, run in runs.items():
            for (band, vtune), frequency in run.result().items():
                curves[hold][band].append((vtune, frequency))
    for hold in hold_ends:
        for band in bands:
            print(f"drift: band {band} at {hold}: " + ", ".join(f"{frequency / 1e6:.1f} MHz at {vtune:g} V"
                                                                for vtune, frequency in sorted(curves[hold][band])))
    for condition, step in sorted(steps.items(), key=lambda item: (item[0].temp, item[0].vdd)):
        print(f"drift: DTC step at {condition}: " + ", ".join(f"{value * 1e12:.3f} ps at coarse {setting}"
                                                            for setting, value in sorted(step.items())))

    cases = evaluate(choose_ends, hold_ends, search, curves, steps, coarse_table)
    write_cases(corner.folder / "drift_cases.txt", cases)
    record = {"corner": corner.name,
              "search": {str(end): {"vpreset_v": presets[end], "band_hz": list(search[end])} for end in choose_ends},
              "curves": {str(hold): {str(band): sorted(curve) for band, curve in curves[hold].items()} for hold in hold_ends},
              "dtc_step_s": {str(condition): {str(setting): value for setting, value in step.items()}
                             for condition, step in steps.items()}}
    (corner.folder / "drift_runs.json").write_text(json.dumps(record, indent=1) + "\n")
    band_case = worst(cases, lambda case: case.voltage_margin)
    gain_case = worst([case for case in cases if has_fraction(case.word)], lambda case: case.gain_margin)
    print(f"drift: {len(cases)} cases in drift_cases.txt, the runs' figures in drift_runs.json")
    print(f"drift: worst lock voltage: {describe(band_case)}")
    print(f"drift: worst G: {describe(gain_case)}")

    # the loop where the held lock points put its bandwidth farthest either way
    loops = held_loops(corner, cases, curves, search, presets, choose_ends)
    for loop in loops:
        print(f"drift: held loop: {describe_loop(loop)}")
    narrowest, widest, least_margin = loop_extremes(loops)
    print(f"drift: least bandwidth held: {describe_loop(narrowest)}")
    print(f"drift: most bandwidth held: {describe_loop(widest)}")
    print(f"drift: least margin held: {describe_loop(least_margin)}")
    record["held_loops"] = [dict(word_hz=loop.case.word_hz, band=loop.case.band, choose=str(loop.case.choose),
                                 hold=str(loop.case.hold), vtune_v=loop.case.vtune, kvco_hz_per_v=loop.kvco,
                                 icp_a=loop.icp, bandwidth_hz=loop.bandwidth, margin_deg=loop.margin)
                            for loop in loops]
    (corner.folder / "drift_runs.json").write_text(json.dumps(record, indent=1) + "\n")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {"hold_margin_v": band_case.voltage_margin, "g_margin_codes": gain_case.gain_margin,
               "worst_hold_word_mhz": band_case.word_hz / 1e6, "worst_g_word_mhz": gain_case.word_hz / 1e6,
               "held_bandwidth_least_mhz": narrowest.bandwidth / 1e6,
               "held_bandwidth_most_mhz": widest.bandwidth / 1e6,
               "held_margin_least_deg": least_margin.margin,
               "held_bandwidth_least_word_mhz": narrowest.case.word_hz / 1e6,
               "held_margin_least_word_mhz": least_margin.case.word_hz / 1e6,
               "cpu_s": usage.ru_utime + usage.ru_stime}
    for name, value in figures.items():
        measure.print_figure(name, value)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DriftError, measure.MeasureError, control.TableError) as error:
        print(f"drift: {error}", file=sys.stderr)
        sys.exit(1)
