"""Spec gate of the rail monitor (brown-out detector): hold every measured figure against spec/monitor.toml.

python -m analysis.checkmon [--short|--full] [--set monitor.KEY=VALUE ...] [--conds tt:27,ss:125]
                            [--mc N] [--startup-conds tt:27] [--rows id,id] [--no-ratings]
                            [--report reports/monitor.md] [--json PATH]

Prints, per row and condition: row, condition, brief figure, limit, measured, margin, PASS/FAIL
(analysis.spec.judge).  Exit 1 on any FAIL, 2 on a simulation error.

Forms
    full   ramps at mos_tt/ff/ss/sf/fs x -40/27/125 C; 40 fixed-seed mismatch runs (mos_tt_mismatch +
           res_typ_mismatch + cap_typ_mismatch, .options seed=1..40, 27 C); start-up ramps 1 us / 100 us /
           10 ms at every corner x temperature; device ratings at ss -40, tt 27, ff 125.
    short  spec ci_conditions (tt 27, ss 125, ff -40); mismatch seeds 1..10; start-up ramps at tt 27;
           ratings at tt 27 (make test runs this).

What is measured (analysis/monitor.py benches, the cell is our netlister's <name>_mon subckt):
    vth_rise     rail where PG crosses rail/2 on a slow ramp 0 -> 1.6 V (10 ms); judged at every corner
                 condition and for every mismatch run
    hyst         vth_rise - vth_fall (falling ramp 1.6 -> 0.6 V, 10 ms); corner conditions
    iq           rail current at 1.2 V, the larger of the rising and falling ramp (PG low and PG high)
    pg_low_0v7   PG at a 0.7 V rail, the larger of the rising and falling ramp
    startup      max PG/rail while the rail is below that condition's vth_fall (ignoring rail < 0.1 V),
                 ramps 0 -> 3.3 V in 1 us / 100 us / 10 ms then a hold of max(tr, 2 ms); one row per ramp
    startup_end  (gate extra, not a spec row) PG/rail at the end of the hold must be >= 0.9: the monitor
                 must release PG once the rail is up, else a "pass" of the startup row means nothing
    ratings      (INFO row, not in the exit code) max over devices and time of |Vds| and |Vgs| of every
                 monitor MOS on a rail ramp 0 -> 3.6 V in 1 ms, hold 3 ms, against 3.6 V; the figure also
                 gives the excess over the rail (no node above the rail / below vss means the devices
                 see at most the rail).  At a 3.6 V rail, devices with the full rail across them reach it
                 (margin ~0): the row documents the stress, it cannot be met with margin at that rail.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
import time
from pathlib import Path

import numpy as np

from . import monitor as mon
from . import runner
from . import spec as specmod

OUT = runner.BUILD / "checkmon"
STARTUP_TR = (1e-6, 1e-4, 1e-2)
SHORT_MC = 10
FULL_MC = 40
RATING_V = 3.6
STARTUP_END_MIN = 0.9
EXTRA = {
    "startup_end": {"id": "startup_end", "brief": "(gate extra) PG released after the start-up ramp",
                    "op": ">=", "limit": STARTUP_END_MIN, "unit": "fraction of rail"},
    "ratings": {"id": "ratings", "brief": "(INFO) max |Vds|, |Vgs| of every monitor MOS, rail to 3.6 V",
                "op": "<=", "limit": RATING_V, "unit": "V"},
}
DEV_RE = re.compile(r"^\s*X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_hv_[np]mos)\b", re.I)

RATINGS_DECK = """* stagerect monitor device ratings: rail 0 -> {vhi} V in {tr} s, hold {th} s
.lib cornerMOShv.lib {mos}
.lib cornerRES.lib {res}
.lib cornerCAP.lib {cap}
.options gmin=1e-15 abstol=1e-15 reltol=1e-4 method=gear
.temp {temp}
.include {cell}
Vdd vdd 0 PWL(0 0 {tr} {vhi} {t2} {vhi})
X1 vdd pg 0 {sub}
Cl pg 0 10f
.tran {tstep} {t2} 0 {tmax}
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata {out} {vecs}
.endc
.end
"""


def cond_name(mos: str, temp: float, seed: int | None = None) -> str:
    s = f"{mos.removeprefix('mos_')} {temp:g} C"
    return s + (f" seed {seed}" if seed is not None else "")


def parse_conds(s: str):
    out = []
    for item in s.split(","):
        c, t = item.split(":")
        out.append((c if c.startswith("mos_") else f"mos_{c}", float(t)))
    return out


def parse_sets(items) -> dict:
    over = {}
    for kv in items:
        k, v = kv.split("=", 1)
        k = k if k.startswith("monitor.") else f"monitor.{k}"
        try:
            over[k] = int(v) if re.fullmatch(r"[+-]?\d+", v) else float(v)
        except ValueError:
            over[k] = v
    return over


def mon_devices(spice: Path, sub: str):
    """(name, kind, d, g, s, b) of every MOS inside subckt ``sub``."""
    text = spice.read_text()
    body = text[text.index(f".subckt {sub} "):]
    body = body[:body.index(".ends")]
    devs = []
    for line in body.splitlines():
        m = DEV_RE.match(line)
        if m:
            devs.append((m.group(1), m.group(6).lower(), *m.group(2, 3, 4, 5)))
    return devs


def run_ratings(mos: str, temp: float, over: dict, root: Path, vhi=RATING_V, tr=1e-3, th=3e-3) -> dict:
    rd = Path(root) / "ratings" / f"{mos}_{temp:g}C"
    rd.mkdir(parents=True, exist_ok=True)
    cellfile, sub = mon.cell(rd, mon.VARIANT, over)
    devs = mon_devices(rd / cellfile, sub)
    nodes = sorted({n for d in devs for n in d[2:]})

    def vec(n):
        return {"vdd": "v(vdd)", "vss": "0", "pg": "v(pg)"}.get(n, f"v(x1.{n})")
    vecs = [vec(n) for n in nodes if vec(n) != "0"]
    deck = RATINGS_DECK.format(mos=mos, res="res_typ", cap="cap_typ", temp=temp, cell=cellfile, sub=sub,
                               vhi=vhi, tr=tr, th=th, t2=tr + th, tstep=(tr + th) / 4000, tmax=tr / 200,
                               out="ratings.txt", vecs=" ".join(vecs))
    runner.run_deck(deck, rd, "ratings")
    t, ys, _ = runner.read_wrdata(rd / "ratings.txt")
    wave = {n: y for n, y in zip([n for n in nodes if vec(n) != "0"], ys)}
    zero = np.zeros_like(t)

    def v(n):
        return zero if n == "vss" else wave[n]
    worst = (0.0, "", "")
    for name, _kind, d, g, s, _b in devs:
        vds = float(np.max(np.abs(v(d) - v(s))))
        vgs = float(np.max(np.abs(v(g) - v(s))))
        for val, what in ((vds, "Vds"), (vgs, "Vgs")):
            if val > worst[0]:
                worst = (val, name, what)
    return {"mos": mos, "temp": temp, "max_v": worst[0], "device": worst[1], "what": worst[2],
            "vdd_max": float(np.max(v("vdd"))), "excess_over_rail": worst[0] - float(np.max(v("vdd")))}


def run_gate(conds, mc_n, st_conds, rat_conds, over, outdir: Path, want: set):
    """Simulate everything in one pool; return (verdicts, data)."""
    rowmap = {r["id"]: r for r in specmod.rows("monitor")} | EXTRA
    ramp_conds = [mon.Cond(c, "res_typ", t) for c, t in conds]
    # start-up needs vth_fall of its condition: add its ramp if the corner list lacks it
    for c, t in st_conds:
        if (c, t) not in conds:
            ramp_conds.append(mon.Cond(c, "res_typ", t))
    mc_conds = [mon.Cond("mos_tt_mismatch", "res_typ_mismatch", 27.0, s) for s in range(1, mc_n + 1)]
    jobs = [(c.tag, (lambda c=c: mon.run_ramp(c, over, root=outdir))) for c in ramp_conds + mc_conds]
    if "ratings" in want:
        jobs += [(f"ratings_{c}_{t:g}", (lambda c=c, t=t: run_ratings(c, t, over, outdir))) for c, t in rat_conds]
    t0 = time.time()
    res = runner.pool(jobs, "checkmon ramps")
    ramps = res[:len(ramp_conds)]
    mcs = res[len(ramp_conds):len(ramp_conds) + len(mc_conds)]
    rats = res[len(ramp_conds) + len(mc_conds):]
    byc = {(r["mos"], r["temp"]): r for r in ramps}
    st = []
    if "startup" in want or "startup_end" in want:
        sj = []
        for c, t in st_conds:
            vf = byc[(c, t)]["vth_fall"]
            vf = vf if np.isfinite(vf) else 1.2   # no falling crossing: judge below the nominal level
            for tr in STARTUP_TR:
                sj.append((f"{c}_{t:g}_tr{tr:g}", (lambda c=c, t=t, tr=tr, vf=vf:
                                                   mon.run_startup(mon.Cond(c, "res_typ", t), over, tr, vf,
                                                                   root=outdir))))
        st = runner.pool(sj, "checkmon start-up")
    dt = time.time() - t0

    V = []

    def judge(rid, val, cname):
        if rid in want:
            if not np.isfinite(val):   # no crossing found: a FAIL with undefined margin
                v = specmod.judge(rowmap[rid], 0.0, cname)
                v.measured, v.margin, v.ok = float("nan"), float("-inf"), False
                V.append(v)
            else:
                V.append(specmod.judge(rowmap[rid], val, cname))
    for c, t in conds:
        r = byc[(c, t)]
        cn = cond_name(c, t)
        judge("vth_rise", r["vth_rise"], cn)
        judge("hyst", r["hyst"], cn)
        judge("iq", r["iq"], cn)
        judge("pg_low_0v7", r["pg_0v7"], cn)
    for r in mcs:
        judge("vth_rise", r["vth_rise"], cond_name("tt_mismatch", r["temp"], r["seed"]))
    for s in st:
        cn = f"{cond_name(s['mos'], s['temp'])}, tr {s['tr']:g} s"
        judge("startup", s["max_pg_frac_below_fall"], cn)
        judge("startup_end", s["pg_final"] / s["vdd_final"], cn)
    info = [specmod.judge(rowmap["ratings"], r["max_v"], f"{cond_name(r['mos'], r['temp'])} ({r['device']} "
                          f"{r['what']}, {1e3 * r['excess_over_rail']:+.2f} mV over the rail)") for r in rats]
    data = {"ramps": ramps, "mc": mcs, "startup": st, "ratings": rats, "runtime_s": dt,
            "overrides": over, "info": info}
    return V, data, rowmap


def table(verdicts) -> list[str]:
    L = ["| row | condition | brief figure | limit | measured | margin | result |", "|---|---|---|---|---|---|---|"]
    return L + [v.line() for v in verdicts]


def info_lines(data) -> list[str]:
    return [v.line().replace("| PASS |", "| INFO (not gated) |").replace("| FAIL |", "| INFO (not gated) |")
            for v in data.get("info", [])]


def summary(data) -> list[str]:
    L = []
    cr = [r["vth_rise"] for r in data["ramps"]]
    if cr:
        mid = (max(cr) + min(cr)) / 2
        L.append(f"vth_rise over corner conditions: {min(cr):.4f}..{max(cr):.4f} V (mid {mid:.4f} V, "
                 f"{100 * (min(cr) / 1.2 - 1):+.2f} .. {100 * (max(cr) / 1.2 - 1):+.2f} % of 1.2 V)")
    mc = np.array([r["vth_rise"] for r in data["mc"]])
    if len(mc):
        L.append(f"vth_rise over {len(mc)} mismatch runs (tt 27 C): {mc.min():.4f}..{mc.max():.4f} V, mean "
                 f"{mc.mean():.4f} V, sigma {1e3 * mc.std(ddof=1):.1f} mV "
                 f"({100 * (mc.min() / 1.2 - 1):+.2f} .. {100 * (mc.max() / 1.2 - 1):+.2f} % of 1.2 V)")
    h = [r["hyst"] for r in data["ramps"]]
    q = [r["iq"] for r in data["ramps"]]
    if h:
        L.append(f"hyst {1e3 * min(h):.1f}..{1e3 * max(h):.1f} mV; Iq at 1.2 V {1e9 * min(q):.1f}.."
                 f"{1e9 * max(q):.1f} nA")
    return L


def report_md(args, verdicts, data, form) -> str:
    fails = [v for v in verdicts if not v.ok]
    sizes = mon.sizes(mon.VARIANT, data["overrides"])
    L = ["# Spec gate: rail monitor (schematic)", "",
         f"Generated by `python -m analysis.checkmon --{form}` (`make check-monitor`); do not edit. "
         f"Cell: `tag_mon` from `{mon.VARIANT.relative_to(runner.REPO)}` [monitor] through our netlister.", "",
         f"**Result: {'FAIL' if fails else 'PASS'}** ({len(verdicts) - len(fails)} of {len(verdicts)} checks pass; "
         f"simulation time {data['runtime_s'] / 60:.1f} min on {runner.nproc()} jobs).", ""]
    L += ["## Summary", ""] + [f"- {s}" for s in summary(data)] + [""]
    L += ["## Worst case per row", "", "| row | worst condition | measured | margin | result |", "|---|---|---|---|---|"]
    for rid in dict.fromkeys(v.row for v in verdicts):
        vs = [v for v in verdicts if v.row == rid]
        w = min(vs, key=lambda v: v.margin)
        L.append(f"| {rid} | {w.condition} | {w.measured:.4g} | {w.margin:+.4g} | {'PASS' if w.ok else 'FAIL'} |")
    L += ["", "## Rows", ""] + table(verdicts) + info_lines(data) + [""]
    L += ["## Ramp figures", "", "| condition | vth_rise V | vth_fall V | hyst mV | Iq@1.2 V up / down nA | "
          "PG@0.7 V mV |", "|---|---|---|---|---|---|"]
    for r in data["ramps"] + data["mc"]:
        cn = cond_name(r["mos"], r["temp"], r["seed"] if "mismatch" in r["mos"] else None)
        L.append(f"| {cn} | {r['vth_rise']:.4f} | {r['vth_fall']:.4f} | {1e3 * r['hyst']:.1f} | "
                 f"{1e9 * r['iq_up_1v2']:.1f} / {1e9 * r['iq_dn_1v2']:.1f} | {1e3 * r['pg_0v7']:.2f} |")
    if data["startup"]:
        L += ["", "## Start-up (0 -> 3.3 V)", "", "| condition | tr s | vth_fall used V | max PG/rail below vth_fall | "
              "max PG below vth_fall V | final PG V |", "|---|---|---|---|---|---|"]
        for s in data["startup"]:
            L.append(f"| {cond_name(s['mos'], s['temp'])} | {s['tr']:g} | {s['vfall']:.4f} | "
                     f"{s['max_pg_frac_below_fall']:.3f} | {s['max_pg_below_fall']:.3f} | {s['pg_final']:.3f} |")
    if data["ratings"]:
        L += ["", f"## Device ratings (rail 0 -> {RATING_V} V in 1 ms, hold 3 ms; INFO, not gated)", "",
              "| condition | max abs Vds, Vgs V | device | excess over the rail mV |", "|---|---|---|---|"]
        for r in data["ratings"]:
            L.append(f"| {cond_name(r['mos'], r['temp'])} | {r['max_v']:.3f} | {r['device']} {r['what']} | "
                     f"{1e3 * r['excess_over_rail']:+.2f} |")
    L += ["", "## [monitor] sizes used", "", "```"] + [f"{k} = {v}" for k, v in sizes.items()] + ["```", "",
          "Method: see the docstring of `analysis/checkmon.py`."]
    return "\n".join(L) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m analysis.checkmon", description=__doc__.splitlines()[0])
    g = ap.add_mutually_exclusive_group()
    g.add_argument("--short", action="store_true", help="ci_conditions + 10 mismatch runs (default)")
    g.add_argument("--full", action="store_true", help="5 corners x -40/27/125 + 40 mismatch runs")
    ap.add_argument("--set", action="append", default=[], metavar="monitor.KEY=VALUE", help="netlister override")
    ap.add_argument("--conds", help="ramp conditions, e.g. tt:27,ss:125")
    ap.add_argument("--mc", type=int, default=None, help="mismatch runs (seeds 1..N; 0 = none)")
    ap.add_argument("--startup-conds", help="start-up conditions, e.g. tt:27 ('none' = skip)")
    ap.add_argument("--rows", help="only these row ids (comma separated)")
    ap.add_argument("--no-ratings", action="store_true")
    ap.add_argument("--out", default=None, help="run directory (default build/checkmon/<form>)")
    ap.add_argument("--report", help="write a markdown report here")
    ap.add_argument("--json", help="write verdicts and figures as JSON here")
    a = ap.parse_args(argv)

    meta = specmod.load("monitor")["meta"]
    form = "full" if a.full else "short"
    full_conds = [(c, float(t)) for c in meta["corners_full"] for t in meta["temps_full_c"]]
    ci = [(c, float(t)) for c, t in meta["ci_conditions"]]
    conds = parse_conds(a.conds) if a.conds else (full_conds if a.full else ci)
    mc_n = a.mc if a.mc is not None else (meta["mc_runs"] if a.full else SHORT_MC)
    if a.startup_conds:
        st = [] if a.startup_conds == "none" else parse_conds(a.startup_conds)
    else:
        st = full_conds if a.full else [("mos_tt", 27.0)]
    rat = [] if a.no_ratings else ([("mos_ss", -40.0), ("mos_tt", 27.0), ("mos_ff", 125.0)] if a.full
                                   else [("mos_tt", 27.0)])
    rowids = [r["id"] for r in specmod.rows("monitor")] + list(EXTRA)
    want = set(a.rows.split(",")) if a.rows else set(rowids)
    if not want & {"startup", "startup_end"}:
        st = []
    if "ratings" not in want:
        rat = []
    over = parse_sets(a.set)
    outdir = Path(a.out) if a.out else OUT / form
    print(f"checkmon: {form} form, {len(conds)} ramp conditions, {mc_n} mismatch runs, {len(st)} start-up "
          f"conditions x {len(STARTUP_TR)} ramps, {len(rat)} ratings runs, {runner.nproc()} jobs"
          + (f"; overrides {over}" if over else ""), file=sys.stderr, flush=True)
    try:
        verdicts, data, _ = run_gate(conds, mc_n, st, rat, over, outdir, want)
    except (runner.SpiceError, RuntimeError) as e:
        print(f"checkmon: simulation error: {e}", file=sys.stderr)
        return 2
    print("\n".join(table(verdicts) + info_lines(data)))
    print()
    print("\n".join(summary(data)))
    fails = [v for v in verdicts if not v.ok]
    print(f"\n{'FAIL' if fails else 'PASS'}: {len(fails)} of {len(verdicts)} checks fail; "
          f"{data['runtime_s']:.0f} s simulation")
    if a.report:
        Path(a.report).parent.mkdir(parents=True, exist_ok=True)
        Path(a.report).write_text(report_md(a, verdicts, data, form))
    if a.json:
        Path(a.json).parent.mkdir(parents=True, exist_ok=True)
        Path(a.json).write_text(json.dumps({"verdicts": [v.__dict__ for v in verdicts], **data},
                                           indent=1, default=float))
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
