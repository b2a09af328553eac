# Picture of the drawn core from the built GDS, for doc/core.png
import sys

import klayout.db as db
import klayout.lay as lay

source, target = sys.argv[1], sys.argv[2]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(source, True)
view.max_hier()

# layer colours: wells, diffusion, poly, local interconnect and the four metals
colours = {
    (64, 20): ("#c8e6c9", 1),
    (65, 20): ("#4caf50", 0),
    (66, 20): ("#e53935", 0),
    (67, 20): ("#8e24aa", 0),
    (68, 20): ("#1e88e5", 0),
    (69, 20): ("#fb8c00", 0),
    (70, 20): ("#00897b", 0),
    (71, 20): ("#6d4c41", 0),
    (89, 44): ("#9e9e9e", 1),
}
view.clear_layers()
layout = view.cellview(index).layout()
for info in layout.layer_infos():
    key = (info.layer, info.datatype)
    if key not in colours:
        continue
    colour, pattern = colours[key]
    node = lay.LayerProperties()
    node.source = f"{info.layer}/{info.datatype}@1"
    node.fill_color = int(colour[1:], 16)
    node.frame_color = int(colour[1:], 16)
    node.dither_pattern = 1 if pattern else 5
    view.insert_layer(view.end_layers(), node)

view.zoom_fit()
box = layout.top_cell().dbbox()
height = 900
width = max(200, int(height * box.width() / box.height()))
view.save_image_with_options(target, width, height, 0, 0, 0, box, False)
