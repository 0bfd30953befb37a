"""Closed-loop bench: the corner's block runs give the model's parameters, the model calibrates, the loop runs twice."""

import argparse
import importlib
import json
import math
import os
import re
import resource
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import measure
from model import discrete
from model.parameters import Parameters

ROOT = Path(__file__).resolve().parents[1]
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BEHAVIOURAL = ROOT / "benches/behavioural"
RTL = ROOT / "rtl"
RTL_BANNER = "rawtide_ctrl: Icarus image running"

F_REF = 50e6
REFERENCE_PERIOD = 1 / F_REF
WORD = (18, 1 << 18)
RATIO = WORD[0] + WORD[1] / 2**20
TARGET_HZ = F_REF * RATIO
PHASE_STEP = 200e-12

# settling run: from the lock point, a settling lead and the lock window, then the step
# The model leaves out the detector's and pump's own static error (about 10 ps at tt), which the
# loop reaches within some 16 cycles, so the lock window starts after the lead.
SETTLE_LEAD_CYCLES = 16
LOCK_CYCLES = 40
STEP_CYCLES = 40
AVERAGE_CYCLES = 4
# transistor run
CYCLE_COUNT = 10
RING_TABLE_TOLERANCE = 2e-3

# model
MODEL_SEED = 1
MODEL_CYCLE_LIMIT = 4000
MODEL_SETTLE_CYCLES = 300

# lead-in of every loop run
# The reference gives one edge at LEAD_REFERENCE, after the divider's first rising edge (24.5 ns at
# tt, since div_out starts high), and the run stops at LEAD_STOP, after the divider's next edge.
LEAD_REFERENCE = 30e-9
LEAD_STOP = 52e-9
LEAD_MARGIN = 1e-9
# The ring runs about 600 ppm faster at tt once the reference has started, with vtune unchanged,
# so it is measured from 2 ns after the lead-in's reference edge.
RING_LEAD_START = 2e-9
RING_LEAD_PERIODS = 16
REFERENCE_EDGE = 500e-12
PAIR_WINDOW = 5e-9

RING_MAX_STEP = 20e-12
SETTLE_MAX_STEP = 100e-12

SWAPPABLE = ("vco", "divider", "pfd", "cp", "dtc", "refbuf", "lpf", "outbuf", "bias", "bbpd")
SETTLING_STAND_INS = ("vco", "divider", "outbuf")

# parameters the loop bench's own decks do not measure, typed from the tt figures of the block
# benches (the model's tt parameter set gives each one's source)
TYPICAL = dict(divider_delay_s=330e-12, pfd_reset_s=313e-12, pump_leak_a=2e-12, vpreset_v=0.85,
               bbpd_offset_s=0.02e-12, bbtrim_step_s=1.0e-12, bbtrim_zero_code=64, bbpd_jitter_s=0.0,
               bias_startup_s=2e-6)
RING_INPUT = 0.33e-12

# ring runs from the osc bench's fixture
CURVE_TUNES = (0.4, 0.625, 0.85, 1.075, 1.3)
SEARCH_TUNE = 0.85
BAND_COUNT = 16
RING_SETTLE = 4e-9


class LoopError(RuntimeError):
    pass


def log(text):
    print(text, flush=True)


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") if not os.environ.get(key)]
        if missing:
            raise LoopError(f"not run by signoff: {', '.join(missing)} unset")
        return cls(
            name=os.environ.get("SIGNOFF_CORNER", "?"),
            vdd=float(os.environ["SIGNOFF_VDD"]),
            temp=float(os.environ.get("SIGNOFF_TEMP", "27")),
            header=Path(os.environ["SIGNOFF_HEADER"]),
            netlist=Path(os.environ["SIGNOFF_NETLIST"]),
            folder=Path(os.environ["SIGNOFF_DIR"]),
        )


@dataclass
class Presets:
    band: int
    coarse: int
    gain: int
    bbtrim: int
    vctrl: float
    vtune: float
    zero: float
    trim: float
    curve: list
    kvco_hz_per_v: float
    static_s: float
    icp: float
    dtc_delay0: float
    dtc_step: float


# simulation
CPU_BY_RUN = {}
CPU_LOCK = threading.Lock()


