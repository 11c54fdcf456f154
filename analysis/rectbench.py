"""Rectifier transient bench: settle, record 200 RF cycles, measure.

Delivered input power is the mean of v(t)*i(t) at the RF port over the measured
window (the last ``nmeas`` cycles); Vout is the mean over the same window;
PCE = Vout^2/RL/Pin.

Settling: the output node carries the large bench capacitor, so it is the slow
state; the chain nodes (pF caps) settle within tens of cycles. We therefore
solve the one-dimensional periodic steady state on Vout by a secant on the
measured output slope dVout/dt (each probe a short transient from .ic with the
chain nodes placed proportionally), then run the recorded bench from the root.
The bench reports the residual settling error = |dVout/dt| * RL*CL (an upper
bound on the distance to the settled value, since the true output time
constant is at most RL*CL); a bench with error above ``settle_tol`` fails.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field, asdict
from pathlib import Path

import numpy as np

from . import circuit
from . import runner

BENCH = runner.REPO / "benches" / "rect_tran.cir"


@dataclass
class Cond:
    mos: str = "mos_tt"
    cap: str = "cap_typ"
    res: str = "res_typ"
    temp: float = 27.0
    seed: int | None = None

    @property
    def tag(self) -> str:
        s = f"{self.mos.replace('mos_', '')}_{self.temp:g}C"
        if self.seed is not None:
            s += f"_s{self.seed}"
        return s


@dataclass
class Result:
    amp: float
    pin_w: float
    vout: float
    pce: float
    drift_v_per_s: float
    settle_err_v: float
    settled: bool
    extra: dict = field(default_factory=dict)

    @property
    def pin_dbm(self) -> float:
        return 10 * math.log10(max(self.pin_w, 1e-30) / 1e-3)

    def to_dict(self):
        d = asdict(self)
        d["pin_dbm"] = self.pin_dbm
        return d


OPTION_SETS = ["method=gear reltol=1e-4", "method=trap reltol=1e-4",
               "method=gear reltol=1e-4", "method=trap reltol=2e-4"]


def node_ic(cell, vout: float) -> dict:
    """The Dickson ladder of ``cell`` (analysis.circuit.Cell, the manifest's rectifier) placed
    proportionally: storage node b_k at k/N*Vout, pumped node a_k (DC) at (k-0.5)/N*Vout."""
    return cell.chain_ic(vout)


def render(netlist: Path, subckt: str, cond: Cond, amp: float, freq: float, rl: float, cl: float,
           ic: dict, ncyc: int, nsave: int, out: str, extra_vecs: str = "", pts_per_cycle: int = 100,
           attempt: int = 0) -> str:
    per = 1.0 / freq
    opts = OPTION_SETS[attempt]
    if cond.seed is not None:
        opts += f" seed={cond.seed}"
    return BENCH.read_text().format(
        variant=subckt, mos=cond.mos, cap=cond.cap, res=cond.res, temp=cond.temp,
        amp=f"{amp:.6g}", freq=f"{freq:.6g}", netlist=str(netlist), options=opts, subckt=subckt,
        rl=f"{rl:.6g}", cl=f"{cl:.6g}",
        ic=" ".join(f"v({k})={v:.9g}" for k, v in ic.items()),
        tstep=f"{per / pts_per_cycle:.4g}", tstop=f"{ncyc * per:.12g}", tsave=f"{(ncyc - nsave) * per:.12g}",
        tmax=f"{per / pts_per_cycle:.4g}", ncyc=ncyc, out=out, extra=extra_vecs,
    )


def _run_bench(deck_of, rundir):
    """Run the bench deck deck_of(attempt) in rundir.  A start from .ic occasionally trips ngspice's
    timestep control at t=0: the next attempt uses the next integration option set (OPTION_SETS)."""
    for attempt in range(len(OPTION_SETS)):
        try:
            runner.run_deck(deck_of(attempt), rundir, "bench")
            return attempt
        except runner.SpiceError:
            if attempt == len(OPTION_SETS) - 1:
                raise


def _window_mean(t, y, t0, t1):
    m = (t >= t0) & (t <= t1)
    return np.trapezoid(y[m], t[m]) / (t[m][-1] - t[m][0])


def run_once(netlist, subckt, cell, cond, amp, freq, rl, cl, vout0, rundir, ncyc, nmeas,
             extra_vecs="", pts_per_cycle=100, nodes=()):
    """One transient from .ic: the chain proportional to vout0, every other DUT node at its quasi-static
    value (dc_ic); ``nodes``: DUT nodes saved."""
    if nodes:
        extra_vecs = (extra_vecs + " " + " ".join(vec_name(n) for n in nodes)).strip()
    per = 1.0 / freq
    nsave = max(nmeas * 2, 2)
    started = {}

    def deck(attempt):
        # the retries of a failed start also move the .ic a little (2 % lower from the third on)
        v0 = vout0 * (1.0 - 0.02 * (attempt // 2))
        started["ic"] = dc_ic(netlist, subckt, cell, cond, v0, Path(rundir))
        return render(netlist, subckt, cond, amp, freq, rl, cl, started["ic"], ncyc, min(nsave, ncyc),
                      "wave.txt", extra_vecs, pts_per_cycle=pts_per_cycle, attempt=attempt)
    _run_bench(deck, rundir)
    ic = started["ic"]
    t, ys, names = runner.read_wrdata(Path(rundir) / "wave.txt")
    v, i, vo = ys[0], ys[1], ys[2]
    tend = ncyc * per
    t1, t0 = tend, tend - nmeas * per
    p = -v * i  # power delivered by the source into the port
    pin = _window_mean(t, p, t0, t1)
    vout = _window_mean(t, vo, t0, t1)
    # slope of Vout from the means of the two halves of the measured window
    half = nmeas // 2 * per
    va = _window_mean(t, vo, t0, t0 + half)
    vb = _window_mean(t, vo, t1 - half, t1)
    slope = (vb - va) / half
    return dict(pin=pin, vout=vout, slope=slope, t=t, ys=ys, ic=ic)


def vec_name(node: str) -> str:
    """ngspice vector of a node of the DUT instance X1 in the bench deck."""
    return f"v({node})" if node in ("rf", "vout") else f"v(x1.{node})"


def amp_guess(stages: int, pin_dbm: float, rl: float, pce: float = 0.5, drop: float = 0.2) -> float:
    """First amplitude guess for a target delivered Pin: A ~ Vout/(2N) + drop, Vout = sqrt(PCE Pin RL)."""
    return math.sqrt(pce * 1e-3 * 10 ** (pin_dbm / 10) * rl) / (2 * stages) + drop


def state_nodes(ic: dict) -> list:
    """The shooting state: every DUT node of an .ic dict (vout, x1.<node>) in a fixed order."""
    return sorted(ic, key=lambda k: (k != "vout", k))


def run_state(netlist, subckt, cond, amp, freq, rl, cl, x: dict, rundir, ncyc, nmeas, ppc):
    """One transient of ``ncyc`` RF cycles from the full node state ``x`` (every DUT node and vout at
    phase 0 of the RF source).  Saves the last 2*nmeas cycles of rf, i(vin), vout and every state node.
    Returns window means (pin, vout, slope as run_once) plus ``end``: every state node at t = ncyc*T."""
    names = state_nodes(x)
    per = 1.0 / freq
    nsave = min(max(nmeas * 2, 2), ncyc)
    extra = " ".join(f"v({n})" for n in names if n != "vout")
    _run_bench(lambda attempt: render(netlist, subckt, cond, amp, freq, rl, cl, x, ncyc, nsave, "wave.txt", extra,
                                      pts_per_cycle=ppc, attempt=attempt), rundir)
    t, ys, _ = runner.read_wrdata(Path(rundir) / "wave.txt")
    v, i, vo = ys[0], ys[1], ys[2]
    t1 = ncyc * per
    t0 = t1 - nmeas * per
    half = nmeas // 2 * per
    wave_nodes = [n for n in names if n != "vout"]
    end = {"vout": float(vo[-1])}
    end.update({n: float(y[-1]) for n, y in zip(wave_nodes, ys[3:])})
    return dict(pin=_window_mean(t, -v * i, t0, t1), vout=_window_mean(t, vo, t0, t1),
                slope=((_window_mean(t, vo, t1 - half, t1) - _window_mean(t, vo, t0, t0 + half)) / half
                       if half > 0 else 0.0),
                t=t, ys=ys, names=wave_nodes, end=end)


SHOOT_CYC = 100      # cycles of one shooting run (the map whose fixed point is the periodic steady state)
SHOOT_H = 0.004       # finite-difference step of the Jacobian columns [V] (the map is reproducible to ~1 uV)
VERIFY_FLOOR_V = 2e-4  # a verifying step below this is the map's noise (1 uV through (J - I)^-1 of the slow mode)
VERIFY_RHO_MAX = 0.9  # a chord contraction slower than this certifies nothing
LAMBDA_MARGIN = 1e-3  # a fixed point whose map has an eigenvalue beyond 1 + this is unstable
SHOOT_MAX_STEP = 1.0  # largest change of any node in one Newton step [V]


def jacobian(netlist, subckt, cond, amp, freq, rl, cl, x: dict, rundir, ncyc, ppc):
    """Finite-difference Jacobian dPhi/dx of the ncyc-cycle map at x: the map of ncyc/2 cycles is
    differentiated (one base run and one run per state node, side by side in the job pool, at ``ppc``
    points per cycle) and squared (Phi_n = Phi_n/2 o Phi_n/2; near the fixed point both factors are the
    same).  Returns {"names", "J"}."""
    names = state_nodes(x)
    half = max(1, ncyc // 2)

    def col(k):
        def job():
            xp = dict(x)
            if k is not None:
                xp[names[k]] = x[names[k]] + SHOOT_H
            r = run_state(netlist, subckt, cond, amp, freq, rl, cl, xp, Path(rundir) / f"j{'b' if k is None else k}",
                          half, 1, ppc)
            return np.array([r["end"][n] for n in names])
        return job
    res = runner.pool([(f"jac {k}", col(k)) for k in [None] + list(range(len(names)))], "jacobian", quiet=True)
    base = res[0]
    J = np.array([(res[k + 1] - base) / SHOOT_H for k in range(len(names))]).T
    if 2 * half == ncyc:
        J = J @ J
    return {"names": names, "J": J, "amp": amp}


def restart_error(args, names, x, phi, rundir, ncyc, ppc):
    """The step that a restart from .ic puts on the state: Phi(Phi(x)) - Phi_2(x), Phi_2 one run of twice the
    cycles.  Measured here (kit 0.3.0): about +77 uV on vbn, +31 uV on rs, +40..60 uV on gates at
    A = 0.4 V, the same at reltol 1e-4..1e-6 and 50..200 points per cycle, so not the integrator's error
    but state that a node voltage does not carry.  Small, but the slowest mode (~2e4 cycles) integrates
    it: uncorrected, the fixed point of the 100-cycle map sat ~20 mV above the continuous run's state.
    Along the slow directions (dPhi/dx ~ 1) the difference is the step itself; the fast directions forget
    it.  Returned as a vector over ``names``, subtracted from Phi in F."""
    jobs = [("2x", lambda: run_state(*args, dict(zip(names, phi)), Path(rundir) / "again", ncyc, 1, ppc)["end"]),
            ("long", lambda: run_state(*args, dict(zip(names, x)), Path(rundir) / "long", 2 * ncyc, 1, ppc)["end"])]
    twice, long = runner.pool(jobs, "restart", quiet=True)
    return np.array([twice[n] - long[n] for n in names])


def bench_wave(netlist: Path, subckt: str, cell, cond: Cond, amp: float, freq: float, rl: float,
               cl: float, rundir: Path, vout_guess: float | None = None, nodes=(), ncyc: int = SHOOT_CYC,
               nmeas: int = 50, settle_tol: float = 0.005, settle_atol: float = 0.001, max_iter: int = 14,
               probe_ppc: int = 50, record_ppc: int = 100, state: dict | None = None, jac: dict | None = None,
               max_jac: int = 3, want_tangent: bool = False, warmup: int = 0, **_unused):
    """Periodic steady state of every node by Newton shooting, then the measured record.

    The state x is every DUT node and vout at phase 0 of the RF source; Phi(x) is the state after ``ncyc``
    RF cycles (run_state at ``record_ppc`` points per cycle).  Newton on F(x) = Phi(x) - x with the
    Jacobian dPhi/dx by finite differences (jacobian(), at ``probe_ppc``; ``jac`` from a neighbouring
    point is reused: a chord iteration; a Broyden update was tried and diverged on large steps); a fresh
    Jacobian (at most ``max_jac`` per point) when a step does not shrink the predicted distance to half.
    After each run the predicted distance of every node to the fixed point is d = -(J - I)^-1 F.  When
    |d| <= settle_atol + settle_tol * Vout on every node (output, chain, gates, reference, limiter), one more
    run from x + d verifies it and is the record (Vout, Pin as the mean of v*i at the port, over its last
    ``nmeas`` cycles): its own step dv gives the chord's contraction rho = |dv| / |d| and the a posteriori
    distance |dv| / (1 - rho) of x + d from the fixed point, which must meet the same tolerance (rho >= 0.9
    certifies nothing: Newton goes on with a fresh Jacobian).  This is the linearised form of "started from
    above and from below, the runs converge" and it needs no Jacobian of the point itself.  A fixed point
    whose map has an eigenvalue outside the unit circle (the bistable knee) is not settled.
    ``state``: start state (dict node -> V); else the chain proportional to ``vout_guess`` and the bias
    nodes quasi-static (dc_ic).  Returns (Result, wave) with wave = {"t", "rf", "vout", node...} of the
    record plus "state" (the record's start, x + d) and "jac" (to pass to the next point)."""
    rundir = Path(rundir)
    if state is None:
        if vout_guess is None:
            vout_guess = min(max(0.05, 2 * cell.stages * (amp - 0.2)), 2.5)
        state = dc_ic(netlist, subckt, cell, cond, vout_guess, rundir)
    names = state_nodes(state)
    if jac is not None and jac["names"] != names:
        jac = None
    # no node of a Dickson chain leaves [-A, 2 N A + A]: a start or a Newton step outside is clipped there
    lo_v, hi_v = -amp, (2 * cell.stages + 1) * amp
    x = np.clip(np.array([state[n] for n in names]), lo_v, hi_v)
    args = (netlist, subckt, cond, amp, freq, rl, cl)
    hist = []
    njac = 0
    dist_prev = None
    r = None
    ok = False
    eps = None
    runs = 0

    def shoot(x, tag):
        """One shooting run from x: (record, Phi(x) - eps - x)."""
        nonlocal eps, runs
        r = run_state(*args, dict(zip(names, x)), rundir / tag, ncyc, nmeas, record_ppc)
        runs += 1
        phi = np.array([r["end"][n] for n in names])
        if eps is None:
            eps = restart_error(args, names, x, phi, rundir / "eps", ncyc, record_ppc)
            runs += 2
        return r, phi - eps - x

    def newton(F):
        return np.linalg.solve(jac["J"] - np.eye(len(names)), -F)

    def fresh(x, tag):
        nonlocal jac, njac
        jac = jacobian(*args, dict(zip(names, x)), rundir / tag, ncyc, probe_ppc)
        njac += 1

    if warmup:
        # a plain transient first: the fast and medium modes (limiter stack, mirror, chain distribution)
        # relax, the Newton steps then act on the slow ones only
        w0 = run_state(*args, dict(zip(names, x)), rundir / "warmup", warmup, 1, probe_ppc)
        x = np.clip(np.array([w0["end"][n] for n in names]), lo_v, hi_v)
    r, F = shoot(x, "s0")
    if jac is None:
        fresh(x, "jac0")
    d = newton(F)
    jac_at_x = njac > 0
    ok = False
    tol = settle_atol + settle_tol * max(abs(r["vout"]), 0.05)
    xs = None       # the start of the verifying record run (the best estimate of the fixed point)
    est = None      # a posteriori distance of xs from the fixed point, per node
    while True:
        dist = float(np.max(np.abs(d)))
        tol = settle_atol + settle_tol * max(abs(r["vout"]), 0.05)
        hist.append((runs, float(x[names.index("vout")]), dist, names[int(np.argmax(np.abs(d)))]))
        if dist <= tol:
            # predicted settled: verified by one more run from the best estimate x + d (that run is also the
            # record).  Its own Newton step dv shows how good the prediction was: the chord iteration
            # contracts by rho = |dv| / |d|, so the distance of x + d from the fixed point is at most
            # |dv| / (1 - rho).  A Jacobian from another amplitude or a slow mode the finite differences
            # missed shows up as rho near or above 1 (an unstable fixed point as well); then Newton goes on
            # from x + d with a fresh Jacobian.
            xv = np.clip(x + d, lo_v, hi_v)
            try:
                rv, Fv = shoot(xv, f"v{runs}")
            except runner.SpiceError:
                break
            dv = newton(Fv)
            adv = float(np.max(np.abs(dv)))
            rho = adv / max(dist, VERIFY_FLOOR_V)
            tol = settle_atol + settle_tol * max(abs(rv["vout"]), 0.05)
            hist.append((runs, float(xv[names.index("vout")]), adv, names[int(np.argmax(np.abs(dv)))]))
            xs, r = xv, rv
            certified = adv <= VERIFY_FLOOR_V or rho < VERIFY_RHO_MAX
            est = np.abs(dv) / (1.0 - min(rho, VERIFY_RHO_MAX)) if adv > VERIFY_FLOOR_V else np.abs(dv)
            if certified and float(np.max(est)) <= tol:
                ok = True
                break
            if runs >= max_iter:
                break
            x, F, d = xv, Fv, dv
            jac_at_x = False
            if njac < max_jac:
                fresh(x, f"jac{runs}")
                jac_at_x = True
                d = newton(F)
            xs = None
            continue
        if runs >= max_iter:
            break
        # damped Newton step: the full step (at most SHOOT_MAX_STEP on any node); accepted when the
        # predicted distance at the new state has shrunk, else the Jacobian is renewed at x (once) and
        # the step shortened by 3 until it does
        lam = min(1.0, SHOOT_MAX_STEP / dist)
        accepted = False
        while runs < max_iter:
            xt = np.clip(x + lam * d, lo_v, hi_v)
            try:
                rt, Ft = shoot(xt, f"s{runs}")
            except runner.SpiceError:
                rt = None
            if rt is not None:
                dt = newton(Ft)
                if float(np.max(np.abs(dt))) < (1.0 - 0.3 * lam) * dist:
                    accepted = True
                    break
            if not jac_at_x and njac < max_jac:
                fresh(x, f"jac{runs}")
                jac_at_x = True
                d = newton(F)
                dist = float(np.max(np.abs(d)))
                lam = min(1.0, SHOOT_MAX_STEP / dist)
                continue
            lam /= 3.0
            if lam < 0.01:
                break
        if not accepted:
            break
        x, r, F, d = xt, rt, Ft, dt
        jac_at_x = False
        if lam < 1.0 and njac < max_jac and float(np.max(np.abs(d))) > 0.5 * dist:
            # a damped step that converged slowly: the Jacobian of the new state
            fresh(x, f"jac{runs}")
            jac_at_x = True
            d = newton(F)
    if xs is None:
        # not verified: the last run is the record, its predicted distance the error
        xs, est = x, np.abs(d)
    # the fixed point's stability: the spectral radius of the map's Jacobian (the last one used).  Newton
    # converges on an unstable fixed point as well (the knee of the transfer curve is bistable); a real
    # circuit never holds it, so it does not count as settled
    lam_max = float(np.max(np.abs(np.linalg.eigvals(jac["J"]))))
    if lam_max > 1.0 + LAMBDA_MARGIN:
        ok = False
    tangent = None
    if ok and want_tangent:
        # continuation: the state's derivative in ln A at the fixed point, -(J - I)^-1 dF/dlnA (one run at a
        # 2 % higher amplitude from the settled state, the same restart correction)
        da = 0.02
        try:
            rt = run_state(netlist, subckt, cond, amp * math.exp(da), freq, rl, cl, dict(zip(names, xs)),
                           rundir / "tangent", ncyc, 1, record_ppc)
            runs += 1
            dF = (np.array([rt["end"][n] for n in names]) - eps - xs) / da
            tangent = dict(zip(names, newton(dF).tolist()))
        except runner.SpiceError:
            tangent = None
    iv = names.index("vout")
    pin, vout = r["pin"], r["vout"]
    pce = vout ** 2 / rl / pin if pin > 0 else 0.0
    best = dict(zip(names, xs.tolist()))
    worst = int(np.argmax(est))
    res = Result(amp=amp, pin_w=pin, vout=vout, pce=pce, drift_v_per_s=r["slope"], settle_err_v=float(est[iv]),
                 settled=ok, extra={"ic_vout": float(xs[iv]), "history": hist, "runs": runs + njac * (len(names) + 1),
                                    "records": runs, "jacobians": njac, "settle_err_max_v": float(est[worst]),
                                    "settle_node": names[worst], "settle_tol_v": tol, "lambda_max": lam_max})
    ys = r["ys"]
    wave = {"t": r["t"], "rf": ys[0], "vout": ys[2]}
    for n, y in zip(r["names"], ys[3:]):
        wave[n.removeprefix("x1.")] = y
    wave["state"] = best
    wave["jac"] = jac
    wave["tangent"] = tangent
    return res, wave


def bench(netlist: Path, subckt: str, cell, cond: Cond, amp: float, freq: float, rl: float, cl: float,
          rundir: Path, vout_guess: float | None = None, **kw) -> Result:
    """Settled 200-cycle bench (see bench_wave), without the node waveforms."""
    return bench_wave(netlist, subckt, cell, cond, amp, freq, rl, cl, rundir, vout_guess, **kw)[0]


# ----------------------------------------------------------------- quasi-static start of the slow nodes

def _dc_deck(netlist: Path, subckt: str, cond: Cond, ic_chain: dict) -> str:
    """A DC operating point of the DUT with the RF port at 0 V and every chain node (vout, a_k, b_k)
    forced to its .ic value: the bias network (gates, reference, limiter) then sits at its quasi-static
    value for that output.  The DUT's subckt is repeated with the chain nodes as extra ports."""
    chain = [k.split(".", 1)[1] for k in ic_chain if k.startswith("x1.")]
    body = circuit.block_subckt(Path(netlist), name=subckt).body
    sub = f".subckt {subckt}_dcq rf vout vss {' '.join(chain)}\n{body}.ends {subckt}_dcq\n"
    opts = "reltol=1e-4 gmin=1e-15"
    if cond.seed is not None:
        opts += f" seed={cond.seed}"
    src = "\n".join(f"Vq_{n} q_{n} 0 {ic_chain['x1.' + n]:.6g}" for n in chain)
    return f"""* stagerect: quasi-static bias of the slow DUT nodes at a given output (rectbench.dc_ic)
.lib cornerMOShv.lib {cond.mos}
.lib cornerCAP.lib {cond.cap}
.lib cornerRES.lib {cond.res}
.include {netlist}
{sub}
.options {opts}
.temp {cond.temp}
Vrf rf 0 0
Vq_vout vout 0 {ic_chain['vout']:.6g}
{src}
X1 rf vout 0 {' '.join('q_' + n for n in chain)} {subckt}_dcq
.control
op
set numdgt=10
print all
.endc
.end
"""


def dc_ic(netlist: Path, subckt: str, cell, cond: Cond, vout: float, rundir: Path) -> dict:
    """.ic for every DUT node: the ladder proportional (node_ic), the other nodes of X1 from the DC
    operating point with the ladder forced there (see _dc_deck)."""
    ic = node_ic(cell, vout)
    try:
        log = runner.run_deck(_dc_deck(netlist, subckt, cond, ic), rundir, "dcq")
    except runner.SpiceError:
        return ic
    bases = set()
    # a node tied to another by an ideal source inside the block (the hand-analysis variants' Vx sources,
    # "VX2 b1 g2 0.75") is not a state of its own: the source fixes it from its other node
    tied = {n.lower() for n in cell.tied_nets()}
    for mm in re.finditer(r"^x1\.(\S+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M | re.I):
        n = mm.group(1).lower()
        if n in tied:
            continue
        kind, group = circuit.node_kind(n)
        if kind == "subnode_of_unnamed":
            # an R + C extracted net Magic named (a_17792_14834.t19): one of its subnodes stands for the net
            # (the others follow it through milliohms), so the net's slow state is not reset at a restart
            if group in bases:
                continue
            bases.add(group)
        elif kind != "node":
            # not a state node: device-internal nodes (x...), the dc deck's own sources, and the subnodes
            # of a renamed R + C net (net_t<k>, verify/pex_bench.py), whose net is a node of its own
            continue
        key = f"x1.{n}"
        if key not in ic:
            ic[key] = float(mm.group(2))
    return ic
