# ==============================================================================
# render.py   PNG snapshot of a GDS with the kit layer colours
# ==============================================================================

import os
import klayout.lay as lay

gds    = os.environ.get("LAYOUT_GDS", "build/layout/gated_core.gds")
png    = os.environ.get("LAYOUT_PNG", "doc/gated_core_layout.png")
props  = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
width  = int(os.environ.get("LAYOUT_WIDTH", "1400"))
height = int(os.environ.get("LAYOUT_HEIGHT", "560"))

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(props)
view.max_hier()
view.zoom_fit()

# wide plates hide the devices, so draw metal5 and up as outlines only
for layer in view.each_layer():
    if layer.source_layer in (67, 126, 129, 36, 125, 134):
        layer.dither_pattern = 1

view.save_image(png, width, height)
