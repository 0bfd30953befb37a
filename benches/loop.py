"""Closed-loop bench: the corner's block runs give the model's parameters, the model calibrates, the loop runs twice."""

import argparse
import dataclasses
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
from benches import model as model_bench
from benches import model_blocks as blocks
from benches.model_blocks import Corner
from model import discrete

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
# The run starts at the model's static error, which carries the pump's measured charge. The
# lead takes up what the model and the placement still miss: 5 ps off gives 0.7 ps of drift
# across the window after 8 cycles in the model, and 2.6 ps with no lead.
SETTLE_LEAD_CYCLES = 8
LOCK_CYCLES = 40
STEP_CYCLES = 40
AVERAGE_CYCLES = 4
# transistor run
CYCLE_COUNT = 10
RING_TABLE_TOLERANCE = 2e-3

# model
MODEL_SEED = 1
MODEL_CYCLE_LIMIT = 4000
# After lock the model runs on in blocks until G holds within a quarter code over a block. At
# ss_hot its calibration ends some 20 codes high and tracking takes about 1600 cycles to finish.
MODEL_SETTLE_CYCLES = 300
MODEL_SETTLE_BLOCK = 100
MODEL_SETTLE_LIMIT = 4000
GAIN_SETTLED = 64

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
# vctrl is read this long before the second pumped pair, after the first pair's charge
CORRECTION_GUARD = 1e-9

RING_MAX_STEP = 20e-12
SETTLE_MAX_STEP = 100e-12
# ngspice lowers trtol from 7 to 1 for the whole circuit once a deck holds an XSPICE device. The
# transistor run sets it back, since its bridges and logic hold no analog state and its step is
# capped at RING_MAX_STEP anyway. The settling run keeps 1: at 7 its 100 ps steps put some 15 ps
# of scatter on the detector's edges.
RING_TRTOL = 7

SWAPPABLE = ("vco", "divider", "pfd", "cp", "dtc", "refbuf", "lpf", "outbuf", "bias", "bbpd")
SETTLING_STAND_INS = ("vco", "divider", "outbuf")

DTC_CODES = 127


class LoopError(RuntimeError):
    pass


def log(text):
    print(text, flush=True)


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


# parameters
# The transistor runs are noiseless and nominal, so the model takes no noise, no bbpd jitter and
# the bbpd's nominal offset. The step response is averaged over 4 cycles, so the DTC's INL
# shape is left out too.
EXTRACTION = model_bench.Scope(ratios=(RATIO,), nominal=RATIO, noise=False, dtc_bits=False, bbpd_seeds=())


def corner_parameters(corner, log):
    """The model bench's extraction at this corner for the loop's word, and the model's lock on it.

    Should the model's own search keep a band whose curve the extraction borrowed, that band is
    measured and the model runs again.
    """
    folder_corner = dataclasses.replace(corner, folder=corner.folder / "blocks")
    extraction = model_bench.extract_parameters(folder_corner, log, EXTRACTION)
    lock = model_lock(extraction.parameters)
    if lock["band"] not in extraction.ring["measured"]:
        log(f"loop: the model's search keeps band {lock['band']}, whose curve was not measured")
        extraction = model_bench.add_band_curve(folder_corner, extraction, lock["band"], log)
        lock = model_lock(extraction.parameters)
        if lock["band"] not in extraction.ring["measured"]:
            raise LoopError(f"the model's search moved to band {lock['band']} once that band's curve was measured")
    return extraction, lock


