"""Fixed-seed Monte Carlo of the tag rectifier: PCE at -10 dBm delivered, tt 27 C,
mos_tt_mismatch + cap_typ_mismatch (per-instance draws at parse time, `.options seed=N`).

python -m analysis.mc [--n 40] [--variant variants/tag.toml] [--netlist PATH] [--set k=v ...]

Seeds are 1..N (fixed).  Each run: bench at the amplitude that gives -10 dBm on the nominal
(no mismatch) circuit; if the run's delivered Pin misses -10 dBm by more than 0.25 dB a second
bench at a corrected amplitude follows and PCE is interpolated linearly in Pin [dBm].  Both
benches of one seed see the same mismatch draw (same deck, same seed).  Prints mean, sigma,
min and yield against the spec row mc_pce_m10.  Exit 1 when the minimum is below the limit.
"""
from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from . import rectbench as rb
from . import runner
from . import spec as specmod

# the row's point, runs, seeds, condition and mismatch sections come from spec/tag.toml (row mc_pce_m10)
ROW = {r["id"]: r for r in specmod.rows("tag")}["mc_pce_m10"]
PIN = ROW["pin_dbm"]
RUNS = ROW["runs"]
SEED_FIRST = ROW["seed_first"]
TOL_DB = 0.25
MC_COND = dict(mos=ROW["mismatch"][0], cap=ROW["mismatch"][1], temp=ROW["temp_c"])
assert ROW["mismatch"][0].startswith(ROW["corner"] + "_"), "MC mismatch section must be the row's corner's"


def nominal_amp(blk, outdir: Path, points=None):
    """(amp, vout, dPin/dlnA) for -10 dBm at tt 27 C from sweep points, or from a small secant search."""
    from . import checktag as ct
    if not points:
        pts = []
        a = ct.amp_guess(blk.stages, PIN, blk.rl)
        guess = None
        for k in range(6):
            near = min(pts, key=lambda q: abs(q["pin_dbm"] - PIN)) if pts else {}
            r, _ = ct.settle(blk, rb.Cond(mos=ROW["corner"], temp=ROW["temp_c"]), a, outdir / f"nom{k}", guess,
                             blk.nodes)
            pts.append({"amp": r.amp, "pin_dbm": r.pin_dbm, "vout": r.vout})
            if abs(r.pin_dbm - PIN) < 0.2:
                break
            s = 9.5
            if len(pts) > 1:
                p1, p2 = sorted(pts, key=lambda q: abs(q["pin_dbm"] - PIN))[:2]
                if p1["amp"] != p2["amp"]:
                    s = min(max((p1["pin_dbm"] - p2["pin_dbm"]) / math.log(p1["amp"] / p2["amp"]), 3), 25)
            near = min(pts, key=lambda q: abs(q["pin_dbm"] - PIN))
            a = near["amp"] * math.exp(min(max((PIN - near["pin_dbm"]) / s, -0.5), 0.5))
            guess = near["vout"] * (a / near["amp"]) ** 1.5
        points = pts
    pts = sorted(points, key=lambda q: q["pin_dbm"])
    ps = np.array([q["pin_dbm"] for q in pts])
    la = np.log([q["amp"] for q in pts])
    lv = np.log([max(q["vout"], 1e-6) for q in pts])
    amp = float(np.exp(np.interp(PIN, ps, la)))
    vout = float(np.exp(np.interp(PIN, ps, lv)))
    i = int(np.clip(np.searchsorted(ps, PIN), 1, len(ps) - 1))
    slope = (ps[i] - ps[i - 1]) / (la[i] - la[i - 1]) if len(ps) > 1 and la[i] != la[i - 1] else 9.5
    return amp, vout, float(slope)


def nominal_state(blk, amp, outdir: Path, points=None, bench_kw=None):
    """The settled nominal (no mismatch) state and shooting Jacobian at the MC amplitude: every seed starts
    there (a mismatch draw moves the state by a few per cent: the shooting converges in a few runs).
    From the nearest settled sweep point moved along its tangent, else from the quasi-static guess."""
    from . import checktag as ct
    state = None
    near = sorted([q for q in (points or []) if q.get("settled") and q.get("state")],
                  key=lambda q: abs(math.log(q["amp"] / amp)))
    if near:
        q = near[0]
        dl = math.log(amp / q["amp"])
        state = ({n: v + dl * q["tangent"][n] for n, v in q["state"].items()} if q.get("tangent")
                 else dict(q["state"]))
    kw = dict(bench_kw or {})
    kw.pop("correct", None)
    kw.update(ct.FIRST_POINT_KW if state is None else {})
    kw["max_jac"] = max(kw.get("max_jac", 1), 1)
    r, w = ct.settle(blk, rb.Cond(mos=ROW["corner"], temp=ROW["temp_c"]), amp, outdir / "nominal_at_amp", None,
                     blk.nodes, state=state, **kw)
    return w["state"], w["jac"], r.settled


