#!/usr/bin/env python3
import os
import sys

import klayout.lay as lay

# LAYERS SHOWN
# Wells, diffusion, poly and the first three metals; contacts and implants are left out to keep
# the picture readable at this size.
SHOWN = {(64, 18), (64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
         (75, 20), (81, 4)}


def render(source, image, shown, width, height, texts):
    if not os.path.isfile(source):
        sys.exit(f"render: no {source}")
    view = lay.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in shown
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true" if texts else "false")
    view.zoom_fit()
    view.save_image(image, width, height)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: render.py LAYOUT.gds IMAGE.png")
    render(sys.argv[1], sys.argv[2], SHOWN, 900, 1300, texts=True)


if __name__ == "__main__":
    main()
