# Picture of the drawn pump core

import argparse
import pathlib

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# Layers drawn, bottom first, with their colours; cuts are left out at this scale
STYLE = [
    ((75, 20), "HVI", "#f2e6c9"),
    ((64, 20), "nwell", "#d8e8d0"),
    ((65, 20), "diff", "#3a9a3a"),
    ((65, 44), "tap", "#9a6a3a"),
    ((66, 20), "poly", "#c03030"),
    ((68, 20), "met1", "#3050c0"),
    ((69, 20), "met2", "#c040c0"),
    ((70, 20), "met3", "#20a0a0"),
    ((89, 44), "capm", "#e0a020"),
    ((71, 20), "met4", "#606060"),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/layout/kindle_pump.gds")
    parser.add_argument("--out", default="doc/kindle_pump_layout.png")
    args = parser.parse_args()

    print(f"reading {args.gds}")
    library = gdstk.read_gds(args.gds)
    top = next(cell for cell in library.top_level() if cell.name == "kindle_pump")
    polygons = top.get_polygons()

    figure, axes = plt.subplots(figsize=(9, 4.2), dpi=110)
    for (layer, kind), name, colour in STYLE:
        shapes = [p.points for p in polygons if p.layer == layer and p.datatype == kind]
        if not shapes:
            continue
        alpha = 0.35 if name in ("met4", "met3", "capm") else 0.8
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, label=name))

    # Name the ports where they are labelled
    for label in top.labels:
        axes.annotate(label.text, label.origin, fontsize=7, color="black", ha="left", va="center")

    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 5, x1 + 5)
    axes.set_ylim(y0 - 5, y1 + 5)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"kindle_pump, {x1 - x0:.0f} um x {y1 - y0:.0f} um")
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.18), ncol=10, fontsize=7, frameon=False)
    figure.tight_layout()
    pathlib.Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out, metadata={"Comment": "drawn by layout/kindle_pump_plot.py from the gdstk layout"})
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
