# ============================================================================
# plot.py - picture of a drawn cell for the datasheet
# ============================================================================
# Run as: klayout -zz -r layout/plot.py -rd gds=GDS -rd cell=CELL -rd png=PNG

import os

import pya

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH  = int(globals().get("width", "1600"))
HEIGHT = int(globals().get("height", "1200"))

view = pya.LayoutView()
view.load_layout(gds)
view.load_layer_props(LAYER_PROPERTIES)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.active_cellview().cell_name = cell
view.max_hier()
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)
