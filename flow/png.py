"""png - the picture of the routed encoder in doc/encoder_layout.png (generated; do not edit the PNG).

    klayout -zz -rd gds=build/flow/results/ihp-sg13g2/silvern_encoder/base/6_final.gds \
        -rd png=doc/encoder_layout.png -r flow/png.py          (`make flow-png`, after `make flow`)

The whole die of the flow's GDS (cells, routing, the platform's power rings) in the kit's layer
colours (sg13g2.lyp), every level of the hierarchy shown.
"""
import os

import klayout.lay as lay

GDS = globals().get("gds", "build/flow/results/ihp-sg13g2/silvern_encoder/base/6_final.gds")
PNG = globals().get("png", "doc/encoder_layout.png")
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
SIZE = 800

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()
view.zoom_fit()
view.save_image(PNG, SIZE, SIZE)
