"""Render the drawn ring (build/layout/lt_ring.gds, from layout/ring.py) to doc/plots/layout_ring.png.

    python3 doc/plots/layout_plot.py [GDS [PNG]]

doc/datasheet.py calls it on the layout of the ring's sign-off run.
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent.parent
GDS = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "layout" / "lt_ring.gds"
LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
PNG = Path(sys.argv[2]) if len(sys.argv) > 2 else Path(__file__).resolve().parent / "layout_ring.png"

# the layers worth seeing at this scale
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (86, 20)}

view = lay.LayoutView()
view.load_layout(str(GDS), True)
view.load_layer_props(str(LYP))
for layer in view.each_layer():
    source = layer.source
    layer.visible = any(f"{number}/{datatype}@" in source for number, datatype in SHOWN)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.save_image(str(PNG), 1600, 440)
print(f"layout_plot.py: wrote {PNG}")
