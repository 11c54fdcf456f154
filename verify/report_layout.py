"""Generated layout report of the tag rectifier: reports/tag_layout.md.

  .venv/bin/python verify/report_layout.py [--variant variants/tag.toml] [--out reports/tag_layout.md]
                                           [--gate] [--conds tt:27,ss:125,ff:-40] [--jobs N]

Reads the products of `make signoff-tag signoff-mon signoff-top pex-tag` (build/<v>, build/<v>_mon,
build/<v>_top; refuses results older than their GDS) and writes:
- DRC per cell: violation count per rule from the kit deck's result databases (full deck, --no_density:
  density and fill rules belong to a finished tile, not to a block);
- LVS outcome per cell (the kit's run_lvs.py log; the top cell in deep mode);
- guard-ring check, off-grid check and bounding-box area per cell (run here on the GDS, a few seconds);
- LEF pins of the three LEF files;
- extraction inventory of the Magic netlists with the added n-well junctions (devices, C count and total
  to vss, R count, junction diodes, cmim bottom-plate C) and the junctions' capacitance and leakage
  (ngspice on the kit model at 27 and 125 C);
- the tt 27 C post-layout bench of verify/pex_bench.py (its JSON, when present);
- with --gate: the spec gate analysis.checktag on the schematic netlist and on the extracted netlist
  (R+C+junctions, chain nets renamed) at --conds, MC off, side by side per row and condition.
  Without --gate the post-layout rows are listed as not run.
"""
from __future__ import annotations

import argparse
import datetime
import json
import os
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))
sys.path.insert(0, str(REPO / "verify"))
import pex_bench  # noqa: E402
import drc_count  # noqa: E402
from lvs_outcome import MATCH as LVS_MATCH, outcome as lvs_outcome_of  # noqa: E402

PY = str(REPO / ".venv/bin/python")


def rel(p) -> str:
    try:
        return str(Path(p).resolve().relative_to(REPO))
    except ValueError:
        return str(p)


def sh(cmd, env=None):
    # no wall-clock limit: every run here is bounded by its own count (DRC/LVS decks, transient stop times)
    e = dict(os.environ, PDK="ihp-sg13g2", **(env or {}))
    r = subprocess.run(cmd, cwd=REPO, env=e, capture_output=True, text=True)
    return r.returncode, r.stdout + r.stderr


# ------------------------------------------------------------------ sign-off results

def fresh(path: Path, gds: Path, what: str):
    if not path.exists():
        raise SystemExit(f"report_layout: {what} missing ({rel(path)}): run make signoff-tag signoff-mon "
                         f"signoff-top pex-tag first")
    if path.stat().st_mtime < gds.stat().st_mtime:
        raise SystemExit(f"report_layout: {what} ({rel(path)}) is older than {rel(gds)}: rerun the sign-off")


def drc_counts(run: Path, gds: Path):
    dbs = sorted(run.glob("*.lyrdb"))
    if not dbs:
        fresh(run / "missing.lyrdb", gds, "DRC result database")
    for db in dbs:
        fresh(db, gds, "DRC result database")
    n = drc_count.count(dbs)     # the sign-off's own judge (verify/drc.sh)
    # categories with zero items: every rule the deck checked
    cats = set()
    for db in dbs:
        for c in ET.parse(db).getroot().iter("category"):
            name = c.findtext("name")
            if name:
                cats.add(name.strip("'"))
    return n, len(cats)


def lvs_outcome(run: Path, gds: Path):
    log = run / "run_lvs.log"
    fresh(log, gds, "LVS log")
    text = log.read_text(errors="replace")
    out = lvs_outcome_of(text) or "no outcome line"      # the sign-off's own judge (verify/lvs.sh)
    mm = re.search(r"\b(deep|flat)\s+mode is enabled", text)
    mode = mm.group(1) if mm else "?"
    return out, LVS_MATCH in out, mode


def klayout_check(script: str, gds: Path, top: str):
    rc, out = sh(["klayout", "-b", "-r", f"verify/{script}", "-rd", f"gds={gds}", "-rd", f"top={top}"])
    lines = [l for l in out.splitlines() if l.strip()]
    return rc, lines


