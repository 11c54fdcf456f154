# Plant a layout fault in a COPY of a generated GDS (never committed):
#   $PYTHON_EXE verify/plant_fault.py IN.gds OUT.gds MODE [WELL]
# MODE ring_removed: delete the n-tap ring (Activ, Cont, Metal1 of the tap) of NWell #WELL (1-based,
#                    ordering as verify/guardring.py: by left, bottom edge)
#      ring_gap:     cut a 1 um gap through one side of that well's ring (Activ, Cont, Metal1)
import sys
try:
    import pya
except ImportError:
    import klayout.db as pya

src, dst, mode = sys.argv[1:4]
k = int(sys.argv[4]) if len(sys.argv) > 4 else 1
ly = pya.Layout()
ly.read(src)
top = [c for c in ly.top_cells() if not c.name.startswith("$$$")][0]
top.flatten(-1, True)
li = {n: ly.layer(*ld) for n, ld in {"activ": (1, 0), "cont": (6, 0), "metal1": (8, 0),
                                     "psd": (14, 0), "nwell": (31, 0)}.items()}
wells = sorted(pya.Region(top.shapes(li["nwell"])).merged().each(), key=lambda p: (p.bbox().left, p.bbox().bottom))
w = pya.Region(wells[k - 1])
ring = (pya.Region(top.shapes(li["activ"])) & w) - pya.Region(top.shapes(li["psd"]))
ring = pya.Region([p for p in ring.merged().each() if p.holes() > 0])
if mode == "ring_removed":
    cut = ring
elif mode == "ring_gap":
    b = ring.bbox()
    cx = b.center().x
    cut = pya.Region(pya.Box(cx - 500, b.bottom - 10, cx + 500, b.bottom + 1000))
else:
    sys.exit("unknown mode " + mode)
for n in ("activ", "cont", "metal1"):
    r = pya.Region(top.shapes(li[n]))
    keep = r - cut if n != "cont" else r.outside(cut).not_interacting(cut)
    top.shapes(li[n]).clear()
    top.shapes(li[n]).insert(keep)
ly.write(dst)
print("planted %s in NWell #%d of %s -> %s" % (mode, k, src, dst))
