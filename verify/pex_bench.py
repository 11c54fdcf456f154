"""Post-layout check of the Magic extraction (verify/pex.sh) with the project's rectifier bench.

  .venv/bin/python verify/pex_bench.py [--variant variants/tag.toml] [--amp 0.4] [--raw X.spice ...]
                                       [--no-bench] [--json OUT.json]

1. Renames the extracted chain nets to the manifest's names (pumped, storage and gate nets) by walking the
   manifest's main chain from vout (bulk-to-drain PMOS fingers of the main geometry, then the first device), so the
   bench's .ic on x1.a1 .. x1.b4 lands; other nets keep Magic's names. In an RC netlist each net is split
   into subnodes (net.tN / net.nN): they become name_tN / name_nN and one terminal subnode is named `name`.
   Model subckts after the top subckt (the n-well junction model of verify/pex_wells.py) pass unchanged.
   Nodes reached only by capacitors (Magic's node of the substrate under the rhigh body, which its
   extract style separates from vss) get a 1 TOhm DC tie to ground: without it the operating point is
   singular and the bench's .ic is lost. The n-well junctions do not touch that node, so the tie stays;
   at 920 MHz its 0.13 pF to vss holds it anyway. The ties are bench elements, not layout: they stand
   outside the extracted subckt (after its .ends, see bench_ties), whose body stays the extracted circuit.
2. Prints the parasitic inventory (devices, C and C to vss, R, junctions) of each renamed netlist;
   with --no-bench stops there.
3. Runs analysis.rectbench.bench_wave (every node settled by Newton shooting, the gate's first-point budget;
   the last 50 of 100 recorded cycles measured) at tt 27 C on the schematic netlist and on each renamed
   extracted netlist (one job each, side by side; an R + C netlist starts from the settled state of the
   C-only netlist of the same layout, seed_state); prints Vout / Pin / PCE side by side; --json writes rows
   (with each settled state, for the cross-check deck) and inventories. Exit 1 if a bench did not settle.
"""
import argparse
import re
import sys
from collections import Counter, defaultdict
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))
from analysis import checktag as ct  # noqa: E402
from analysis import circuit  # noqa: E402
from analysis import rectbench as rb  # noqa: E402
from analysis import runner  # noqa: E402
from analysis import spec as specmod  # noqa: E402

SUB = re.compile(r"^(.*)\.([tn]\d+)$")
# points per RF cycle of the shooting (record) runs and of the Jacobian's finite-difference runs
PPC = {"record": 100, "probe": 25}
SEEDED_WARMUP = 200  # cycles of plain transient before Newton on an R + C netlist started from the C-only state


def seed_state(netlist: Path, blk, cond, rundir: Path, seed: dict) -> dict:
    """The shooting state of ``netlist`` (an R + C extraction) from the settled state of the C-only extraction
    of the same layout: each node takes the voltage of its net (Magic's R subnodes net.nK / net.tK that of
    net); a node the C-only state lacks keeps its quasi-static start (rectbench.dc_ic)."""
    src = seed["state"]
    st = rb.dc_ic(netlist, blk.subckt, blk.cell, cond, src["vout"], rundir)
    for k in st:
        m = SUB.match(k)
        b = m.group(1) if m else k
        if b in src:
            st[k] = src[b]
    return st


def base(n):
    m = SUB.match(n)
    return m.group(1) if m else n


lines_of = circuit.logical_lines   # the package's one SPICE reader


def chain_map(lines, cell):
    """base net -> manifest net name, from the X lines of the extracted top subckt and the manifest's
    rectifier ``cell`` (analysis.circuit.Cell): the walk follows the manifest's main chain (role chain)
    from vout, drain to source: at each step the extracted finger group of the main geometry whose drain
    (the bulk-tied diffusion) is the current net gives the device's source and gate nets, named as the
    manifest names them; then the first device (role first): the finger(s) of its model between the
    named net of its drain / source and the other one give its gate net."""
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
    names = {p: p for p in cell.ports}
    by_drain = {x.terminals["d"]: x for x in cell.by_role("chain")}
    node, mnode = "vout", "vout"
    while mnode in by_drain:
        dev = by_drain[mnode]
        if node not in main:
            raise RuntimeError(f"chain walk stopped at {dev.name} (manifest drain {mnode}, extracted {node})")
        d, g, s, _ = main[node]
        names.setdefault(g, dev.terminals["g"])
        names[s] = dev.terminals["s"]
        node, mnode = s, dev.terminals["s"]
    inv = {v: k for k, v in names.items()}
    for first in cell.by_role("first"):
        t = first.terminals
        ends = {inv.get(t["d"]), inv.get(t["s"])}
        fin = [m for m in mos if m[0] == first.model and {m[1], m[3]} == ends]
        if fin:
            names.setdefault(fin[0][2], t["g"])
    return names


