"""Figures of the ring start-up bench: the ring's current against its settled value after each
supply ramp, over the band search's first count.

The ring's frequency rises with its current, but by less: the stages' swing, vring, rises with the
current too. So the current's relative error is an upper bound on the frequency's, and the bench
gives that bound.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.measure import MeasureError, load_columns, print_figure

# the deck's ramps, as its foreach names them. The first count's figure takes the ordinary ramps,
# 100 us and 1 ms. After the 1 us ramp the ring's reference is itself still starting during the
# first count (ring notes, Start-up), which no bypass can help, so that figure is printed alone;
# the error at the search's end takes all three ramps.
RAMPS = ("1e-6", "100e-6", "1e-3")
ROW_RAMPS = ("100e-6", "1e-3")
REF_PERIOD = 20e-9
# rawtide_ctrl's first binary step counts div_clk from the 105th to the 169th ref_clk edge after the
# ref_clk domain leaves reset (logic notes, The ring's gate-filter bypass), the bypass's release
# counted from the same edge; the deck releases reset as the ramp ends.
FIRST_COUNT = (105 * REF_PERIOD, 169 * REF_PERIOD)
# the deck runs each ramp to 25 us after the release; the search ends about 18 us after it
SEARCH_END = 20e-6
COLUMNS = ("time", "fix", "control", "supply_wave", "bypass_wave", "bypass_n_wave", "start_n_wave")


def ring_current(data):
    return data["fix"] + data["control"]


def over_window(t, v, start, end):
    """v from start to end, the ends interpolated."""
    inside = (t > start) & (t < end)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than three points from {start * 1e6:g} to {end * 1e6:g} us")
    return np.concatenate([np.interp([start], t, v), v[inside], np.interp([end], t, v)])


def bypass_open(data, ramp):
    """Time from reset's release until both of the vco's bypasses are open for good: bypass_n (the
    logic's) and start_n (the timer's), each low while its bypass is closed, stay above half the
    supply from then on."""
    t = data["time"]
    half = 0.5 * data["supply_wave"]
    low = np.nonzero((data["bypass_n_wave"] < half) | (data["start_n_wave"] < half))[0]
    if low.size == 0:
        raise MeasureError(f"the bypass is never closed in the {ramp * 1e6:g} us ramp's run")
    if low[-1] == t.size - 1:
        raise MeasureError(f"the bypass is still closed at the end of the {ramp * 1e6:g} us ramp's run")
    return float(t[low[-1] + 1] - ramp)


def ramp_figures(data, settled, ramp):
    """Worst relative current error over the first count, and the error at the search's end."""
    t = data["time"]
    if t[-1] < ramp + SEARCH_END:
        raise MeasureError(f"the {ramp * 1e6:g} us ramp's run ends at {t[-1] * 1e6:g} us, "
                           f"before {(ramp + SEARCH_END) * 1e6:g} us")
    error = ring_current(data) / settled - 1
    worst = float(np.max(np.abs(over_window(t, error, ramp + FIRST_COUNT[0], ramp + FIRST_COUNT[1]))))
    at_end = float(abs(np.interp(ramp + SEARCH_END, t, error)))
    return 100 * worst, 100 * at_end


def figures(folder):
    op = load_columns(folder / "ring_startup_op.txt", ("fix_final", "control_final"))
    settled = float(op["fix_final"][0] + op["control_final"][0])
    if not settled > 0:
        raise MeasureError(f"the ring's settled current reads {settled:g} A")
    result = {"settled_current_ua": 1e6 * settled}
    worst, at_search_end = [], []
    for name in RAMPS:
        ramp = float(name)
        data = load_columns(folder / f"ring_startup_{name}.txt", COLUMNS)
        first_count, at_end = ramp_figures(data, settled, ramp)
        label = f"{ramp * 1e6:g}us"
        result[f"first_count_error_pct_{label}"] = first_count
        result[f"search_end_error_pct_{label}"] = at_end
        result[f"bypass_open_us_{label}"] = 1e6 * bypass_open(data, ramp)
        if name in ROW_RAMPS:
            worst.append(first_count)
        at_search_end.append(at_end)
    result["first_count_error_pct"] = max(worst)
    result["search_end_error_pct"] = max(at_search_end)
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for name, value in figures(folder).items():
        print_figure(name, value)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"ring_startup_post: {error}", file=sys.stderr)
        sys.exit(1)
