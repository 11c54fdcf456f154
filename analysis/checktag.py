"""Spec gate of the 'tag' rectifier: hold every measured figure against spec/tag.toml.

python -m analysis.checktag [--variant variants/tag.toml] [--short|--full|--ci] [--netlist PATH]
                            [--set k=v ...] [--report reports/tag_schematic.md]
                            [--conds tt:27,ss:125] [--rows id,id] [--mc N] [--step DB]

Prints, per row and condition: row, condition, brief figure, limit, measured, margin, PASS/FAIL
(analysis.spec.judge); rows that cannot be measured yet are listed as NOT RUN and do not decide
the exit code.  Exit 1 on any FAIL, 2 on a simulation error.

Forms: --full (make check-tag, writes reports/tag_schematic.md): 5 corners x -40/27/125 C, 1 dB simulated
step, default bench budget, 40-run MC.  --short: the spec's ci_conditions (tt 27, ss 125, ff -40 C), 2 dB,
default budget, 40-run MC.  --ci (make check-tag-short, run by make test): the same conditions, 3 dB step
and the bench budget CI_BENCH (every run at 50 points per cycle, Jacobians at 25), 40-run MC from the
settled nominal state (CI_MC_BENCH): sized for 2 CI cores.

What is measured (all transient benches of benches/rect_tran.cir, each point settled by Newton shooting on
every node, analysis.rectbench.bench_wave: the state is every node of the block and vout at phase 0 of the
RF source, the map is 100 RF cycles, the Jacobian is by finite differences; a point is settled when the
predicted distance of every node to the periodic steady state is at most 1 mV + 0.5 % of Vout; the last
run is the record and its last 50 cycles are measured; delivered Pin = mean v*i at the port):

Pin sweep (rows vout_at_m14, pce_span, pce_peak)
    Per condition one continuation sweep (one pool job): the first point mid-range (-15 dBm) from the
    quasi-static guess after a 2000-cycle warm-up transient, then steps down below -25 dBm and up above
    0 dBm, each from the nearest settled point moved along its tangent (the state's derivative in ln A)
    with the last point's Jacobian; a step is at most ``--step`` dB of measured Pin (full form 1 dB, short
    2 dB, CI 3 dB) and at most STEP_DLNA in ln A, and is halved when its point does not settle.  The 1 dB
    report grid -25..0 dBm is interpolated between simulated points (ln Vout and PCE linear in Pin
    [dBm]).  Vout at -14 dBm is interpolated the same way; the PCE >= 20 % span is the widest contiguous
    run of the piecewise-linear PCE(Pin) above the limit with interpolated edges, clipped to -25..0 dBm;
    the peak is the maximum simulated PCE within -25..0 dBm.  A point that did not settle taints every
    row it decides (decisive_points): the row is not judged PASS.  For the output rows (vout_at_m14,
    pce_span, pce_peak) the predicted distance of Vout of an unsettled point (its settle_err_v) bounds its
    residual: the row is re-evaluated with every unsettled Vout moved by that much down and up (PCE as
    Vout^2), and a verdict that holds at both ends is kept (the condition says so).  Vx, stress and
    fwd_sb depend on the bias nodes: unsettled deciding points taint them.
Vx (row vx_error)
    Compensated transistors = the manifest's compensated devices (role chain and first, each with the
    gate net that compensates it; analysis.circuit), their netlist cards tied to them by name or, in an
    extracted netlist, by their nets.  Vx = mean over the measured window of v(d)-v(g) for
    PMOS, v(g)-v(d) for the NMOS first device.  Error = max over devices and over Pin in
    -20..-5 dBm (simulated points inside plus values interpolated at both ends) of
    |Vx - Vx_opt|, Vx_opt = analysis.handcalc.vx_opt_corrected(RL) of the main PMOS geometry
    (the manifest's role chain) extracted at the *same* corner and temperature; sf and fs are
    extracted directly (the kit has mos_sf/mos_fs, the DC bench is a PMOS bench), not
    approximated by a neighbour.  The NMOS first device is held against the same PMOS optimum.
Stress (rows stress, fwd_sb)
    Every MOS of the block (X-lines of sg13_hv_pmos/nmos: d g s b) with all its node voltages
    saved in the recorded run (last 100 cycles).  stress = max over devices and time of |Vds|
    and |Vgs| over the sweep up to 0 dBm (the point above 0 dBm only through linear
    interpolation of the per-point maximum to 0 dBm); |Vgs| against either diffusion, since source
    and drain swap within a cycle.  fwd_sb = max over PMOS and time of the forward bias of either
    p+/n-well junction, max(v(s)-v(b), v(d)-v(b)), over -25..0 dBm (same interpolation at 0 dBm):
    independent of which diffusion a netlist names the source (an extracted finger either way).
Monte Carlo (row mc_pce_m10)
    analysis.mc: mos_tt_mismatch + cap_typ_mismatch, seeds 1..N (.options seed=N), 27 C, PCE at
    -10 dBm (amplitude from the tt 27 C sweep, one correction bench when Pin misses -10 dBm
    by more than 0.25 dB, PCE interpolated in Pin).  Measured figure = minimum over runs.
Area (row area)
    Bounding box of the generated layout of the same parameters: stagerect gds, then verify/area.py.
"""
from __future__ import annotations

import argparse
import json
import math
import re
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import circuit
from . import rectbench as rb
from . import runner
from . import spec as specmod

OUT = runner.BUILD / "checktag"
# every figure the gate runs at is read from spec/tag.toml (tests/test_spec_consistency.py holds them
# against the brief): the Pin sweep, the Vx range, the -14 dBm point, the 20 % level, the forms' steps
_SPEC = specmod.load("tag")
_ROW = {r["id"]: r for r in _SPEC["row"]}
PIN_LO, PIN_HI = _ROW["pce_span"]["pin_range_dbm"]
VX_LO, VX_HI = _ROW["vx_error"]["pin_range_dbm"]
VOUT_PIN = _ROW["vout_at_m14"]["pin_dbm"]
STRESS_PIN_MAX = _ROW["stress"]["pin_max_dbm"]
FWD_PIN_MAX = _ROW["fwd_sb"]["pin_range_dbm"][1]
MC_ROW = _ROW["mc_pce_m10"]
# bench budgets of the forms (keyword arguments of rectbench.bench_wave, Newton shooting on every node):
# full and short record at 100 points per cycle (Jacobians at 50), at most 8 shooting runs and 3 Jacobians
# per point; the CI form (make test, on 2 cores) runs everything at 50 points per cycle (PCE within
# 0.2 %-points and Pin within 0.02 dB of 100 points per cycle, measured at tt 27 C, -19.9 dBm) with at most
# 8 runs and 2 Jacobians per point: a point that does not settle in that budget is reported unsettled
# (with the node and its predicted distance) and taints the rows it decides (it is not retried).
CI_BENCH = {"record_ppc": 50, "probe_ppc": 25, "max_iter": 8, "max_jac": 1}
STEP_DB = _SPEC["meta"]["step_db"]
CI_STEP_DB = STEP_DB["ci"]
PCE_SPAN_LEVEL = _ROW["pce_span"]["level_pct"]   # [%], "PCE of at least 20%" (the row's limit is the 8 dB width)
CL_DEFAULT = _SPEC["meta"]["load_cap_f"]

# ----------------------------------------------------------------- the block as the generator built it

