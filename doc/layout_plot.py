#!/usr/bin/env python3
"""Reference core layout plot"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "refcore.gds"
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
OUT = ROOT / "doc" / "refcore.png"

# Show the layers that carry the drawing, leave markers and labels out
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (86, 20)}


def main():
    for path in (GDS, PROPERTIES):
        if not path.is_file():
            sys.exit(f"layout_plot: {path} is missing; run 'make layout' first")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(GDS), str(PROPERTIES), True)
    view.max_hier()

    # Hide everything but the main layers
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        source = (node.source_layer, node.source_datatype)
        node.visible = source in SHOWN
        layer.next()

    view.zoom_fit()
    view.save_image(str(OUT), 1000, 540)
    print(f"layout_plot: wrote {OUT.relative_to(ROOT)} from {GDS.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
