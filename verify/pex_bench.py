"""Post-layout check of the Magic extraction (verify/pex.sh) with the project's rectifier bench.

  .venv/bin/python verify/pex_bench.py [--variant variants/tag.toml] [--amp 0.4] [--raw X.spice ...]

1. Renames the extracted chain nets to the schematic names (a1..aN, b1..bN-1, g2.., vbn) by walking the
   main chain from vout (bulk-to-drain PMOS fingers of the main geometry, then the input NMOS), so the
   bench's .ic on x1.a1 .. x1.b4 lands; other nets keep Magic's names. In an RC netlist each net is split
   into subnodes (net.tN / net.nN): they become name_tN / name_nN and one terminal subnode is named `name`.
2. Runs analysis.rectbench.bench (settled, 200 cycles, last 50 measured) at tt 27 C on the schematic
   netlist and on each renamed extracted netlist; prints Vout / Pin / PCE side by side and the
   parasitic inventory (C to vss, R, diodes).
"""
import argparse
import re
import sys
from collections import Counter, defaultdict
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))
from analysis import checktag as ct  # noqa: E402
from analysis import rectbench as rb  # noqa: E402

SUB = re.compile(r"^(.*)\.([tn]\d+)$")


def base(n):
    m = SUB.match(n)
    return m.group(1) if m else n


def lines_of(text):
    out = []
    for raw in text.splitlines():
        if raw.startswith("+") and out:
            out[-1] += " " + raw[1:]
        else:
            out.append(raw)
    return out


def chain_map(lines, stages):
    """base net -> schematic name, from the X lines of the extracted top subckt."""
    mos = []
    for l in lines:
        f = l.split()
        if f and f[0][0] in "Xx" and len(f) > 5 and not f[0].startswith(".") and f[5].startswith("sg13_hv_"):
            mos.append((f[5], *(base(x) for x in f[1:5]), " ".join(p for p in f[6:] if p[:2] in ("w=", "l="))))
    # main chain fingers: the most common (w, l) of bulk-to-drain PMOS among pairs with many fingers
    pm = [m for m in mos if m[0] == "sg13_hv_pmos"]
    groups = Counter()
    for t, d, g, s, b, wl in pm:
        dd, ss = (d, s) if b == d else (s, d)
        if b == dd:
            groups[(dd, g, ss, wl)] += 1
    top_n = max(groups.values())
    main = {k[0]: k for k, n in groups.items() if n == top_n}  # drain -> (d, g, s, wl)
    names = {"vout": "vout", "rf": "rf", "vss": "vss"}
    chain = [n for k in range(1, stages + 1) for n in (f"a{k}", f"b{k}")][:-1]  # a1 b1 ... aN
    node, k = "vout", len(chain)
    gi = 2 * stages
    while node in main and k > 0:
        d, g, s, _ = main[node]
        names.setdefault(g, f"g{gi}")
        gi -= 1
        k -= 1
        names[s] = chain[k]
        node = s
    if k:
        raise RuntimeError(f"chain walk stopped at {node} with {k} nodes left")
    a1 = [m for m in mos if m[0] == "sg13_hv_nmos" and "vss" in (m[1], m[3]) and names.get(m[1]) == "a1"
          or m[0] == "sg13_hv_nmos" and names.get(m[3]) == "a1"]
    if a1:
        names.setdefault(a1[0][2], "vbn")
    return names


