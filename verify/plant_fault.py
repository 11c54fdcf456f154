# Plant a layout fault in a COPY of a generated GDS (never committed):
#   $PYTHON_EXE verify/plant_fault.py IN.gds OUT.gds MODE [ARGS]
# MODE ring_removed [WELL]: delete the n-tap ring (Activ, Cont, Metal1 of the tap) of NWell #WELL
#                    (1-based, ordering as verify/guardring.py: by left, bottom edge)
#      ring_gap [WELL]:     cut a 1 um gap through one side of that well's ring (Activ, Cont, Metal1)
#      short_tracks I J:    a Metal3 bridge between routing-channel tracks I and J (0-based, bottom up;
#                    the generator orders tracks ports first, then by first use in the netlist);
#                    they must overlap in x. Adjacent tracks: a Metal3 bridge mid-overlap, 0.5 um wide;
#                    otherwise a Metal4 jumper (0.4 um wide, Via3 on both tracks) at the first x of the
#                    overlap where it touches no other Metal4 or Via3 (so it joins exactly the two nets)
#      open_track I:        cut a 1 um gap through routing-channel track I (numbered as for short_tracks) at
#                    the middle of its longest stretch free of vias (Via2, Via3) and of other Metal3
#                    shapes, so that the track's net falls apart into two (an open, caught by LVS when
#                    the track is the net's only path there)
#      mim_space [K] [GAP]: move MIM (36/0) shape #K (1-based, by left edge, K >= 2) left so that its
#                    space to MIM #K-1 is GAP um (default 0.40, below MIM.b = 0.60); only the MIM moves
# Prints one line describing what was planted (positions in um); exits 1 on a bad argument.
import sys

try:
    import pya
except ImportError:
    import klayout.db as pya

src, dst, mode = sys.argv[1:4]
args = sys.argv[4:]
ly = pya.Layout()
ly.read(src)
top = [c for c in ly.top_cells() if not c.name.startswith("$$$")][0]
dbu = ly.dbu
LAY = {"activ": (1, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0), "metal3": (30, 0),
       "nwell": (31, 0), "mim": (36, 0), "via2": (29, 0), "via3": (49, 0), "metal4": (50, 0)}
li = {n: ly.layer(*ld) for n, ld in LAY.items()}


def um(v):
    return v * dbu


if mode in ("ring_removed", "ring_gap"):
    k = int(args[0]) if args else 1
    top.flatten(-1, True)
    wells = sorted(pya.Region(top.shapes(li["nwell"])).merged().each(),
                   key=lambda p: (p.bbox().left, p.bbox().bottom))
    w = pya.Region(wells[k - 1])
    ring = (pya.Region(top.shapes(li["activ"])) & w) - pya.Region(top.shapes(li["psd"]))
    ring = pya.Region([p for p in ring.merged().each() if p.holes() > 0])
    if ring.is_empty():
        sys.exit("plant_fault: NWell #%d has no ring" % k)
    if mode == "ring_removed":
        cut = ring
    else:
        b = ring.bbox()
        cx = b.center().x
        cut = pya.Region(pya.Box(cx - 500, b.bottom - 10, cx + 500, b.bottom + 1000))
    for n in ("activ", "cont", "metal1"):
        r = pya.Region(top.shapes(li[n]))
        keep = r - cut if n != "cont" else r.outside(cut).not_interacting(cut)
        top.shapes(li[n]).clear()
        top.shapes(li[n]).insert(keep)
    wb = wells[k - 1].bbox()
    what = "%s in NWell #%d box %.2f,%.2f..%.2f,%.2f um" % (
        mode, k, um(wb.left), um(wb.bottom), um(wb.right), um(wb.top))
