"""Model bench: the block decks at the corner give the loop's parameters, then the model runs."""

import argparse
import dataclasses
import json
import resource
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from benches import measure
from benches import model_blocks as blocks
from model import continuous, control, discrete, noise
from model.parameters import Parameters

F_REF = 50e6
RATIOS = (16.0, 18.25, 20.0)
NOMINAL_RATIO = 18.25
PRESET_VTUNE = 0.85
CURVE_TUNES = (0.4, PRESET_VTUNE, 1.3)
CHOSEN_TUNES = (0.6, 1.1)
KVCO_STEP = 0.05
# probe current into vring, either way, about 1 % of the ring's feed
INJECTION = 5e-6
BBPD_SEEDS = (1, 2, 3)
NOISE_OFFSETS = np.geomspace(1e3, 100e6, 600)
BANDWIDTH_TARGET = 1e6
# the trim's ends, for its mean step
BBTRIM_ENDS = (0, 127)
NEAR_INTEGER = 18 + 2**-20


@dataclass(frozen=True)
class Scope:
    """What an extraction measures. The ring's curves cover the bands that the search chooses
    for each ratio, and the pump, filter and divider run at the nominal ratio's lock point.
    Without noise every noise run is left out, and the Parameters carry no noise sources and
    no bbpd jitter. Without dtc_bits the DTC table is straight between codes 0 and 127. The
    bbpd's offset is the worst of its mismatch seeds, or nominal with none.
    """
    ratios: tuple = RATIOS
    nominal: float = NOMINAL_RATIO
    noise: bool = True
    dtc_bits: bool = True
    bbpd_seeds: tuple = BBPD_SEEDS


def band_periods(frequencies):
    return 1 / np.asarray(frequencies, dtype=float)