def mc_job(blk, seed, amp, vout, slope, outdir: Path, bench_kw=None, start=None):
    """One seed.  bench_kw: bench budget; its key "correct" (default True) = run the correction bench when
    Pin misses -10 dBm by more than TOL_DB (False: the PCE of the first bench at the Pin it measured)."""
    bench_kw = dict(bench_kw or {})
    correct = bench_kw.pop("correct", True)
    def job():
        from . import checktag as ct
        cond = rb.Cond(seed=seed, **MC_COND)
        st, jac = start if start else (None, None)
        r1, w1 = ct.settle(blk, cond, amp, outdir / f"s{seed:03d}" / "a", vout, blk.nodes, state=st, jac=jac,
                           **bench_kw)
        pts = [r1]
        if correct and abs(r1.pin_dbm - PIN) > TOL_DB:
            a2 = amp * math.exp((PIN - r1.pin_dbm) / slope)
            r2, _ = ct.settle(blk, cond, a2, outdir / f"s{seed:03d}" / "b", r1.vout * (a2 / amp) ** 1.5,
                              blk.nodes, state=w1["state"], jac=w1["jac"], **bench_kw)
            pts.append(r2)
        if len(pts) == 2 and pts[0].pin_dbm != pts[1].pin_dbm:
            p = sorted(pts, key=lambda r: r.pin_dbm)
            x0, x1 = p[0].pin_dbm, p[1].pin_dbm
            pce = p[0].pce + (p[1].pce - p[0].pce) * (PIN - x0) / (x1 - x0)
        else:
            pce = pts[-1].pce
        return {"seed": seed, "pce": 100 * pce, "pin_dbm": [r.pin_dbm for r in pts],
                "settled": all(r.settled for r in pts)}
    return job


def run_mc(blk, n, outdir: Path, nominal_points=None, bench_kw=None):
    outdir = Path(outdir)
    amp, vout, slope = nominal_amp(blk, outdir / "nominal", nominal_points)
    st, jac, nom_ok = nominal_state(blk, amp, outdir, nominal_points, bench_kw)
    seeds = range(SEED_FIRST, SEED_FIRST + n)
    jobs = [(f"mc seed {s}", mc_job(blk, s, amp, vout, slope, outdir, bench_kw, (st, jac))) for s in seeds]
    res = runner.pool(jobs, "mc")
    lim = {r["id"]: r for r in specmod.rows("tag")}["mc_pce_m10"]["limit"]
    p = np.array([r["pce"] for r in res])
    pins = [x for r in res for x in r["pin_dbm"]]
    return {"n": n, "seeds": [seeds[0], seeds[-1]] if n else [], "amp": amp, "runs": res, "mean": float(p.mean()), "sigma": float(p.std(ddof=1)) if n > 1 else 0.0,
            "min": float(p.min()), "max": float(p.max()), "limit": lim,
            "yield": float(100 * np.mean(p >= lim)), "unsettled": sum(not r["settled"] for r in res),
            "pin_min": min(pins), "pin_max": max(pins), "nominal_settled": nom_ok}


def main(argv=None):
    from . import checktag as ct
    ap = argparse.ArgumentParser(prog="python -m analysis.mc", description=__doc__.splitlines()[0])
    ap.add_argument("--n", type=int, default=RUNS)
    ap.add_argument("--variant", default="variants/tag.toml")
    ap.add_argument("--netlist")
    ap.add_argument("--set", action="append", default=[], metavar="K=V")
    a = ap.parse_args(argv)
    outdir = runner.BUILD / "mc"
    blk = ct.make_block(Path(a.variant), Path(a.netlist) if a.netlist else None, ct.parse_sets(a.set), outdir)
    m = run_mc(blk, a.n, outdir)
    print(f"MC {m['n']} runs (seeds {SEED_FIRST}..{SEED_FIRST + m['n'] - 1}), PCE at {PIN:g} dBm, "
          f"{MC_COND['mos']} {MC_COND['temp']:g} C: "
          f"mean {m['mean']:.2f} %, sigma {m['sigma']:.2f} %, min {m['min']:.2f} %, max {m['max']:.2f} %, "
          f"yield {m['yield']:.1f} % (>= {m['limit']:g} %), unsettled runs {m['unsettled']}")
    return 0 if m["min"] >= m["limit"] and not m["unsettled"] else 1


if __name__ == "__main__":
    sys.exit(main())
