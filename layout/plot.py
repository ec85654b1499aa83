"""PNG of a drawn cell with the kit's layer colours: klayout -zz -r layout/plot.py -rd gds=... -rd png=..."""
import os

import pya

gds = gds  # noqa: F821, set by klayout -rd
png = png  # noqa: F821
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(png, 600, 800)
