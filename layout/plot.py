import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1400

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, 0)
view.max_hier()

# drawing layers only, metals over devices
colours = {
    (64, 20): 0xc8c8ff, (65, 20): 0x30c030, (66, 20): 0xd03030, (66, 13): 0xff9000,
    (67, 20): 0xa050c0, (68, 20): 0x2050ff, (69, 20): 0xe0b000, (70, 20): 0x00b0b0,
    (71, 20): 0xc00080, (72, 20): 0x606060,
}
view.clear_layers()
cell = view.cellview(0)
for (layer, datatype), colour in colours.items():
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5 if layer >= 68 else 1
    view.insert_layer(view.end_layers(), props)

view.zoom_fit()
box = cell.layout().top_cell().bbox()
height = int(width * box.height() / max(box.width(), 1)) + 1
view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)
