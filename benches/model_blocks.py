"""Block runs of the model bench and the measurements that turn them into loop parameters."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import deck_cache
from benches import measure

ROOT = Path(__file__).resolve().parents[1]


class BlockError(RuntimeError):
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
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
                   if not os.environ.get(key)]
        if missing:
            raise BlockError(f"not run by signoff: {', '.join(missing)} unset")
        return cls(name=os.environ.get("SIGNOFF_CORNER", "?"),
                   vdd=float(os.environ["SIGNOFF_VDD"]),
                   temp=float(os.environ.get("SIGNOFF_TEMP", "27")),
                   header=Path(os.environ["SIGNOFF_HEADER"]),
                   netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                   folder=Path(os.environ["SIGNOFF_DIR"]))


# running decks
def compose_block(vectors, counts=None):
    """A control block that puts each named list of numbers in the const plot.

    ngspice takes a one-value vector for a scalar that can't be indexed, so every
    vector gets its last value repeated, and decks loop up to the counts given.
    Negative values go in parentheses, because compose would subtract them from the
    value before.
    """
    lines = [".control", "setplot const"]
    for name, values in vectors.items():
        values = np.atleast_1d(np.asarray(values, dtype=float))
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise BlockError(f"vector {name} is empty or not finite")
        values = np.append(values, values[-1])
        lines.append(f"compose {name} values " + " ".join(f"({value:.9g})" if value < 0 else f"{value:.9g}"
                                                          for value in values))
    for name, value in (counts or {}).items():
        lines.append(f"let {name} = {int(value)}")
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def write_deck(corner, template, folder, extra="", vectors=None, counts=None, header=None):
    """benches/TEMPLATE with the corner's header and netlist, extra lines and composed vectors."""
    folder.mkdir(parents=True, exist_ok=True)
    title, body = (ROOT / "benches" / template).read_text().split("\n", 1)
    deck = folder / "run.sp"
    deck.write_text(f"{title}\n.include {header or corner.header}\n.include {corner.netlist}\n"
                    + extra + (compose_block(vectors, counts) if vectors else "")
                    + body.replace("$ROOT", str(ROOT)))
    return deck


# CPU seconds of each deck run, by its folder, and the folders whose run was reused
CPU_BY_DECK = {}
REUSED = []


