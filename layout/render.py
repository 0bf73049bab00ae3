"""Small PNG of a drawn block for the docs, with the kit's layer colours."""

import sys
from pathlib import Path

import klayout.lay as lay

if len(sys.argv) != 4:
    raise SystemExit("usage: render.py LAYOUT.gds LAYERS.lyp OUT.png")
gds, layers, png = (Path(argument) for argument in sys.argv[1:])
for path in (gds, layers):
    if not path.is_file():
        raise SystemExit(f"{path}: no such file")

view = lay.LayoutView()
view.load_layout(str(gds))
view.load_layer_props(str(layers))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# 640 px wide, and as high as the block's shape needs
bounds = view.active_cellview().cell.dbbox()
height = min(480, max(160, round(640 * 1.1 * bounds.height() / bounds.width())))
view.save_image(str(png), 640, height)
if not png.is_file() or png.stat().st_size == 0:
    raise SystemExit(f"{png}: not written")
