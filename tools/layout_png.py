"""Writes a PNG of the drawn core: klayout -zz -r tools/layout_png.py

Reads build/gds/hyaquad_core.gds (make layout) and writes doc/hyaquad_core.png
with the kit's layer colours. Set HYAQUAD_GDS and HYAQUAD_PNG to change the
paths.
"""
import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.environ.get("HYAQUAD_GDS", os.path.join(ROOT, "build", "gds", "hyaquad_core.gds"))
PNG = os.environ.get("HYAQUAD_PNG", os.path.join(ROOT, "doc", "hyaquad_core.png"))
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS)
if os.path.exists(PROPERTIES):
    view.load_layer_props(PROPERTIES)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 1200, 560)
print(f"wrote {PNG}")
