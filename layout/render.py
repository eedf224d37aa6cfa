# renders a GDS to a small PNG with the kit's layer colours:
# $PYTHON_EXE layout/render.py build/layout/int1_core.gds doc/int1_core_layout.png
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1:3]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.save_image(png, 900, 700)
