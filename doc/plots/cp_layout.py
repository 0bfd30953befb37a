"""Generates cp_layout.png, a plot of the drawn pump from build/layout/cp.gds (make layout-plot)."""

import sys
from pathlib import Path

import klayout.db as kdb
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from matplotlib.patches import Patch

ROOT = Path(__file__).resolve().parents[2]
GDS = ROOT / "build/layout/cp.gds"
OUTPUT = Path(__file__).with_name("cp_layout.png")

# drawn from the bottom up
LAYERS = [
    ("n-well", (64, 20), "#d8d0a0"),
    ("diffusion and taps", (65, 20), "#5a9e4b"),
    ("tap", (65, 44), "#5a9e4b"),
    ("poly", (66, 20), "#c0392b"),
    ("metal1", (68, 20), "#3b6fd1"),
    ("metal2", (69, 20), "#d17ad1"),
    ("metal3", (70, 20), "#5fc7c4"),
    ("MIM top plate", (89, 44), "#8a5a2b"),
    ("metal4", (71, 20), "#555555"),
]
ALPHA = {"n-well": 0.5, "metal2": 0.55, "metal3": 0.45, "metal4": 0.35}


def main():
    if not GDS.is_file():
        sys.exit(f"{GDS} is missing: run make layout first")
    layout = kdb.Layout()
    layout.read(str(GDS))
    top = layout.cell("cp")
    if top is None:
        sys.exit(f"{GDS} holds no cell cp")
    region_of = {}
    for name, (layer, datatype), _ in LAYERS:
        index = layout.find_layer(layer, datatype)
        region = kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index)).merged().decompose_trapezoids_to_region()
        region_of[name] = region

    box = top.dbbox()
    figure, axes = plt.subplots(figsize=(10, 10 * box.height() / box.width() + 1.4), dpi=110)
    handles = []
    for name, _, colour in LAYERS:
        polygons = [[(point.x * layout.dbu, point.y * layout.dbu) for point in polygon.each_point_hull()]
                    for polygon in region_of[name].each()]
        if not polygons:
            continue
        alpha = ALPHA.get(name, 0.8)
        axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none", alpha=alpha))
        if name != "tap":
            handles.append(Patch(facecolor=colour, alpha=alpha, label=name))

    axes.set_xlim(box.left, box.right)
    axes.set_ylim(box.bottom, box.top)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_ylabel("um")
    axes.set_title(f"cp as drawn, {box.width():.0f} um x {box.height():.0f} um (build/layout/cp.gds)")
    axes.legend(handles=handles, loc="upper center", bbox_to_anchor=(0.5, -0.12), ncol=len(handles), fontsize=7)
    figure.tight_layout()
    figure.savefig(OUTPUT)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
