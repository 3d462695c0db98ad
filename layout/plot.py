# core layout picture
import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/core.gds"
PNG = "doc/core_layout.png"
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# layers shown: active, poly, metals, top metals, MIM and the emitter window
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0), (33, 0), (128, 0), (36, 0)}

if not os.path.exists(GDS):
    sys.exit(f"{GDS} is missing: run make layout")

# render the whole cell
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(GDS, True)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.zoom_fit()

os.makedirs(os.path.dirname(PNG), exist_ok=True)
view.save_image(PNG, 700, 900)
layout = view.cellview(0).layout()
box = layout.top_cell().dbbox()
print(f"wrote {PNG}: core {box.width():.1f} x {box.height():.1f} um")
