# Small GDS cases for verify/area.py, written into the folder given as the first argument, around the
# area limit (mm2) given as the second:
#   $PYTHON_EXE tests/cases/gds_area.py build/layout_checks 0.09
#   klayout -b -r tests/cases/gds_area.py -rd out=build/layout_checks -rd limit=0.09
#   area_over.gds    bounding box 1000 um wide, (limit + 0.001 mm2) in area: must fail
#   area_under.gds   bounding box 1000 um wide, (limit - 0.001 mm2) in area: must pass
# The box is drawn by two small Metal1 (8/0) squares at opposite corners (the bbox is what counts).
import os
import sys

try:
    import pya  # klayout -b -r
except ImportError:  # standalone Python with the klayout module
    import klayout.db as pya

if "out" not in globals():
    if len(sys.argv) < 3:
        print("usage: gds_area.py OUT_DIR LIMIT_MM2")
        sys.exit(2)
    out, limit = sys.argv[1], sys.argv[2]
limit = float(limit)
os.makedirs(out, exist_ok=True)

W_UM = 1000.0
for name, delta in (("area_over.gds", +0.001), ("area_under.gds", -0.001)):
    h_um = (limit + delta) * 1e6 / W_UM
    h_nm = round(h_um * 1000)
    if h_nm % 5 or abs(h_nm / 1000 - h_um) > 1e-9:
        print("gds_area: limit %g mm2 gives a height of %.6f um, off the 5 nm grid" % (limit, h_um))
        sys.exit(2)
    ly = pya.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("area_case")
    m1 = ly.layer(8, 0)
    top.shapes(m1).insert(pya.Box(0, 0, 1000, 1000))
    top.shapes(m1).insert(pya.Box(int(W_UM * 1000) - 1000, h_nm - 1000, int(W_UM * 1000), h_nm))
    path = os.path.join(out, name)
    ly.write(path)
    print("wrote %s (%.3f x %.3f um = %.5f mm2)" % (path, W_UM, h_nm / 1000, W_UM * h_nm / 1000 * 1e-6))
