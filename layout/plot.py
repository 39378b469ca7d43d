# =============================================================================
# plot.py  PNG pictures of the drawn BAMIR cells
# =============================================================================
import glob
import os

import pya

GDS_DIR = "build/gds"
SHEET   = "bamir_blocks"
PIXELS  = 900
GAP_UM  = 20.0
TEXT_UM = 12.0
COLOURS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def picture(gds, png, width, height):
    view = pya.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(COLOURS)
    view.set_config("default-text-size", f"{TEXT_UM:g}")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


# ---------------------------------------------------------------- each cell
cells = sorted(path for path in glob.glob(os.path.join(GDS_DIR, "bamir_*.gds"))
               if os.path.basename(path) != f"{SHEET}.gds")
for gds in cells:
    picture(gds, gds[:-4] + ".png", PIXELS, PIXELS)

# ---------------------------------------------------------------- sheet
# Every drawn cell at one scale, left to right, its name under it on a
# layer of its own.
sheet = pya.Layout()
sheet.dbu = 0.001
top = sheet.create_cell(SHEET)
names = sheet.layer(63, 0)
x, tallest = 0.0, 0.0
for gds in cells:
    part = pya.Layout()
    part.read(gds)
    source = part.top_cell()
    box = source.dbbox()
    target = sheet.create_cell(source.name)
    target.copy_tree(source)
    top.insert(pya.DCellInstArray(target.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
    top.shapes(names).insert(pya.DText(source.name, x, -2.0 * TEXT_UM))
    x += box.width() + GAP_UM
    tallest = max(tallest, box.height())
path = os.path.join(GDS_DIR, f"{SHEET}.gds")
sheet.write(path)
picture(path, path[:-4] + ".png", PIXELS, max(200, int(PIXELS * (tallest + 4 * TEXT_UM) / x)))
