"""Milestone-1 design sweeps of the ideal-Vx Dickson (920 MHz, tt 27 C unless stated).

All points are transient benches of ``analysis.rectbench`` (settled Vout, last 50
of 200 RF cycles, ideal sine source; Pin = delivered power at the port).

Target-Pin search ("secant on amplitude, then interpolation in log Pin")
    For a target metric m (Pin in dBm, or 20 log10 Vout) the amplitude is found
    by a secant on (ln A, m): the first step assumes m grows by ``slope0`` per
    unit ln A, later steps use the two simulated points nearest the target.
    The search stops when a simulated point lies within ``tol`` of the target
    (or after ``max_iter`` benches); the reported values (ln A, Vout, PCE) are
    then linearly interpolated in m (i.e. in log Pin) between the two simulated
    points that bracket the target (nearest two when no bracket exists).
    Each bench is seeded with a Vout guess from the nearest simulated amplitude.

Sweeps (CLI ``python -m analysis.sweeps [--quick]``; JSON in build/sweeps/,
PNGs in docs/img/ for the full run, build/sweeps/quick/ for --quick):

a. stages 3..8 x main W in 8..128 um (ng = W/4 um, L = 0.4 um) at -15/-10 dBm, Vx fixed (VX_A)
b. Vx 0.15..0.75 V at 5 stages and the best W from (a), -15/-10 dBm, RL = 1 M and 300 k,
   compared with analysis.handcalc optima (eq. (6) printed, corrected, numeric; extracted at that W)
c. Pin for Vout = 1.0 V (RL 1 M / 300 k) at tt 27 C, ss 125 C, ff -40 C
d. device stress at 0 dBm delivered (unprotected and with a diode-stack shunt limiter at vout)
   and the limiter's PCE cost at -14..-10 dBm.
"""
from __future__ import annotations

import argparse
import functools
import json
import math
import sys
import time
from pathlib import Path

import numpy as np

from . import circuit
from . import rectbench as rb
from . import runner

VARIANT = runner.REPO / "variants" / "tag_ideal.toml"   # ideal-Vx variant (tag.toml if absent)
OUT = runner.BUILD / "sweeps"
IMG = runner.REPO / "docs" / "img"

FREQ = 920e6
CL = 10e-12
RL = 1.0e6
RL_LOW = 300e3
L_UM = 0.4
W_PER_FINGER = 4.0
STAGES = (3, 4, 5, 6, 7, 8)
WIDTHS = (8.0, 16.0, 32.0, 64.0, 128.0)
PINS = (-15.0, -10.0)
VX_A = 0.45            # Vx of sweep (a); the corrected hand formula gives ~0.49 V at W=16u (see docs)
VX_GRID = tuple(round(0.15 + 0.05 * k, 2) for k in range(13))   # 0.15 .. 0.75
DESIGN_STAGES = 5
CORNERS = (rb.Cond(), rb.Cond(mos="mos_ss", temp=125.0), rb.Cond(mos="mos_ff", temp=-40.0))

# shunt limiter candidates: k diode-connected sg13_hv_pmos, bulk = source (own n-well each)
LIMITERS = ({"k": 4, "w_um": 40.0, "ng": 10}, {"k": 6, "w_um": 40.0, "ng": 10})
LIMIT_PINS = (-14.0, -10.0)
FIRST_PMOS_VX = (0.40, 0.45, 0.50)
STRESS_PIN = 0.0
RATING_V = 3.6


# ----------------------------------------------------------------- helpers

def interp_target(ms, ys, target):
    """Linear interpolation of y at m = target from samples (m, y).

    Uses the bracketing pair of samples closest to the target, otherwise
    (extrapolation) the two samples nearest the target.  m is e.g. Pin in dBm,
    so this is interpolation in log Pin."""
    ms = np.asarray(ms, float)
    ys = np.asarray(ys, float)
    if len(ms) == 1:
        return float(ys[0])
    below = [i for i in range(len(ms)) if ms[i] <= target]
    above = [i for i in range(len(ms)) if ms[i] >= target]
    if below and above:
        i = max(below, key=lambda k: ms[k])
        j = min(above, key=lambda k: ms[k])
    else:
        i, j = sorted(range(len(ms)), key=lambda k: abs(ms[k] - target))[:2]
    if ms[i] == ms[j]:
        return float(0.5 * (ys[i] + ys[j]))
    return float(ys[i] + (ys[j] - ys[i]) * (target - ms[i]) / (ms[j] - ms[i]))


def amp_for_pin(amps, pins_dbm, target_dbm):
    """Amplitude for a target delivered Pin: ln A interpolated linearly in Pin [dBm]."""
    return math.exp(interp_target(pins_dbm, np.log(amps), target_dbm))


