"""Output phase noise by source at one corner, from the model bench's phase_noise.npz; writes phase_noise.png."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
OUTPUT = Path(__file__).with_suffix(".png")
CATEGORIES = {
    "ring stages": ("ring stages",),
    "ring reference": ("vring from ring's reference",),
    "ring fixed share": ("vring from fixed share",),
    "ring control share": ("vring from control share",),
    "ring, other devices": ("vring from other ring devices",),
    "bias cell": ("vring from bias cell", "pump from bias cell", "vtune from bias cell"),
    "pump": ("pump from pump",),
    "filter": ("vtune from filter",),
    "reference path": ("refbuf edges", "dtc edges", "pfd edges", "divider edges"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the model bench's run folder, holding phase_noise.npz")
    parser.add_argument("--title", required=True, help="the run that made the data: command, corner and date")
    arguments = parser.parse_args(argv)

    data = np.load(arguments.run / "phase_noise.npz")
    offset = data["offset"]
    known = {name for names in CATEGORIES.values() for name in names}
    unknown = set(data.files) - known - {"offset", "ratio"}
    if unknown:
        raise ValueError(f"sources with no category in the plot: {sorted(unknown)}")

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    total = np.zeros_like(offset)
    for category, names in CATEGORIES.items():
        spectrum = sum((data[name] for name in names if name in data.files), np.zeros_like(offset))
        total += spectrum
        if np.any(spectrum > 0):
            axes.semilogx(offset, 10 * np.log10(np.maximum(spectrum / 2, 1e-30)), label=category)
    axes.semilogx(offset, 10 * np.log10(total / 2), color="k", linewidth=1.5, label="total")
    axes.axvspan(10e3, 25e6, color="0.93", zorder=0, label="jitter band")
    axes.set_ylim(-170, -50)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) at the output (dBc/Hz)")
    axes.set_title(arguments.title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(OUTPUT)
    return 0


if __name__ == "__main__":
    sys.exit(main())
