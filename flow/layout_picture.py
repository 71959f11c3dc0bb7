"""Picture of the routed logic from the flow's GDS: flow/layout_picture.py GDS PNG [PIXELS]"""

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    gds, png = sys.argv[1], sys.argv[2]
    pixels = int(sys.argv[3]) if len(sys.argv) > 3 else 800
    properties = os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms/asap7/KLayout/asap7.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    # fill and the cells' own layers hide the wires at this size
    for layer in view.each_layer():
        name = layer.source.split("@")[0].split(" ")[0]
        if not any(name.startswith(metal) for metal in ("M4", "M5", "M6", "M7", "V4", "V5", "V6")):
            layer.visible = False
    view.save_image(png, pixels, pixels)


if __name__ == "__main__":
    main()
