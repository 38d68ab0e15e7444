# Layout plot
import os
import sys

import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: plot_layout.py LAYOUT.gds PLOT.png")
gds, png = sys.argv[1], sys.argv[2]
if not os.path.isfile(gds):
    sys.exit(f"plot_layout: no layout at {gds}")

# Show every level in the kit's colours
layer_props = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view = lay.LayoutView()
view.load_layout(gds, True)
if os.path.isfile(layer_props):
    view.load_layer_props(layer_props)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")

# Save a small image
view.save_image(png, 900, 600)
print(f"plot_layout: wrote {png}")
