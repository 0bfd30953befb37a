"""Draws doc/plots/whole_loop.png, the detector error of make whole-loop's two settling runs and the model's step."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
RUN = ROOT / "build/whole_loop"


def read_run(run):
    """Detector errors of both runs, the step responses and the run's record; fails on anything missing."""
    whole = np.loadtxt(run / "whole/detector_error.txt", ndmin=2)
    settling = np.loadtxt(run / "settle/detector_error.txt", ndmin=2)
    step = np.loadtxt(run / "step_response.txt", ndmin=2)
    record = json.loads((run / "figures.json").read_text())
    for name, errors in (("whole", whole), ("settle", settling)):
        if errors.shape[1] != 3 or not np.any(errors[:, 2] == 1) or not np.any(errors[:, 2] == 2):
            raise ValueError(f"{run / name / 'detector_error.txt'}: no lock window or step")
    if step.shape[1] != 3:
        raise ValueError(f"{run / 'step_response.txt'}: {step.shape[1]} columns, not 3")
    return whole, settling, step, record


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", type=Path, default=RUN, help="the folder of make whole-loop")
    parser.add_argument("--output", type=Path, default=Path(__file__).with_suffix(".png"))
    args = parser.parse_args()
    whole, settling, step, record = read_run(args.run)

    figure, (axis, difference) = plt.subplots(2, 1, figsize=(8, 5.5), sharex=True,
                                              gridspec_kw=dict(height_ratios=(2, 1)))
    for errors, label in ((settling, "settling run: stand-in ring, divider and output buffer"),
                          (whole, "every block as transistors")):
        axis.plot(np.arange(len(errors)), errors[:, 1], ".-", markersize=3, linewidth=0.8, label=label)
    window = np.nonzero(whole[:, 2] == 1)[0]
    stepped = int(np.argmax(whole[:, 2] == 2))
    lock_mean = np.mean(whole[window, 1])
    axis.plot(stepped + np.arange(len(step)), step[:, 2] + lock_mean, ":", linewidth=1.0, color="0.3",
              label="model, from the whole run's lock mean")
    axis.axvspan(window[0] - 0.5, window[-1] + 0.5, color="0.92", label="lock window")
    axis.axhline(0, color="grey", linewidth=0.6)
    axis.set_ylabel("div_out - ref_dtc (ps)")
    axis.set_title(f"912.5 MHz (N = 18.25), tt, {record['pump']} pump (make whole-loop)")
    axis.legend(loc="lower left", fontsize=8)

    # difference by cycle, counted from each run's first pumped edge
    count = min(len(whole), len(settling))
    difference.plot(np.arange(count), whole[:count, 1] - settling[:count, 1], ".-", markersize=3, linewidth=0.8,
                    color="0.2")
    difference.axvspan(window[0] - 0.5, window[-1] + 0.5, color="0.92")
    difference.set_ylabel("whole - settling (ps)")
    difference.set_xlabel("reference cycle from the first pumped edge (the reference is 200 ps later from the shaded end)")
    for panel in (axis, difference):
        panel.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
