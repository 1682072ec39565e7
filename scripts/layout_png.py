import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/lna_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/img/lna_core_layout.png"
width = 800

# SKY130 GDS layers and their colours
LAYERS = [
    ((64, 20), 0xb0c8f0, 0, "nwell"),
    ((65, 20), 0x40a040, 0, "diff"),
    ((66, 20), 0xd03030, 0, "poly"),
    ((67, 20), 0x9060c0, 9, "li1"),
    ((68, 20), 0x2060e0, 5, "met1"),
    ((69, 20), 0xd040c0, 9, "met2"),
    ((70, 20), 0x10a0a0, 5, "met3"),
    ((71, 20), 0xe09010, 9, "met4"),
    ((89, 44), 0x606060, 1, "capm"),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, False)
view.clear_layers()
for (layer, datatype), colour, pattern, name in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = pattern
    view.insert_layer(view.end_layers(), props)
view.max_hier()

box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
height = int(width * box.height() / box.width())
view.zoom_box(box)
view.save_image(png, width, height)
