"""Reference spur bench: the ring's gain from its own runs, then the detector, pump and filter in lock."""

import argparse
import math
import resource
import sys
from pathlib import Path

import numpy as np
from scipy import linalg

from benches import drift, measure
from benches import model_blocks as blocks

F_REF = 50e6
REFERENCE_PERIOD = 1 / F_REF
TARGET_HZ = 912.5e6
HARMONICS = 5

# ring runs
BAND_GUESS_HZ, BAND_GUESS_FIRST = 0.40e9, 0
SEARCH_RING_CYCLES = 5
CURVE_STEP = 0.05
CURVE_ROUNDS = 2
VTUNE_LOW, VTUNE_HIGH = 0.4, 1.3

# detector and pump runs
FIRST_EDGE = 3.5e-9
# cycles start 2 ns before each reference edge, before ref_clk rises
CYCLE_LEAD = 2e-9
TAIL = 0.2e-9
# On the extraction the trim settles some 8 mV below its static balance at tt, at about 1.6 mV a
# cycle, so the first five cycles of each search run are left out.
SEARCH_SETTLE_CYCLES, SEARCH_MEASURED_CYCLES = 5, 2
# The second search point lies at least 10 ps from the first, because single cycles scatter by
# up to 0.1 fC, and a step of under a picosecond gave a slope of 13 uA at ff_cold.
ICP_NOMINAL = 100e-6
SEARCH_STEP = 10e-12
LEAD_CYCLES, WINDOW_CYCLES = 2, 4
# Lock is judged by the window's net charge. One ps of it moves the fundamental by about 1 dB at
# tt. The trim's dither moved vtune's cycle means by 20 uV over a three-cycle window at ff_cold,
# what 4 ps of steady error would add, so vtune's drift is held to that of 10 ps.
LOCK_TOLERANCE = 1e-12
DRIFT_TOLERANCE = 10e-12
POINTS_PER_CYCLE = 2000


class SpurError(RuntimeError):
    pass


def log(text):
    print(f"refspur: {text}", flush=True)


# netlist
def cp_source(netlist_text):
    """'extracted' when the netlist carries Magic's extraction of cp, 'schematic' when it carries cp's schematic."""
    if not any(line.split()[:2] == [".subckt", "cp"] for line in netlist_text.splitlines()):
        raise SpurError("the netlist holds no subcircuit cp")
    # signoff heads its own extraction "extracted by Magic" and the project's "extracted by the project"
    return "extracted" if "* cp, extracted by " in netlist_text else "schematic"


# measurements
def cycle_starts(time, reference, vdd):
    """Start of each detector cycle: CYCLE_LEAD before each rising edge of ref_dtc."""
    edges = measure.crossings(time, reference, vdd / 2, "rise")
    if edges.size < 2:
        raise measure.MeasureError(f"{edges.size} rising edges of ref_dtc, fewer than two")
    return edges - CYCLE_LEAD


def cycle_charges(time, current, starts):
    """Net charge into the filter in each cycle between consecutive starts."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 2:
        raise measure.MeasureError("time and current must be of one length, two points or more")
    starts = np.asarray(starts, dtype=float)
    if starts.size < 2 or starts[0] < time[0] or starts[-1] > time[-1]:
        raise measure.MeasureError("the cycles lie outside the run")
    return np.diff(np.interp(starts, time, blocks.integral(time, current)))


def cycle_means(time, values, starts):
    """Time average of values over each cycle between consecutive starts."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    area = np.diff(np.interp(starts, time, blocks.integral(time, values)))
    return area / np.diff(starts)


def secant_offset(first, second):
    """Detector offset (divider edge less reference edge) at which the line through two
    (offset, charge a cycle) points gives zero charge, and the line's slope in A."""
    (offset_a, charge_a), (offset_b, charge_b) = first, second
    if offset_a == offset_b or charge_a == charge_b:
        raise SpurError("two search points at one offset or one charge give no slope")
    slope = (charge_b - charge_a) / (offset_b - offset_a)
    if slope <= 0:
        raise SpurError(f"the charge falls by {-slope * 1e6:.1f} uA as the divider moves later, so up and dn are "
                        "swapped or the detector is not in its linear range")
    return offset_a - charge_a / slope, slope


def second_point(charge):
    """The search's second offset: one step at the plan's pump current from zero offset, and at
    least SEARCH_STEP from it, on the side that cancels the charge."""
    step = -charge / ICP_NOMINAL
    return math.copysign(max(abs(step), SEARCH_STEP), step)


