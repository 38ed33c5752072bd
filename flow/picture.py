#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# picture.py   PNG of the routed pll_ctrl from the flow's GDS
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS  = ROOT / "build" / "flow" / "results" / "asap7" / "pll_ctrl" / "base" / "6_final.gds"

# Routing layers M2 to M7 and the boundary, on black. Fins, gates and M1
# inside the cells would hide the routing at this size.
COLOURS = {
    "20/0":  0x3f6fd8,
    "30/0":  0xd84a3f,
    "40/0":  0x3fbf5a,
    "50/0":  0xd8c23f,
    "60/0":  0xb04fd8,
    "70/0":  0x3fc8d8,
    "100/0": 0x808080,
}


def main():
    parser = argparse.ArgumentParser(description="Render the routed pll_ctrl to a PNG.")
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "pll_ctrl_layout.png")
    parser.add_argument("--size", type=int, default=640, help="width and height in pixels")
    arguments = parser.parse_args()

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        print("picture: FLOW_HOME is not set")
        return 1
    properties = Path(flow_home) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    for path in (arguments.gds, properties):
        if not path.exists():
            print(f"picture: {path} is missing")
            return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(arguments.gds), True)
    view.load_layer_props(str(properties))
    for layer in view.each_layer():
        colour = COLOURS.get(f"{layer.source_layer}/{layer.source_datatype}")
        layer.visible = colour is not None
        if colour is not None:
            layer.fill_color  = colour
            layer.frame_color = colour
            layer.dither_pattern = 1 if colour == COLOURS["100/0"] else 0
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(arguments.out), arguments.size, arguments.size)
    print(f"picture: {arguments.out} ({arguments.out.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
