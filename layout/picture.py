# Picture of the drawn cores
# Run with: klayout -b -r layout/picture.py  (writes doc/core_layout.png from build/gds)

import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds")
OUT = os.path.join(ROOT, "doc", "core_layout.png")

# Place both cores side by side in one scratch layout
layout = pya.Layout()
for name in ("det_core", "switch_core"):
    layout.read(os.path.join(GDS, f"{name}.gds"))
top = layout.create_cell("core_picture")
det = layout.cell("det_core")
switch = layout.cell("switch_core")
gap = 20.0
top.insert(pya.DCellInstArray(det.cell_index(), pya.DTrans(0, 0)))
x = det.dbbox().right + gap - switch.dbbox().left
y = det.dbbox().center().y - switch.dbbox().center().y
top.insert(pya.DCellInstArray(switch.cell_index(), pya.DTrans(x, y)))

# Render every level without the PCells' text
path = os.path.join(ROOT, "build", "core_picture.gds")
layout.write(path)
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.load_layout(path, True)
view.select_cell(view.active_cellview().layout().cell("core_picture").cell_index(), 0)
view.max_hier()
view.zoom_fit()
view.save_image_with_options(OUT, 960, 560, 0, 0, 0, pya.DBox(), False)
print(f"picture: wrote {OUT}")
