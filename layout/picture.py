import os
from pathlib import Path

import pya

ROOT = Path(os.environ.get("SAMLUX_ROOT", os.getcwd()))
SOURCE = ROOT / "build/gds/samlux_core.gds"
PICTURE = ROOT / os.environ.get("SAMLUX_PNG", "doc/layout.png")
LAYER_PROPERTIES = Path(os.environ["KLAYOUT_PATH"]) / "tech/sg13g2.lyp"

# drawing layers only; the kit's text, pin and marker layers clutter a small picture
SHOWN = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (128, 0)}

view = pya.LayoutView()
view.load_layout(str(SOURCE), True)
view.load_layer_props(str(LAYER_PROPERTIES))
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(str(PICTURE), 640, 900)
print(f"wrote {PICTURE}")
