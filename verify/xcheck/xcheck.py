"""Cross-check of every figure kind the reports state (issue 12): the gate's harness against plain decks.

  python verify/xcheck/xcheck.py [--long] [--report reports/xcheck.md] [--json build/xcheck/xcheck.json]

Gate figures are read from the gate runs' JSON (make test runs them first; a missing one is produced here
by the same command):
  rectifier  reports/tag_gate_ci.json          make check-tag-ci (the heavy CI form, committed, stamped)
  monitor    build/checkmon/short.json         python -m analysis.checkmon --short  (make check-monitor-short)
  post-layout reports/tag_pex_point.json      make pex-point (verify/pex_bench.py on the R + C netlist; the
                                               netlist itself from build/test_pex/, extracted by tests/test_pex.py)
  area       the area row of the rectifier gate, against the GDS written here from the same variant
The netlist and GDS are written here by the generator (build/xcheck/); the rectifier gate's stamp must
match that netlist.
Deck figures: verify/xcheck/rect.cir, monitor.cir (ngspice) and area.py (KLayout) through run.py.

Rectifier: per condition of spec/xcheck.toml (tt 27 C and the hottest CI condition) the gate's settled sweep
point nearest each drive level (-22, -14, -8 dBm) is re-measured by the deck at the same amplitude, the two
copies started from the gate's state +/- ci_delta_v and run ci_ncyc cycles (CI form).  Worst-case rows: the
lowest PCE and Vout and the highest stress and forward bias over the cross-checked points, taken at the same
end by both.  --long adds the settling proof: copies started 1 % of Vout above and below the gate's state on
every node, long_ncyc cycles, must meet on every slow node (the XN lines), at tt 27 C.
The markdown report is stamped with the SHA-256 of the netlist; tests/test_xcheck.py fails on a stale stamp.
"""
from __future__ import annotations

import argparse
import hashlib
import json
import math
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import compare  # noqa: E402
import run as deck  # noqa: E402

REPO = HERE.parent.parent
BUILD = REPO / "build"
OUT = BUILD / "xcheck"
GATE_JSON = REPO / "reports" / "tag_gate_ci.json"
MON_JSON = BUILD / "checkmon" / "short.json"
PEX_JSON = REPO / "reports" / "tag_pex_point.json"   # make pex-point (heavy), stamped per netlist
PEX_DIR = BUILD / "test_pex"                          # the netlists tests/test_pex.py extracts and renames
NETLIST = OUT / "netlist" / "tag.spice"
GDS = OUT / "layout" / "tag.gds"
BIN = REPO / "target" / "release" / "stagerect"
PY = sys.executable
META = compare.load()["meta"]


def sha(p: Path) -> str:
    return hashlib.sha256(Path(p).read_bytes()).hexdigest()[:16]


def netlist_sha(p: Path) -> str:
    """SHA-256 (first 16) of a netlist without its comment lines (the header names the variant's path):
    the same as analysis.checktag.netlist_hash, which stamps the stored gate (a test holds them equal)."""
    lines = [l for l in Path(p).read_text().splitlines() if not l.startswith("*")]
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()[:16]


def cname(c, t):
    return f"{c.replace('mos_', '')} {t:g}C"


def generate():
    """The tag netlist and GDS from variants/tag.toml (the generator, as the gates do)."""
    for what, d in (("netlist", NETLIST.parent), ("gds", GDS.parent)):
        subprocess.run([str(BIN), what, str(REPO / "variants" / "tag.toml"), "-o", str(d)], cwd=REPO, check=True,
                       capture_output=True)


def ensure_gate():
    if not GATE_JSON.is_file():
        raise SystemExit(f"{GATE_JSON.relative_to(REPO)} missing: run make check-tag-ci")
    gate = json.loads(GATE_JSON.read_text())
    if gate.get("stamp", {}).get("netlist") != netlist_sha(NETLIST):
        raise SystemExit(f"{GATE_JSON.relative_to(REPO)} is stale for this netlist: run make check-tag-ci")
    return gate


