# Small GDS cases for verify/guardring.py, written into the folder given as the argument:
#   $PYTHON_EXE tests/cases/gds_guardring.py build/layout_checks
#   klayout -b -r tests/cases/gds_guardring.py -rd out=build/layout_checks
# Every case has one NWell (0,0..20,20 um) holding one p+ device (Activ + pSD, GatPoly across it,
# contacted S/D) and differs only in its n-tap ring (Activ + nSD, 1 um wide, centre line on the
# square 1.5..18.5 um, covered by a closed Metal1 ring, Cont 0.16 um along it):
#   ring_ok.gds        complete, closed, contacted ring; the widest gap between contacts along it is
#                      4.90 um (guardring.py allows 5.0 um): must pass
#   ring_missing.gds   the same device and well with the ring deleted (Activ, nSD, Cont, Metal1): must fail
#   ring_open.gds      the ring's Activ cut by one 0.30 um break (Metal1 still closed): must fail
#   ring_contgap.gds   ring_ok with one gap between contacts widened to 5.10 um: must fail
# Layers (kit notes): Activ 1/0, GatPoly 5/0, Cont 6/0, nSD 7/0, Metal1 8/0, pSD 14/0, NWell 31/0.
import os
import sys

try:
    import pya  # klayout -b -r
except ImportError:  # standalone Python with the klayout module
    import klayout.db as pya

if "out" not in globals():
    if len(sys.argv) < 2:
        print("usage: gds_guardring.py OUT_DIR")
        sys.exit(2)
    out = sys.argv[1]
os.makedirs(out, exist_ok=True)

LAYERS = {"activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "metal1": (8, 0),
          "psd": (14, 0), "nwell": (31, 0)}
C = 0.16            # contact size, um
LO, HI = 1.5, 18.5  # ring centre line, um
HW = 0.5            # ring half width, um


def ring_region(dbu, lo, hi, hw):
    outer = pya.Region(pya.DBox(lo - hw, lo - hw, hi + hw, hi + hw).to_itype(dbu))
    inner = pya.Region(pya.DBox(lo + hw, lo + hw, hi - hw, hi - hw).to_itype(dbu))
    return outer - inner


def contacts(bottom_gap):
    """Contact centres along the ring centre line. The bottom side starts with one edge-to-edge gap of
    `bottom_gap` um after the corner contact; every other gap is at most 2 um."""
    pts = []
    # bottom side: corner contact, one wide gap, then a 2 um pitch
    x = LO
    pts.append((x, LO))
    x = LO + C + bottom_gap
    while x < HI - 1e-9:
        pts.append((x, LO))
        x += 2.0
    pts.append((HI, LO))
    # the other three sides: 2 um pitch (1.7 um gaps) or less
    n = 9
    step = (HI - LO) / n
    for k in range(1, n + 1):
        t = round(LO + k * step, 3)
        pts.append((HI, t))           # right side, going up
        pts.append((HI - (t - LO), HI))  # top side, going left
        pts.append((LO, t))           # left side
    # snap centres so that contact corners lie on the 5 nm grid
    return sorted({(round(px / 0.005) * 0.005, round(py / 0.005) * 0.005) for px, py in pts})


def write(name, ring=True, break_activ=False, bottom_gap=4.9):
    ly = pya.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("ring_case")
    li = {k: ly.layer(*v) for k, v in LAYERS.items()}
    dbu = ly.dbu

    def box(layer, x1, y1, x2, y2):
        top.shapes(li[layer]).insert(pya.DBox(x1, y1, x2, y2))

    box("nwell", 0, 0, 20, 20)
    # the p+ device: S/D Activ with pSD, a gate across it, a contact + Metal1 pad on each side
    box("activ", 8, 8, 12, 12)
    box("psd", 7.7, 7.7, 12.3, 12.3)
    box("gatpoly", 9.8, 7.6, 10.2, 12.4)
    for x in (8.6, 11.24):
        box("cont", x, 9.92, x + C, 9.92 + C)
        box("metal1", x - 0.1, 9.82, x + C + 0.1, 9.92 + C + 0.1)
    if ring:
        r = ring_region(dbu, LO, HI, HW)
        act = r
        if break_activ:  # a 0.30 um break in the middle of the right side
            act = r - pya.Region(pya.DBox(HI - 1, 9.85, HI + 1, 10.15).to_itype(dbu))
        top.shapes(li["activ"]).insert(act)
        top.shapes(li["nsd"]).insert(ring_region(dbu, LO, HI, HW + 0.1))
        top.shapes(li["metal1"]).insert(r)
        for cx, cy in contacts(bottom_gap):
            if break_activ and abs(cx - HI) < 1e-6 and 9.5 < cy < 10.5:
                continue
            box("cont", cx - C / 2, cy - C / 2, cx + C / 2, cy + C / 2)
    path = os.path.join(out, name)
    ly.write(path)
    print("wrote %s" % path)


write("ring_ok.gds")
write("ring_missing.gds", ring=False)
write("ring_open.gds", break_activ=True)
write("ring_contgap.gds", bottom_gap=5.1)
