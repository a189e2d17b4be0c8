# Renders build/layout/core.gds to a PNG: klayout -zz -r layout/picture.py -rd gds=IN -rd png=OUT
import pya

gds = globals().get("gds", "build/layout/core.gds")
png = globals().get("png", "doc/core_layout.png")
width = int(globals().get("width", "1600"))

view = pya.LayoutView()
view.load_layout(gds, True)
view.max_hier()

# Layers in drawing order, GDS layer/datatype and colour
layers = [
    ("NWell", 31, 0, 0x80c080), ("Activ", 1, 0, 0x40a040), ("GatPoly", 5, 0, 0xd04040),
    ("ThickGateOx", 44, 0, 0xe0c000), ("Metal1", 8, 0, 0x4060ff), ("Metal2", 10, 0, 0xb040d0),
    ("Metal3", 30, 0, 0x20b0b0), ("Metal4", 50, 0, 0xf08020),
]
view.clear_layers()
for name, layer, datatype, colour in layers:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 1 if name in ("NWell", "ThickGateOx") else 5
    props.transparent = True
    view.insert_layer(view.end_layers(), props)

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
box = view.active_cellview().layout().top_cell().dbbox()
height = int(width * box.height() / box.width()) + 1
view.zoom_box(box)
view.save_image(png, width, height)