def next_amp(pts, target, slope0, a_lo=0.05, a_hi=6.0):
    """Secant step in (ln A, m).  pts: list of (amp, m)."""
    if len(pts) == 1:
        a, m = pts[0]
        la = math.log(a) + (target - m) / slope0
    else:
        (a1, m1), (a2, m2) = sorted(pts, key=lambda p: abs(p[1] - target))[:2]
        if m1 == m2 or a1 == a2 or (m2 - m1) / (math.log(a2) - math.log(a1)) <= 0:
            la = math.log(a1) + (target - m1) / slope0
        else:
            s = (m2 - m1) / (math.log(a2) - math.log(a1))
            la = math.log(a1) + (target - m1) / s
        a = a1
    # step limit: a factor 0.55 .. 1.8 from the nearest point
    near = min(pts, key=lambda p: abs(p[1] - target))[0]
    la = min(max(la, math.log(near * 0.55)), math.log(near * 1.8))
    return float(min(max(math.exp(la), a_lo), a_hi))


def m_pin(r):
    return r.pin_dbm


def m_vout_db(r):
    return 20 * math.log10(max(r.vout, 1e-6))


class Chain:
    """One configuration (netlist + condition + load) with a memory of simulated points."""

    def __init__(self, nl, subckt, cell, cond, rl, rundir, bench_kw=None):
        """cell: the netlist's rectifier as its manifest states it (analysis.circuit.Cell)."""
        self.nl, self.subckt, self.cell, self.cond, self.rl = nl, subckt, cell, cond, rl
        self.stages = cell.stages
        self.bench_kw = bench_kw or {}   # bench budget (rectbench.bench_wave keywords), e.g. checktag.CI_BENCH
        self.rundir = Path(rundir)
        self.results: list[rb.Result] = []
        self.waves: list[dict] = []     # per result: settled state, shooting Jacobian, tangent (continuation)

    def run(self, amp):
        """A settled bench at amp.  Continuation (rectbench.bench_wave): from the nearest settled result's
        state moved along its tangent, with its shooting Jacobian; the first from the quasi-static guess
        with a larger budget."""
        guess, state, jac = None, None, None
        kw = dict(self.bench_kw)
        near = sorted([(r, w) for r, w in zip(self.results, self.waves) if r.settled and w.get("state")],
                      key=lambda rw: abs(math.log(rw[0].amp / amp)))
        if near:
            p, w = near[0]
            dl = math.log(amp / p.amp)
            tan = w.get("tangent")
            state = {n: v + dl * tan[n] for n, v in w["state"].items()} if tan else dict(w["state"])
            jac = w.get("jac")
            if abs(dl) > 0.1:
                # a long step (the secant on ln A may move by 0.55..1.8x): the first point's budget, with its
                # warm-up transient from the predicted state
                from .checktag import FIRST_POINT_KW
                kw.update(FIRST_POINT_KW)
        else:
            from .checktag import FIRST_POINT_KW
            kw.update(FIRST_POINT_KW)
            if self.results:
                p = min(self.results, key=lambda r: abs(math.log(r.amp / amp)))
                guess = max(0.05, p.vout + 2 * self.stages * (amp - p.amp) * 0.8)
        r, w = rb.bench_wave(self.nl, self.subckt, self.cell, self.cond, amp, FREQ, self.rl, CL,
                             self.rundir / f"a{len(self.results):02d}", vout_guess=guess, state=state, jac=jac,
                             want_tangent=True, **kw)
        self.results.append(r)
        self.waves.append({k: w.get(k) for k in ("state", "jac", "tangent")})
        return r

    def solve(self, metric, target, a0, slope0, tol, max_iter=5):
        """Secant on ln A until a point is within tol of target; returns interpolated values."""
        pts = [(r.amp, metric(r)) for r in self.results]
        if not pts or min(abs(m - target) for _, m in pts) > tol:
            a = a0 if not pts else next_amp(pts, target, slope0)
            for _ in range(max_iter):
                r = self.run(a)
                pts.append((r.amp, metric(r)))
                if abs(pts[-1][1] - target) <= tol:
                    break
                a = next_amp(pts, target, slope0)
        ms = [metric(r) for r in self.results]
        pick = lambda f: interp_target(ms, [f(r) for r in self.results], target)  # noqa: E731
        return {
            "target": target,
            "amp": math.exp(pick(lambda r: math.log(r.amp))),
            "pin_dbm": pick(lambda r: r.pin_dbm),
            "vout": math.exp(pick(lambda r: math.log(max(r.vout, 1e-9)))),
            "pce": pick(lambda r: r.pce),
            "nearest_err": float(min(abs(m - target) for m in ms)),
            "settled": all(r.settled for r in self.results),
        }

    def points(self):
        return [{k: v for k, v in r.to_dict().items() if k != "extra"} for r in
                sorted(self.results, key=lambda r: r.amp)]


def amp_guess(stages, pin_dbm, rl, pce=0.6, drop=0.2):
    return rb.amp_guess(stages, pin_dbm, rl, pce=pce, drop=drop)


RECT_KEYS = ("name", "description", "stages", "freq_hz", "operating", "load", "main", "first", "caps",
             "compensation")


