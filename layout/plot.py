import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/iqdiv.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/iqdiv_layout.png"

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()

# implants, resistor markers and device texts hide the wiring
hidden = {14, 28, 32, 51, 52, 63, 111, 128}
layer = view.begin_layers()
while not layer.at_end():
    if layer.current().source_layer in hidden:
        layer.current().visible = False
    layer.next()

# the generator's name goes under the block
box = view.active_cellview().cell.dbbox()
note = lay.Annotation()
note.p1 = db.DPoint(box.left, box.bottom - 3.0)
note.p2 = db.DPoint(box.right, box.bottom - 3.0)
note.style = lay.Annotation.StyleLine
note.fmt = "iqdiv, drawn by layout/iqdiv.py, plotted by layout/plot.py"
view.insert_annotation(note)

frame = box.enlarged(3.0, 6.0)
view.zoom_box(frame)
view.save_image(png, 700, round(700 * frame.height() / frame.width()))