# ring chain
def ring_chain(corner, log, scope):
    folder = corner.folder / "ring"
    nominal = scope.nominal
    cpu = 0.0

    # Every band at the preset, for the search's choice. These runs are sized for a ring a
    # little slower than the slow corner's, 0.40 GHz at band 0 and 5.2 % a band, so that every
    # corner gets four periods or more.
    bands = np.arange(blocks.BAND_COUNT)
    guess = 0.40e9 * 1.052**bands
    preset, _, used = blocks.ring_runs(corner, folder / "preset", bands, np.full(bands.size, PRESET_VTUNE),
                                       band_periods(guess), cycles=5)
    cpu += used
    points = {band: {PRESET_VTUNE: preset[band]} for band in bands}
    targets = {ratio: ratio * F_REF for ratio in scope.ratios}
    first = {ratio: continuous.search_band(dict(zip(bands, preset)), target) for ratio, target in targets.items()}

    # Curves of the bands the search chooses, and of a neighbour where the choice can't reach
    # its target, as the sequencer's retries would step. Every point of a band runs at the
    # period of that band at the preset, so the curve's points share one time step.
    measured = []
    wanted = sorted(set(first.values()))
    for _ in range(continuous.BAND_RETRIES + 1):
        runs = [(band, tune) for band in wanted for tune in CURVE_TUNES]
        freqs, _, used = blocks.ring_runs(corner, folder / f"curves{len(measured)}", [b for b, _ in runs],
                                          [t for _, t in runs], band_periods([preset[b] for b, _ in runs]))
        cpu += used
        for (band, tune), frequency in zip(runs, freqs):
            points[band][tune] = frequency
        measured += wanted
        wanted = []
        for ratio, target in targets.items():
            band = first[ratio]
            while band in measured and not points[band][CURVE_TUNES[0]] <= target <= points[band][CURVE_TUNES[-1]]:
                band += 1 if target > points[band][CURVE_TUNES[-1]] else -1
            if band not in measured and 0 <= band < blocks.BAND_COUNT and band not in wanted:
                wanted.append(band)
        if not wanted:
            break
    estimates = {ratio: continuous.lock_point(curves_of(points, measured), target)
                 for ratio, target in targets.items()}

    # chosen bands: two more curve points, and the points around each lock voltage
    chosen = {ratio: estimate[0] for ratio, estimate in estimates.items()}
    runs = [(band, tune, 0.0) for band in sorted(set(chosen.values())) for tune in CHOSEN_TUNES]
    for ratio, (band, vtune, _) in estimates.items():
        runs += [(band, vtune - KVCO_STEP, 0.0), (band, vtune + KVCO_STEP, 0.0)]
    nominal_band, nominal_vtune, _ = estimates[nominal]
    probes = 0
    if scope.noise:
        runs += [(nominal_band, nominal_vtune, 0.0), (nominal_band, nominal_vtune, INJECTION),
                 (nominal_band, nominal_vtune, -INJECTION)]
        probes = 3
    freqs, powers, used = blocks.ring_runs(
        corner, folder / "chosen", [r[0] for r in runs], [r[1] for r in runs],
        band_periods([preset[r[0]] for r in runs]), inject=[r[2] for r in runs])
    cpu += used
    for (band, tune, _), frequency in zip(runs[:len(runs) - probes], freqs[:len(runs) - probes]):
        points[band][tune] = frequency

    curves = band_curves(points)
    locks = {}
    for ratio, target in targets.items():
        band, vtune, kvco = continuous.lock_point(curves, target)
        locks[ratio] = dict(band=band, vtune=vtune, kvco=kvco)
        log(f"model: N = {ratio:g}, band {band}, lock vtune {vtune:.3f} V, Kvco {kvco / 1e6:.1f} MHz/V")
    result = dict(points=points, curves=curves, locks=locks, measured=sorted(measured), preset=preset, cpu=cpu)
    if not scope.noise:
        return result

    # the ring's sensitivity to the current into vring, taken at the estimate next to the lock point
    if locks[nominal]["band"] != nominal_band:
        raise blocks.BlockError("the nominal lock point moved to another band once its curve was measured")
    base, raised, lowered = freqs[-3:]
    feed_gain = (raised - lowered) / (2 * INJECTION)
    if feed_gain <= 0:
        raise blocks.BlockError(f"the ring slows down by {-feed_gain * 1e-12:.3f} MHz/uA with more current into vring")
    ring_power = float(powers[-3])
    log(f"model: ring frequency {base / 1e6:.1f} MHz, {feed_gain * 1e-12:.3f} MHz/uA of current into vring")

    # impulse sensitivity at the nominal lock point
    period = 1 / targets[nominal]
    kicks = blocks.kick_times(period)
    stop = kicks[-1] + 2 * period
    isf_folder = folder / "isf"
    deck = blocks.write_deck(corner, "model_isf.sp", isf_folder, extra=blocks.kick_source(kicks),
                             vectors=dict(isf_band=[nominal_band], isf_tune=[locks[nominal]["vtune"]],
                                          isf_period=[period], isf_stop=[stop]))
    _, used = blocks.run_ngspice(deck)
    cpu += used
    data = measure.load_wrdata(isf_folder / "isf.txt")
    waves = [data["ring1"], data["ring2"], data["ring3"]]
    # the ring's nodes swing between ground and vring, so edges are taken at half of vring
    settled = data["time"] >= kicks[0] - 4 * period
    level = float(np.mean(data["vring"][settled])) / 2
    phases, isf, ring_period, residual = blocks.impulse_sensitivity(data["time"], waves, kicks, period, level)
    log(f"model: impulse sensitivity from {kicks.size} kicks of {blocks.ISF_CHARGE * 1e15:g} fC, "
        f"edge fit residual {residual * 1e15:.0f} fs, edges at {level:.3f} V")

    # the ring frozen over one clean cycle before the kicks
    rises = measure.crossings(data["time"], data["ring1"], level, "rise")
    start = rises[rises < kicks[0] - ring_period][-1]
    freeze_phases, levels = blocks.freeze_levels(data["time"], waves, start, ring_period)
    quiet = (data["time"] >= start - 2 * ring_period) & (data["time"] <= start + ring_period)
    noise_folder = folder / "noise"
    deck = blocks.write_deck(
        corner, "model_ring_noise.sp", noise_folder,
        vectors=dict(freeze_band=[nominal_band], freeze_tune=[locks[nominal]["vtune"]],
                     freeze_vring=[np.mean(data["vring"][quiet])],
                     freeze_ring1=levels[0], freeze_ring2=levels[1], freeze_ring3=levels[2]),
        counts={"freeze_count": freeze_phases.size})
    _, used = blocks.run_ngspice(deck)
    cpu += used
    instances = blocks.vco_instances(corner.netlist)
    stage = blocks.stage_noise(noise_folder, freeze_phases.size, stage=f"xvco.{instances['stages'][0]}.")
    result.update(isf=(phases, isf), freeze_phases=freeze_phases, stage=stage, stage_count=len(instances["stages"]),
                  instances=instances, feed_gain=feed_gain, ring_power=ring_power, ring_hz=1 / ring_period,
                  noise_folder=noise_folder, cpu=cpu)
    return result


