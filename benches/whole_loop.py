"""Whole-transistor settling run of the loop at tt, beside the loop bench's settling run and the model."""

import argparse
import datetime
import json
import os
import re
import resource
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import loop
from benches import measure
from benches import model_blocks as blocks
from benches import ring_noise
from model import discrete

ROOT = loop.ROOT
CONFIGURATION = ROOT / "signoff/rawtide.toml"
LIMITS = ROOT / "signoff/rawtide.limits.toml"
SCHEMATICS = ROOT / "build/netlist"
FOLDER = ROOT / "build/whole_loop"
CORNER = "tt"
SEED = 1

# The transistor ring sits some 1500 ppm off the model's curve at tt, which the loop would take
# microseconds to pull in, so the run starts from the vtune that lead-in probes find for the target.
PROBE_TOLERANCE = 20e-6
PROBE_LIMIT = 4
# a secant's gain further than this factor from the curve's comes from a probe gone wrong
GAIN_SPREAD = 4

FIGURES = (
    ("freq_error_ppm", "Frequency error over the lock window (ppm)", "{:.2f}"),
    ("static_error_ps", "Static error, magnitude of the window's mean (ps)", "{:.2f}"),
    ("settle_drift_ps", "Drift of the mean across the lock window (ps)", "{:.2f}"),
    ("sawtooth_pp_ps", "Detector error peak to peak in the lock window (ps)", "{:.1f}"),
    ("lock_start_error_ps", "First pumped error (ps)", "{:+.1f}"),
    ("step_start_error_ps", "First error after the step, from the window's mean (ps)", "{:+.1f}"),
    ("step_error_pct", "Step response against the model (%)", "{:.2f}"),
    ("settle_cpu_s", "CPU of the run (s)", "{:.0f}"),
)


class WholeError(RuntimeError):
    pass


def log(text):
    print(text, flush=True)


# corner files
def loop_cells(configuration=CONFIGURATION):
    """The cells of the loop bench, in signoff's order."""
    try:
        benches = tomllib.loads(configuration.read_text())["bench"]
        return list(next(bench["cell"] for bench in benches if bench["name"] == "loop"))
    except (OSError, KeyError, StopIteration, tomllib.TOMLDecodeError) as error:
        raise WholeError(f"{configuration}: no cell list of the loop bench ({error})") from error


def corner_temperature(name, limits=LIMITS):
    try:
        corners = {corner["name"]: corner for corner in tomllib.loads(limits.read_text())["corner"]}
        return float(corners[name]["temp"])
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        raise WholeError(f"{limits}: no temperature for corner {name} ({error})") from error


def write_header(folder, name=CORNER):
    try:
        text, vdd = ring_noise.corner_header(name)
    except ring_noise.NoiseError as error:
        raise WholeError(str(error)) from error
    path = folder / "header.spice"
    path.write_text(text + f".option seed={SEED}\n")
    return path, vdd, corner_temperature(name)


SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)\s*(.*)$", re.IGNORECASE | re.MULTILINE)


