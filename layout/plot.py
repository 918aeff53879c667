#!/usr/bin/env python3
"""Draws the ring_core layout (build/gds/ring_core.gds) as doc/ring_core_layout.png.

Usage: python3 layout/plot.py [GDS] [PNG] [--zoom x0 y0 x1 y1]
"""

import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# (layer, datatype): (name, colour, alpha), drawn bottom-up
LAYERS = [
    ((64, 18), "deep n-well", "#b0a0d0", 0.25),
    ((64, 20), "n-well", "#e0c080", 0.30),
    ((65, 20), "diffusion", "#40a040", 0.55),
    ((65, 44), "tap", "#80c080", 0.55),
    ((66, 20), "poly", "#d03030", 0.55),
    ((86, 20), "poly resistor", "#f0a0a0", 0.30),
    ((67, 20), "li", "#a060c0", 0.35),
    ((68, 20), "met1", "#3060d0", 0.35),
    ((69, 20), "met2", "#d0a000", 0.35),
    ((70, 20), "met3", "#20a0a0", 0.30),
    ((89, 44), "MIM", "#606060", 0.45),
    ((71, 20), "met4", "#c040a0", 0.30),
]


def main(argv):
    zoom = None
    if "--zoom" in argv:
        at = argv.index("--zoom")
        zoom = [float(v) for v in argv[at + 1:at + 5]]
        argv = argv[:at] + argv[at + 5:]
    gds = Path(argv[0]) if argv else ROOT / "build/gds/ring_core.gds"
    png = Path(argv[1]) if len(argv) > 1 else ROOT / "doc/ring_core_layout.png"
    lib = gdstk.read_gds(gds)
    top = next(cell for cell in lib.top_level() if cell.name == "ring_core")
    flat = top.copy("flat").flatten()
    (x0, y0), (x1, y1) = flat.bounding_box()
    if zoom:
        x0, y0, x1, y1 = zoom
    width = 11.0 if not zoom else 8.0
    fig, ax = plt.subplots(figsize=(width, width * (y1 - y0) / (x1 - x0) + 0.6), dpi=110)
    for (layer, kind), name, colour, alpha in LAYERS:
        polys = [p.points for p in flat.polygons if p.layer == layer and p.datatype == kind]
        if polys:
            ax.add_collection(PolyCollection(polys, facecolors=colour, edgecolors="none", alpha=alpha, label=name))
    for label in flat.labels:
        if label.texttype == 5 and x0 <= label.origin[0] <= x1 and y0 <= label.origin[1] <= y1:
            ax.text(*label.origin, label.text, fontsize=6, ha="left", va="center")
    ax.set_xlim(x0 - 0.5, x1 + 0.5)
    ax.set_ylim(y0 - 0.5, y1 + 0.5)
    ax.set_aspect("equal")
    ax.set_xlabel("um")
    ax.set_title(f"ring_core, {x1 - x0:.1f} x {y1 - y0:.1f} um" if not zoom else "ring_core (detail)", fontsize=9)
    ax.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=6, frameon=False)
    ax.tick_params(labelsize=7)
    fig.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png)
    print(f"wrote {png} ({png.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main(sys.argv[1:])