# the other blocks
def bbpd_runs(corner, folder, seeds, log):
    """The bbpd's offset for each seed, and its mean trim step from the first run.

    With no seeds, one nominal run.
    """
    cpu = 0.0
    offsets = []
    step = None
    for seed in seeds or (None,):
        name = "bbpd" if seed is None else f"bbpd_seed{seed}"
        offset, delays, used = blocks.run_bbpd(corner, folder / name, seed, BBTRIM_ENDS if step is None else ())
        cpu += used
        offsets.append(offset)
        if step is None:
            step = blocks.trim_step(BBTRIM_ENDS, delays)
    where = "nominal" if not seeds else "with mismatch, seeds " + ", ".join(str(seed) for seed in seeds)
    log(f"model: bbpd offset {where}: " + ", ".join(f"{1e12 * offset:+.2f}" for offset in offsets)
        + f" ps; trim step {1e12 * step:.3f} ps from codes {BBTRIM_ENDS[0]} to {BBTRIM_ENDS[1]}")
    return offsets, step, cpu


def other_chain(corner, locks_ready, ring, log, scope):
    folder = corner.folder
    nominal = scope.nominal
    cpu = 0.0

    startup, used = blocks.run_bias(corner, folder / "bias")
    cpu += used

    # DTC: the coarse search at codes 0 and 127, then the bit codes at the chosen setting
    search = [(0, 0)] * blocks.DTC_FIRST_EDGE + [(coarse, code) for coarse in range(4) for code in (0, 127)]
    delays, _, dtc_data, used = blocks.run_dtc(corner, folder / "dtc_search", search)
    cpu += used
    low, high = delays[blocks.DTC_FIRST_EDGE::2], delays[blocks.DTC_FIRST_EDGE + 1::2]
    coarse = blocks.choose_coarse(high - low)
    codes = [code for code in blocks.DTC_BIT_CODES if code not in (0, 127)]
    if scope.dtc_bits:
        # codes 0 and 127 at this setting come from the search
        bits = [(coarse, 0)] * blocks.DTC_FIRST_EDGE + [(coarse, code) for code in codes]
        bit_delays, _, dtc_data, used = blocks.run_dtc(corner, folder / "dtc_bits", bits)
        cpu += used
        measured = dict(zip(codes, bit_delays[blocks.DTC_FIRST_EDGE:]))
        measured.update({0: low[coarse], 127: high[coarse]})
        table, chosen_line = blocks.dtc_table([measured[code] for code in blocks.DTC_BIT_CODES], low, high)
        shape = f"INL {1e12 * blocks.inl(chosen_line):.2f} ps from {len(blocks.DTC_BIT_CODES)} codes"
    else:
        table = blocks.straight_dtc_table(low, high)
        shape = "straight between codes 0 and 127"
    log(f"model: DTC coarse {coarse}, spans {', '.join(f'{1e12 * s:.0f}' for s in high - low)} ps, {shape}")

    offsets, bbtrim_step, used = bbpd_runs(corner, folder, scope.bbpd_seeds, log)
    cpu += used

    # divider at the nominal ring frequency
    divider_delays, _, divider_data, used = blocks.run_divider(corner, folder / "divider", nominal * F_REF)
    cpu += used

    # pump and detector at the nominal lock voltage
    locks_ready.wait()
    if "locks" not in ring:
        raise blocks.BlockError("the ring chain gave no lock voltage")
    vctrl = ring["locks"][nominal]["vtune"]
    balance, used = blocks.pump_balance(corner, folder / "pump_balance", vctrl)
    cpu += used
    cycles, pump_data, used = blocks.run_pump(corner, folder / "pump", vctrl, balance)
    cpu += used
    static, used = blocks.pump_static(corner, folder / "pump_static", vctrl, cycles["trim"], scope.noise)
    cpu += used

    # filter, loaded by the ring at the nominal band
    lpf_folder = folder / "lpf"
    deck = blocks.write_deck(corner, "model_lpf.sp", lpf_folder,
                             vectors=dict(filter_band=[ring["locks"][nominal]["band"]], filter_vctrl=[vctrl],
                                          filter_noise=[int(scope.noise)]))
    _, used = blocks.run_ngspice(deck)
    cpu += used

    result = dict(startup=startup, coarse=coarse, table=table, offsets=offsets, bbtrim_step=bbtrim_step,
                  divider_delay=float(np.mean(divider_delays)), balance=balance, cycles=cycles, static=static,
                  lpf=measure.load_wrdata(lpf_folder / "lpf_ac.txt"), cpu=cpu)
    if not scope.noise:
        return result

    # edges of the reference path, the detector and the divider, frozen where each node switches
    vdd = corner.vdd
    reference = measure.crossings(dtc_data["time"], dtc_data["v(ref_in)"], vdd / 2, "rise")
    middle = blocks.DTC_FIRST_EDGE + codes.index(64)
    points = blocks.edge_points("refbuf", dtc_data, reference[middle] - 0.3e-9, vdd)
    points += blocks.edge_points("dtc", dtc_data, reference[middle] - 0.3e-9, vdd)
    detector = measure.crossings(pump_data["time"], pump_data["reference"], vdd / 2, "rise")
    points += blocks.edge_points("pfd", pump_data, detector[-3] - 0.3e-9, vdd)
    divided = measure.crossings(divider_data["time"], divider_data["v(div_out)"], vdd / 2, "rise")
    clock = measure.crossings(divider_data["time"], divider_data["v(vco_out)"], vdd / 2, "rise")
    points += blocks.edge_points("divider", divider_data, clock[clock < divided[-1]][-1] - 50e-12, vdd)
    edge_folder = folder / "edges"
    deck = blocks.write_deck(corner, "model_edges_noise.sp", edge_folder,
                             extra=f".param dtc_coarse0={coarse & 1} dtc_coarse1={coarse >> 1}\n",
                             vectors=blocks.edge_noise_vectors(points, vdd), counts={"edge_count": len(points)})
    text, used = blocks.run_ngspice(deck)
    cpu += used
    result.update(edges=blocks.edge_jitter(points, edge_folder, text), lpf_noise=lpf_folder / "lpf_noise.txt",
                  pump_noise=folder / "pump_static" / "pump_noise.txt", cpu=cpu)
    return result


