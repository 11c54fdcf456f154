"""DC screen of the auxiliary Vx network over corners and temperatures (design aid, issue 3).

python -m analysis.auxscreen [--variant variants/tag.toml] [--set k=v ...] [--vout 1.0,2.5]
                             [--conds tt:27,ss:125,...] [--cand NAME:k=v;k=v;@REGEX=W,L ...]

A candidate item `@REGEX=W,L` re-sizes every MOS instance whose name matches REGEX (w=W u, l=L u) in a
copy of the generated netlist: a what-if that the variant's parameters cannot express (e.g. the second
diode of every Vx stack, `@XPA\d+_2=32,0.4`), for the DC screen only.

For every condition the DUT is solved at DC with the RF port at 0 V and every chain node forced to its
proportional share of Vout (rectbench.dc_ic, the same quasi-static start the transient benches use):
the generated Vx of every compensated device (V(D) - V(g) for PMOS, V(g) for the NMOS first device),
held against the computed optimum (analysis.handcalc.vx_opt_corrected at the same corner and
temperature, main-device geometry), and the forward source-bulk bias of every PMOS at that point.
The gate on the compensated circuit stays the transient spec gate (analysis.checktag); this screen is
only the cheap first look (a second or two per condition) before a candidate goes there.
"""
from __future__ import annotations

import argparse
import json
import re
from pathlib import Path

from . import checktag as ct
from . import circuit
from . import rectbench as rb
from . import runner

OUT = runner.BUILD / "auxscreen"
FULL = [(c, t) for c in ("mos_tt", "mos_ff", "mos_ss", "mos_sf", "mos_fs") for t in (-40.0, 27.0, 125.0)]


def vx_opts(blk, conds, outdir: Path) -> dict:
    cache = outdir / "vx_opt.json"
    geo = blk.main_geometry()
    key = f"{geo['w_um']}_{geo['l_um']}_{geo['ng']}_{blk.rl:g}"
    have = json.loads(cache.read_text()) if cache.exists() else {}
    todo = [(c, t) for c, t in conds if f"{key}|{c}|{t:g}" not in have]
    jobs = [(f"vx_opt {c} {t:g}", ct.vx_opt_job(blk, c, t, outdir / "opt" / f"{c}_{t:g}")) for c, t in todo]
    for (c, t), v in zip(todo, runner.pool(jobs, "vx_opt", quiet=True) if jobs else []):
        have[f"{key}|{c}|{t:g}"] = v
    cache.parent.mkdir(parents=True, exist_ok=True)
    cache.write_text(json.dumps(have, indent=1))
    return {(c, t): have[f"{key}|{c}|{t:g}"] for c, t in conds}


def make_block(variant: Path, sets: dict, outdir: Path):
    """Block of the variant with netlister sets; '@REGEX' keys re-size matching MOS instances (W,L in um)."""
    resize = {k[1:]: v for k, v in sets.items() if k.startswith("@")}
    blk = ct.make_block(variant, None, {k: v for k, v in sets.items() if not k.startswith("@")}, outdir)
    if not resize:
        return blk
    text = blk.netlist.read_text()
    mos = circuit.block_subckt(blk.netlist, name=blk.subckt).mos()
    for rx, wl in resize.items():
        w, l = (float(x) for x in str(wl).split(","))
        hits = [c for c in mos if re.fullmatch(rx, c.name)]   # the user's pattern over element names
        if not hits:
            raise SystemExit(f"auxscreen: no instance matches {rx!r}")
        for c in hits:
            p_ = dict(c.params, w=f"{w:g}u", l=f"{l:g}u")
            text = text.replace(c.line, " ".join([c.name, *c.nodes, c.model] + [f"{k}={v}" for k, v in p_.items()]), 1)
    p = outdir / "resized.spice"
    p.write_text(text)
    return ct.make_block(variant, p, {}, outdir)