@dataclass
class Block:
    """The rectifier under test: the netlist simulated (schematic, extracted or with a planted fault), its
    MOS cards tied to the manifest devices they realise (analysis.circuit.instances) and the manifest's
    rectifier cell, which says what every device and net is."""
    netlist: Path
    subckt: str
    cell: circuit.Cell
    devices: list          # circuit.Mos, netlist order
    rl: float
    cl: float
    freq: float

    @property
    def stages(self) -> int:
        return self.cell.stages

    @property
    def compensated(self):
        """The MOS cards that realise a compensated device of the manifest (the main chain and the first
        device, each with the gate net that compensates it), with drain and source as the manifest names
        them: an extracted netlist names them per finger as it finds them, and Vx is measured from the
        drain."""
        return [d.oriented() for d in self.devices if d.of is not None and d.of.compensated]

    @property
    def nodes(self):
        return sorted({n for d in self.devices for n in (d.d, d.g, d.s, d.b)} - {"vss", "0", "rf", "vout"})

    def main_geometry(self):
        """Size of the main-chain pmos as the generator built it (the manifest's role chain)."""
        return self.cell.main_geometry()


def parse_netlist(nl: Path):
    """First subckt with ports (rf vout vss): its name and its body (analysis.circuit.Subckt)."""
    sub = circuit.block_subckt(Path(nl))
    return sub.name, sub


def parse_sets(items):
    out = {}
    for it in items or []:
        k, _, v = it.partition("=")
        v = v.strip()
        try:
            val = tomllib.loads(f"x = {v}")["x"]
        except tomllib.TOMLDecodeError:
            val = v
        out[k.strip()] = val
    return out


def make_block(variant: Path, netlist: Path | None, sets: dict, outdir: Path) -> Block:
    """The variant netlisted into ``outdir``/netlist (its manifest says what the circuit is); ``netlist``:
    simulate this netlist of the same variant instead (an extraction, a planted fault)."""
    meta = specmod.load("tag")["meta"]
    own = runner.netlist(variant, Path(outdir) / "netlist", sets)
    man = circuit.of_netlist(own)
    netlist = own if netlist is None else netlist
    sub, body = parse_netlist(netlist)
    devs = circuit.instances(body, man.rect)
    cl = float(man.params["load"]["c_out_pf"]) * 1e-12
    return Block(Path(netlist).resolve(), sub, man.rect, devs, float(meta["load_ohm"]), cl, float(meta["freq_hz"]))


# ----------------------------------------------------------------- bench with node capture

vec_name = rb.vec_name


def settle(blk: Block, cond: rb.Cond, amp, rundir: Path, vout_guess=None, nodes=(), **kw):
    """rectbench.bench_wave on this block (node waveforms saved for the per-device metrics)."""
    return rb.bench_wave(blk.netlist, blk.subckt, blk.cell, cond, amp, blk.freq, blk.rl, blk.cl, rundir,
                         vout_guess, nodes=nodes, **kw)


def point_metrics(blk: Block, res: rb.Result, wave: dict, nmeas=50):
    """Per-point Vx of every compensated device (window mean), max |Vds|,|Vgs| and forward Vsb."""
    t = wave["t"]
    zero = np.zeros_like(t)
    v = lambda n: zero if n in ("vss", "0") else wave[n]  # noqa: E731
    t1 = t[-1]
    t0 = t1 - nmeas / blk.freq
    vx, vx_drift = {}, 0.0
    tp = t0 - nmeas / blk.freq     # the saved record holds 2*nmeas cycles: previous window for drift
    for d in blk.compensated:
        y = v(d.d) - v(d.g) if d.pmos else v(d.g) - v(d.d)
        vx[d.name] = float(rb._window_mean(t, y, t0, t1))
        if t[0] <= tp + 0.01 / blk.freq:   # the record holds the previous window (t[0] is printed to 12 digits)
            vx_drift = max(vx_drift, abs(vx[d.name] - float(rb._window_mean(t, y, tp, t0))))
    # orientation-free: which diffusion is the source changes within an RF cycle (and an extracted netlist
    # names drain and source per finger either way round), so |Vgs| is taken against both diffusions and
    # the forward bias of a PMOS is that of either p+/n-well junction (the one at the named drain is 0 V
    # for a bulk-to-drain device)
    vds = vgs = fsb = 0.0
    worst = {}
    chain = {d.name for d in blk.compensated}
    st_chain = fsb_chain = 0.0
    for d in blk.devices:
        a = float(np.max(np.abs(v(d.d) - v(d.s))))
        b = max(float(np.max(np.abs(v(d.g) - v(d.s)))), float(np.max(np.abs(v(d.g) - v(d.d)))))
        if max(a, b) > max(vds, vgs):
            worst["stress"] = d.name
        vds, vgs = max(vds, a), max(vgs, b)
        if d.name in chain:
            st_chain = max(st_chain, a, b)
        if d.pmos:
            f = max(float(np.max(v(d.s) - v(d.b))), float(np.max(v(d.d) - v(d.b))))
            if f > fsb:
                worst["fwd_sb"] = d.name
            fsb = max(fsb, f)
            if d.name in chain:
                fsb_chain = max(fsb_chain, f)
    return {"amp": res.amp, "pin_dbm": res.pin_dbm, "vout": res.vout, "pce": res.pce, "settled": res.settled,
            "settle_err_v": res.settle_err_v, "runs": res.extra["runs"], "ic_vout": res.extra["ic_vout"],
            "settle_err_max_v": res.extra.get("settle_err_max_v"), "settle_node": res.extra.get("settle_node"),
            "jacobians": res.extra.get("jacobians"), "records": res.extra.get("records"),
            "lambda_max": res.extra.get("lambda_max"), "state": wave.get("state"), "vx": vx, "vx_drift_per_window": vx_drift, "vds_max": vds, "vgs_max": vgs, "fwd_sb": fsb,
            "stress_chain": st_chain, "fwd_sb_chain": fsb_chain,
            "worst": worst}


amp_guess = rb.amp_guess


def scaled_state(blk: Block, q: dict, ratio: float) -> dict:
    """A start state for a neighbouring amplitude from one settled point q: every node scaled by the expected
    output ratio (the chain, the limiter stack hanging from vout), except the nets the manifest anchors
    (``follows``): a gate net moves with its drain (its Vx kept), a net anchored to vout moves with it (the
    reference mirror gate: its Vsg kept), a net anchored to vss keeps its voltage (the bias nodes a diode
    holds above vss)."""
    old = q["state"]
    st = {n: v * ratio for n, v in old.items()}
    key = lambda n: "vout" if n == "vout" else "x1." + n  # noqa: E731
    for net in blk.cell.nets.values():
        k = key(net.name)
        if net.follows is None or k not in st:
            continue
        if net.follows == "vss":
            st[k] = old[k]
        elif key(net.follows) in st:
            st[k] = old[k] + (st[key(net.follows)] - old[key(net.follows)])
    return st


# the first point of a sweep starts from the quasi-static guess (rectbench.dc_ic), far from its fixed point:
# it gets this bench budget on top of the form's
FIRST_POINT_KW = {"max_iter": 22, "max_jac": 4, "warmup": 2000}
# a continuation point gets at most this many shooting runs and Jacobians: a step that does not settle with
# them is halved (cheaper than fresh Jacobians far from the fixed point)
STEP_KW = {"max_iter": 8, "max_jac": 1, "warmup": 200}
STEP_TRIES = 4       # a step that does not settle is halved up to this many times
MAX_POINTS = 80      # per sweep (both directions)
RESWEEP_POINTS = 5   # points of a resweep (a planted fault at the unfaulted sweep's amplitudes)
STEP_DLNA = 0.05     # largest continuation step in ln A: the chord Jacobian of the last point stays good
JUMP_DLNA = (0.05, 0.1)  # below a fold, fresh points this far (ln A) under the branch's last settled point