@functools.lru_cache(maxsize=None)
def rect_variant() -> Path:
    """Snapshot of the ideal-Vx variant with only the rectifier's keys and compensation mode "ideal"
    (other blocks, e.g. a monitor or the aux network, are not needed here)."""
    # the variant as the generator validated it (its manifest's params), not its file read again untyped
    src = runner.variant_manifest(VARIANT if VARIANT.exists() else runner.REPO / "variants" / "tag.toml").params
    vx = src.get("compensation", {}).get("vx_v")
    src["compensation"] = {"mode": "ideal", "vx_v": float(VX_A if vx is None else vx)}

    def val(v):
        if isinstance(v, bool):
            return "true" if v else "false"
        if isinstance(v, str):
            return json.dumps(v)
        return repr(v)

    lines, tables = [], []
    for k in RECT_KEYS:
        if k not in src:
            continue
        if isinstance(src[k], dict):
            tables.append(f"\n[{k}]")
            tables += [f"{kk} = {val(vv)}" for kk, vv in src[k].items() if vv is not None]
        else:
            lines.append(f"{k} = {val(src[k])}")
    out = OUT / "variant_rect.toml"
    out.parent.mkdir(parents=True, exist_ok=True)
    text = "\n".join(lines + tables) + "\n"
    if not out.exists() or out.read_text() != text:
        out.write_text(text)
    return out


def lim_tag(lim: dict | None) -> str:
    """Tag of a shunt limiter (LIMITERS entry) in run directories and variant names."""
    return "nolim" if not lim else f"lim{lim['k']}p{lim['w_um']:g}"


def make_netlist(outdir, stages, w_um, vx, first=None, lim=None):
    """first=None: the variant's first device (sg13_hv_nmos 8u/0.45u); first="pmos": an sg13_hv_pmos
    of the main size (bulk = drain = a1), so every device sees the same Vx - Vth.
    lim (a LIMITERS entry {"k", "w_um", "ng"}): the generator's shunt limiter ([shunt] of the variant,
    k diode-connected sg13_hv_pmos from vout to vss, l = L_UM, bulk = source); its tag is in the name
    (e.g. s5w32vx440lim4p40), so the subckt is <name>_rect."""
    ng = max(1, int(round(w_um / W_PER_FINGER)))
    name = (f"s{stages}w{w_um:g}vx{int(round(vx * 1000))}" + (f"f{first}" if first else "")
            + (lim_tag(lim) if lim else ""))
    sets = {"stages": stages, "main.w_um": float(w_um), "main.ng": ng, "main.l_um": L_UM,
            "compensation.vx_v": float(vx), "name": name}
    if first == "pmos":
        sets.update({"first.device": "pmos", "first.w_um": float(w_um), "first.ng": ng, "first.l_um": L_UM})
    if lim:
        sets.update({"shunt.diodes": int(lim["k"]), "shunt.w_um": float(lim["w_um"]), "shunt.l_um": L_UM,
                     "shunt.ng": int(lim["ng"])})
    nl = runner.netlist(rect_variant(), outdir, sets)
    return nl, f"{name}_rect"


def pin_targets_job(outdir, stages, w_um, vx, cond, rl, pins, tol=0.2, first=None):
    rect_variant()

    def job():
        rundir = Path(outdir) / (f"s{stages}_w{w_um:g}_vx{vx:.2f}_{cond.tag}_rl{rl/1e3:g}k"
                                 + (f"_first{first}" if first else ""))
        nl, sub = make_netlist(rundir, stages, w_um, vx, first)
        ch = Chain(nl, sub, circuit.of_netlist(nl).rect, cond, rl, rundir)
        res = {}
        for p in sorted(pins):
            res[f"{p:g}"] = ch.solve(m_pin, p, amp_guess(stages, p, rl), 9.5, tol)
        return {"stages": stages, "w_um": w_um, "ng": int(round(w_um / W_PER_FINGER)), "vx": vx,
                "cond": cond.tag, "rl": rl, "first": first or "nmos", "at": res, "points": ch.points()}
    return job


# ----------------------------------------------------------------- (a) stages x W

def sweep_stages_w(outdir, stages=STAGES, widths=WIDTHS, pins=PINS, vx=VX_A):
    jobs = [(f"s{n}_w{w:g}", pin_targets_job(outdir, n, w, vx, rb.Cond(), RL, pins))
            for n in sorted(stages, reverse=True) for w in sorted(widths, reverse=True)]
    rows = runner.pool(jobs, "stages x W")   # largest chains first (they are the slowest)
    return sorted(rows, key=lambda r: (r["stages"], r["w_um"]))


def best_w(rows, stages=DESIGN_STAGES):
    """W with the highest mean PCE over the target Pins at the design stage count."""
    cand = [r for r in rows if r["stages"] == stages] or rows
    return max(cand, key=lambda r: np.mean([v["pce"] for v in r["at"].values()]))["w_um"]


# ----------------------------------------------------------------- (b) Vx

def sweep_vx(outdir, w_um, vxs=VX_GRID, rls=(RL, RL_LOW), pins=PINS, stages=DESIGN_STAGES):
    jobs = [(f"vx{vx:.2f}_rl{rl/1e3:g}k", pin_targets_job(outdir, stages, w_um, vx, rb.Cond(), rl, pins))
            for rl in rls for vx in vxs]
    return runner.pool(jobs, "Vx")