def rename_text(text: str, cell):
    """Extracted netlist text -> (text with the chain nets renamed to the manifest's names, names).
    Only node names change (and Magic's trailing '#'); no element is added or removed."""
    lines = lines_of(text)
    names = chain_map(lines, cell)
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
    # Magic's generated names end in '#': not a character for ngspice vectors (v(x1.w_2176_16220#)); drop it
    text = re.sub(r"(?<=\w)#(?=\s|$)", "", text, flags=re.M)
    return text, names


TOP = re.compile(r"^\.subckt\s+\S+\s+(rf\s+vout\s+vss\b.*)$", re.M | re.I)


def floating_nodes(text: str):
    """Nodes of the top subckt (ports rf vout vss) reached only by capacitors (e.g. Magic's node under
    the rhigh body): they float at DC, ngspice's operating point is then singular and the .ic is lost."""
    top = circuit.block_subckt(text)
    cap_nodes, dev_nodes = set(), set()
    for c in top.cards:
        if c.letter not in "XRCD":
            continue
        (cap_nodes if c.letter == "C" else dev_nodes).update(c.nodes)
    return sorted(cap_nodes - dev_nodes - set(top.ports))


BENCH_INSTANCE = "x1"  # the DUT instance of every rectifier bench: X1 rf vout 0 <subckt> (analysis/rectbench.py)


def bench_ties(text: str, floating) -> str:
    """The DC ties of `floating` as bench elements, inserted right after the top subckt's .ends line.

    The extracted subckt must stay exactly the extracted circuit (no ideal element in a signed-off block;
    a 1 TOhm tie is a bench crutch, not layout), so the ties stand outside it. Exposing each node as an extra
    port would change the 3-port interface that every bench, the gate and tests/test_pex.py instantiate
    (X1 rf vout 0 <subckt>); instead the tie reaches the internal node by its hierarchical name x1.<node>
    (ngspice names node n of instance X1 `x1.n`, as the benches' .ic and probes already use) and goes to the
    bench ground 0, which is the block's vss port in every bench. A deck that instantiates the block under
    another name gets a dangling, harmless 1 TOhm resistor instead of the tie."""
    if not floating:
        return text
    ties = ("* DC ties of the capacitor-only nodes of the extracted block (verify/pex_bench.py): bench elements\n"
            f"* outside the extracted subckt, on its internal nodes through the bench's DUT instance "
            f"{BENCH_INSTANCE.upper()} (node {BENCH_INSTANCE}.<n>), 1 TOhm to ground 0 (the block's vss in the benches)\n"
            + "".join(f"Rfloat{i} {BENCH_INSTANCE}.{n} 0 1e12\n" for i, n in enumerate(floating)))
    top = TOP.search(text)
    end = re.compile(r"^\.ends\b[^\n]*\n?", re.M | re.I).search(text, top.end())
    tail = text[end.end():]
    head = text[:end.end()] if text[:end.end()].endswith("\n") else text[:end.end()] + "\n"
    return head + ties + tail


def wrap(text: str, cell):
    """Extracted netlist text -> (bench-ready text, names, floating nodes): chain nets renamed, the
    extracted subckt otherwise unchanged, DC ties of its capacitor-only nodes after it (bench_ties)."""
    text, names = rename_text(text, cell)
    floating = floating_nodes(text)
    return bench_ties(text, floating), names, floating


def rename(src: Path, dst: Path, cell):
    text, names, floating = wrap(src.read_text(), cell)
    if floating:
        print(f"{dst.name}: tied {len(floating)} capacitor-only node(s) to ground by 1 TOhm (bench side, "
              f"outside the subckt): {' '.join(floating)}")
    dst.write_text(text)
    return names


