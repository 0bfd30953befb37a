"""Lock window and phase step of the loop bench's settling run at tt (schematic), with the model's step response."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from benches.measure import load_wrdata

RUN = ROOT / "build/signoff/rawtide.sim.loop/spec/loop/tt"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", type=Path, default=RUN, help="the loop bench's folder at the corner")
    parser.add_argument("--output", type=Path, default=Path(__file__).with_suffix(".png"))
    args = parser.parse_args()

    errors = np.loadtxt(args.run / "settle/detector_error.txt")
    waves = load_wrdata(args.run / "settle/settle.txt")
    step = np.loadtxt(args.run / "step_response.txt")
    start = errors[0, 0]
    cycles = np.arange(len(errors))
    window = np.nonzero(errors[:, 2] == 1)[0]
    stepped = int(np.argmax(errors[:, 2] == 2))
    lock_mean = np.mean(errors[window, 1])

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5.5))
    top.plot(cycles, errors[:, 1], ".-", markersize=3, linewidth=0.8, label="transistors, stand-in ring and divider")
    model_cycles = stepped + np.arange(len(step))
    top.plot(model_cycles, step[:, 1] + lock_mean, ".-", markersize=3, linewidth=0.8, label="model")
    top.axhline(0, color="grey", linewidth=0.6)
    top.axvspan(window[0] - 0.5, window[-1] + 0.5, color="0.92", label="lock window")
    top.axvline(stepped - 0.5, color="grey", linewidth=0.6, linestyle=":")
    top.set_ylabel("div_out - ref_dtc (ps)")
    top.set_xlabel("reference cycle from the lock point (the reference is 200 ps later from the dotted line)")
    top.legend(loc="lower left", fontsize=8)
    top.set_title("912.5 MHz (N = 18.25), tt, schematic (loop bench, settling run)")

    time = waves["time"]
    shown = time >= start
    bottom.plot((time[shown] - start) * 1e6, waves["v(xtop.xcore.vtune)"][shown] * 1e3, linewidth=0.8)
    bottom.set_ylabel("vtune (mV)")
    bottom.set_xlabel("time from the first pumped reference edge (us)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)

    figure.tight_layout()
    figure.savefig(args.output, dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