def lef_pins(lef: Path):
    pins, cur = [], None
    for line in lef.read_text().splitlines():
        f = line.split()
        if not f:
            continue
        if f[0] == "MACRO":
            macro = f[1]
        elif f[0] == "PIN":
            cur = {"macro": macro, "pin": f[1], "dir": "", "use": "", "layer": "", "rect": ""}
        elif cur and f[0] == "DIRECTION":
            cur["dir"] = f[1]
        elif cur and f[0] == "USE":
            cur["use"] = f[1]
        elif cur and f[0] == "LAYER":
            cur["layer"] = f[1]
        elif cur and f[0] == "RECT" and not cur["rect"]:
            cur["rect"] = " ".join(f[1:5])
        elif cur and f[0] == "END" and len(f) > 1 and f[1] == cur["pin"]:
            pins.append(cur)
            cur = None
        elif f[0] == "SIZE":
            size = (f[1], f[3])
    return pins, size


# ------------------------------------------------------------------ extraction

def junction_figures(wells_json: Path, spice_with_wells: Path, outdir: Path):
    """Total zero-bias C and reverse leakage at 1 and 2 V, 27 and 125 C, of all added well junctions
    (ngspice on the kit model as written into the netlist)."""
    wells = json.loads(wells_json.read_text())["wells"]
    text = spice_with_wells.read_text()
    m = re.search(r"^\.subckt\s+ddnwpsub_pex\b.*?^\.ends\s+ddnwpsub_pex\b", text, re.M | re.S | re.I)
    outdir.mkdir(parents=True, exist_ok=True)
    pdk = os.environ["PDK_ROOT"]
    init = Path(pdk) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (outdir / ".spiceinit").write_text(init.read_text() + "\nset num_threads=1\n")
    (outdir / "jmodel.lib").write_text(m.group(0) + "\n")
    res = {}
    for temp in (27, 125):
        lines = ["* well junctions", ".include jmodel.lib", f".temp {temp}", ".options gmin=1e-20"]
        for w in wells:
            k = w["index"]
            lines.append(f"V{k} n{k} 0 dc 0 ac 1")
            lines.append(f"X{k} n{k} 0 ddnwpsub_pex ab={w['area_um2']:.6g}p pb={w['perimeter_um']:.6g}u")
        isum = " + ".join(f"i(V{w['index']})" for w in wells)
        lines += [".control", "set numdgt=12"]
        for v in (0.0, 1.0, 2.0):
            lines += [f"alter V{w['index']} dc = {v}" for w in wells]
            lines += ["op", f"let itot = -({isum})", f"print itot > i_{int(v)}.txt"]
        for w in wells:
            lines.append(f"alter V{w['index']} dc = 0")
        lines += ["ac lin 1 1meg 1meg", f"let ctot = -imag({isum})/(2*pi*1meg)", "print ctot > c0.txt",
                  ".endc", ".end"]
        d = outdir / f"t{temp}"
        d.mkdir(exist_ok=True)
        (d / ".spiceinit").write_text((outdir / ".spiceinit").read_text())
        (d / "jmodel.lib").write_text((outdir / "jmodel.lib").read_text())
        (d / "j.cir").write_text("\n".join(lines) + "\n")
        rc = subprocess.run(["ngspice", "-b", "j.cir"], cwd=d, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
        def num(fname):
            t = (d / fname).read_text() if (d / fname).exists() else ""
            mm = re.search(r"=\s*([-0-9.eE+]+)", t)
            if not mm:
                raise RuntimeError(f"junction bench failed at {temp} C (rc {rc.returncode}): {rc.stdout[-800:]}")
            return float(mm.group(1))
        res[temp] = {"c0_f": num("c0.txt"), "i1_a": num("i_1.txt"), "i2_a": num("i_2.txt")}
    return wells, res


# ------------------------------------------------------------------ spec gate

def netlist_key(netlist: Path) -> bytes:
    """The netlist's content independent of element order and of capacitor names: Magic writes the same
    extracted capacitors in another order (and numbering) on each run, which must not force a new gate."""
    lines = []
    for ln in Path(netlist).read_text().splitlines():
        t = ln.split()
        if t and t[0][:1].upper() == "C" and not t[0].startswith("*"):
            ln = " ".join(t[1:])
        lines.append(ln)
    return "\n".join(sorted(lines)).encode()


def run_gate(netlist: Path, conds: str, out: Path, tag: str, variant: Path, reuse=False, form="short"):
    """analysis.checktag on one netlist at conds, MC off; form: "short" (2 dB, default bench budget) or "ci"
    (3 dB, the CI bench budget: about 3x cheaper, more points left unsettled)."""
    js = out / f"gate_{tag}.json"
    key = out / f"gate_{tag}.key"
    import hashlib
    want = hashlib.sha256(netlist_key(netlist) + conds.encode() + (b"" if form == "short" else form.encode())).hexdigest()
    if reuse and js.exists() and key.exists() and key.read_text().strip() == want:
        meta = json.loads(js.read_text())
        print(f"report_layout: reusing {rel(js)}", flush=True)
        return meta["verdicts"], meta.get("runtime_s", 0.0), 0 if all(v["ok"] for v in meta["verdicts"]) else 1
    cmd = [PY, "-m", "analysis.checktag", "--variant", str(variant), "--netlist", str(netlist),
           "--conds", conds, "--mc", "0", "--out", str(out / f"gate_{tag}"), "--json", str(js), f"--{form}"]
    t0 = time.time()
    print(f"report_layout: gate on {tag} netlist ({rel(netlist)}) at {conds} ...", flush=True)
    # the gate's progress lines (one per finished job) are passed through, prefixed; all output to the log
    p = subprocess.Popen(cmd, cwd=REPO, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                         env=dict(os.environ, PDK="ihp-sg13g2"))
    log = []
    for line in p.stdout:
        log.append(line)
        if line.startswith("[checktag]"):
            print(f"[{tag}] {line.rstrip()}", flush=True)
    p.wait()
    r = subprocess.CompletedProcess(cmd, p.returncode)
    dt = time.time() - t0
    (out / f"gate_{tag}.log").write_text("".join(log))
    if js.exists() and r.returncode in (0, 1):
        key.write_text(want + "\n")
    print(f"report_layout: gate on {tag} done in {dt:.0f} s (exit {r.returncode})", flush=True)
    if r.returncode == 2 or not js.exists():
        return None, dt, r.returncode
    return json.loads(js.read_text())["verdicts"], dt, r.returncode


# ------------------------------------------------------------------ report

def fmt_i(i):
    return f"{i * 1e12:.3g} pA" if abs(i) < 1e-9 else f"{i * 1e9:.3g} nA"


def fmt_c(c):
    return f"{c * 1e15:.1f} fF" if c < 1e-12 else f"{c * 1e12:.3f} pF"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--variant", default="variants/tag.toml")
    ap.add_argument("--out", default="reports/tag_layout.md")
    ap.add_argument("--gate", action="store_true", help="run the spec gate on schematic and extracted netlists")
    ap.add_argument("--conds", default=None,
                    help="gate conditions, e.g. tt:27,ss:125 (default: spec/tag.toml [postlayout] pairs of --pex)")
    ap.add_argument("--reuse", action="store_true",
                    help="reuse a gate JSON under build/<v>/pex/gate/ made from the same netlist text and conditions")
    ap.add_argument("--pex", choices=("rc", "c"), default="rc",
                    help="extracted netlist for the gate: rc = R+C+junctions (default), c = C+junctions")
    ap.add_argument("--form", choices=("short", "ci"), default="short",
                    help="form of the gate: short (2 dB, default bench budget) or ci (3 dB, CI bench budget)")
    a = ap.parse_args(argv)
    from analysis import runner as _runner
    from analysis import spec as _spec
    if a.conds is None:
        pairs = _spec.load("tag")["postlayout"]["pairs"]
        a.conds = ",".join(f"{c.replace('mos_', '')}:{t:g}" for kind, c, t in pairs if kind == a.pex)
        if not a.conds:
            ap.error(f"spec/tag.toml [postlayout] pairs hold no '{a.pex}' extraction: give --conds")
    variant = Path(a.variant)
    man = _runner.variant_manifest(variant)     # the variant as the generator validated it, and its cells
    v = man.params["name"]
    b = REPO / "build"
    cells = [
        ("rectifier", man.rect.name, b / v / f"{v}.gds", b / v, b / v / f"{v}.lef"),
        ("rail monitor", man.mon.name, b / f"{v}_mon" / f"{v}_mon.gds", b / f"{v}_mon", b / f"{v}_mon" / f"{v}_mon.lef"),
        ("top: rectifier + monitor", v, b / f"{v}_top" / f"{v}_top.gds", b / f"{v}_top", b / f"{v}_top" / f"{v}_top.lef"),
    ]
    pex = b / v / "pex"
    t_start = time.time()

    # per-cell checks (klayout runs in parallel threads)
    def cell_job(c):
        what, top, gds, d, lef = c
        if not gds.exists():
            raise SystemExit(f"report_layout: {rel(gds)} missing: run make signoff-tag signoff-mon signoff-top")
        drc, nrules = drc_counts(d / "drc", gds)
        lvs = lvs_outcome(d / "lvs", gds)
        g_rc, g = klayout_check("guardring.py", gds, top)
        o_rc, o = klayout_check("offgrid.py", gds, top)
        _, ar = klayout_check("area.py", gds, top)
        am = re.search(r"([0-9.]+) x ([0-9.]+) um = ([0-9.]+) mm2", ar[-1])
        pins, size = lef_pins(lef)
        return {"what": what, "top": top, "gds": gds, "drc": drc, "drc_rules": nrules, "lvs": lvs,
                "guard": (g_rc, g[-1] if g else "no output"), "offgrid": (o_rc, o[-1] if o else "no output"),
                "area": (float(am.group(1)), float(am.group(2)), float(am.group(3))), "pins": pins,
                "lef_size": size, "lef": lef}

    with ThreadPoolExecutor(3) as ex:
        res = list(ex.map(cell_job, cells))
    print(f"report_layout: sign-off results read ({time.time() - t_start:.0f} s)", flush=True)

    # extraction
    named = {"C + junctions": pex / f"{v}_rect_pex_named_c_wells.spice",
             "R + C + junctions": pex / f"{v}_rect_pex_named_wells.spice"}
    raw = {"C only (Magic)": pex / f"{v}_rect_pex_c.spice", "R + C (Magic)": pex / f"{v}_rect_pex.spice"}
    for p in list(named.values()) + list(raw.values()):
        fresh(p, cells[0][2], "extracted netlist")
    inv = {k: pex_bench.inventory(p) for k, p in {**raw, **named}.items()}
    plates = pex_bench.cap_bottom_plates(named["C + junctions"])
    wells, jf = junction_figures(pex / "wells.json", named["C + junctions"], pex / "junctions")
    wells_nets = Counter()
    for l in pex_bench.lines_of(named["C + junctions"].read_text()):
        f = l.split()
        if f and f[0].startswith("Xnwsub"):
            wells_nets[f[1]] += 1
    bench = json.loads((pex / "pex_bench.json").read_text()) if (pex / "pex_bench.json").exists() else None

    gate = None
    gate_net = "R + C + junctions" if a.pex == "rc" else "C + junctions"
    if a.gate:
        gdir = pex / "gate"
        gdir.mkdir(parents=True, exist_ok=True)
        sch = b / v / f"{v}.spice"
        with ThreadPoolExecutor(2) as ex:
            fs = ex.submit(run_gate, sch, a.conds, gdir, "schematic", variant, a.reuse, a.form)
            fe = ex.submit(run_gate, named[gate_net], a.conds, gdir, f"extracted_{a.pex}", variant, a.reuse, a.form)
            gate = (fs.result(), fe.result())

    # ---------------------------------------------------------------- markdown
    L = []
    L.append(f"# Layout report: {v} (generated)")
    L.append("")
    L.append(f"Generated by `verify/report_layout.py` (`make report-layout`) from variants/{variant.name}; "
             f"kit IHP SG13G2 under $PDK_ROOT. Do not edit by hand.")
    L.append("")
    L.append("## Sign-off summary")
    L.append("")
    L.append("| cell | DRC violations | LVS | guard ring | off-grid | bbox (um) | area (mm2) |")
    L.append("|---|---|---|---|---|---|---|")
    for r in res:
        nd = sum(r["drc"].values())
        lvs_txt = ("MATCH" if r["lvs"][1] else "NO MATCH") + f" ({r['lvs'][2]})"
        gtxt = re.sub(r"^guardring \S+: ", "", r["guard"][1])
        otxt = "0 shapes" if r["offgrid"][0] == 0 else re.sub(r"^offgrid \S+: ", "", r["offgrid"][1])
        w, h, mm2 = r["area"]
        L.append(f"| `{r['top']}` ({r['what']}) | {nd} | {lvs_txt} | {gtxt} | {otxt} | {w:.2f} x {h:.2f} | "
                 f"{mm2:.5f} |")
    L.append("")
    L.append("DRC: the kit's full KLayout deck (`libs.tech/klayout/tech/drc/run_drc.py`) with `--no_density`: the "
             "density and fill rules (M*.j/k, GatPoly/Activ density, ...) apply to a finished tile with fill, not "
             "to a block; no other rule is waived. LVS: the kit's `run_lvs.py` against the netlister's CDL "
             "(`<v>.cdl`, for the top cell `<v>_top.cdl` in the deck's deep mode), pins and device sizes "
             "compared; the outcome line of its log is read (the script exits 0 on a mismatch). Guard ring: "
             "`verify/guardring.py` (every NWell carries a closed, contacted n-tap ring). Off-grid: "
             "`verify/offgrid.py` (every shape on the 5 nm grid after flattening).")
    L.append("")
    L.append("### DRC per rule")
    L.append("")
    for r in res:
        nd = sum(r["drc"].values())
        if nd:
            L.append(f"- `{r['top']}`: " + ", ".join(f"{k} {n}" for k, n in sorted(r["drc"].items())))
        else:
            L.append(f"- `{r['top']}`: 0 violations in all {r['drc_rules']} rule categories of the deck.")
    L.append("")
    L.append("### LVS outcome lines")
    L.append("")
    for r in res:
        L.append(f"- `{r['top']}`: {r['lvs'][0]}")
    L.append("")
    L.append("## LEF pins")
    L.append("")
    L.append("| macro | size (um) | pin | direction | use | layer | rect (um) |")
    L.append("|---|---|---|---|---|---|---|")
    for r in res:
        for p in r["pins"]:
            L.append(f"| {p['macro']} | {r['lef_size'][0]} x {r['lef_size'][1]} | {p['pin']} | {p['dir']} | "
                     f"{p['use']} | {p['layer']} | {p['rect']} |")
    L.append("")
    L.append(f"## Extraction of `{v}_rect` (Magic, kit extract style, plus n-well junctions)")
    L.append("")
    L.append("Magic (`verify/pex.sh`, C: `extract all` + `ext2spice cthresh 0`; R+C: also `extract do resistance`, "
             "`extresist all`). Magic's kit extract style has no n-well junction; `verify/pex_wells.py` adds one "
             "kit `ddnwpsub` junction per NWell polygon (area and perimeter from the GDS, `verify/wells.py`) "
             "on the well's net (see docs/layout_notes.md). The R + C + junctions netlist is then reduced by "
             "`verify/pex_rmerge.py --series`: resistors below 1 Ohm merged, wire subnodes touched only by "
             "resistors and capacitors eliminated (series, stub, star-delta; the resistance between every pair "
             "of device terminals is kept exactly, each node's capacitance goes to its neighbours), which halves "
             "and more the cost of a bench. Counts are of the top subckt.")
    L.append("")
    L.append("| netlist | sg13_hv_pmos | sg13_hv_nmos | cap_cmim | rhigh | C (all) | C to vss | total C to vss | R | "
             "well junctions |")
    L.append("|---|---|---|---|---|---|---|---|---|---|")
    for k, (dev, nc, ncv, ctot, nr, nd) in inv.items():
        L.append(f"| {k} | {dev.get('sg13_hv_pmos', 0)} | {dev.get('sg13_hv_nmos', 0)} | {dev.get('cap_cmim', 0)} | "
                 f"{dev.get('rhigh', 0)} | {nc} | {ncv} | {fmt_c(ctot)} | {nr} | {dev.get('ddnwpsub_pex', 0)} |")
    L.append("")
    L.append("MOS are one instance per finger (the schematic's ng fingers). The rhigh body node under the "
             "resistor is reached only by capacitors in Magic's netlist; `verify/pex_bench.py` ties it to vss "
             "with 1 TOhm (DC only) so that the operating point is not singular.")
    L.append("")
    a_tot = sum(w["area_um2"] for w in wells)
    p_tot = sum(w["perimeter_um"] for w in wells)
    L.append(f"**N-well junctions:** {len(wells)} NWell polygons ({a_tot:.1f} um2, {p_tot:.1f} um perimeter) on "
             f"{len(wells_nets)} nets. All junctions together (kit model, each well at the same bias):")
    L.append("")
    L.append("(ngspice with gmin = 1e-20 S for this table: its default 1e-12 S across each of the 4 diodes of a "
             "junction would add 4 pA/V per well.)")
    L.append("")
    L.append("| T | C at 0 V | reverse current at 1 V | at 2 V |")
    L.append("|---|---|---|---|")
    for t, f in jf.items():
        L.append(f"| {t} C | {fmt_c(f['c0_f'])} | {fmt_i(f['i1_a'])} | {fmt_i(f['i2_a'])} |")
    L.append("")
    with_c = [p for p in plates if p[1] != "vss"]
    ok = [p for p in with_c if p[2] > 0]
    L.append(f"**cmim bottom plate:** {len(plates)} cap_cmim; {len(with_c)} have MINUS (Metal5 bottom plate) on a "
             f"net other than vss, and {len(ok)} of these carry extracted C to vss (Metal5 area/fringe to "
             f"substrate), e.g. " + ", ".join(f"{n} {fmt_c(c)}" for n, _, c in ok[:4]) +
             ". (A net's C to vss includes its other wiring.)")
    L.append("")
    L.append("## Post-layout figures")
    L.append("")
    if bench:
        L.append(f"Single bench point ({bench['cond']}, amplitude {bench['amp_v']} V at {bench['freq_hz'] / 1e6:g} MHz, "
                 f"RL {bench['rl_ohm']:g} ohm, CL {bench['cl_f'] * 1e12:g} pF; `verify/pex_bench.py`, every node "
                 f"settled by Newton shooting):")
        L.append("")
        L.append("| netlist | Vout (V) | Pin (dBm) | PCE (%) | settled |")
        L.append("|---|---|---|---|---|")
        for r in bench["rows"]:
            if r.get("failed"):
                L.append(f"| {r['name']} | failed (ngspice time-out or error) | | | |")
                continue
            L.append(f"| {r['name']} | {r['vout']:.4f} | {r['pin_dbm']:.2f} | {100 * r['pce']:.2f} | "
                     f"{r['settled']} |")
        L.append("")
    if gate is None:
        L.append(f"Spec gate at {a.conds}: **not run** in this report (run `make report-layout GATE=1`, or "
                 f"`verify/report_layout.py --gate`).")
    else:
        (vs, ts, rcs), (ve, te, rce) = gate
        L.append(f"Spec gate `analysis.checktag --{a.form} --conds {a.conds} --mc 0` on the schematic netlist "
                 f"({ts:.0f} s, exit {rcs}) and on the extracted {gate_net} netlist ({te:.0f} s, exit {rce}); "
                 f"the Monte Carlo row is schematic-only.")
        L.append("")
        L.append("Every bench point is settled by Newton shooting on every node (docs/settling.md). A row whose "
                 "verdict is decided by unsettled bench points is a FAIL by construction and says so in the note; "
                 "the figures then are not a design result.")
        L.append("")
        if vs is None or ve is None:
            L.append("The gate ended with a simulation error: see build/<v>/pex/gate/gate_*.log.")
        else:
            # verdict records (analysis.spec.Verdict): the condition alone, the gate's notes beside it
            key = lambda x: (x["row"], x["condition"])  # noqa: E731
            esc = lambda t: str(t).replace("|", "\\|")  # noqa: E731
            es = {key(x): x for x in ve}
            L.append("| row | condition | brief | limit | schematic | post-layout | verdict (sch / post) | note |")
            L.append("|---|---|---|---|---|---|---|---|")
            for x in vs:
                y = es.get(key(x))
                post = f"{y['measured']:.4g}" if y else "-"
                vp = ("PASS" if y["ok"] else "FAIL") if y else "-"
                note = ""
                for tag_, v_ in (("sch", x), ("post", y)):
                    if v_ and v_.get("notes"):
                        note += f" {tag_}: {'; '.join(v_['notes'])}."
                L.append(f"| {x['row']} | {key(x)[1]} | {esc(x['brief'])} | {esc(x['limit'])} | {x['measured']:.4g} | "
                         f"{post} | {'PASS' if x['ok'] else 'FAIL'} / {vp} |{esc(note)} |")
    L.append("")
    L.append(f"_Report generated {datetime.date.today().isoformat()} in {time.time() - t_start:.0f} s._")
    out = REPO / a.out
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(L) + "\n")
    print(f"report_layout: wrote {rel(out)}")
    fails = [r for r in res if sum(r["drc"].values()) or not r["lvs"][1] or r["guard"][0] or r["offgrid"][0]]
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