def top_body(text: str) -> str:
    """Text of the top subckt (ports rf vout vss), without the model subckts added after it."""
    m = re.search(r"^\.subckt\s+\S+\s+rf\s+vout\s+vss\b.*?^\.ends\b", text, re.M | re.S | re.I)
    return m.group(0) if m else text


def inventory(p: Path):
    """(devices by model, C count, C to vss count, C to vss total [F], R count, D count) of the top subckt
    (the bench's DC ties, Rfloat*, are not in it)."""
    cards = [c for c in circuit.block_subckt(p).cards if not c.name.startswith("Rfloat")]
    el = Counter(c.letter for c in cards)
    cv = [c for c in cards if c.letter == "C" and "vss" in c.nodes]
    tot = sum(circuit.number(c.model) for c in cv)
    dev = Counter(c.model for c in cards if c.letter == "X")
    return dict(dev), el.get("C", 0), len(cv), tot, el.get("R", 0), el.get("D", 0)


def cap_bottom_plates(spice: Path):
    """Per cap_cmim: its MINUS (Metal5 bottom plate) net and the extracted C of that net to vss."""
    cards = circuit.block_subckt(spice).cards
    cvss = Counter()
    caps = []
    for c in cards:
        if c.letter == "C" and "vss" in c.nodes:
            n = c.nodes[1] if c.nodes[0] == "vss" else c.nodes[0]
            cvss[base(n)] += circuit.number(c.model)
        elif c.letter == "X" and c.model == "cap_cmim":
            caps.append((c.name, base(c.nodes[0]), base(c.nodes[1])))
    return [(name, minus, cvss.get(minus, 0.0)) for name, plus, minus in caps]