def ensure_mon():
    if not MON_JSON.is_file():
        subprocess.run([PY, "-m", "analysis.checkmon", "--short", "--json", str(MON_JSON)], cwd=REPO, check=False)
    return json.loads(MON_JSON.read_text())


def pick_points(gate: dict) -> list:
    """(condition name, corner, temp, drive, point) for every cross-checked rectifier point: the gate's settled
    sweep point nearest each drive level."""
    out = []
    for c, t in META["rect_conditions"]:
        pts = [q for q in gate["points"][cname(c, t)] if q["settled"] and q.get("state")]
        for drive in META["drive_dbm"]:
            if not pts:
                out.append((cname(c, t), c, t, drive, None))
                continue
            q = min(pts, key=lambda q: abs(q["pin_dbm"] - drive))
            out.append((cname(c, t), c, t, drive, q))
    return out


def rect_jobs(points, netlist, ncyc, ppc, delta_of, tag):
    jobs = []
    for name, c, t, drive, q in points:
        if q is None:
            continue
        d = OUT / tag / f"{c}_{t:g}_{drive:g}"
        jobs.append(((name, drive), (lambda q=q, c=c, t=t, d=d: deck.rect(
            netlist, "tag_rect", c, t, q["amp"], q["state"], d, ncyc, ppc, delta_of(q)))))
    return jobs


def pool(jobs, label):
    import os
    n = len(jobs)
    res = {}
    with ThreadPoolExecutor(max(1, min(n, int(os.environ.get("STAGERECT_JOBS", os.cpu_count() or 1))))) as ex:
        futs = {ex.submit(fn): k for k, fn in jobs}
        for i, f in enumerate(futs, 1):
            res[futs[f]] = f.result()
            print(f"[xcheck {label}] {i}/{n} {futs[f]}", file=sys.stderr, flush=True)
    return res


def rect_rows(points, res):
    """Per point: Vout, Pin, PCE, Vx of M2 and M7, chain stress and forward bias; then the worst cases."""
    rows = []
    by = {k: {} for k in ("vout", "pce", "stress", "fwd")}
    gate_by = {k: {} for k in by}
    for name, c, t, drive, q in points:
        cond = f"{name}, ~{drive:g} dBm"
        if q is None:
            rows.append({"figure": "point", "condition": cond, "gate": float("nan"), "deck": float("nan"),
                         "diff": float("nan"), "tol": float("nan"), "ok": False, "note": "no settled gate point"})
            continue
        m = res[(name, drive)]["mean"]
        cond = f"{name}, A {q['amp']:.4f} V ({q['pin_dbm']:.2f} dBm)"
        rows.append(compare.check("vout", cond, q["vout"], m["vout"]))
        rows.append(compare.check("pin", cond, 10 ** (q["pin_dbm"] / 10) * 1e-3, m["pin"]))
        rows.append(compare.check("pce", cond, q["pce"], m["pce"]))
        for dev, key in (("M2", "vx2"), ("M7", "vx7")):
            gx = q["vx"].get(dev) if dev in q["vx"] else q["vx"].get("X" + dev)
            rows.append(compare.check("vx", f"{cond}, {dev}", gx, m[key]))
        rows.append(compare.check("stress", cond, q["stress_chain"], m["stress"]))
        rows.append(compare.check("fwd", cond, q["fwd_sb_chain"], m["fwd"]))
        for k, gk in (("vout", "vout"), ("pce", "pce"), ("stress", "stress_chain"), ("fwd", "fwd_sb_chain")):
            by[k][cond] = m[k]
            gate_by[k][cond] = q[gk]
    return rows, by, gate_by


def worst_rows(by, gate_by, pick=None):
    """The worst case over the cross-checked points, each at the end its row asks for (PCE and Vout: the
    minimum, >= rows; stress and forward bias: the maximum, <= rows).  ``pick`` is how the gate's worst is
    taken (compare.worst; a planted error passes another)."""
    pick = pick or compare.worst
    rows = []
    for k, op in (("vout", ">="), ("pce", ">="), ("stress", "<="), ("fwd", "<=")):
        if by[k]:
            _, g = pick(op, gate_by[k])
            rows.append(compare.check_worst(k, op, g, by[k], "the cross-checked points"))
    return rows


