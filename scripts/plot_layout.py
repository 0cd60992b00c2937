#!/usr/bin/env python3
"""Resonator core layout plot."""
import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/bunif_res.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/bunif_res_layout.png"

# Load the layout with the kit's layer colours
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()

# Hide the marker and implant layers, which cover the devices
hidden = {"EXTBlock", "SalBlock", "pSD", "nSD", "RES", "HeatRes", "NWell", "Substrate", "TEXT"}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    if any(properties.source.startswith(name) or properties.name.startswith(name) for name in hidden):
        properties.visible = False
    layer.next()

print(f"writing {png}")
view.save_image(png, 900, 1200)
print(f"{png}: {os.path.getsize(png) // 1024} kB")
