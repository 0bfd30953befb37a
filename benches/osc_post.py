"""Figures of the oscillator bench, and the band table that the loop and the plot read."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.measure import (MeasureError, band_overlap_pct, crossings, frequency, gain_pct_per_v, load_columns,
                           power_mw, print_figure, pushing_pct_per_v)

BANDS = range(16)
LOW_END, HIGH_END = 0.4, 1.3
BAND_POINTS = (0.4, 0.5, 0.85, 1.2, 1.3)
MIDDLE_BAND = 8
MIDDLE_POINTS = (0.5, 0.675, 0.85, 1.025, 1.2)
CENTRE = 0.85
SUPPLY_ENDS = (1.71, 1.89)
SETTLE = 3.5e-9
COLUMNS = ("time", "vco_wave", "supply_current", "supply_wave")


def run_figures(data):
    """Frequency and ring power of one run, over whole periods after the settling time."""
    t, wave = data["time"], data["vco_wave"]
    vdd = float(np.mean(data["supply_wave"]))
    freq = frequency(t, wave, vdd / 2, start=SETTLE)
    edges = crossings(t, wave, vdd / 2, "rise")
    edges = edges[edges >= SETTLE]
    span = (t >= edges[0]) & (t <= edges[-1])
    return freq, power_mw(t[span], data["supply_current"][span], vdd)


def read_runs(folder):
    """Frequency and power of every tuning run, keyed by band and vtune."""
    table = {}
    for band in BANDS:
        for tune in BAND_POINTS:
            table[band, tune] = run_figures(load_columns(folder / f"osc_{band}_{tune:g}.txt", COLUMNS))
    for tune in MIDDLE_POINTS:
        if (MIDDLE_BAND, tune) not in table:
            table[MIDDLE_BAND, tune] = run_figures(load_columns(folder / f"osc_{MIDDLE_BAND}_{tune:g}.txt", COLUMNS))
    return table


def read_supply_runs(folder):
    """Frequency of the middle band at 0.85 V at each end of the supply range."""
    return {supply: run_figures(load_columns(folder / f"osc_supply_{supply:g}.txt", COLUMNS))[0]
            for supply in SUPPLY_ENDS}


def write_table(path, table):
    with open(path, "w") as handle:
        handle.write("# band vtune_v frequency_ghz\n")
        for band, tune in sorted(table):
            handle.write(f"{band} {tune:g} {table[band, tune][0] / 1e9:.6f}\n")


def figures(table, supply_runs):
    # coverage and overlap over the control range
    low = np.array([table[band, LOW_END][0] for band in BANDS])
    high = np.array([table[band, HIGH_END][0] for band in BANDS])
    result = {
        "f_low_ghz": low.min() / 1e9,
        "f_high_ghz": high.max() / 1e9,
        "overlap_min_pct": band_overlap_pct(low, high),
    }

    # gain of the middle band as a share of frequency, per segment
    tunes = np.array(MIDDLE_POINTS)
    freqs = np.array([table[MIDDLE_BAND, tune][0] for tune in tunes])
    segment = np.diff(freqs) / np.diff(tunes) / np.sqrt(freqs[:-1] * freqs[1:]) * 100
    centre = list(tunes).index(CENTRE)
    kvco = gain_pct_per_v(tunes[centre - 1], freqs[centre - 1], tunes[centre + 1], freqs[centre + 1], freqs[centre])
    result["kvco_pct_per_v"] = kvco
    result["gain_flatness_pct"] = (segment.max() - segment.min()) / kvco * 100

    # the same gain in every band, from its own points either side of the centre
    below, above = (BAND_POINTS[BAND_POINTS.index(CENTRE) + side] for side in (-1, 1))
    gains = np.array([gain_pct_per_v(below, table[band, below][0], above, table[band, above][0], table[band, CENTRE][0])
                      for band in BANDS])
    result["kvco_band_spread_pct"] = (gains.max() - gains.min()) / gains.mean() * 100

    result["vco_power_mw"] = table[MIDDLE_BAND, CENTRE][1]
    supply_low, supply_high = SUPPLY_ENDS
    result["supply_pushing_pct_per_v"] = pushing_pct_per_v(supply_low, supply_runs[supply_low],
                                                           supply_high, supply_runs[supply_high])
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    table = read_runs(folder)
    supply_runs = read_supply_runs(folder)
    write_table(folder / "osc_table.txt", table)
    for name, value in figures(table, supply_runs).items():
        print_figure(name, value)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, OSError) as error:
        print(f"osc_post: {error}", file=sys.stderr)
        sys.exit(1)