def sweep_segment(blk: Block, cond: rb.Cond, p_start, p_stop, step_db, rundir: Path, bench_kw=None):
    """Adaptive amplitude sweep: points ~step_db apart in measured Pin covering p_start..p_stop.
    bench_kw: bench budget (CI_BENCH) passed to rectbench.bench_wave.
    Continuation: the first point sits mid-range (-15 dBm for -25..0), where the shooting converges from
    the quasi-static guess after a warm-up (FIRST_POINT_KW; two other amplitudes if it does not settle);
    the sweep then steps down below p_start and up above p_stop.  Every later point starts from the
    nearest settled point's state moved along its tangent (the state's derivative in ln A,
    rectbench.bench_wave want_tangent) and from the last shooting Jacobian.  A step is at most ``step_db``
    in Pin and STEP_DLNA in ln A (half of it at first, growing by 1.5 after a point that settled within 8
    shooting runs); a step whose point does not settle is halved and taken again from the settled point,
    up to STEP_TRIES times; then that direction stops there (the rows needing the rest of the range say
    so), except once going down: there the branch has a fold (the knee is bistable), and a fresh point a
    little lower (JUMP_DLNA, the first point's budget) finds the branch the circuit falls to, from which the
    sweep goes on.  Unsettled points stay in the list, flagged: they taint the rows they decide."""
    bench_kw = bench_kw or {}
    nodes = blk.nodes
    pts = []
    k = 0
    jac = None

    def run(a, base=None, extra_kw=None):
        nonlocal k, jac
        kw = dict(bench_kw)
        kw.update(extra_kw or {})
        state = None
        if base is not None:
            dl = math.log(a / base["amp"])
            tan = base.get("tangent")
            state = ({n: v + dl * tan[n] for n, v in base["state"].items()} if tan
                     else scaled_state(blk, base, math.exp(1.5 * dl)))
        r, w = settle(blk, cond, a, rundir / f"pt{k:02d}", None, nodes, state=state, jac=jac, want_tangent=True, **kw)
        if r.settled:
            jac = w.get("jac")
        k += 1
        m = point_metrics(blk, r, w)
        m["tangent"] = w.get("tangent")
        pts.append(m)
        print(f"[sweep {cond.tag}] point {k}: A {a:.4f} V, Pin {m['pin_dbm']:.2f} dBm, Vout {m['vout']:.4f} V, "
              f"PCE {100 * m['pce']:.1f} %, {'settled' if m['settled'] else 'NOT settled'} (largest predicted "
              f"distance {1e3 * m['settle_err_max_v']:.2f} mV at {m['settle_node']}), {m['runs']} runs",
              file=sys.stderr, flush=True)
        return m

    # mid-range, below the shunt limiter's clamp (-15 dBm for -25..0: A = 0.55 V for the tag)
    first = run(amp_guess(blk.stages, p_start + 0.4 * (p_stop - p_start), blk.rl, drop=0.15), extra_kw=FIRST_POINT_KW)
    for f in (1.12, 0.9):
        if first["settled"]:
            break
        # another amplitude from the quasi-static guess
        first = run(first["amp"] * f, extra_kw=FIRST_POINT_KW)
    for direction, goal in ((-1, p_start), (+1, p_stop)):
        cur = first
        sp = 9.5                       # dPin/dlnA [dB], updated from the points
        dl_max = STEP_DLNA / 2         # first steps short: the slope is a guess
        tries = 0
        jumped = False
        while (cur["pin_dbm"] - goal) * direction < -0.05 and k < MAX_POINTS:
            target = cur["pin_dbm"] + direction * step_db
            target = max(target, goal - 0.3) if direction < 0 else min(target, max(goal + 0.3, cur["pin_dbm"] + 0.3))
            dl = min(max((target - cur["pin_dbm"]) / sp, -dl_max), dl_max)
            dl = max(dl, 0.005) if direction > 0 else min(dl, -0.005)
            m = run(cur["amp"] * math.exp(dl), cur, STEP_KW)
            if m["settled"]:
                if m["amp"] != cur["amp"]:
                    sp = min(max((m["pin_dbm"] - cur["pin_dbm"]) / math.log(m["amp"] / cur["amp"]), 1.0), 25.0)
                cur, tries = m, 0
                if m.get("records", 99) <= 8:
                    dl_max = min(dl_max * 1.5, STEP_DLNA)   # an easy step: a longer one next
            elif tries < STEP_TRIES:
                tries += 1
                dl_max = abs(dl) / 2       # again from the settled point, half the step
            else:
                if direction < 0 and not jumped:
                    # a fold: the branch the sweep followed down ends here (the rectifier with its Vx network
                    # is bistable on the knee, docs/settling.md).  Below it the circuit falls to the other
                    # branch: a fresh point from the quasi-static start after a warm-up, a little lower
                    jumped = True
                    for dlj in JUMP_DLNA:
                        m = run(cur["amp"] * math.exp(-dlj), extra_kw=FIRST_POINT_KW)
                        if m["settled"]:
                            break
                    if m["settled"]:
                        print(f"[sweep {cond.tag}] fold at {cur['pin_dbm']:.2f} dBm (A {cur['amp']:.4f} V): the "
                              f"output falls to {m['vout']:.3f} V at {m['pin_dbm']:.2f} dBm; the sweep goes on "
                              f"from there", file=sys.stderr, flush=True)
                        m["after_fold"] = True
                        cur, tries, sp, dl_max = m, 0, 9.5, STEP_DLNA / 2
                        continue
                # no settled point within the smallest step: this direction ends here (the rows that need
                # the rest of the range say so: "sweep covers ... only")
                print(f"[sweep {cond.tag}] no settled point beyond {cur['pin_dbm']:.2f} dBm "
                      f"({'down' if direction < 0 else 'up'}): stopped", file=sys.stderr, flush=True)
                break
    return pts


# ----------------------------------------------------------------- evaluation of a sweep

def interp(ps, ys, x):
    return float(np.interp(x, ps, ys))


def span_above(ps, ys, lim, lo=PIN_LO, hi=PIN_HI):
    """Widest contiguous Pin span (clipped to lo..hi) where the piecewise-linear y(P) >= lim."""
    ps, ys = np.asarray(ps, float), np.asarray(ys, float)
    grid = np.unique(np.concatenate([ps[(ps > lo) & (ps < hi)], [lo, hi]]))
    yg = np.interp(grid, ps, ys)
    best, start = 0.0, None
    for i in range(len(grid)):
        above = yg[i] >= lim
        if above and start is None:
            if i == 0:
                start = grid[0]
            else:
                x0, x1, y0, y1 = grid[i - 1], grid[i], yg[i - 1], yg[i]
                start = x0 + (lim - y0) * (x1 - x0) / (y1 - y0)
        if start is not None and (not above or i == len(grid) - 1):
            if above:
                end = grid[i]
            else:
                x0, x1, y0, y1 = grid[i - 1], grid[i], yg[i - 1], yg[i]
                end = x0 + (lim - y0) * (x1 - x0) / (y1 - y0)
            best = max(best, end - start)
            start = None
    return float(best)


def upto(ps, vals, p_hi):
    """max of vals over points with P <= p_hi, plus the value linearly interpolated at p_hi."""
    ps, vals = np.asarray(ps, float), np.asarray(vals, float)
    inside = vals[ps <= p_hi]
    m = float(np.max(inside)) if len(inside) else -np.inf
    if ps.max() > p_hi and ps.min() < p_hi:
        m = max(m, float(np.interp(p_hi, ps, vals)))
    return m