# model
def model_lock(parameters):
    """The model's loop from power-up to lock and on until G has settled: its codes, voltages, static
    error and the cycles it ran after lock."""
    loop = discrete.start(parameters, WORD, seed=MODEL_SEED)
    loop.run_until_locked(MODEL_CYCLE_LIMIT)
    loop.run_cycles(MODEL_SETTLE_CYCLES - MODEL_SETTLE_BLOCK)
    settle = MODEL_SETTLE_CYCLES - MODEL_SETTLE_BLOCK
    while True:
        before = loop.control.gain
        loop.run_cycles(MODEL_SETTLE_BLOCK)
        settle += MODEL_SETTLE_BLOCK
        if abs(loop.control.gain - before) <= GAIN_SETTLED:
            break
        if settle >= MODEL_SETTLE_LIMIT:
            raise LoopError(f"the model's G still moved {abs(loop.control.gain - before) / 256:.2f} codes in the "
                            f"last {MODEL_SETTLE_BLOCK} of {settle} cycles after lock")
    outputs = loop.control.outputs()
    if not loop.control.ref.lock:
        raise LoopError("the model lost lock in the cycles after it was asserted")
    errors = np.array(loop.plant.detector_errors[-LOCK_CYCLES:])
    if errors.size < LOCK_CYCLES:
        raise LoopError(f"the model gave {errors.size} detector cycles before its step")
    zero, vctrl, vtune = loop.plant.state
    return dict(band=int(outputs["band"]), coarse=int(outputs["coarse"]), gain=int(loop.control.gain),
                bbtrim=int(outputs["bbtrim"]), vctrl=float(vctrl), vtune=float(vtune), zero=float(zero),
                static_s=float(np.mean(errors)), settle_cycles=settle)


def model_step(parameters, settle_cycles):
    """The model's detector error, cycle by cycle, after the reference moves 200 ps later from the same lock."""
    return discrete.phase_step_response(parameters, WORD, step_s=PHASE_STEP, cycles=STEP_CYCLES, seed=MODEL_SEED,
                                        settle_cycles=settle_cycles, cycle_limit=MODEL_CYCLE_LIMIT)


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


def presets_from(parameters, lock, trim_v):
    """The loop's start: the model's codes and voltages at lock, and the pump's settled trim."""
    voltages, freqs = parameters.curve(lock["band"])
    delays = np.asarray(parameters.dtc_delay_s, dtype=float)[lock["coarse"]]
    return Presets(band=lock["band"], coarse=lock["coarse"], gain=lock["gain"], bbtrim=lock["bbtrim"],
                   vctrl=lock["vctrl"], vtune=lock["vtune"], zero=lock["zero"], trim=trim_v,
                   curve=list(zip(voltages.tolist(), freqs.tolist())),
                   kvco_hz_per_v=parameters.kvco_hz_per_v(lock["band"], lock["vtune"]), static_s=lock["static_s"],
                   icp=(parameters.icp_up_a + parameters.icp_dn_a) / 2, dtc_delay0=float(delays[0]),
                   dtc_step=float((delays[-1] - delays[0]) / DTC_CODES))


# logic image
LOGIC_INPUTS = ("rst_n", "ref_clk", "div_clk", "bb_early")
LOGIC_OUTPUTS = ([f"p{bit}" for bit in reversed(range(4))] + [f"code{bit}" for bit in reversed(range(7))]
                 + [f"coarse{bit}" for bit in reversed(range(2))] + [f"bbtrim{bit}" for bit in reversed(range(7))]
                 + [f"band{bit}" for bit in reversed(range(4))] + ["pump_enable", "hold", "ring_bypass", "lock"])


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


def loop_deck(corner, presets, swapped, folder, name, control, stop, saves, trtol=None):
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
        # The detector's idle state is a hint only: held by .ic, the transistor run's operating point
        # failed at ff_cold with the ring's gate filter in, and the hint finds the same state.
        *([] if "pfd" in swapped else [f".nodeset v(xtop.xcore.xpfd.up_n)={corner.vdd} v(xtop.xcore.xpfd.dn_n)={corner.vdd}"]),
        *([] if "cp" in swapped else [f".ic v(xtop.xcore.xcp.trim)={presets.trim:.5f}"]),
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        *([] if trtol is None else [f"set xtrtol={trtol}"]),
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
RING_SAVES = ["v(xtop.xcore.vco_out)"]
RATIO_SAVES = RING_SAVES + ["v(xtop.p0)", "v(xtop.p1)", "v(xtop.p2)", "v(xtop.p3)"]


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
    period before it opens at the divider's first edge after reset. The correction is vctrl's change
    from the first pair the pump acts on to just before the next pair, and the power is taken from
    the first pair to the last divider edge.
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
    if ref_paired.size < 2:
        raise LoopError(f"{ref_paired.size} pumped pairs in the transistor run, fewer than two")
    first = min(ref_paired[0], div_paired[0])
    # The first pair's charge alone: over ten cycles the loop answers the step, overshoots and
    # follows the ring's small offset from its curve, so the net change says nothing of the sign.
    second = min(ref_paired[1], div_paired[1]) - CORRECTION_GUARD
    change = float(np.interp(second, time, vctrl) - np.interp(first, time, vctrl))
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


