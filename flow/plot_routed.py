# Picture of the routed dq_top from the flow's GDS, for doc/plots/flow_routed.png.
# klayout -zz -r flow/plot_routed.py -rd gds=<6_final.gds> -rd png=doc/plots/flow_routed.png
import os

import pya

platform = os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms", "asap7", "KLayout")
size = int(globals().get("size", "700"))

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(platform, "asap7.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, size, size)
