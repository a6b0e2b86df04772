import sys

import klayout.lay as lay

gds, layers, png, width = sys.argv[1], sys.argv[2], sys.argv[3], int(sys.argv[4])
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
index = view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
layout = view.cellview(index).layout()
box = layout.top_cell().dbbox()
height = round(width * box.height() / box.width())
view.resize(width, height)
view.zoom_box(box)
view.save_image(png, width, height)