def vx_optimum(vxs, pces):
    """Grid maximum refined by a parabola through it and its neighbours."""
    vxs, pces = np.asarray(vxs, float), np.asarray(pces, float)
    k = int(np.argmax(pces))
    if 0 < k < len(vxs) - 1:
        x, y = vxs[k - 1:k + 2], pces[k - 1:k + 2]
        a, b, _ = np.polyfit(x, y, 2)
        if a < 0:
            xv = -b / (2 * a)
            if x[0] <= xv <= x[-1]:
                return float(xv), float(np.polyval([a, b, _], xv))
    return float(vxs[k]), float(pces[k])


def hand_optima(w_um, stages=DESIGN_STAGES, rls=(RL, RL_LOW), pins=PINS, rundir=None):
    """handcalc optima at this W (single-stage model) plus its per-device mapping for an N-stage chain."""
    from . import handcalc as hc
    dev = {"w_um": float(w_um), "l_um": L_UM, "ng": int(round(w_um / W_PER_FINGER))}
    p = hc.extract(("tt", 27.0), dev, rundir or OUT / f"hand_w{w_um:g}")
    nvt = p["n"] * p["vt"]
    n2 = 2 * stages
    out = {"params": p, "rl": {}}
    for rl in rls:
        d = {"eq6_printed": hc.vx_opt_eq6(p, rl), "corrected": hc.vx_opt_corrected(p, rl),
             # each of the 2N devices carries IL = Vout/RL across a step ~Vout/(2N): RL_eff = RL/(2N)
             "corrected_chain": hc.vx_opt_corrected(p, rl / n2),
             "corrected_chain_bd": hc.vx_opt_corrected(p, rl / n2) - p["dvth_bd"],
             "nvt": nvt}
        for pin in pins:
            d[f"numeric_{pin:g}"] = hc.vx_opt_numeric(p, rl, pin)
            d[f"numeric_chain_{pin:g}"] = hc.vx_opt_numeric(p, rl / n2, pin - 10 * math.log10(n2))
        out["rl"][f"{rl:.0f}"] = d
    return out


# ----------------------------------------------------------------- (c) sensitivity

def sens_job(outdir, w_um, vx, cond, rl, stages=DESIGN_STAGES, lim=None):
    def job():
        tag = "" if not lim else f"_lim{lim['k']}"
        rundir = Path(outdir) / f"sens_s{stages}_{cond.tag}_rl{rl/1e3:g}k{tag}"
        nl, sub = make_netlist(rundir, stages, w_um, vx, lim=lim)
        ch = Chain(nl, sub, circuit.of_netlist(nl).rect, cond, rl, rundir)
        # Vout = 1 V needs A ~ 1/(2N) + 0.14 V (tt 27 C, 1 MOhm); Vout ~ A^1.5 there (13 dB per ln A)
        a0 = 1.0 / (2 * stages) + (0.14 if rl >= 1e6 else 0.2)
        s = ch.solve(m_vout_db, 0.0, a0, 13.0, 0.15, max_iter=6)
        return {"cond": cond.tag + tag, "rl": rl, "vx": vx, "w_um": w_um, "stages": stages, "limiter": lim,
                "pin_1v_dbm": s["pin_dbm"], "amp_1v": s["amp"], "pce_1v": s["pce"],
                "nearest_err_db": s["nearest_err"], "settled": s["settled"], "points": ch.points()}
    return job


def sweep_sens(outdir, w_um, vx, conds=CORNERS, rls=(RL, RL_LOW)):
    jobs = [(f"sens_{c.tag}_rl{rl/1e3:g}k", sens_job(outdir, w_um, vx, c, rl)) for c in conds for rl in rls]
    return runner.pool(jobs, "sensitivity")


# ----------------------------------------------------------------- (d) stress and limiter

def devices_of(nl: Path):
    """(name, d, g, s, b, model) of every MOS in the DUT subckt (the gate's netlist parser)."""
    from .checktag import parse_netlist
    return [(d.name, d.d, d.g, d.s, d.b, d.model) for d in parse_netlist(nl)[1]]


def stress(ch: Chain, r: rb.Result, rundir: Path):
    """Re-run the settled bench point recording every device node; max |Vds|, |Vgs| per device."""
    devs = devices_of(ch.nl)
    nodes = sorted({n for d in devs for n in d[1:5]} - {"vss", "0", "rf", "vout"})
    vecs = [rb.vec_name(n) for n in nodes]
    rr = rb.run_once(ch.nl, ch.subckt, ch.cell, ch.cond, r.amp, FREQ, ch.rl, CL, r.extra["ic_vout"],
                     rundir, 200, 50, extra_vecs=" ".join(vecs))
    ys = rr["ys"]
    wave = {"rf": ys[0], "vout": ys[2]}
    for n, y in zip(nodes, ys[3:]):
        wave[n] = y
    zero = np.zeros_like(ys[0])
    v = lambda n: zero if n in ("vss", "0") else wave[n]  # noqa: E731
    per = []
    for name, d, g, s, b, model in devs:
        vds, vgs, vgb = v(d) - v(s), v(g) - v(s), v(g) - v(b)
        per.append({"dev": name, "model": model, "vds_max": float(np.max(np.abs(vds))),
                    "vgs_max": float(np.max(np.abs(vgs))), "vgb_max": float(np.max(np.abs(vgb))),
                    "vbs_max": float(np.max(np.abs(v(b) - v(s))))})
    return {"amp": r.amp, "pin_dbm": r.pin_dbm, "vout": r.vout, "pce": r.pce, "settled": r.settled,
            "vout_peak": float(np.max(wave["vout"])),
            "node_max": float(max(np.max(np.abs(w)) for w in wave.values())),
            "vds_max": max(p["vds_max"] for p in per), "vgs_max": max(p["vgs_max"] for p in per),
            "devices": per}