elif mode == "short_tracks":
    if len(args) != 2:
        sys.exit("plant_fault: short_tracks needs two track indices")
    i, j = sorted(int(a) for a in args)
    m3 = pya.Region(top.begin_shapes_rec(li["metal3"])).merged()
    # channel tracks: horizontal rectangles 0.5 um high (0.8 um for the chain nets' tracks), longer than
    # 5 um (pins are 1 um long), taken from the shapes as drawn (merged, a track carries the 0.91 um via
    # patches of its crossings)
    tracks = sorted({it.shape().box.transformed(it.trans()) for it in top.begin_shapes_rec(li["metal3"]).each()
                     if it.shape().is_box() and it.shape().box.height() in (500, 800)
                     and it.shape().box.width() > 5000},
                    key=lambda b: b.center().y)
    a, b = tracks[i], tracks[j]
    x0, x1 = max(a.left, b.left), min(a.right, b.right)
    if x1 - x0 < 2000:
        sys.exit("plant_fault: tracks %d and %d overlap by less than 2 um in x" % (i, j))
    between = [t for t in tracks if a.top <= t.bottom and t.top <= b.bottom
               and t.left < x1 and t.right > x0]
    if not between:
        cx = (x0 + x1) // 2 // 10 * 10
        bridge = pya.Box(cx - 250, a.center().y, cx + 250, b.center().y)
        others = m3 - m3.interacting(pya.Region(a)) - m3.interacting(pya.Region(b))
        if not others.interacting(pya.Region(bridge)).is_empty():
            sys.exit("plant_fault: bridge would touch another Metal3 shape")
        top.shapes(li["metal3"]).insert(bridge)
        kind = "Metal3 bridge"
    else:
        m4 = pya.Region(top.begin_shapes_rec(li["metal4"])).merged()
        v3 = pya.Region(top.begin_shapes_rec(li["via3"])).merged()
        bridge = None
        for cx in range(x0 + 1000, x1 - 1000, 100):
            cand = pya.Box(cx - 200, a.center().y - 200, cx + 200, b.center().y + 200)
            if m4.interacting(pya.Region(cand.enlarged(300, 0))).is_empty() and \
                    v3.interacting(pya.Region(cand.enlarged(300, 0))).is_empty():
                bridge = cand
                break
        if bridge is None:
            sys.exit("plant_fault: no free x for a Metal4 jumper between tracks %d and %d" % (i, j))
        top.shapes(li["metal4"]).insert(bridge)
        for y in (a.center().y, b.center().y):
            top.shapes(li["via3"]).insert(pya.Box(cx - 95, y - 95, cx + 95, y + 95))
        kind = "Metal4 jumper (%d track(s) between)" % len(between)
    what = "short_tracks: %s %.2f,%.2f..%.2f,%.2f um between track %d (y %.2f) and track %d (y %.2f)" % (
        kind, um(bridge.left), um(bridge.bottom), um(bridge.right), um(bridge.top),
        i, um(a.center().y), j, um(b.center().y))
elif mode == "open_track":
    if len(args) != 1:
        sys.exit("plant_fault: open_track needs one track index")
    i = int(args[0])
    tracks = sorted({it.shape().box.transformed(it.trans()) for it in top.begin_shapes_rec(li["metal3"]).each()
                     if it.shape().is_box() and it.shape().box.height() in (500, 800)
                     and it.shape().box.width() > 5000},
                    key=lambda b: b.center().y)
    t = tracks[i]
    vias = pya.Region(top.begin_shapes_rec(li["via2"])) + pya.Region(top.begin_shapes_rec(li["via3"]))
    m3 = pya.Region(top.begin_shapes_rec(li["metal3"])).merged()
    # the track's own merged shape carries the via patches of its crossings: keep clear of every via and of
    # every Metal3 shape that leaves the track's band
    band = pya.Region(pya.Box(t.left, t.bottom - 600, t.right, t.top + 600))
    busy = sorted([(b.bbox().left, b.bbox().right) for b in (vias & band).each()] +
                  [(b.bbox().left, b.bbox().right) for b in ((m3 & band) - pya.Region(t)).each()])
    free, x = [], t.left + 1500
    for l, r in busy:
        if l - 1500 > x:
            free.append((x, l - 1500))
        x = max(x, r + 1500)
    if t.right - 1500 > x:
        free.append((x, t.right - 1500))
    if not free:
        sys.exit("plant_fault: track %d has no via-free stretch" % i)
    x0, x1 = max(free, key=lambda f: f[1] - f[0])
    cx = (x0 + x1) // 2 // 10 * 10
    cut = pya.Box(cx - 500, t.bottom - 10, cx + 500, t.top + 10)
    r = pya.Region(top.begin_shapes_rec(li["metal3"])).merged() - pya.Region(cut)
    top.flatten(-1, True)
    top.shapes(li["metal3"]).clear()
    top.shapes(li["metal3"]).insert(r)
    what = "open_track: 1 um gap in track %d (y %.2f, x %.2f..%.2f) at x %.2f um" % (
        i, um(t.center().y), um(t.left), um(t.right), um(cx))
elif mode == "mim_space":
    k = int(args[0]) if args else 2
    gap = float(args[1]) if len(args) > 1 else 0.40
    if k < 2:
        sys.exit("plant_fault: mim_space needs K >= 2")
    top.flatten(-1, True)
    mims = sorted(pya.Region(top.shapes(li["mim"])).merged().each(), key=lambda p: p.bbox().left)
    prev, cur = mims[k - 2].bbox(), mims[k - 1].bbox()
    dx = (prev.right + int(round(gap / dbu))) - cur.left
    if dx >= 0:
        sys.exit("plant_fault: MIM #%d is already closer than %.2f um" % (k, gap))
    r = pya.Region(top.shapes(li["mim"]))
    moved = pya.Region(mims[k - 1]).moved(dx, 0)
    keep = r - pya.Region(mims[k - 1])
    top.shapes(li["mim"]).clear()
    top.shapes(li["mim"]).insert(keep + moved)
    what = "mim_space: MIM #%d moved by %.2f um, now %.2f um from MIM #%d (MIM.b 0.60)" % (
        k, um(dx), gap, k - 1)
else:
    sys.exit("plant_fault: unknown mode " + mode)
ly.write(dst)
print("planted %s: %s -> %s" % (what, src, dst))
