"""Drift bench: the band and DTC coarse setting chosen at one temperature end, held to the other."""

import argparse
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
from benches.tables import G_MAX, G_MIN, TableError, read_tables

ROOT = Path(__file__).resolve().parents[1]
RING_FIXTURE = ROOT / "benches/ring_fixture.spice"
OSC_DECK = ROOT / "benches/osc.sp"
DTC_DECK = ROOT / "benches/dtc.sp"
TABLES = ROOT / "rtl/rawtide_tables.svh"

TEMPERATURES = (-40.0, 100.0)
SUPPLIES = (1.71, 1.89)
F_REF = 50e6
WORD_LOW, WORD_HIGH, WORD_STEP = 0.8e9, 1.0e9, 0.5e6
FRACTION_BITS = 20

# band search (Logic, Band search)
BANDS = 16
SEARCH_VTUNE = 0.85
SEARCH_CYCLES, COMPARE_CYCLES = 64, 256

# lock range of the pump and the points of each held band's curve
VTUNE_LOW, VTUNE_HIGH = 0.4, 1.3
HOLD_VTUNES = (0.4, 0.85, 1.3)

# coarse rule (Logic, bbpd offset loop and sign-LMS; Constants)
COARSE_SETTINGS = 4
DTC_CODES = 127
WINDOW_LOW, WINDOW_HIGH = 72.0, 120.0
MAX_COARSE_MOVES = 3
NEAR_INTEGER = 1 << 14
CALIBRATION_OFFSET = 1 << 17

# ring runs: settling, then whole periods at 40 steps a period
# Shorter than the osc bench's runs, and within 0.1 % of their frequencies at tt.
RING_SETTLE = 3e-9
RING_PERIODS = 6
RING_STEPS = 40
WORKERS = 2

SEARCH_LINE = re.compile(r"coarse setting\s+(\d+)\s+spans\s+(\S+)\s+s\s+from\s+(\S+)\s+s")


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


def ring_fixture():
    """The ring as the osc bench loads it: its own file once there is one, else osc.sp's circuit."""
    if RING_FIXTURE.exists():
        return f".include {RING_FIXTURE}\n"
    text = OSC_DECK.read_text()
    body = text.split("\n", 1)[1]
    match = re.search(r"^\.control\b", body, re.M)
    if not match:
        raise DriftError(f"{OSC_DECK} has no .control block to end its circuit")
    return body[:match.start()]


def band_period(band):
    """The band's period at 0.4 V at tt, as the osc bench sizes its runs."""
    return 1 / (0.56e9 * 1.059**band)