def subckt_ports(text, name):
    """Port lists of every definition of NAME, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    return [ports.split() for found, ports in SUBCKT.findall(joined) if found.lower() == name.lower()]


def subckt_nodes(text, name):
    """Every word on the element lines of the first definition of NAME, lowercased."""
    words, inside = set(), False
    for line in re.sub(r"\n\+", " ", text).splitlines():
        parts = line.split()
        if not parts or parts[0].startswith("*"):
            continue
        if parts[0].lower() == ".subckt":
            inside = len(parts) > 1 and parts[1].lower() == name.lower()
        elif parts[0].lower().startswith(".ends"):
            if inside:
                break
        elif inside:
            words.update(word.lower() for word in parts[1:])
    return words


def assemble_netlist(cells, cp_netlist, output, schematics=SCHEMATICS):
    """The cells' schematics in order, with cp taken from cp_netlist; the result must define cp exactly once,
    with the schematic's ports."""
    parts = []
    for cell in cells:
        path = Path(cp_netlist) if cell == "cp" else schematics / f"{cell}.spice"
        if not path.is_file():
            raise WholeError(f"{path}: missing" + (" (signoff extract signoff/cp.toml cp writes it)"
                                                   if cell == "cp" else " (make netlist)"))
        # An .end in an included file would end the deck there.
        lines = [line for line in path.read_text().splitlines() if line.strip().lower() != ".end"]
        parts.append(f"* {cell} from {path}\n" + "\n".join(lines) + "\n")
    text = "".join(parts)

    found = subckt_ports(text, "cp")
    if len(found) != 1:
        raise WholeError(f"the assembled netlist defines cp {len(found)} times, not once")
    reference = schematics / "cp.spice"
    if not reference.is_file():
        raise WholeError(f"{reference}: missing, so the pump's ports can't be checked (make netlist)")
    expected = subckt_ports(reference.read_text(), "cp")
    if len(expected) != 1 or [port.lower() for port in found[0]] != [port.lower() for port in expected[0]]:
        raise WholeError(f"{cp_netlist}: cp has ports {' '.join(found[0])}, the schematic "
                         f"{' '.join(expected[0]) if expected else 'none'}")
    # The loop deck starts the trim loop by .ic on xcp.trim, so the node must keep its name.
    if "trim" not in subckt_nodes(Path(cp_netlist).read_text(), "cp"):
        raise WholeError(f"{cp_netlist}: cp has no node named trim, which the loop deck starts by .ic")
    output.write_text(text)
    return output


def prepare(folder, cp_netlist):
    """Header, netlist, start-up file and the environment that signoff would give a command bench."""
    folder.mkdir(parents=True, exist_ok=True)
    header, vdd, temp = write_header(folder)
    netlist = assemble_netlist(loop_cells(), cp_netlist, folder / "cells.spice")
    spice = folder / "spice"
    spice.mkdir(exist_ok=True)
    (spice / ".spiceinit").write_text(ring_noise.SPICEINIT)
    os.environ.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder),
                      SIGNOFF_CORNER=CORNER, SIGNOFF_PROCESS=CORNER, SIGNOFF_VDD=str(vdd),
                      SIGNOFF_TEMP=f"{temp:g}", SIGNOFF_SEED=str(SEED), SPICE_USERINIT_DIR=str(spice))
    return blocks.Corner.from_environment()


# ring probes
def next_vtune(points, kvco_hz_per_v, target_hz=loop.TARGET_HZ):
    """vtune for the target from the probes so far: the curve's gain after one, a secant after two or more."""
    if not points:
        raise WholeError("no probe to correct from")
    vtune, frequency = points[-1]
    if len(points) == 1:
        slope = kvco_hz_per_v
    else:
        (v0, f0), (v1, f1) = points[-2:]
        if v1 == v0:
            raise WholeError(f"two probes at the same vtune {v1:.5f} V")
        slope = (f1 - f0) / (v1 - v0)
    if not kvco_hz_per_v / GAIN_SPREAD <= slope <= kvco_hz_per_v * GAIN_SPREAD:
        raise WholeError(f"the ring's gain between probes is {slope / 1e6:.1f} MHz/V against the curve's "
                         f"{kvco_hz_per_v / 1e6:.1f} MHz/V")
    return vtune + (target_hz - frequency) / slope


def at_vtune(presets, vtune):
    return loop.Presets(**{**presets.__dict__, "vtune": vtune, "vctrl": vtune, "zero": vtune})


