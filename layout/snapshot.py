import os
import sys

import klayout.lay as lay

gds, png, width = sys.argv[1], sys.argv[2], int(sys.argv[3])
view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("text-visible", "false")

# Plates and their vias hidden, MIM outlines kept, so the row and the tap routing under them show
hidden = {(67, 0), (125, 0), (126, 0), (129, 0)}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False
    layer.next()
box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
height = round(width * box.height() / box.width())
view.resize(width, height)
view.zoom_box(box)
view.save_image(png, width, height)
