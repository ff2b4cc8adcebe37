#!/usr/bin/env python3
# Run with $PYTHON_EXE, which has the klayout module.

import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

# Wells, implants and markers hide the devices at this scale
HIDDEN = {(64, 20), (93, 44), (94, 20), (95, 20), (79, 20), (66, 13), (71, 13), (235, 4)}


def main():
    parser = argparse.ArgumentParser(description="PNG of a layout")
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds" / "vco.gds"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "vco_layout.png"))
    parser.add_argument("--width", type=int, default=600)
    options = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(options.gds, True)
    if PROPERTIES.exists():
        view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    for node in view.each_layer():
        if (node.source_layer, node.source_datatype) in HIDDEN:
            node.visible = False
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = int(options.width * box.height() / box.width())
    view.save_image(options.out, options.width, height)


if __name__ == "__main__":
    main()