def lock_curve(vtunes, frequencies, target_hz):
    """Lock voltage and gain (Hz/V) from a parabola through a band's points near the target."""
    vtunes, frequencies = np.asarray(vtunes, dtype=float), np.asarray(frequencies, dtype=float)
    if vtunes.size < 3 or vtunes.shape != frequencies.shape or np.unique(vtunes).size != vtunes.size:
        raise SpurError("the lock curve needs three points or more at distinct control voltages")
    if not np.all(np.isfinite(frequencies)) or np.any(np.diff(frequencies[np.argsort(vtunes)]) <= 0):
        raise SpurError("the band's frequency does not rise with vtune")
    parabola = np.poly1d(np.polyfit(vtunes, frequencies, 2))
    roots = [root.real for root in (parabola - target_hz).roots if abs(root.imag) < 1e-9]
    rising = [root for root in roots if parabola.deriv()(root) > 0]
    if not rising:
        raise SpurError(f"the band's curve does not reach {target_hz / 1e6:.1f} MHz")
    vtune = min(rising, key=lambda root: abs(root - np.mean(vtunes)))
    return float(vtune), float(parabola.deriv()(vtune))


def window_spectrum(time, values, start, cycles, points=POINTS_PER_CYCLE):
    """Amplitude of every bin of a window of whole reference cycles, after its linear drift is removed.

    The drift is the slope of a line through the cycles' means, which the ripple itself does
    not move, and bin k lies at k / cycles of the reference frequency. Returns the
    amplitudes, the drift across the window (last cycle's mean less the first's) and the
    detrended ripple's peak to peak.
    """
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if cycles < 2:
        raise measure.MeasureError("the window needs two cycles or more")
    stop = start + cycles * REFERENCE_PERIOD
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise measure.MeasureError(f"the window {start * 1e9:.2f} to {stop * 1e9:.2f} ns lies outside the run")
    grid = start + np.arange(cycles * points) * REFERENCE_PERIOD / points
    samples = np.interp(grid, time, values)
    means = samples.reshape(cycles, points).mean(axis=1)
    slope = np.polyfit(np.arange(cycles), means, 1)[0]
    ripple = samples - slope * (grid - start) / REFERENCE_PERIOD
    amplitudes = 2 * np.abs(np.fft.rfft(ripple - ripple.mean())) / ripple.size
    return amplitudes, float(means[-1] - means[0]), float(np.ptp(ripple))


