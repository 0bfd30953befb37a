"""Tuning curves of the ring's 16 bands at tt, drawn through the points of the osc bench's table."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
DEFAULT_TABLE = ROOT / "build/signoff/rawtide.sim.osc/spec/osc/tt/osc_table.txt"
OUTPUT = Path(__file__).with_suffix(".png")
RUN = "signoff sim signoff/rawtide.toml osc --corner tt, schematic, 2026-12-21"


def read_table(path):
    rows = [line.split() for line in Path(path).read_text().splitlines()
            if line.strip() and not line.lstrip().startswith("#")]
    table = np.array([[float(value) for value in row[:3]] for row in rows])
    if table.ndim != 2 or table.shape[1] != 3:
        raise ValueError(f"{path}: expected rows of band, vtune and frequency")
    return table


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else DEFAULT_TABLE
    table = read_table(path)

    figure, axes = plt.subplots(figsize=(8, 5.5), dpi=100)
    axes.axhspan(0.8, 1.0, color="0.9", label="output range")
    for edge in (0.45, 1.25):
        axes.axvline(edge, color="0.6", linestyle=":", linewidth=0.8, label="lock range aimed at" if edge < 1 else None)
    colours = plt.cm.viridis(np.linspace(0, 0.9, 16))
    for band in range(16):
        rows = table[table[:, 0] == band]
        rows = rows[np.argsort(rows[:, 1])]
        axes.plot(rows[:, 1], rows[:, 2], marker="o", markersize=3, linewidth=1, color=colours[band])
        axes.annotate(str(band), (rows[-1, 1], rows[-1, 2]), xytext=(4, -3),
                      textcoords="offset points", fontsize=7)
    axes.axhline(0.9125, color="0.4", linestyle="--", linewidth=0.8, label="912.5 MHz")
    axes.set_xlim(0.35, 1.4)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Ring bands at tt, measured points joined by lines\n{RUN}", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(OUTPUT)
    return 0


if __name__ == "__main__":
    sys.exit(main())
