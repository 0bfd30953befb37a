"""Closed-loop bench: block runs at the corner choose the preset codes, then the loop runs twice.

Run by signoff as the command of bench `loop`, with SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR set. We run the osc, dtc and pump decks at the corner to pick the band, the lock
voltage, the coarse setting, the DTC gain and the trim voltage. Then, with the modulator's RTL
in d_cosim and the reference 200 ps late, the settling run (stand-ins for the ring, divider and
output buffer) runs until the error has settled and is measured over its last 40 reference
cycles, and the transistor run (every block as transistors) runs ten cycles from lock.
"""

import argparse
import dataclasses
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

ROOT = Path(__file__).resolve().parents[1]
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
RTL_IMAGE = ROOT / "build/rtl/rawtide_mod.vvp"
BEHAVIOURAL = ROOT / "benches/behavioural"
RTL_BANNER = "rawtide_mod: Icarus image running"

F_REF = 50e6
RATIO_INTEGER = 18
RATIO_FRACTION = 1 << 18
TARGET_HZ = F_REF * (RATIO_INTEGER + RATIO_FRACTION / 2**20)
PHASE_STEP = 200e-12
SETTLE_CYCLES = 140
CYCLE_COUNT = 10
WINDOW_CYCLES = 40
PAIR_WINDOW = 5e-9
# The divider's first period after reset is a start-up one (20 ring cycles at ss_hot), so the
# probe's reference edge comes after the divider's first edge at every corner, and the edge
# chosen for the step is the divider's second, whose DTC code was latched at the first.
PROBE_REFERENCE = 22e-9
# Divider edges before the first reference edge leave the detector's dn latched, so the pump is
# enabled half a reference period after the reference starts: by then the first ref_dtc edge has
# reset the detector, and the next divider edge is still about 10 ns away.
PUMP_ENABLE_AFTER = 10e-9
# A ring further than this from the osc bench's frequency at the preset vtune is a fault of the
# bench or the netlist, not a loading difference to correct.
RING_OFFSET_LIMIT = 0.02
PROBE_STOP = 40e-9
RING_MAX_STEP = 20e-12
SETTLE_MAX_STEP = 100e-12

SWAPPABLE = ("vco", "divider", "pfd", "cp", "dtc", "refbuf", "lpf", "outbuf", "bias", "bbpd")
SETTLING_STAND_INS = ("vco", "divider", "outbuf")


class LoopError(RuntimeError):
    pass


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
    vtune: float
    kvco_hz_per_v: float
    curve: list
    coarse: int
    gain: int
    offset: int
    step_ps: float
    delay0_ps: float
    trim: float


