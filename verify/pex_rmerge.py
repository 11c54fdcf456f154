"""Merge the very small resistors of an R+C extracted netlist (Magic extresist) into single nodes.

  python verify/pex_rmerge.py --in IN.spice --out OUT.spice [--rmin 0.05] [--series]

Magic's `extresist` splits every net into subnodes joined by wire and via resistors; in the tag
rectifier most of them are short Metal3-TopMetal2 pieces and via stacks.  Every subnode is a row of the
circuit matrix, so this step joins the two ends of every resistor below --rmin (union-find over the
resistor graph), renames the joined subnodes to one representative (a subckt port if there is one, else
a name without a subnode suffix, else the shortest), drops those resistors and any capacitor whose ends
became one node, and keeps everything else unchanged.  Resistors of --rmin and above stay as extracted;
--series then eliminates wire-only subnodes exactly (series, stubs, star-delta: the resistance between
kept nodes is unchanged).
The threshold is set by power, not by voltage drop: the rectifier's input is high-Q, so the RF current
in the rf feed is about 1 mA rms and in each pumped node a few 0.1 mA rms at -20 dBm.  A merged 0.5 Ohm
on the rf bus would hide 0.5 uW, about 5 % of the input power (the 1 Ohm default of the first version
did exactly that: the R+C bench read 35 % PCE where the unreduced netlist gave about 30 %).  At the
0.05 Ohm default a merged resistor hides at most about 0.05 uW even on the rf feed (0.5 %), and the
reduced tag netlist keeps about 1400 of 5350 resistors (1 Ohm: 1170).  Prints what it merged; the output
is a build product (build/), never committed.
"""
import argparse
import re
import sys
from pathlib import Path

