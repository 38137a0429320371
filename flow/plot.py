# Routed logic image

import pya

COLOURS = {20: 0x3060d0, 30: 0xd04040, 40: 0x30a050, 50: 0xe09020, 60: 0x8040b0, 70: 0x209090}

# Open the final GDS
view = pya.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Show the routing metals M2 to M7 alone, because the cells' own layers hide the wires
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    colour = COLOURS.get(node.source_layer) if node.source_datatype == 0 else None
    node.visible = colour is not None
    if colour is not None:
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 0
        node.width = 0
    iterator.next()

view.zoom_fit()
view.save_image_with_options(png, 500, 500, 0, 0, 0, pya.DBox(), False)