# noise sources
# The ring's devices outside its stages and reference, by the group of the feed they belong
# to, matched by prefix. The gate filter's segments are numbered (xrfilt1, xcfilt1 and on), and
# its two bypasses (the logic's and the supply-ramp timer's) with their inverters and the timer
# belong to the fixed path. MPBIAS is the ibias diode whose copies
# bias the follower and the sink, so its noise counts with the bias cell's.
FIXED_PATH = ("xmpfix", "xrfilt", "xcfilt", "xmnbypass", "xmpbypass", "xmpstart", "xmnstart", "xmnleak",
              "xmplog", "xmnlog")
CONTROL_PATH = ("xmpctl", "xmnfol", "xmpfbk", "xrc", "xmpfb", "xmpsk", "xmnskd", "xmnsink")
BIAS_PATH = ("xmpbias",)
FEED_NAMES = {"ring_fixed": "fixed share", "ring_control": "control share", "ring_reference": "ring's reference",
              "ring_other": "other ring devices", "bias": "bias cell"}


def feed_category(device, instances):
    """Category of a device's noise at the held vring, or None for what is counted elsewhere.

    The stages are counted through the impulse sensitivity and the filter in its own run.
    """
    parts = device.lower().split(".")
    if "xbias" in parts:
        return "bias"
    if "xvco" not in parts:
        return None
    inside = parts[parts.index("xvco") + 1] if parts.index("xvco") + 1 < len(parts) else ""
    if inside in instances["stages"]:
        return None
    if inside in instances["reference"]:
        return "ring_reference"
    if inside.startswith(FIXED_PATH):
        return "ring_fixed"
    if inside in CONTROL_PATH:
        return "ring_control"
    if inside in BIAS_PATH:
        return "bias"
    return "ring_other"


def spectrum_by_category(path, categories):
    """Sum of the devices' spectra in each category, keyed by instance prefix."""
    frequency, devices = blocks.load_noise(path)
    sums = {}
    for device, (total, _) in devices.items():
        for prefix, category in categories.items():
            if f".{prefix}." in f".{device}.":
                sums[category] = sums.get(category, np.zeros_like(total)) + total
                break
    return frequency, sums