def rename(src: Path, dst: Path, stages: int):
    text = src.read_text()
    lines = lines_of(text)
    names = chain_map(lines, stages)
    named_exact = set()
    out = []
    for l in lines:
        f = l.split()
        if not f or f[0][0] not in "XxRrCcDd":
            out.append(l)
            continue
        # element: rename node tokens (everything up to the model / value)
        nn = {"X": None, "R": 2, "C": 2, "D": 2}[f[0][0].upper()]
        idx = range(1, len(f)) if nn is None else range(1, 1 + nn)
        for i in idx:
            t = f[i]
            if "=" in t or t == "$":
                break
            b = base(t)
            if b in names:
                m = SUB.match(t)
                f[i] = names[b] if not m else f"{names[b]}_{m.group(2)}"
        out.append(" ".join(f))
    # RC: give each renamed net one plain node (the first X terminal subnode) for .ic / probes
    text = "\n".join(out) + "\n"
    for b, s in names.items():
        if re.search(rf"(?<!\S){re.escape(s)}(?!\S)", text):
            continue
        m = re.search(rf"(?<!\S){re.escape(s)}_([tn]\d+)(?!\S)", text)
        if m:
            text = re.sub(rf"(?<!\S){re.escape(m.group(0))}(?!\S)", s, text)
    # nodes reached only by parasitic capacitors (e.g. Magic's node under the rhigh body) float at DC:
    # ngspice's operating point is then singular and the bench's .ic is lost. Tie each with 1 TOhm to vss.
    cap_nodes, dev_nodes = set(), set()
    for l in text.splitlines():
        f = l.split()
        if not f or f[0][0] not in "XxRrCcDd":
            continue
        if f[0][0] in "Cc":
            cap_nodes.update(f[1:3])
        elif f[0][0] in "Xx":
            dev_nodes.update(t for t in f[1:] if "=" not in t and not t.startswith(("sg13_", "cap_", "rhigh")))
        else:
            dev_nodes.update(f[1:3])
    ports = re.search(r"^\.subckt\s+\S+\s+(.*)$", text, re.M | re.I).group(1).split()
    floating = sorted(cap_nodes - dev_nodes - set(ports))
    if floating:
        ties = "".join(f"Rfloat{i} {n} vss 1e12\n" for i, n in enumerate(floating))
        text = re.sub(r"^(\.ends)", lambda m: "* DC ties of capacitor-only nodes (verify/pex_bench.py)\n" + ties + m.group(1),
                      text, count=1, flags=re.M | re.I)
        print(f"{dst.name}: tied {len(floating)} capacitor-only node(s) to vss by 1 TOhm: {' '.join(floating)}")
    # Magic's generated names end in '#': not a character for ngspice vectors (v(x1.w_2176_16220#)); drop it
    text = re.sub(r"(?<=\w)#(?=\s|$)", "", text, flags=re.M)
    dst.write_text(text)
    return names


def inventory(p: Path):
    ls = lines_of(p.read_text())
    el = Counter(l[0].upper() for l in ls if l[:1].isalpha())
    cv = [l for l in ls if l[:1] and l[:1] in "Cc" and "vss" in l.split()[1:3]]
    tot = sum(float(re.sub(r"([0-9.e+-]+)([fpn]?).*", lambda m: str(float(m.group(1)) * {"f": 1e-15, "p": 1e-12, "n": 1e-9, "": 1}[m.group(2)]), l.split()[3])) for l in cv)
    dev = Counter(next((x for x in l.split()[1:] if x.startswith(("sg13_", "cap_", "rhigh", "ddnwpsub"))), "?")
                  for l in ls if l[:1] and l[:1] in "Xx")
    return dict(dev), el.get("C", 0), len(cv), tot, el.get("R", 0), el.get("D", 0)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--variant", default=str(REPO / "variants/tag.toml"))
    ap.add_argument("--schematic", default=str(REPO / "build/tag/tag.spice"))
    ap.add_argument("--raw", nargs="+", default=[str(REPO / "build/tag/pex/tag_rect_pex_c.spice")])
    ap.add_argument("--amp", type=float, default=0.4)
    ap.add_argument("--out", default=str(REPO / "build/tag/pex"))
    a = ap.parse_args()
    out = Path(a.out)
    blk = ct.make_block(Path(a.variant), Path(a.schematic), {}, out)
    cond = rb.Cond()
    rows = []
    r = rb.bench(blk.netlist, blk.subckt, blk.stages, cond, a.amp, blk.freq, blk.rl, blk.cl, out / "bench_sch")
    rows.append(("schematic " + Path(a.schematic).name, r))
    for raw in a.raw:
        raw = Path(raw)
        ren = out / (raw.stem.replace("_pex", "_pex_named") + ".spice")
        names = rename(raw, ren, blk.stages)
        dev, nc, ncv, ctot, nr, nd = inventory(ren)
        print(f"{ren.name}: {dev}; C {nc} ({ncv} to vss, {ctot * 1e15:.1f} fF), R {nr}, D {nd}; "
              f"renamed {len(names) - 3} nets")
        r = rb.bench(ren, blk.subckt, blk.stages, cond, a.amp, blk.freq, blk.rl, blk.cl, out / f"bench_{raw.stem}")
        rows.append(("extracted " + raw.name, r))
    print(f"tt 27 C, A = {a.amp} V at {blk.freq / 1e6:g} MHz, RL {blk.rl:g} ohm, CL {blk.cl:g} F")
    for name, r in rows:
        print(f"  {name:40s} Vout {r.vout:.4f} V  Pin {r.pin_dbm:7.2f} dBm  PCE {100 * r.pce:5.2f} %  "
              f"settled {r.settled} (err {r.settle_err_v * 1e3:.2f} mV)")


if __name__ == "__main__":
    main()
