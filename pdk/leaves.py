# Device leaves from the kit's SG13_dev PCells (IHP SG13G2).
#
# Run (KLayout, not -b: PCells need the GUI-less application with macros):
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#     klayout -zz -r pdk/leaves.py -rd spec=build/tag/leaves_spec.json -rd out=build/tag/leaves
#
# spec: JSON list of {"name", "kind": pmos|nmos|cmim|rhigh, "w", "l", ["ng"], ["b"]}
#       with parameters as kit strings ("16u", "0.4u", "4").
# out:  directory; writes <name>.gds per leaf (one static cell <name>, flattened,
#       no $$$CONTEXT_INFO$$$) and leaves.json with each leaf's bbox and
#       terminal shapes in database units (1 nm):
#   mos:   activ, sd (Metal1 strips, left to right), poly (gate fingers)
#   cmim:  mim, metal5 (bottom plate), topmetal1 (top plate)
#   rhigh: pins (the two Metal1 contact pads)
import json
import os
import pya

PCELL = {"pmos": "pmosHV", "nmos": "nmosHV", "cmim": "cmim", "rhigh": "rhigh"}


def boxes(cell, ly, layer, dt=0):
    li = ly.find_layer(layer, dt)
    if li is None:
        return []
    out = []
    for s in cell.shapes(li).each():
        if s.is_box() or s.is_polygon() or s.is_path():
            b = s.bbox()
            out.append([b.left, b.bottom, b.right, b.top])
    return sorted(out)


def main():
    spec = json.load(open(spec_path))
    os.makedirs(out_dir, exist_ok=True)
    info = {}
    for d in spec:
        ly = pya.Layout()
        ly.technology_name = "sg13g2"
        ly.dbu = 0.001
        params = {k: str(d[k]) for k in ("w", "l", "ng", "b") if k in d}
        pc = ly.create_cell(PCELL[d["kind"]], "SG13_dev", params)
        if pc is None:
            raise SystemExit("leaves.py: cannot create %s (KLAYOUT_PATH? -zz not -b?)" % PCELL[d["kind"]])
        top = ly.create_cell(d["name"])
        top.insert(pya.CellInstArray(pc.cell_index(), pya.Trans()))
        top.flatten(-1, True)
        for ci in [c.cell_index() for c in ly.each_cell() if c.cell_index() != top.cell_index()]:
            ly.delete_cell(ci)
        # drop the KLayout annotation layer (TEXT 63/0); keep all process layers
        li = ly.find_layer(63, 0)
        if li is not None:
            top.shapes(li).clear()
        opt = pya.SaveLayoutOptions()
        opt.format = "GDS2"
        opt.write_context_info = False
        opt.gds2_write_timestamps = False
        ly.write(os.path.join(out_dir, d["name"] + ".gds"), opt)
        b = top.bbox()
        e = {"kind": d["kind"], "bbox": [b.left, b.bottom, b.right, b.top]}
        if d["kind"] in ("pmos", "nmos"):
            act = boxes(top, ly, 1)
            big = max(act, key=lambda r: (r[2] - r[0]) * (r[3] - r[1]))
            e["activ"] = big
            e["sd"] = sorted(boxes(top, ly, 8), key=lambda r: r[0])
            e["poly"] = sorted(boxes(top, ly, 5), key=lambda r: r[0])
        elif d["kind"] == "cmim":
            e["mim"] = boxes(top, ly, 36)[0]
            e["metal5"] = boxes(top, ly, 67)[0]
            e["topmetal1"] = boxes(top, ly, 126)[0]
        elif d["kind"] == "rhigh":
            e["pins"] = boxes(top, ly, 8, 2)
        info[d["name"]] = e
    with open(os.path.join(out_dir, "leaves.json"), "w") as f:
        json.dump(info, f, indent=1, sort_keys=True)
        f.write("\n")


spec_path = globals().get("spec")
out_dir = globals().get("out")
if not spec_path or not out_dir:
    raise SystemExit("usage: klayout -zz -r pdk/leaves.py -rd spec=SPEC.json -rd out=DIR")
main()
