# layout/png.py: draws doc/layout.png (the drawn core, all layers) from the GDS with the klayout
# module. Generator of doc/layout.png; run by `make layout-png` as
#   $PYTHON_EXE layout/png.py build/gds/csa_core.gds doc/layout.png
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1:3]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds)
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
box = view.cellview(0).layout().top_cell().dbbox()
height = 1000
width = max(200, round(height * box.width() / box.height()))
view.save_image_with_options(png, width, height, 0, 1, 0, db.DBox(), False)
size = os.path.getsize(png)
print(f"{png}: {width} x {height} px, {size // 1024} kB")
if size > 200 * 1024:
    sys.exit(f"{png} is {size // 1024} kB, over 200 kB")