value = circuit.number


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--variant", default=str(REPO / "variants/tag.toml"))
    ap.add_argument("--schematic", default=str(REPO / "build/tag/tag.spice"))
    ap.add_argument("--raw", nargs="+", default=[str(REPO / "build/tag/pex/tag_rect_pex_c.spice")])
    # the CI post-layout point (corner, temperature, amplitude) is spec/tag.toml [postlayout] ci_point
    pt = specmod.load("tag")["postlayout"]["ci_point"]
    ap.add_argument("--amp", type=float, default=pt["amp_v"])
    ap.add_argument("--corner", default=pt["corner"])
    ap.add_argument("--temp", type=float, default=pt["temp_c"])
    ap.add_argument("--out", default=str(REPO / "build/tag/pex"))
    ap.add_argument("--json", help="write the bench rows and inventories as JSON here")
    ap.add_argument("--no-bench", action="store_true", help="only rename and count (no ngspice)")
    ap.add_argument("--record-ppc", type=int, default=PPC["record"], help="points per RF cycle of the shooting runs")
    ap.add_argument("--probe-ppc", type=int, default=PPC["probe"], help="points per RF cycle of the Jacobian runs")
    a = ap.parse_args()
    out = Path(a.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    blk = ct.make_block(Path(a.variant), Path(a.schematic), {}, out)
    cond = rb.Cond(mos=a.corner, temp=a.temp)
    cname = specmod.cond_name(a.corner, a.temp)
    inv, named = {}, []
    for raw in a.raw:
        raw = Path(raw)
        ren = out / (raw.stem.replace("_pex", "_pex_named") + ".spice")
        names = rename(raw, ren, blk.cell)
        dev, nc, ncv, ctot, nr, nd = inventory(ren)
        inv[raw.name] = {"devices": dev, "c": nc, "c_to_vss": ncv, "c_to_vss_f": ctot, "r": nr, "d": nd}
        print(f"{ren.name}: {dev}; C {nc} ({ncv} to vss, {ctot * 1e15:.1f} fF), R {nr}, D {nd}; "
              f"renamed {len(names) - 3} nets", flush=True)
        named.append((raw, ren))
    rows = []
    if not a.no_bench:
        # one ngspice process per bench (runner: num_threads=1), benches side by side: the schematic and the
        # netlists without resistors first, then each R + C netlist from the settled state of the C-only
        # netlist of the same layout (its nets carry the same names; Magic's R subnodes .nK/.tK take their
        # net's voltage): a 2000-cycle warm-up of the R + C netlist was most of tests/test_pex.py's CI time
        # and its Newton path from the quasi-static start did not always settle (CI, 2026-12-17: 929 mV off)
        from concurrent.futures import ThreadPoolExecutor
        jobs = [("schematic " + Path(a.schematic).name, blk.netlist, out / "bench_sch", None)]
        seeded = []
        for raw, ren in named:
            job = ("extracted " + raw.name, ren, out / f"bench_{raw.stem}", None)
            (seeded if inv[raw.name]["r"] else jobs).append(job)

        def one(job):
            name, nl, d, seed = job
            kw = dict(ct.FIRST_POINT_KW, record_ppc=a.record_ppc, probe_ppc=a.probe_ppc)
            if seed is not None:
                kw["warmup"] = SEEDED_WARMUP
            try:
                # one point: the gate's first-point budget (warm-up, then Newton shooting on every node)
                r, w = rb.bench_wave(nl, blk.subckt, blk.cell, cond, a.amp, blk.freq, blk.rl, blk.cl, d,
                                     state=seed_state(nl, blk, cond, d, seed) if seed else None, **kw)
            except Exception as e:  # a failed ngspice run: report it, keep the other rows
                print(f"pex_bench: {name} FAILED: {str(e).splitlines()[0][:200]}", flush=True)
                return name, None
            print(f"pex_bench: {name} done (Vout {r.vout:.4f} V)", flush=True)
            r.extra["state"] = w["state"]
            r.extra["netlist"] = Path(nl).name
            r.extra["netlist_hash"] = ct.netlist_hash(nl)
            if seed is not None:
                r.extra["seeded_from"] = seed["name"]
            return name, r

        with ThreadPoolExecutor(max(1, min(len(jobs), runner.nproc()))) as ex:
            rows = list(ex.map(one, jobs))
        done = {n: r for n, r in rows}
        for i, (name, nl, d, _) in enumerate(seeded):
            c_name = name.replace("_pex_", "_pex_c_")
            r_c = done.get(c_name)
            seeded[i] = (name, nl, d, {"name": c_name, "state": r_c.extra["state"]} if r_c and r_c.settled else None)
        if seeded:
            with ThreadPoolExecutor(max(1, min(len(seeded), runner.nproc()))) as ex:
                rows += list(ex.map(one, seeded))
        print(f"{cname}, A = {a.amp} V at {blk.freq / 1e6:g} MHz, RL {blk.rl:g} ohm, CL {blk.cl:g} F")
        for name, r in rows:
            if r is None:
                print(f"  {name:40s} FAILED (see above)")
                continue
            print(f"  {name:40s} Vout {r.vout:.4f} V  Pin {r.pin_dbm:7.2f} dBm  PCE {100 * r.pce:5.2f} %  "
                  f"settled {r.settled} (err {r.settle_err_v * 1e3:.2f} mV)")
    if a.json:
        import json
        Path(a.json).write_text(json.dumps({
            "cond": cname, "amp_v": a.amp, "freq_hz": blk.freq, "rl_ohm": blk.rl, "cl_f": blk.cl,
            "corner": cond.mos, "temp_c": cond.temp, "record_ppc": a.record_ppc, "probe_ppc": a.probe_ppc,
            "ncyc": rb.SHOOT_CYC, "nmeas": 50,
            # the bench code that produced the rows (the gate's stamp: rectbench, the sweep code, the budgets)
            "code": ct.code_hash(),
            "rows": [{"name": n, "vout": r.vout, "pin_dbm": r.pin_dbm, "pce": r.pce, "settled": r.settled,
                      "settle_err_v": r.settle_err_v, "settle_err_max_v": r.extra.get("settle_err_max_v"),
                      "settle_node": r.extra.get("settle_node"), "lambda_max": r.extra.get("lambda_max"),
                      "jacobians": r.extra.get("jacobians"), "seeded_from": r.extra.get("seeded_from"),
                      "state": r.extra.get("state"), "netlist": r.extra.get("netlist"),
                      "netlist_hash": r.extra.get("netlist_hash")} if r else {"name": n, "failed": True}
                     for n, r in rows],
            "inventory": inv}, indent=1))
    bad = [n for n, r in rows if r is None or not r.settled]
    return 1 if bad else 0

if __name__ == "__main__":
    sys.exit(main())
