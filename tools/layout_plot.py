#!/usr/bin/env python3
# ------------------------------------------------------------------
# layout_plot.py : picture of the drawn fine section
# ------------------------------------------------------------------

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LAYERS = PDK_ROOT / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

# drawing layers shown, GDS layer/datatype
SHOWN = {(64, 20), (65, 20), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)}


def plot(gds, out, width=1600):
    for path in (gds, LAYERS):
        if not path.is_file():
            sys.exit(f"layout_plot: {path} is missing")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()

    # only the layers that carry the circuit
    shown = 0
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        shown += node.visible
        layer.next()
    if shown == 0:
        sys.exit("layout_plot: no drawing layer matched the layer properties")

    cell = view.active_cellview().layout().top_cell()
    box = cell.dbbox()
    if box.empty():
        sys.exit(f"layout_plot: {gds} holds an empty cell")
    height = max(1, int(round(width * box.height() / box.width())))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_box(box.enlarged(0.3, 0.3))
    view.save_image(str(out), width, height)
    print(f"layout_plot: {out} from {gds}, {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "mag" / "fine_delay.gds"
    out = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc" / "fine_delay_layout.png"
    plot(gds, out)
