"""Draws a GDS as a PNG with the kit's layer colours: render.py LAYOUT.gds OUT.png"""
import os
import sys

import klayout.lay as lay

layout, picture = sys.argv[1:3]
view = lay.LayoutView()
view.load_layout(layout, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.save_image(picture, 560, 680)