def stress_job(outdir, w_um, vx, lim, stages=DESIGN_STAGES, pins=LIMIT_PINS, do_stress=True):
    def job():
        tag = lim_tag(lim)
        rundir = Path(outdir) / f"stress_{tag}" / ("hi" if do_stress else "pce")
        nl, sub = make_netlist(rundir, stages, w_um, vx, lim=lim)
        out = {"limiter": lim, "tag": tag, "w_um": w_um, "vx": vx, "stages": stages}
        if pins:
            ch = Chain(nl, sub, circuit.of_netlist(nl).rect, rb.Cond(), RL, rundir)
            # a limiter flattens Vout(Pin): lower first amplitude, steeper Pin(A)
            out["at"] = {f"{p:g}": ch.solve(m_pin, p, amp_guess(stages, p, RL, drop=0.25) if not lim
                                            else 0.45 + 0.025 * lim["k"], 9.5 if not lim else 20.0, 0.3)
                         for p in pins}
            out["points"] = ch.points()
        if do_stress:
            ch = Chain(nl, sub, circuit.of_netlist(nl).rect, rb.Cond(), RL, rundir)
            # a limiter holds Vout near its clamp voltage: 0 dBm then needs about 1 V of amplitude
            a0 = amp_guess(stages, STRESS_PIN, RL, drop=0.3) if not lim else 1.0
            s = ch.solve(m_pin, STRESS_PIN, a0, 9.5, 0.5, max_iter=6)
            r = min(ch.results, key=lambda r: abs(r.pin_dbm - STRESS_PIN))
            out["stress"] = stress(ch, r, rundir / "capture")
            out["stress"]["solve"] = s
            out["stress_points"] = ch.points()
        return out
    return job


# ----------------------------------------------------------------- plots

def _plt():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8})
    return plt


def plot_stages_w(rows, path):
    plt = _plt()
    fig, axs = plt.subplots(1, 2, figsize=(7.5, 3.0), dpi=90)
    pins = sorted({k for r in rows for k in r["at"]}, key=float)
    for ax, p in zip(axs, pins):
        for w in sorted({r["w_um"] for r in rows}):
            rr = sorted([r for r in rows if r["w_um"] == w], key=lambda r: r["stages"])
            ax.plot([r["stages"] for r in rr], [100 * r["at"][p]["pce"] for r in rr], "o-", ms=3,
                    label=f"W={w:g}u")
        ax.set_title(f"Pin = {p} dBm, Vx = {rows[0]['vx']:.2f} V, 1 MOhm")
        ax.set_xlabel("stages N")
        ax.set_ylabel("PCE [%]")
        ax.grid(alpha=.3)
    axs[0].legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def plot_vx(rows, hand, sim_opt, path):
    plt = _plt()
    rls = sorted({r["rl"] for r in rows}, reverse=True)
    fig, axs = plt.subplots(1, len(rls), figsize=(7.5, 3.0), dpi=90, squeeze=False)
    for ax, rl in zip(axs[0], rls):
        rr = sorted([r for r in rows if r["rl"] == rl], key=lambda r: r["vx"])
        h = hand["rl"][f"{rl:.0f}"] if hand else None
        off = ""
        for p, c in zip(sorted(rr[0]["at"], key=float), ("C0", "C1")):
            ax.plot([r["vx"] for r in rr], [100 * r["at"][p]["pce"] for r in rr], "o-", ms=3, color=c,
                    label=f"sim {p} dBm")
            o = sim_opt.get(f"{rl:.0f}", {}).get(p)
            if o:
                ax.axvline(o[0], color=c, ls=":", lw=1)
        if h:
            for key, ls, lab in (("corrected", "--", "corr."), ("corrected_chain", "-.", "corr. chain"),
                                 ("corrected_chain_bd", (0, (5, 1, 1, 1, 1, 1)), "corr. chain, bulk=drain Vth"),
                                 ("eq6_printed", (0, (1, 3)), "eq.(6) printed")):
                if 0.1 < h[key] < 0.8:
                    ax.axvline(h[key], color="k", ls=ls, lw=1, label=f"{lab} {h[key]:.2f}")
                else:
                    off = f"\n{lab} = {h[key]:.2f} V (off scale)"
            ax.axvline(h["numeric_-15"], color="grey", ls="--", lw=1, label=f"numeric 1-stage {h['numeric_-15']:.2f}")
        ax.set_title(f"5 stages, RL = {rl/1e3:g} kOhm" + off)
        ax.set_xlabel("Vx [V]")
        ax.set_ylabel("PCE [%]")
        ax.grid(alpha=.3)
        ax.legend(fontsize=6)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def plot_sens(rows, path, vs_stages=()):
    """Left: Pin for Vout = 1 V per corner and RL (5 stages). Right: the same vs stage count (tt 27 C, 1 MOhm)."""
    plt = _plt()
    fig, axs = plt.subplots(1, 2, figsize=(7.5, 2.8), dpi=90)
    ax = axs[0]
    conds = [c for c in dict.fromkeys(r["cond"] for r in rows)]
    for rl, mk in ((RL, "o"), (RL_LOW, "s")):
        rr = {r["cond"]: r for r in rows if r["rl"] == rl}
        xs = [i for i, c in enumerate(conds) if c in rr]
        ys = [rr[conds[i]]["pin_1v_dbm"] for i in xs]
        ax.plot(xs, ys, mk, label=f"RL = {rl/1e3:g} kOhm")
        for x, y in zip(xs, ys):
            ax.annotate(f"{y:.1f}", (x, y), textcoords="offset points", xytext=(6, -3), fontsize=7)
    ax.set_xticks(range(len(conds)), [c.replace("_", " ") for c in conds], fontsize=7)
    ax.set_ylabel("Pin for Vout = 1 V [dBm]")
    ax.set_title(f"5 stages, Vx = {rows[0]['vx']:.2f} V")
    ax.grid(alpha=.3)
    ax.legend(fontsize=7)
    ax = axs[1]
    if vs_stages:
        ax.plot([r["stages"] for r in vs_stages], [r["pin_1v_dbm"] for r in vs_stages], "o-")
    ax.set_xlabel("stages N")
    ax.set_ylabel("Pin for Vout = 1 V [dBm]")
    ax.set_title("tt 27 C, 1 MOhm, Vx = 0.44..0.45 V")
    ax.grid(alpha=.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


# ----------------------------------------------------------------- CLI

def _jdump(path, obj):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(obj, indent=1, default=float))


