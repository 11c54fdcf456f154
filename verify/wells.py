# N-well geometry for the well-to-substrate junctions that Magic does not extract.
#
#   klayout -b -r verify/wells.py -rd gds=X.gds [-rd top=T] -rd out=wells.json
#   $PYTHON_EXE verify/wells.py X.gds T wells.json          (klayout Python module)
#
# Per merged NWell (31/0) polygon of the top cell (flattened): area [um2], perimeter [um]
# (outer boundary plus holes), number of convex/concave corners, bounding box [um], and the
# P+ devices inside it (Activ & pSD & GatPoly = gate boxes, their centres in um) so that
# verify/pex_wells.py can map each well to the extracted net of the PMOS bulks it holds.
# Wells are numbered in the order of verify/guardring.py (left, bottom).
import json
import sys

try:
    import pya  # inside klayout
except ImportError:
    import klayout.db as pya

L = {"activ": (1, 0), "gatpoly": (5, 0), "psd": (14, 0), "nwell": (31, 0)}


def region(ly, cell, name):
    li = ly.find_layer(*L[name])
    if li is None:
        return pya.Region()
    return pya.Region(cell.begin_shapes_rec(li)).merged()


def measure(path, topname=None):
    ly = pya.Layout()
    ly.read(path)
    if topname:
        top = ly.cell(topname)
    else:
        top = [c for c in ly.top_cells() if not c.name.startswith("$$$")][0]
    dbu = ly.dbu
    r = {k: region(ly, top, k) for k in L}
    gates = (r["activ"] & r["psd"] & r["gatpoly"])
    wells = sorted(r["nwell"].each(), key=lambda p: (p.bbox().left, p.bbox().bottom))
    out = []
    for i, w in enumerate(wells):
        bb = w.bbox()
        wr = pya.Region(w)
        g = [p.bbox().center() for p in (gates & wr).each()]
        out.append({
            "index": i + 1,
            "area_um2": w.area() * dbu * dbu,
            "perimeter_um": w.perimeter() * dbu,
            "corners": w.num_points(),
            "holes": w.holes(),
            "bbox_um": [bb.left * dbu, bb.bottom * dbu, bb.right * dbu, bb.top * dbu],
            "pgates_um": [[c.x * dbu, c.y * dbu] for c in g],
        })
    return top.name, out


def main(path, topname, outpath):
    name, wells = measure(path, topname)
    with open(outpath, "w") as f:
        json.dump({"gds": path, "top": name, "layer": "NWell 31/0", "wells": wells}, f, indent=1)
    a = sum(w["area_um2"] for w in wells)
    p = sum(w["perimeter_um"] for w in wells)
    print("wells %s: %d NWell polygon(s), %.1f um2, %.1f um perimeter -> %s" % (name, len(wells), a, p, outpath))
    return 0


if __name__ == "__main__":
    if "gds" in globals():       # klayout -b -r verify/wells.py -rd gds=... -rd out=...
        main(gds, globals().get("top") or None, globals().get("out") or "wells.json")  # noqa: F821
    else:
        if len(sys.argv) < 4:
            print(__doc__ if __doc__ else "usage: wells.py X.gds TOP OUT.json")
            sys.exit(2)
        sys.exit(main(sys.argv[1], sys.argv[2] or None, sys.argv[3]))
