# ----------------------------------------------------------------------------
# plot_core.py  Renders the core layout to a PNG
# ----------------------------------------------------------------------------
# usage: $PYTHON_EXE layout/plot_core.py build/fennel_core.gds doc/layout.png

import os
import sys

import klayout.lay as lay

WIDTH  = 900
HEIGHT = 700

if len(sys.argv) != 3:
    sys.exit("usage: plot_core.py LAYOUT.gds IMAGE.png")
if not os.path.isfile(sys.argv[1]):
    sys.exit(f"plot_core: no layout {sys.argv[1]}")

properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout",
                          "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(sys.argv[1])
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(sys.argv[2], WIDTH, HEIGHT)
print(f"plot_core: wrote {sys.argv[2]}")