def _bracket(ps, x):
    """Indices of the simulated points that an interpolation at x uses."""
    i = int(np.searchsorted(ps, x))
    return {j for j in (i - 1, i) if 0 <= j < len(ps)}


def decisive_points(ps, pce, vxerr, stress, fsb):
    """Per row, the indices of the simulated points that decide its figure: the brackets of -14 dBm
    (vout_at_m14), the brackets of every 20 % crossing and of the range ends (pce_span), the maximum
    (pce_peak), the worst Vx point and the brackets of -20 / -5 dBm (vx_error), the maximum up to
    0 dBm and the brackets of 0 dBm (stress, fwd_sb).  A row whose deciding point did not settle is
    not judged PASS."""
    ps = np.asarray(ps, float)
    inr = [j for j in range(len(ps)) if PIN_LO - 0.05 <= ps[j] <= PIN_HI + 0.05]
    d = {"vout_at_m14": _bracket(ps, VOUT_PIN)}
    sp = set()
    for end in (PIN_LO, PIN_HI):     # a range end decides the span only where PCE is above the level there
        if np.interp(end, ps, pce) >= PCE_SPAN_LEVEL:
            sp |= _bracket(ps, end)
    for j in range(len(ps) - 1):
        if (pce[j] - PCE_SPAN_LEVEL) * (pce[j + 1] - PCE_SPAN_LEVEL) <= 0 and ps[j + 1] >= PIN_LO and ps[j] <= PIN_HI:
            sp |= {j, j + 1}
    d["pce_span"] = sp
    d["pce_peak"] = {max(inr, key=lambda j: pce[j])} if inr else set()
    vin = [j for j in range(len(ps)) if VX_LO <= ps[j] <= VX_HI]
    d["vx_error"] = ({max(vin, key=lambda j: vxerr[j])} if vin else set()) | _bracket(ps, VX_LO) | _bracket(ps, VX_HI)
    for rid, v, top in (("stress", stress, STRESS_PIN_MAX), ("fwd_sb", fsb, FWD_PIN_MAX)):
        upto0 = [j for j in range(len(ps)) if ps[j] <= top]
        d[rid] = ({max(upto0, key=lambda j: v[j])} if upto0 else set()) | _bracket(ps, top)
    return d


def evaluate(points: list, vx_opt: float | None, rowmap: dict, condname: str, want,
             pin_range=(PIN_LO, PIN_HI)) -> tuple[list, dict]:
    """Verdicts of one condition.  pin_range: the Pin range the sweep had to cover (a narrower
    range, e.g. -21..-4 dBm, is only meaningful for a Vx-only check)."""
    pts = sorted(points, key=lambda q: q["pin_dbm"])
    ps = np.array([q["pin_dbm"] for q in pts])
    ok_cover = ps.min() <= pin_range[0] + 0.05 and ps.max() >= pin_range[1] - 0.05
    unsettled = [q["pin_dbm"] for q in pts if not q["settled"] and q["pin_dbm"] <= pin_range[1] + 1.0]
    pce = np.array([100 * q["pce"] for q in pts])
    lnv = np.log(np.array([max(q["vout"], 1e-6) for q in pts]))
    inr = (ps >= PIN_LO - 0.05) & (ps <= PIN_HI + 0.05)

    def output_rows(pce, lnv):
        return {"vout_at_m14": float(math.exp(interp(ps, lnv, VOUT_PIN))),
                "pce_span": span_above(ps, pce, PCE_SPAN_LEVEL),
                "pce_peak": float(np.max(pce[inr])) if inr.any() else float("nan")}
    meas = output_rows(pce, lnv)
    # residual drift of an unsettled point: its output would still move by about |dVout/dt| * RL*CL
    # (settle_err_v); the output rows are re-evaluated with every unsettled point's Vout moved by that
    # much down and up (PCE with it, as Vout^2): a row whose verdict cannot change is not tainted by them
    resid = np.array([0.0 if q["settled"] else q.get("settle_err_v", float("inf")) for q in pts])
    vv = np.exp(lnv)
    bounds = {}
    for sgn in (-1.0, 1.0):
        v2 = np.maximum(vv + sgn * np.where(np.isfinite(resid), resid, vv), 1e-6)
        for rid, x in output_rows(pce * (v2 / vv) ** 2, np.log(v2)).items():
            bounds.setdefault(rid, []).append(x)
    if vx_opt is not None:
        errs = []
        names = sorted(pts[0]["vx"])
        for n in names:
            vv = np.array([q["vx"][n] for q in pts])
            sel = list(vv[(ps >= VX_LO) & (ps <= VX_HI)]) + [interp(ps, vv, VX_LO), interp(ps, vv, VX_HI)]
            errs.append(max(abs(x - vx_opt) for x in sel))
        meas["vx_error"] = float(max(errs)) if errs else float("nan")
    meas["stress"] = upto(ps, [max(q["vds_max"], q["vgs_max"]) for q in pts], STRESS_PIN_MAX)
    meas["fwd_sb"] = upto(ps, [q["fwd_sb"] for q in pts], FWD_PIN_MAX)
    note = []
    if not ok_cover:
        note.append(f"sweep covers {ps.min():.1f}..{ps.max():.1f} dBm only")
    vxe = [max((abs(x - vx_opt) for x in q["vx"].values()), default=0.0) if vx_opt is not None else 0.0 for q in pts]
    dec = decisive_points(ps, pce, vxe, [max(q["vds_max"], q["vgs_max"]) for q in pts], [q["fwd_sb"] for q in pts])
    verdicts = []
    for rid in ("vout_at_m14", "pce_span", "pce_peak", "vx_error", "stress", "fwd_sb"):
        if rid not in want or rid not in meas:
            continue
        v = specmod.judge(rowmap[rid], meas[rid], condname)
        un = sorted(ps[j] for j in dec.get(rid, ()) if not pts[j]["settled"])
        v.settled = not un
        if un and rid in bounds and all(specmod.judge(rowmap[rid], x).ok == v.ok for x in bounds[rid]):
            # the residual drift of the unsettled points cannot change this verdict
            lo_, hi_ = min(bounds[rid]), max(bounds[rid])
            v.notes.append(f"unsettled point(s) at {', '.join(f'{p:.1f}' for p in un)} dBm: residual drift "
                           f"bounds the figure to {lo_:.4g}..{hi_:.4g}")
            un = []
        for n_ in note + ([f"decided by unsettled point(s) at {', '.join(f'{p:.1f}' for p in un)} dBm"] if un else []):
            v.fail(n_)
        if not math.isfinite(meas[rid]):
            v.fail("not finite")
        verdicts.append(v)
    grid = {}
    for p in range(int(PIN_LO), int(PIN_HI) + 1):
        grid[p] = (math.exp(interp(ps, lnv, p)), interp(ps, pce, p))
    info = {"grid": grid, "step_sim_max": float(np.max(np.diff(ps))) if len(ps) > 1 else float("nan"),
            "npts": len(pts), "vx_opt": vx_opt, "unsettled": unsettled,
            "settle_err_rel_max": max(q.get("settle_err_v", 0.0) / max(q["vout"], 0.05) for q in pts),
            "vx_range": ({n: (min(q["vx"][n] for q in pts if VX_LO <= q["pin_dbm"] <= VX_HI),
                              max(q["vx"][n] for q in pts if VX_LO <= q["pin_dbm"] <= VX_HI))
                          for n in pts[0]["vx"]} if any(VX_LO <= p <= VX_HI for p in ps) else {}),
            "vx_drift_max": max(q.get("vx_drift_per_window", 0.0) for q in pts),
            "settle_worst": max(((q.get("settle_err_max_v") or 0.0, q.get("settle_node") or "-") for q in pts
                                 if q["settled"]), default=(float("nan"), "-")),
            "unsettled_n": sum(not q["settled"] for q in pts),
            "worst": {k: max(pts, key=lambda q: q.get(k2, 0))["worst"].get(k) for k, k2 in
                      (("stress", "vds_max"), ("fwd_sb", "fwd_sb"))}}
    return verdicts, info


