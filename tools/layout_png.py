# Render a GDS layout to a PNG: klayout -zz -r tools/layout_png.py -rd gds=IN -rd png=OUT [-rd width=PIXELS]
import pya

# layer, datatype, colour, dither pattern (0 solid, 1 hollow, 2 and 3 dotted, 5 and 9 hatched)
layers = [
    (64, 20, "#d8e0ff", 0),
    (65, 20, "#30a030", 0),
    (65, 44, "#60c060", 0),
    (66, 20, "#d03030", 0),
    (68, 20, "#3050d0", 3),
    (69, 20, "#c040c0", 2),
    (70, 20, "#109090", 5),
    (89, 44, "#c09000", 9),
    (71, 20, "#e07000", 2),
]

width = int(globals().get("width", "1200"))
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
layout = view.cellview(index).layout()
view.clear_layers()
for layer, datatype, colour, dither in layers:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = int(colour[1:], 16)
    props.frame_color = int(colour[1:], 16)
    props.dither_pattern = dither
    props.width = 1
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
box = layout.top_cell().dbbox()
view.save_image(png, width, max(1, round(width * box.height() / box.width())))
