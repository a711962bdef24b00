# ==========================================================================
# png.py - layout picture of crivreg_core for the datasheet
# ==========================================================================
# $PYTHON_EXE layout/png.py [GDS] [PNG] [WIDTH] [X1 Y1 X2 Y2 (um)]
import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/crivreg_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/crivreg_core_layout.png"
width = int(sys.argv[3]) if len(sys.argv) > 3 else 800
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
cell = view.active_cellview().cell
box = cell.dbbox()
if len(sys.argv) > 7:
    import klayout.db as db
    box = db.DBox(*[float(v) for v in sys.argv[4:8]])
    view.zoom_box(box)
height = int(width * box.height() / box.width())
view.save_image(png, width, height)
print(f"{png}: {width} x {height} px from {gds}")