def noise_sources(ring, other, f_ref):
    sources = {}

    # ring stages, from the impulse sensitivity and the frozen noise
    phases, isf = ring["isf"]
    sensitivity = np.interp(ring["freeze_phases"], phases, isf, period=1.0)
    white, flicker = 0.0, []
    for device, (device_white, device_flicker, exponent) in ring["stage"].items():
        rate, term = noise.isf_terms(sensitivity, device_white, device_flicker, exponent,
                                     stages=ring["stage_count"])
        white += rate
        if term[0] > 0:
            flicker.append(term)
    sources["ring stages"] = dict(kind="ring_phase", category="ring", white=white,
                                  flicker=[list(term) for term in flicker])

    # the ring's feed: current noise into the held vring times the ring's gain from that current
    frequency, devices = blocks.load_noise(ring["noise_folder"] / "vring_noise.txt")
    sums = {}
    for device, (total, _) in devices.items():
        category = feed_category(device, ring["instances"])
        if category is not None:
            sums[category] = sums.get(category, np.zeros_like(total)) + total
    if not any(category.startswith("ring_") for category in sums):
        raise blocks.BlockError("no device of the ring's feed in the vring noise run")
    # a group whose devices give exactly nothing at vring (today the decoder and restorer) is left out
    for category, psd in sums.items():
        if not np.any(psd > 0):
            continue
        sources[f"vring from {FEED_NAMES[category]}"] = dict(
            kind="frequency", category=category, frequency_hz=frequency.tolist(),
            psd=(ring["feed_gain"]**2 * psd).tolist())

    # pump output current, steered into vctrl only for the reset pulse: white noise scales
    # by the duty, slow noise by its square
    duty = other["cycles"]["reset"] * f_ref
    frequency, devices = blocks.load_noise(other["pump_noise"])
    for prefix, category in (("xcp", "pump"), ("xbias", "bias")):
        psd = np.zeros_like(frequency)
        for device, (total, slow) in devices.items():
            if f".{prefix}." in f".{device}.":
                psd += duty * (total - slow) + duty**2 * slow
        sources[f"pump from {'pump' if category == 'pump' else 'bias cell'}"] = dict(
            kind="pump_current", category=category, frequency_hz=frequency.tolist(), psd=psd.tolist())

    # filter resistors and switch at vtune, and the bias cell through the open preset switch
    frequency, sums = spectrum_by_category(other["lpf_noise"], {"xlpf": "filter", "xbias": "bias"})
    for category, psd in sums.items():
        sources[f"vtune from {'filter' if category == 'filter' else 'bias cell'}"] = dict(
            kind="tune_voltage", category=category, frequency_hz=frequency.tolist(), psd=psd.tolist())

    # reference path and divider edges
    for block, entry in other["edges"].items():
        sources[f"{block} edges"] = dict(kind="reference_time", category="reference", white_s2=entry["white_s2"],
                                         flicker=[list(term) for term in entry["flicker"]])
    return sources


# parameters
def curves_of(points, bands):
    curves = {}
    for band in bands:
        tunes = sorted(points[band])
        curves[band] = (np.array(tunes), np.array([points[band][tune] for tune in tunes]))
    return curves


def band_curves(points):
    """Each band's measured points; a band measured at the preset alone borrows the shape of the
    nearest band with a curve, scaled to its own preset frequency."""
    measured = {band: values for band, values in points.items() if len(values) > 1}
    curves = {}
    for band, values in points.items():
        if band in measured:
            tunes = sorted(values)
            curves[band] = (np.array(tunes), np.array([values[t] for t in tunes]))
            continue
        nearest = min(measured, key=lambda other: abs(other - band))
        tunes = sorted(measured[nearest])
        scale = values[PRESET_VTUNE] / measured[nearest][PRESET_VTUNE]
        curves[band] = (np.array(tunes), scale * np.array([measured[nearest][t] for t in tunes]))
    return curves


def filter_parameters(lpf, netlist):
    """The ladder nearest the measured transimpedance, from the drawn values as a start."""
    frequency, transimpedance, _ = blocks.filter_response(lpf)
    return blocks.fit_ladder(frequency, transimpedance, blocks.drawn_filter(netlist))


def worst_offset(offsets):
    """The offset farthest from zero, with its sign; the first of two equal magnitudes."""
    if len(offsets) == 0 or not all(np.isfinite(offsets)):
        raise blocks.BlockError("no bbpd offsets, or one that is not a number")
    return float(max(offsets, key=abs))


