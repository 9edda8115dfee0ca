# Generates doc/layout_clip_module.png and doc/layout_weight_dac.png from build/layout/*.gds
import os
import pya

LYP = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

for cell, pixels_per_um in [("clip_module", 14), ("weight_dac", 8)]:
    view = pya.LayoutView()
    view.load_layout(f"build/layout/{cell}.gds", True)
    view.load_layer_props(LYP)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
    view.zoom_box(box)
    view.save_image(f"doc/layout_{cell}.png", int(box.width() * pixels_per_um),
                    int(box.height() * pixels_per_um))