def screen_point(blk, cond: rb.Cond, vout: float, rundir: Path) -> dict:
    ic = rb.dc_ic(blk.netlist, blk.subckt, blk.cell, cond, vout, rundir)
    v = lambda n: 0.0 if n in ("vss", "0") else ic.get("vout" if n == "vout" else f"x1.{n}", float("nan"))  # noqa: E731
    vx = {d.name: (v(d.d) - v(d.g)) if d.pmos else (v(d.g) - v(d.d)) for d in blk.compensated}
    fwd = {d.name: v(d.s) - v(d.b) for d in blk.devices if d.pmos}
    worst = max(fwd, key=fwd.get)
    return {"vx": vx, "fwd_sb": fwd[worst], "fwd_dev": worst,
            "nodes": {k: ic[k] for k in ic
                      if blk.cell.net_role(k.removeprefix("x1.")) not in ("pumped", "storage")}}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--variant", default="variants/tag.toml")
    ap.add_argument("--set", action="append", default=[])
    ap.add_argument("--cand", action="append", default=[],
                    help="NAME:k=v;k=v (extra sets per candidate); default: the variant as is")
    ap.add_argument("--vout", default="1.0,2.5")
    ap.add_argument("--conds", default=None)
    ap.add_argument("--out", default=str(OUT))
    ap.add_argument("--report", help="write the table of the (first) candidate as markdown here")
    a = ap.parse_args(argv)
    out = Path(a.out)
    conds = ct.parse_conds(a.conds) if a.conds else FULL
    vouts = [float(x) for x in a.vout.split(",")]
    base = ct.parse_sets(a.set)
    cands = [("as-is", {})]
    if a.cand:
        cands = []
        for c in a.cand:
            name, _, rest = c.partition(":")
            cands.append((name, ct.parse_sets([x for x in rest.split(";") if x])))
    blks = {name: make_block(Path(a.variant), {**base, **s}, out / name) for name, s in cands}
    opt = vx_opts(next(iter(blks.values())), conds, out)
    jobs, keys = [], []
    for name, blk in blks.items():
        for c, t in conds:
            for vo in vouts:
                cond = rb.Cond(mos=c, temp=t)
                keys.append((name, c, t, vo))
                jobs.append((f"{name} {c} {t:g} {vo:g}",
                             (lambda b=blk, cd=cond, vv=vo, d=out / name / f"{c}_{t:g}_{vo:g}":
                              screen_point(b, cd, vv, d))))
    res = dict(zip(keys, runner.pool(jobs, "auxscreen", quiet=True)))
    for name in blks:
        print(f"\n== {name}: {dict(cands)[name]}")
        print(f"{'cond':>12} {'Vout':>5} {'opt':>6} {'Vx min':>7} {'Vx max':>7} {'err mV':>7} {'M1 Vx':>6} "
              f"{'fwdSB':>6} {'dev':>6}")
        worst = 0.0
        for c, t in conds:
            for vo in vouts:
                r = res[(name, c, t, vo)]
                vx = r["vx"]
                pm = [x for k, x in vx.items() if k != "XM1"]
                e = max(abs(x - opt[(c, t)]) for x in vx.values())
                worst = max(worst, e)
                print(f"{c.replace('mos_', ''):>8} {t:>4g} {vo:5.2f} {opt[(c, t)]:6.3f} {min(pm):7.3f} {max(pm):7.3f} "
                      f"{1000 * e:7.1f} {vx.get('XM1', float('nan')):6.3f} {r['fwd_sb']:6.3f} {r['fwd_dev']:>6}")
        print(f"   worst |Vx - opt| {1000 * worst:.1f} mV")
    if a.report:
        name = next(iter(blks))
        L = ["# DC screen of the auxiliary Vx network (generated)", "",
             f"Generated by `python -m analysis.auxscreen --report ...` on `{a.variant}`"
             + (f" with {base}" if base else "") + "; do not edit.",
             "RF port at 0 V, chain nodes forced to their proportional share of Vout, DC operating point "
             "(`rectbench.dc_ic`, the quasi-static start of the transient benches). Vx_opt: corrected eq. (6) "
             "at the same corner and temperature (`handcalc.vx_opt_corrected`). The transient spec gate "
             "(`reports/tag_schematic.md`) is the judge; this table shows the DC tracking of the network alone.", "",
             "| corner | T [C] | Vout [V] | Vx_opt [V] | Vx pmos gates [V] | Vx M1 [V] | max abs(Vx - opt) [mV] | "
             "max fwd S-B [V] (device) |", "|---|---|---|---|---|---|---|---|"]
        for c, t in conds:
            for vo in vouts:
                r = res[(name, c, t, vo)]
                pm = [x for k, x in r["vx"].items() if k != "XM1"]
                e = max(abs(x - opt[(c, t)]) for x in r["vx"].values())
                L.append(f"| {c.replace('mos_', '')} | {t:g} | {vo:.2f} | {opt[(c, t)]:.3f} | {min(pm):.3f}..{max(pm):.3f} | "
                         f"{r['vx'].get('XM1', float('nan')):.3f} | {1000 * e:.1f} | {r['fwd_sb']:.3f} ({r['fwd_dev']}) |")
        Path(a.report).parent.mkdir(parents=True, exist_ok=True)
        Path(a.report).write_text("\n".join(L) + "\n")
    (out / "screen.json").write_text(json.dumps({"|".join(map(str, k)): v for k, v in res.items()}, indent=1))


if __name__ == "__main__":
    main()
