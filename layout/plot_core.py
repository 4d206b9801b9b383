# Drawn cell picture

import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 900

# Layers shown, by GDS layer and datatype, with their fill colours
shown = {
    (64, 20): ("n-well", 0xd0e8d0),
    (65, 20): ("diffusion", 0x3cb043),
    (66, 20): ("poly", 0xd04040),
    (67, 20): ("li", 0x9a7fd1),
    (68, 20): ("metal 1", 0x3060d0),
    (69, 20): ("metal 2", 0xd070d0),
    (70, 20): ("metal 3", 0x40b0c0),
    (71, 20): ("metal 4", 0xe0a030),
    (89, 44): ("mim", 0x806040),
}

# Load the layout and give each layer a flat, half-transparent colour
view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.clear_layers()
layout = view.active_cellview().layout()
for index in layout.layer_indexes():
    info = layout.get_info(index)
    if (info.layer, info.datatype) not in shown:
        continue
    name, colour = shown[(info.layer, info.datatype)]
    props = lay.LayerPropertiesNode()
    props.source = f"{info.layer}/{info.datatype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 0
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()

# Write the picture
box = view.active_cellview().cell.dbbox()
height = max(200, int(width * box.height() / box.width()))
view.save_image_with_options(png, width, height, 0, 1, 0, db.DBox(), False)
print(f"plot: {png} written, {width} x {height} pixels, cell {box.width():.1f} x {box.height():.1f} um")