def build_parameters(corner, ring, other, sources, jitter_s):
    static, cycles = other["static"], other["cycles"]
    icp = (static["up"] + static["down"]) / 2
    ladder, misfit = filter_parameters(other["lpf"], corner.netlist)
    frequency, transimpedance, _ = blocks.filter_response(other["lpf"])
    # extra charge beyond the mismatch during the reset pulse, as a steady current
    leak = (cycles["charge"] - (static["up"] - static["down"]) * cycles["reset"]) * F_REF
    parameters = Parameters(
        corner=corner.name, vdd=corner.vdd, temp=corner.temp, f_ref_hz=F_REF,
        band_curves=ring["curves"], divider_delay_s=other["divider_delay"],
        dtc_delay_s=other["table"], pfd_reset_s=cycles["reset"],
        icp_up_a=static["up"], icp_dn_a=static["down"], pump_leak_a=leak,
        r1_ohm=ladder[0], c1_f=ladder[1], c2_f=ladder[2], r3_ohm=ladder[3], c3_f=ladder[4],
        vpreset_v=static["vpreset"], bbpd_offset_s=worst_offset(other["offsets"]), bbtrim_step_s=other["bbtrim_step"],
        bbtrim_zero_code=blocks.BBTRIM_ZERO_CODE, bbpd_jitter_s=jitter_s, bias_startup_s=other["startup"],
        filter_response=dict(frequency_hz=frequency.tolist(), real_ohm=transimpedance.real.tolist(),
                             imag_ohm=transimpedance.imag.tolist()),
        static_phase_error_s=-cycles["charge"] / icp, noise=sources)
    parameters.check()
    return parameters, misfit


@dataclass
class Extraction:
    parameters: Parameters
    # the pump's settled trim voltage at the nominal lock point
    trim_v: float
    ring: dict
    other: dict
    misfit_db: float

    @property
    def cpu_s(self):
        return self.ring["cpu"] + self.other["cpu"]


def extract_parameters(corner, log, scope=Scope()):
    """The corner's Parameters from block runs in corner.folder, two chains of decks side by side."""
    if scope.nominal not in scope.ratios:
        raise ValueError(f"the nominal ratio {scope.nominal:g} is not among the ratios {scope.ratios}")
    if scope.noise and not scope.dtc_bits:
        raise ValueError("the edge noise runs freeze the DTC's bit run, so noise needs dtc_bits")
    corner.folder.mkdir(parents=True, exist_ok=True)
    ring = {}
    locks_ready = threading.Event()

    # the other chain waits for the ring's lock voltage before the pump
    def run_ring():
        try:
            ring.update(ring_chain(corner, log, scope))
        finally:
            locks_ready.set()

    with ThreadPoolExecutor(max_workers=2) as pool:
        ring_future = pool.submit(run_ring)
        other_future = pool.submit(other_chain, corner, locks_ready, ring, log, scope)
        ring_future.result()
        other = other_future.result()

    sources = noise_sources(ring, other, F_REF) if scope.noise else {}
    parameters, misfit = build_parameters(corner, ring, other, sources, 0.0)
    if scope.noise:
        # the bbpd sees the loop's own jitter at the nominal ratio
        nominal_loop = loop_at(parameters, ring, scope.nominal, blocks.vtoi_response(other["lpf"]))
        parameters.bbpd_jitter_s = jitter_at(parameters, nominal_loop, scope.nominal)[0]["total"]
        parameters.check()
    return Extraction(parameters=parameters, trim_v=other["cycles"]["trim"], ring=ring, other=other,
                      misfit_db=misfit)


def add_band_curve(corner, extraction, band, log):
    """The extraction with a curve measured for a band that had its preset point alone.

    The discrete search can keep the other band of a pair from the one that the ring chain's
    nearest-at-preset rule chose, and the model would then run on a borrowed shape.
    """
    ring = extraction.ring
    if band in ring["measured"]:
        return extraction
    tunes = sorted(set(CURVE_TUNES) | set(CHOSEN_TUNES))
    freqs, _, used = blocks.ring_runs(corner, corner.folder / "ring" / f"band{band}", [band] * len(tunes), tunes,
                                      band_periods([ring["preset"][band]] * len(tunes)))
    points = {key: dict(values) for key, values in ring["points"].items()}
    points[band].update(zip(tunes, freqs))
    log(f"model: band {band} measured too, {', '.join(f'{f / 1e6:.1f}' for f in freqs)} MHz at "
        f"{', '.join(f'{t:g}' for t in tunes)} V")
    curves = band_curves(points)
    ring = dict(ring, points=points, curves=curves, measured=sorted(ring["measured"] + [band]),
                cpu=ring["cpu"] + used)
    parameters = dataclasses.replace(extraction.parameters, band_curves=curves)
    parameters.check()
    return dataclasses.replace(extraction, parameters=parameters, ring=ring)