def run_quick():
    """CI subset (2 cores, < 2 min): 5 stages, W = 32u, -15 dBm, 1 MOhm; Vx in {0.15, 0.45, 0.75}
    (Vx = 0.45 is also the stage/W point) and the 1 V sensitivity at tt 27 C, all in one pool."""
    t0 = time.time()
    out = OUT / "quick"
    rect_variant()
    w, tol = 32.0, 0.4
    jobs = [(f"vx{vx:.2f}", pin_targets_job(out / "b", DESIGN_STAGES, w, vx, rb.Cond(), RL, (-15.0,), tol=tol))
            for vx in (0.75, 0.15, 0.45)]
    jobs.append(("sens_tt_1M", sens_job(out / "c", w, VX_A, rb.Cond(), RL)))
    res = runner.pool(jobs, "quick")
    rows_b, sens = res[:3], res[3:]
    _jdump(out / "vx.json", {"w_um": w, "stages": DESIGN_STAGES, "rows": rows_b})
    _jdump(out / "sensitivity.json", {"rows": sens})
    summary = {"quick": True, "w_um": w, "timing_s": {"total": time.time() - t0}}
    _jdump(out / "summary.json", summary)
    for r in sorted(rows_b, key=lambda r: r["vx"]):
        a = r["at"]["-15"]
        print(f"Vx={r['vx']:.2f}: PCE {100*a['pce']:.1f} % Vout {a['vout']:.2f} V at {a['pin_dbm']:.2f} dBm")
    print(f"Pin(Vout=1 V) tt 27C 1M, Vx={VX_A}: {sens[0]['pin_1v_dbm']:.2f} dBm")
    print(f"quick run: {summary['timing_s']['total']:.0f} s")
    return {"rows_b": rows_b, "sens": sens, "summary": summary}