def run_ngspice(deck, folder):
    """Runs one deck in its folder; returns the log and the CPU seconds that ngspice used."""
    log_path = folder / (deck.stem + ".log")
    with open(folder / (deck.stem + ".out"), "w") as output:
        process = subprocess.Popen(["ngspice", "-b", deck.name, "-o", log_path.name], cwd=folder,
                                   stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    returncode = os.waitstatus_to_exitcode(status)
    text = log_path.read_text(errors="replace") if log_path.exists() else ""
    text += (folder / (deck.stem + ".out")).read_text(errors="replace")
    errors = [line for line in text.splitlines()
              if line.lstrip().lower().startswith("error") or "fatal" in line.lower()
              or "timestep too small" in line.lower() or "simulation(s) aborted" in line]
    if returncode != 0 or errors:
        detail = errors[0].strip() if errors else f"exit status {returncode}"
        raise LoopError(f"ngspice failed on {deck}: {detail}")
    cpu = usage.ru_utime + usage.ru_stime
    with CPU_LOCK:
        CPU_BY_RUN[str(deck.relative_to(deck.parents[1]))] = cpu
    return text, cpu


def run_block_bench(name, corner, variables=(), post_script=True):
    """Runs benches/NAME.sp and its post script as signoff would, in a folder of its own.

    variables are set in a control block ahead of the deck's own, for a deck that reads them.
    """
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    title, body = (ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)
    settings = "".join(f".control\nset {variable}\n.endc\n" for variable in variables)
    deck = folder / "run.sp"
    deck.write_text(f"{title}\n.include {corner.header}\n.include {corner.netlist}\n{settings}"
                    + body.replace("$ROOT", str(ROOT)))
    text, _ = run_ngspice(deck, folder)
    post = ROOT / "benches" / f"{name}_post.py"
    if post_script and post.exists():
        environment = dict(os.environ, SIGNOFF_DIR=str(folder))
        result = subprocess.run([sys.executable, str(post)], cwd=ROOT, env=environment,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        (folder / "post.log").write_text(result.stdout)
        if result.returncode != 0:
            raise LoopError(f"{post.name} failed: {result.stdout.strip().splitlines()[-1:]}")
        text += result.stdout
    return folder, text


# ring
def ring_deck(corner, folder, name, runs):
    """The osc bench's own ring fixture with a control block of our runs: (band, vtune, step, stop)."""
    fixture = (ROOT / "benches/osc.sp").read_text().replace("$ROOT", str(ROOT))
    title, body = fixture.split("\n", 1)
    if "\n.control" not in body:
        raise LoopError("benches/osc.sp has no control block to replace")
    body = body.split("\n.control", 1)[0]
    lines = [title, f".include {corner.header}", f".include {corner.netlist}", body, ".control",
             "set num_threads=1", "set wr_vecnames", "set wr_singlescale", "option method=trap", "save vco_out"]
    for band, tune, step, stop in runs:
        lines += [f"alter vselect{bit} dc = {(band >> bit) & 1}" for bit in range(4)]
        lines += [f"alter vtune_source dc = {tune:.4f}", f"tran {step:.4e} {stop:.4e}",
                  f"wrdata ring_{band}_{tune:.4f}.txt v(vco_out)", "destroy all"]
    lines += [".endc", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def ring_frequencies(corner, folder, name, runs):
    run_ngspice(ring_deck(corner, folder, name, runs), folder)
    found = []
    for band, tune, _, _ in runs:
        data = measure.load_columns(folder / f"ring_{band}_{tune:.4f}.txt", ("time", "v(vco_out)"))
        found.append(measure.frequency(data["time"], data["v(vco_out)"], corner.vdd / 2, start=RING_SETTLE))
    return found


def search_band(frequencies, target_hz):
    """The band that the logic's search keeps: the nearer of the two that bracket the target at 0.85 V.

    Counting over 256 reference cycles, the count of a band is its frequency over N + F times
    256 / f_ref, and the nearer count to 256 wins, the slower band on a tie.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.size != BAND_COUNT or np.any(np.diff(frequencies) <= 0):
        raise LoopError("the band frequencies at 0.85 V must rise with the band code")
    slower = int(np.searchsorted(frequencies, target_hz, side="right")) - 1
    if slower < 0:
        return 0
    if slower == BAND_COUNT - 1:
        return slower
    counts = np.floor(256 * frequencies[slower:slower + 2] / target_hz)
    return slower if abs(counts[0] - 256) <= abs(counts[1] - 256) else slower + 1


def band_curves(search_points, band, curve):
    """Curves of every band: the measured one, and the others scaled from it to their 0.85 V points."""
    tunes, freqs = np.asarray(curve[0], dtype=float), np.asarray(curve[1], dtype=float)
    at_search = float(np.interp(SEARCH_TUNE, tunes, freqs))
    curves = {}
    for other, frequency in enumerate(search_points):
        curves[other] = (tunes.copy(), freqs.copy() if other == band else freqs * frequency / at_search)
    return curves


def ring_search(corner):
    """Every band at 0.85 V, as the search sees it."""
    guesses = 0.6e9 * 1.059 ** np.arange(BAND_COUNT)
    runs = [(band, SEARCH_TUNE, 1 / (50 * 1.45 * guess), RING_SETTLE + 5 / (0.7 * guess))
            for band, guess in enumerate(guesses)]
    return ring_frequencies(corner, corner.folder / "ring", "search", runs)


def ring_curve(corner, band, reached, log):
    runs = [(band, tune, 1 / (50 * 1.1 * reached), RING_SETTLE + 10 / (0.85 * reached)) for tune in CURVE_TUNES]
    curve = (np.array(CURVE_TUNES), np.array(ring_frequencies(corner, corner.folder / "ring", f"curve{band}", runs)))
    log(f"loop: ring band {band}, {', '.join(f'{f / 1e6:.1f}' for f in curve[1])} MHz at "
        f"{', '.join(f'{t:g}' for t in CURVE_TUNES)} V")
    return curve


# DTC
SEARCH_LINE = re.compile(r"coarse setting\s+(\d+)\s+spans\s+(\S+)\s+s\s+from\s+(\S+)\s+s")
DTC_CODES = 127


def dtc_spans(text):
    """Delay at code 0 and span over the codes of every coarse setting, from the dtc deck's search."""
    spans = {}
    for match in SEARCH_LINE.finditer(text):
        try:
            spans[int(match.group(1))] = (float(match.group(3)), float(match.group(2)))
        except ValueError as error:
            raise LoopError(f"unreadable coarse search line: {match.group(0)}") from error
    if sorted(spans) != [0, 1, 2, 3]:
        raise LoopError(f"the dtc deck's search printed coarse settings {sorted(spans)}, not 0 to 3")
    for coarse, (low, span) in spans.items():
        if not (low > 0 and span > 0):
            raise LoopError(f"coarse setting {coarse} spans {span:.3e} s from {low:.3e} s")
    return spans


def dtc_table(spans):
    """4 x 128 delays, straight between codes 0 and 127 of each setting."""
    share = np.arange(DTC_CODES + 1) / DTC_CODES
    return np.array([spans[coarse][0] + spans[coarse][1] * share for coarse in range(4)])


# pump
PUMP_LINE = re.compile(r"^\s*(\d+\.\d+)\s+(\d+\.\d+)\s+(\d+\.\d+)\s+(\d+\.\d+)\s+\S+\s*$", re.MULTILINE)


def pump_points(text):
    """(vctrl, trim, up, dn) of the pump bench's trimmed points, from its printed table."""
    points = np.array([[float(group) for group in match.groups()] for match in PUMP_LINE.finditer(text)])
    if points.shape[0] < 2:
        raise LoopError("the pump deck printed fewer than two trimmed points")
    points[:, 2:] *= 1e-6
    return points[np.argsort(points[:, 0])]


def at_level(points, column, vctrl):
    if not points[0, 0] <= vctrl <= points[-1, 0]:
        raise LoopError(f"lock voltage {vctrl:.3f} V outside the pump deck's levels")
    return float(np.interp(vctrl, points[:, 0], points[:, column]))


# filter
def filter_deck(corner, folder):
    lines = [
        "rawtide-synth loop filter, impedance and transimpedance for the loop bench",
        f".include {corner.header}", f".include {corner.netlist}",
        "vsup vdd 0 {vdd}",
        "xbias ibias_cp ibias_vco vpreset vdd 0 bias",
        "xload_cp ibias_cp ibias_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58",
        "xload_vco ibias_vco ibias_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16",
        "iac 0 vctrl dc 0 ac 1",
        "rdc vctrl dc_level 1g",
        "vdc_level dc_level 0 0.85",
        "rhold hold 0 1k",
        "xlpf vctrl vtune hold vpreset vdd 0 lpf",
        "cw_vctrl vctrl 0 10f",
        "cw_vtune vtune 0 10f",
        f"cring vtune 0 {RING_INPUT}",
        ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
        "ac dec 20 10k 100meg",
        "let z_real = real(v(vctrl))", "let z_imag = imag(v(vctrl))",
        "let t_real = real(v(vtune))", "let t_imag = imag(v(vtune))",
        "wrdata filter_ac.txt z_real z_imag t_real t_imag", ".endc", ".end",
    ]
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "filter.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def ladder(frequency, z_in, z_tune):
    """R1, C1, C2, R3 and C3 (the ring's input included) from the filter's AC response.

    vtune over vctrl is 1 / (1 + s R3 C3), which gives R3 C3. The admittance at vctrl is then
    s C2 + s C1 / (1 + s R1 C1) + s C3 / (1 + s R3 C3), linear in the capacitors once R1 C1 is
    chosen, so R1 C1 is searched on a log scale and the capacitors fitted by least squares.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    z_in, z_tune = np.asarray(z_in, dtype=complex), np.asarray(z_tune, dtype=complex)
    if s.size < 8 or z_in.shape != s.shape or z_tune.shape != s.shape:
        raise LoopError("the filter's AC response has too few points or unequal columns")
    if not (np.all(np.isfinite(z_in)) and np.all(np.isfinite(z_tune))):
        raise LoopError("the filter's AC response holds a value that is not a number")
    tau3 = float(np.mean(np.real((z_in / z_tune - 1) / s)))
    admittance = 1 / z_in
    weight = np.abs(admittance)
    target = np.concatenate([admittance.real / weight, admittance.imag / weight])

    def fit(tau1):
        columns = np.column_stack([s, s / (1 + s * tau1), s / (1 + s * tau3)]) / weight[:, None]
        rows = np.vstack([columns.real, columns.imag])
        values = np.linalg.lstsq(rows, target, rcond=None)[0]
        return float(np.sum((rows @ values - target) ** 2)), values

    coarse = np.geomspace(1e-8, 1e-4, 241)
    index = int(np.argmin([fit(tau1)[0] for tau1 in coarse]))
    fine = np.geomspace(coarse[max(index - 1, 0)], coarse[min(index + 1, coarse.size - 1)], 201)
    tau1 = fine[int(np.argmin([fit(tau1)[0] for tau1 in fine]))]
    c2, c1, c3 = fit(tau1)[1]
    if not (c1 > 0 and c2 > 0 and c3 > 0 and tau3 > 0):
        raise LoopError("the filter's AC response does not fit the ladder")
    return tau1 / c1, c1, c2, tau3 / c3, c3


def filter_values(corner, log):
    folder = corner.folder / "filter"
    run_ngspice(filter_deck(corner, folder), folder)
    data = measure.load_columns(folder / "filter_ac.txt", ("frequency", "z_real", "z_imag", "t_real", "t_imag"))
    values = ladder(data["frequency"], data["z_real"] + 1j * data["z_imag"], data["t_real"] + 1j * data["t_imag"])
    log(f"loop: filter R1 {values[0] / 1e3:.2f} kOhm, C1 {values[1] * 1e12:.2f} pF, C2 {values[2] * 1e12:.3f} pF, "
        f"R3 {values[3] / 1e3:.2f} kOhm, C3 with the ring {values[4] * 1e12:.3f} pF")
    return values


# parameters
def model_bench_extraction():
    """The model bench's extraction, extract_parameters(folder, log), once benches/model.py has one."""
    try:
        model_bench = importlib.import_module("benches.model")
    except ModuleNotFoundError as error:
        if error.name != "benches.model":
            raise
        return None
    return getattr(model_bench, "extract_parameters", None)


def own_parameters(corner, log):
    """Parameters from the loop bench's own decks at the corner, and the pump's trim against vctrl.

    The ring, the DTC, the pump and the filter are measured here, and the rest are the typed tt
    figures in TYPICAL. The pump's currents are taken at the lock voltage that the ring gives. The
    band whose curve is measured is the one the search keeps by its 0.85 V points; should the
    model's own search keep the other band of the pair, that band's curve is measured as well.
    """
    with ThreadPoolExecutor(max_workers=2) as pool:
        search = pool.submit(ring_search, corner)
        dtc = pool.submit(run_block_bench, "dtc", corner, ("coarse_only",), False)
        pump = pool.submit(run_block_bench, "pump", corner)
        filter_run = pool.submit(filter_values, corner, log)
        search_points = search.result()
        band = search_band(search_points, TARGET_HZ)
        curve = pool.submit(ring_curve, corner, band, search_points[band], log)
        _, dtc_text = dtc.result()
        _, pump_text = pump.result()
        r1, c1, c2, r3, c3 = filter_run.result()
        tunes, freqs = curve.result()
    points = pump_points(pump_text)
    delays = dtc_table(dtc_spans(dtc_text))

    def build(band, tunes, freqs):
        if not freqs[0] <= TARGET_HZ <= freqs[-1]:
            raise LoopError(f"band {band} does not reach {TARGET_HZ / 1e6:.1f} MHz over {tunes[0]:g} to {tunes[-1]:g} V")
        lock_voltage = float(np.interp(TARGET_HZ, freqs, tunes))
        return Parameters(corner=corner.name, vdd=corner.vdd, temp=corner.temp, f_ref_hz=F_REF,
                          band_curves=band_curves(search_points, band, (tunes, freqs)), dtc_delay_s=delays,
                          icp_up_a=at_level(points, 2, lock_voltage), icp_dn_a=at_level(points, 3, lock_voltage),
                          r1_ohm=r1, c1_f=c1, c2_f=c2, r3_ohm=r3, c3_f=c3, **TYPICAL)

    parameters = build(band, tunes, freqs)
    kept = model_lock(parameters)["band"]
    if kept != band:
        log(f"loop: the model's search keeps band {kept}, not {band}, so its curve is measured too")
        band = kept
        parameters = build(band, *ring_curve(corner, band, search_points[band], log))
    return parameters, lambda vctrl: at_level(points, 1, vctrl), band


def corner_parameters(corner, log):
    """The model's Parameters at this corner, the pump's settled trim voltage against vctrl, and the
    band whose curve was measured, if only one was."""
    extract = model_bench_extraction()
    if extract is not None:
        log("loop: model parameters from the model bench's extraction at this corner")
        parameters, trim_v = extract(corner.folder / "model", log)
        return parameters, lambda vctrl: trim_v, None
    log("loop: model parameters from the loop bench's own decks at this corner (ring, DTC coarse search, pump, "
        "filter) and typed tt figures for the divider delay, reset pulse, leakage, vpreset and bbpd")
    return own_parameters(corner, log)


# model
def model_lock(parameters):
    """The model's loop from power-up to lock and 300 cycles on: its codes, voltages and static error."""
    loop = discrete.start(parameters, WORD, seed=MODEL_SEED)
    loop.run_until_locked(MODEL_CYCLE_LIMIT)
    loop.run_cycles(MODEL_SETTLE_CYCLES)
    outputs = loop.control.outputs()
    if not loop.control.ref.lock:
        raise LoopError("the model lost lock in the cycles after it was asserted")
    errors = np.array(loop.plant.detector_errors[-LOCK_CYCLES:])
    if errors.size < LOCK_CYCLES:
        raise LoopError(f"the model gave {errors.size} detector cycles before its step")
    zero, vctrl, vtune = loop.plant.state
    return dict(band=int(outputs["band"]), coarse=int(outputs["coarse"]), gain=int(loop.control.gain),
                bbtrim=int(outputs["bbtrim"]), vctrl=float(vctrl), vtune=float(vtune), zero=float(zero),
                static_s=float(np.mean(errors)))


def model_step(parameters):
    """The model's detector error, cycle by cycle, after the reference moves 200 ps later from the same lock."""
    return discrete.phase_step_response(parameters, WORD, step_s=PHASE_STEP, cycles=STEP_CYCLES, seed=MODEL_SEED,
                                        settle_cycles=MODEL_SETTLE_CYCLES, cycle_limit=MODEL_CYCLE_LIMIT)


def block_averages(errors, size=AVERAGE_CYCLES):
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < size or errors.size % size:
        raise measure.MeasureError(f"{errors.size} cycles do not make whole averages of {size}")
    if not np.all(np.isfinite(errors)):
        raise measure.MeasureError("a step response holds a value that is not a number")
    return errors.reshape(-1, size).mean(axis=1)


def step_error_pct(transistors, model):
    """RMS difference of the 4-cycle averages, transistors against model, over the transistors' RMS."""
    transistors, model = np.asarray(transistors, dtype=float), np.asarray(model, dtype=float)
    if transistors.shape != model.shape:
        raise measure.MeasureError(f"step responses of {transistors.size} and {model.size} cycles")
    ours, theirs = block_averages(transistors), block_averages(model)
    scale = math.sqrt(float(np.mean(ours**2)))
    if not scale > 0:
        raise measure.MeasureError("the transistors' step response is zero")
    return 100 * math.sqrt(float(np.mean((ours - theirs) ** 2))) / scale


def presets_from(parameters, lock, trim_at):
    """The loop's start: the model's codes and voltages at lock, and the pump's trim there."""
    voltages, freqs = parameters.curve(lock["band"])
    delays = np.asarray(parameters.dtc_delay_s, dtype=float)[lock["coarse"]]
    return Presets(band=lock["band"], coarse=lock["coarse"], gain=lock["gain"], bbtrim=lock["bbtrim"],
                   vctrl=lock["vctrl"], vtune=lock["vtune"], zero=lock["zero"], trim=trim_at(lock["vctrl"]),
                   curve=list(zip(voltages.tolist(), freqs.tolist())),
                   kvco_hz_per_v=parameters.kvco_hz_per_v(lock["band"], lock["vtune"]), static_s=lock["static_s"],
                   icp=(parameters.icp_up_a + parameters.icp_dn_a) / 2, dtc_delay0=float(delays[0]),
                   dtc_step=float((delays[-1] - delays[0]) / DTC_CODES))


# logic image
LOGIC_INPUTS = ("rst_n", "ref_clk", "div_clk", "bb_early")
LOGIC_OUTPUTS = ([f"p{bit}" for bit in reversed(range(4))] + [f"code{bit}" for bit in reversed(range(7))]
                 + [f"coarse{bit}" for bit in reversed(range(2))] + [f"bbtrim{bit}" for bit in reversed(range(7))]
                 + [f"band{bit}" for bit in reversed(range(4))] + ["pump_enable", "hold", "lock"])


def build_image(folder, presets, stand_in):
    """The logic's Icarus image with the presets as the wrapper's parameters, in the run folder."""
    top = "loop_logic_beh" if stand_in else "loop_logic"
    image = folder / f"{top}.vvp"
    if str(image) != str(image).lower():
        raise LoopError(f"{image}: ngspice lowercases the d_cosim image path, so it must hold no capitals")
    values = dict(BAND=presets.band, COARSE=presets.coarse, GAIN=presets.gain, BBTRIM=presets.bbtrim)
    if stand_in:
        values["RING_PERIOD_PS"] = f"{1e12 / TARGET_HZ:.6f}"
    sources = sorted(str(path) for path in RTL.glob("*.sv")) + [str(BEHAVIOURAL / "loop_logic.sv")]
    if stand_in:
        sources.append(str(BEHAVIOURAL / "loop_logic_beh.sv"))
    command = ["iverilog", "-g2012", "-I", str(RTL), "-s", top, "-o", str(image)]
    command += [f"-P{top}.{name}={value}" for name, value in values.items()] + sources
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0 or not image.exists():
        raise LoopError(f"iverilog failed on {top}: {result.stdout.strip()}")
    return image


# loop deck
TOP_NODES = {"ref_in": "ref_in", "clk_out": "clk_out", "div_clk": "div_clk", "ref_clk_out": "ref_clk",
             "bb_early_out": "bb_early", "vdd": "vdd", "vss": "0"}


def top_ports(text):
    """Ports of rawtide_top, continuation lines joined."""
    lines = text.replace("\n+", " ").splitlines()
    for line in lines:
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == "rawtide_top":
            return words[2:]
    raise LoopError("spice/top.spice has no subcircuit rawtide_top")


def logic_lines(ports, image, corner, stand_in):
    """rawtide_ctrl in d_cosim, bridged to the top's logic pins; outputs the top lacks stay digital."""
    digital = {name: f"logic_{name}" for name in LOGIC_OUTPUTS}
    driven = [name for name in LOGIC_OUTPUTS if f"d_{name}" in ports]
    undriven = [port for port in ports if port.startswith("d_") and port[2:] not in digital]
    if undriven:
        raise LoopError(f"the logic drives no output for the top's ports {', '.join(undriven)}")
    inputs = [f"{name}_d" for name in LOGIC_INPUTS] + (["beh_grid_d"] if stand_in else [])
    outputs = [digital[name] for name in LOGIC_OUTPUTS] + (["divided_d"] if stand_in else [])
    lines = [
        f"alogic_in [{' '.join(LOGIC_INPUTS)}] [{' '.join(f'{name}_d' for name in LOGIC_INPUTS)}] loop_logic_in",
        f"alogic [{' '.join(inputs)}] [{' '.join(outputs)}] loop_logic",
        f"aout [{' '.join(digital[name] for name in driven)}] [{' '.join(f'd_{name}' for name in driven)}] loop_logic_out",
    ]
    if stand_in:
        lines += [".global beh_div_out", "adivided [divided_d] [beh_div_out] loop_logic_out"]
    lines += [
        f".model loop_logic d_cosim simulation=\"ivlng\" sim_args=[\"{image}\"] delay=300e-12",
        "* in_low and in_high are equal, since an input passing through the unknown state clocks Icarus twice",
        f".model loop_logic_in adc_bridge(in_low={corner.vdd / 2} in_high={corner.vdd / 2} rise_delay=20e-12 fall_delay=20e-12)",
        f".model loop_logic_out dac_bridge(out_low=0 out_high={corner.vdd} out_undef={corner.vdd / 2} t_rise=100e-12 t_fall=100e-12)",
    ]
    return lines


def behavioural_lines(swapped, presets):
    """Stand-ins fitted at the corner: the ring's tuning curve, the pump current, the DTC line."""
    if not swapped:
        return []
    lines = [f".include {BEHAVIOURAL / 'blocks.spice'}",
             f".param beh_icp={presets.icp:.5e} beh_dtc_delay0={presets.dtc_delay0:.5e} beh_dtc_step={presets.dtc_step:.5e}"]
    if "vco" in swapped:
        voltage, frequency = np.array(presets.curve).T
        lines += [
            ".global beh_vtune",
            "agrid beh_vtune beh_grid_d vco_beh_grid",
            f".model vco_beh_grid d_osc(cntl_array=[{' '.join(f'{v:.4f}' for v in voltage)}] "
            f"freq_array=[{' '.join(f'{f / RATIO:.9e}' for f in frequency)}] duty_cycle=0.5 init_phase=0 "
            "rise_delay=1e-12 fall_delay=1e-12)",
        ]
    return lines


def core_netlist(swapped, folder):
    """The analog core, with the named blocks' instances pointed at their behavioural stand-ins."""
    if not swapped:
        return ROOT / "spice/core.spice"
    lines = []
    for line in (ROOT / "spice/core.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] in swapped:
            words[-1] += "_beh"
            line = " ".join(words)
        lines.append(line)
    path = folder / "core_swapped.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def placement_lines(corner, error, table_hz=None, check=True):
    """Control lines that measure the lead-in and move the reference.

    The lead-in's one reference edge takes its DTC code from the divider edge before it, so the
    divider edge after it is its partner, and the pair's error e0 is the one the loop would hold
    on every edge at this phase, since in lock the DTC cancels the modulator's sawtooth. A reference
    moved later by e0 less the wanted error, plus whole divider periods, therefore meets a divider
    edge with the wanted error. The moved reference's first edge only resets the detector, because
    the wrapper enables the pump at that edge's fall, and its second is the first that the pump
    acts on. With table_hz the ring's frequency in the lead-in is measured too and sets the divider's
    period, and with check the run stops there if the ring is off the table by more than
    RING_TABLE_TOLERANCE.
    """
    half = corner.vdd / 2
    lines = [
        f"meas tran lead_first when v(xtop.div_out)={half} rise=1",
        f"meas tran lead_reference when v(ref_in)={half} rise=1",
        f"meas tran lead_dtc when v(xtop.xcore.ref_dtc)={half} rise=1",
        f"meas tran lead_divider when v(xtop.div_out)={half} rise=1 td=$&lead_reference",
        "* the lead-in's reference edge must take its code from a divider edge before it",
        f"if lead_first > lead_reference - {LEAD_MARGIN}",
        "  echo lead_divider_late",
        "  quit",
        "end",
        f"let divider_period = {REFERENCE_PERIOD}",
    ]
    if table_hz is not None:
        lines += [
            f"let ring_from = lead_reference + {RING_LEAD_START}",
            f"meas tran ring_first when v(xtop.xcore.vco_out)={half} rise=1 td=$&ring_from",
            f"meas tran ring_last when v(xtop.xcore.vco_out)={half} rise={RING_LEAD_PERIODS + 1} td=$&ring_from",
            f"let ring_hz = {RING_LEAD_PERIODS} / (ring_last - ring_first)",
            "echo ring_lead_hz = $&ring_hz",
            f"let divider_period = {REFERENCE_PERIOD * TARGET_HZ} / ring_hz",
        ]
    if table_hz is not None and check:
        lines += [
            f"if abs(ring_hz / {table_hz} - 1) > {RING_TABLE_TOLERANCE}",
            "  echo ring_off_table",
            "  quit",
            "end",
        ]
    lines += [
        f"let start = {LEAD_REFERENCE} + lead_divider - lead_dtc - ({error}) - {REFERENCE_PERIOD} + divider_period",
        f"while start < {LEAD_STOP + LEAD_MARGIN}",
        "  let start = start + divider_period",
        "end",
        "echo reference_start = $&start",
        f"alter @vref[pulse] = [ 0 {corner.vdd} $&start {REFERENCE_EDGE} {REFERENCE_EDGE} "
        f"{REFERENCE_PERIOD / 2 - REFERENCE_EDGE} {REFERENCE_PERIOD} ]",
        "delete all",
    ]
    return lines


def settling_control(corner):
    """The settling lead and the lock window from the lock point, then the reference 200 ps later."""
    shifted = f"alter @vref[pulse] = [ 0 {corner.vdd} $&shifted {REFERENCE_EDGE} {REFERENCE_EDGE} " \
              f"{REFERENCE_PERIOD / 2 - REFERENCE_EDGE} {REFERENCE_PERIOD} ]"
    return [
        # the step falls while the reference is low, 5 ns before the first edge it moves
        f"let step_at = start + {(1 + SETTLE_LEAD_CYCLES + LOCK_CYCLES) * REFERENCE_PERIOD - 5e-9}",
        "stop when time > $&step_at",
        "resume",
        f"let shifted = start + {PHASE_STEP}",
        shifted,
        "delete all",
        f"let finish = start + {(1 + SETTLE_LEAD_CYCLES + LOCK_CYCLES + STEP_CYCLES) * REFERENCE_PERIOD + PHASE_STEP + 5e-9}",
        "stop when time > $&finish",
        "resume",
    ]


def cycles_control():
    return [
        f"let finish = start + {(CYCLE_COUNT + 0.5) * REFERENCE_PERIOD}",
        "stop when time > $&finish",
        "resume",
    ]


def loop_deck(corner, presets, swapped, folder, name, control, stop, saves):
    stand_in = "divider" in swapped
    # With the ring and divider as stand-ins nothing runs at the ring's rate, so the step is
    # bounded by the reference edges alone.
    longest_step = SETTLE_MAX_STEP if "vco" in swapped else RING_MAX_STEP
    ports = top_ports((ROOT / "spice/top.spice").read_text())
    image = build_image(folder, presets, stand_in)
    lines = [
        f"* rawtide-synth closed loop at {corner.name}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        *([] if stand_in else [f".include {ROOT / 'spice/divider.spice'}"]),
        f".include {core_netlist(swapped, folder)}",
        f".include {ROOT / 'spice/top.spice'}",
        f".include {STDCELLS}",
        *behavioural_lines(swapped, presets),
        "",
        "* supply, and one reference edge in the lead-in",
        "vsup vdd 0 {vdd}",
        f"vref ref_source 0 pulse(0 {{vdd}} {LEAD_REFERENCE} {REFERENCE_EDGE} {REFERENCE_EDGE} "
        f"{REFERENCE_PERIOD / 2 - REFERENCE_EDGE} 1)",
        "rref ref_source ref_in 50",
        "* Icarus needs a falling edge of rst_n, so the reset is a pulse from high",
        "vrst rst_n 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd})",
        "",
        "xtop " + " ".join(TOP_NODES.get(port, port) for port in ports) + " rawtide_top",
        "cload clk_out 0 200f",
        "",
        *logic_lines(ports, image, corner, stand_in),
        "",
        "* KLU is faster than the default solver here; device bypass is left off, because it gave",
        "* a wrong operating point of the bias at ff_cold",
        ".option klu",
        "",
        "* start at the lock point, with the detector idle",
        f".ic v(xtop.xcore.vctrl)={presets.vctrl:.5f} v(xtop.xcore.vtune)={presets.vtune:.5f} "
        f"v(xtop.xcore.xlpf.zero)={presets.zero:.5f}",
        *([] if "pfd" in swapped else [f".ic v(xtop.xcore.xpfd.up_n)={corner.vdd} v(xtop.xcore.xpfd.dn_n)={corner.vdd}"]),
        *([] if "cp" in swapped else [f".ic v(xtop.xcore.xcp.trim)={presets.trim:.5f}"]),
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        f"save {' '.join(saves)}",
        f"stop when time > {LEAD_STOP}",
        f"tran 5p {stop:.6e} 0 {longest_step:.0e}",
        *control,
        f"wrdata {name}.txt {' '.join(saves)}",
        ".endc",
        ".end",
    ]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


# measurement
EDGE_SAVES = ["v(ref_in)", "v(xtop.xcore.ref_dtc)", "v(xtop.div_out)", "v(xtop.xcore.vtune)",
              "v(xtop.xcore.vctrl)", "v(d_pump_enable)", "i(vsup)"]
RATIO_SAVES = ["v(xtop.xcore.vco_out)", "v(xtop.p0)", "v(xtop.p1)", "v(xtop.p2)", "v(xtop.p3)"]


def edges(data, node, vdd):
    return measure.crossings(data["time"], data[node], vdd / 2, "rise")


def pumped_pairs(data, vdd):
    """Reference and divider edges of the detector's pairs from the first one the pump acts on."""
    enable = edges(data, "v(d_pump_enable)", vdd)
    if enable.size != 1:
        raise LoopError(f"pump_enable rose {enable.size} times in the run, not once")
    reference = edges(data, "v(xtop.xcore.ref_dtc)", vdd)
    divider = edges(data, "v(xtop.div_out)", vdd)
    ref_paired, div_paired = measure.pair_edges(reference[reference > enable[0]], divider, PAIR_WINDOW)
    return ref_paired, div_paired, divider


def step_time(data, vdd):
    """The first reference edge that the step moved: the one interval of the source's edges 200 ps long."""
    reference = edges(data, "v(ref_in)", vdd)
    intervals = np.diff(reference)
    moved = np.nonzero(np.abs(intervals - REFERENCE_PERIOD - PHASE_STEP) < PHASE_STEP / 2)[0]
    if moved.size != 1:
        raise LoopError(f"{moved.size} reference intervals show the {PHASE_STEP * 1e12:.0f} ps step, not one")
    return float(reference[moved[0] + 1])


def settling_figures(data, vdd):
    """Lock window and step response of the settling run, detector error as divider less ref_dtc."""
    ref_paired, div_paired, divider = pumped_pairs(data, vdd)
    error = (div_paired - ref_paired) * 1e12
    stepped = step_time(data, vdd)
    before = np.nonzero(ref_paired < stepped)[0]
    after = np.nonzero(ref_paired > stepped)[0]
    if before.size != SETTLE_LEAD_CYCLES + LOCK_CYCLES:
        raise LoopError(f"{before.size} pumped cycles before the step, not {SETTLE_LEAD_CYCLES + LOCK_CYCLES}")
    lead, before = before[:SETTLE_LEAD_CYCLES], before[SETTLE_LEAD_CYCLES:]
    if after.size < STEP_CYCLES:
        raise LoopError(f"only {after.size} paired cycles after the step")
    window = error[before]
    half = LOCK_CYCLES // 2
    first_divider = int(np.searchsorted(divider, div_paired[before[0]] - 1e-12))
    periods = divider[first_divider:first_divider + LOCK_CYCLES + 1]
    response = error[after[:STEP_CYCLES]] - np.mean(window)
    figures = {
        "freq_error_ppm": abs(measure.frequency_error_ppm(periods, F_REF, LOCK_CYCLES)),
        "static_error_ps": abs(float(np.mean(window))),
        "settle_drift_ps": abs(float(np.mean(window[half:]) - np.mean(window[:half]))),
        "sawtooth_pp_ps": float(np.ptp(window)),
        "lock_start_error_ps": float(error[lead[0]] if lead.size else window[0]),
        "step_start_error_ps": float(response[0]),
    }
    part = np.full(error.size, 2)
    part[lead], part[before] = 0, 1
    return figures, response, np.column_stack([ref_paired, error, part])


def ratio_at(data, time, vdd):
    ratio = 16
    for bit in range(4):
        if np.interp(time, data["time"], data[f"v(xtop.p{bit})"]) > vdd / 2:
            ratio += 1 << bit
    return ratio


def cycle_figures(data, vdd, reference_start=LEAD_REFERENCE):
    """Count and correction sign of the transistor run, and its supply power.

    The count is checked in every divider period that starts once the reference has started; the
    period before it opens at the divider's first edge after reset. The correction and the power are
    taken from the first pair the pump acts on to the last divider edge.
    """
    ref_paired, div_paired, divider = pumped_pairs(data, vdd)
    error = (div_paired - ref_paired) * 1e12
    ring = edges(data, "v(xtop.xcore.vco_out)", vdd)
    count_errors = 0
    carries = 0
    periods = [(start, stop) for start, stop in zip(divider[:-1], divider[1:]) if start >= reference_start]
    for start, stop in periods:
        count = int(np.count_nonzero((ring > start) & (ring <= stop)))
        expected = ratio_at(data, stop - 100e-12, vdd)
        carries += expected - WORD[0]
        count_errors += count != expected
    time = data["time"]
    vctrl = data["v(xtop.xcore.vctrl)"]
    first = min(ref_paired[0], div_paired[0])
    change = float(np.interp(divider[-1], time, vctrl) - np.interp(first, time, vctrl))
    inside = (time >= first) & (time <= divider[-1])
    return {
        "cycle_count_errors": float(count_errors),
        "cycle_periods": float(len(periods)),
        "cycle_carries": float(carries),
        "cycle_pumped": float(ref_paired.size),
        "cycle_initial_error_ps": float(error[0]),
        "correction_mv": 1e3 * change,
        "correction_sign_errors": float(change * error[0] <= 0),
        "power_mw": measure.power_mw(time[inside], data["i(vsup)"][inside], vdd),
    }


RING_LEAD = re.compile(r"^ring_lead_hz\s*=\s*(\S+)", re.MULTILINE)


def lead_ring_hz(log_text):
    found = RING_LEAD.findall(log_text)
    if len(found) != 1:
        raise LoopError(f"the run printed {len(found)} lines of the ring's frequency in its lead-in, not one")
    try:
        return float(found[0])
    except ValueError as error:
        raise LoopError(f"unreadable ring frequency '{found[0]}'") from error


def check_run(log_text):
    if RTL_BANNER not in log_text:
        raise LoopError(f"the loop log has no line '{RTL_BANNER}', so the RTL did not run in d_cosim")
    if "lead_divider_late" in log_text:
        raise LoopError(f"the divider's first edge came after the lead-in's reference edge at "
                        f"{LEAD_REFERENCE * 1e9:.0f} ns, so that edge has no code of its own")


def settling_run(corner, presets, swapped, folder):
    folder.mkdir(parents=True, exist_ok=True)
    stop = LEAD_STOP + LEAD_MARGIN + (4 + SETTLE_LEAD_CYCLES + LOCK_CYCLES + STEP_CYCLES) * REFERENCE_PERIOD
    control = placement_lines(corner, presets.static_s) + settling_control(corner)
    deck = loop_deck(corner, presets, swapped, folder, "settle", control, stop, EDGE_SAVES)
    text, cpu = run_ngspice(deck, folder)
    check_run(text)
    figures, response, errors = settling_figures(measure.load_wrdata(folder / "settle.txt"), corner.vdd)
    np.savetxt(folder / "detector_error.txt", errors,
               header="reference_edge_s error_ps part (0 settling lead, 1 lock window, 2 after the step)")
    figures["settle_cpu_s"] = cpu
    return figures, response


def cycle_run(corner, presets, folder):
    """Ten reference cycles on transistors alone, started in lock with the reference 200 ps late.

    The lead-in measures the ring against the table at the preset vtune. Off by more than
    RING_TABLE_TOLERANCE, the run stops there and starts once more from the vtune that the
    table's gain gives, so its lead-in has served as a probe.
    """
    folder.mkdir(parents=True, exist_ok=True)
    table_hz = float(np.interp(presets.vtune, *np.array(presets.curve).T))
    stop = LEAD_STOP + LEAD_MARGIN + (CYCLE_COUNT + 4) * REFERENCE_PERIOD
    saves = EDGE_SAVES + RATIO_SAVES
    name = "cycles"
    control = placement_lines(corner, -PHASE_STEP, table_hz) + cycles_control()
    text, cpu = run_ngspice(loop_deck(corner, presets, (), folder, name, control, stop, saves), folder)
    check_run(text)
    ring = lead_ring_hz(text)
    figures = {"cycles_ring_offset_ppm": 1e6 * (ring / table_hz - 1), "cycles_vtune_v": presets.vtune}
    if "ring_off_table" in text:
        vtune = presets.vtune + (TARGET_HZ - ring) / presets.kvco_hz_per_v
        log(f"loop: transistor run: ring {figures['cycles_ring_offset_ppm']:+.0f} ppm off the table at "
            f"vtune {presets.vtune:.4f} V, so it starts again from {vtune:.4f} V")
        presets = Presets(**{**presets.__dict__, "vtune": vtune, "vctrl": vtune, "zero": vtune})
        name = "cycles_corrected"
        control = placement_lines(corner, -PHASE_STEP, TARGET_HZ, check=False) + cycles_control()
        figures["cycles_probe_cpu_s"] = cpu
        text, cpu = run_ngspice(loop_deck(corner, presets, (), folder, name, control, stop, saves), folder)
        check_run(text)
        figures["cycles_vtune_v"] = vtune
        figures["cycles_ring_corrected_ppm"] = 1e6 * (lead_ring_hz(text) / TARGET_HZ - 1)
    figures.update(cycle_figures(measure.load_wrdata(folder / f"{name}.txt"), corner.vdd))
    figures["cycles_cpu_s"] = cpu
    return figures


def main(argv=None):
    argparse.ArgumentParser(description=__doc__.splitlines()[0]).parse_args(argv)
    corner = Corner.from_environment()
    corner.folder.mkdir(parents=True, exist_ok=True)
    log(f"loop: corner {corner.name} ({corner.vdd} V, {corner.temp} C), netlist {corner.netlist}")

    parameters, trim_at, measured_band = corner_parameters(corner, log)
    (corner.folder / "parameters.json").write_text(parameters.to_json())
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    blocks_cpu = usage.ru_utime + usage.ru_stime

    before = resource.getrusage(resource.RUSAGE_SELF)
    lock = model_lock(parameters)
    model_response = (model_step(parameters) - lock["static_s"]) * 1e12
    after = resource.getrusage(resource.RUSAGE_SELF)
    model_cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    if measured_band is not None and lock["band"] != measured_band:
        raise LoopError(f"the model's search kept band {lock['band']}, but the curve measured is band {measured_band}'s")
    presets = presets_from(parameters, lock, trim_at)
    (corner.folder / "presets.json").write_text(json.dumps(presets.__dict__, indent=1))
    log(f"loop: model locked and calibrated: band {presets.band}, coarse {presets.coarse}, G {presets.gain / 256:.3f}, "
        f"bbtrim {presets.bbtrim}, vtune {presets.vtune:.4f} V, trim {presets.trim:.4f} V, "
        f"static error {presets.static_s * 1e12:+.1f} ps")

    swapped = SETTLING_STAND_INS
    log(f"loop: settling run from the lock point, {SETTLE_LEAD_CYCLES} cycles of lead and a lock window of "
        f"{LOCK_CYCLES}, then the reference {PHASE_STEP * 1e12:.0f} ps later for {STEP_CYCLES} cycles; "
        f"stand-ins for {', '.join(swapped)}, transistors for {', '.join(b for b in SWAPPABLE if b not in swapped)}")
    log(f"loop: transistor run, {CYCLE_COUNT} reference cycles started in lock with the reference "
        f"{PHASE_STEP * 1e12:.0f} ps late, every block as transistors")

    # the two runs share nothing, so they go side by side, one ngspice each
    figures = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        settling = pool.submit(settling_run, corner, presets, swapped, corner.folder / "settle")
        cycles = pool.submit(cycle_run, corner, presets, corner.folder / "cycles")
        settled, response = settling.result()
        log(f"loop: settling run done, {settled['settle_cpu_s']:.0f} CPU s")
        figures.update(settled)
        figures.update(cycles.result())
        log(f"loop: transistor run done, {figures['cycles_cpu_s']:.0f} CPU s")
    figures["step_error_pct"] = step_error_pct(response, model_response)
    np.savetxt(corner.folder / "step_response.txt", np.column_stack([response, model_response]),
               header="transistors_ps model_ps (detector error from the lock value, cycle by cycle after the step)")
    log("loop: freq_error_ppm, static_error_ps, settle_drift_ps and sawtooth_pp_ps come from the settling run's "
        "lock window, step_error_pct from its step window against the model")
    log("loop: power_mw, cycle_count_errors and correction_sign_errors come from the transistor run")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime + model_cpu
    figures["blocks_cpu_s"] = blocks_cpu
    figures["model_cpu_s"] = model_cpu
    figures.update(band=presets.band, coarse=presets.coarse, gain=presets.gain / 256, bbtrim=presets.bbtrim,
                   vtune_preset_v=presets.vtune, kvco_mhz_per_v=presets.kvco_hz_per_v / 1e6,
                   model_static_error_ps=presets.static_s * 1e12)
    for name, seconds in sorted(CPU_BY_RUN.items()):
        log(f"loop: CPU {seconds:.1f} s in {name}")
    for name, value in figures.items():
        measure.print_figure(name, value)
    sys.stdout.flush()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LoopError, measure.MeasureError, discrete.LoopError) as error:
        print(f"loop: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
