"""Jabot-redox: a PNG of each drawn block's layout (make plots), rendered by KLayout from build/gds/CELL.gds
with the kit's layer colours (sg13g2.lyp), every level of the hierarchy shown.
    klayout -zz -r layout/plot.py -rd gds=build/gds -rd png=docs/plots -rd lyp=.../sg13g2.lyp
Writes docs/plots/layout_CELL.png (600 x 450) for every CELL.gds found; fails if there is none."""
import glob
import os

import pya

files = sorted(glob.glob(os.path.join(gds, "*.gds")))
if not files:
    raise SystemExit(f"plot.py: no GDS in {gds} (run make layout first)")
os.makedirs(png, exist_ok=True)
for path in files:
    cell = os.path.splitext(os.path.basename(path))[0]
    view = pya.LayoutView()
    view.load_layout(path, 0)
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    out = os.path.join(png, f"layout_{cell}.png")
    view.save_image(out, 600, 450)
    print(f"plot.py: wrote {out}")
