"""Ring noise: current noise into vring by source, and the jitter it gives behind a 1 MHz high-pass."""

import argparse
import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from benches import measure
from benches import model as model_bench
from benches import model_blocks as blocks

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/ring_noise.sp"
LIMITS = ROOT / "signoff/rawtide.limits.toml"
CELLS = ("vco", "lpf", "bias", "outbuf", "div23_tspc")
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"


POINT = "alter vselect3 dc = 1\nalter vtune_source dc = 0.85\n"
# signoff's own start-up file: the kit's models read differently without hsa behaviour
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

INJECT = 15e-6
SETTLE = 4e-9
BAND_LOW, BAND_HIGH = 10e3, 25e6
LOOP_CORNER = 1e6

# The ring's feed is grouped as the model bench groups it. The fixture's filter and the pump's
# diode load on the bias cell are not in the model bench's vring run, so they are named here.
FEED_GROUPS = {"ring_fixed": "fixed share", "ring_reference": "reference", "ring_control": "control share",
               "bias": "bias cell", "ring_other": "ring and others"}
FIXTURE_GROUPS = (("filter", ("xlpf.",)), ("bias cell", ("xload_cp",)))


class NoiseError(RuntimeError):
    """A run or a file that cannot give the ring's noise."""


# corner header
def corner_header(name, limits=LIMITS, temp=None, vdd=None):
    """Model includes, temperature and supply of one corner of the locked limits file.

    temp and vdd, where given, replace the corner's own, for the crossings of the ranges.
    """
    try:
        corners = {corner["name"]: corner for corner in tomllib.loads(limits.read_text())["corner"]}
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise NoiseError(f"{limits}: no corner table ({error})") from error
    if name not in corners:
        raise NoiseError(f"{limits}: no corner {name}")
    corner = corners[name]
    process = corner["process"]
    res = {"high": "high", "low": "low"}.get(corner.get("res"), "nom")
    cap = {"high": "high", "low": "low"}.get(corner.get("cap"), "nom")
    rescap_res = {"nom": "typical"}.get(res, res)
    rescap_cap = {"nom": "typical"}.get(cap, cap)
    lines = [f"* {name}"]
    lines += [f".param {key}=1" for key in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    lines += [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0"]
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice"]
    files += [f"continuous/models_{part}.spice" for part in ("global", "fet", "bjt", "diodes", "resistors",
                                                              "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{rescap_res}__cap_{rescap_cap}.spice",
              f"rescap/res_{rescap_res}__cap_{rescap_cap}__lin.spice"]
    for part in files:
        if not (KIT / part).exists():
            raise NoiseError(f"{KIT / part}: missing")
        lines.append(f".include {KIT / part}")
    temp = corner["temp"] if temp is None else temp
    vdd = float(corner["vdd"] if vdd is None else vdd)
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n", vdd


def cell_netlist(folder, cells=ROOT / "build/netlist"):
    parts = []
    for cell in CELLS:
        path = cells / f"{cell}.spice"
        if not path.exists():
            raise NoiseError(f"{path}: missing (make netlist)")
        parts.append(path.read_text())
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(parts))
    return netlist


def run(corner, folder, band=8, vtune=0.85, cells=ROOT / "build/netlist", temp=None, vdd=None):
    """Runs the noise deck at one corner and point; returns the ngspice CPU seconds."""
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, _ = corner_header(corner, temp=temp, vdd=vdd)
    (folder / "header.spice").write_text(header)
    netlist = cell_netlist(folder, cells)
    title, body = DECK.read_text().split("\n", 1)
    body = body.replace("$ROOT", str(ROOT))
    if POINT not in body:
        raise NoiseError(f"{DECK}: no band 8 point to replace")
    bits = [(band >> bit) & 1 for bit in range(4)]
    point = "".join(f"alter vselect{bit} dc = {value}\n" for bit, value in enumerate(bits))
    body = body.replace(POINT, point + f"alter vtune_source dc = {vtune}\n")
    stem = DECK.stem
    (folder / f"{stem}.sp").write_text(f"{title} at {corner}, band {band}, vtune {vtune} V\n"
                                       f".include {folder / 'header.spice'}\n.include {netlist}\n{body}")
    (folder / "spice").mkdir(exist_ok=True)
    (folder / "spice/.spiceinit").write_text(SPICEINIT)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder / "spice"))
    with open(folder / f"{stem}.out", "w") as output:
        process = subprocess.Popen(["ngspice", "-b", f"{stem}.sp", "-o", f"{stem}.log"], cwd=folder, env=environment,
                                   stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    log = folder / f"{stem}.log"
    text = (log.read_text(errors="replace") if log.exists() else "") + (folder / f"{stem}.out").read_text()
    errors = [line for line in text.splitlines()
              if line.lstrip().lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    if os.waitstatus_to_exitcode(status) != 0 or errors:
        raise NoiseError(f"ngspice failed on {folder / stem}.sp: {errors[0].strip() if errors else 'exit status'}")
    return usage.ru_utime + usage.ru_stime


# post
def ring_frequency(path, vdd):
    data = measure.load_columns(path, ("time", "vco_wave", "ring_wave"))
    time = data["time"]
    keep = time >= SETTLE
    frequency = measure.frequency(time[keep], data["vco_wave"][keep], vdd / 2)
    return frequency, float(np.mean(data["ring_wave"][keep]))


def current_slope(frequency, frequency_up, frequency_down, current, inject=INJECT):
    """(df/f) / (dI/I) from runs with inject into vring and out of it."""
    if min(frequency, frequency_up, frequency_down, current) <= 0:
        raise NoiseError("frequencies and the current must be positive")
    slope = (frequency_up - frequency_down) / frequency / (2 * inject / current)
    if slope <= 0:
        raise NoiseError(f"the ring slowed down with more current (slope {slope:.3f}): runs swapped?")
    return slope


def group_of(device, instances):
    """The group of a device named as in the noise plot (m.xvco.xmpfix..., r.xlpf.xr3...)."""
    category = model_bench.feed_category(device, instances)
    if category is not None:
        return FEED_GROUPS[category]
    inside = device.split(".", 1)[1] if device[:2] in ("m.", "q.", "r.", "c.") else device
    for name, prefixes in FIXTURE_GROUPS:
        if inside.startswith(prefixes):
            return name
    return "ring and others"


def load_spectra(path):
    """Frequencies, each device's squared noise current (A^2/Hz) and their sum, from the noise plot's wrdata."""
    try:
        frequency, devices = blocks.load_noise(path)
    except blocks.BlockError as error:
        raise NoiseError(str(error)) from error
    totals = {device: total for device, (total, _) in devices.items()}
    return frequency, totals, sum(totals.values())


def jitter_s(frequency, relative, slope, low=BAND_LOW, high=BAND_HIGH, corner=LOOP_CORNER):
    """rms jitter of relative current noise (1/Hz) behind a first-order high-pass at corner.

    The ring's frequency moves by slope times the relative current, so its phase noise is
    (slope f0)^2 relative / fm^2, and the jitter, that phase over 2 pi f0, does not depend on f0.
    """
    frequency = np.asarray(frequency, dtype=float)
    relative = np.asarray(relative, dtype=float)
    if not np.all(np.isfinite(relative)) or np.any(relative < 0):
        raise NoiseError("noise density is negative or not a number")
    if frequency[0] > low or frequency[-1] < high:
        raise NoiseError(f"spectrum spans {frequency[0]:g} to {frequency[-1]:g} Hz, not {low:g} to {high:g}")
    grid = np.geomspace(low, high, 2000)
    density = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(relative, 1e-300))))
    phase = slope**2 * density / (grid**2 + corner**2)
    return math.sqrt(np.trapezoid(phase, grid)) / (2 * math.pi)


