"""Small PNG of a GDS with the kit's layer colours: render.py GDS PNG [width_px]."""
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 900
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
SHOWN = {"64/20", "65/20", "65/44", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20", "89/44", "125/44"}

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
it = view.begin_layers()
while not it.at_end():
    p = it.current()
    p.visible = p.source_layer >= 0 and f"{p.source_layer}/{p.source_datatype}" in SHOWN
    it.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
box = view.cellview(0).cell.dbbox()
view.zoom_box(box.enlarged(0.5, 0.5))
height = int(width * (box.height() + 1) / (box.width() + 1))
view.save_image(png, width, height)
