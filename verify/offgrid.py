# Off-grid check: every shape vertex (after flattening the hierarchy, so placement
# offsets and rotations count) must lie on the manufacturing grid (5 nm, the
# kit's DRC rule `*_Offgrid`). Texts are checked only on label layers (x/25).
# Prints per layer the count of off-grid shapes and the first few points;
# exits 1 when any shape is off grid.
#   klayout -b -r verify/offgrid.py -rd gds=X.gds [-rd top=T] [-rd grid=5]
#   $PYTHON_EXE verify/offgrid.py X.gds [TOP]
import sys

try:
    import pya  # klayout -b -r
except ImportError:  # standalone Python with the klayout module
    import klayout.db as pya

if "gds" not in globals():
    gds = sys.argv[1]
    top = sys.argv[2] if len(sys.argv) > 2 else ""
g = int(globals().get("grid", 5) or 5)
ly = pya.Layout()
ly.read(gds)
t = ly.cell(top) if "top" in globals() and top else ly.top_cell()
bad = {}
total = 0
for li in ly.layer_indexes():
    info = ly.get_info(li)
    it = t.begin_shapes_rec(li)
    while not it.at_end():
        s = it.shape()
        tr = it.trans()
        total += 1
        pts = []
        if s.is_text():
            # labels of our pins (x/25); the kit's PCell annotation texts are no mask data
            if info.datatype == 25:
                pts = [tr * s.text.trans.disp]
        elif s.is_box() or s.is_polygon() or s.is_path():
            poly = s.polygon.transformed(tr) if not s.is_box() else pya.Polygon(s.box).transformed(tr)
            pts = list(poly.each_point_hull())
        off = [p for p in pts if p.x % g or p.y % g]
        if off:
            key = "%d/%d" % (info.layer, info.datatype)
            bad.setdefault(key, []).append((off[0].x, off[0].y))
        it.next()
n = sum(len(v) for v in bad.values())
for k in sorted(bad):
    ex = ", ".join("(%.3f, %.3f)" % (x / 1000, y / 1000) for x, y in bad[k][:3])
    print("  %-8s %6d off-grid shape(s), e.g. %s" % (k, len(bad[k]), ex))
print("offgrid %s: %d of %d shape(s) off the %d nm grid" % (t.name, n, total, g))
if n:
    sys.exit(1)