# ----------------------------------------------------------------- conditions and jobs

def parse_conds(s: str):
    out = []
    for item in s.split(","):
        c, _, t = item.strip().partition(":")
        out.append(("mos_" + c.replace("mos_", ""), float(t)))
    return out


def vx_opt_job(blk: Block, corner: str, temp: float, rundir: Path):
    def job():
        from . import handcalc as hc
        p = hc.extract((corner.replace("mos_", ""), temp), blk.main_geometry(), rundir)
        return hc.vx_opt_corrected(p, blk.rl)
    return job


CACHE = runner.BUILD / "checktag" / "cache"


# what of analysis.circuit produces a block and its bench state (the parser, the manifest's cell, the tie of
# netlist cards to manifest devices, the state-node rule): part of the code stamp
CIRCUIT_CODE = (circuit.number, circuit.logical_lines, circuit.Card, circuit.card, circuit.Subckt, circuit.subckts,
                circuit.block_subckt, circuit.node_kind, circuit.Device, circuit.Net, circuit.Cell, circuit.Manifest,
                circuit.Mos, circuit.instances)


def code_hash() -> str:
    """SHA-256 (first 16) of what produces a sweep or an MC: the bench module and deck, the MC module, the
    sweep, point and continuation code of this module and the forms' budgets (not the evaluation, so a
    change of how rows are judged re-judges stored points)."""
    import hashlib
    import inspect
    h = hashlib.sha256()
    for f in ("rectbench.py", "mc.py"):
        h.update((runner.REPO / "analysis" / f).read_bytes())
    h.update((runner.REPO / "benches" / "rect_tran.cir").read_bytes())
    for code in CIRCUIT_CODE + (sweep_segment, scaled_state, point_metrics, settle, make_block, parse_netlist, Block):
        h.update(inspect.getsource(code).encode())
    h.update(repr((CI_BENCH, CI_MC_BENCH, FIRST_POINT_KW, STEP_KW, STEP_DLNA, MAX_POINTS, STEP_TRIES, JUMP_DLNA)).encode())
    return h.hexdigest()[:16]


def netlist_hash(path) -> str:
    """SHA-256 (first 16) of a netlist without its comment lines (the header names the variant's path, which
    differs between checkouts); verify/xcheck/xcheck.netlist_sha is the same (a test holds them equal)."""
    import hashlib
    lines = [l for l in Path(path).read_text().splitlines() if not l.startswith("*")]
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()[:16]


def cached(blk: Block, key: str, fn):
    """Result of fn() stored under build/checktag/cache/<hash of the netlist text and the bench code>/key.json:
    a gate run on the same netlist (e.g. the full form after the short one, or the CI fault tests after the
    short gate) reuses a condition's sweep instead of simulating it again.  STAGERECT_NO_CACHE=1 disables."""
    import hashlib
    import os
    if os.environ.get("STAGERECT_NO_CACHE"):
        return fn()
    import inspect
    h = hashlib.sha256(Path(blk.netlist).read_bytes())
    # what produces a sweep or an MC: the bench module and deck, the sweep and point code, the MC module
    # (not the evaluation, so a change of how rows are judged re-judges cached points)
    for f in ("rectbench.py", "mc.py"):
        h.update((runner.REPO / "analysis" / f).read_bytes())
    h.update((runner.REPO / "benches" / "rect_tran.cir").read_bytes())
    for code in CIRCUIT_CODE + (sweep_segment, point_metrics, settle, make_block, parse_netlist, Block):
        h.update(inspect.getsource(code).encode())
    p = CACHE / h.hexdigest()[:16] / f"{key}.json"
    if p.exists():
        return json.loads(p.read_text())
    r = fn()
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps(r, default=float))
    return r


# MC budget of the CI form: every seed starts from the settled nominal state and shooting Jacobian at the
# nominal -10 dBm amplitude (analysis.mc.nominal_state) and gets at most 8 shooting runs and one fresh
# Jacobian, no correction bench (PCE at the Pin the run measured, range reported); a seed that does not
# settle is counted as unsettled and the row is not judged PASS.
CI_MC_BENCH = {"record_ppc": 50, "probe_ppc": 25, "max_iter": 8, "max_jac": 1, "correct": False}


@dataclass(frozen=True)
class Form:
    """One form of the gate: simulated Pin step [dB], bench budget of the sweep points and of the MC runs
    (rectbench.bench_wave keywords; None = the default budget).  The one place that maps a form to its
    budget: checktag.main, the CI gate test and the fault tests read it from FORMS."""
    step_db: float
    bench_kw: dict | None = None
    mc_bench_kw: dict | None = None


FORMS = {"full": Form(STEP_DB["full"]), "short": Form(STEP_DB["short"]), "ci": Form(CI_STEP_DB, CI_BENCH, CI_MC_BENCH)}


def bench_tag(bench_kw) -> str:
    """Cache-key suffix of a bench budget ('' for the default one)."""
    return "".join(f"_{k}{v}" for k, v in sorted((bench_kw or {}).items()))


def short_check(blk: Block, data: dict, outdir: Path, bench_kw=None) -> list:
    """Short form of a stored gate run (reports/tag_gate_ci.json): per condition its settled point nearest
    -14 dBm (the row's point, off the knee) is simulated again from its stored state with a fresh Jacobian;
    it must settle (rectbench.bench_wave: a verified a posteriori distance) and reproduce the stored Vout within twice the settling tolerance (each of the two is
    within 1 mV + 0.5 % of the fixed point) and PCE within 6 % (that Vout tolerance moves the shunt
    limiter's current, hence Pin, by a few per cent in its clamp: 4.5 % measured at ss 125 C).  Returns
    one dict per point, side by side, with ok."""
    bench_kw = dict(bench_kw or CI_BENCH)
    bench_kw.update({"max_iter": 6, "max_jac": 1})
    jobs, meta = [], []
    for cname, pts in data["points"].items():
        ok_pts = [q for q in pts if q["settled"] and q.get("state") and PIN_LO <= q["pin_dbm"] <= PIN_HI]
        if not ok_pts:
            continue
        q = min(ok_pts, key=lambda q: abs(q["pin_dbm"] - VOUT_PIN))
        corner, temp = cname.split()
        cond = rb.Cond(mos="mos_" + corner, temp=float(temp.rstrip("C")))
        d = Path(outdir) / cond.tag
        jobs.append((f"short {cname}", (lambda q=q, c=cond, d=d: settle(blk, c, q["amp"], d, None, blk.nodes,
                                                                      state=q["state"], **bench_kw)[0])))
        meta.append((cname, "near -14 dBm", q))
    res = runner.pool(jobs, "checktag short")
    out = []
    for (cname, what, q), r in zip(meta, res):
        dv = abs(r.vout - q["vout"])
        dp = abs(r.pce - q["pce"])
        out.append({"condition": cname, "what": what, "amp": q["amp"], "vout": q["vout"], "vout_again": r.vout,
                    "pce": q["pce"], "pce_again": r.pce, "settled_again": r.settled,
                    "distance_mv": 1e3 * r.extra["settle_err_max_v"], "node": r.extra["settle_node"],
                    "ok": r.settled and dv <= 2 * (1e-3 + 5e-3 * q["vout"]) and dp <= 0.06 * q["pce"]})
    return out


