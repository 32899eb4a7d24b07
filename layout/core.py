"""Jabot-redox: the drawn core, from the kit's KLayout PCells (library SG13_dev).

Run inside KLayout with the kit's technology (make layout):
    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py -rd out=build/gds
Draws jb_integ, jb_comp, jb_cdac and jb_inswitch, each as its own top cell in build/gds/CELL.gds, with
metal-labelled ports; -rd cells=jb_cdac,jb_comp draws only those. Each block's drawing is its own file,
layout/CELL.py, with a draw(path) that writes the GDS."""
import importlib
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

BLOCKS = ["jb_integ", "jb_comp", "jb_cdac", "jb_inswitch"]

out = globals().get("out", "build/gds")
wanted = [c for c in globals().get("cells", ",".join(BLOCKS)).split(",") if c]
os.makedirs(out, exist_ok=True)
for name in wanted:
    if name not in BLOCKS:
        raise SystemExit(f"core.py: no block {name}")
    path = os.path.join(HERE, name + ".py")
    if not os.path.exists(path):
        print(f"core.py: {name} is not drawn yet (no layout/{name}.py)")
        continue
    mod = importlib.import_module(name)
    mod.draw(os.path.join(out, name + ".gds"))
    print(f"core.py: wrote {out}/{name}.gds")
