"""Band hold from the osc tables: a band chosen at one temperature end, its lock voltage at the other."""

import argparse
import sys
from pathlib import Path

import numpy as np

from benches.drift import VTUNE_HIGH, VTUNE_LOW, DriftError, lock_voltage, voltage_margin

TEMPERATURES = (-40.0, 100.0)
SUPPLIES = (1.71, 1.8, 1.89)
CHOOSE_VTUNE = 0.85
WORDS = np.arange(0.8e9, 1.0e9 + 0.25e6, 0.5e6)


class HoldError(RuntimeError):
    """A table that cannot give the band-hold figure."""


def read_table(path):
    """{band: [(vtune, Hz), ...]} from an osc_table.txt of band, vtune_v and frequency_ghz rows."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise HoldError(f"{path}: {error.strerror}") from error
    curves = {}
    for line in lines:
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        try:
            band, vtune, frequency = int(fields[0]), float(fields[1]), float(fields[2]) * 1e9
        except (IndexError, ValueError) as error:
            raise HoldError(f"{path}: unreadable row {line!r}") from error
        curves.setdefault(band, []).append((vtune, frequency))
    if sorted(curves) != list(range(16)):
        raise HoldError(f"{path}: bands {sorted(curves)}, not 0 to 15")
    for band, points in curves.items():
        if not any(abs(vtune - CHOOSE_VTUNE) < 1e-9 for vtune, _ in points):
            raise HoldError(f"{path}: band {band} has no point at {CHOOSE_VTUNE} V")
    return curves


def chosen_band(curves, word):
    """The band whose frequency at 0.85 V is nearest the word; the lower of equals."""
    at_choose = {band: dict(points)[CHOOSE_VTUNE] for band, points in curves.items()
                 if CHOOSE_VTUNE in dict(points)}
    return min(sorted(at_choose), key=lambda band: abs(at_choose[band] - word))


def hold_cases(tables, choose_vdd):
    """Every (margin, word, choosing end, holding end, band, lock voltage) of the rule.

    A band is chosen at each temperature end at choose_vdd and held at the other end at every
    supply, and at the same end at the other supplies.
    """
    cases = []
    for choose_temp in TEMPERATURES:
        choose = (choose_temp, choose_vdd)
        if choose not in tables:
            raise HoldError(f"no table at {choose_temp:g} C and {choose_vdd:.2f} V")
        holds = [condition for condition in tables if condition != choose and
                 (condition[0] != choose_temp or condition[1] != choose_vdd)]
        for word in WORDS:
            band = chosen_band(tables[choose], word)
            for hold in holds:
                try:
                    vtune = lock_voltage(tables[hold][band], word)
                except DriftError as error:
                    raise HoldError(f"band {band} at {hold}: {error}") from error
                cases.append((voltage_margin(vtune), word, choose, hold, band, vtune))
    if not cases:
        raise HoldError("no cases")
    return cases


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="signoff sim --out folder of an osc run with --at temp and vdd")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--choose-vdd", type=float, nargs="+", default=[1.8])
    options = parser.parse_args(argv)
    try:
        tables = {}
        for temp in TEMPERATURES:
            for vdd in SUPPLIES:
                tables[temp, vdd] = read_table(options.folder / "spec/osc" /
                                               f"{options.corner}_temp_{temp:.1f}_vdd_{vdd:g}" / "osc_table.txt")
        for choose_vdd in options.choose_vdd:
            margin, word, choose, hold, band, vtune = min(hold_cases(tables, choose_vdd), key=lambda case: case[0])
            print(f"ring_hold {options.corner}, chosen at {choose_vdd:.2f} V: least margin {margin:.3f} V "
                  f"(word {word / 1e9:.4f} GHz on band {band}, chosen at {choose[0]:g} C, "
                  f"{vtune:.3f} V at {hold[0]:g} C and {hold[1]:.2f} V; range {VTUNE_LOW} to {VTUNE_HIGH} V)")
    except HoldError as error:
        print(f"ring_hold: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
