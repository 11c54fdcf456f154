# Small GDS cases for verify/offgrid.py (5 nm grid, database unit 1 nm), written into the folder given
# as the argument:
#   $PYTHON_EXE tests/cases/gds_offgrid.py build/layout_checks
#   klayout -b -r tests/cases/gds_offgrid.py -rd out=build/layout_checks
#   grid_on.gds    a Metal1 box and a Metal1 box placed through a child cell, every vertex on the grid:
#                  must pass
#   grid_off.gds   the same with the child cell's placement moved by 1 nm (one database unit, the
#                  smallest step off a 5 nm grid) in x: must fail
# The off-grid vertex comes from the placement, so the check has to look at flattened shapes.
import os
import sys

try:
    import pya  # klayout -b -r
except ImportError:  # standalone Python with the klayout module
    import klayout.db as pya

if "out" not in globals():
    if len(sys.argv) < 2:
        print("usage: gds_offgrid.py OUT_DIR")
        sys.exit(2)
    out = sys.argv[1]
os.makedirs(out, exist_ok=True)

for name, dx in (("grid_on.gds", 0), ("grid_off.gds", 1)):
    ly = pya.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("grid_case")
    leaf = ly.create_cell("grid_leaf")
    m1 = ly.layer(8, 0)
    top.shapes(m1).insert(pya.Box(0, 0, 2000, 500))
    leaf.shapes(m1).insert(pya.Box(0, 0, 500, 500))
    top.insert(pya.CellInstArray(leaf.cell_index(), pya.Trans(3000 + dx, 0)))
    path = os.path.join(out, name)
    ly.write(path)
    print("wrote %s" % path)
