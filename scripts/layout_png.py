#!/usr/bin/env python3
"""Picture of the drawn array"""

import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from PIL import Image

GDS = Path("build/layout/vmm_array.gds")
OUT = Path("doc/plots/vmm_array_layout.png")
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
CAPTION = "Drawn layout of vmm_array from the built GDS: rows 0 to 7 upwards, columns P, I and N between dummies"


def render(gds, picture):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(str(picture), 520, 1080)


def main():
    if not GDS.exists():
        sys.exit(f"no {GDS}; run make layout first")
    if not LAYERS.exists():
        sys.exit(f"no layer colours at {LAYERS}")

    # check the top cell
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.top_cell()
    if top is None or top.name != "vmm_array":
        sys.exit(f"{GDS} has no single top cell vmm_array")
    print(f"rendering {top.name}, {top.dbbox().width():.1f} um by {top.dbbox().height():.1f} um")

    # render and add the caption
    with tempfile.TemporaryDirectory() as folder:
        picture = Path(folder) / "view.png"
        render(GDS, picture)
        image = plt.imread(picture)
    figure = plt.figure(figsize=(3.0, 6.4), dpi=150)
    axis = figure.add_axes([0.0, 0.0, 1.0, 0.93])
    axis.imshow(image, interpolation="antialiased")
    axis.set_axis_off()
    figure.suptitle(CAPTION, fontsize=5, wrap=True)
    OUT.parent.mkdir(parents=True, exist_ok=True)

    # keep the file small with a palette of 64 colours
    with tempfile.TemporaryDirectory() as folder:
        full = Path(folder) / "full.png"
        figure.savefig(full, dpi=150)
        Image.open(full).convert("RGB").quantize(colors=64).save(OUT, optimize=True)
    size = OUT.stat().st_size
    print(f"wrote {OUT}, {size // 1024} kB")
    if size > 200 * 1024:
        sys.exit(f"{OUT} is larger than 200 kB")


if __name__ == "__main__":
    main()
