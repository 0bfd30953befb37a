"""Figures of the pump bench: up/down mismatch with and without trim, Icp, trim settling and power."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.measure import MeasureError, crossings, load_columns, mismatch_pct, power_mw, print_figure

# whole reference cycles averaged at the end of each hold, after at least one cycle of settling
CYCLES = 4
# trim samples at the end of the first trimmed point that give its final level and dither step
TAIL = 20
# settled: every later sample within this many dither steps of the final level, or the final dither's span
SETTLE_STEPS = 3
# power is taken over the lock-like cycles just before the first trimmed hold
POWER_CYCLES = 8
COLUMNS = ("time", "i_vctrl", "i_supply", "supply", "trim", "clock", "control", "up_wave", "dn_wave", "held")


def integral(t, value):
    """Running trapezoidal integral, so that windows can end between samples."""
    return np.concatenate([[0.0], np.cumsum(np.diff(t) * (value[1:] + value[:-1]) / 2)])


def mean_over(t, running, start, stop):
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start * 1e9:.1f} to {stop * 1e9:.1f} ns lies outside the run")
    return float((np.interp(stop, t, running) - np.interp(start, t, running)) / (stop - start))


def holds(t, wave, level, period):
    """(start, stop) of each stretch in which wave stays above level for over 2.5 periods."""
    rises = crossings(t, wave, level, "rise")
    falls = crossings(t, wave, level, "fall")
    found = []
    for start in rises:
        later = falls[falls > start]
        if later.size and later[0] - start > 2.5 * period:
            found.append((start, later[0]))
    return found


def window(edges, start, stop, period):
    """The last CYCLES whole cycles inside a hold, from ref_clk edge to edge."""
    inside = edges[(edges > start) & (edges < stop)]
    if inside.size < CYCLES + 1 or inside[-CYCLES - 1] - start < period:
        raise MeasureError(f"hold at {start * 1e9:.1f} ns is too short for {CYCLES} settled cycles")
    return inside[-CYCLES - 1], inside[-1]


def settle_time(times, samples):
    """Time of the first trim sample after which all stay in the final dither's band.

    The band is SETTLE_STEPS dither steps about the final level, widened to the tail's own span and
    one step more. The trim's dither can be a sawtooth of small rises and one large fall, since the
    integrator's two current sources differ, and such a dither spans more than three median steps.
    A tail whose halves differ by more than two steps is still travelling, where a trim that
    slews moves about one step every cycle.
    """
    if samples.size < 2 * TAIL:
        raise MeasureError(f"only {samples.size} trim samples in the first trimmed point")
    tail = samples[-TAIL:]
    final = float(np.mean(tail))
    step = max(float(np.median(np.abs(np.diff(tail)))), 1e-5)
    if abs(np.mean(tail[:TAIL // 2]) - np.mean(tail[TAIL // 2:])) > 2 * step:
        return None, final, step
    low = min(float(tail.min()) - step, final - SETTLE_STEPS * step)
    high = max(float(tail.max()) + step, final + SETTLE_STEPS * step)
    outside = np.nonzero((samples < low) | (samples > high))[0]
    first = outside[-1] + 1 if outside.size else 0
    if first > samples.size - TAIL:
        return None, final, step
    return times[first], final, step


def clock_edges(t, clock, vdd):
    """Rising edges of ref_clk and their median period."""
    edges = crossings(t, clock, vdd / 2, "rise")
    if edges.size < 10:
        raise MeasureError(f"only {edges.size} rising edges of ref_clk")
    return edges, float(np.median(np.diff(edges)))


def hold_points(data, vdd, edges, period):
    """Currents and levels of each up hold and the dn hold right after it."""
    t = data["time"]
    charge = integral(t, data["i_vctrl"])
    trim_area = integral(t, data["trim"])
    held_area = integral(t, data["held"])
    control_area = integral(t, data["control"])
    ups = holds(t, data["up_wave"], vdd / 2, period)
    dns = holds(t, data["dn_wave"], vdd / 2, period)
    if not ups or len(ups) != len(dns):
        raise MeasureError(f"{len(ups)} up holds against {len(dns)} dn holds")
    points = []
    for (up_start, up_stop), (dn_start, dn_stop) in zip(ups, dns):
        if abs(dn_start - up_stop) > period / 2:
            raise MeasureError(f"the dn hold at {dn_start * 1e9:.1f} ns does not follow an up hold")
        a, b = window(edges, up_start, up_stop, period)
        c, d = window(edges, dn_start, dn_stop, period)
        # the source drives current into vctrl's holding source, the sink pulls it out
        i_up = mean_over(t, charge, a, b)
        i_dn = -mean_over(t, charge, c, d)
        if i_up <= 0 or i_dn <= 0:
            raise MeasureError(f"the holds at {up_start * 1e9:.1f} ns give {i_up * 1e6:.3f} uA up and "
                               f"{i_dn * 1e6:.3f} uA dn, where up must source into vctrl and dn sink from it")
        points.append(dict(
            vctrl=mean_over(t, control_area, a, d),
            trimmed=mean_over(t, held_area, a, d) < vdd / 2,
            trim=mean_over(t, trim_area, a, d),
            up=i_up, dn=i_dn, start=up_start))
    return points


def split_points(points):
    """Trimmed and untrimmed points, which must sit at the same vctrl levels."""
    trimmed = [p for p in points if p["trimmed"]]
    untrimmed = [p for p in points if not p["trimmed"]]
    if not trimmed or not untrimmed:
        raise MeasureError(f"{len(trimmed)} trimmed and {len(untrimmed)} untrimmed points")
    levels = np.sort([p["vctrl"] for p in trimmed])
    others = np.sort([p["vctrl"] for p in untrimmed])
    if levels.size != others.size or np.any(np.abs(levels - others) > 0.01):
        raise MeasureError(f"trimmed points at {levels} V, untrimmed at {others} V")
    return trimmed, untrimmed


def report(data):
    """Figures as (name, value) and plain lines, in print order."""
    t = data["time"]
    vdd = float(np.mean(data["supply"]))
    edges, period = clock_edges(t, data["clock"], vdd)
    trimmed, untrimmed = split_points(hold_points(data, vdd, edges, period))
    entries = ["vctrl V    trim V    up uA     dn uA     mismatch %"]
    for p in untrimmed + trimmed:
        trim = f"{p['trim']:.4f}" if p["trimmed"] else "held"
        entries.append(f"{p['vctrl']:<10.3f} {trim:<9} {p['up'] * 1e6:<9.3f} {p['dn'] * 1e6:<9.3f} "
                       f"{mismatch_pct(p['up'], p['dn']):.3f}")

    entries.append(("mismatch_pct", mismatch_pct([p["up"] for p in trimmed], [p["dn"] for p in trimmed])))
    entries.append(("mismatch_raw_pct", mismatch_pct([p["up"] for p in untrimmed], [p["dn"] for p in untrimmed])))
    entries.append(("icp_ua", 1e6 * float(np.mean([(p["up"] + p["dn"]) / 2 for p in trimmed]))))

    # Trim settling: from the release of the held trim node to the first trimmed hold
    releases = crossings(t, data["held"], vdd / 2, "fall")
    if releases.size != 1:
        raise MeasureError(f"the trim node was released {releases.size} times")
    release = releases[0]
    first_hold = min(p["start"] for p in trimmed)
    sample_times = edges[(edges > release) & (edges < first_hold)]
    settled, final, step = settle_time(sample_times, np.interp(sample_times, t, data["trim"]))
    entries.append(f"first trimmed point: trim ends at {final:.4f} V, dither step {step * 1e3:.2f} mV")
    # A trim that runs away still gives the holds' mismatch, so trim_settled says whether that
    # figure is a trimmed one, and its own row fails the run when it is not.
    if settled is None:
        entries.append(f"trim not settled within the {(first_hold - release) * 1e6:.2f} us before the first trimmed hold")
        entries.append(("trim_settled", 0.0))
    else:
        entries.append(("trim_settled", 1.0))
        entries.append(("trim_settle_us", (settled - release) * 1e6))

    # Power in lock-like operation, over whole cycles
    lock = edges[(edges > first_hold - POWER_CYCLES * period - period / 2) & (edges < first_hold)]
    if lock.size < 2:
        raise MeasureError(f"no whole cycle before the first trimmed hold at {first_hold * 1e9:.1f} ns")
    span = (t >= lock[0]) & (t <= lock[-1])
    entries.append(("cp_power_mw", power_mw(t[span], data["i_supply"][span], vdd)))
    return entries


def trim_table(data):
    """Settled trim voltage at each trimmed vctrl level, for the loop bench's preset."""
    t = data["time"]
    vdd = float(np.mean(data["supply"]))
    edges, period = clock_edges(t, data["clock"], vdd)
    trimmed, _ = split_points(hold_points(data, vdd, edges, period))
    return sorted((p["vctrl"], p["trim"]) for p in trimmed)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = load_columns(folder / "pump_tran.txt", COLUMNS)
    rows = [f"{vctrl:.4f} {trim:.5f}" for vctrl, trim in trim_table(data)]
    (folder / "pump_table.txt").write_text("# vctrl_v trim_v\n" + "\n".join(rows) + "\n")
    for entry in report(data):
        if isinstance(entry, tuple):
            print_figure(*entry)
        else:
            print(entry)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"pump_post: {error}", file=sys.stderr)
        sys.exit(1)
