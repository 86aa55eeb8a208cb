# Bounding box of each drawn cell
# Run with a Python that has the klayout module ($PYTHON_EXE): python layout/extent.py GDS...

import sys

import klayout.db as db

print("cell,width_um,height_um")
for path in sys.argv[1:]:
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"{path}: expected one top cell, found {len(tops)}")
    box = tops[0].dbbox()
    print(f"{tops[0].name},{box.width():.3f},{box.height():.3f}")
