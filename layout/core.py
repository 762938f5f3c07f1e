"""Draws the leaf cells of fib3x_core, each into build/gds/CELL.gds.

    klayout -zz -r layout/core.py [-rd cells=fib3x_sw,fib3x_ls] [-rd out=build/gds]

with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout, so that the kit's PCells load.
fib3x_core itself is the schematic of these leaves (spice/fib3x_core.spice).
"""
import importlib
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import klayout.db as db  # noqa: E402

# leaf cell and the module that draws it
LEAVES = {"fib3x_sw": "sw", "fib3x_ls": "ls", "fib3x_drv": "drv", "fib3x_rb": "rb"}


def build(cell, out):
    ly = db.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    module = importlib.import_module(LEAVES[cell])
    top = module.draw(ly)
    if top.name != cell:
        raise SystemExit(f"error: {LEAVES[cell]}.draw made {top.name}, not {cell}")
    os.makedirs(out, exist_ok=True)
    path = os.path.join(out, cell + ".gds")
    opts = db.SaveLayoutOptions()
    opts.write_context_info = False
    top.cell.write(path, opts)
    print(f"wrote {path}")


def main():
    wanted = globals().get("cells") or ",".join(LEAVES)
    out = globals().get("out") or os.path.join(os.path.dirname(HERE), "build", "gds")
    for cell in wanted.split(","):
        if cell not in LEAVES:
            raise SystemExit(f"error: {cell} is no leaf of fib3x_core ({', '.join(LEAVES)})")
        build(cell, out)


main()
