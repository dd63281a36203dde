# klayout -zz -r layout/plot.py -rd gds=build/layout/array.gds -rd png=doc/array_layout.png
import pya

LAYERS = [
    # layer, datatype, colour, dither
    (64, 20, 0x80c080, 2),   # nwell
    (65, 20, 0x40a040, 0),   # diff
    (66, 20, 0xd04040, 0),   # poly
    (67, 20, 0x8080ff, 5),   # li
    (68, 20, 0x3060d0, 9),   # met1
    (69, 20, 0xd09030, 9),   # met2
    (70, 20, 0xa040c0, 9),   # met3
]

view = pya.LayoutView()
view.load_layout(gds, 0)
view.clear_layers()
for layer, datatype, colour, dither in LAYERS:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = dither
    view.insert_layer(view.end_layers(), node)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 1600, 400)