cond_label = specmod.cond_name


def resweep(blk: Block, cond: rb.Cond, points: list, p_lo, p_hi, rundir: Path, bench_kw=None, max_points=RESWEEP_POINTS):
    """The block at the amplitudes of another sweep of the same topology (``points``: its settled points
    covering p_lo..p_hi and one beyond each end), each point from that sweep's settled state, the shooting
    Jacobian carried from point to point; at most ``max_points`` of them, spread evenly in Pin."""
    bench_kw = dict(bench_kw or {})
    use = sorted([q for q in points if q.get("settled") and q.get("state")], key=lambda q: q["pin_dbm"])
    inside = [i for i, q in enumerate(use) if p_lo <= q["pin_dbm"] <= p_hi]
    if inside:
        use = use[max(0, inside[0] - 1):inside[-1] + 2]
    if max_points and len(use) > max_points:
        # the two ends (they cover the range) and points evenly spread in Pin between them
        targets = np.linspace(use[0]["pin_dbm"], use[-1]["pin_dbm"], max_points)
        idx = sorted({int(np.argmin([abs(q["pin_dbm"] - t) for q in use])) for t in targets})
        use = [use[i] for i in idx]
    out, jac = [], None
    for k, q in enumerate(use):
        r, w = settle(blk, cond, q["amp"], rundir / f"pt{k:02d}", None, blk.nodes, state=q["state"], jac=jac,
                      **bench_kw)
        if r.settled:
            jac = w.get("jac")
        m = point_metrics(blk, r, w)
        out.append(m)
        print(f"[resweep {cond.tag}] point {k + 1}/{len(use)}: A {q['amp']:.4f} V, Pin {m['pin_dbm']:.2f} dBm, "
              f"PCE {100 * m['pce']:.1f} %, {'settled' if m['settled'] else 'NOT settled'}", file=sys.stderr, flush=True)
    return out


def run_gate(blk: Block, conds, step_db, want, mc_n, outdir: Path, pin_range=(PIN_LO, PIN_HI), bench_kw=None,
             mc_bench_kw=None, start_points=None):
    """Sweeps (one pool job per condition), hand-calc Vx optimum, then the MC.  Returns
    (verdicts, infos, raw points, mc, runtime).  bench_kw: bench budget of every point (CI_BENCH in the
    CI form, None = default); mc_bench_kw: the MC's (default: bench_kw)."""
    bt = bench_tag(bench_kw)
    mc_bench_kw = bench_kw if mc_bench_kw is None else mc_bench_kw
    lo, hi = pin_range
    t0 = time.time()
    jobs, keys = [], []
    need_vx = "vx_error" in want
    for corner, temp in conds:
        cond = rb.Cond(mos=corner, temp=temp)
        d = outdir / cond.tag
        if need_vx:
            jobs.append((f"vxopt {cond.tag}", vx_opt_job(blk, corner, temp, d / "hand")))
            keys.append(("vx", (corner, temp)))
        # one sweep per condition, low to high: every point after the third starts from a guess
        # extrapolated from its settled neighbours (a high segment started on its own would first
        # have to find its Pin from an amplitude guess, which the shunt limiter makes poor)
        if start_points and cond_label(corner, temp) in start_points:
            # another circuit of the same topology (a planted fault): its points at the given sweep's
            # amplitudes, each from that sweep's settled state (resweep)
            sp = start_points[cond_label(corner, temp)]
            jobs.append((f"resweep {cond.tag} {lo:g}..{hi:g}",
                         (lambda c=cond, d=d, sp=sp: resweep(blk, c, sp, lo, hi, d / "resweep", bench_kw))))
        else:
            jobs.append((f"sweep {cond.tag} {lo:g}..{hi:g}",
                         (lambda c=cond, d=d: cached(blk, f"sweep_{c.tag}_{step_db:g}_{lo:g}_{hi:g}{bt}",
                                                     lambda: sweep_segment(blk, c, lo, hi, step_db, d / "sweep",
                                                                           bench_kw)))))
        keys.append(("sweep", (corner, temp)))
    res = runner.pool(jobs, "checktag")
    by = {}
    for (kind, c), r in zip(keys, res):
        by.setdefault(c, {})[kind] = r
    raw, vx_opt = {}, {}
    for corner, temp in conds:
        r = by[(corner, temp)]
        name = cond_label(corner, temp)
        raw[name] = r["sweep"]
        vx_opt[name] = r.get("vx")
    mc = None
    if mc_n and "mc_pce_m10" in want:
        from . import mc as mcmod
        tt = raw.get(cond_label(MC_ROW["corner"], MC_ROW["temp_c"]))
        mc = cached(blk, f"mc_{mc_n}{bench_tag(mc_bench_kw)}",
                    lambda: mcmod.run_mc(blk, mc_n, outdir / "mc", nominal_points=tt, bench_kw=mc_bench_kw))
    verdicts, infos = judge_run(raw, vx_opt, mc, want, pin_range)
    return verdicts, infos, raw, mc, time.time() - t0


def judge_run(raw: dict, vx_opt: dict, mc: dict | None, want, pin_range=(PIN_LO, PIN_HI), area: dict | None = None):
    """The verdicts of a gate run from what it measured: per condition its sweep's points (raw) and Vx
    optimum, the MC, the layout's area.  The one place rows are judged: a run and a stored run
    (judge_stored) give the same records.  Returns (verdicts, infos per condition)."""
    rowmap = {r["id"]: r for r in specmod.rows("tag")}
    verdicts, infos = [], {}
    for name, pts in raw.items():
        v, info = evaluate(pts, vx_opt.get(name), rowmap, name, want, pin_range)
        verdicts += v
        infos[name] = info
    if mc is not None and "mc_pce_m10" in want:
        mcc = cond_label(MC_ROW["corner"], MC_ROW["temp_c"])
        verdicts.append(specmod.judge(rowmap["mc_pce_m10"], mc["min"], f"{mcc} MC {mc['n']} runs"))
        if mc["unsettled"]:
            verdicts[-1].settled = False
            verdicts[-1].fail(f"{mc['unsettled']} runs unsettled")
    if area is not None and "area" in want:
        verdicts.append(specmod.judge(rowmap["area"], area["mm2"], "layout bbox (GDS)"))
    return verdicts, infos


def judge_stored(data: dict):
    """Verdicts and infos of a stored gate run (its --json): judged again from its points, Vx optima, MC
    and area with the current rules."""
    return judge_run(data["points"], data["vx_opt"], data.get("mc"), set(data["rows"]), area=data.get("area"))


# ----------------------------------------------------------------- 1 V sensitivity (spec/node.toml row sens_1v)

