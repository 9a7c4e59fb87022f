# la_core layout plot

import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/la_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/la_core.png"
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Load the cell with the kit's layer colours
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# Size the picture to the cell's aspect ratio
box = view.active_cellview().cell.dbbox()
height = 1200
width = max(200, int(height * box.width() / box.height()))
print(f"plot: {gds} ({box.width():.1f} um by {box.height():.1f} um) to {png}, {width} by {height} pixels")
view.save_image(png, width, height)
