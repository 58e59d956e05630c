import sys

import klayout.lay as lay

layout_path, layer_properties, image_path = sys.argv[1:4]

view = lay.LayoutView()
view.load_layout(layout_path, 0)
view.load_layer_props(layer_properties)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.save_image(image_path, 640, 640)
