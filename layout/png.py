import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

# LAYERS DRAWN, BOTTOM UP
colours = {
    (31, 0): 0xd8d800,  # NWell
    (1, 0): 0x00b000,  # Activ
    (5, 0): 0xd00000,  # GatPoly
    (8, 0): 0x2040ff,  # Metal1
    (10, 0): 0xd000d0,  # Metal2
    (30, 0): 0x00a0a0,  # Metal3
    (50, 0): 0xa06000,  # Metal4
    (67, 0): 0x909000,  # Metal5
    (36, 0): 0xffb0b0,  # MIM
    (126, 0): 0xffc060,  # TopMetal1
    (134, 0): 0x0000a0,  # TopMetal2
}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.max_hier()
view.clear_layers()
for (number, purpose), colour in colours.items():
    node = lay.LayerPropertiesNode()
    node.source = f"{number}/{purpose}@1"
    node.fill_color = node.frame_color = colour
    node.dither_pattern = 5
    view.insert_layer(view.end_layers(), node)
view.zoom_fit()
view.save_image(png, 900, 1000)
