# Layout picture

import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

ROOT = Path(__file__).resolve().parent.parent

# drawn from the bottom up: (layer, datatype), colour, opacity
LAYERS = [
    ((31, 0), "#b5d99c", 0.5, "NWell"),
    ((1, 0), "#3c9d3c", 0.7, "Activ"),
    ((14, 0), "#e8c35a", 0.25, "pSD"),
    ((5, 0), "#d03030", 0.8, "GatPoly"),
    ((128, 0), "#8a2be2", 0.8, "PolyRes"),
    ((8, 0), "#3060d0", 0.45, "Metal1"),
    ((10, 0), "#c060c0", 0.45, "Metal2"),
    ((30, 0), "#20b0b0", 0.5, "Metal3"),
    ((50, 0), "#e07020", 0.5, "Metal4"),
    ((67, 0), "#808080", 0.35, "Metal5"),
    ((36, 0), "#404040", 0.25, "MIM"),
    ((126, 0), "#f0a0a0", 0.3, "TopMetal1"),
]


def main(name):
    source, target = ROOT / f"build/gds/{name}.gds", ROOT / f"doc/{name}_layout.png"
    print(f"reading {source}")
    library = gdstk.read_gds(str(source))
    cell = next(cell for cell in library.top_level() if cell.name == name)
    figure, axes = plt.subplots(figsize=(8, 6), dpi=100)
    for (layer, datatype), colour, alpha, layer_name in LAYERS:
        polygons = [polygon.points for polygon in cell.get_polygons(layer=layer, datatype=datatype)]
        if polygons:
            axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none", alpha=alpha, label=layer_name))
    for text in cell.labels:
        axes.annotate(text.text, text.origin, fontsize=7, ha="center", va="center", weight="bold",
                      bbox=dict(boxstyle="round,pad=0.15", facecolor="white", edgecolor="none", alpha=0.8))
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1), fontsize=7, frameon=False)
    axes.set_title(f"{name}, {x1 - x0:.0f} um x {y1 - y0:.0f} um", fontsize=9)
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=100)
    print(f"wrote {target} ({target.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    for name in sys.argv[1:]:
        main(name)