def settling_run(corner, presets, swapped, folder, table_hz=None):
    """The settling run; with table_hz the lead-in measures the ring and sets the divider's period from it,
    which a run with the transistor ring needs."""
    folder.mkdir(parents=True, exist_ok=True)
    stop = LEAD_STOP + LEAD_MARGIN + (4 + SETTLE_LEAD_CYCLES + LOCK_CYCLES + STEP_CYCLES) * REFERENCE_PERIOD
    control = placement_lines(corner, presets.static_s, table_hz, check=False) + settling_control(corner)
    saves = EDGE_SAVES + (RING_SAVES if table_hz is not None else [])
    deck = loop_deck(corner, presets, swapped, folder, "settle", control, stop, saves)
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
    text, cpu = run_ngspice(loop_deck(corner, presets, (), folder, name, control, stop, saves, RING_TRTOL), folder)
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
        text, cpu = run_ngspice(loop_deck(corner, presets, (), folder, name, control, stop, saves, RING_TRTOL),
                                folder)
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

    extraction, lock = corner_parameters(corner, log)
    parameters = extraction.parameters
    (corner.folder / "parameters.json").write_text(parameters.to_json())

    before = resource.getrusage(resource.RUSAGE_SELF)
    model_response = (model_step(parameters, lock["settle_cycles"]) - lock["static_s"]) * 1e12
    after = resource.getrusage(resource.RUSAGE_SELF)
    model_cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    presets = presets_from(parameters, lock, extraction.trim_v)
    (corner.folder / "presets.json").write_text(json.dumps(presets.__dict__, indent=1))
    log(f"loop: model locked and calibrated: band {presets.band}, coarse {presets.coarse}, G {presets.gain / 256:.3f}, "
        f"bbtrim {presets.bbtrim}, vtune {presets.vtune:.4f} V, trim {presets.trim:.4f} V, "
        f"static error {presets.static_s * 1e12:+.1f} ps (the pump's own {parameters.static_phase_error_s * 1e12:+.1f}), "
        f"{lock['settle_cycles']} cycles after lock")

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

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    figures["cpu_s"] = children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime
    figures["blocks_cpu_s"] = extraction.cpu_s
    figures["model_cpu_s"] = model_cpu
    figures.update(band=presets.band, coarse=presets.coarse, gain=presets.gain / 256, bbtrim=presets.bbtrim,
                   vtune_preset_v=presets.vtune, kvco_mhz_per_v=presets.kvco_hz_per_v / 1e6,
                   model_static_error_ps=presets.static_s * 1e12, model_settle_cycles=lock["settle_cycles"],
                   pump_static_error_ps=parameters.static_phase_error_s * 1e12)
    figures["reused_decks"] = len(blocks.REUSED)
    for name, seconds in list(blocks.CPU_BY_DECK.items()) + sorted(CPU_BY_RUN.items()):
        reused = " (the earlier run of the same deck, reused)" if name in blocks.REUSED else ""
        log(f"loop: CPU {seconds:.1f} s in {name.replace(str(corner.folder) + '/', '')}{reused}")
    for name, value in figures.items():
        measure.print_figure(name, value)
    sys.stdout.flush()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LoopError, blocks.BlockError, measure.MeasureError, discrete.LoopError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
