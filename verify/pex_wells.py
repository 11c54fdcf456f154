"""Add the n-well-to-substrate junctions that Magic does not extract to an extracted netlist.

  python verify/pex_wells.py --wells wells.json --ext magic_c/TOP.ext --spice IN.spice --out OUT.spice

Magic's ihp-sg13g2 extract style models no well junction ("TBD ... model as a diode" in its tech
file), and the kit's 4-terminal sg13_hv_pmos has none either.  With bulk tied to drain every PMOS
well sits at a chain node, so each well loads that node with its junction capacitance (and its
leakage at 125 C).  The kit ships no plain NWell/p-substrate diode; the nearest is `ddnwpsub`
(libs.tech/ngspice/models/diodes.lib: the outer NWell/nBuLay-to-substrate junction of `isolbox`,
area + perimeter current and capacitance, T range -40..125 C).  It is used per well with the well's
own area and perimeter: `X<k> <well net> vss ddnwpsub_pex ab=<area> pb=<perimeter>` (xd = 0: the
nwell edge touches the substrate directly, the kit default).

`ddnwpsub_pex` is the kit's `ddnwpsub` subckt, read from $PDK_ROOT at run time and written into the
output with one numerical change: its fixed corner term `doutcapcorner` (cjsw * pj = 389.8 aF/um *
14.4 um = 5.6 fF per well, jsw = 1e-25 A/um) is moved from the sidewall form (area=1e-10, pj=14.4)
to the equivalent area form (area=14.4, pj=0, cj/mj/vj/is = the kit's cjsw/mjsw/php/jsw): the same
C(V) and current.  ngspice's transient stalls ("timestep too small") with the sidewall form as soon as
a well node is forward biased past fc*php (~0.26 V; g3 does so during the start-up of a bench);
the area form runs.  Everything else (bottom area, edge, area-cap terms) is the kit's text.

Well -> net: verify/wells.py lists the merged NWell polygons with their P+ gates; Magic's .ext
`device msubckt sg13_hv_pmos x y ...` lines give each PMOS finger's position and, as the first
quoted node, its substrate (= well) node.  Every well must hold at least one PMOS finger and all
fingers in it must name the same node (checked); the node must be a net of the SPICE netlist.
In an R+C netlist (extresist) a net is split into subnodes `<net>.tN`: the junction goes on the bulk
subnode of a PMOS finger of that net (the resistance between the wells of one net is then neglected
for the junction only). The model subckt is appended after the top subckt, so that readers of "the
first subckt with ports rf vout vss" (analysis.checktag, verify/pex_bench.py) still find the block.
Checked on a one-diode deck (kit 0.3.0, ngspice): the kit's ddnwpsub driven 0.2 +- 0.6 V through 1 kOhm
stops with "Timestep too small" at 0.74 ns; ddnwpsub_pex runs and draws the same current before that.
The output is a build product (build/), never committed.
"""
import argparse
import json
import os
import re
import sys
from pathlib import Path

MODEL = "ddnwpsub_pex"
DIODES_LIB = "ihp-sg13g2/libs.tech/ngspice/models/diodes.lib"


def ext_devices(ext: Path):
    """[(model, x_um, y_um, substrate node)] of the msubckt PMOS/NMOS lines of a Magic .ext file."""
    lscale = None
    out = []
    for line in ext.read_text().splitlines():
        f = line.split()
        if not f:
            continue
        if f[0] == "scale":
            lscale = float(f[3])             # centimicrons per internal unit
        elif f[0] == "device" and len(f) > 7 and f[2].startswith("sg13_hv_"):
            q = re.findall(r'"([^"]*)"', line)
            u = lscale / 100.0
            out.append((f[2], int(f[3]) * u, int(f[4]) * u, q[0]))
    if lscale is None:
        raise RuntimeError(f"{ext}: no scale line")
    return out


def well_nets(wells: list, devs: list):
    """well index -> substrate node of the PMOS fingers inside its bounding box (must be unique)."""
    res = {}
    for w in wells:
        x0, y0, x1, y1 = w["bbox_um"]
        inside = {d[3] for d in devs if d[0] == "sg13_hv_pmos" and x0 <= d[1] <= x1 and y0 <= d[2] <= y1}
        n = sum(1 for d in devs if d[0] == "sg13_hv_pmos" and x0 <= d[1] <= x1 and y0 <= d[2] <= y1)
        if len(inside) != 1:
            raise RuntimeError(f"NWell #{w['index']} box {w['bbox_um']}: PMOS substrate nodes {sorted(inside)}")
        res[w["index"]] = (inside.pop(), n)
    return res