def sens_1v(blk: Block, rundir: Path, rl: float | None = None, cond: rb.Cond | None = None, bench_kw=None) -> dict:
    """Pin [dBm] for Vout = 1 V (tt 27 C, RL of spec/node.toml unless given), by analysis.sweeps' secant
    on ln A with interpolation in log Pin; and the row's verdict when a prediction is on file."""
    from . import sweeps
    nspec = specmod.load("node")
    row = {r["id"]: r for r in nspec["row"]}["sens_1v"]
    rl = rl or float(nspec["meta"]["load_ohm"])
    cond = cond or rb.Cond(mos=row["corner"], temp=row["temp_c"])
    ch = sweeps.Chain(blk.netlist, blk.subckt, blk.cell, cond, rl, rundir, bench_kw)
    s = ch.solve(sweeps.m_vout_db, 20 * math.log10(row["vout_v"]), 1.0 / (2 * blk.stages) + 0.25, 25.0, 0.15,
                 max_iter=6)
    pred = row.get("predicted_dbm")
    out = {"pin_1v_dbm": s["pin_dbm"], "settled": s["settled"], "predicted_dbm": pred, "verdict": None}
    if isinstance(pred, (int, float)):
        v = specmod.judge(row, abs(s["pin_dbm"] - pred), f"{cond_label(cond.mos, cond.temp)} {rl/1e3:g}k")
        v.settled = s["settled"]
        if not s["settled"]:
            v.fail("not settled")
        out["verdict"] = v
    return out


# ----------------------------------------------------------------- output

NOT_RUN: dict = {}


def measure_area(variant: Path, sets: dict, outdir: Path) -> tuple[float, str]:
    """Bounding box of the generated rectifier layout (stagerect gds, then verify/area.py): (mm2, line)."""
    import subprocess
    man = runner.variant_manifest(Path(variant), sets)   # the name as the generator validated it
    name = man.params["name"]
    d = Path(outdir) / "layout"
    cmd = [str(runner.stagerect_bin()), "gds", str(variant), "-o", str(d)]
    for k, v in sets.items():
        cmd += ["--set", f"{k}={runner._toml_value(v)}"]
    p = subprocess.run(cmd, capture_output=True, text=True, env=runner.kit_env())
    if p.returncode != 0:
        raise RuntimeError("stagerect gds failed: " + p.stderr.strip()[-500:])
    q = subprocess.run(["klayout", "-b", "-r", str(runner.REPO / "verify" / "area.py"), "-rd",
                        f"gds={d / (name + '.gds')}", "-rd", f"top={man.rect.name}"],
                       capture_output=True, text=True, env=runner.kit_env())
    m = re.search(r"area (\S+): ([0-9.]+) x ([0-9.]+) um = ([0-9.]+) mm2", q.stdout)
    if not m:
        raise RuntimeError("verify/area.py: no area line: " + (q.stdout + q.stderr)[-500:])
    return float(m.group(4)), m.group(0)
# spec/node.toml sens_1v is a node-variant row (prediction still "TBD"): measured by sens_1v() for fault (b)


def table(verdicts, rowmap, want):
    L = ["| row | condition | brief figure | limit | measured | margin | result |", "|---|---|---|---|---|---|---|"]
    L += [v.line() for v in verdicts]
    for rid, why in NOT_RUN.items():
        if rid in want:
            r = rowmap[rid]
            L.append(f"| {rid} | - | {r['brief']} | {specmod.fmt_limit(r)} | - | - | NOT RUN: {why} |")
    return L


