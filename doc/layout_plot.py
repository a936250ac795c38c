#!/usr/bin/env python3
"""Layout plots of the drawn blocks"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "build" / "layout"
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

# Cell, image width and height in pixels
PLOTS = [("refcore", 1000, 540), ("ea", 700, 1000), ("pass", 600, 1000), ("comparator", 620, 1000),
         ("por", 460, 1000), ("efuse", 820, 1000), ("fuse_links", 660, 200)]

# Show the layers that carry the drawing, leave markers and labels out
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (86, 20), (89, 44)}


def plot(cell, width, height):
    gds = LAYOUT / f"{cell}.gds"
    out = ROOT / "doc" / f"{cell}.png"
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), str(PROPERTIES), True)
    view.max_hier()

    # Hide everything but the main layers
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        source = (node.source_layer, node.source_datatype)
        node.visible = source in SHOWN
        layer.next()

    view.zoom_fit()
    view.save_image(str(out), width, height)
    print(f"layout_plot: wrote {out.relative_to(ROOT)} from {gds.relative_to(ROOT)}")


def main():
    paths = [LAYOUT / f"{cell}.gds" for cell, _, _ in PLOTS] + [PROPERTIES]
    for path in paths:
        if not path.is_file():
            sys.exit(f"layout_plot: {path} is missing; run 'make layout' first")
    for cell, width, height in PLOTS:
        plot(cell, width, height)


if __name__ == "__main__":
    main()
