"""Figures of the DTC bench from its code sweep, and the delay table that the loop bench reads."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.measure import MeasureError, crossings, load_columns, power_mw, print_figure, transitions

FIRST_CODE_EDGE = 2
CODES = 128
COLUMNS = ("time", "v(ref_buf)", "v(ref_clk)", "v(ref_dtc)", "i(vsup_refbuf)", "i(vsup_dtc)")


def one_rise_per_cycle(reference, output):
    """The single rise of output within each reference cycle; any other count is a fault."""
    if output.size and output[0] < reference[0]:
        raise MeasureError(f"ref_dtc rose at {output[0] * 1e9:.3f} ns, before the first reference edge")
    rises = []
    for index, start in enumerate(reference):
        stop = reference[index + 1] if index + 1 < reference.size else np.inf
        inside = output[(output > start) & (output < stop)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} ref_dtc rises in the cycle of the reference edge at {start * 1e9:.3f} ns")
        rises.append(inside[0])
    return np.array(rises)


def last_before(edges, times):
    """For each time, the latest edge before it."""
    index = np.searchsorted(edges, times) - 1
    if np.any(index < 0):
        raise MeasureError("a ref_dtc edge with no ref_clk edge before it")
    return edges[index]


def edge_time(t, v, vdd, start):
    """10 to 90 % rise time of the first rising edge after start."""
    begin, end = transitions(t, v, 0.1 * vdd, 0.9 * vdd, "rise")
    after = begin > start
    if not np.any(after):
        raise MeasureError(f"no complete rising edge after {start * 1e9:.3f} ns")
    return end[after][0] - begin[after][0]


def sweep_edges(data, vdd):
    """Reference edges, and the ref_dtc rise of each reference cycle."""
    level = vdd / 2
    reference = crossings(data["time"], data["v(ref_buf)"], level, "rise")
    if reference.size < FIRST_CODE_EDGE + CODES:
        raise MeasureError(f"{reference.size} reference edges, the sweep needs {FIRST_CODE_EDGE + CODES}")
    output = one_rise_per_cycle(reference, crossings(data["time"], data["v(ref_dtc)"], level, "rise"))
    return reference, output


def code_delays(reference, output):
    """Delay of each code in ps, from ref_buf rising to ref_dtc rising."""
    sweep = slice(FIRST_CODE_EDGE, FIRST_CODE_EDGE + CODES)
    return (output[sweep] - reference[sweep]) * 1e12


def figures(delay):
    # end-point line
    span = delay[-1] - delay[0]
    step = span / (CODES - 1)
    inl = delay - (delay[0] + step * np.arange(CODES))
    return {
        "range_ps": span,
        "step_ps": step,
        "inl_ps": np.max(np.abs(inl)),
        # measured from ref_buf, the DTC's own input
        "dtc_delay0_ps": delay[0],
    }


def write_table(path, delay):
    with open(path, "w") as table:
        table.write("# code, delay in ps from ref_buf rising to ref_dtc rising, both at half the supply\n")
        for code, value in zip(range(CODES), delay):
            table.write(f"{code} {value:.3f}\n")


def clock_lines(data, vdd, reference, output, delay):
    """Timing of ref_clk against ref_dtc, edge rates and power, as plain lines."""
    t = data["time"]
    level = vdd / 2
    sweep = slice(FIRST_CODE_EDGE, FIRST_CODE_EDGE + CODES)
    lines = []

    # ref_clk must lead ref_dtc by at least the DTC's shortest delay
    clock_rise = crossings(t, data["v(ref_clk)"], level, "rise")
    clock = last_before(clock_rise, output[sweep])
    lead = (output[sweep] - clock) * 1e12
    verdict = "met" if lead.min() >= delay[0] else "MISSED"
    lines.append(f"ref_clk leads ref_dtc by {lead[0]:.1f} ps at code 0 and {lead[-1]:.1f} ps at code 127, "
                 f"least {lead.min():.1f} ps against the DTC's {delay[0]:.1f} ps: {verdict}")

    clock_fall = crossings(t, data["v(ref_clk)"], level, "fall")
    window = (clock_fall > reference[FIRST_CODE_EDGE]) & (clock_fall < reference[-1])
    high = clock_fall[window] - last_before(clock_rise, clock_fall[window])
    period = np.mean(np.diff(reference[sweep]))
    lines.append(f"ref_clk duty cycle {100 * np.mean(high) / period:.2f} %")
    start = reference[FIRST_CODE_EDGE] - 1e-9
    lines.append(f"10 to 90 % rise times: ref_buf {edge_time(t, data['v(ref_buf)'], vdd, start) * 1e12:.1f} ps, "
                 f"ref_clk {edge_time(t, data['v(ref_clk)'], vdd, start) * 1e12:.1f} ps, "
                 f"ref_dtc {edge_time(t, data['v(ref_dtc)'], vdd, start) * 1e12:.1f} ps")

    # power over the whole sweep, so the DTC's share is at its mean code
    inside = (t >= reference[FIRST_CODE_EDGE]) & (t <= reference[-1])
    lines.append(f"power over the sweep: refbuf {power_mw(t[inside], data['i(vsup_refbuf)'][inside], vdd):.4f} mW, "
                 f"dtc {power_mw(t[inside], data['i(vsup_dtc)'][inside], vdd):.4f} mW")
    return lines


def setting(name):
    text = os.environ.get(name)
    if not text:
        raise MeasureError(f"{name} is not set")
    return text


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    supply = setting("SIGNOFF_VDD")
    try:
        vdd = float(supply)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is not a number ({supply!r})") from None
    data = load_columns(folder / "dtc_wave.txt", COLUMNS)

    reference, output = sweep_edges(data, vdd)
    delay = code_delays(reference, output)
    write_table(folder / "dtc_table.txt", delay)
    for name, value in figures(delay).items():
        print_figure(name, value)
    for line in clock_lines(data, vdd, reference, output, delay):
        print(line)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, OSError) as error:
        print(f"dtc_post: {error}", file=sys.stderr)
        sys.exit(1)