def simulate(deck):
    """Runs a deck in its folder and returns the CPU seconds that ngspice used."""
    folder = deck.parent
    log = folder / "run.log"
    with open(folder / "run.out", "w") as output:
        process = subprocess.Popen(["ngspice", "-b", deck.name, "-o", log.name], cwd=folder,
                                   stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    failure = run_failure(run_text(folder))
    if code != 0 or failure:
        raise BlockError(f"ngspice failed on {deck}: {failure or f'exit status {code}'}")
    return usage.ru_utime + usage.ru_stime


def run_text(folder):
    log = folder / "run.log"
    return (log.read_text(errors="replace") if log.exists() else "") + (folder / "run.out").read_text(errors="replace")


def run_failure(text):
    errors = [line for line in text.splitlines()
              if line.lstrip().lower().startswith("error") or "fatal" in line.lower()
              or "timestep too small" in line.lower() or "simulation(s) aborted" in line
              or "no such vector" in line.lower()]
    return errors[0].strip() if errors else None


def run_ngspice(deck):
    """Runs a deck in its folder, or reuses the same deck's earlier run; returns its log and CPU seconds.

    A reused run counts no CPU time here, since the bench that ran it counted it. Only runs that
    passed simulate's checks are ever kept.
    """
    try:
        cpu, reused = deck_cache.cached_run(deck, simulate)
    except deck_cache.CacheError as error:
        raise BlockError(str(error)) from None
    CPU_BY_DECK[str(deck.parent)] = cpu
    if reused:
        REUSED.append(str(deck.parent))
    return run_text(deck.parent), cpu


def read_values(text, names):
    """Values printed by a deck as 'name = number', failing on any that is missing."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
        if not found:
            raise BlockError(f"the deck printed no {name}")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise BlockError(f"{name} = {found[-1]} is not a number") from None
    return values


def mismatch_header(corner, seed, folder):
    """The corner's header with the kit's mismatch switched on and its seed set."""
    text = corner.header.read_text()
    switched, count = re.subn(r"(?im)^\.param\s+mc_mm_switch\s*=\s*0\s*$", ".param MC_MM_SWITCH=1", text)
    if count != 1:
        raise BlockError(f"{corner.header}: no single '.param MC_MM_SWITCH=0' line to switch mismatch on")
    switched, count = re.subn(r"(?im)^\.option\s+seed\s*=\s*\d+\s*$", f".option seed={seed}", switched)
    if count != 1:
        switched += f"\n.option seed={seed}\n"
    path = folder / f"header_seed{seed}.spice"
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text(switched)
    return path


def netlist_ports(netlist, cell):
    """Port names of a subcircuit in the netlist."""
    text = Path(netlist).read_text()
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port for port in ports if "=" not in port]
    raise BlockError(f"{netlist}: no subcircuit {cell}")


def vco_instances(netlist):
    """Instance names, in lower case, of the ring's stages and of its reference inside the vco cell."""
    found = {"stages": [], "reference": []}
    inside = False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "vco"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and words and words[0].lower().startswith("x"):
            cell = [word for word in words[1:] if "=" not in word][-1]
            if cell == "vco_stage":
                found["stages"].append(words[0].lower())
            elif cell == "vco_ref":
                found["reference"].append(words[0].lower())
    if not inside:
        raise BlockError(f"{netlist}: no subcircuit vco")
    if len(found["stages"]) != 3 or not found["reference"]:
        raise BlockError(f"{netlist}: the vco cell has {len(found['stages'])} vco_stage instances and "
                         f"{len(found['reference'])} vco_ref, not three and one")
    return found


# noise files
def load_noise(path):
    """Per-device noise spectra of a wrdata file of the noise plot (squared densities).

    Returns the frequencies and, for each device, its total and flicker spectra. Every
    device has a flicker entry, after a dot for a transistor and an underscore for a
    resistor, which is how devices are told from their parts.
    """
    data = measure.load_wrdata(path)
    frequency = data.pop("frequency", None)
    if frequency is None:
        raise BlockError(f"{path}: no frequency column")
    devices = {}
    for name, flicker in data.items():
        if not name.startswith("onoise") or not name.endswith((".1overf", "_1overf")):
            continue
        total = data.get(name[:-len(".1overf")])
        if total is None:
            raise BlockError(f"{path}: {name} without its device's total")
        devices[name[len("onoise."):-len(".1overf")]] = (np.asarray(total, dtype=float),
                                                          np.asarray(flicker, dtype=float))
    if not devices:
        raise BlockError(f"{path}: no device spectra (run the noise analysis with a summary)")
    return np.asarray(frequency, dtype=float), devices


def split_noise(frequency, total, flicker, white_at, flicker_from, flicker_to):
    """White level (A^2/Hz) and flicker law (coefficient, exponent) of one spectrum.

    The white part is the total less the flicker at white_at. The flicker law
    B / f^alpha is fitted through its values at flicker_from and flicker_to.
    """
    def at(values, f):
        return float(np.exp(np.interp(np.log(f), np.log(frequency), np.log(np.maximum(values, 1e-300)))))

    white = max(at(total, white_at) - at(flicker, white_at), 0.0)
    low, high = at(flicker, flicker_from), at(flicker, flicker_to)
    if low <= 1e-299 or high <= 1e-299:
        return white, 0.0, 1.0
    exponent = float(np.log(low / high) / np.log(flicker_to / flicker_from))
    return white, low * flicker_from**exponent, exponent


# ring
RING_SETTLE = 3.5e-9
RING_PERIODS = 6
BAND_COUNT = 16


def ring_runs(corner, folder, bands, tunes, periods, inject=None, cycles=RING_PERIODS):
    """Frequency and ring power of each (band, vtune) run of benches/model_ring.sp.

    inject is a current into vring for each run. Each run's time step is its period over 50,
    and the frequency it gives carries a bias of a few tenths of a percent that depends on
    that step, so points that are compared (the points of one band's curve) must share their
    period.
    """
    bands = np.asarray(bands, dtype=int)
    count = bands.size
    vectors = dict(run_bands=bands, run_tunes=tunes, run_periods=periods, run_cycles=np.full(count, cycles),
                   run_inject=np.zeros(count) if inject is None else inject)
    deck = write_deck(corner, "model_ring.sp", folder, vectors=vectors, counts={"run_count": count})
    _, cpu = run_ngspice(deck)
    frequencies, powers = [], []
    for index in range(count):
        data = measure.load_columns(folder / f"ring_{index}.txt", ("time", "vco_wave", "supply_current"))
        edges = measure.crossings(data["time"], data["vco_wave"], corner.vdd / 2, "rise")
        edges = edges[edges >= RING_SETTLE]
        if edges.size < 4:
            raise BlockError(f"band {bands[index]} at {tunes[index]:.3f} V: {edges.size} edges after settling")
        frequencies.append((edges.size - 1) / (edges[-1] - edges[0]))
        span = (data["time"] >= edges[0]) & (data["time"] <= edges[-1])
        powers.append(measure.power_mw(data["time"][span], data["supply_current"][span], corner.vdd))
    return np.array(frequencies), np.array(powers), cpu


# impulse sensitivity
ISF_KICKS = 20
ISF_SPACING = 2
# The fed ring takes about seven periods to settle at ss_hot, while vring is still rising, so
# the kicks start after twelve.
ISF_WARMUP = 12
ISF_CHARGE = 1e-15
ISF_WIDTH = 10e-12
# edges this soon after a kick still carry its amplitude disturbance
ISF_SETTLE = 1.0


def kick_times(period, kicks=ISF_KICKS, spacing=ISF_SPACING, warmup=ISF_WARMUP):
    """Peak times of the kicks: one every spacing periods, stepping 1/kicks of a period later each time."""
    index = np.arange(kicks)
    return (warmup + index * spacing + index / kicks) * period


def kick_source(times, charge=ISF_CHARGE, width=ISF_WIDTH):
    """A current source that puts a triangle of charge into xvco.ring1 at each time."""
    peak = 2 * charge / width
    points = ["0 0"]
    for time in times:
        points += [f"{time - width / 2:.6e} 0", f"{time:.6e} {peak:.6e}", f"{time + width / 2:.6e} 0"]
    lines = ["ikick 0 xvco.ring1 pwl("]
    for start in range(0, len(points), 6):
        lines.append("+ " + " ".join(points[start:start + 6]))
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def edge_list(time, waves, level):
    """Every crossing of every wave, as (time, kind), kind counting node and direction."""
    found = []
    for number, wave in enumerate(waves):
        for direction, edge in enumerate(("rise", "fall")):
            crossing = measure.crossings(time, wave, level, edge)
            found.append(np.column_stack([crossing, np.full(crossing.size, 2 * number + direction)]))
    edges = np.concatenate(found)
    return edges[np.argsort(edges[:, 0])]


def phase_shifts(edges, kicks, period_guess):
    """Period and the time shift that each kick leaves, from every clean edge of the run.

    Each edge time is its kind's offset plus a whole number of periods plus the shifts of
    the kicks before it; edges within ISF_SETTLE periods after a kick are left out.
    Positive shifts are delays.
    """
    times, kinds = edges[:, 0], edges[:, 1].astype(int)
    first = kicks[0]
    reference = times < first - 0.25 * period_guess
    if np.count_nonzero(reference) < 18:
        raise BlockError("fewer than three clean periods before the first kick")
    start = times[reference][-1] - 2 * period_guess
    keep = times >= start
    since = np.searchsorted(kicks, times, side="right")
    last_kick = np.where(since > 0, kicks[np.maximum(since - 1, 0)], -np.inf)
    keep &= times - last_kick > ISF_SETTLE * period_guess
    times, kinds, since = times[keep], kinds[keep], since[keep]

    # whole periods from each kind's first edge
    kind_count = kinds.max() + 1
    origin = np.array([times[kinds == kind][0] for kind in range(kind_count)])
    cycles = np.round((times - origin[kinds]) / period_guess)
    if np.any(np.abs((times - origin[kinds]) / period_guess - cycles) > 0.25):
        raise BlockError("an edge more than a quarter period off the ring's rhythm")

    # unknowns: the period, an offset for each kind, and each kick's shift
    rows = np.zeros((times.size, 1 + kind_count + kicks.size))
    rows[:, 0] = cycles
    rows[np.arange(times.size), 1 + kinds] = 1
    for kick in range(kicks.size):
        rows[since > kick, 1 + kind_count + kick] = 1
    covered = np.bincount(since, minlength=kicks.size + 1)
    if np.any(covered[1:] == 0):
        raise BlockError("a kick with no clean edge after it")
    solution, *_ = np.linalg.lstsq(rows, times, rcond=None)
    residual = times - rows @ solution
    return solution[0], solution[1 + kind_count:], float(np.sqrt(np.mean(residual**2)))


def impulse_sensitivity(time, waves, kicks, period_guess, level, charge=ISF_CHARGE):
    """The ring's impulse sensitivity at ring1, rad/C, at each kick's phase of the ring1 rise.

    Returns the phases (0 to 1, ascending), the sensitivities, the period and the fit's
    rms residual in seconds.
    """
    edges = edge_list(time, waves, level)
    period, shifts, residual = phase_shifts(edges, kicks, period_guess)
    rises = edges[edges[:, 1] == 0, 0]
    before = rises[np.searchsorted(rises, kicks) - 1]
    phase = ((kicks - before) / period) % 1.0
    sensitivity = -2 * np.pi * shifts / period / charge
    order = np.argsort(phase)
    return phase[order], sensitivity[order], period, residual


FREEZE_POINTS = 20


def freeze_levels(time, waves, start, period, count=FREEZE_POINTS):
    """Levels of each wave at count evenly spaced points of the cycle that begins at start."""
    phases = np.arange(count) / count
    times = start + phases * period
    if times[0] < time[0] or times[-1] > time[-1]:
        raise BlockError("the cycle to freeze lies outside the run")
    return phases, [np.interp(times, time, wave) for wave in waves]


def stage_noise(folder, count, stage="xvco.xstage1.", white_at=1e6, flicker_from=1e3, flicker_to=1e5):
    """White level and flicker law of each device of one ring stage at each frozen point.

    Returns {device: (white[count], flicker coefficient[count], flicker exponent)}, with
    the current into the ring node's hold as A^2/Hz and A^2 Hz^(alpha - 1).
    """
    table = {}
    for index in range(count):
        frequency, devices = load_noise(folder / f"ring_noise_{index}.txt")
        for device, (total, flicker) in devices.items():
            if stage not in device:
                continue
            white, coefficient, exponent = split_noise(frequency, total, flicker, white_at, flicker_from, flicker_to)
            entry = table.setdefault(device, (np.zeros(count), np.zeros(count), []))
            entry[0][index] = white
            entry[1][index] = coefficient
            entry[2].append(exponent)
    if not table:
        raise BlockError(f"no device of {stage} in the frozen noise runs")
    return {device: (white, flicker, float(np.median(exponents)))
            for device, (white, flicker, exponents) in table.items()}


# bbpd instances
BBPD_PORTS = {"ref_dtc", "div_out", "ref_clk", "bb_early", "vdd", "vss"}
BBTRIM_ZERO_CODE = 64


def bbpd_instance(netlist, name, nodes, trim_code=BBTRIM_ZERO_CODE):
    """The bbpd's instance line with its ports on the given nodes.

    Trim pins (bbtrim0, bbtrim1, ...), if the cell has them, are tied through 1 kOhm to
    the levels of trim_code, so the deck runs with or without the trim.
    """
    ports = netlist_ports(netlist, "bbpd")
    lines, pins = [], []
    for port in ports:
        match = re.fullmatch(r"bbtrim(\d+)", port)
        if match:
            bit = int(match.group(1))
            node = f"{name}_bbtrim{bit}"
            level = "{vdd}" if (trim_code >> bit) & 1 else "0"
            lines.append(f"v{name}_bbtrim{bit} {node}_source 0 {level}")
            lines.append(f"r{name}_bbtrim{bit} {node}_source {node} 1k")
            pins.append(node)
        elif port in nodes:
            pins.append(nodes[port])
        else:
            raise BlockError(f"the bbpd has a port {port} that the bench does not know")
    missing = BBPD_PORTS - set(ports)
    if missing:
        raise BlockError(f"the bbpd has no port {', '.join(sorted(missing))}")
    return "\n".join([f"{name} {' '.join(pins)} bbpd"] + lines) + "\n"


# DTC
DTC_CODES = 128
# the first cycle is the start-up one, 1 ps off; the second already agrees with the third within 0.01 ps
DTC_FIRST_EDGE = 1
DTC_BIT_CODES = (0, 1, 2, 4, 8, 16, 32, 64, 63, 95, 127)
DTC_SEARCH_LOW, DTC_SEARCH_HIGH, DTC_SEARCH_TARGET = 1.35e-9, 1.6e-9, 1.45e-9
REFERENCE_PERIOD = 20e-9
# the reference source's first edge and the code's write time after each edge
REFERENCE_START = 1e-9
CODE_WRITE = 4e-9


def code_sources(settings):
    """PWL sources for the code and coarse pins, one (coarse, code) a reference cycle.

    Cycle k's setting is written 4 ns after reference edge k - 1, so cycle 0 takes it
    from time zero.
    """
    lines = []
    pins = [(f"code{bit}", lambda coarse, code, bit=bit: (code >> bit) & 1) for bit in range(7)]
    pins += [(f"coarse{bit}", lambda coarse, code, bit=bit: (coarse >> bit) & 1) for bit in range(2)]
    for pin, level in pins:
        points = [f"0 {{vdd*{level(*settings[0])}}}"]
        for cycle in range(1, len(settings)):
            write = REFERENCE_START + (cycle - 1) * REFERENCE_PERIOD + CODE_WRITE
            before, after = level(*settings[cycle - 1]), level(*settings[cycle])
            if before != after:
                points += [f"{write:.4e} {{vdd*{before}}}", f"{write + 100e-12:.4e} {{vdd*{after}}}"]
        lines.append(f"v{pin} {pin}_source 0 pwl({' '.join(points)})")
        lines.append(f"r{pin} {pin}_source {pin} 1k")
    return "\n".join(lines) + "\n"


def dtc_delays(data, vdd, cycles):
    """Delay from ref_buf rising to ref_dtc rising in each reference cycle, one rise a cycle."""
    level = vdd / 2
    reference = measure.crossings(data["time"], data["v(ref_buf)"], level, "rise")
    output = measure.crossings(data["time"], data["v(ref_dtc)"], level, "rise")
    if reference.size < cycles:
        raise BlockError(f"{reference.size} reference edges in the DTC run, {cycles} expected")
    delays = []
    for index in range(cycles):
        stop = reference[index + 1] if index + 1 < reference.size else np.inf
        inside = output[(output > reference[index]) & (output < stop)]
        if inside.size != 1:
            raise BlockError(f"{inside.size} ref_dtc rises in reference cycle {index}")
        delays.append(inside[0] - reference[index])
    return np.array(delays), reference


def run_dtc(corner, folder, settings):
    count = len(settings)
    stop = REFERENCE_START + count * REFERENCE_PERIOD
    extra = bbpd_instance(corner.netlist, "xbbpd_load",
                          dict(ref_dtc="ref_dtc", div_out="div_out", ref_clk="ref_clk", bb_early="bb_early",
                               vdd="vdd", vss="0")) + code_sources(settings)
    deck = write_deck(corner, "model_dtc.sp", folder, extra=extra, vectors=dict(dtc_stop=[stop]))
    _, cpu = run_ngspice(deck)
    data = measure.load_wrdata(folder / "dtc_wave.txt")
    delays, reference = dtc_delays(data, corner.vdd, count)
    return delays, reference, data, cpu


def choose_coarse(spans):
    """The dtc bench's rule: a span inside 1.35 to 1.6 ns, nearest 1.45 ns; else the nearest to 1.45 ns."""
    spans = np.asarray(spans, dtype=float)
    inside = (spans >= DTC_SEARCH_LOW) & (spans <= DTC_SEARCH_HIGH)
    distance = np.abs(spans - DTC_SEARCH_TARGET) - inside
    return int(np.argmin(distance))


def dtc_table(bit_delays, low, high):
    """Delay of every code from the codes of DTC_BIT_CODES, for each coarse setting.

    The single-bit codes give each bit's weight and the mixed codes (63, 95, 127) a
    bow that grows as the square of the switched load. The table for other coarse
    settings keeps this shape, scaled to their own delays at codes 0 and 127.
    """
    measured = dict(zip(DTC_BIT_CODES, bit_delays))
    start = measured[0]
    weights = np.array([measured[1 << bit] - start for bit in range(7)])

    def bits(code):
        return np.array([(code >> bit) & 1 for bit in range(7)], dtype=float)

    def superposed(code):
        return start + bits(code) @ weights

    # bow: delay error of superposition against (load^2 - sum of each bit's load^2)
    loads = np.array([1 << bit for bit in range(7)], dtype=float)
    mixed = [code for code in DTC_BIT_CODES if bin(code).count("1") > 1]
    shape = np.array([(bits(code) @ loads)**2 - bits(code) @ loads**2 for code in mixed])
    error = np.array([measured[code] - superposed(code) for code in mixed])
    bow = float(shape @ error / (shape @ shape)) if np.any(shape) else 0.0

    codes = np.arange(DTC_CODES)
    chosen = np.array([superposed(code) + bow * ((bits(code) @ loads)**2 - bits(code) @ loads**2)
                       for code in codes])
    shape_line = (chosen - chosen[0]) / (chosen[-1] - chosen[0])
    table = np.array([lo + (hi - lo) * shape_line for lo, hi in zip(low, high)])
    return table, chosen


def straight_dtc_table(low, high):
    """Delay of every code, straight between each coarse setting's delays at codes 0 and 127."""
    low, high = np.asarray(low, dtype=float), np.asarray(high, dtype=float)
    if low.shape != (4,) or high.shape != (4,) or not np.all(high > low):
        raise BlockError("the DTC table needs four settings, each longer at code 127 than at code 0")
    share = np.arange(DTC_CODES) / (DTC_CODES - 1)
    return low[:, None] + (high - low)[:, None] * share


def inl(delays):
    """Largest distance of the delays from the line through their ends."""
    delays = np.asarray(delays, dtype=float)
    line = delays[0] + (delays[-1] - delays[0]) * np.arange(delays.size) / (delays.size - 1)
    return float(np.max(np.abs(delays - line)))


# divider
# The divider starts high or low depending on the corner, and its first period is a start-up
# one of up to 20 ring cycles, so a rise that follows a full low phase comes within one and a
# half ratios plus ten cycles.
DIVIDER_CYCLES = 10
DIVIDER_STEPS = 50


def run_divider(corner, folder, ring_hz, ratio=18):
    """Delays from the ring edge to each div_out rise that follows a fall, and the waveforms."""
    period = 1 / ring_hz
    extra = f".param divider_period={period:.6e}\n" + bbpd_instance(
        corner.netlist, "xbbpd_load", dict(ref_dtc="ref_dtc", div_out="div_out", ref_clk="ref_clk",
                                            bb_early="bb_early", vdd="vdd", vss="0")) \
        + "rref_clk ref_clk 0 1k\ncload_bb_early bb_early 0 3f\n"
    stop = (1.5 * ratio + DIVIDER_CYCLES) * period
    deck = write_deck(corner, "model_divider.sp", folder, extra=extra,
                      vectors=dict(divider_step=[period / DIVIDER_STEPS], divider_stop=[stop]))
    _, cpu = run_ngspice(deck)
    data = measure.load_wrdata(folder / "divider_wave.txt")
    level = corner.vdd / 2
    clock = measure.crossings(data["time"], data["v(vco_out)"], level, "rise")
    divided = measure.crossings(data["time"], data["v(div_out)"], level, "rise")
    falls = measure.crossings(data["time"], data["v(div_out)"], level, "fall")
    divided = divided[divided > falls[0]] if falls.size else divided[:0]
    if divided.size < 1:
        raise BlockError(f"no div_out rise after a fall in {stop * 1e9:.1f} ns")
    delays = []
    for edge in divided:
        before = clock[clock < edge]
        if before.size == 0:
            raise BlockError("a div_out rise with no ring edge before it")
        delays.append(edge - before[-1])
    return np.array(delays), divided, data, cpu


# edge jitter of the reference path and divider
# hold name, node in the noise deck; inputs and the divider's data node rx are held at their
# levels and not measured
EDGE_BLOCKS = {
    "refbuf": [("ref_in", "v(ref_in)"), ("ref_in_b", "v(xrefbuf.ref_in_b)"), ("buffer1", "v(xrefbuf.buffer1)"),
               ("buffer2", "v(xrefbuf.buffer2)"), ("ref_buf", "v(ref_buf)")],
    "dtc": [("ref_buf", "v(ref_buf)"), ("dtc_ref_b", "v(xdtc.ref_b)"), ("ramp", "v(xdtc.ramp)"),
            ("sharp1", "v(xdtc.sharp1)"), ("sharp2", "v(xdtc.sharp2)"), ("sharp3", "v(xdtc.sharp3)"),
            ("ref_dtc", "v(ref_dtc)")],
    "pfd": [("ref_dtc", "reference"), ("div_out", "v(div_out)"), ("pfd_ref_b", "v(xpfd.ref_b)"),
            ("ref_set", "v(xpfd.ref_set)"), ("up_n", "v(xpfd.up_n)"), ("up_i", "v(xpfd.up_i)"),
            ("up_mid", "v(xpfd.up_mid)"), ("up", "up_wave")],
    "divider": [("vco_out", "v(vco_out)"), ("rx", "v(xdivider.rx)"), ("q1", "v(xdivider.q1)"),
                ("ry", "v(xdivider.ry)"), ("rz", "v(xdivider.rz)"), ("rzb", "v(xdivider.rzb)"),
                ("div_out", "v(div_out)")],
}
EDGE_INPUTS = {"refbuf": 1, "dtc": 1, "pfd": 2, "divider": 2}
# Nodes whose noise is measured. The others are held but left out, because each gave under
# 0.1 ps an edge in a run over every node (tt, schematic) and every point costs a slow
# operating point.
EDGE_MEASURED = {"refbuf": ("ref_in_b", "buffer1"), "dtc": ("ramp", "sharp1", "sharp2"),
                 "pfd": ("ref_set", "up_n", "up_i", "up"), "divider": ("q1", "ry", "rz")}
EDGE_PREFIX = {"refbuf": "xrefbuf.", "dtc": "xdtc.", "pfd": "xpfd.", "divider": "xdivider."}
# the PFD's dn path mirrors its up path and its edge counts as much at the pump
EDGE_PATHS = {"refbuf": 1, "dtc": 1, "pfd": 2, "divider": 1}
EDGE_WINDOW = 5e-9


def edge_points(block, data, start, vdd):
    """For each measured node of the block, the instant it first crosses vdd/2 after start,
    the levels of the block's nodes there, and the time the node takes from its rail to
    mid-supply at its slope there.
    """
    time = data["time"]
    points = []
    for hold, column in EDGE_BLOCKS[block][EDGE_INPUTS[block]:]:
        if hold not in EDGE_MEASURED[block]:
            continue
        wave = data[column]
        found = []
        for direction in ("rise", "fall"):
            crossing = measure.crossings(time, wave, vdd / 2, direction)
            crossing = crossing[(crossing > start) & (crossing < start + EDGE_WINDOW)]
            if crossing.size:
                found.append((crossing[0], direction))
        if not found:
            raise BlockError(f"{block}: {hold} does not cross mid-supply within {EDGE_WINDOW * 1e9:g} ns of the edge")
        instant, _ = min(found)
        slope = abs(float(np.interp(instant, time, np.gradient(wave, time))))
        if slope <= 0:
            raise BlockError(f"{block}: {hold} has no slope at its edge")
        levels = {name: float(np.interp(instant, time, data[col])) for name, col in EDGE_BLOCKS[block]}
        points.append(dict(block=block, hold=hold, instant=instant, window=vdd / 2 / slope, levels=levels))
    return points


def edge_noise_vectors(points, vdd):
    """Hold levels and sense gains for model_edges_noise.sp, one column a point."""
    holds = []
    for block in EDGE_BLOCKS.values():
        for hold, _ in block:
            if hold not in holds:
                holds.append(hold)
    vectors = {}
    for hold in holds:
        vectors[f"edge_{hold}"] = [point["levels"].get(hold, vdd / 2) for point in points]
        vectors[f"gain_{hold}"] = [1.0 if point["hold"] == hold else 0.0 for point in points]
    return vectors


def edge_jitter(points, folder, text, white_at=1e6, flicker_from=1e3, flicker_to=1e5):
    """White jitter (s^2 an edge) and flicker terms of the edge time, for each block.

    A node slewing at current I for a time tau from its rail to mid-supply integrates the
    noise current S into a time error of variance S tau / (2 I^2); slow noise moves the
    edge by tau / I times the current.
    """
    result = {}
    for index, point in enumerate(points):
        current = abs(read_values(text, [f"hold_current_{index}"])[f"hold_current_{index}"])
        if current <= 0:
            raise BlockError(f"{point['block']}: no current into {point['hold']} at its edge")
        frequency, devices = load_noise(folder / f"edge_noise_{index}.txt")
        white, flicker_terms = 0.0, []
        prefix = EDGE_PREFIX[point["block"]]
        for device, (total, flicker) in devices.items():
            if prefix not in device:
                continue
            level, coefficient, exponent = split_noise(frequency, total, flicker, white_at, flicker_from, flicker_to)
            white += level
            if coefficient > 0:
                flicker_terms.append((coefficient * (point["window"] / current)**2, exponent))
        paths = EDGE_PATHS[point["block"]]
        entry = result.setdefault(point["block"], {"white_s2": 0.0, "flicker": []})
        entry["white_s2"] += paths * white * point["window"] / (2 * current**2)
        entry["flicker"] += [(paths * coefficient, exponent) for coefficient, exponent in flicker_terms]
    return result


def run_bbpd(corner, folder, seed=None, delay_codes=()):
    """Signed input offset of the bbpd at its zero-offset code, and the trim's delay at each of
    delay_codes, in seconds.

    seed switches the kit's mismatch on with that seed; without one the bbpd is nominal.
    """
    header = None if seed is None else mismatch_header(corner, seed, folder)
    extra = bbpd_instance(corner.netlist, "xdut", dict(ref_dtc="ref_dtc", div_out="div_out", ref_clk="ref_clk",
                                                       bb_early="bb_early", vdd="vdd_bbpd", vss="0"))
    if "xdut_bbtrim0" not in extra:
        raise BlockError("the bbpd has no trim pins to set")
    # a list of no codes still needs one entry for compose
    vectors = dict(bbpd_codes=[BBTRIM_ZERO_CODE], delay_codes=list(delay_codes) or [BBTRIM_ZERO_CODE])
    deck = write_deck(corner, "model_bbpd.sp", folder, extra=extra, header=header, vectors=vectors,
                      counts={"bbpd_code_count": 1, "delay_code_count": len(delay_codes)})
    text, cpu = run_ngspice(deck)
    names = [f"offset_ps_at_code{BBTRIM_ZERO_CODE}"] + [f"delay_ps_at_code{code}" for code in delay_codes]
    values = read_values(text, names)
    offset = values[names[0]] * 1e-12
    if not np.isfinite(offset) or abs(offset) >= 39.6e-12:
        sample = "nominal" if seed is None else f"seed {seed}"
        raise BlockError(f"bbpd, {sample}: the offset lies at the end of the +-40 ps search")
    return offset, [values[name] * 1e-12 for name in names[1:]], cpu


def trim_step(codes, delays):
    """Mean trim step from the delays at the lowest and highest codes; later with a higher code."""
    codes = np.asarray(codes, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if codes.size < 2 or codes.shape != delays.shape or np.ptp(codes) == 0:
        raise BlockError("the trim step needs delays at two different codes")
    if not np.all(np.isfinite(delays)):
        raise BlockError("a trim delay is not a number")
    low, high = np.argmin(codes), np.argmax(codes)
    step = (delays[high] - delays[low]) / (codes[high] - codes[low])
    if step <= 0:
        raise BlockError(f"the trim moves the decision {step * 1e12:+.3f} ps a code, not later with a higher code")
    return float(step)


# bias
BIAS_RAMP = 1e-6
BIAS_SHARE = 0.02


def run_bias(corner, folder):
    """Time from the start of a 1 us supply ramp until both bias currents stay within 2 %."""
    deck = write_deck(corner, "model_bias.sp", folder)
    _, cpu = run_ngspice(deck)
    data = measure.load_columns(folder / "bias_tran.txt", ("time", "icp", "ivco"))
    time = data["time"]
    latest = 0.0
    for name in ("icp", "ivco"):
        current = data[name]
        final = float(np.mean(current[time >= time[-1] - 1e-6]))
        if final == 0:
            raise BlockError(f"the bias cell gives no {name} after its ramp")
        outside = np.nonzero(np.abs(current - final) > BIAS_SHARE * abs(final))[0]
        if outside.size and time[outside[-1]] > time[-1] - 1.5e-6:
            raise BlockError(f"{name} has not settled by the end of the run")
        latest = max(latest, time[outside[-1] + 1] if outside.size else 0.0)
    return latest, cpu


# pump and detector
PUMP_CYCLES = 20
PUMP_AVERAGE = 12
PUMP_FIRST_EDGE = 3.5e-9


def pump_balance(corner, folder, vctrl):
    """The trim level at which the up and dn currents cancel into vctrl, both steered there."""
    deck = write_deck(corner, "model_pump_noise.sp", folder,
                      vectors=dict(pump_vctrl=[vctrl], pump_trim=[0.9], pump_sweep=[1], pump_noise=[0]))
    text, cpu = run_ngspice(deck)
    return read_values(text, ["trim_balance"])["trim_balance"], cpu


def pump_static(corner, folder, vctrl, trim, noise=True):
    """Static currents at a trim level, vpreset, and with noise the pump's noise file."""
    deck = write_deck(corner, "model_pump_noise.sp", folder,
                      vectors=dict(pump_vctrl=[vctrl], pump_trim=[trim], pump_sweep=[0], pump_noise=[int(noise)]))
    text, cpu = run_ngspice(deck)
    values = read_values(text, ["i_up_only", "i_dn_only", "i_idle", "vpreset_level"])
    up, down = values["i_up_only"], -values["i_dn_only"]
    if up <= 0 or down <= 0:
        raise BlockError(f"up {up * 1e6:.2f} uA and dn {down * 1e6:.2f} uA: up must source into vctrl and dn sink")
    return dict(up=up, down=down, idle=values["i_idle"], vpreset=values["vpreset_level"]), cpu


def integral(time, value):
    return np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])


