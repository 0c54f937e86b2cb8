#==============================================================================
# layout_png.py
# Picture of a drawn cell for the documents
#==============================================================================

# Run by KLayout in batch:
#   klayout -zz -r scripts/layout_png.py -rd gds=FILE -rd cell=NAME -rd png=FILE
# gds, cell and png come in as globals from -rd.

import os
import sys

import pya

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
WIDTH = 1200


def fail(message):
    print(f"layout_png: {message}", file=sys.stderr)
    sys.exit(1)


for name in ("gds", "cell", "png"):
    if name not in globals():
        fail(f"no {name}; pass -rd {name}=...")
if not os.path.exists(gds):
    fail(f"no layout {gds}")
if not os.path.exists(LAYERS):
    fail(f"no layer properties {LAYERS}")

view = pya.LayoutView()
view.load_layout(gds, True)
layout = view.cellview(0).layout()
if not layout.has_cell(cell):
    fail(f"{gds} has no cell {cell}")
view.select_cell(layout.cell(cell).cell_index(), 0)
view.load_layer_props(LAYERS)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
box = layout.cell(cell).dbbox()
height = max(200, round(WIDTH * box.height() / box.width()))
view.save_image(png, WIDTH, height)
if not os.path.exists(png):
    fail(f"no picture written to {png}")

print(f"{cell}: {box.width():.2f} um x {box.height():.2f} um, {box.width() * box.height() / 1e6:.5f} mm2")
