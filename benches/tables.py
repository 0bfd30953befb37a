"""The logic's coarse and gain tables and the logic bench's tt parameters, from one characterisation at tt."""

import argparse
import datetime
import json
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import control
from model.parameters import Parameters

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "rtl/rawtide_tables.svh"
PARAMETERS_OUTPUT = ROOT / "tests/cases/tt_parameters.json"
CONFIG = "signoff/rawtide.toml"
RUNS = ROOT / "build/characterise"
SIGNOFF_OUTPUT = "signoff.out"

# what the parameters and tables are measured from; a change here means a new characterisation
CIRCUIT_SOURCES = ("xschem", "spice", "benches", "model", ":!benches/tables.py")

F_REF = 50e6
BANDS = 16
INDICES = 5
COARSE_SETTINGS = 4
DTC_CODES = 127
SEARCH_VTUNE = 0.85
G_MIN, G_MAX = 64.0, 127 + 255 / 256
G_TARGET = 96.0

# The DTC's step follows the ring's period to this power across process. The drift bench's runs
# at ss_hot and ff_cold (bands 0 to 5 and 11 to 15 at vpreset against the osc bench's tt bands at
# 0.85 V, and the four coarse spans against the dtc bench's at tt, schematic, 2026-12-21) give
# 1.56 to 1.95 at ss and 1.27 to 1.48 at ff. With 1.5 every one of those steps lies 0.6 to 10 %
# above its prediction. The compensated ring hardly moves with temperature, so the band tells
# the process alone, and the DTC's own temperature and supply drift is left to the window rule.
DTC_EXPONENT = 1.5

SEARCH_LINE = re.compile(r"coarse setting\s+(\d+)\s+spans\s+(\S+)\s+s\s+from\s+(\S+)\s+s")
TRIM_STEP_LINE = re.compile(r"^\s*trim_step_mean_ps\s*=\s*(\S+)\s*$", re.M)
NETLIST_LINE = re.compile(r"Not a sign-off\. (.*?); runs in")

# The model bench and the osc and dtc benches measure the ring and the DTC in decks of their own.
# Runs of one circuit at tt agreed within 0.26 % on the bands and 0.36 % on the DTC steps, and a
# sixth of a band step is 1 %.
AGREEMENT = 0.01


class TableError(RuntimeError):
    pass


def word_hz(index):
    """The word each column stands for: the middle of N to N + 1, and 1.0 GHz for N = 20."""
    ratio = 16 + index + (0.5 if index < INDICES - 1 else 0.0)
    return ratio * F_REF


def band_frequencies(table):
    """Each band's frequency at the search's vtune, from rows of band, vtune and GHz."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] < 3:
        raise TableError("the osc table needs rows of band, vtune and frequency")
    frequencies = []
    for band in range(BANDS):
        rows = table[table[:, 0] == band]
        if rows.shape[0] < 2:
            raise TableError(f"the osc table has {rows.shape[0]} points of band {band}")
        rows = rows[np.argsort(rows[:, 1])]
        if not rows[0, 1] <= SEARCH_VTUNE <= rows[-1, 1]:
            raise TableError(f"band {band} is not measured around {SEARCH_VTUNE} V")
        frequencies.append(float(np.interp(SEARCH_VTUNE, rows[:, 1], rows[:, 2])) * 1e9)
    frequencies = np.array(frequencies)
    if np.any(np.diff(frequencies) <= 0):
        raise TableError("band frequencies at 0.85 V do not rise with the band code")
    return frequencies


def coarse_steps(log):
    """DTC step of each coarse setting in seconds, from the dtc deck's coarse search lines."""
    spans = {}
    for match in SEARCH_LINE.finditer(log):
        try:
            spans[int(match.group(1))] = float(match.group(2))
        except ValueError as error:
            raise TableError(f"unreadable coarse search line: {match.group(0)}") from error
    missing = [setting for setting in range(COARSE_SETTINGS) if setting not in spans]
    if missing:
        raise TableError(f"the dtc log has no span for coarse setting {missing}")
    steps = np.array([spans[setting] / DTC_CODES for setting in range(COARSE_SETTINGS)])
    if np.any(steps <= 0) or np.any(np.diff(steps) <= 0):
        raise TableError("DTC spans do not rise with the coarse setting")
    return steps


def gain_table(steps):
    """Integer G for one output period at each coarse setting and N, at tt."""
    table = np.zeros((COARSE_SETTINGS, INDICES), dtype=int)
    for setting in range(COARSE_SETTINGS):
        for index in range(INDICES):
            gain = 1 / word_hz(index) / steps[setting]
            table[setting, index] = int(min(max(round(gain), G_MIN), math.floor(G_MAX)))
    return table


def coarse_table(frequencies, steps):
    """Coarse setting for each band and N.

    A band chosen for a word tells how fast the die's ring runs against tt, and the DTC is
    taken to follow it, so the setting whose predicted G lies nearest G_TARGET is chosen.
    """
    table = np.zeros((BANDS, INDICES), dtype=int)
    for band in range(BANDS):
        for index in range(INDICES):
            speed = word_hz(index) / frequencies[band]
            gains = (1 / word_hz(index)) * speed**DTC_EXPONENT / steps
            table[band, index] = int(np.argmin(np.abs(np.log(gains / G_TARGET))))
    return table