def pump_cycles(data, vdd):
    """Settled trim, mean charge into vctrl a cycle and reset pulse over the last cycles."""
    time = data["time"]
    edges = measure.crossings(time, data["reference"], vdd / 2, "rise")
    if edges.size < PUMP_AVERAGE + 2:
        raise BlockError(f"{edges.size} detector cycles in the pump run")
    # windows run from 2 ns before one edge to 2 ns before the next
    starts = edges[-PUMP_AVERAGE - 1:-1] - 2e-9
    stops = edges[-PUMP_AVERAGE:] - 2e-9
    charge = integral(time, data["i_vctrl"])
    per_cycle = np.interp(stops, time, charge) - np.interp(starts, time, charge)
    trim = integral(time, data["trim"])
    settled = (np.interp(stops[-1], time, trim) - np.interp(starts[0], time, trim)) / (stops[-1] - starts[0])
    up_rise = measure.crossings(time, data["up_wave"], vdd / 2, "rise")
    up_fall = measure.crossings(time, data["up_wave"], vdd / 2, "fall")
    dn_rise = measure.crossings(time, data["dn_wave"], vdd / 2, "rise")
    dn_fall = measure.crossings(time, data["dn_wave"], vdd / 2, "fall")
    pulses = []
    for edge in edges[-PUMP_AVERAGE:]:
        window = [edge, edge + 2e-9]
        picks = [array[(array > window[0]) & (array < window[1])] for array in (up_rise, up_fall, dn_rise, dn_fall)]
        if any(pick.size != 1 for pick in picks):
            raise BlockError(f"the detector's pulses after the edge at {edge * 1e9:.2f} ns are not one up and one dn")
        pulses.append(min(picks[1][0], picks[3][0]) - max(picks[0][0], picks[2][0]))
    return dict(trim=float(settled), charge=float(np.mean(per_cycle)), reset=float(np.mean(pulses)),
                charge_spread=float(np.ptp(per_cycle)))


