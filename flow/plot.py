# Routed logic image

import pya

# Open the final GDS with the default layer colours
view = pya.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Show the routing metals alone, because the cells' own layers hide the wires
for layer in view.each_layer():
    layer.visible = layer.source_layer in (19, 20, 30, 40, 50, 60, 70, 80, 90)

view.zoom_fit()
view.save_image_with_options(png, 640, 640, 0, 0, 0, pya.DBox(), True)
