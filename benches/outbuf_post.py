"""Figures of the output buffer bench over its last cycles."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.measure import MeasureError, crossings, following, load_columns, power_mw, print_figure, transitions

WINDOW = (6e-9, 12e-9)
COLUMNS = ("time", "in_wave", "out_wave", "supply_current", "supply_wave")


def edge_time(t, v, low, high, edge):
    """Mean 10 to 90 % (or 90 to 10 %) transition time."""
    begin, end = transitions(t, v, low, high, edge)
    if begin.size == 0:
        raise MeasureError(f"no complete {edge} edge")
    return float(np.mean(end - begin))


def delay(t, vin, vout, level):
    """Mean input-to-output delay of both edges at level."""
    delays = []
    for edge in ("rise", "fall"):
        begin, end = following(crossings(t, vin, level, edge), crossings(t, vout, level, edge))
        if begin.size == 0:
            raise MeasureError(f"no output {edge} follows an input {edge}")
        delays.append(np.mean(end - begin))
    return float(np.mean(delays))


def duty(t, v, level):
    """Mean high time of v over its period, in %."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if rises.size < 2:
        raise MeasureError("fewer than two output periods")
    begin, end = following(rises[:-1], falls)
    periods = np.diff(rises)[: begin.size]
    return 100.0 * float(np.mean((end - begin) / periods))


def figures(data):
    if data["time"][0] > WINDOW[0] or data["time"][-1] < WINDOW[1] * (1 - 1e-9):
        raise MeasureError(f"the run spans {data['time'][0] * 1e9:g} to {data['time'][-1] * 1e9:g} ns, "
                           f"short of the window {WINDOW[0] * 1e9:g} to {WINDOW[1] * 1e9:g} ns")
    keep = (data["time"] >= WINDOW[0]) & (data["time"] <= WINDOW[1])
    t = data["time"][keep]
    vin, vout = data["in_wave"][keep], data["out_wave"][keep]
    vdd = float(np.mean(data["supply_wave"][keep]))

    result = {
        "rise_ps": 1e12 * edge_time(t, vout, 0.1 * vdd, 0.9 * vdd, "rise"),
        "fall_ps": 1e12 * edge_time(t, vout, 0.1 * vdd, 0.9 * vdd, "fall"),
        "delay_ps": 1e12 * delay(t, vin, vout, vdd / 2),
        "duty_pct": duty(t, vout, vdd / 2),
    }

    # supply power over whole periods
    rises = crossings(t, vout, vdd / 2, "rise")
    span = (data["time"] >= rises[0]) & (data["time"] <= rises[-1])
    result["outbuf_power_mw"] = power_mw(data["time"][span], data["supply_current"][span], vdd)
    return result


def main():
    data = load_columns(Path(os.environ.get("SIGNOFF_DIR", ".")) / "outbuf_tran.txt", COLUMNS)
    for name, value in figures(data).items():
        print_figure(name, value)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"outbuf_post: {error}", file=sys.stderr)
        sys.exit(1)