def run_pump(corner, folder, vctrl, trim):
    stop = PUMP_FIRST_EDGE + PUMP_CYCLES * REFERENCE_PERIOD
    deck = write_deck(corner, "model_pump.sp", folder, vectors=dict(pump_vctrl=[vctrl], pump_trim=[trim],
                                                                     pump_stop=[stop]))
    _, cpu = run_ngspice(deck)
    data = measure.load_wrdata(folder / "pump_tran.txt")
    return pump_cycles(data, corner.vdd), data, cpu


# filter
FIT_LOW, FIT_HIGH = 1e4, 50e6


def filter_response(data):
    """Frequencies and the measured transimpedance from vctrl current to vtune."""
    frequency = np.asarray(data["frequency"], dtype=float)
    return frequency, data["t_real"] + 1j * data["t_imag"], data["z_real"] + 1j * data["z_imag"]


def vtoi_response(data):
    """Frequencies and the V-to-I's transfer from vtune to the ring's feed current, over its value
    at the lowest frequency."""
    try:
        frequency = np.asarray(data["frequency"], dtype=float)
        transfer = np.asarray(data["g_real"], dtype=float) + 1j * np.asarray(data["g_imag"], dtype=float)
    except KeyError as error:
        raise BlockError(f"the filter run wrote no {error.args[0]}") from None
    if frequency.size < 2 or not np.all(np.isfinite(transfer)) or transfer[0] == 0:
        raise BlockError("the V-to-I's transfer is empty, not a number or zero at its lowest frequency")
    return frequency, transfer / transfer[0]


