import os
import pya

GDS = globals().get("gds", "build/gds/output_core.gds")
OUTPUT = globals().get("output", "doc/output_core.png")
LAYERS = [  # source, colour, stipple
    ("1/0", 0x30a030, 0), ("5/0", 0xd03030, 0), ("8/0", 0x3050e0, 5),
    ("10/0", 0xc0a000, 9), ("30/0", 0x9040c0, 13), ("50/0", 0x00a0a0, 17),
    ("67/0", 0xe07000, 21), ("33/0", 0x000000, 0),
]

view = pya.LayoutView()
view.load_layout(GDS, False)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
for source, colour, stipple in LAYERS:
    node = pya.LayerPropertiesNode()
    node.source = source
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = stipple
    view.insert_layer(view.end_layers(), node)

view.zoom_fit()
view.save_image_with_options(OUTPUT, 1400, 760, 0, 0, 0, pya.DBox(), False)
print(f"wrote {OUTPUT}")
