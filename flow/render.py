#!/usr/bin/env python3
import os
import sys

import klayout.lay as lay

# LAYERS SHOWN
# Local interconnect and the five metals. Wells, diffusion, poly, contacts and vias are left out,
# because at this size they only blur the routing.
SHOWN = {(67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}
SIZE = 600


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: render.py LAYOUT.gds IMAGE.png")
    source, image = sys.argv[1:]
    if not os.path.isfile(source):
        sys.exit(f"render: no {source}")
    view = lay.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(image, SIZE, SIZE)


if __name__ == "__main__":
    main()
