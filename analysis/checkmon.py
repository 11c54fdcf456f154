"""Spec gate of the rail monitor (brown-out detector): hold every measured figure against spec/monitor.toml.

python -m analysis.checkmon [--short|--full] [--set monitor.KEY=VALUE ...] [--conds tt:27,ss:125]
                            [--mc N] [--mc-conds tt:27,ss:125] [--startup-conds tt:27] [--rows id,id]
                            [--no-ratings] [--cell PEX.spice] [--label TEXT]
                            [--report reports/monitor.md] [--json PATH]

Prints, per row and condition: row, condition, brief figure, limit, measured, margin, PASS/FAIL
(analysis.spec.judge).  Exit 1 on any FAIL, 2 on a simulation error.

Forms
    full   ramps at mos_tt/ff/ss/sf/fs x -40/27/125 C; at every one of these 15 conditions 40 fixed-seed
           mismatch runs (the corner's own mismatch section, e.g. mos_ss_mismatch, with res_typ_mismatch +
           cap_typ_mismatch, .options seed=1..40): 600 mismatch runs; start-up ramps 1 us / 100 us / 10 ms
           at every corner x temperature; device ratings at ss -40, tt 27, ff 125.
    short  spec ci_conditions (tt 27, ss 125, ff -40), 10 mismatch runs (seeds 1..10) at each of them;
           start-up ramps at tt 27; ratings at tt 27 (make test runs this).
    --cell PEX.spice runs the same benches on an extracted netlist (Magic, verify/pex.sh) instead of the
           netlister's cell: the post-layout gate (make check-monitor-pex).

What is measured (analysis/monitor.py benches, the cell is our netlister's <name>_mon subckt):
    vth_rise     rail where PG crosses rail/2 on a slow ramp 0 -> 1.6 V (10 ms); judged at every corner
                 condition and for every mismatch run (mismatch runs: vth_rise only, as the spec row says;
                 their hysteresis, Iq and PG at 0.7 V are summarised, not judged)
    hyst         vth_rise - vth_fall (falling ramp 1.6 -> 0.6 V, 10 ms); corner conditions
    iq           rail current at 1.2 V, the larger of the rising and falling ramp (PG low and PG high)
    pg_low_0v7   PG at a 0.7 V rail, the larger of the rising and falling ramp
    startup      max PG/rail while the rail is below that condition's vth_fall (ignoring rail < 0.1 V),
                 ramps 0 -> 3.3 V in 1 us / 100 us / 10 ms then a hold of max(tr, 2 ms); one row per ramp
    startup_end  (gate extra, not a spec row) PG/rail at the end of the hold must be >= 0.9: the monitor
                 must release PG once the rail is up, else a "pass" of the startup row means nothing
    ratings      (INFO row, not in the exit code) max over devices and time of |Vds| and |Vgs| of every
                 monitor MOS (the devices of the manifest's monitor cell, <name>.manifest.json beside the
                 netlist, tied to their cards by analysis.circuit.instances) on a rail ramp 0 -> 3.6 V in
                 1 ms, hold 3 ms, against 3.6 V; the figure also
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

from . import circuit
from . import monitor as mon
from . import runner
from . import spec as specmod

OUT = runner.BUILD / "checkmon"
# the gate's conditions, mismatch runs, seeds, sections and ramps come from spec/monitor.toml
_SPEC = specmod.load("monitor")
_ROWS = {r["id"]: r for r in _SPEC["row"]}
STARTUP_TR = tuple(_ROWS["startup"]["ramps_s"])
RAMP_TR = 3.0     # threshold ramp 0 -> 1.6 V (and back to 0.6 V) in this time: slow enough to be static (docs)
SHORT_MC = _SPEC["meta"]["mc_runs_short"]
FULL_MC = _SPEC["meta"]["mc_runs"]
SEED_FIRST = _SPEC["meta"]["mc_seed_first"]
NOM_V = _ROWS["vth_rise"]["nominal_v"]
MC_RES = _SPEC["meta"]["mismatch_res"]
# device ratings (INFO row): the tag stress row's limit (spec/tag.toml), the rating the brief states
RATING_V = {r["id"]: r for r in specmod.rows("tag")}["stress"]["limit"]
STARTUP_END_MIN = 0.9
EXTRA = {
    "startup_end": {"id": "startup_end", "brief": "(gate extra) PG released after the start-up ramp",
                    "op": ">=", "limit": STARTUP_END_MIN, "unit": "fraction of rail"},
    "ratings": {"id": "ratings", "brief": "(INFO) max |Vds|, |Vgs| of every monitor MOS, rail to 3.6 V",
                "op": "<=", "limit": RATING_V, "unit": "V"},
}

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
    """The condition of a verdict: analysis.spec.cond_name (one spelling with the tag gate), and the seed."""
    s = specmod.cond_name(mos, temp)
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


def mon_devices(spice: Path, sub: str, cell: circuit.Cell | None = None):
    """(name, model, d, g, s, b) of every monitor MOS, the device list as the manifest's monitor cell states
    it (kind nmos / pmos, role monitor; ``cell`` defaults to the manifest beside ``spice``), each with the
    nodes of the card(s) of subckt ``sub`` that realise it (``circuit.instances``: by element name in our
    netlist, by nets in an extracted one, drain / source as the manifest names them).  A MOS card tied to no
    device is kept under its own name, so every MOS card of ``sub`` is covered: in an extracted monitor
    netlist (Magic names the internal nets, only vdd / pg / vss are labelled) no card can be tied and all MOS
    cards are taken, as the figure always did.  When every card is tied, a manifest device with no card is an
    error (the netlist does not hold the circuit the manifest states)."""
    cell = cell if cell is not None else circuit.of_netlist(spice).mon
    if cell is None:
        raise RuntimeError(f"{spice}: its manifest has no monitor cell")
    insts = circuit.instances(circuit.block_subckt(Path(spice), ports=("vdd", "pg", "vss"), name=sub), cell)
    cards = {}
    for m in insts:
        if m.of is not None:
            cards.setdefault(m.of.name, []).append(m.oriented())
    untied = [m for m in insts if m.of is None or m.of.role != "monitor"]
    want = [x for x in cell.devices if x.mos and x.role == "monitor"]
    missing = [x.name for x in want if x.name not in cards]
    if missing and not untied:
        raise RuntimeError(f"{spice}: subckt {sub} has no card of the monitor devices {', '.join(missing)}")
    devs = [(x.name, m.model.lower(), m.d, m.g, m.s, m.b) for x in want for m in cards.get(x.name, [])]
    devs += [(m.name.removeprefix("X").removeprefix("x"), m.model.lower(), m.d, m.g, m.s, m.b) for m in untied]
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


def run_gate(conds, mc_n, st_conds, rat_conds, over, outdir: Path, want: set, mc_conds=None, cellsrc=None,
             ramp_tr=RAMP_TR, rate_trs=()):
    """Simulate everything in one pool; return (verdicts, data).

    ``mc_conds`` are the (corner, temperature) pairs that get ``mc_n`` mismatch runs each (default: tt 27)."""
    rowmap = {r["id"]: r for r in specmod.rows("monitor")} | EXTRA
    mc_conds = [("mos_tt", 27.0)] if mc_conds is None else mc_conds
    ramp_conds = [mon.Cond(c, "res_typ", t) for c, t in conds]
    # start-up needs vth_fall of its condition: add its ramp if the corner list lacks it
    for c, t in st_conds:
        if (c, t) not in conds:
            ramp_conds.append(mon.Cond(c, "res_typ", t))
    mcs_c = [mon.Cond(f"{c}_mismatch", MC_RES, t, s) for c, t in mc_conds
             for s in range(SEED_FIRST, SEED_FIRST + mc_n)]
    jobs = [(c.tag, (lambda c=c: mon.run_ramp(c, over, tr=ramp_tr, root=outdir, cellsrc=cellsrc))) for c in ramp_conds + mcs_c]
    if "ratings" in want:
        jobs += [(f"ratings_{c}_{t:g}", (lambda c=c, t=t: run_ratings(c, t, over, outdir)))
                 for c, t in rat_conds]
    # ramp-rate dependence (INFO): the first condition again with faster threshold ramps
    rate_ct = ("mos_tt", 27.0) if ("mos_tt", 27.0) in conds else (conds[0] if conds else None)
    rate_c = mon.Cond(rate_ct[0], "res_typ", rate_ct[1]) if rate_ct else None
    jobs += [(f"rate_{tr:g}", (lambda tr=tr: dict(mon.run_ramp(rate_c, over, tr=tr, root=Path(outdir) / f"rate_{tr:g}",
                                                              cellsrc=cellsrc), tr=tr)))
             for tr in (rate_trs if rate_c else ())]
    t0 = time.time()
    res = runner.pool(jobs, "checkmon ramps")
    ramps = res[:len(ramp_conds)]
    mcs = res[len(ramp_conds):len(ramp_conds) + len(mcs_c)]
    rates = [r for r in res if "tr" in r and "max_v" not in r]
    rats = [r for r in res[len(ramp_conds) + len(mcs_c):] if "max_v" in r]
    byc = {(r["mos"], r["temp"]): r for r in ramps}
    st = []
    if "startup" in want or "startup_end" in want:
        sj = []
        for c, t in st_conds:
            vf = byc[(c, t)]["vth_fall"]
            vf = vf if np.isfinite(vf) else _ROWS["vth_rise"]["nominal_v"]   # no falling crossing: judge below the nominal level
            for tr in STARTUP_TR:
                sj.append((f"{c}_{t:g}_tr{tr:g}", (lambda c=c, t=t, tr=tr, vf=vf:
                                                   mon.run_startup(mon.Cond(c, "res_typ", t), over, tr, vf,
                                                                   root=outdir, cellsrc=cellsrc))))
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
        judge("vth_rise", r["vth_rise"], cond_name(r["mos"], r["temp"], r["seed"]))
    for s in st:
        cn = f"{cond_name(s['mos'], s['temp'])}, tr {s['tr']:g} s"
        judge("startup", s["max_pg_frac_below_fall"], cn)
        judge("startup_end", s["pg_final"] / s["vdd_final"], cn)
    info = [specmod.judge(rowmap["ratings"], r["max_v"], f"{cond_name(r['mos'], r['temp'])} ({r['device']} "
                          f"{r['what']}, {1e3 * r['excess_over_rail']:+.2f} mV over the rail)") for r in rats]
    if rate_ct and rates:
        rates.append(dict(byc[rate_ct], tr=ramp_tr))
    data = {"rates": sorted(rates, key=lambda r: r["tr"]), "ramp_tr": ramp_tr, "ramps": ramps, "mc": mcs, "mc_conds": [list(x) for x in mc_conds], "startup": st, "ratings": rats,
            "runtime_s": dt, "overrides": over, "info": info, "cell": str(cellsrc) if cellsrc else None,
            "cell_rel": (str(Path(cellsrc).resolve().relative_to(runner.REPO)) if cellsrc and
                         Path(cellsrc).resolve().is_relative_to(runner.REPO) else None)}
    return V, data, rowmap


def is_mc(v) -> bool:
    return " seed " in v.condition


def mc_groups(data):
    """Mismatch runs grouped by (corner, temperature), in run order."""
    g = {}
    for r in data["mc"]:
        g.setdefault((r["mos"].removesuffix("_mismatch"), r["temp"]), []).append(r)
    return g


def mc_table(data, verdicts) -> list[str]:
    """One line per mismatch condition: runs, vth_rise min / max / mean / sigma, worst margin, result."""
    vmap = {v.condition: v for v in verdicts if is_mc(v) and v.row == "vth_rise"}
    L = ["| mismatch condition | runs | vth_rise min V | max V | mean V | sigma mV | worst margin V | hyst mV "
         "| Iq nA | PG@0.7 V max mV | result |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for (c, t), rs in mc_groups(data).items():
        v = np.array([r["vth_rise"] for r in rs])
        h = np.array([r["hyst"] for r in rs])
        q = np.array([r["iq"] for r in rs])
        p = np.array([r["pg_0v7"] for r in rs])
        vs = [vmap[cond_name(r["mos"], r["temp"], r["seed"])] for r in rs
              if cond_name(r["mos"], r["temp"], r["seed"]) in vmap]
        worst = min((x.margin for x in vs), default=float("nan"))
        nfail = sum(not x.ok for x in vs)
        res = ("PASS" if nfail == 0 else f"FAIL ({nfail} of {len(vs)})") if vs else "not judged"
        sd = 1e3 * v.std(ddof=1) if len(v) > 1 else float("nan")
        L.append(f"| {cond_name(c + '_mismatch', t)} | {len(rs)} | {np.nanmin(v):.4f} | {np.nanmax(v):.4f} | "
                 f"{np.nanmean(v):.4f} | {sd:.1f} | {worst:+.4f} | {1e3 * np.nanmin(h):.1f}..{1e3 * np.nanmax(h):.1f} | "
                 f"{1e9 * np.nanmax(q):.1f} | {1e3 * np.nanmax(p):.2f} | {res} |")
    return L


def table(verdicts, with_mc=True) -> list[str]:
    L = ["| row | condition | brief figure | limit | measured | margin | result |", "|---|---|---|---|---|---|---|"]
    return L + [v.line() for v in verdicts if with_mc or not is_mc(v)]


def info_lines(data) -> list[str]:
    return [v.line().replace("| PASS |", "| INFO (not gated) |").replace("| FAIL |", "| INFO (not gated) |")
            for v in data.get("info", [])]


def summary(data) -> list[str]:
    L = []
    cr = [r["vth_rise"] for r in data["ramps"]]
    if cr:
        mid = (max(cr) + min(cr)) / 2
        L.append(f"vth_rise over {len(cr)} corner conditions: {min(cr):.4f}..{max(cr):.4f} V (mid {mid:.4f} V, "
                 f"{100 * (min(cr) / NOM_V - 1):+.2f} .. {100 * (max(cr) / NOM_V - 1):+.2f} % of {NOM_V:g} V)")
    mc = np.array([r["vth_rise"] for r in data["mc"]])
    if len(mc):
        g = mc_groups(data)
        sig = [np.std([r["vth_rise"] for r in rs], ddof=1) for rs in g.values() if len(rs) > 1]
        L.append(f"vth_rise over {len(mc)} mismatch runs ({len(g)} conditions x {len(mc) // max(1, len(g))} seeds): "
                 f"{np.nanmin(mc):.4f}..{np.nanmax(mc):.4f} V ({100 * (np.nanmin(mc) / NOM_V - 1):+.2f} .. "
                 f"{100 * (np.nanmax(mc) / NOM_V - 1):+.2f} % of {NOM_V:g} V)"
                 + (f"; sigma per condition {1e3 * min(sig):.1f}..{1e3 * max(sig):.1f} mV" if sig else ""))
        hm = np.array([r["hyst"] for r in data["mc"]])
        L.append(f"mismatch runs (not judged): hyst {1e3 * np.nanmin(hm):.1f}..{1e3 * np.nanmax(hm):.1f} mV, "
                 f"Iq at 1.2 V <= {1e9 * max(r['iq'] for r in data['mc']):.1f} nA, "
                 f"PG at 0.7 V <= {1e3 * max(r['pg_0v7'] for r in data['mc']):.2f} mV")
    nre = sum(bool(r.get("retried")) for r in data["ramps"] + data["mc"])
    if nre:
        L.append(f"{nre} ramp run(s) stopped with 'Timestep too small' at the PG edge and were run again with a "
                 f"10x shorter maximum time step (analysis/monitor.py run_ramp)")
    h = [r["hyst"] for r in data["ramps"]]
    q = [r["iq"] for r in data["ramps"]]
    if h:
        L.append(f"hyst {1e3 * min(h):.1f}..{1e3 * max(h):.1f} mV; Iq at 1.2 V {1e9 * min(q):.1f}.."
                 f"{1e9 * max(q):.1f} nA; PG at 0.7 V <= {1e3 * max(r['pg_0v7'] for r in data['ramps']):.2f} mV")
    if data["startup"]:
        w = max(data["startup"], key=lambda s: s["max_pg_frac_below_fall"])
        e = min(data["startup"], key=lambda s: s["pg_final"] / s["vdd_final"])
        L.append(f"start-up ({len(data['startup'])} runs): max PG/rail below vth_fall {w['max_pg_frac_below_fall']:.3f} "
                 f"({cond_name(w['mos'], w['temp'])}, tr {w['tr']:g} s); lowest final PG/rail "
                 f"{e['pg_final'] / e['vdd_final']:.3f}")
    return L


def worst_lines(verdicts) -> list[str]:
    L = ["| row | worst condition | measured | margin | result |", "|---|---|---|---|---|"]
    for rid in dict.fromkeys(v.row for v in verdicts):
        vs = [v for v in verdicts if v.row == rid]
        w = min(vs, key=lambda v: v.margin)
        nfail = sum(not v.ok for v in vs)
        L.append(f"| {rid} | {w.condition} | {w.measured:.4g} | {w.margin:+.4g} | "
                 f"{'PASS' if nfail == 0 else f'FAIL ({nfail} of {len(vs)})'} ({len(vs)} checks) |")
    return L


def pex_section(pex: dict, data: dict) -> list[str]:
    """Post-layout figures (a checkmon --cell --json run) beside the schematic ones of the same conditions."""
    pv = pex["verdicts"]
    nfail = sum(not v["ok"] for v in pv)
    L = ["## Post-layout (extracted netlist) beside the schematic", "",
         f"Extracted cell: `{pex.get('cell_rel') or pex.get('cell')}` (`make check-monitor-pex`: Magic extraction by "
         "verify/pex.sh of the generated tag_mon GDS, plus the n-well/substrate junction of verify/pex_wells.py), "
         "run through the same benches and rows. "
         f"**Post-layout result: {'FAIL' if nfail else 'PASS'}** ({len(pv) - nfail} of {len(pv)} checks pass).", ""]
    sch = {(r["mos"], r["temp"]): r for r in data["ramps"]}
    L += ["| condition | vth_rise V sch / pex | vth_fall V sch / pex | hyst mV sch / pex | Iq@1.2 V nA sch / pex | "
          "PG@0.7 V mV sch / pex |", "|---|---|---|---|---|---|"]
    for r in pex["ramps"]:
        s_ = sch.get((r["mos"], r["temp"]))
        def f(k, scale=1.0, fmt=".4f"):
            a = format(scale * s_[k], fmt) if s_ else "-"
            return f"{a} / {format(scale * r[k], fmt)}"
        L.append(f"| {cond_name(r['mos'], r['temp'])} | {f('vth_rise')} | {f('vth_fall')} | {f('hyst', 1e3, '.1f')} | "
                 f"{f('iq', 1e9, '.1f')} | {f('pg_0v7', 1e3, '.2f')} |")
    if pex["mc"]:
        gs, gp = mc_groups(data), mc_groups(pex)
        L += ["", "| mismatch condition | runs sch / pex | vth_rise min..max V sch | pex | sigma mV sch / pex |",
              "|---|---|---|---|---|"]
        for key, rs in gp.items():
            vp = np.array([r["vth_rise"] for r in rs])
            ss_ = gs.get(key, [])
            vs = np.array([r["vth_rise"] for r in ss_[:len(rs)]]) if ss_ else np.array([])
            sch_rng = f"{vs.min():.4f}..{vs.max():.4f}" if len(vs) else "-"
            sch_sd = f"{1e3 * vs.std(ddof=1):.1f}" if len(vs) > 1 else "-"
            L.append(f"| {cond_name(key[0] + '_mismatch', key[1])} | {len(vs)} / {len(vp)} | {sch_rng} | "
                     f"{vp.min():.4f}..{vp.max():.4f} | {sch_sd} / {1e3 * vp.std(ddof=1):.1f} |")
        L += ["", "(sch: the first seeds of that condition above. The extracted netlist lists its devices in another "
              "order and MN2's units as separate instances, so one seed draws differently there: compare the ranges "
              "and sigmas, not run by run.)"]
    if pex["startup"]:
        L += ["", "| start-up condition | tr s | max PG/rail below vth_fall sch / pex | final PG V pex |", "|---|---|---|---|"]
        ss_ = {(x["mos"], x["temp"], x["tr"]): x for x in data["startup"]}
        for x in pex["startup"]:
            y = ss_.get((x["mos"], x["temp"], x["tr"]))
            L.append(f"| {cond_name(x['mos'], x['temp'])} | {x['tr']:g} | "
                     f"{(format(y['max_pg_frac_below_fall'], '.3f') if y else '-')} / {x['max_pg_frac_below_fall']:.3f} | "
                     f"{x['pg_final']:.3f} |")
    if len(pex.get("rates", [])) > 1:
        rs_ = {(r["mos"], r["temp"], r["tr"]): r for r in data.get("rates", [])}
        L += ["", "| ramp-rate (INFO) condition | ramp s | vth_rise V sch / pex | hyst mV sch / pex |", "|---|---|---|---|"]
        for r in pex["rates"]:
            y = rs_.get((r["mos"], r["temp"], r["tr"]))
            L.append(f"| {cond_name(r['mos'], r['temp'])} | {r['tr']:g} | "
                     f"{(format(y['vth_rise'], '.4f') if y else '-')} / {r['vth_rise']:.4f} | "
                     f"{(format(1e3 * y['hyst'], '.1f') if y else '-')} / {1e3 * r['hyst']:.1f} |")
    L += ["", "Post-layout worst case per row:", ""]
    L += worst_lines([specmod.Verdict(**v) for v in pv])
    fails = [specmod.Verdict(**v) for v in pv if not v["ok"]]
    if fails:
        L += ["", "Failing post-layout checks:", ""] + table(fails)
    return L + [""]


def report_md(args, verdicts, data, form, title="Spec gate: rail monitor (schematic)", cmd=None, pex=None) -> str:
    fails = [v for v in verdicts if not v.ok]
    sizes = mon.sizes(mon.VARIANT, data["overrides"])
    cmd = cmd or f"python -m analysis.checkmon --{form}"
    cellnote = (f"Cell: the extracted netlist `{data.get('cell_rel') or data['cell']}`." if data.get("cell") else
                f"Cell: `tag_mon` from `{mon.VARIANT.relative_to(runner.REPO)}` [monitor] through our netlister.")
    L = [f"# {title}", "",
         f"Generated by `{cmd}`; do not edit. {cellnote}", "",
         f"**Result: {'FAIL' if fails else 'PASS'}** ({len(verdicts) - len(fails)} of {len(verdicts)} checks pass; "
         f"simulation time {data['runtime_s'] / 60:.1f} min on {runner.nproc()} jobs).", ""]
    L += ["## Summary", ""] + [f"- {s}" for s in summary(data)] + [""]
    L += ["## Worst case per row", ""] + worst_lines(verdicts)
    if data["mc"]:
        L += ["", "## Mismatch runs (vth_rise judged per run)", ""] + mc_table(data, verdicts)
        fails_mc = [v for v in verdicts if is_mc(v) and not v.ok]
        if fails_mc:
            L += ["", "Failing mismatch runs:", ""] + table(fails_mc)
    L += ["", "## Rows (corner conditions; the mismatch runs are summarised above)", ""]
    L += table(verdicts, with_mc=False) + info_lines(data) + [""]
    L += ["## Ramp figures", "", "| condition | vth_rise V | vth_fall V | hyst mV | Iq@1.2 V up / down nA | "
          "PG@0.7 V mV |", "|---|---|---|---|---|---|"]
    for r in data["ramps"]:
        cn = cond_name(r["mos"], r["temp"])
        L.append(f"| {cn} | {r['vth_rise']:.4f} | {r['vth_fall']:.4f} | {1e3 * r['hyst']:.1f} | "
                 f"{1e9 * r['iq_up_1v2']:.1f} / {1e9 * r['iq_dn_1v2']:.1f} | {1e3 * r['pg_0v7']:.2f} |")
    if len(data.get("rates", [])) > 1:
        L += ["", "## Ramp-rate dependence (INFO, not gated)", "",
              f"The rows use a threshold ramp of 0 -> 1.6 V in {data['ramp_tr']:g} s (static within ~2 mV). The "
              "comparator runs on nA: on faster ramps it trips late in both directions (thresholds move with the "
              "ramp, the hysteresis grows).", "",
              "| condition | ramp 0 -> 1.6 V s | rail slope V/ms | vth_rise V | vth_fall V | hyst mV |", "|---|---|---|---|---|---|"]
        for r in data["rates"]:
            L.append(f"| {cond_name(r['mos'], r['temp'])} | {r['tr']:g} | {1.6 / r['tr'] / 1e3:.3g} | {r['vth_rise']:.4f} | "
                     f"{r['vth_fall']:.4f} | {1e3 * r['hyst']:.1f} |")
    if data["startup"]:
        L += ["", "## Start-up (0 -> 3.3 V)", "", "| condition | tr s | vth_fall used V | max PG/rail below vth_fall | "
              "max PG below vth_fall V | final PG V |", "|---|---|---|---|---|---|"]
        for s in data["startup"]:
            L.append(f"| {cond_name(s['mos'], s['temp'])} | {s['tr']:g} | {s['vfall']:.4f} | "
                     f"{s['max_pg_frac_below_fall']:.3f} | {s['max_pg_below_fall']:.3f} | {s['pg_final']:.3f} |")
    if pex:
        L += [""] + pex_section(pex, data)
    if data["ratings"]:
        L += ["", f"## Device ratings (rail 0 -> {RATING_V} V in 1 ms, hold 3 ms; INFO, not gated)", "",
              "| condition | max abs Vds, Vgs V | device | excess over the rail mV |", "|---|---|---|---|"]
        for r in data["ratings"]:
            L.append(f"| {cond_name(r['mos'], r['temp'])} | {r['max_v']:.3f} | {r['device']} {r['what']} | "
                     f"{1e3 * r['excess_over_rail']:+.2f} |")
    if not data.get("cell"):
        L += ["", "## [monitor] sizes used", "", "```"] + [f"{k} = {v}" for k, v in sizes.items()] + ["```"]
    L += ["", "Method: see the docstring of `analysis/checkmon.py`."]
    return "\n".join(L) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m analysis.checkmon", description=__doc__.splitlines()[0])
    g = ap.add_mutually_exclusive_group()
    g.add_argument("--short", action="store_true", help=f"ci_conditions + {SHORT_MC} mismatch runs each (default)")
    g.add_argument("--full", action="store_true", help=f"5 corners x -40/27/125, {FULL_MC} mismatch runs at each")
    ap.add_argument("--set", action="append", default=[], metavar="monitor.KEY=VALUE", help="netlister override")
    ap.add_argument("--conds", help="ramp conditions, e.g. tt:27,ss:125")
    ap.add_argument("--mc", type=int, default=None, help="mismatch runs per mismatch condition (seeds 1..N; 0 = none)")
    ap.add_argument("--mc-conds", help="conditions that get the mismatch runs, e.g. tt:27,ss:125 "
                                       "(default: every ramp condition)")
    ap.add_argument("--startup-conds", help="start-up conditions, e.g. tt:27, or a spec set: ci (startup_ci_conditions), "
                                           "postlayout (postlayout_pairs), full, none")
    ap.add_argument("--rows", help="only these row ids (comma separated)")
    ap.add_argument("--rate-ms", default=None,
                    help="extra threshold ramps (ms, comma separated) at tt 27 C (else the first condition), INFO "
                         "(default 10,300 for --full and --cell, none otherwise)")
    ap.add_argument("--ramp-ms", type=float, default=RAMP_TR * 1e3,
                    help=f"threshold ramp time 0 -> 1.6 V in ms (default {RAMP_TR * 1e3:g})")
    ap.add_argument("--no-ratings", action="store_true")
    ap.add_argument("--cell", help="extracted netlist holding the monitor subckt (ports vdd pg vss): post-layout gate")
    ap.add_argument("--title", help="report title")
    ap.add_argument("--out", default=None, help="run directory (default build/checkmon/<form>)")
    ap.add_argument("--report", help="write a markdown report here")
    ap.add_argument("--render", metavar="JSON", help="no simulation: write --report from a saved --json of a run")
    ap.add_argument("--pex-json", help="JSON of a post-layout run (--cell ... --json): its figures go into the report")
    ap.add_argument("--json", help="write verdicts and figures as JSON here")
    a = ap.parse_args(argv)

    meta = specmod.load("monitor")["meta"]
    form = "full" if a.full else "short"
    full_conds = [(c, float(t)) for c in meta["corners_full"] for t in meta["temps_full_c"]]
    ci = [(c, float(t)) for c, t in meta["ci_conditions"]]
    # an extracted cell (post-layout gate) runs at the spec's post-layout pairs of the C + junction extraction
    pl = [(c, float(t)) for kind, c, t in meta["postlayout_pairs"] if kind == "c"]
    conds = parse_conds(a.conds) if a.conds else (pl if a.cell else full_conds if a.full else ci)
    mc_n = a.mc if a.mc is not None else (meta["postlayout_mc_runs"] if a.cell else FULL_MC if a.full else SHORT_MC)
    mc_conds = parse_conds(a.mc_conds) if a.mc_conds else list(conds)
    if mc_n == 0:
        mc_conds = []
    st_ci = [(c, float(t)) for c, t in meta["startup_ci_conditions"]]
    named = {"none": [], "ci": st_ci, "postlayout": pl, "full": full_conds}
    if a.startup_conds:
        st = named[a.startup_conds] if a.startup_conds in named else parse_conds(a.startup_conds)
    else:
        st = full_conds if a.full else pl if a.cell else st_ci
    rat_all = [(c, float(t)) for c, t in meta["ratings_conditions"]]
    rat = [] if (a.no_ratings or a.cell) else (rat_all if a.full else ci[:1])   # short: the typical CI condition
    rowids = [r["id"] for r in specmod.rows("monitor")] + list(EXTRA)
    want = set(a.rows.split(",")) if a.rows else set(rowids)
    if not want & {"startup", "startup_end"}:
        st = []
    if "ratings" not in want:
        rat = []
    over = parse_sets(a.set)
    if a.render:
        saved = json.loads(Path(a.render).read_text())
        verdicts = [specmod.Verdict(**v) for v in saved.pop("verdicts")]
        saved["info"] = [specmod.Verdict(**v) for v in saved.get("info", [])]
        pex = json.loads(Path(a.pex_json).read_text()) if a.pex_json and Path(a.pex_json).is_file() else None
        cmd = saved.get("cmd") or "python -m analysis.checkmon"
        Path(a.report).write_text(report_md(a, verdicts, saved, form, a.title or "Spec gate: rail monitor (schematic)",
                                            cmd, pex))
        return 1 if any(not v.ok for v in verdicts) else 0
    cellsrc = Path(a.cell).resolve() if a.cell else None
    outdir = Path(a.out) if a.out else OUT / (form + ("_pex" if cellsrc else ""))
    print(f"checkmon: {form} form, {len(conds)} ramp conditions, {mc_n} mismatch runs at each of {len(mc_conds)} "
          f"conditions, {len(st)} start-up conditions x {len(STARTUP_TR)} ramps, {len(rat)} ratings runs, "
          f"{runner.nproc()} jobs" + (f"; overrides {over}" if over else "") + (f"; cell {a.cell}" if a.cell else ""),
          file=sys.stderr, flush=True)
    try:
        rate_ms = a.rate_ms if a.rate_ms is not None else ("10,300" if (a.full or a.cell) else "")
        rate_trs = [float(x) * 1e-3 for x in rate_ms.split(",") if x.strip()]
        verdicts, data, _ = run_gate(conds, mc_n, st, rat, over, outdir, want, mc_conds, cellsrc, a.ramp_ms * 1e-3,
                                     rate_trs)
    except (runner.SpiceError, RuntimeError) as e:
        print(f"checkmon: simulation error: {e}", file=sys.stderr)
        return 2
    print("\n".join(table(verdicts, with_mc=False) + info_lines(data)))
    if data["mc"]:
        print()
        print("\n".join(mc_table(data, verdicts)))
    print()
    print("\n".join(summary(data)))
    fails = [v for v in verdicts if not v.ok]
    for v in fails:
        if is_mc(v):
            print(f"FAIL {v.row} {v.condition}: {v.measured:.4g} (margin {v.margin:+.4g})")
    print(f"\n{'FAIL' if fails else 'PASS'}: {len(fails)} of {len(verdicts)} checks fail; "
          f"{data['runtime_s']:.0f} s simulation")
    cmd = "python -m analysis.checkmon " + " ".join(argv if argv is not None else sys.argv[1:])
    data["cmd"] = cmd
    if a.report:
        Path(a.report).parent.mkdir(parents=True, exist_ok=True)
        pex = None
        if a.pex_json:
            if Path(a.pex_json).is_file():
                pex = json.loads(Path(a.pex_json).read_text())
            else:
                print(f"checkmon: no post-layout JSON {a.pex_json}; report without it", file=sys.stderr)
        Path(a.report).write_text(report_md(a, verdicts, data, form, a.title or
                                            "Spec gate: rail monitor (schematic)", cmd, pex))
    if a.json:
        Path(a.json).parent.mkdir(parents=True, exist_ok=True)
        out = dict(data, info=[v.to_dict() for v in data["info"]])
        Path(a.json).write_text(json.dumps({"verdicts": [v.to_dict() for v in verdicts], **out},
                                           indent=1, default=float))
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
