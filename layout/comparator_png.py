# Picture of the comparator layout for the docs: $PYTHON_EXE layout/comparator_png.py [GDS [PNG]]

import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/comparator.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/comparator_layout.png"

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()

# Width and height follow the layout's shape, so the picture is not padded
box = view.active_cellview().cell.dbbox()
height = 1100
width = int(height * box.width() / box.height()) + 20
view.save_image(png, width, height)
print(f"wrote {png} ({width} x {height})")
