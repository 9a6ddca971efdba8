#!/usr/bin/env python3
"""Layout picture of mdac1 for the documents."""

import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/mdac1.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/mdac1_layout.png"
if not os.path.exists(gds):
    sys.exit(f"{gds} is missing: run 'make layout' first")

# load the cell with the kit's layer colours
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()

# hide the implants and markers, which cover the metal
for layer in view.each_layer():
    if layer.source_layer in (64, 65, 66, 67, 68, 69, 70, 71, 72, 89):
        continue
    layer.visible = False

view.save_image(png, 1000, 560)
print(f"wrote {png}")