def ring_deck(condition, header, netlist, points, periods):
    """Runs of the ring at (band, vtune) points, each as long as periods[band] asks."""
    lines = [f"* rawtide-synth drift: ring at {condition}", f".include {header}", f".include {netlist}",
             ring_fixture(), ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
             "option method=trap", "save vco_out"]
    for band, vtune in points:
        period = periods[band]
        lines += [f"alter vselect{bit} dc = {(band >> bit) & 1}" for bit in range(4)]
        lines += [f"alter vtune_source dc = {vtune:g}",
                  f"tran {period / RING_STEPS:.4e} {RING_SETTLE + RING_PERIODS * period:.4e}",
                  f"wrdata {ring_file(band, vtune)} v(vco_out)", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_file(band, vtune):
    return f"ring_{band}_{vtune:g}.txt"


def dtc_deck(condition, header, netlist, settings):
    """The dtc bench at one condition, for up to four coarse settings.

    More than two settings take the dtc deck's own coarse search. One or two take its circuit
    with codes 127 and 0 on the second and third edges, and on the fourth and fifth after the
    coarse pins move 14 ns past the third edge, once its ramp is reset.
    """
    title, body = DTC_DECK.read_text().split("\n", 1)
    if len(settings) > 2:
        return (f"{title} at {condition}\n.include {header}\n.include {netlist}\n"
                ".control\nset coarse_only\n.endc\n" + body)
    match = re.search(r"^\.control\b", body, re.M)
    if not match:
        raise DriftError(f"{DTC_DECK} has no .control block to end its circuit")
    first, last = settings[0], settings[-1]
    lines = [f"{title} at {condition}", f".include {header}", f".include {netlist}", body[:match.start()],
             ".control", "set num_threads=1", f"let half = {condition.vdd / 2:g}", "set level = \"$&half\""]
    for bit in range(2):
        start, end = (condition.vdd * ((setting >> bit) & 1) for setting in (first, last))
        lines.append(f"alter @vsearch_coarse{bit}[pulse] = [ {start:g} {end:g} 55n 100p 100p 1u 2u ]")
    lines.append(f"tran 10p {50e-9 if len(settings) == 1 else 90e-9:g} 0 2n")
    for index, setting in enumerate(settings):
        high, low = 2 + 2 * index, 3 + 2 * index
        lines += [f"meas tran high_delay trig v(ref_buf) val=$level rise={high} targ v(ref_dtc) val=$level rise={high}",
                  f"meas tran low_delay trig v(ref_buf) val=$level rise={low} targ v(ref_dtc) val=$level rise={low}",
                  "let span = high_delay - low_delay",
                  f"echo coarse setting {setting} spans $&span s from $&low_delay s"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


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


def ring_frequencies(folder, points, vdd):
    """Frequency of each (band, vtune) run in folder, in Hz."""
    result = {}
    for band, vtune in points:
        data = measure.load_columns(folder / ring_file(band, vtune), ("time", "v(vco_out)"))
        result[band, vtune] = measure.frequency(data["time"], data["v(vco_out)"], vdd / 2, start=RING_SETTLE)
    return result


def coarse_spans(log, settings):
    """DTC span of each coarse setting asked for, in seconds, from the deck's search lines."""
    spans = {}
    for match in SEARCH_LINE.finditer(log):
        try:
            spans[int(match.group(1))] = float(match.group(2))
        except ValueError as error:
            raise DriftError(f"unreadable coarse search line: {match.group(0)}") from error
    missing = [setting for setting in settings if setting not in spans]
    if missing:
        raise DriftError(f"the dtc log gives no span for coarse setting {missing}")
    spans = {setting: spans[setting] for setting in settings}
    if not all(math.isfinite(value) and value > 0 for value in spans.values()):
        raise DriftError("a DTC span that is not a positive number")
    return spans


# band search and lock voltage
def search_count(band_hz, word_hz, cycles):
    """div_clk edges counted over cycles reference periods, whole periods only."""
    return math.floor(cycles * band_hz / word_hz + 1e-9)


def search_band(frequencies, word_hz):
    """The search's band: a binary search on 64-cycle counts, then the nearer of two bands on 256."""
    band = 0
    for bit in (3, 2, 1, 0):
        trial = band | (1 << bit)
        if search_count(frequencies[trial], word_hz, SEARCH_CYCLES) <= SEARCH_CYCLES:
            band = trial
    candidates = [band] if band == BANDS - 1 else [band, band + 1]
    return min(candidates, key=lambda b: (abs(search_count(frequencies[b], word_hz, COMPARE_CYCLES) - COMPARE_CYCLES), b))


def lock_voltage(curve, word_hz):
    """vtune at which the curve reaches the word, linear between points and beyond the ends."""
    points = sorted(curve)
    if len(points) < 2:
        raise DriftError("a curve needs two points")
    vtune = np.array([point[0] for point in points])
    freq = np.array([point[1] for point in points])
    if np.any(np.diff(freq) <= 0):
        raise DriftError("a tuning curve that does not rise with vtune")
    if word_hz <= freq[0]:
        segment = 0
    elif word_hz >= freq[-1]:
        segment = len(points) - 2
    else:
        segment = int(np.searchsorted(freq, word_hz)) - 1
    slope = (freq[segment + 1] - freq[segment]) / (vtune[segment + 1] - vtune[segment])
    return float(vtune[segment] + (word_hz - freq[segment]) / slope)


def voltage_margin(vtune):
    return min(vtune - VTUNE_LOW, VTUNE_HIGH - vtune)


# coarse rule and G
def calibration_word(word_hz):
    """The word calibration runs: near-integer words move by 1/8, down when up would pass 20."""
    ratio = round(word_hz / F_REF * 2**FRACTION_BITS)
    fraction = ratio % 2**FRACTION_BITS
    if fraction and (fraction < NEAR_INTEGER or fraction > 2**FRACTION_BITS - NEAR_INTEGER):
        ratio += CALIBRATION_OFFSET if ratio + CALIBRATION_OFFSET <= 20 * 2**FRACTION_BITS else -CALIBRATION_OFFSET
    return ratio * F_REF / 2**FRACTION_BITS


def integer_index(word_hz):
    return min(max(int(word_hz / F_REF * 2**FRACTION_BITS) >> FRACTION_BITS, 16), 20) - 16


def choose_coarse(coarse_table, band, word_hz, steps):
    """Coarse setting at the end of calibration: the table's, moved while G is clamped or outside the window."""
    calibration = calibration_word(word_hz)
    coarse = int(coarse_table[band, integer_index(calibration)])
    for _ in range(MAX_COARSE_MOVES):
        gain = 1 / calibration / steps[coarse]
        if (gain >= G_MAX or gain > WINDOW_HIGH) and coarse < COARSE_SETTINGS - 1:
            coarse += 1
        elif (gain <= G_MIN or gain < WINDOW_LOW) and coarse > 0:
            coarse -= 1
        else:
            break
    return coarse


def gain_margin(gain):
    return min(gain - G_MIN, G_MAX - gain)


def has_fraction(word_hz):
    return round(word_hz / F_REF * 2**FRACTION_BITS) % 2**FRACTION_BITS != 0


# words
def words(frequencies):
    """Words across 0.8 to 1.0 GHz, with both sides of every place where the search changes band."""
    grid = list(np.arange(WORD_LOW, WORD_HIGH + WORD_STEP / 2, WORD_STEP))
    extra = []
    for low, high in zip(grid[:-1], grid[1:]):
        if search_band(frequencies, low) == search_band(frequencies, high):
            continue
        for _ in range(40):
            middle = (low + high) / 2
            if search_band(frequencies, middle) == search_band(frequencies, low):
                low = middle
            else:
                high = middle
        extra += [low, high]
    return sorted(grid + extra)


# cases
@dataclass
class Case:
    word_hz: float
    choose: Condition
    hold: Condition
    band: int
    vtune: float
    coarse: int
    gain_choose: float
    gain_hold: float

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


def evaluate(choose_ends, hold_ends, search, curves, steps, coarse_table):
    """Every case: a word, a choosing end and a holding end at the other temperature.

    search[end] holds the 16 band frequencies at 0.85 V at a choosing end, curves[hold][band]
    the (vtune, Hz) points of a band at a holding end, and steps[condition] the DTC step of
    each coarse setting in seconds.
    """
    cases = []
    for choose in choose_ends:
        for word in words(search[choose]):
            band = search_band(search[choose], word)
            coarse = choose_coarse(coarse_table, band, word, steps[choose])
            for hold in hold_ends:
                if hold.temp == choose.temp:
                    continue
                cases.append(Case(word_hz=word, choose=choose, hold=hold, band=band,
                                  vtune=lock_voltage(curves[hold][band], word), coarse=coarse,
                                  gain_choose=1 / word / steps[choose][coarse], gain_hold=1 / word / steps[hold][coarse]))
    return cases


def describe(case):
    return (f"word {case.word_hz / 1e6:.4f} MHz, band {case.band} chosen at {case.choose}, held at {case.hold}: "
            f"lock voltage {case.vtune:.3f} V (margin {case.voltage_margin * 1e3:.0f} mV), coarse {case.coarse}, "
            f"G {case.gain_choose:.2f} at the choosing end, {case.gain_hold:.2f} held (margin {case.gain_margin:.2f})")


def write_cases(path, cases):
    with open(path, "w") as handle:
        handle.write("# word_mhz choose_c choose_v hold_c hold_v band vtune_v margin_v coarse g_choose g_hold margin_codes\n")
        for case in cases:
            handle.write(f"{case.word_hz / 1e6:.4f} {case.choose.temp:g} {case.choose.vdd:.2f} {case.hold.temp:g} "
                         f"{case.hold.vdd:.2f} {case.band} {case.vtune:.4f} {case.voltage_margin:.4f} {case.coarse} "
                         f"{case.gain_choose:.3f} {case.gain_hold:.3f} {case.gain_margin:.3f}\n")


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


def header_path(corner, condition):
    return corner.folder / f"header_{condition.name}.spice"


def ring_run(corner, condition, points, periods, stem):
    folder = corner.folder / f"ring_{condition.name}"
    run_ngspice(ring_deck(condition, header_path(corner, condition), corner.netlist, points, periods), folder, stem)
    return ring_frequencies(folder, points, condition.vdd)


def dtc_run(corner, condition, settings):
    """DTC step in seconds of each coarse setting asked for, keyed by setting."""
    folder = corner.folder / f"dtc_{condition.name}"
    log = run_ngspice(dtc_deck(condition, header_path(corner, condition), corner.netlist, settings), folder, "dtc")
    return {setting: span / DTC_CODES for setting, span in coarse_spans(log, settings).items()}


def main(argv=None):
    argparse.ArgumentParser(description=__doc__.splitlines()[0]).parse_args(argv)
    corner = Corner.from_environment()
    try:
        coarse_table, _ = read_tables(TABLES)
    except TableError as error:
        raise DriftError(str(error)) from error
    print(f"drift: corner {corner.name}, netlist {corner.netlist}")

    choose_ends = [Condition(temp, corner.vdd) for temp in TEMPERATURES]
    hold_ends = [Condition(temp, vdd) for temp in TEMPERATURES for vdd in SUPPLIES]
    search_points = [(band, SEARCH_VTUNE) for band in range(BANDS)]
    for condition in set(choose_ends + hold_ends):
        header_path(corner, condition).write_text(condition_header(corner.header, condition))

    # every band at 0.85 V and every coarse setting at the choosing ends
    all_settings = list(range(COARSE_SETTINGS))
    tt_periods = {band: band_period(band) for band in range(BANDS)}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        rings = {end: pool.submit(ring_run, corner, end, search_points, tt_periods, "search") for end in choose_ends}
        dtcs = {end: pool.submit(dtc_run, corner, end, all_settings) for end in choose_ends}
        search = {end: np.array([run.result()[band, SEARCH_VTUNE] for band in range(BANDS)]) for end, run in rings.items()}
        steps = {end: run.result() for end, run in dtcs.items()}
    for end in choose_ends:
        print(f"drift: bands at {SEARCH_VTUNE} V at {end}: "
              + " ".join(f"{value / 1e6:.1f}" for value in search[end]) + " MHz")

    # what each holding end needs: the bands and coarse settings chosen at the other end
    bands_needed, settings_needed = {}, {}
    for hold in hold_ends:
        bands, settings = set(), set()
        for end in choose_ends:
            if end.temp == hold.temp:
                continue
            for word in words(search[end]):
                band = search_band(search[end], word)
                bands.add(band)
                settings.add(choose_coarse(coarse_table, band, word, steps[end]))
        bands_needed[hold], settings_needed[hold] = sorted(bands), sorted(settings)

    # Each held run lasts six periods of 0.8 times the band's frequency at 0.85 V at the same
    # temperature, which covers 0.4 V and the other supply end.
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs, dtcs = {}, {}
        for hold in hold_ends:
            same = next(end for end in choose_ends if end.temp == hold.temp)
            periods = {band: 1 / (0.8 * search[same][band]) for band in bands_needed[hold]}
            points = [(band, vtune) for band in bands_needed[hold] for vtune in HOLD_VTUNES]
            runs[hold] = pool.submit(ring_run, corner, hold, points, periods, "hold")
            if hold not in steps:
                dtcs[hold] = pool.submit(dtc_run, corner, hold, settings_needed[hold])
        curves = {hold: {band: [(vtune, run.result()[band, vtune]) for vtune in HOLD_VTUNES] for band in bands_needed[hold]}
                  for hold, run in runs.items()}
        steps.update({hold: run.result() for hold, run in dtcs.items()})
    for hold in hold_ends:
        for band in bands_needed[hold]:
            print(f"drift: band {band} at {hold}: " + ", ".join(f"{frequency / 1e6:.1f} MHz at {vtune:g} V"
                                                                for vtune, frequency in curves[hold][band]))
    for condition, step in sorted(steps.items(), key=lambda item: (item[0].temp, item[0].vdd)):
        print(f"drift: DTC step at {condition}: " + ", ".join(f"{value * 1e12:.3f} ps at coarse {setting}"
                                                            for setting, value in sorted(step.items())))

    cases = evaluate(choose_ends, hold_ends, search, curves, steps, coarse_table)
    write_cases(corner.folder / "drift_cases.txt", cases)
    band_case = worst(cases, lambda case: case.voltage_margin)
    gain_case = worst([case for case in cases if has_fraction(case.word_hz)], lambda case: case.gain_margin)
    print(f"drift: {len(cases)} cases in drift_cases.txt")
    print(f"drift: worst lock voltage: {describe(band_case)}")
    print(f"drift: worst G: {describe(gain_case)}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {"hold_margin_v": band_case.voltage_margin, "g_margin_codes": gain_case.gain_margin,
               "worst_hold_word_mhz": band_case.word_hz / 1e6, "worst_g_word_mhz": gain_case.word_hz / 1e6,
               "cpu_s": usage.ru_utime + usage.ru_stime}
    for name, value in figures.items():
        measure.print_figure(name, value)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DriftError, measure.MeasureError) as error:
        print(f"drift: {error}", file=sys.stderr)
        sys.exit(1)
