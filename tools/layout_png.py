# ----------------------------------------------------------------------------
# layout_png.py  Picture of a drawn cell for the datasheet
# ----------------------------------------------------------------------------

# Run by KLayout: klayout -zz -r tools/layout_png.py with GDS, PNG and LYP set.

import os

import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(os.environ["GDS"], 0)
view.load_layer_props(os.environ["LYP"])
view.max_hier()
view.zoom_fit()
view.save_image(os.environ["PNG"], 900, 600)
