import os

import pya

source = os.environ.get("GDS", "build/gds/pa_core.gds")
target = os.environ.get("PNG", "doc/pa_core_layout.png")

view = pya.LayoutView()
view.load_layout(source, 0)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
box = view.active_cellview().cell.dbbox()
note = pya.Annotation()
note.style = pya.Annotation.StyleLine
note.outline = pya.Annotation.OutlineDiag
note.p1 = pya.DPoint(box.left, box.bottom - 4)
note.p2 = pya.DPoint(box.left, box.bottom - 4)
note.fmt = os.environ.get("CAPTION", f"pa_core, the drawn layout from make gds (layout/pa_core.py), not a simulation; {box.width():.0f} x {box.height():.0f} um")
view.insert_annotation(note)
view.zoom_box(box.enlarged(4, 8))
view.save_image(target, 1600, 380)
print(f"wrote {target}")
