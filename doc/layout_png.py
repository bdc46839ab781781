"""Draws doc/layout.png from the core's GDS with KLayout's own layer colours."""

import os
import sys

import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ota_cmfb.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/layout.png"
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

if not os.path.exists(GDS):
    raise SystemExit(f"layout_png: {GDS} is missing: run `make layout` first")

view = lay.LayoutView()
view.load_layout(GDS)
if os.path.exists(LAYER_PROPERTIES):
    view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(PNG, 1000, 640)
print(f"wrote {PNG}")
