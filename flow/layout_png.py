# ==============================================================================
# layout_png.py   PNG snapshot of the routed cal_logic
# ==============================================================================

import os
import klayout.lay as lay

gds   = os.environ.get("FLOW_GDS", "build/flow/orfs/results/ihp-sg13g2/cal_logic/base/6_final.gds")
png   = os.environ.get("FLOW_PNG", "build/flow/cal_logic_layout.png")
props = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
size  = 520

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(props)
view.max_hier()
view.zoom_fit()

# the power ring and stripes on the top metals hide the cells, so draw them
# as outlines only
for layer in view.each_layer():
    if layer.source_layer in (126, 134):
        layer.dither_pattern = 1

view.save_image(png, size, size)