# simulation
def run_ngspice(deck, folder):
    """Runs one deck in its folder; returns the log and the CPU seconds that ngspice used."""
    log = folder / (deck.stem + ".log")
    with open(folder / (deck.stem + ".out"), "w") as output:
        process = subprocess.Popen(["ngspice", "-b", deck.name, "-o", log.name], cwd=folder,
                                   stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace") if log.exists() else ""
    text += (folder / (deck.stem + ".out")).read_text(errors="replace")
    errors = [line for line in text.splitlines()
              if line.lstrip().lower().startswith("error") or "fatal" in line.lower()
              or "timestep too small" in line.lower() or "simulation(s) aborted" in line]
    if process.returncode != 0 or errors:
        detail = errors[0].strip() if errors else f"exit status {process.returncode}"
        raise LoopError(f"ngspice failed on {deck}: {detail}")
    return text, usage.ru_utime + usage.ru_stime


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
    return folder, read_figures(text)


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        if not equals or " " in name.strip():
            continue
        try:
            figures[name.strip()] = float(value.split()[0])
        except (ValueError, IndexError):
            continue
    return figures


# presets
def read_table(path, columns):
    try:
        rows = [line.split() for line in path.read_text().splitlines()
                if line.strip() and not line.lstrip().startswith("#")]
        table = np.array([[float(value) for value in row[:columns]] for row in rows if len(row) >= columns])
    except (OSError, ValueError) as error:
        raise LoopError(f"{path}: {error}") from error
    if table.size == 0:
        raise LoopError(f"{path}: no rows")
    return table


def choose_band(table, target_hz):
    """The band that reaches the target nearest mid-range, and its control voltage there."""
    best = None
    for band in np.unique(table[:, 0]).astype(int):
        rows = table[table[:, 0] == band]
        rows = rows[np.argsort(rows[:, 1])]
        vtune, freq = rows[:, 1], rows[:, 2] * 1e9
        if not freq[0] <= target_hz <= freq[-1]:
            continue
        voltage = float(np.interp(target_hz, freq, vtune))
        gain = float(np.gradient(freq, vtune)[np.argmin(abs(vtune - voltage))])
        score = abs(voltage - 0.85)
        if best is None or score < best[0]:
            best = (score, band, voltage, gain, list(zip(vtune, freq)))
    if best is None:
        raise LoopError(f"no band reaches {target_hz / 1e6:.1f} MHz")
    return best[1:]


SEARCH_LINE = re.compile(r"coarse setting\s+(\d+)\s+spans\s+(\S+)\s+s\s+from\s+(\S+)\s+s")
DTC_CODES = 127


def dtc_search(text):
    """The chosen coarse setting, and its delays at codes 0 and 127, from the dtc deck's search."""
    figures = read_figures(text)
    if "coarse" not in figures:
        raise LoopError("the dtc deck printed no coarse setting")
    coarse = int(figures["coarse"])
    spans = {}
    for match in SEARCH_LINE.finditer(text):
        try:
            spans[int(match.group(1))] = (float(match.group(3)), float(match.group(2)))
        except ValueError as error:
            raise LoopError(f"unreadable coarse search line: {match.group(0)}") from error
    if coarse not in spans:
        raise LoopError(f"the dtc deck printed no span for its coarse setting {coarse}")
    low, span = spans[coarse]
    return coarse, low * 1e12, span * 1e12


def choose_dtc_from_span(low_ps, span_ps, period):
    """Gain code for one output period from the delays at codes 0 and 127."""
    step = span_ps / DTC_CODES
    if not step > 0:
        raise LoopError(f"DTC span of {span_ps:.1f} ps over its codes")
    gain = int(round(period * 1e12 / step))
    if not 0 < gain <= 255:
        raise LoopError(f"DTC step of {step:.2f} ps gives gain code {gain}")
    return gain, float(step), float(low_ps)


def find_presets(corner):
    """Presets from the block decks at this corner, side by side.

    The dtc deck runs its coarse search alone (codes 0 and 127 at each setting), which gives
    the setting and the step; its code sweep, for INL, is the dtc bench's own.
    """
    with ThreadPoolExecutor(max_workers=3) as pool:
        runs = [pool.submit(run_block_bench, "osc", corner),
                pool.submit(run_block_bench, "dtc", corner, ("coarse_only",), False),
                pool.submit(run_block_bench, "pump", corner)]
        for run in runs:
            run.result()
    return presets_from(corner.folder)


def presets_from(folder):
    """Presets from the osc, dtc and pump runs in folder/osc, folder/dtc and folder/pump."""
    band, vtune, kvco, curve = choose_band(read_table(folder / "osc/osc_table.txt", 3), TARGET_HZ)
    coarse, low, span = dtc_search(read_log(folder / "dtc/run.log"))
    gain, step, delay0 = choose_dtc_from_span(low, span, 1 / TARGET_HZ)
    trim = choose_trim(read_table(folder / "pump/pump_table.txt", 2), vtune)
    return Presets(band=band, vtune=vtune, kvco_hz_per_v=kvco, curve=curve,
                   coarse=coarse, gain=gain, offset=0,
                   step_ps=step, delay0_ps=delay0, trim=trim)


def read_log(path):
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise LoopError(f"{path}: {error}") from error


def choose_trim(table, vctrl):
    """Settled trim voltage at the lock voltage, between the pump bench's held levels."""
    levels, trims = table[:, 0], table[:, 1]
    order = np.argsort(levels)
    if not levels.min() <= vctrl <= levels.max():
        raise LoopError(f"lock voltage {vctrl:.3f} V outside the pump bench's levels")
    return float(np.interp(vctrl, levels[order], trims[order]))


# loop deck
def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


def logic_lines(presets, corner, swapped, folder):
    """The modulator's RTL in d_cosim, its static inputs, and bridges to the IP's logic pins."""
    inputs = ["div_clk_d", "rst_n_d"]
    lines = [
        "* logic",
        "alogic_in [div_clk rst_n] [div_clk_d rst_n_d] loop_logic_in",
    ]
    static = (("integer", RATIO_INTEGER, 5), ("fraction", RATIO_FRACTION, 20), ("gain", presets.gain, 8),
              ("offset", presets.offset & 0xFF, 8), ("band", presets.band, 4), ("coarse", presets.coarse, 2))
    for name, value, width in static:
        for index, level in zip(reversed(range(width)), bits(value, width)):
            node = f"set_{name}{index}_d"
            inputs.append(node)
            lines.append(f"a{name}{index} {node} {'loop_high' if level else 'loop_low'}")
    outputs = [f"p{i}_d" for i in reversed(range(4))] + [f"code{i}_d" for i in reversed(range(7))] \
        + [f"band{i}_d" for i in reversed(range(4))] + [f"coarse{i}_d" for i in reversed(range(2))]
    analog = ["d_" + name[:-2] for name in outputs]
    image = RTL_IMAGE
    if "divider" in swapped:
        image = build_behavioural_logic(folder)
        inputs.append("beh_grid_d")
        outputs.append("divided_d")
        analog.append("beh_div_out")
        lines.append(".global beh_div_out")
    lines += [
        f"amodulator [{' '.join(inputs)}] [{' '.join(outputs)}] loop_logic",
        f"aout [{' '.join(outputs)}] [{' '.join(analog)}] loop_logic_out",
        f".model loop_logic d_cosim simulation=\"ivlng\" sim_args=[\"{image}\"] delay=300e-12",
        f".model loop_logic_in adc_bridge(in_low={corner.vdd / 2} in_high={corner.vdd / 2} rise_delay=20e-12 fall_delay=20e-12)",
        f".model loop_logic_out dac_bridge(out_low=0 out_high={corner.vdd} out_undef={corner.vdd / 2} t_rise=100e-12 t_fall=100e-12)",
        ".model loop_high d_pullup(load=0)",
        ".model loop_low d_pulldown(load=0)",
    ]
    return lines


def build_behavioural_logic(folder):
    """Compiles the RTL with the ring and divider stand-in into one Icarus image in the run folder."""
    image = folder / "loop_logic_beh.vvp"
    period = f"loop_logic_beh.RING_PERIOD_PS={1e12 / TARGET_HZ:.6f}"
    result = subprocess.run(["iverilog", "-g2012", "-s", "loop_logic_beh", "-P", period, "-o", str(image),
                             str(ROOT / "rtl/rawtide_mod.sv"), str(BEHAVIOURAL / "loop_logic_beh.sv")],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0 or not image.exists():
        raise LoopError(f"iverilog failed on the behavioural logic: {result.stdout.strip()}")
    return image


def behavioural_lines(swapped, presets, corner):
    """Stand-in models fitted at the corner: the ring's tuning curve, the pump current, the DTC line."""
    if not swapped:
        return []
    lines = [f".include {BEHAVIOURAL / 'blocks.spice'}",
             f".param beh_icp=100u beh_dtc_delay0={presets.delay0_ps * 1e-12} beh_dtc_step={presets.step_ps * 1e-12}"]
    if "vco" in swapped:
        voltage, frequency = np.array(presets.curve).T
        ratio = RATIO_INTEGER + RATIO_FRACTION / 2**20
        lines += [
            ".global beh_vtune",
            "agrid beh_vtune beh_grid_d vco_beh_grid",
            f".model vco_beh_grid d_osc(cntl_array=[{' '.join(f'{v:.4f}' for v in voltage)}] "
            f"freq_array=[{' '.join(f'{f / ratio:.9e}' for f in frequency)}] duty_cycle=0.5 init_phase=0 "
            "rise_delay=1e-12 fall_delay=1e-12)",
        ]
    return lines


def core_netlist(swapped, folder):
    """The analog core, with the named blocks' instances pointed at their behavioural stand-ins."""
    text = (ROOT / "spice/core.spice").read_text()
    if not swapped:
        return ROOT / "spice/core.spice"
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] in swapped:
            words[-1] += "_beh"
            line = " ".join(words)
        lines.append(line)
    path = folder / "core_swapped.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def loop_deck(corner, presets, swapped, folder, name, reference_delay, stop, saves, pump_enable=True):
    # With the ring and divider as stand-ins nothing runs at the ring's rate, so the step is
    # bounded by the reference edges alone.
    longest_step = SETTLE_MAX_STEP if "vco" in swapped else RING_MAX_STEP
    vtune = presets.vtune
    enable = reference_delay + PUMP_ENABLE_AFTER
    lines = [
        f"* rawtide-synth closed loop at {corner.name}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        *([] if "divider" in swapped else [f".include {ROOT / 'spice/divider.spice'}"]),
        f".include {core_netlist(swapped, folder)}",
        f".include {ROOT / 'spice/top.spice'}",
        f".include {STDCELLS}",
        *behavioural_lines(swapped, presets, corner),
        "",
        "* supply and reference",
        "vsup vdd 0 {vdd}",
        f"vref ref_source 0 pulse(0 {{vdd}} {reference_delay:.6e} 500p 500p 9.5n 20n)",
        "rref ref_source ref_in 50",
        "* Icarus needs a falling edge of rst_n, so the reset is a pulse from high",
        "vrst rst_n 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd})",
        # The pump is enabled once the first reference edge has reset the detector, as the
        # sequencer does once the bias has started, so that neither start-up transients nor a dn
        # latched by the divider's edges before the reference reach vctrl.
        (f"vpump_enable d_pump_enable 0 pwl(0 0 {enable:.6e} 0 {enable + 50e-12:.6e} {{vdd}})"
         if pump_enable else "vpump_enable d_pump_enable 0 0"),
        "vhold d_hold 0 0",
        "",
        "xtop ref_in clk_out div_clk ref_clk bb_early",
        "+ d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_coarse0 d_coarse1",
        "+ d_band0 d_band1 d_band2 d_band3 d_p0 d_p1 d_p2 d_p3 d_pump_enable d_hold",
        "* bbtrim held at 64, its zero-offset code, through its kit buffers",
        "+ 0 0 0 0 0 0 vdd vdd 0 rawtide_top",
        "cload clk_out 0 200f",
        "",
        *logic_lines(presets, corner, swapped, folder),
        "",
        "* KLU is faster than the default solver here; device bypass is left off, because it gave",
        "* a wrong operating point of the bias at ff_cold",
        ".option klu",
        "",
        "* start in frequency lock, with the detector idle",
        f".ic v(xtop.xcore.vctrl)={vtune:.4f} v(xtop.xcore.vtune)={vtune:.4f}",
        *([] if "pfd" in swapped else [f".ic v(xtop.xcore.xpfd.up_n)={corner.vdd} v(xtop.xcore.xpfd.dn_n)={corner.vdd}"]),
        *([] if "cp" in swapped else [f".ic v(xtop.xcore.xcp.trim)={presets.trim:.5f}"]),
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        f"save {' '.join(saves)}",
        f"tran 5p {stop:.6e} 0 {longest_step:.0e}",
        f"wrdata {name}.txt {' '.join(saves)}",
        ".endc",
        ".end",
    ]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


# measurement
EDGE_SAVES = ["v(ref_in)", "v(xtop.xcore.ref_dtc)", "v(xtop.div_out)", "v(xtop.xcore.vtune)",
              "v(xtop.xcore.vctrl)", "i(vsup)"]
RATIO_SAVES = ["v(xtop.xcore.vco_out)", "v(xtop.p0)", "v(xtop.p1)", "v(xtop.p2)", "v(xtop.p3)"]


def edges(data, node, vdd):
    return measure.crossings(data["time"], data[node], vdd / 2, "rise")


def probe(corner, presets, swapped, folder, saves=EDGE_SAVES):
    """A short run with the pump off: divider edges, the reference path, and the ring if saved."""
    deck = loop_deck(corner, presets, swapped, folder, "probe", PROBE_REFERENCE, PROBE_STOP, saves, pump_enable=False)
    timed_run(deck, folder)
    return measure.load_wrdata(folder / "probe.txt")


def reference_delay_for_step(data, corner, rate=1.0):
    """Where to start the reference so that ref_dtc comes PHASE_STEP after a divider edge.

    Until the reference starts, the pump is off and the loop deck runs as the probe did, so we
    take the first divider edge after the probe's reference edge. The DTC latched its code at
    that edge from the same divider edges as it will at the chosen one, so the probe's reference
    path delay holds for it. rate is the run's ring frequency over the probe's, if the run moves
    vtune: the ring starts at time zero, so its divider edges come at the probe's times over rate.
    """
    reference = edges(data, "v(ref_in)", corner.vdd)
    reference_dtc = edges(data, "v(xtop.xcore.ref_dtc)", corner.vdd)
    divider = edges(data, "v(xtop.div_out)", corner.vdd)
    if reference.size < 1 or reference_dtc.size < 1:
        raise LoopError("the probe run shows no reference edge")
    path_delay = reference_dtc[0] - reference[0]
    source_to_crossing = reference[0] - PROBE_REFERENCE
    later = divider[divider > reference[0]]
    if later.size < 1:
        raise LoopError("the probe run shows no divider edge after its reference edge")
    return later[0] / rate + PHASE_STEP - path_delay - source_to_crossing, path_delay


def detector_errors(data, corner):
    reference = edges(data, "v(xtop.xcore.ref_dtc)", corner.vdd)
    divider = edges(data, "v(xtop.div_out)", corner.vdd)
    ref_paired, div_paired = measure.pair_edges(reference, divider, PAIR_WINDOW)
    return ref_paired, (div_paired - ref_paired) * 1e12, divider


def settling_figures(data, corner):
    ref_paired, error, divider = detector_errors(data, corner)
    if error.size < 2 * WINDOW_CYCLES + 1:
        raise LoopError(f"only {error.size} paired detector cycles in the settling run")
    last = error[-WINDOW_CYCLES:]
    before = error[-2 * WINDOW_CYCLES:-WINDOW_CYCLES]
    return {
        "freq_error_ppm": abs(measure.frequency_error_ppm(divider, F_REF, WINDOW_CYCLES)),
        "static_error_ps": abs(float(np.mean(last))),
        "initial_error_ps": float(error[0]),
        "settle_drift_ps": abs(float(np.mean(last) - np.mean(before))),
        "sawtooth_pp_ps": float(np.ptp(last)),
        "settle_cycles": float(error.size),
    }, np.column_stack([ref_paired, error])


def ratio_at(data, time, vdd):
    ratio = 16
    for bit in range(4):
        if np.interp(time, data["time"], data[f"v(xtop.p{bit})"]) > vdd / 2:
            ratio += 1 << bit
    return ratio


def cycle_figures(data, corner, reference_start=0.0):
    """Count and correction sign of the short transistor run, and its supply power.

    The count is checked in the divider periods that start once the reference has started;
    the period before it opens at the divider's first edge after reset.
    """
    ref_paired, error, divider = detector_errors(data, corner)
    ring = edges(data, "v(xtop.xcore.vco_out)", corner.vdd)
    count_errors = 0
    carries = 0
    periods = [(start, stop) for start, stop in zip(divider[:-1], divider[1:]) if start >= reference_start]
    for start, stop in periods:
        count = int(np.count_nonzero((ring > start) & (ring <= stop)))
        expected = ratio_at(data, stop - 100e-12, corner.vdd)
        carries += expected - RATIO_INTEGER
        count_errors += count != expected
    time = data["time"]
    vctrl = data["v(xtop.xcore.vctrl)"]
    change = float(np.interp(divider[-1], time, vctrl) - np.interp(divider[0], time, vctrl))
    inside = (time >= divider[1]) & (time <= divider[-1])
    return {
        "cycle_count_errors": float(count_errors),
        "cycle_periods": float(len(periods)),
        "cycle_carries": float(carries),
        "cycle_initial_error_ps": float(error[0]),
        "correction_mv": 1e3 * change,
        "correction_sign_errors": float(change * error[0] <= 0),
        "power_mw": measure.power_mw(time[inside], data["i(vsup)"][inside], corner.vdd),
    }


def check_banner(log):
    if RTL_BANNER not in log:
        raise LoopError(f"the loop log has no line '{RTL_BANNER}', so the RTL did not run in d_cosim")


def timed_run(deck, folder):
    log, cpu = run_ngspice(deck, folder)
    check_banner(log)
    return cpu


def settling_run(corner, presets, swapped, folder):
    folder.mkdir(exist_ok=True)
    reference_delay, path_delay = reference_delay_for_step(probe(corner, presets, swapped, folder), corner)
    stop = reference_delay + SETTLE_CYCLES / F_REF
    deck = loop_deck(corner, presets, swapped, folder, "settle", reference_delay, stop, EDGE_SAVES)
    cpu = timed_run(deck, folder)
    figures, errors = settling_figures(measure.load_wrdata(folder / "settle.txt"), corner)
    np.savetxt(folder / "detector_error.txt", errors, header="reference_edge_s error_ps")
    figures["settle_cpu_s"] = cpu
    figures["reference_path_ps"] = path_delay * 1e12
    return figures


def ring_frequency(data, corner):
    return measure.frequency(data["time"], data["v(xtop.xcore.vco_out)"], corner.vdd / 2, start=PROBE_STOP - 20e-9)


def refine_vtune(vtune, ring, kvco, earlier=None):
    """vtune for the target frequency: the table's gain from one probe, a secant from two."""
    gain = kvco
    if earlier is not None:
        earlier_vtune, earlier_ring = earlier
        if abs(vtune - earlier_vtune) > 1e-4 and (ring - earlier_ring) * (vtune - earlier_vtune) > 0:
            gain = (ring - earlier_ring) / (vtune - earlier_vtune)
    return vtune + (TARGET_HZ - ring) / gain


def cycle_run(corner, presets, folder):
    """Ten reference cycles on transistors alone, from the lock voltage that two probes refine.

    The osc bench loads the ring a little differently from the loop, its table gives two
    points of most bands' curves, and 0.5 % of frequency drifts the phase by 100 ps a cycle,
    more than the correction that ten cycles can show. So a first probe measures the ring at
    the preset vtune and moves vtune by the error over the table's gain; a second probe
    measures it there, a secant through both sets the run's vtune, and the second probe's
    divider edges, scaled to the new frequency, place the reference.
    """
    folder.mkdir(exist_ok=True)
    saves = EDGE_SAVES + ["v(xtop.xcore.vco_out)"]
    first_vtune = presets.vtune
    first_ring = ring_frequency(probe(corner, presets, (), folder, saves), corner)
    if abs(first_ring - TARGET_HZ) > RING_OFFSET_LIMIT * TARGET_HZ:
        raise LoopError(f"the ring runs at {first_ring / 1e6:.2f} MHz in the loop at the preset vtune, "
                        f"{1e6 * (first_ring - TARGET_HZ) / TARGET_HZ:.0f} ppm from the osc bench's "
                        f"{TARGET_HZ / 1e6:.2f} MHz")
    presets = dataclasses.replace(presets, vtune=refine_vtune(first_vtune, first_ring, presets.kvco_hz_per_v))
    second = probe(corner, presets, (), folder, saves)
    second_ring = ring_frequency(second, corner)
    vtune = refine_vtune(presets.vtune, second_ring, presets.kvco_hz_per_v, (first_vtune, first_ring))
    presets = dataclasses.replace(presets, vtune=vtune)
    reference_delay, _ = reference_delay_for_step(second, corner, rate=TARGET_HZ / second_ring)
    stop = reference_delay + (CYCLE_COUNT + 1.5) / F_REF
    deck = loop_deck(corner, presets, (), folder, "cycles", reference_delay, stop, EDGE_SAVES + RATIO_SAVES)
    cpu = timed_run(deck, folder)
    figures = cycle_figures(measure.load_wrdata(folder / "cycles.txt"), corner, reference_delay)
    figures["cycles_cpu_s"] = cpu
    figures["cycles_ring_offset_ppm"] = 1e6 * (first_ring - TARGET_HZ) / TARGET_HZ
    figures["cycles_second_probe_ppm"] = 1e6 * (second_ring - TARGET_HZ) / TARGET_HZ
    figures["cycles_vtune_v"] = vtune
    return figures


def main(argv=None):
    argparse.ArgumentParser(description=__doc__.splitlines()[0]).parse_args(argv)
    swapped = SETTLING_STAND_INS

    corner = Corner.from_environment()
    if not RTL_IMAGE.exists():
        raise LoopError(f"{RTL_IMAGE} missing: run make first")
    print(f"loop: corner {corner.name} ({corner.vdd} V, {corner.temp} C), netlist {corner.netlist}")

    presets = find_presets(corner)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    presets_cpu = usage.ru_utime + usage.ru_stime
    print(f"loop: presets from the osc, dtc and pump benches at this corner: band {presets.band}, "
          f"vtune {presets.vtune:.3f} V, coarse {presets.coarse}, gain code {presets.gain}, "
          f"offset {presets.offset}, DTC step {presets.step_ps:.2f} ps, trim {presets.trim:.4f} V")

    figures = {}
    print(f"loop: settling run, {SETTLE_CYCLES} reference cycles, stand-ins for {', '.join(swapped)}, "
          f"transistors for {', '.join(b for b in SWAPPABLE if b not in swapped)}")
    print(f"loop: transistor run, {CYCLE_COUNT} reference cycles started in lock, every block as transistors")

    # the two runs share nothing, so they go side by side, one ngspice each
    with ThreadPoolExecutor(max_workers=2) as pool:
        settling = pool.submit(settling_run, corner, presets, swapped, corner.folder / "settle")
        cycles = pool.submit(cycle_run, corner, presets, corner.folder / "cycles")
        figures.update(settling.result())
        figures.update(cycles.result())
    print("loop: freq_error_ppm, static_error_ps, sawtooth_pp_ps and settle_drift_ps come from the settling run")
    print("loop: power_mw, cycle_count_errors and correction_sign_errors come from the transistor run")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    figures["presets_cpu_s"] = presets_cpu
    figures.update(band=presets.band, coarse=presets.coarse, gain_code=presets.gain,
                   vtune_preset_v=presets.vtune, kvco_mhz_per_v=presets.kvco_hz_per_v / 1e6)
    for name, value in figures.items():
        measure.print_figure(name, value)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LoopError, measure.MeasureError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
