# Picture of the drawn core3
# klayout -zz -r layout/plot_core3.py -rd gds=build/layout/core3.gds -rd png=doc/plots/core3.png

import pya

gds = globals().get("gds", "build/layout/core3.gds")
png = globals().get("png", "doc/plots/core3.png")

# layer, colour, stipple: the wells, diffusion, poly and metals that show the floorplan
LAYERS = [
    ((64, 20), 0xd8d8d8, 0),
    ((65, 20), 0x30a030, 0),
    ((65, 44), 0x70d070, 0),
    ((66, 20), 0xd03030, 0),
    ((67, 20), 0x9090ff, 2),
    ((68, 20), 0x2060ff, 5),
    ((69, 20), 0xff40ff, 9),
    ((70, 20), 0x00b0b0, 13),
    ((89, 44), 0xa06000, 3),
    ((71, 20), 0xd0a000, 14),
]

view = pya.LayoutView()
view.load_layout(gds, 0)
cellview = view.cellview(0)

# Turned on its side, array on the left, so the picture reads like a page.
layout = cellview.layout()
core = cellview.cell
turned = layout.create_cell("core3_turned")
turned.insert(pya.CellInstArray(core.cell_index(), pya.Trans(pya.Trans.R90)))
cellview.cell = turned
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.clear_layers()
for (layer, datatype), colour, stipple in LAYERS:
    index = layout.find_layer(layer, datatype)
    if index is None:
        continue
    properties = pya.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = stipple
    properties.transparent = True
    view.insert_layer(view.end_layers(), properties)

view.max_hier()
view.zoom_fit()

box = turned.dbbox()
width = 1600
height = int(width * box.height() / box.width()) + 20
view.save_image_with_options(png, width, height, 0, 2, 0, pya.DBox(), False)
print(f"{png}: {width} x {height} px of {box.width():.1f} x {box.height():.1f} um")
