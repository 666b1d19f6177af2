import os

import pya

PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
# Fill, marker and implant layers hide the devices at this size.
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (31, 0), (36, 0), (128, 0)}

view = pya.LayoutView()
# klayout -rd cell=NAME sets cell.
view.load_layout(f"build/layout/{cell}.gds", True)
view.load_layer_props(PROPERTIES)
view.max_hier()
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
box = view.active_cellview().cell.dbbox()
view.zoom_box(box)
view.save_image(f"doc/{cell}.png", round(800 * box.width() / box.height()), 800)
