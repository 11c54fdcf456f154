# Bounding-box area of a GDS top cell, optionally judged against a limit (mm2, the spec row `area`,
# op "<="):
#   klayout -b -r verify/area.py -rd gds=X.gds [-rd top=T] [-rd limit=0.09]
#   $PYTHON_EXE verify/area.py X.gds [TOP [LIMIT]]        (klayout Python module; TOP "" = the top cell)
# Prints one line "area T: W x H um = A mm2"; with a limit the same line goes on with the verdict,
# "<= L mm2: PASS (margin M mm2)" or "> L mm2: FAIL (margin -M mm2)", and the exit code is 1 when the
# area exceeds the limit. Exit 2 on a usage error (no such cell, a limit that is not a number).
import sys

try:
    import pya  # klayout -b -r
except ImportError:  # standalone Python with the klayout module
    import klayout.db as pya


def measure(path, topname=None, limit=None):
    ly = pya.Layout()
    ly.read(path)
    if topname:
        t = ly.cell(topname)
        if t is None:
            print("area: no cell %s in %s" % (topname, path))
            return 2
    else:
        t = ly.top_cell()
    b = t.dbbox()
    mm2 = b.width() * b.height() * 1e-6
    line = "area %s: %.3f x %.3f um = %.5f mm2" % (t.name, b.width(), b.height(), mm2)
    if limit is None or str(limit).strip() == "":
        print(line)
        return 0
    try:
        lim = float(limit)
    except ValueError:
        print(line)
        print("area: limit %r is not a number (mm2)" % (limit,))
        return 2
    # the bbox is exact in database units; the tolerance only absorbs the float product
    ok = mm2 <= lim * (1 + 1e-12)
    print("%s %s %g mm2: %s (margin %.5f mm2)" % (line, "<=" if ok else ">", lim, "PASS" if ok else "FAIL",
                                                 lim - mm2))
    return 0 if ok else 1


if __name__ == "__main__" and "gds" not in globals():
    if len(sys.argv) < 2:
        print("usage: verify/area.py X.gds [TOP [LIMIT_MM2]]")
        sys.exit(2)
    sys.exit(measure(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else None,
                     sys.argv[3] if len(sys.argv) > 3 else None))
else:
    rc = measure(gds, globals().get("top") or None, globals().get("limit"))
    if rc:
        sys.exit(rc)
