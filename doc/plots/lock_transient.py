"""Lock transient of the loop bench's settling run at tt (schematic): detector error and vtune."""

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

RUN = ROOT / "build/signoff/rawtide.sim.loop/spec/loop/tt/settle"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", type=Path, default=RUN, help="the settling run's folder")
    parser.add_argument("--output", type=Path, default=Path(__file__).with_suffix(".png"))
    args = parser.parse_args()

    errors = np.loadtxt(args.run / "detector_error.txt")
    waves = load_wrdata(args.run / "settle.txt")
    start = errors[0, 0]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5.5), sharex=True)
    top.plot((errors[:, 0] - start) * 1e6, errors[:, 1], ".-", markersize=3, linewidth=0.8)
    top.axhline(0, color="grey", linewidth=0.6)
    top.axhspan(-40, 40, color="0.9", label="static error limit, 40 ps")
    top.set_ylabel("div_out - ref_dtc (ps)")
    top.legend(loc="lower right", fontsize=8)
    top.set_title("Lock from 200 ps, 912.5 MHz (N = 18.25), tt, schematic (loop bench, settling run)")

    time = waves["time"]
    shown = time >= start
    bottom.plot((time[shown] - start) * 1e6, waves["v(xtop.xcore.vtune)"][shown] * 1e3, linewidth=0.8)
    bottom.set_ylabel("vtune (mV)")
    bottom.set_xlabel("time from the first reference edge (us)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)

    figure.tight_layout()
    figure.savefig(args.output, dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