def mon_decks(netlist):
    jobs = [((c, float(t)), (lambda c=c, t=t: deck.mon(netlist, "tag_mon", c, t, OUT / "mon" / f"{c}_{t:g}")))
            for c, t in META["mon_conditions"]]
    return pool(jobs, "monitor")


def mon_rows(mon_gate, res):
    """Thresholds, hysteresis, Iq and PG at 0.7 V of the monitor gate's ramps against the deck's."""
    ramps = {(r["mos"], float(r["temp"])): r for r in mon_gate["ramps"]}
    rows = []
    for c, t in META["mon_conditions"]:
        g, d = ramps[(c, float(t))], res[(c, float(t))]
        cond = cname(c, t)
        rows.append(compare.check("vth_rise", cond, g["vth_rise"], d["vth_rise"]))
        rows.append(compare.check("vth_fall", cond, g["vth_fall"], d["vth_fall"]))
        rows.append(compare.check("hyst", cond, g["hyst"], d["hyst"]))
        rows.append(compare.check("iq", cond, g["iq"], d["iq"]))
        rows.append(compare.check("pg07", cond, g["pg_0v7"], d["pg07"]))
    return rows


def pex_rows(pex: dict):
    """The post-layout point: the R + C + junctions row of verify/pex_bench.py against the deck on the same
    extracted netlist, amplitude and condition."""
    rows = []
    rc = [r for r in pex["rows"] if "failed" not in r and "_pex_" in r["name"] and "_c_" not in r["name"]]
    if not rc or not rc[-1].get("state") or not rc[-1].get("netlist"):
        return [{"figure": "post-layout point", "condition": "-", "gate": float("nan"), "deck": float("nan"),
                 "diff": float("nan"), "tol": float("nan"), "ok": False, "note": "no R + C bench row with its state"}]
    r = rc[-1]
    nl = PEX_DIR / r["netlist"]
    if not nl.is_file() or netlist_sha(nl) != r.get("netlist_hash"):
        return [{"figure": "post-layout point", "condition": "-", "gate": float("nan"), "deck": float("nan"),
                 "diff": float("nan"), "tol": float("nan"), "ok": False,
                 "note": f"{nl.relative_to(REPO)} missing or not the netlist of {PEX_JSON.relative_to(REPO)} "
                         "(tests/test_pex.py extracts it; make pex-point)"}]
    c, t = pex.get("corner", "mos_tt"), pex.get("temp_c", 27.0)
    nodes = [n.removeprefix("x1.") for n in r["state"] if n != "vout" and n.removeprefix("x1.") in deck.TAG_NODES]
    d = deck.rect(nl, "tag_rect", c, t, pex["amp_v"], r["state"], OUT / "pex", META["ci_ncyc"],
                  META["ci_ppc"], META["ci_delta_v"], nodes)["mean"]
    cond = f"{cname(c, t)} R + C + junctions, A {pex['amp_v']:g} V"
    rows.append(compare.check("vout", cond, r["vout"], d["vout"]))
    rows.append(compare.check("pin", cond, 10 ** (r["pin_dbm"] / 10) * 1e-3, d["pin"]))
    rows.append(compare.check("pce", cond, r["pce"], d["pce"]))
    return rows


def area_rows(gate: dict):
    v = [x for x in gate["verdicts"] if x["row"] == "area"]
    d = deck.area(GDS, "tag_rect")
    return [compare.check("area", "tag_rect bbox (GDS of the gate)", v[0]["measured"] if v else float("nan"),
                          d["mm2"])]