def probe(corner, presets, folder, index):
    """The lead-in alone with every block as transistors; returns the ring's frequency and the CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    control = loop.placement_lines(corner, presets.static_s, loop.TARGET_HZ, check=False) + ["quit"]
    deck = loop.loop_deck(corner, presets, (), folder, f"probe{index}", control,
                          loop.LEAD_STOP + loop.LEAD_MARGIN, loop.EDGE_SAVES + loop.RING_SAVES)
    text, cpu = loop.run_ngspice(deck, folder)
    loop.check_run(text)
    return loop.lead_ring_hz(text), cpu


def find_vtune(corner, presets, folder):
    points, records = [], []
    vtune = presets.vtune
    for index in range(PROBE_LIMIT):
        ring, cpu = probe(corner, at_vtune(presets, vtune), folder, index)
        offset = ring / loop.TARGET_HZ - 1
        records.append(dict(vtune_v=vtune, ring_hz=ring, offset_ppm=1e6 * offset, cpu_s=cpu))
        log(f"whole: probe {index}: vtune {vtune:.5f} V, ring {ring / 1e6:.4f} MHz, {1e6 * offset:+.0f} ppm "
            f"from {loop.TARGET_HZ / 1e6:.4f} MHz, {cpu:.0f} CPU s")
        if abs(offset) <= PROBE_TOLERANCE:
            return vtune, records
        points.append((vtune, ring))
        vtune = next_vtune(points, presets.kvco_hz_per_v)
    raise WholeError(f"the ring is still {records[-1]['offset_ppm']:+.0f} ppm off after {PROBE_LIMIT} probes")


# report
def comparison_rows(whole, settling, model_static_ps):
    """Rows of the figures table: name, whole run, settling run, model."""
    rows = []
    for key, label, form in FIGURES:
        model = ""
        if key == "static_error_ps":
            model = form.format(abs(model_static_ps))
        elif key == "lock_start_error_ps":
            model = f"wanted {model_static_ps:+.1f}"
        rows.append((label, form.format(whole[key]), form.format(settling[key]), model))
    return rows


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def step_rows(whole, settling, model):
    whole, settling, model = (np.asarray(values, dtype=float) for values in (whole, settling, model))
    if not whole.shape == settling.shape == model.shape:
        raise WholeError(f"step responses of {whole.size}, {settling.size} and {model.size} cycles")
    return [(index + 1, f"{a:+.1f}", f"{b:+.1f}", f"{c:+.1f}") for index, (a, b, c) in enumerate(zip(whole, settling, model))]


def commit():
    result = subprocess.run(["git", "-C", str(ROOT), "describe", "--always", "--dirty"], capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cp-netlist", type=Path, default=ROOT / "build/extracted/cp.spice",
                        help="the pump's netlist (build/netlist/cp.spice for the schematic)")
    parser.add_argument("--folder", type=Path, default=FOLDER)
    parser.add_argument("--workers", type=int, default=2, choices=(1, 2),
                        help="the two settling runs side by side or one after the other")
    parser.add_argument("--probes-only", action="store_true", help="stop once the ring's vtune is found")
    args = parser.parse_args(argv)

    started = datetime.datetime.now()
    folder = args.folder.resolve()
    cp_netlist = args.cp_netlist.resolve()
    corner = prepare(folder, cp_netlist)
    pump = "schematic" if cp_netlist == (SCHEMATICS / "cp.spice").resolve() else "extracted"
    log(f"whole: {started:%Y-%m-%d %H:%M}, commit {commit()}, corner {corner.name} ({corner.vdd} V, {corner.temp:g} C)")
    log(f"whole: header {corner.header}, netlist {corner.netlist}, cp from {cp_netlist} ({pump})")

    # presets from the model, as the loop bench takes them
    extraction, lock = loop.corner_parameters(corner, log)
    parameters = extraction.parameters
    model_response = (loop.model_step(parameters, lock["settle_cycles"]) - lock["static_s"]) * 1e12
    presets = loop.presets_from(parameters, lock, extraction.trim_v)
    (folder / "presets.json").write_text(json.dumps(presets.__dict__, indent=1))
    log(f"whole: model presets: band {presets.band}, coarse {presets.coarse}, G {presets.gain / 256:.3f}, "
        f"bbtrim {presets.bbtrim}, vtune {presets.vtune:.5f} V, trim {presets.trim:.4f} V, static error "
        f"{presets.static_s * 1e12:+.2f} ps, {lock['settle_cycles']} cycles after lock, extraction {extraction.cpu_s:.0f} CPU s")

    vtune, probes = find_vtune(corner, presets, folder / "probes")
    whole_presets = at_vtune(presets, vtune)
    if args.probes_only:
        return 0

    log(f"whole: two settling runs from the lock point, {loop.SETTLE_LEAD_CYCLES} cycles of lead, a lock window of "
        f"{loop.LOCK_CYCLES}, then the reference {loop.PHASE_STEP * 1e12:.0f} ps later for {loop.STEP_CYCLES} cycles: "
        f"every block as transistors from vtune {vtune:.5f} V, and the loop bench's with stand-ins for "
        f"{', '.join(loop.SETTLING_STAND_INS)} from {presets.vtune:.5f} V")
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        whole_future = pool.submit(loop.settling_run, corner, whole_presets, (), folder / "whole", loop.TARGET_HZ)
        settling_future = pool.submit(loop.settling_run, corner, presets, loop.SETTLING_STAND_INS, folder / "settle")
        settling, settling_response = settling_future.result()
        log(f"whole: settling run with stand-ins done, {settling['settle_cpu_s']:.0f} CPU s")
        whole, whole_response = whole_future.result()
        log(f"whole: whole-transistor settling run done, {whole['settle_cpu_s']:.0f} CPU s")
    whole["step_error_pct"] = loop.step_error_pct(whole_response, model_response)
    settling["step_error_pct"] = loop.step_error_pct(settling_response, model_response)
    ring = loop.lead_ring_hz((folder / "whole/settle.log").read_text(errors="replace"))
    np.savetxt(folder / "step_response.txt", np.column_stack([whole_response, settling_response, model_response]),
               header="whole_ps settling_ps model_ps (detector error from the lock window's mean, by cycle after the step)")

    # CPU
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    total = children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime
    probe_cpu = sum(record["cpu_s"] for record in probes)

    report = [
        "",
        f"## Whole-transistor settling run at {corner.name}, {pump} pump",
        "",
        f"Run {started:%Y-%m-%d} at commit {commit()}: python3 -m benches.whole_loop --cp-netlist {cp_netlist}",
        f"Presets: band {presets.band}, coarse {presets.coarse}, G {presets.gain / 256:.3f}, bbtrim {presets.bbtrim}, "
        f"trim {presets.trim:.4f} V, model vtune {presets.vtune:.5f} V, static error {presets.static_s * 1e12:+.2f} ps",
        "",
        markdown_table(("Probe", "vtune (V)", "Ring (MHz)", "Off the target (ppm)", "CPU (s)"),
                       [(index, f"{record['vtune_v']:.5f}", f"{record['ring_hz'] / 1e6:.4f}",
                         f"{record['offset_ppm']:+.0f}", f"{record['cpu_s']:.0f}") for index, record in enumerate(probes)]),
        f"The whole run's own lead-in measured the ring {1e6 * (ring / loop.TARGET_HZ - 1):+.1f} ppm from the target.",
        "",
        markdown_table(("Figure", "Whole transistors", "Settling run (stand-ins)", "Model"),
                       comparison_rows(whole, settling, presets.static_s * 1e12)),
        "",
        "Step response, detector error from the lock window's mean, by cycle after the step (ps)",
        "",
        markdown_table(("Cycle", "Whole transistors", "Settling run", "Model"),
                       step_rows(whole_response, settling_response, model_response)),
        "",
        markdown_table(("CPU (s)", ""), [("block extraction", f"{extraction.cpu_s:.0f}"),
                                         ("ring probes", f"{probe_cpu:.0f}"),
                                         ("whole-transistor settling run", f"{whole['settle_cpu_s']:.0f}"),
                                         ("settling run with stand-ins", f"{settling['settle_cpu_s']:.0f}"),
                                         ("whole target, Python included", f"{total:.0f}")]),
    ]
    (folder / "report.md").write_text("\n".join(report) + "\n")
    log("\n".join(report))
    (folder / "figures.json").write_text(json.dumps(dict(whole=whole, settling=settling, probes=probes,
                                                         ring_offset_ppm=1e6 * (ring / loop.TARGET_HZ - 1),
                                                         model_static_error_ps=presets.static_s * 1e12,
                                                         pump=pump, cpu_s=total), indent=1))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (WholeError, loop.LoopError, blocks.BlockError, measure.MeasureError, discrete.LoopError, ValueError) as error:
        print(f"whole: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
