import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
# the picture takes the core's own proportions, 1300 pixels on its long side
box = view.cellview(0).cell.dbbox()
scale = 1300 / max(box.width(), box.height())
view.save_image(png, round(box.width() * scale), round(box.height() * scale))