def listed(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def describe(run):
    """One line naming the run: benches, corner, netlists, commit and date."""
    text = (f"the {listed(run['benches'])} benches at {run['corner']} ({run['netlist']}), "
            f"commit {run['commit']}, {run['date']}")
    if run.get("local_changes"):
        text += f", with uncommitted changes to {listed(run['local_changes'])}"
    if run.get("reused_runs"):
        text += f", the {listed(run['reused_runs'])} runs taken from an earlier command"
    return text


def svh_text(coarse, gains, frequencies, steps, run):
    lines = [
        f"// Generated by benches/tables.py (make characterise) from {describe(run)}.",
        "// Packed vectors, because Icarus takes no array parameters: entry [i][j] with j = N - 16 lies at",
        "// COARSE_TABLE[2 * (5 * i + j) +: 2] (i the band) and GAIN_TABLE[8 * (5 * i + j) +: 8] (i the coarse setting).",
        "// band frequencies at 0.85 V, MHz: " + " ".join(f"{value / 1e6:.1f}" for value in frequencies),
        "// DTC step at coarse 0 to 3, ps: " + " ".join(f"{value * 1e12:.3f}" for value in steps),
        "",
        f"localparam logic [0:{2 * BANDS * INDICES - 1}] COARSE_TABLE = {{",
    ]
    for band in range(BANDS):
        entries = ", ".join(f"2'd{coarse[band, index]}" for index in range(INDICES))
        lines.append(f"    {entries}{',' if band < BANDS - 1 else ' '}  // band {band}, N = 16 to 20")
    lines += ["};", "", f"localparam logic [0:{8 * COARSE_SETTINGS * INDICES - 1}] GAIN_TABLE = {{"]
    for setting in range(COARSE_SETTINGS):
        entries = ", ".join(f"8'd{gains[setting, index]}" for index in range(INDICES))
        lines.append(f"    {entries}{',' if setting < COARSE_SETTINGS - 1 else ' '}  // coarse {setting}, N = 16 to 20")
    lines.append("};")
    return "\n".join(lines) + "\n"


def read_tables(path=OUTPUT):
    """COARSE_TABLE[band][N - 16] and GAIN_TABLE[coarse][N - 16] from the generated file, by the
    control reference's own reader."""
    try:
        text = path.read_text()
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from error
    try:
        coarse, gains = control.parse_tables(text)
    except control.TableError as error:
        raise TableError(f"{path}: {error}") from error
    return np.array(coarse), np.array(gains)


def trim_step(log):
    """Mean bbtrim step in seconds from the bbpd bench's figures."""
    found = TRIM_STEP_LINE.findall(log)
    if len(found) != 1:
        raise TableError(f"the bbpd log has {len(found)} trim_step_mean_ps lines, not one")
    try:
        step = float(found[0]) * 1e-12
    except ValueError as error:
        raise TableError(f"unreadable trim_step_mean_ps = {found[0]}") from error
    if not 0 < step < 10e-12:
        raise TableError(f"trim_step_mean_ps = {found[0]} is not a trim step")
    return step


def model_parameters(text):
    try:
        return Parameters.from_json(text)
    except (ValueError, KeyError, TypeError) as error:
        raise TableError(f"the model's parameters.json is unreadable: {error}") from error


def disagreement(parameters, frequencies, steps):
    """Largest relative difference of the model's band frequencies at the search's vtune and DTC
    steps from the osc and dtc benches', with what it was found at."""
    worst = (0.0, "")
    for band in range(BANDS):
        if band not in parameters.band_curves:
            raise TableError(f"the model's parameters have no curve for band {band}")
        difference = abs(parameters.ring_hz(band, SEARCH_VTUNE) / frequencies[band] - 1)
        worst = max(worst, (difference, f"band {band} at {SEARCH_VTUNE} V"))
    delays = np.asarray(parameters.dtc_delay_s, dtype=float)
    for setting in range(COARSE_SETTINGS):
        step = (delays[setting, DTC_CODES] - delays[setting, 0]) / DTC_CODES
        difference = abs(step / steps[setting] - 1)
        worst = max(worst, (difference, f"the DTC step at coarse {setting}"))
    return worst


def check_agreement(parameters, frequencies, steps):
    difference, where = disagreement(parameters, frequencies, steps)
    if difference > AGREEMENT:
        raise TableError(f"the runs differ by {100 * difference:.2f} % at {where}, more than "
                         f"{100 * AGREEMENT:g} %: they do not describe one circuit")
    return difference, where


def parameters_document(parameters, bbtrim_step, run):
    """The model's parameters with the bbpd bench's trim step, wrapped with what generated them."""
    data = json.loads(parameters.to_json())
    data["bbtrim_step_s"] = bbtrim_step
    data.pop("noise", None)
    return {
        "generated_by": f"benches/tables.py (make characterise) from {describe(run)}",
        "sources": {
            "bbtrim_step_s": "trim_step_mean_ps of the bbpd bench, because the model bench still uses the design value",
            "noise": "left out, because the plant does not read it",
            "every other parameter": "parameters.json of the model bench",
        },
        "run": run,
        "parameters": data,
    }


def provenance(outputs, reused=()):
    """Commit, uncommitted changes to the circuit and its measurement, date, and the netlists each
    bench ran, from signoff's closing line."""
    def git(*arguments):
        result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise TableError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
        return result.stdout
    netlists = set()
    for name, text in outputs.items():
        found = NETLIST_LINE.findall(text)
        if not found:
            raise TableError(f"signoff sim {name} printed no line naming its netlists")
        netlists.add(found[-1].split(" of ")[0].lower())
    changes = [line[3:] for line in git("status", "--porcelain", "--", *CIRCUIT_SOURCES).splitlines() if line.strip()]
    return {
        "benches": list(outputs),
        "corner": "tt",
        "netlist": " and ".join(sorted(netlists)),
        "commit": git("rev-parse", "--short", "HEAD").strip(),
        "date": datetime.date.today().isoformat(),
        "local_changes": changes,
        "reused_runs": sorted(reused),
    }


def run_bench(name, folder):
    """Runs one bench at tt into folder; returns its run folder and what signoff printed."""
    result = subprocess.run(["signoff", "sim", CONFIG, name, "--corner", "tt", "--out", str(folder)],
                            cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    print(result.stdout.strip().splitlines()[0] if result.stdout.strip() else f"{name}: no output", flush=True)
    run = folder / "spec" / name / "tt"
    if not run.is_dir():
        raise TableError(f"signoff sim {name} left no run folder (exit status {result.returncode})")
    (folder / SIGNOFF_OUTPUT).write_text(result.stdout)
    return run, result.stdout


def finished_run(path):
    """A run folder given on the command line (FOLDER/spec/BENCH/tt), with what signoff printed
    when run_bench made it."""
    output = path.parents[2] / SIGNOFF_OUTPUT if len(path.parents) > 2 else path / SIGNOFF_OUTPUT
    if not path.is_dir() or not output.is_file():
        raise TableError(f"{path} is not a run folder that this command made (no {output})")
    return path, output.read_text(errors="replace")


def read(path):
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from error


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    for name in ("model", "osc", "dtc", "bbpd"):
        parser.add_argument(f"--{name}", type=Path, help=f"a finished {name} run folder at tt, in place of a new run")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    parser.add_argument("--parameters-output", type=Path, default=PARAMETERS_OUTPUT)
    args = parser.parse_args(argv)

    # The model bench runs two ngspice at once, so it runs alone, then the others two at a time.
    given = {name: getattr(args, name) for name in ("model", "osc", "dtc", "bbpd")}
    runs = {name: finished_run(path) for name, path in given.items() if path is not None}
    given_names = list(runs)
    for group in (("model",), ("osc", "dtc"), ("bbpd",)):
        wanted = [name for name in group if name not in runs]
        with ThreadPoolExecutor(max_workers=2) as pool:
            started = {name: pool.submit(run_bench, name, RUNS / name) for name in wanted}
            runs.update({name: future.result() for name, future in started.items()})
    folders = {name: folder for name, (folder, _) in runs.items()}

    try:
        rows = [line.split() for line in read(folders["osc"] / "osc_table.txt").splitlines()
                if line.strip() and not line.startswith("#")]
        frequencies = band_frequencies([[float(value) for value in row[:3]] for row in rows])
    except ValueError as error:
        raise TableError(f"osc_table.txt: {error}") from error
    steps = coarse_steps(read(folders["dtc"] / "run.log"))
    bbtrim_step = trim_step(read(folders["bbpd"] / "run.log"))
    parameters = model_parameters(read(folders["model"] / "parameters.json"))
    if parameters.corner != "tt":
        raise TableError(f"the model's parameters are from {parameters.corner}, not tt")

    difference, where = check_agreement(parameters, frequencies, steps)
    print(f"tables: the model and the osc and dtc benches differ by {100 * difference:.2f} % at most, at {where}")

    run = provenance({name: runs[name][1] for name in ("model", "osc", "dtc", "bbpd")}, given_names)
    if run["local_changes"]:
        print(f"tables: uncommitted changes to {', '.join(run['local_changes'])} are named in both outputs")
    coarse, gains = coarse_table(frequencies, steps), gain_table(steps)
    args.output.write_text(svh_text(coarse, gains, frequencies, steps, run))
    document = parameters_document(parameters, bbtrim_step, run)
    args.parameters_output.write_text(json.dumps(document, indent=1) + "\n")
    print(f"tables: wrote {args.output} and {args.parameters_output} from {describe(run)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TableError as error:
        print(f"tables: {error}", file=sys.stderr)
        sys.exit(1)