def run_full(quick=False, reuse_ab=False):
    if quick:
        return run_quick()
    t0 = time.time()
    rect_variant()
    out, img = OUT, IMG
    img.mkdir(parents=True, exist_ok=True)
    timing = {}

    # (a)
    if reuse_ab:
        rows_a = json.loads((out / "stages_w.json").read_text())["rows"]
    else:
        rows_a = sweep_stages_w(out / "a")
    w_best = best_w(rows_a)
    _jdump(out / "stages_w.json", {"vx": VX_A, "rl": RL, "best_w_um": w_best, "rows": rows_a})
    plot_stages_w(rows_a, img / "pce_stages_w.png")
    timing["a"] = time.time() - t0

    # (b)
    t = time.time()
    rows_b = (json.loads((out / "vx.json").read_text())["rows"] if reuse_ab
              else sweep_vx(out / "b", w_best))
    hand = hand_optima(w_best, rundir=out / f"hand_w{w_best:g}")
    sim_opt = {}
    for rl in sorted({r["rl"] for r in rows_b}):
        rr = sorted([r for r in rows_b if r["rl"] == rl], key=lambda r: r["vx"])
        sim_opt[f"{rl:.0f}"] = {p: vx_optimum([r["vx"] for r in rr], [r["at"][p]["pce"] for r in rr])
                                for p in rr[0]["at"]}
    _jdump(out / "vx.json", {"w_um": w_best, "stages": DESIGN_STAGES, "rows": rows_b, "sim_opt": sim_opt,
                             "hand": hand})
    plot_vx(rows_b, hand, sim_opt, img / "pce_vx.png")
    vx_design = round(sim_opt[f"{RL:.0f}"]["-15"][0], 2)
    timing["b"] = time.time() - t

    # (c) + (d) in one pool
    t = time.time()
    jobs = [(f"sens_{c.tag}_rl{rl/1e3:g}k", sens_job(out / "c", w_best, vx_design, c, rl))
            for c in CORNERS for rl in (RL, RL_LOW)]
    for lim in (None,) + LIMITERS:
        tag = "nolim" if not lim else f"lim{lim['k']}"
        jobs.append((f"stress_{tag}_0dBm", stress_job(out / "d", w_best, vx_design, lim, pins=())))
        jobs.append((f"stress_{tag}_pce", stress_job(out / "d", w_best, vx_design, lim, do_stress=False)))
    jobs += [("sens_tt_1M_lim4", sens_job(out / "c", w_best, vx_design, rb.Cond(), RL, lim=LIMITERS[0]))]
    # sensitivity vs stage count (sweep (a)'s Vx and the best W)
    jobs += [(f"sens_s{n}", sens_job(out / "c", w_best, VX_A, rb.Cond(), RL, stages=n))
             for n in STAGES if n != DESIGN_STAGES]
    # first device as pmos of the main size (diagnostic for the Vx optimum)
    jobs += [(f"firstp_vx{vx:.2f}", pin_targets_job(out / "b", DESIGN_STAGES, w_best, vx, rb.Cond(), RL,
                                                     (-15.0,), first="pmos"))
             for vx in FIRST_PMOS_VX]
    jobs.sort(key=lambda j: not j[0].startswith("stress"))   # longest jobs first
    res = runner.pool(jobs, "sens+stress")
    sens_all = [r for r in res if "pin_1v_dbm" in r]
    sens = [r for r in sens_all if r["stages"] == DESIGN_STAGES]
    sens_n = sorted([r for r in sens_all if r["stages"] != DESIGN_STAGES
                     or (r["cond"] == "tt_27C" and r["rl"] == RL)], key=lambda r: r["stages"])
    firstp = sorted([r for r in res if r.get("first") == "pmos"], key=lambda r: r["vx"])
    st = []
    for lim in (None,) + LIMITERS:
        tag = lim_tag(lim)
        merged = {}
        for r in res:
            if r.get("tag") == tag:
                merged.update(r)
        st.append(merged)
    _jdump(out / "sensitivity.json", {"rows": sens, "vs_stages": sens_n, "vs_stages_vx": VX_A,
                                      "note": "vs_stages at Vx = VX_A; the 5-stage entry is at the design Vx"})
    _jdump(out / "first_pmos.json", {"rows": firstp})
    plot_sens(sens, img / "sensitivity.png", sens_n)
    if st:
        _jdump(out / "stress.json", {"rating_v": RATING_V, "rows": st})
    timing["cd"] = time.time() - t
    timing["total"] = time.time() - t0
    summary = {"quick": False, "best_w_um": w_best, "vx_design": vx_design, "timing_s": timing}
    _jdump(out / "summary.json", summary)
    print(report(rows_a, rows_b, hand, sim_opt, sens, st, summary, sens_n, firstp))
    return summary


