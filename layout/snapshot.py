import pya

# LAYERS SHOWN
# Implants, markers and pin purposes only blur a picture this small, so the view has its own few layers.
STYLE = [
    ("NWell", 31, 0, 0xc8e6c9, 0),
    ("Activ", 1, 0, 0x2e7d32, 1),
    ("GatPoly", 5, 0, 0xc62828, 1),
    ("rppd and rsil bodies", 128, 0, 0x8d6e63, 1),
    ("Metal1", 8, 0, 0x1565c0, 2),
    ("Metal2", 10, 0, 0x6a1b9a, 1),
    ("Metal3", 30, 0, 0xef6c00, 1),
    ("Metal4", 50, 0, 0x00838f, 1),
    ("Metal5", 67, 0, 0x9e9d24, 2),
    ("MIM", 36, 0, 0x37474f, 3),
    ("TopMetal1", 126, 0, 0xad1457, 2),
]

view = pya.LayoutView()
view.load_layout(gds)  # noqa: F821 (given by -rd)
view.max_hier()
view.clear_layers()
for name, layer, datatype, colour, dither in STYLE:
    properties = pya.LayerPropertiesNode()
    properties.name = name
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = properties.frame_color = colour
    properties.dither_pattern = dither
    view.insert_layer(view.end_layers(), properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
box = view.active_cellview().cell.dbbox().enlarged(2, 2)
view.zoom_box(box)
width = int(width_px)  # noqa: F821
view.save_image(png, width, max(1, int(width * box.height() / box.width())))  # noqa: F821
