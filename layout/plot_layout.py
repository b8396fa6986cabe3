import argparse
import subprocess
from datetime import date

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# drawn layers, bottom up: (layer, datatype), name, colour, opacity
LAYERS = [((31, 0), "NWell", "#c8c8c8", 0.5),
          ((1, 0), "Activ", "#2e8b57", 0.8),
          ((5, 0), "GatPoly", "#d62728", 0.8),
          ((128, 0), "PolyRes", "#ff9896", 0.8),
          ((8, 0), "Metal1", "#1f77b4", 0.35),
          ((10, 0), "Metal2", "#9467bd", 0.35),
          ((30, 0), "Metal3", "#17becf", 0.45),
          ((50, 0), "Metal4", "#bcbd22", 0.5),
          ((67, 0), "Metal5", "#8c564b", 0.35),
          ((36, 0), "MIM", "#e377c2", 0.5),
          ((126, 0), "TopMetal1", "#ff7f0e", 0.35),
          ((134, 0), "TopMetal2", "#7f7f7f", 0.5)]


def revision():
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "no commit"


def main():
    parser = argparse.ArgumentParser(description="PNG of the drawn vco_core")
    parser.add_argument("--gds", default="build/layout/vco_core.gds")
    parser.add_argument("--png", default="doc/plots/vco_core_layout.png")
    arguments = parser.parse_args()

    layout = db.Layout()
    layout.read(arguments.gds)
    top = layout.top_cell()
    if top is None or top.name != "vco_core":
        raise SystemExit(f"{arguments.gds}: no top cell vco_core")
    scale = layout.dbu

    outline = top.dbbox()
    height = 9.0
    figure, axes = plt.subplots(figsize=(height * outline.width() / outline.height() + 3.0, height), dpi=110)
    handles = []
    for (number, datatype), name, colour, alpha in LAYERS:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index)).merged()
        polygons = [[(point.x * scale, point.y * scale) for point in polygon.each_point_hull()] for polygon in region.each()]
        if not polygons:
            continue
        axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none", alpha=alpha))
        handles.append(plt.Rectangle((0, 0), 1, 1, color=colour, alpha=alpha, label=name))

    box = top.dbbox()
    axes.set_xlim(box.left - 2, box.right + 2)
    axes.set_ylim(box.bottom - 2, box.top + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    axes.set_title(f"vco_core: layout/plot_layout.py on the GDS of layout/vco_core.py,\ncommit {revision()}, "
                   f"{date.today().isoformat()}, {box.width():.0f} x {box.height():.0f} um", fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.png)
    print(f"wrote {arguments.png}")


if __name__ == "__main__":
    main()