def long_rows(points, netlist):
    """Settling proof (long form): both copies from 1 % of Vout above / below the gate's state on every node,
    long_ncyc cycles at long_ppc; per slow node the two last-window means and their gap."""
    pts = [p for p in points if p[4] is not None]
    # the long decks take tens of minutes: their results are kept under build/xcheck/ by their inputs
    # (netlist, deck, parameters, points and states) and reused when all are the same
    key = hashlib.sha256(json.dumps([sha(netlist), sha(HERE / "rect.cir"), META,
                                     [(p[0], p[3], f"{p[4]['amp']:.6g}",
                                       {k: f"{v:.6g}" for k, v in p[4]["state"].items()}) for p in pts]],
                                    sort_keys=True).encode()).hexdigest()[:16]
    keep = OUT / f"long_{key}.json"
    if keep.is_file():
        res = {tuple(k.split("|")): v for k, v in json.loads(keep.read_text()).items()}
        res = {(a, float(b)): v for (a, b), v in res.items()}
    else:
        jobs = rect_jobs(pts, netlist, META["long_ncyc"], META["long_ppc"],
                         lambda q: META["long_delta_rel"] * q["vout"], "long")
        res = pool(jobs, "long")
        keep.parent.mkdir(parents=True, exist_ok=True)
        keep.write_text(json.dumps({f"{k[0]}|{k[1]}": v for k, v in res.items()}))
    out = []
    for name, c, t, drive, q in pts:
        r = res[(name, drive)]
        tol = META["long_converged_abs"] + META["long_converged_rel"] * q["vout"]
        gaps = {n: abs(a - b) for n, (a, b) in r["nodes"].items() if a is not None and b is not None}
        gaps["vout"] = abs(r["a"]["vout"] - r["b"]["vout"])
        worst = max(gaps, key=gaps.get)
        m = r["mean"]
        out.append({"condition": f"{name}, A {q['amp']:.4f} V ({q['pin_dbm']:.2f} dBm)", "ncyc": META["long_ncyc"],
                    "delta": META["long_delta_rel"] * q["vout"], "gap_max": gaps[worst], "gap_node": worst,
                    "tol": tol, "converged": gaps[worst] <= tol, "deck_vout": m["vout"], "gate_vout": q["vout"],
                    "deck_pce": m["pce"], "gate_pce": q["pce"],
                    "agree": compare.check("vout", name, q["vout"], m["vout"])["ok"]
                    and compare.check("pce", name, q["pce"], m["pce"])["ok"]})
    return out


def fmt(x):
    if isinstance(x, float) and not math.isfinite(x):
        return "-"
    return f"{x:.5g}" if isinstance(x, float) else str(x)


def report(rows, longs, stamp, cmd) -> str:
    bad = [r for r in rows if not r["ok"]]
    L = ["# Cross-check: gate figures against independent decks", "",
         f"Generated by `{cmd}`; do not edit. Netlist SHA-256 (first 16): `{stamp['netlist']}`.", "",
         "Gate figures: the harness (`analysis/checktag.py` CI form, `analysis/checkmon.py` short form, "
         "`verify/pex_bench.py`); deck figures: `verify/xcheck/rect.cir`, `monitor.cir` (ngspice `meas`, "
         "`vecmax`, `let`) and `verify/xcheck/area.py` (KLayout), sharing only the netlist and the kit. "
         "Tolerances: `spec/xcheck.toml` (one reason each). Rectifier decks: two copies started "
         f"{1e3 * META['ci_delta_v']:g} mV above and below the gate's state, {META['ci_ncyc']} cycles at "
         f"{META['ci_ppc']} points per cycle, the last 50 measured; the deck value is the copies' mean.", "",
         f"**Result: {'FAIL' if bad else 'PASS'}** ({len(rows) - len(bad)} of {len(rows)} figures agree).", "",
         "| figure | condition | gate | deck | difference | tolerance | verdict |", "|---|---|---|---|---|---|---|"]
    for r in rows:
        L.append(f"| {r['figure']} | {r['condition']} | {fmt(r['gate'])} | {fmt(r['deck'])} | {fmt(r['diff'])} | "
                 f"{fmt(r['tol'])} | {'agree' if r['ok'] else 'DISAGREE'}{' (' + r['note'] + ')' if r.get('note') else ''} |")
    if longs:
        L += ["", "## Settling proof (long form)", "",
              f"Both copies started {100 * META['long_delta_rel']:g} % of Vout above and below the gate's settled "
              f"state on every node and run {META['long_ncyc']} RF cycles at {META['long_ppc']} points per cycle; "
              "gap = largest difference of the two copies' last-window means over every slow node (output, chain, "
              "gates, reference, limiter); the copies must meet within "
              f"{1e3 * META['long_converged_abs']:g} mV + {100 * META['long_converged_rel']:g} % of Vout.", "",
              "| point | start offset [mV] | gap [mV] | node | tolerance [mV] | converged | gate Vout | deck Vout "
              "| gate PCE | deck PCE | agree |", "|---|---|---|---|---|---|---|---|---|---|---|"]
        for x in longs:
            L.append(f"| {x['condition']} | {1e3 * x['delta']:.1f} | {1e3 * x['gap_max']:.2f} | {x['gap_node']} | "
                     f"{1e3 * x['tol']:.2f} | {'yes' if x['converged'] else 'NO'} | {x['gate_vout']:.4f} | "
                     f"{x['deck_vout']:.4f} | {100 * x['gate_pce']:.2f} | {100 * x['deck_pce']:.2f} | "
                     f"{'yes' if x['agree'] else 'NO'} |")
    return "\n".join(L) + "\n"