def report(rows_a, rows_b, hand, sim_opt, sens, st, summary, sens_n=(), firstp=()):
    L = []
    pins = sorted({k for r in rows_a for k in r["at"]}, key=float)
    L.append(f"## (a) PCE [%] / Vout [V], Vx = {VX_A} V, RL = 1 MOhm")
    L.append("| N | W [um] | " + " | ".join(f"PCE {p} | Vout {p}" for p in pins) + " |")
    L.append("|---|---|" + "---|---|" * len(pins))
    for r in sorted(rows_a, key=lambda r: (r["stages"], r["w_um"])):
        L.append(f"| {r['stages']} | {r['w_um']:g} | " + " | ".join(
            f"{100 * r['at'][p]['pce']:.1f} | {r['at'][p]['vout']:.2f}" for p in pins) + " |")
    L.append(f"\nbest W at {DESIGN_STAGES} stages: {summary['best_w_um']:g} um")
    L.append("\n## (b) Vx sweep: PCE [%]")
    keys = sorted({(r["rl"], p) for r in rows_b for p in r["at"]}, key=lambda k: (-k[0], float(k[1])))
    L.append("| Vx | " + " | ".join(f"{rl/1e3:g}k {p}" for rl, p in keys) + " |")
    L.append("|---|" + "---|" * len(keys))
    for vx in sorted({r["vx"] for r in rows_b}):
        cells = []
        for rl, p in keys:
            rr = [r for r in rows_b if r["vx"] == vx and r["rl"] == rl]
            cells.append(f"{100 * rr[0]['at'][p]['pce']:.1f}" if rr else "")
        L.append(f"| {vx:.2f} | " + " | ".join(cells) + " |")
    L.append("\n| RL | Pin | sim opt Vx | PCE at opt | eq6 printed | corrected | corr. chain | corr. chain bd | numeric 1-stage | numeric chain |")
    L.append("|---|---|---|---|---|---|---|---|---|---|")
    for rl, p in keys:
        h = hand["rl"][f"{rl:.0f}"]
        o = sim_opt[f"{rl:.0f}"][p]
        L.append(f"| {rl/1e3:g}k | {p} | {o[0]:.3f} | {100*o[1]:.1f} | {h['eq6_printed']:.3f} | {h['corrected']:.3f} | "
                 f"{h['corrected_chain']:.3f} | {h['corrected_chain_bd']:.3f} | {h[f'numeric_{p}']:.3f} | "
                 f"{h[f'numeric_chain_{p}']:.3f} |")
    hp = hand["params"]
    L.append(f"\nhand params at W={hp['w_um']:g}u: n={hp['n']:.3f} Vth={hp['vth']:.3f} I0={hp['i0']:.3e} "
             f"dvth_bd={hp['dvth_bd']:.3f}")
    L.append(f"\n## (c) Pin for Vout = 1 V (Vx = {summary['vx_design']} V)")
    L.append("| cond | RL | Pin(1 V) [dBm] | A [V] | PCE [%] | settled |")
    L.append("|---|---|---|---|---|---|")
    for r in sens:
        L.append(f"| {r['cond']} | {r['rl']/1e3:g}k | {r['pin_1v_dbm']:.2f} | {r['amp_1v']:.3f} | "
                 f"{100*r['pce_1v']:.1f} | {r['settled']} |")
    if sens_n:
        L.append("\n| stages | Vx | Pin(1 V) tt 27C 1M [dBm] |")
        L.append("|---|---|---|")
        for r in sens_n:
            L.append(f"| {r['stages']} | {r['vx']:.2f} | {r['pin_1v_dbm']:.2f} |")
    if firstp:
        L.append("\n| first device pmos: Vx | PCE -15 dBm 1M [%] |")
        L.append("|---|---|")
        for r in firstp:
            L.append(f"| {r['vx']:.2f} | {100 * r['at']['-15']['pce']:.1f} |")
    if st:
        L.append("\n## (d) stress at ~0 dBm and limiter cost")
        L.append("| chain | Pin [dBm] | A [V] | Vout [V] | max Vds | max Vgs | worst chain dev | limiter max Vds |"
                 + " | ".join(f" PCE {p} " for p in LIMIT_PINS) + " |")
        L.append("|---|---|---|---|---|---|---|---|" + "---|" * len(LIMIT_PINS))
        for r in st:
            s = r["stress"]
            chain = [d for d in s["devices"] if not d["dev"].startswith("XML")]
            lim = [d for d in s["devices"] if d["dev"].startswith("XML")]
            w = max(chain, key=lambda d: max(d["vds_max"], d["vgs_max"]))
            L.append(f"| {r['tag']} | {s['pin_dbm']:.2f} | {s['amp']:.3f} | {s['vout']:.2f} | "
                     f"{max(d['vds_max'] for d in chain):.2f} | {max(d['vgs_max'] for d in chain):.2f} | "
                     f"{w['dev']} | {max((d['vds_max'] for d in lim), default=float('nan')):.2f} | "
                     + " | ".join(f"{100*r['at'][f'{p:g}']['pce']:.1f} ({r['at'][f'{p:g}']['vout']:.2f} V)"
                                  for p in LIMIT_PINS) + " |")
    L.append(f"\ntiming [s]: {json.dumps({k: round(v) for k, v in summary['timing_s'].items()})}")
    return "\n".join(L)


def replot(out=OUT, img=IMG):
    """Redraw the PNGs from the JSON of a full run (no simulation)."""
    a = json.loads((out / "stages_w.json").read_text())
    b = json.loads((out / "vx.json").read_text())
    c = json.loads((out / "sensitivity.json").read_text())
    plot_stages_w(a["rows"], img / "pce_stages_w.png")
    plot_vx(b["rows"], b["hand"], b["sim_opt"], img / "pce_vx.png")
    plot_sens(c["rows"], img / "sensitivity.png", c.get("vs_stages", ()))


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m analysis.sweeps", description=__doc__.splitlines()[0])
    ap.add_argument("--quick", action="store_true", help="tiny subset for CI (build/sweeps/quick/)")
    ap.add_argument("--reuse-ab", action="store_true",
                    help="take sweeps (a) and (b) from build/sweeps/*.json; rerun (c), (d) only")
    ap.add_argument("--replot", action="store_true", help="only redraw docs/img/*.png from build/sweeps/*.json")
    a = ap.parse_args(argv)
    if a.replot:
        replot()
        return 0
    run_full(quick=a.quick, reuse_ab=a.reuse_ab)
    return 0


if __name__ == "__main__":
    sys.exit(main())
