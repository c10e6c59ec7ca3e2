#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# layout_png.py  picture of a drawn block from its GDS
# ---------------------------------------------------------------------------
"""Render build/layout/CELL.gds to doc/img/CELL_layout.png with the kit's KLayout colours.

Run with a Python that has the klayout module: $PYTHON_EXE tools/layout_png.py hb_start hb_pd
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH = 900


def render(cell):
    gds = ROOT / "build" / "layout" / f"{cell}.gds"
    if not gds.is_file():
        raise SystemExit(f"layout_png: no {gds}; run make layout first")
    if not LYP.is_file():
        raise SystemExit(f"layout_png: no layer properties {LYP}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LYP))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    layout = view.cellview(0).layout()
    top = layout.cell(cell)
    if top is None:
        raise SystemExit(f"layout_png: no cell {cell} in {gds}")
    box = top.dbbox()
    view.zoom_box(box.enlarged(1.0, 1.0))
    height = max(200, int(WIDTH * box.height() / box.width()))
    out = ROOT / "doc" / "img" / f"{cell}_layout.png"
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), WIDTH, height)
    print(f"wrote {out.relative_to(ROOT)} ({box.width():.2f} x {box.height():.2f} um)")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit("usage: layout_png.py CELL [CELL ...]")
    for name in sys.argv[1:]:
        render(name)