def spur_dbc(kvco_hz_per_v, amplitude_v, frequency_hz):
    """Sideband of a sine of this amplitude on vtune, by narrow-band FM: 20 log10(Kvco A / (2 f))."""
    values = np.array([kvco_hz_per_v, frequency_hz], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise measure.MeasureError("the gain and the frequency must be positive numbers")
    if not math.isfinite(amplitude_v) or amplitude_v <= 0:
        raise measure.MeasureError(f"a ripple amplitude of {amplitude_v!r} V has no spur")
    return 20 * math.log10(kvco_hz_per_v * amplitude_v / (2 * frequency_hz))


def harmonic_spurs(amplitudes, cycles, kvco_hz_per_v, harmonics=HARMONICS):
    """The spur at each harmonic of the reference, and the worst bin between harmonics, in dBc."""
    if amplitudes.size <= harmonics * cycles:
        raise measure.MeasureError(f"the window's spectrum stops below harmonic {harmonics}")
    levels = [spur_dbc(kvco_hz_per_v, amplitudes[n * cycles], n * F_REF) for n in range(1, harmonics + 1)]
    between = [spur_dbc(kvco_hz_per_v, amplitudes[k], k * F_REF / cycles)
               for k in range(1, harmonics * cycles) if k % cycles]
    return levels, max(between) if between else -math.inf


def worst_harmonic(levels):
    """Harmonic number (from 1) and level of the highest spur; the lower harmonic of two equal ones."""
    if len(levels) == 0 or not all(math.isfinite(level) for level in levels):
        raise measure.MeasureError("no finite spur levels to pick from")
    index = int(np.argmax(levels))
    return index + 1, float(levels[index])


def drift_per_charge(ladder, lead_cycles, window_cycles):
    """vtune's drift across the window for a net charge of one coulomb each cycle, from rest.

    The charge arrives at the start of every cycle into the drawn ladder (R1 and C1 from
    vctrl, C2 on vctrl, R3 into C3 on vtune). A charge that the loop would take out first
    builds up across R1 and R3 and then ramps all three capacitors together, and both show as
    a drift of the window's cycle means.
    """
    r1, c1, c2, r3, c3 = ladder
    # states: zero node, vctrl, vtune
    system = np.array([[-1 / (r1 * c1), 1 / (r1 * c1), 0.0],
                       [1 / (r1 * c2), -1 / (r1 * c2) - 1 / (r3 * c2), 1 / (r3 * c2)],
                       [0.0, 1 / (r3 * c3), -1 / (r3 * c3)]])
    steps = 200
    step = linalg.expm(system * REFERENCE_PERIOD / steps)
    state = np.zeros(3)
    means = []
    for cycle in range(lead_cycles + window_cycles):
        state = state + np.array([0.0, 1 / c2, 0.0])
        total = 0.0
        for _ in range(steps):
            state = step @ state
            total += state[2]
        means.append(total / steps)
    return means[-1] - means[lead_cycles]


# decks
def timing_lines(offset, lock_voltage, trim, band=None):
    lines = [f".param reference_delay={FIRST_EDGE:.6e} divider_delay={FIRST_EDGE + offset:.6e}",
             f".param lock_voltage={lock_voltage:.6f} trim_preset={trim:.6f}"]
    if band is not None:
        lines.append(".param " + " ".join(f"band_bit{bit}={(band >> bit) & 1}" for bit in range(4)))
    return "\n".join(lines) + "\n"


RUN_COLUMNS = ("time", "pump_current", "trim", "v(ref_dtc)", "v(div_out)", "v(vtune)")


def read_run(path, vdd, cycles):
    """A search or lock run's waveforms, and the starts of its first cycles and of the one after."""
    data = measure.load_columns(path, RUN_COLUMNS)
    starts = cycle_starts(data["time"], data["v(ref_dtc)"], vdd)
    if starts.size < cycles:
        raise measure.MeasureError(f"{path}: {starts.size} detector cycles of the {cycles} the run should hold")
    return data, np.append(starts[:cycles], starts[cycles - 1] + REFERENCE_PERIOD)


def run_pump_deck(corner, folder, template, lines, cycles):
    stop = FIRST_EDGE + cycles * REFERENCE_PERIOD - CYCLE_LEAD + TAIL
    deck = blocks.write_deck(corner, template, folder, extra=lines, vectors=dict(run_stop=[stop]))
    blocks.run_ngspice(deck)
    return read_run(folder / f"{Path(template).stem}.txt", corner.vdd, cycles)


def edge_offset(data, starts, vdd):
    """Mean of divider edge less reference edge over the cycles between starts."""
    reference = measure.crossings(data["time"], data["v(ref_dtc)"], vdd / 2, "rise")
    divider = measure.crossings(data["time"], data["v(div_out)"], vdd / 2, "rise")
    inside = (reference > starts[0]) & (reference < starts[-1])
    return float(np.mean(measure.detector_errors_ps(reference[inside], divider, 2e-9))) * 1e-12


# ring
class BandFrequencies:
    """Each band's frequency at vpreset, run when the search first asks for it."""

    def __init__(self, corner, folder, vpreset):
        self.corner, self.folder, self.vpreset = corner, folder, vpreset
        self.measured = {}

    def guess(self, band):
        if not self.measured:
            return BAND_GUESS_HZ * drift.BAND_RATIO ** (band - BAND_GUESS_FIRST)
        nearest = min(self.measured, key=lambda known: abs(known - band))
        return self.measured[nearest] * drift.BAND_RATIO ** (band - nearest)

    def __getitem__(self, band):
        band = int(band)
        if not 0 <= band < drift.BANDS:
            raise IndexError(band)
        if band not in self.measured:
            frequency, _, _ = blocks.ring_runs(self.corner, self.folder / f"band{band}", [band], [self.vpreset],
                                               [1 / self.guess(band)], cycles=SEARCH_RING_CYCLES)
            self.measured[band] = float(frequency[0])
        return self.measured[band]


def preset_voltage(corner, folder):
    """vpreset at the corner, from an operating point of the ring fixture."""
    folder.mkdir(parents=True, exist_ok=True)
    condition = drift.Condition(corner.temp, corner.vdd)
    lines = drift.ring_lines(condition, "vpreset", corner.header, corner.netlist)
    lines += ["op", "let preset = v(vpreset)", "echo vpreset = $&preset", ".endc", ".end"]
    deck = folder / "run.sp"
    deck.write_text("\n".join(lines) + "\n")
    text, _ = blocks.run_ngspice(deck)
    return drift.preset_voltage(text)


def band_lock(corner, folder, band, preset_hz, vpreset):
    """Lock voltage and Kvco of a band at TARGET_HZ, from three ring runs around an estimate, and
    three more around the first answer if it lies outside them."""
    centre = vpreset + math.log(TARGET_HZ / preset_hz) / drift.SIZING_GAIN
    points = {}
    for round_index in range(CURVE_ROUNDS):
        tunes = [tune for tune in (centre - CURVE_STEP, centre, centre + CURVE_STEP) if round(tune, 4) not in points]
        if min(tunes) < VTUNE_LOW - CURVE_STEP or max(tunes) > VTUNE_HIGH + CURVE_STEP:
            raise SpurError(f"band {band} reaches {TARGET_HZ / 1e6:.1f} MHz near {centre:.3f} V, outside "
                            f"{VTUNE_LOW} to {VTUNE_HIGH} V")
        frequencies, _, _ = blocks.ring_runs(corner, folder / f"band{band}_curve{round_index}", [band] * len(tunes),
                                             tunes, [1 / TARGET_HZ] * len(tunes))
        points.update({round(tune, 4): float(value) for tune, value in zip(tunes, frequencies)})
        nearest = sorted(points, key=lambda tune: abs(tune - centre))[:3]
        vtune, kvco = lock_curve(nearest, [points[tune] for tune in nearest], TARGET_HZ)
        if min(nearest) <= vtune <= max(nearest):
            return vtune, kvco, points
        centre = vtune
    raise SpurError(f"band {band}: the lock voltage {vtune:.3f} V still lies outside the points run")


def measure_band(corner, band, preset_hz, vpreset):
    folder = corner.folder / f"band{band}"
    vtune, kvco, points = band_lock(corner, folder / "ring", band, preset_hz, vpreset)
    log(f"band {band}: " + ", ".join(f"{points[tune] / 1e6:.2f} MHz at {tune:.3f} V" for tune in sorted(points))
        + f"; lock at {vtune:.4f} V, Kvco {kvco / 1e6:.1f} MHz/V")
    if not VTUNE_LOW <= vtune <= VTUNE_HIGH:
        raise SpurError(f"band {band} locks at {vtune:.3f} V, outside {VTUNE_LOW} to {VTUNE_HIGH} V")

    # trim at its static balance, settled by its own loop in the first search run
    balance, _ = blocks.pump_balance(corner, folder / "pump_balance", vtune)
    search, trim, offset = [], balance, 0.0
    for name in ("search", "search_second"):
        cycles = SEARCH_SETTLE_CYCLES + SEARCH_MEASURED_CYCLES
        data, starts = run_pump_deck(corner, folder / name, "refspur_search.sp", timing_lines(offset, vtune, trim),
                                     cycles)
        charges = cycle_charges(data["time"], data["pump_current"], starts)
        trims = cycle_means(data["time"], data["trim"], starts)
        log(f"band {band}: search at {offset * 1e12:+.2f} ps, trim from {trim:.4f} V: charge "
            + ", ".join(f"{value * 1e15:+.3f}" for value in charges) + " fC, trim "
            + ", ".join(f"{value:.4f}" for value in trims) + " V a cycle")
        search.append((offset, float(np.mean(charges[SEARCH_SETTLE_CYCLES:]))))
        trim = float(np.mean(trims[SEARCH_SETTLE_CYCLES:]))
        offset = second_point(search[0][1])
    offset, current = secant_offset(*search)
    log(f"band {band}: the charge rises {current * 1e6:.2f} uA with the divider's delay and is zero with the "
        f"divider {offset * 1e12:+.2f} ps from the reference")

    # in lock, loaded by the ring
    cycles = LEAD_CYCLES + WINDOW_CYCLES
    data, starts = run_pump_deck(corner, folder / "lock", "refspur_lock.sp", timing_lines(offset, vtune, trim, band),
                                 cycles)
    window = starts[LEAD_CYCLES:]
    charges = cycle_charges(data["time"], data["pump_current"], starts)
    window_charge = float(np.mean(charges[LEAD_CYCLES:]))
    lock_error = window_charge / current
    amplitudes, vtune_drift, ripple_pp = window_spectrum(data["time"], data["v(vtune)"], window[0], WINDOW_CYCLES)
    drift_limit = abs(drift_per_charge(blocks.drawn_filter(corner.netlist), LEAD_CYCLES, WINDOW_CYCLES)) \
        * current * DRIFT_TOLERANCE
    levels, between = harmonic_spurs(amplitudes, WINDOW_CYCLES, kvco)
    worst, level = worst_harmonic(levels)
    trims = cycle_means(data["time"], data["trim"], starts)
    log(f"band {band}: lock run: charge " + ", ".join(f"{value * 1e15:+.3f}" for value in charges)
        + " fC, trim " + ", ".join(f"{value:.4f}" for value in trims) + " V a cycle")
    log(f"band {band}: window of {WINDOW_CYCLES} cycles after {LEAD_CYCLES}: {window_charge * 1e15:+.4f} fC a cycle "
        f"({lock_error * 1e12:+.3f} ps), vtune drift {vtune_drift * 1e6:+.2f} uV against {drift_limit * 1e6:.2f} uV "
        f"for {DRIFT_TOLERANCE * 1e12:g} ps of steady error, ripple {ripple_pp * 1e6:.2f} uV peak to peak")
    log(f"band {band}: harmonics " + ", ".join(f"{amplitudes[n * WINDOW_CYCLES] * 1e6:.3f}"
                                              for n in range(1, HARMONICS + 1)) + " uV, spurs "
        + ", ".join(f"{value:.1f}" for value in levels) + f" dBc, worst between harmonics {between:.1f} dBc")
    log("CPU seconds by deck: " + ", ".join(f"{name.replace(str(corner.folder) + '/', '')} {seconds:.1f}"
                                           for name, seconds in blocks.CPU_BY_DECK.items()))
    if abs(lock_error) > LOCK_TOLERANCE or abs(vtune_drift) > drift_limit:
        raise SpurError(f"band {band}: the window is not in lock: {lock_error * 1e12:+.3f} ps of net charge and "
                        f"{vtune_drift * 1e6:+.2f} uV of vtune drift, against {LOCK_TOLERANCE * 1e12:g} ps "
                        f"and {drift_limit * 1e6:.2f} uV")

    figures = {"spur_dbc": level, "worst_harmonic": worst,
               **{f"spur_n{n}_dbc": value for n, value in enumerate(levels, 1)},
               "between_harmonics_dbc": between, "ripple_pp_uv": ripple_pp * 1e6,
               "fundamental_uv": amplitudes[WINDOW_CYCLES] * 1e6, "kvco_mhz_per_v": kvco / 1e6, "lock_vtune_v": vtune,
               "band": band, "vpreset_v": vpreset, "offset_ps": offset * 1e12,
               "edge_offset_ps": edge_offset(data, window, corner.vdd) * 1e12,
               "window_charge_fc": window_charge * 1e15, "lock_error_ps": lock_error * 1e12,
               "vtune_drift_uv": vtune_drift * 1e6, "trim_v": trim, "charge_slope_ua": current * 1e6}
    return figures


def main(argv=None):
    argparse.ArgumentParser(description=__doc__.splitlines()[0]).parse_args(argv)
    corner = blocks.Corner.from_environment()
    corner.folder.mkdir(parents=True, exist_ok=True)
    source = cp_source(corner.netlist.read_text())
    log(f"corner {corner.name} ({corner.vdd} V, {corner.temp} C), cp from the {source}, netlist {corner.netlist}")

    vpreset = preset_voltage(corner, corner.folder / "vpreset")
    frequencies = BandFrequencies(corner, corner.folder / "search", vpreset)
    bands = drift.search_bands(frequencies, TARGET_HZ)
    log(f"the search at vpreset {vpreset:.4f} V keeps band {' or '.join(str(band) for band in bands)} for "
        f"{TARGET_HZ / 1e6:.1f} MHz, from " + ", ".join(f"band {band} {value / 1e6:.2f} MHz"
                                                       for band, value in sorted(frequencies.measured.items())))

    results = {}
    for band in bands:
        results[band] = measure_band(corner, band, frequencies[band], vpreset)
    figures = max(results.values(), key=lambda result: result["spur_dbc"])
    if len(results) > 1:
        log(f"the figures below are band {figures['band']:g}'s, the worse of the bands the search can keep")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime
    figures["cp_extracted"] = float(source == "extracted")
    log(f"spur_dbc is the worst harmonic of vtune's ripple over the window, by narrow-band FM with the ring's "
        f"gain at the lock voltage, {source} cp at {corner.name}")
    for name, value in figures.items():
        measure.print_figure(name, value)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpurError, blocks.BlockError, drift.DriftError, measure.MeasureError, ValueError) as error:
        print(f"refspur: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