def collect(long=False):
    generate()
    gate = ensure_gate()
    mon = ensure_mon()
    netlist = NETLIST
    points = pick_points(gate)
    res = pool(rect_jobs(points, netlist, META["ci_ncyc"], META["ci_ppc"], lambda q: META["ci_delta_v"], "ci"),
               "rectifier")
    rows, by, gate_by = rect_rows(points, res)
    rows += worst_rows(by, gate_by)
    mres = mon_decks(NETLIST)
    rows += mon_rows(mon, mres)
    if PEX_JSON.is_file():
        rows += pex_rows(json.loads(PEX_JSON.read_text()))
    else:
        rows.append({"figure": "post-layout point", "condition": "-", "gate": float("nan"), "deck": float("nan"),
                     "diff": float("nan"), "tol": float("nan"), "ok": False,
                     "note": f"no {PEX_JSON.relative_to(REPO)} (make pex-point writes it)"})
    rows += area_rows(gate)
    longs = long_rows([p for p in points if p[1] == "mos_tt"], netlist) if long else []
    return {"rows": rows, "longs": longs, "points": points, "by": by, "gate_by": gate_by, "rect": res,
            "mon_gate": mon, "mon": mres, "stamp": {"netlist": netlist_sha(netlist)}}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--long", action="store_true", help="also the long settling proof (make xcheck)")
    ap.add_argument("--report", default=str(OUT / "report.md"))
    ap.add_argument("--json", default=str(OUT / "xcheck.json"))
    a = ap.parse_args(argv)
    d = collect(a.long)
    cmd = "python verify/xcheck/xcheck.py" + (" --long" if a.long else "") + \
        (f" --report {Path(a.report).resolve().relative_to(REPO)}" if Path(a.report).resolve().is_relative_to(REPO) else "")
    Path(a.report).parent.mkdir(parents=True, exist_ok=True)
    Path(a.report).write_text(report(d["rows"], d["longs"], d["stamp"], cmd))
    Path(a.json).parent.mkdir(parents=True, exist_ok=True)
    Path(a.json).write_text(json.dumps({k: d[k] for k in ("rows", "longs", "stamp")}, indent=1, default=float))
    bad = [r for r in d["rows"] if not r["ok"]] + [x for x in d["longs"] if not (x["converged"] and x["agree"])]
    for r in d["rows"]:
        print(f"{r['figure']:>10} | {r['condition']:<48} | gate {fmt(r['gate']):>10} | deck {fmt(r['deck']):>10} | "
              f"{'agree' if r['ok'] else 'DISAGREE'}")
    print(f"xcheck: {'FAIL' if bad else 'PASS'} ({len(bad)} disagreements)")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
