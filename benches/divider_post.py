"""Figures of the divider bench: input cycles in every output period, and supply power."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.measure import MeasureError, crossings, load_columns, power_mw, print_figure

RATIO_BITS = ("p0_wave", "p1_wave", "p2_wave", "p3_wave")
COLUMNS = ("time", "clock_wave", "out_wave", *RATIO_BITS, "supply_current", "supply_wave")

# p is read this long before the edge that closes a period, well after it has settled
READ_AHEAD = 100e-12


def ratio_at(data, time, vdd):
    """Division ratio that the p pins ask for at the given time."""
    ratio = 16
    for bit, name in enumerate(RATIO_BITS):
        if np.interp(time, data["time"], data[name]) > vdd / 2:
            ratio += 1 << bit
    return ratio


def check_periods(data, vdd):
    """Input cycles against the asked ratio in every checked output period.

    Returns the output's rising edges, the periods that miscount as (start, count, ratio),
    the number of periods checked and the set of ratios seen.
    """
    t = data["time"]
    clock = crossings(t, data["clock_wave"], vdd / 2, "rise")
    edges = crossings(t, data["out_wave"], vdd / 2, "rise")
    if edges.size < 4:
        raise MeasureError(f"only {edges.size} rising edges of div_out")

    # Latency 0: the p set after the edge that opens a period governs that period. The
    # first period runs from the start-up state and is not checked.
    wrong = []
    ratios = set()
    periods = list(zip(edges[1:-1], edges[2:]))
    for start, stop in periods:
        count = int(np.count_nonzero((clock > start) & (clock <= stop)))
        expected = ratio_at(data, stop - READ_AHEAD, vdd)
        ratios.add(expected)
        if count != expected:
            wrong.append((start, count, expected))
    return edges, wrong, len(periods), ratios


def figures(data):
    """Figures in print order, and a line for every period that miscounts."""
    t = data["time"]
    vdd = float(np.mean(data["supply_wave"]))
    edges, wrong, checked, ratios = check_periods(data, vdd)
    lines = [f"period at {start * 1e9:.3f} ns: {count} input cycles, ratio {expected}"
             for start, count, expected in wrong]
    result = {"count_errors": len(wrong), "periods_checked": checked, "ratios_checked": len(ratios)}

    # power over whole output periods
    span = (t >= edges[1]) & (t <= edges[-1])
    result["div_power_mw"] = power_mw(t[span], data["supply_current"][span], vdd)
    return result, lines


def main():
    data = load_columns(Path(os.environ.get("SIGNOFF_DIR", ".")) / "divider_tran.txt", COLUMNS)
    result, lines = figures(data)
    for line in lines:
        print(line)
    for name, value in result.items():
        print_figure(name, value)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"divider_post: {error}", file=sys.stderr)
        sys.exit(1)
