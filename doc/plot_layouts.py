"""Generates doc/figures/virlo_oa_layout.png and virlo_amp2_layout.png from the GDS that make layout writes."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
CELLS = ["virlo_oa", "virlo_amp2"]


def render(cell, width=900):
    gds = ROOT / "build/layout" / f"{cell}.gds"
    if not gds.exists():
        raise SystemExit(f"no layout {gds}; run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width())
    target = ROOT / "doc/figures" / f"{cell}_layout.png"
    view.save_image(str(target), width, height)
    print(f"wrote {target.relative_to(ROOT)}")


if __name__ == "__main__":
    for name in sys.argv[1:] or CELLS:
        render(name)
