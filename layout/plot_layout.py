"""Draws doc/layout.png from the segment's GDS (make layout first): python3 layout/plot_layout.py [GDS] [PNG]."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# drawn layers shown, as GDS layer/datatype
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (66, 44), (67, 44), (68, 44),
         (69, 44), (70, 44), (94, 20), (95, 20), (89, 44), (93, 44), (64, 5), (67, 5), (68, 5), (69, 5)}


def main(argv):
    gds = Path(argv[1]) if len(argv) > 1 else ROOT / "build/gds/seg.gds"
    out = Path(argv[2]) if len(argv) > 2 else ROOT / "doc/layout.png"
    if not gds.is_file():
        print(f"no layout at {gds}; run make layout first", file=sys.stderr)
        return 1
    if not LAYER_PROPERTIES.is_file():
        print(f"no layer properties at {LAYER_PROPERTIES}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    layout = view.cellview(0).layout()
    for layer in view.each_layer():
        info = layout.get_info(layer.layer_index()) if layer.layer_index() >= 0 else None
        layer.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.zoom_fit()

    box = view.cellview(0).cell.dbbox()
    width = 900
    height = max(200, round(width * box.height() / box.width()))
    view.save_image_with_options(str(out), width, height, 0, 0, 0, db.DBox(), False)
    print(f"{out}: {box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
