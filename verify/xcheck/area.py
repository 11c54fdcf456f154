# stagerect cross-check: bounding-box area of a GDS top cell, by its own KLayout script (not verify/area.py)
#   klayout -b -r verify/xcheck/area.py -rd gds=X.gds -rd top=T
# Reads every shape of the cell tree (KLayout's bbox of the cell, database units), prints
#   XC area <top> <width_um> <height_um> <mm2>
import pya

layout = pya.Layout()
layout.read(gds)  # noqa: F821  (set with -rd)
cell = layout.cell(top)  # noqa: F821
if cell is None:
    raise SystemExit("no cell %s" % top)  # noqa: F821
box = cell.bbox()                       # database units, over all layers and the whole hierarchy
w_dbu, h_dbu = box.width(), box.height()
w_um, h_um = w_dbu * layout.dbu, h_dbu * layout.dbu
print("XC area %s %.4f %.4f %.9f" % (top, w_um, h_um, w_um * h_um * 1e-6))  # noqa: F821
