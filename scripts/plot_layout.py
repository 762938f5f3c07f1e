"""Draws doc/layout.png from the leaves' GDS, side by side at one scale.

    klayout -zz -r scripts/plot_layout.py [-rd out=doc/layout.png]
"""
import os

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LEAVES = ["fib3x_sw", "fib3x_drv", "fib3x_ls", "fib3x_rb"]
GAP = 6.0
LYP = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

out = globals().get("out") or os.path.join(ROOT, "doc", "layout.png")

# every leaf into one layout, left to right, bottoms aligned
sheet = db.Layout()
sheet.dbu = 0.001
top = sheet.create_cell("leaves")
x = 0.0
for name in LEAVES:
    path = os.path.join(ROOT, "build", "gds", name + ".gds")
    if not os.path.exists(path):
        raise SystemExit(f"error: {path} is not built")
    part = db.Layout()
    part.read(path)
    cell = part.cell(name)
    if cell is None:
        raise SystemExit(f"error: {path} has no cell {name}")
    target = sheet.create_cell(name)
    target.copy_tree(cell)
    box = target.dbbox()
    top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    label = sheet.layer(63, 0)
    top.shapes(label).insert(db.DText(name, db.DTrans(x + box.width() / 2, -3.0)))
    x += box.width() + GAP

flat = os.path.join(ROOT, "build", "gds", "leaves_sheet.gds")
sheet.write(flat)

view = lay.LayoutView()
view.load_layout(flat, True)
view.load_layer_props(LYP)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("text-font", "1")
view.set_config("default-text-size", "2")
view.zoom_fit()
view.save_image(out, 1600, 560)
print(f"wrote {out}")
