# Render a GDS layout to a PNG: klayout -zz -r tools/layout_png.py -rd gds=IN -rd png=OUT [-rd width=PIXELS]
import pya

layers = [
    ((64, 20), "#4060ff", 0.15, "nwell"),
    ((65, 20), "#20a020", 0.5, "diff"),
    ((65, 44), "#208020", 0.5, "tap"),
    ((66, 20), "#d02020", 0.6, "poly"),
    ((67, 20), "#a0a0a0", 0.35, "li1"),
    ((68, 20), "#3050d0", 0.45, "met1"),
    ((69, 20), "#c050c0", 0.45, "met2"),
    ((70, 20), "#20b0b0", 0.45, "met3"),
    ((89, 44), "#e0c020", 0.35, "capm"),
    ((71, 20), "#e08020", 0.35, "met4"),
]

width = int(globals().get("width", "1400"))
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
layout = view.cellview(index).layout()
view.clear_layers()
for (layer, datatype), colour, opacity, name in layers:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = int(colour[1:], 16)
    props.frame_color = int(colour[1:], 16)
    props.dither_pattern = 0
    props.transparent = True
    props.width = 0
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
box = layout.top_cell().dbbox()
height = max(1, int(width * box.height() / box.width()))
view.save_image(png, width, height)