def summarise(folder, vdd):
    frequency, ring_mean = ring_frequency(folder / "ring_tran_0.txt", vdd)
    frequency_up, _ = ring_frequency(folder / "ring_tran_15e-6.txt", vdd)
    frequency_down, _ = ring_frequency(folder / "ring_tran_-15e-6.txt", vdd)
    current = float(measure.load_columns(folder / "ring_op.txt", ("ring_current",))["ring_current"][0])
    slope = current_slope(frequency, frequency_up, frequency_down, current)
    spectrum, devices, total = load_spectra(folder / "ring_noise.txt")
    instances = blocks.vco_instances(folder / "cells.spice")
    groups = {}
    for device, values in devices.items():
        groups.setdefault(group_of(device, instances), []).append((device, values))
    result = {"frequency_hz": frequency, "vring_v": ring_mean, "current_a": current, "slope": slope,
              "jitter_ps": jitter_s(spectrum, total / current**2, slope) * 1e12, "groups": {}}
    for name, members in groups.items():
        summed = sum(values for _, values in members)
        worst = sorted(members, key=lambda item: -jitter_s(spectrum, item[1] / current**2, slope))[:3]
        result["groups"][name] = {
            "jitter_ps": jitter_s(spectrum, summed / current**2, slope) * 1e12,
            "at_100k": float(np.sqrt(np.interp(1e5, spectrum, summed))),
            "at_1m": float(np.sqrt(np.interp(1e6, spectrum, summed))),
            "top": [(device, jitter_s(spectrum, values / current**2, slope) * 1e12) for device, values in worst]}
    return result


def report(corner, result):
    print(f"ring_noise {corner}: {result['frequency_hz'] / 1e9:.4f} GHz, vring {result['vring_v']:.3f} V, "
          f"I {result['current_a'] * 1e6:.1f} uA, (df/f)/(dI/I) {result['slope']:.3f}, "
          f"jitter {result['jitter_ps']:.2f} ps (schematic, estimate)")
    for name, group in sorted(result["groups"].items(), key=lambda item: -item[1]["jitter_ps"]):
        top = ", ".join(f"{device} {value:.2f}" for device, value in group["top"])
        print(f"  {name:16s} {group['jitter_ps']:7.2f} ps  {group['at_100k'] * 1e12:8.2f} pA/rtHz at 100 kHz"
              f"  {group['at_1m'] * 1e12:8.2f} at 1 MHz  ({top})")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--band", type=int, default=8)
    parser.add_argument("--vtune", type=float, default=0.85)
    parser.add_argument("--temp", type=float, help="temperature in place of the corner's")
    parser.add_argument("--vdd", type=float, help="supply in place of the corner's")
    parser.add_argument("--out", type=Path)
    parser.add_argument("--cells", type=Path, default=ROOT / "build/netlist", help="folder of the cells' netlists")
    options = parser.parse_args(argv)
    folder = options.out or ROOT / "build/ring_noise" / f"{options.corner}_b{options.band}_{options.vtune}"
    try:
        seconds = run(options.corner, folder, options.band, options.vtune, options.cells, temp=options.temp,
                      vdd=options.vdd)
        _, vdd = corner_header(options.corner, temp=options.temp, vdd=options.vdd)
        result = summarise(folder, vdd)
    except (NoiseError, measure.MeasureError, blocks.BlockError) as error:
        print(f"ring_noise: {error}", file=sys.stderr)
        return 1
    report(options.corner, result)
    print(f"  ngspice CPU time {seconds:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