# loop figures
def loop_at(parameters, ring, ratio, vtoi=None):
    """Loop figures at one ratio. vtoi is (frequencies, transfer) of the V-to-I, normalized to
    one at low frequency, which the filter's measured transimpedance is taken through."""
    lock = ring["locks"][ratio]
    icp = (parameters.icp_up_a + parameters.icp_dn_a) / 2
    frequency = np.asarray(parameters.filter_response["frequency_hz"], dtype=float)
    response = np.array(parameters.filter_response["real_ohm"]) + 1j * np.array(parameters.filter_response["imag_ohm"])
    if vtoi is not None:
        response = response * continuous.Transimpedance(*vtoi)(frequency)
    transimpedance = continuous.Transimpedance(frequency, response)
    bandwidth, margin = continuous.loop_figures(icp, lock["kvco"], ratio, transimpedance, F_REF)

    def gain(offset):
        return continuous.open_loop_gain(offset, icp, lock["kvco"], ratio, transimpedance, F_REF)
    return dict(bandwidth=bandwidth, margin=margin, gain=gain, icp=icp, kvco=lock["kvco"])


def farthest_from_target(bandwidths):
    """The ratio whose bandwidth lies farthest from 1 MHz on a log scale."""
    return max(bandwidths, key=lambda ratio: abs(np.log(bandwidths[ratio] / BANDWIDTH_TARGET)))


def least_margin(margins):
    return min(margins, key=lambda ratio: margins[ratio])


def jitter_at(parameters, loop, ratio):
    offset = NOISE_OFFSETS
    gain = loop["gain"](offset)
    f_out = ratio * F_REF
    return noise.jitter_by_category(parameters.noise, offset, gain, ratio, loop["icp"], loop["kvco"], f_out, F_REF)


# discrete path
def discrete_rows(parameters, log):
    """Lock time (worst of the typical and a near-integer word) and the worst fractional spur over
    the sweep of words, from the discrete-time path with the logic's bit-exact reference."""
    worst_lock, lock_times = discrete.lock_time_worst(parameters)
    worst_spur, levels, offsets = discrete.fractional_spurs(parameters)
    log(f"model: the ring's bypass opens {control.BYPASS_RELEASE_CYCLES} reference cycles after reset, within "
        "the lock times below")
    for word, seconds in zip((discrete.TYPICAL_WORD, discrete.NEAR_INTEGER_WORD), lock_times):
        log(f"model: lock from power-up at {discrete.ratio(word):.7f}: {seconds * 1e6:.2f} us")
    for word, level, offset in zip(discrete.SPUR_WORDS, levels, offsets):
        log(f"model: worst spur at {discrete.ratio(word):.7f}: {level:.1f} dBc at {offset / 1e3:.3f} kHz")
    return dict(lock_time_us=worst_lock * 1e6, frac_spur_dbc=worst_spur)


