import os
import tempfile
from pathlib import Path

import pya

ROOT = Path(os.environ.get("SAMLUX_ROOT", os.getcwd()))
LEAVES = ["samlux_core", "samlux_output", "bias"]
PICTURE = ROOT / os.environ.get("SAMLUX_PNG", "doc/layout.png")
LAYER_PROPERTIES = Path(os.environ["KLAYOUT_PATH"]) / "tech/sg13g2.lyp"
GAP = 15.0

# drawing layers only; the kit's text, pin and marker layers clutter a small picture
SHOWN = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (128, 0)}

# the drawn leaves side by side, bottoms aligned, each copied whole into one picture
picture = pya.Layout()
picture.dbu = 0.001
top = picture.create_cell("samlux_leaves")
x = 0.0
for name in LEAVES:
    source = pya.Layout()
    source.read(str(ROOT / f"build/gds/{name}.gds"))
    leaf = source.cell(name)
    if leaf is None:
        raise SystemExit(f"build/gds/{name}.gds holds no cell {name}")
    holder = picture.create_cell(f"{name}_copy")
    holder.copy_tree(leaf)
    box = holder.dbbox()
    top.insert(pya.DCellInstArray(holder.cell_index(), pya.DTrans(pya.DVector(x - box.left, -box.bottom))))
    x += box.width() + GAP

with tempfile.TemporaryDirectory() as folder:
    combined = str(Path(folder) / "leaves.gds")
    picture.write(combined)
    view = pya.LayoutView()
    view.load_layout(combined, True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(str(PICTURE), 900, 720)
print(f"wrote {PICTURE}")
