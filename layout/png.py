# doc/layout_CELL.png from build/layout/CELL.gds (make png)
import os

import pya

LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (31, 0), (14, 0), (128, 0), (19, 0)}
WIDTH = 900

for cell in globals().get("cells", "ltc_source htc_source clip_module weight_dac").split():
    view = pya.LayoutView()
    view.load_layout(f"build/layout/{cell}.gds", LYP, False)
    view.max_hier()
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layer.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(2, 2)
    height = int(WIDTH * box.height() / box.width())
    view.save_image_with_options(f"doc/layout_{cell}.png", WIDTH, height, 0, 1, 0, box, False)
    print(f"wrote doc/layout_{cell}.png")