def main(argv=None):
    argparse.ArgumentParser(description=__doc__.splitlines()[0]).parse_args(argv)
    corner = blocks.Corner.from_environment()
    corner.folder.mkdir(parents=True, exist_ok=True)
    lines = []
    lock = threading.Lock()

    def log(text):
        with lock:
            lines.append(text)
            print(text, flush=True)

    log(f"model: corner {corner.name} ({corner.vdd} V, {corner.temp} C), netlist {corner.netlist}, "
        f"header {corner.header}")

    extraction = extract_parameters(corner, log)
    parameters, ring, other, misfit = extraction.parameters, extraction.ring, extraction.other, extraction.misfit_db
    (corner.folder / "parameters.json").write_text(parameters.to_json())

    vtoi = blocks.vtoi_response(other["lpf"])
    (corner.folder / "vtoi.json").write_text(json.dumps(dict(
        frequency_hz=vtoi[0].tolist(), real=vtoi[1].real.tolist(), imag=vtoi[1].imag.tolist())))
    lag_1mhz = -float(np.degrees(np.angle(continuous.Transimpedance(*vtoi)(1e6))))
    log(f"model: the V-to-I lags by {lag_1mhz:.2f} degrees at 1 MHz, in the loop gain with the filter")
    loops = {ratio: loop_at(parameters, ring, ratio, vtoi) for ratio in RATIOS}
    jitters = {ratio: jitter_at(parameters, loops[ratio], ratio) for ratio in RATIOS}
    worst_jitter = max(RATIOS, key=lambda ratio: jitters[ratio][0]["total"])

    for ratio in RATIOS:
        log(f"model: N = {ratio:g}: Icp {loops[ratio]['icp'] * 1e6:.1f} uA, Kvco {loops[ratio]['kvco'] / 1e6:.1f} MHz/V, "
            f"bandwidth {loops[ratio]['bandwidth'] / 1e6:.3f} MHz, margin {loops[ratio]['margin']:.1f} deg, "
            f"jitter {jitters[ratio][0]['total'] * 1e12:.2f} ps")
    log(f"model: filter as a ladder R1 {parameters.r1_ohm / 1e3:.2f} kOhm, C1 {parameters.c1_f * 1e12:.2f} pF, "
        f"C2 {parameters.c2_f * 1e12:.3f} pF, R3 {parameters.r3_ohm / 1e3:.2f} kOhm, "
        f"C3 with the ring {parameters.c3_f * 1e12:.3f} pF, misfit {misfit:.2f} dB rms")
    log(f"model: pump Icp up {parameters.icp_up_a * 1e6:.2f} uA, dn {parameters.icp_dn_a * 1e6:.2f} uA after trim "
        f"(trim {extraction.trim_v:.4f} V, static balance {other['balance']:.4f} V), "
        f"reset pulse {parameters.pfd_reset_s * 1e12:.0f} ps, charge {other['cycles']['charge'] * 1e15:.3f} fC a cycle")
    log("model: jitter_ps and its split are an estimate from .noise and the ring's impulse sensitivity, "
        "integrated from 10 kHz to 25 MHz")

    bandwidth_ratio = farthest_from_target({ratio: loops[ratio]["bandwidth"] for ratio in RATIOS})
    margin_ratio = least_margin({ratio: loops[ratio]["margin"] for ratio in RATIOS})
    split = jitters[worst_jitter][0]
    figures = {
        "bandwidth_mhz": loops[bandwidth_ratio]["bandwidth"] / 1e6,
        "phase_margin_deg": loops[margin_ratio]["margin"],
        "jitter_ps": split["total"] * 1e12,
    }
    for category in noise.CATEGORIES:
        figures[f"jitter_{category}_ps"] = split[category] * 1e12
    figures.update({
        "jitter_ratio": worst_jitter,
        "bandwidth_ratio": bandwidth_ratio,
        "margin_ratio": margin_ratio,
        **{f"bandwidth_n{ratio:g}_mhz".replace(".", "p"): loops[ratio]["bandwidth"] / 1e6 for ratio in RATIOS},
        **{f"phase_margin_n{ratio:g}_deg".replace(".", "p"): loops[ratio]["margin"] for ratio in RATIOS},
        "vtoi_lag_deg": lag_1mhz,
        "ring_power_mw": ring["ring_power"],
        "icp_ua": (parameters.icp_up_a + parameters.icp_dn_a) / 2 * 1e6,
        "pump_mismatch_pct": measure.mismatch_pct(parameters.icp_up_a, parameters.icp_dn_a),
        "static_phase_error_ps": abs(parameters.static_phase_error_s) * 1e12,
        "bbpd_offset_mismatch_ps": abs(parameters.bbpd_offset_s) * 1e12,
        "bbtrim_step_ps": parameters.bbtrim_step_s * 1e12,
        "dtc_inl_ps": blocks.inl(parameters.dtc_delay_s[other["coarse"]]) * 1e12,
        "divider_delay_ps": parameters.divider_delay_s * 1e12,
    })

    figures.update(discrete_rows(parameters, log))

    usage = resource.getrusage(resource.RUSAGE_SELF)
    figures["cpu_s"] = extraction.cpu_s + usage.ru_utime + usage.ru_stime
    log("model: CPU seconds by deck: " + ", ".join(
        f"{name.replace(str(corner.folder) + '/', '')} {seconds:.1f}" for name, seconds in blocks.CPU_BY_DECK.items())
        + f"; the bench's own Python {usage.ru_utime + usage.ru_stime:.1f}")
    if blocks.REUSED:
        log("model: reused the earlier runs of the same decks in " + ", ".join(
            name.replace(str(corner.folder) + '/', '') for name in blocks.REUSED))
    figures["reused_decks"] = len(blocks.REUSED)
    np.savez(corner.folder / "phase_noise.npz", offset=NOISE_OFFSETS, ratio=worst_jitter,
             **{name: spectrum for name, spectrum in jitters[worst_jitter][1].items()})
    (corner.folder / "model.log").write_text("\n".join(lines) + "\n")
    for name, value in figures.items():
        measure.print_figure(name, value)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blocks.BlockError, measure.MeasureError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