UNIT = {"": 1.0, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def value(tok: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", tok)
    if not m:
        raise ValueError(f"not a value: {tok}")
    u = m.group(2).lower()
    u = "meg" if u.startswith("meg") else u[:1]
    return float(m.group(1)) * UNIT.get(u, 1.0)


def nodes_of(tokens):
    """Indices of the node tokens of an element line (R/C/D: 2 nodes; X: all up to the subckt name)."""
    kind = tokens[0][0].upper()
    if kind in "RCD":
        return [1, 2]
    if kind == "X":
        plain = [i for i, t in enumerate(tokens) if i > 0 and "=" not in t]
        return plain[:-1]            # the last plain token is the subckt/model name
    if kind == "M":
        return [1, 2, 3, 4]
    return []


def merge(text: str, rmin: float, series: bool = False):
    lines = text.splitlines()
    ports = set()
    for ln in lines:
        t = ln.split()
        if t and t[0].lower() == ".subckt":
            ports |= set(t[2:])
    parent = {}

    def find(a):
        parent.setdefault(a, a)
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a

    small = set()
    for i, ln in enumerate(lines):
        t = ln.split()
        if len(t) >= 4 and t[0][0] in "Rr" and value(t[3]) < rmin:
            small.add(i)
            ra, rb = find(t[1]), find(t[2])
            if ra != rb:
                parent[ra] = rb
    groups = {}
    for n in list(parent):
        groups.setdefault(find(n), []).append(n)

    def rank(n):
        return (n not in ports, "." in n, len(n), n)
    rep = {}
    for members in groups.values():
        r = min(members, key=rank)
        for n in members:
            if n != r:
                rep[n] = r
    out, dropped_c = [], 0
    for i, ln in enumerate(lines):
        if i in small:
            continue
        t = ln.split()
        if not t or t[0].startswith(("*", ".", "+")):
            out.append(ln)
            continue
        idx = nodes_of(t)
        for j in idx:
            t[j] = rep.get(t[j], t[j])
        if t[0][0] in "Cc" and t[1] == t[2]:
            dropped_c += 1
            continue
        out.append(" ".join(t))
    st = {"resistors_merged": len(small), "nodes_removed": len(rep), "caps_dropped": dropped_c}
    if series:
        out, st["series_nodes_removed"] = eliminate(out, ports)
    return "\n".join(out) + "\n", st


def eliminate(lines, ports):
    """Remove wire subnodes that only resistors and capacitors touch: a node with two resistors becomes
    one resistor R1 + R2 (series), a node with one resistor (a stub) joins its neighbour, a node with three
    resistors to three nodes becomes their delta (star-mesh, exact for the resistors); the node's
    capacitors are moved, in equal parts, to those neighbours.  The R*C of such a piece is
    below 1e-13 s here (tens of Ohm, fF), five decades under the RF period, so the terminals see the same
    network.  Nodes that a device, a port or a source touches stay."""
    el = {}                        # id -> [kind, name, a, b, value, rest]  (R and C only)
    keep = []                      # other lines, in order
    fixed = set(ports) | {"0"}
    order = []
    for ln in lines:
        t = ln.split()
        if t and t[0][0] in "RrCc" and len(t) >= 4 and not t[0].startswith("*"):
            try:
                v = value(t[3])
            except ValueError:
                keep.append(ln)
                order.append(None)
                continue
            el[len(el)] = [t[0][0].upper(), t[0], t[1], t[2], v, t[4:]]
            order.append(len(el) - 1)
            continue
        keep.append(ln)
        order.append(None)
        if t and not t[0].startswith(("*", ".", "+")):
            fixed |= {t[j] for j in nodes_of(t)}
    at = {}
    for k, e in el.items():
        for n in (e[2], e[3]):
            at.setdefault(n, set()).add(k)
    removed = 0
    newid = len(el)
    work = [n for n in at if n not in fixed]

    def parallel(n):
        """Join the resistors that run between the same two nodes at n (1/R adds)."""
        nonlocal newid
        by = {}
        for k in [k for k in at[n] if el[k][0] == "R"]:
            by.setdefault(frozenset((el[k][2], el[k][3])), []).append(k)
        for ks in by.values():
            if len(ks) > 1:
                e0 = el[ks[0]]
                g = sum(1.0 / el[k][4] for k in ks)
                for k in ks:
                    for m in (el[k][2], el[k][3]):
                        at[m].discard(k)
                    del el[k]
                el[newid] = ["R", e0[1], e0[2], e0[3], 1.0 / g, []]
                at[e0[2]].add(newid); at[e0[3]].add(newid)
                newid += 1
    while work:
        n = work.pop()
        if n in at:
            parallel(n)
        if n in fixed or n not in at:
            continue
        rs = [k for k in at[n] if el[k][0] == "R"]
        cs = [k for k in at[n] if el[k][0] == "C"]
        other = lambda k: el[k][3] if el[k][2] == n else el[k][2]  # noqa: E731
        if len(rs) == 2 and other(rs[0]) != other(rs[1]) and other(rs[0]) != n and other(rs[1]) != n:
            a, b = other(rs[0]), other(rs[1])
            r = el[rs[0]][4] + el[rs[1]][4]
            targets = [(a, 0.5), (b, 0.5)]
            at[a].discard(rs[0]); at[b].discard(rs[1])
            el[newid] = ["R", el[rs[0]][1], a, b, r, []]
            at[a].add(newid); at[b].add(newid)
            newid += 1
        elif len(rs) == 1 and other(rs[0]) != n:
            a = other(rs[0])
            targets = [(a, 1.0)]
            at[a].discard(rs[0])
        elif len(rs) == 3 and len({other(k) for k in rs}) == 3 and n not in {other(k) for k in rs}:
            # star -> delta (exact for the resistors): R_ab = Ra Rb (1/Ra + 1/Rb + 1/Rc)
            nb = [(other(k), el[k][4]) for k in rs]
            g = sum(1.0 / r for _, r in nb)
            for k in rs:
                at[other(k)].discard(k)
            for i in range(3):
                for j in range(i + 1, 3):
                    (a, ra), (b, rb) = nb[i], nb[j]
                    el[newid] = ["R", f"{el[rs[0]][1]}_{i}{j}", a, b, ra * rb * g, []]
                    at[a].add(newid); at[b].add(newid)
                    newid += 1
            targets = [(a, 1.0 / 3) for a, _ in nb]
        else:
            continue
        for k in rs:
            del el[k]
        for k in cs:
            c = el.pop(k)
            o = c[3] if c[2] == n else c[2]
            at[o].discard(k)
            for tnode, f in targets:
                if tnode == o:
                    continue
                el[newid] = ["C", f"{c[1]}_{tnode}", tnode, o, c[4] * f, []]
                at[tnode].add(newid); at[o].add(newid)
                newid += 1
        del at[n]
        removed += 1
        for t, _ in targets:
            parallel(t)
        work += [t for t, _ in targets if t not in fixed]
    # capacitors between the same two nodes are one capacitor (the elimination spreads each removed node's
    # capacitors over its neighbours, so without this the count grows with every step)
    cap = {}
    for k in [k for k, e in el.items() if e[0] == "C"]:
        e = el[k]
        pair = tuple(sorted((e[2], e[3])))
        if pair in cap:
            el[cap[pair]][4] += e[4]
            del el[k]
        else:
            cap[pair] = k
    out = [ln for ln in keep]
    # original order for the untouched lines; new R/C at the end, numbered afresh
    body = [f"{e[1] if e[0] == 'R' else 'C'}{'' if e[0] == 'R' else k} {e[2]} {e[3]} {e[4]:.9g}" for k, e in el.items()]
    ends = [i for i, ln in enumerate(out) if ln.split()[:1] and ln.split()[0].lower() == ".ends"]
    i = ends[0] if ends else len(out)
    return out[:i] + body + out[i:], removed


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--in", dest="src", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--rmin", type=float, default=0.05, help="resistors below this [Ohm] are merged (default 0.05)")
    ap.add_argument("--series", action="store_true",
                    help="also eliminate wire subnodes touched only by resistors and capacitors (see eliminate)")
    a = ap.parse_args(argv)
    text, st = merge(Path(a.src).read_text(), a.rmin, a.series)
    Path(a.out).write_text(text)
    print(f"pex_rmerge: {st['resistors_merged']} resistors below {a.rmin:g} Ohm merged, "
          f"{st['nodes_removed']} subnodes removed, {st['caps_dropped']} shorted capacitors dropped"
          + (f", {st['series_nodes_removed']} series/stub subnodes eliminated" if a.series else "") + f" -> {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
