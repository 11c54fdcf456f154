# Guard-ring rule check: every NWell carries a complete, closed, contacted n-tap
# ring around its P+ devices. RC extraction cannot see a missing ring, so this
# is a separate sign-off step.
#
#   klayout -b -r verify/guardring.py -rd gds=X.gds [-rd top=T]
#   $PYTHON_EXE verify/guardring.py X.gds [T]          (klayout Python module)
#
# Per merged NWell polygon:
#   pdev = Activ & pSD inside the well (P+ source/drain);
#   ntap = Activ inside the well, not pSD, not under GatPoly (nSD optional);
#   the ring is the ntap polygon whose holes contain all of pdev (closed);
#   it must be covered by Metal1 (Metal1 on the ring closed as well) and carry
#   Cont so that no point of the ring is more than MAX_CONT_GAP/2 from a contact.
# A well with no P+ still needs a contacted tap (else it floats).
# Prints one line per well; exits 1 if any well fails, 2 on a usage error.
import sys

try:
    import pya  # inside klayout
except ImportError:
    import klayout.db as pya

MAX_CONT_GAP = 5.0  # um between contacts along the ring

L = {"activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "metal1": (8, 0),
     "psd": (14, 0), "nwell": (31, 0)}


def region(ly, cell, name):
    li = ly.find_layer(*L[name])
    if li is None:
        return pya.Region()
    return pya.Region(cell.begin_shapes_rec(li)).merged()


def hull(poly):
    """The polygon without its holes."""
    return pya.Region(pya.Polygon(list(poly.each_point_hull())))


def check(path, topname=None):
    ly = pya.Layout()
    ly.read(path)
    if topname:
        top = ly.cell(topname)
        if top is None:
            print("guardring: no cell %s in %s" % (topname, path))
            return 2
    else:
        tops = [c for c in ly.top_cells() if not c.name.startswith("$$$")]
        top = tops[0]
    dbu = ly.dbu
    r = {k: region(ly, top, k) for k in L}
    ntap_all = (r["activ"] - r["psd"] - r["gatpoly"])
    pdev_all = r["activ"] & r["psd"]
    wells = list(r["nwell"].each())
    bad = 0
    for i, w in enumerate(sorted(wells, key=lambda p: (p.bbox().left, p.bbox().bottom))):
        wr = pya.Region(w)
        bb = w.bbox()
        where = "NWell #%d at (%.2f, %.2f) um, box %.2f,%.2f..%.2f,%.2f" % (
            i + 1, bb.center().x * dbu, bb.center().y * dbu,
            bb.left * dbu, bb.bottom * dbu, bb.right * dbu, bb.top * dbu)
        pdev = pdev_all & wr
        ntap = ntap_all & wr
        cont = r["cont"] & ntap
        errs = []
        if ntap.is_empty():
            errs.append("no n-tap (Activ without pSD) in the well")
        elif pdev.is_empty():
            if cont.is_empty() or (r["metal1"] & cont).is_empty():
                errs.append("n-tap not contacted (Cont + Metal1)")
        else:
            ring = None
            for p in ntap.each():
                if p.holes() == 0:
                    continue
                inside = hull(p) - pya.Region(p)
                if (pdev - inside).is_empty():
                    ring = pya.Region(p)
                    break
            if ring is None:
                errs.append("no closed n-tap ring around its P+ devices (ring missing or broken)")
            else:
                m1 = r["metal1"] & ring
                if not (ring - r["metal1"]).is_empty():
                    errs.append("Metal1 does not cover the whole ring")
                m1ok = False
                for p in m1.merged().each():
                    if p.holes() and (pdev - (hull(p) - pya.Region(p))).is_empty():
                        m1ok = True
                if not m1ok:
                    errs.append("Metal1 on the ring is not closed")
                rc = r["cont"] & ring
                if rc.is_empty():
                    errs.append("ring has no contacts")
                else:
                    half = int(round(MAX_CONT_GAP / 2 / dbu))
                    far = ring - rc.sized(half)
                    if not far.is_empty():
                        fb = far.bbox()
                        errs.append("ring uncontacted over more than %.1f um near (%.2f, %.2f) um" % (
                            MAX_CONT_GAP, fb.center().x * dbu, fb.center().y * dbu))
        if errs:
            bad += 1
            for e in errs:
                print("guardring FAIL %s: %s" % (where, e))
        else:
            print("guardring ok   %s" % where)
    print("guardring %s: %d well(s), %d failing" % (top.name, len(wells), bad))
    return 1 if bad else 0


if __name__ == "__main__" and "gds" not in globals():
    if len(sys.argv) < 2:
        print("usage: verify/guardring.py X.gds [TOP]")
        sys.exit(2)
    sys.exit(check(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else None))
else:
    rc = check(gds, globals().get("top") or None)
    if rc:
        sys.exit(rc)
