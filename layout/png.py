# ==============================================================================
# png.py   picture of the drawn core for the documentation
# ==============================================================================
# Run as: klayout -zz -rd gds=GDS -rd png=PNG -r layout/png.py

import os

import pya

TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech")
WIDTH = 1000
HEIGHT = 800

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(TECH, "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)
