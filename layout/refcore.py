#!/usr/bin/env python3
"""Reference core layout"""

import importlib
import sys
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import comparator  # noqa: E402
import ea  # noqa: E402
import efuse  # noqa: E402
import fuse_links  # noqa: E402
import ladder  # noqa: E402
import por  # noqa: E402
import ref  # noqa: E402
from devices import write_leaf  # noqa: E402

# The module name is a Python keyword, so it cannot be imported by a statement
pass_device = importlib.import_module("pass")

OUT = Path(sys.argv[1]) if len(sys.argv) > 1 else HERE.parent / "build" / "layout"
GAP = 5.0


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def main():
    OUT.mkdir(parents=True, exist_ok=True)

    # Draw each leaf on its own
    for module in (ref, ladder, ea, pass_device, comparator, por, efuse, fuse_links):
        _, cell = write_leaf(module.draw, str(OUT))
        if module is fuse_links:
            heads, fewest, worst = fuse_links.write_heads(cell, OUT)
            print(f"refcore: wrote {heads} ({fewest} contacts in the smallest head, {worst:.1f} ohm in the worst)")

    # Stack the ladder under the reference for the area and the plot
    layout = new_layout()
    top = layout.create_cell("refcore")
    bottom = 0.0
    for name in ("ladder", "ref"):
        layout.read(str(OUT / f"{name}.gds"))
        cell = layout.cell(name)
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(-box.left, bottom - box.bottom)))
        bottom += box.height() + GAP
    path = OUT / "refcore.gds"
    layout.write(str(path))
    box = top.dbbox()
    print(f"refcore: wrote {path} ({box.width():.1f} x {box.height():.1f} um, {box.area() * 1e-6:.4f} mm2 bounding box)")


if __name__ == "__main__":
    main()