def resolve_node(text: str, net: str, spice) -> str:
    """The SPICE node of Magic's .ext node `net`: the net itself (C netlist) or, in an RC netlist where
    extresist splits the net into subnodes `<net>.tN` / `.nN` (and drops the trailing '#'), the subnode on
    the bulk terminal of the first PMOS finger of that net (the well tie of the finger)."""
    if re.search(rf"(?<!\S){re.escape(net)}(?!\S)", text):
        return net
    b = net.rstrip("#")
    sub = re.compile(rf"^{re.escape(b)}\.[tn]\d+$")
    for line in text.splitlines():
        f = line.split()
        if len(f) > 5 and f[0][:1] in "Xx" and f[5] == "sg13_hv_pmos" and sub.match(f[4]):
            return f[4]
    for tok in re.findall(rf"(?<!\S){re.escape(b)}\.[tn]\d+(?!\S)", text):
        return tok
    raise RuntimeError(f"node {net} not in {spice}")


def pex_model(pdk_root: str) -> str:
    """The kit's ddnwpsub subckt as ddnwpsub_pex (corner term in area form, see the module docstring)."""
    lib = (Path(pdk_root) / DIODES_LIB).read_text()
    m = re.search(r"^\.subckt\s+ddnwpsub\b.*?^\.ends\s+ddnwpsub\b", lib, re.M | re.S | re.I)
    if not m:
        raise RuntimeError(f"no ddnwpsub subckt in {DIODES_LIB}")
    t = m.group(0)
    t = re.sub(r"^\.subckt\s+ddnwpsub\b", f".subckt {MODEL}", t, flags=re.M | re.I)
    t = re.sub(r"^\.ends\s+ddnwpsub\b", f".ends {MODEL}", t, flags=re.M | re.I)
    inst = r"^doutcapcorner\s+bn\s+NWell\s+doutcapcorner_mod\s+area=1\.0e-10\s+pj=mf\*14\.4\s*$"
    if not re.search(inst, t, re.M):
        raise RuntimeError("ddnwpsub: corner instance not as expected (kit changed?)")
    t = re.sub(inst, "doutcapcorner bn NWell doutcapcorner_mod area=mf*14.4 pj=0", t, flags=re.M)
    mm = re.search(r"^\.model\s+doutcapcorner_mod\b.*?(?=^\.model|^\.ends)", t, re.M | re.S)
    body = mm.group(0)
    new = body
    for a, b in (("+jsw=", "+is="), ("+cjsw=", "+cj="), ("+mjsw=", "+mj="), ("+php=", "+vj=")):
        if f"\n{a}" not in new:
            raise RuntimeError(f"ddnwpsub: doutcapcorner_mod has no {a} (kit changed?)")
        new = new.replace(f"\n{a}", f"\n{b}")
    t = t.replace(body, new)
    return (f"* kit diodes.lib ddnwpsub as {MODEL} (verify/pex_wells.py): corner term doutcapcorner in area form\n"
            + t + "\n")


def add_wells(wells_json: Path, ext: Path, spice: Path, out: Path, pdk_root: str | None = None):
    d = json.loads(Path(wells_json).read_text())
    wells = d["wells"]
    nets = well_nets(wells, ext_devices(Path(ext)))
    text = Path(spice).read_text()
    nets = {k: (resolve_node(text, net, spice), n) for k, (net, n) in nets.items()}
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    lines = [f"* n-well / p-substrate junctions (verify/pex_wells.py): kit {MODEL}, area and perimeter "
             f"of each NWell from the GDS (verify/wells.py)"]
    for w in wells:
        net, n = nets[w["index"]]
        x0, y0, x1, y1 = w["bbox_um"]
        lines.append(f"Xnwsub{w['index']} {net} vss {MODEL} ab={w['area_um2']:.6g}p pb={w['perimeter_um']:.6g}u"
                     f"  $ NWell #{w['index']} ({x0:.2f},{y0:.2f})..({x1:.2f},{y1:.2f}) um, {n} PMOS finger(s)")
    # ngspice: '$' starts an in-line comment only after whitespace; keep it simple: put the comment on its own line
    body = []
    for l in lines:
        if "  $ " in l:
            el, com = l.split("  $ ", 1)
            body += [f"* {com}", el]
        else:
            body.append(l)
    m = re.search(r"^\.ends\b", text, re.M | re.I)
    if not m:
        raise RuntimeError(f"{spice}: no .ends")
    text = text[:m.start()] + "\n".join(body) + "\n" + text[m.start():]
    text = text.rstrip("\n") + "\n\n" + pex_model(pdk_root)
    Path(out).write_text(text)
    area = sum(w["area_um2"] for w in wells)
    per = sum(w["perimeter_um"] for w in wells)
    print(f"pex_wells: {len(wells)} {MODEL} junction(s) ({area:.1f} um2, {per:.1f} um) on "
          f"{len({n for n, _ in nets.values()})} net(s) -> {out}")
    return {w["index"]: {"net": nets[w["index"]][0], "pmos_fingers": nets[w["index"]][1],
                         "area_um2": w["area_um2"], "perimeter_um": w["perimeter_um"]} for w in wells}


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--wells", required=True)
    ap.add_argument("--ext", required=True)
    ap.add_argument("--spice", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    add_wells(Path(a.wells), Path(a.ext), Path(a.spice), Path(a.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