def report_md(blk, args, verdicts, infos, mc, dt, rowmap, want, form, jobs=None):
    fails = [v for v in verdicts if not v.ok]
    L = ["# Spec gate: tag rectifier (schematic)", "",
         "Generated by `python -m analysis.checktag` "
         f"({form} form); do not edit. Netlist: `{_rel(blk.netlist)}`, subckt `{blk.subckt}`, "
         f"{blk.stages} stages, RL = {blk.rl/1e3:g} kOhm, CL = {blk.cl*1e12:g} pF, {blk.freq/1e6:g} MHz; "
         "every bench point settled by Newton shooting on every node (docs/settling.md).",
         "", f"**Result: {'FAIL' if fails else 'PASS'}** ({len(verdicts) - len(fails)} of {len(verdicts)} "
         f"checks pass; runtime {dt/60:.1f} min on {jobs or runner.nproc()} jobs).", ""]
    nr = [r for r in NOT_RUN if r in want]
    if nr:
        L += ["**NOT RUN:** " + "; ".join(f"`{r}` ({NOT_RUN[r]})" for r in nr), ""]
    L += ["## Rows", ""] + table(verdicts, rowmap, want) + [""]
    L += ["## Worst case per row", "", "| row | worst condition | measured | margin |", "|---|---|---|---|"]
    for rid in rowmap:
        vs = [v for v in verdicts if v.row == rid]
        if vs:
            w = min(vs, key=lambda v: v.margin)
            L.append(f"| {rid} | {w.shown_condition()} | {w.measured:.4g} | {w.margin:+.4g} |")
    L += ["", "## Vout [V] / PCE [%] on the 1 dB grid (interpolated between simulated points)", ""]
    names = list(infos)
    L.append("| Pin [dBm] | " + " | ".join(names) + " |")
    L.append("|---|" + "---|" * len(names))
    for p in range(int(PIN_LO), int(PIN_HI) + 1):
        L.append(f"| {p} | " + " | ".join(f"{infos[n]['grid'][p][0]:.3f} / {infos[n]['grid'][p][1]:.1f}"
                                         for n in names) + " |")
    L += ["", "| condition | simulated points | largest simulated Pin step [dB] | Vx_opt [V] | "
          "measured Vx range -20..-5 dBm [V] | max Vx change between the last two 50-cycle windows [mV] | "
          "unsettled points | largest predicted distance of a settled point [mV] (node) | "
          "worst stress device | worst fwd S-B device |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    for n in names:
        i = infos[n]
        rng = i["vx_range"]
        vr = (f"{min(a for a, _ in rng.values()):.3f}..{max(b for _, b in rng.values()):.3f}" if rng else "-")
        vo = f"{i['vx_opt']:.3f}" if i["vx_opt"] is not None else "-"
        sw = i.get("settle_worst", (float("nan"), "-"))
        L.append(f"| {n} | {i['npts']} | {i['step_sim_max']:.2f} | {vo} | {vr} | {1e3 * i['vx_drift_max']:.2f} | "
                 f"{i.get('unsettled_n', '-')} | {1e3 * sw[0]:.2f} ({sw[1]}) | "
                 f"{i['worst'].get('stress')} | "
                 f"{i['worst'].get('fwd_sb')} |")
    if mc:
        L += ["", f"## Monte Carlo (mos_tt_mismatch + cap_typ_mismatch, 27 C, seeds 1..{mc['n']})", "",
              f"PCE at -10 dBm: mean {mc['mean']:.2f} %, sigma {mc['sigma']:.2f} %, min {mc['min']:.2f} %, "
              f"yield {mc['yield']:.1f} % against >= {mc['limit']:g} %; Pin of the runs "
              f"{mc['pin_min']:.2f}..{mc['pin_max']:.2f} dBm before interpolation."]
    L += ["", "Method: see the docstring of `analysis/checktag.py`."]
    return "\n".join(L) + "\n"


def _rel(p):
    try:
        return str(Path(p).resolve().relative_to(runner.REPO))
    except ValueError:
        return Path(p).name


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m analysis.checktag", description=__doc__.splitlines()[0])
    ap.add_argument("--variant", default="variants/tag.toml")
    g = ap.add_mutually_exclusive_group()
    g.add_argument("--short", action="store_true", help="spec ci_conditions + MC (default)")
    g.add_argument("--full", action="store_true", help="tt/ff/ss/sf/fs x -40/27/125 + MC")
    g.add_argument("--ci", action="store_true",
                   help=f"CI form (make test): ci_conditions + MC, {CI_STEP_DB:g} dB step, bench budget CI_BENCH")
    ap.add_argument("--netlist", help="use this .spice instead of netlisting the variant")
    ap.add_argument("--set", action="append", default=[], metavar="K=V", help="netlister override")
    ap.add_argument("--report", help="write a markdown report here")
    ap.add_argument("--conds", help="override conditions, e.g. tt:27,ss:125")
    ap.add_argument("--rows", help="only these row ids (comma separated)")
    ap.add_argument("--mc", type=int, default=None, help=f"MC runs (default {MC_ROW['runs']}, spec; 0 = skip)")
    ap.add_argument("--step", type=float, default=None,
                    help="simulated Pin step [dB] (default: 2 short, 1 full); report grid is always 1 dB")
    ap.add_argument("--out", default=None, help="run directory (default build/checktag/<form>)")
    ap.add_argument("--json", help="write measured verdicts as JSON here")
    ap.add_argument("--rejudge", metavar="JSON",
                    help="judge a stored run (its --json, same --variant / --set) again with the current rules: "
                         "rewrite its verdicts (and --report) without simulating; its stamp must hold")
    ap.add_argument("--stages-alt", action="store_true",
                    help="the CI form on the variant at spec/tag.toml [meta] stages_alt counts (one process each, "
                         "side by side): reports/tag_stages/s<N>.json and .md")
    a = ap.parse_args(argv)
    if a.rejudge:
        return rejudge(a)
    if a.stages_alt:
        return stages_alt(a)

    meta = specmod.load("tag")["meta"]
    rowmap = {r["id"]: r for r in specmod.rows("tag")}
    form = "full" if a.full else "ci" if a.ci else "short"
    if a.conds:
        conds = parse_conds(a.conds)
    elif a.full:
        conds = [(c, t) for c in meta["corners_full"] for t in meta["temps_full_c"]]
    else:
        conds = [(c, float(t)) for c, t in meta["ci_conditions"]]
    want = set(a.rows.split(",")) if a.rows else set(rowmap)
    fm = FORMS[form]
    step = a.step or fm.step_db
    bench_kw = fm.bench_kw
    mc_n = MC_ROW["runs"] if a.mc is None else a.mc
    outdir = Path(a.out) if a.out else OUT / form
    variant = Path(a.variant)
    blk = make_block(variant, Path(a.netlist) if a.netlist else None, parse_sets(a.set), outdir)
    print(f"checktag: {form} form, {len(conds)} conditions, simulated step {step:g} dB, MC {mc_n}, "
          f"bench budget {bench_kw or 'default'}, "
          f"{runner.nproc()} jobs; {blk.subckt} ({len(blk.devices)} MOS, {len(blk.compensated)} compensated)",
          file=sys.stderr, flush=True)
    try:
        verdicts, infos, raw, mc, dt = run_gate(blk, conds, step, want, mc_n, outdir, bench_kw=bench_kw,
                                                mc_bench_kw=fm.mc_bench_kw)
    except runner.SpiceError as e:
        print(f"checktag: simulation error: {e}", file=sys.stderr)
        return 2
    area = None
    if "area" in want:
        mm2, line = measure_area(variant, parse_sets(a.set), outdir)
        area = {"mm2": mm2, "line": line}
        print(f"checktag: {line}", file=sys.stderr)
        verdicts += judge_run({}, {}, None, want, area=area)[0]
    print("\n".join(table(verdicts, rowmap, want)))
    nr = [r for r in NOT_RUN if r in want]
    if nr:
        print("\nNOT RUN (not counted in the exit code): " + ", ".join(nr))
    fails = [v for v in verdicts if not v.ok]
    print(f"\n{'FAIL' if fails else 'PASS'}: {len(fails)} of {len(verdicts)} checks fail; {dt:.0f} s")
    if a.report:
        Path(a.report).parent.mkdir(parents=True, exist_ok=True)
        Path(a.report).write_text(report_md(blk, a, verdicts, infos, mc, dt, rowmap, want, form, runner.nproc()))
    if a.json:
        Path(a.json).parent.mkdir(parents=True, exist_ok=True)
        # everything the verdicts are judged from (points, Vx optimum per condition, MC, area), so a change
        # of how rows are judged re-judges the stored run (judge_stored)
        Path(a.json).write_text(json.dumps({"verdicts": [v.to_dict() for v in verdicts], "runtime_s": dt,
                                            "points": raw, "mc": mc, "form": form,
                                            "vx_opt": {n: i["vx_opt"] for n, i in infos.items()}, "area": area,
                                            "conds": [[c, t] for c, t in conds], "rows": sorted(want),
                                            "jobs": runner.nproc(),
                                            "stamp": {"netlist": netlist_hash(blk.netlist), "code": code_hash()}},
                                           indent=1, default=float))
    return 1 if fails else 0


STAGES_ALT = _SPEC["meta"]["stages_alt"]


def stages_alt(a) -> int:
    """--stages-alt: this module's CI form, unchanged, on the variant at each of STAGES_ALT's counts (name
    <name>_s<N>) at its condition, no MC; one process per count with a share of the jobs."""
    import os
    import subprocess
    counts = STAGES_ALT["counts"]
    corner, temp = STAGES_ALT["condition"]
    name = runner.variant_manifest(Path(a.variant)).params["name"]
    env = dict(os.environ, STAGERECT_JOBS=str(max(1, runner.nproc() // len(counts))))
    procs = []
    for n in counts:
        cmd = [sys.executable, "-m", "analysis.checktag", "--ci", "--variant", a.variant, "--set", f"stages={n}",
               "--set", f"name={name}_s{n}", "--conds", f"{corner.replace('mos_', '')}:{temp:g}", "--mc", "0",
               "--out", str(OUT / "stages" / f"s{n}"), "--json", f"reports/tag_stages/s{n}.json",
               "--report", f"reports/tag_stages/s{n}.md"]
        print("checktag --stages-alt: " + " ".join(cmd[1:]), file=sys.stderr, flush=True)
        procs.append(subprocess.Popen(cmd, cwd=runner.REPO, env=env))
    rcs = [p.wait() for p in procs]
    # the verdicts of another circuit against the tag's limits are information: only a simulation error fails
    return 2 if any(rc > 1 for rc in rcs) else 0


def rejudge(a) -> int:
    """--rejudge: the stored run's verdicts again from its points (judge_stored), written back into its JSON
    (and the report); refused when the stamp no longer holds (the circuit or the bench code changed)."""
    p = Path(a.rejudge)
    data = json.loads(p.read_text())
    form = data["form"]
    outdir = Path(a.out) if a.out else OUT / form
    blk = make_block(Path(a.variant), Path(a.netlist) if a.netlist else None, parse_sets(a.set), outdir)
    stamp = {"netlist": netlist_hash(blk.netlist), "code": code_hash()}
    if data.get("stamp") != stamp:
        print(f"checktag: {p}: stamp {data.get('stamp')} does not hold (now {stamp}): run the gate again",
              file=sys.stderr)
        return 2
    verdicts, infos = judge_stored(data)
    rowmap = {r["id"]: r for r in specmod.rows("tag")}
    want = set(data["rows"])
    data["verdicts"] = [v.to_dict() for v in verdicts]
    p.write_text(json.dumps(data, indent=1, default=float))
    print("\n".join(table(verdicts, rowmap, want)))
    if a.report:
        Path(a.report).write_text(report_md(blk, a, verdicts, infos, data.get("mc"), data["runtime_s"], rowmap, want,
                                            form, data.get("jobs", "?")))
    fails = [v for v in verdicts if not v.ok]
    print(f"\n{'FAIL' if fails else 'PASS'}: {len(fails)} of {len(verdicts)} checks fail (stored run judged again)")
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