def fit_ladder(frequency, transimpedance, guess):
    """R1, C1, C2, R3 and C3 (C3 with the ring's input) of the ladder nearest the measurement.

    guess is (r1, c1, c2, r3, c3). Returns the values and the rms misfit in dB.
    """
    from scipy import optimize

    from model.continuous import ladder

    band = (frequency >= FIT_LOW) & (frequency <= FIT_HIGH)
    if np.count_nonzero(band) < 10:
        raise BlockError("too few AC points to fit the filter")
    f, measured = frequency[band], transimpedance[band]

    def residual(log_values):
        ratio = ladder(*np.exp(log_values))(f) / measured
        return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])

    start = np.log(guess)
    result = optimize.least_squares(residual, start, bounds=(start - np.log(5), start + np.log(5)))
    misfit_db = 20 / np.log(10) * float(np.sqrt(np.mean(result.fun[:f.size]**2)))
    return tuple(float(value) for value in np.exp(result.x)), misfit_db


def drawn_filter(netlist):
    """R1, C1, C2, R3 and C3 as the filter cell draws them, by the kit's typical models.

    Resistors and MIMs are told apart by the nodes they join: R1 from zero to vctrl, R3
    from vctrl to vtune, and the capacitors on zero, vctrl and vtune.
    """
    from model import filter_choice as kit

    lines, inside = [], False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "lpf"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and words:
            lines.append(line)
    resistors, capacitors = {}, {"zero": 0.0, "vctrl": 0.0, "vtune": 0.0}
    for line in lines:
        words = line.split()
        sizes = {key.lower(): value for key, _, value in (word.partition("=") for word in words if "=" in word)}
        try:
            width, length = float(sizes["w"]), float(sizes["l"])
        except (KeyError, ValueError):
            continue
        if "res_high_po" in line:
            nodes = frozenset(words[1:3])
            resistors[nodes] = kit.RESISTOR_HEAD + kit.RESISTOR_PER_UM * (length + kit.RESISTOR_LENGTH_OFFSET) \
                * 1.409 / (width - 0.001)
        elif "cap_mim" in line and words[1] in capacitors:
            capacitors[words[1]] += kit.MIM_DENSITY * (width + kit.MIM_GROWTH) * (length + kit.MIM_GROWTH)
    try:
        r1, r3 = resistors[frozenset(("zero", "vctrl"))], resistors[frozenset(("vtune", "vctrl"))]
    except KeyError:
        raise BlockError(f"{netlist}: the lpf cell has no res_high_po from zero or vtune to vctrl") from None
    if min(capacitors.values()) <= 0:
        raise BlockError(f"{netlist}: the lpf cell lacks a MIM on zero, vctrl or vtune")
    return r1, capacitors["zero"], capacitors["vctrl"], r3, capacitors["vtune"]
