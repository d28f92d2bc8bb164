"""Plots a GDS as a PNG with the kit's layer colours: python3 layout/plot_layout.py IN.gds OUT.png"""
import os
import sys

import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(sys.argv[1], True)
view.load_layer_props(os.path.join(os.environ['PDK_ROOT'], 'sky130A/libs.tech/klayout/tech/sky130A.lyp'))
view.max_hier()
for layer in view.each_layer():
    if layer.source_layer == 67 and layer.source_datatype == 5:  # the kit pnp's own labels
        layer.visible = False
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'true')
view.zoom_fit()
view.save_image(sys.argv[2], 1200, 640)
