# =============================================================================
# picture.py  PNG of a drawn cell, for the README
# =============================================================================
# klayout -zz -r layout/picture.py -rd gds=build/layout/ilosa_int1.gds -rd png=doc/int1_layout.png

import os

import pya

gds = globals().get("gds")
png = globals().get("png")
if not gds or not png:
    raise SystemExit("picture.py needs -rd gds=FILE -rd png=FILE")
if not os.path.isfile(gds):
    raise SystemExit(f"picture.py: no layout {gds}")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                   "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 1000, 560)
