# =============================================================================
# plot.py  PNG picture of the drawn BAMIR core
# =============================================================================
import os

import pya

GDS    = "build/gds/bamir_core.gds"
PNG    = "build/gds/bamir_core.png"
PIXELS = 900
COLOURS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS)
view.load_layer_props(COLOURS)
view.max_hier()
view.zoom_fit()
view.save_image(PNG, PIXELS, PIXELS)
