"""Worst fractional spur of each word in the model bench's sweep, at each corner run; writes spur_sweep.png."""

import argparse
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

OUTPUT = Path(__file__).with_suffix(".png")
SPUR_LINE = re.compile(r"^model: worst spur at (\S+): (\S+) dBc at (\S+) kHz$", re.MULTILINE)
LIMIT_DBC = -30.0


def read_sweep(run):
    """(ratio, level dBc, offset kHz) of every word in a model run folder's log, in the order run."""
    text = (run / "command.log").read_text()
    sweep = [tuple(float(value) for value in match) for match in SPUR_LINE.findall(text)]
    if not sweep:
        raise ValueError(f"{run}: no spur lines in command.log")
    return sweep


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, nargs="+", help="model bench run folders, each named by its corner")
    parser.add_argument("--title", required=True, help="the runs that made the data: command and date")
    arguments = parser.parse_args(argv)

    figure, axes = plt.subplots(figsize=(8, 4.5), dpi=100)
    for run, marker in zip(arguments.runs, "osd^v"):
        sweep = sorted(read_sweep(run))
        axes.plot([ratio * 50 for ratio, _, _ in sweep], [level for _, level, _ in sweep],
                  marker=marker, linestyle="-", label=run.name)
    axes.axhline(LIMIT_DBC, color="r", linestyle="--", label="limit")
    axes.set_xlabel("output frequency (MHz)")
    axes.set_ylabel("worst spur after calibration (dBc)")
    axes.set_ylim(-70, -20)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower right")
    axes.set_title(arguments.title, fontsize=8)
    figure.tight_layout()
    figure.savefig(OUTPUT)


if __name__ == "__main__":
    main()
