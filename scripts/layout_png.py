# Layout picture for the datasheet
# KLayout draws the picture and is scripted in Python, so this one script is not Tcl.
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
tech = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech")

# load the layout with the kit's colours
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(tech, "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()

# write a small picture
view.save_image(png, 1200, 700)
print(f"layout_png: {png}")
