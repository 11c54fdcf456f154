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
from dataclasses import dataclass, field, asdict
from pathlib import Path

import numpy as np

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


def node_ic(stages: int, vout: float) -> dict:
    """Chain nodes placed proportionally: b_k at k/N*Vout, a_k (DC) at (k-0.5)/N*Vout."""
    ic = {"vout": vout}
    for k in range(1, stages + 1):
        ic[f"x1.a{k}"] = (k - 0.5) / stages * vout
        if k < stages:
            ic[f"x1.b{k}"] = k / stages * vout
    return ic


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
        ic=" ".join(f"v({k})={v:.6g}" for k, v in ic.items()),
        tstep=f"{per / pts_per_cycle:.4g}", tstop=f"{ncyc * per:.6g}", tsave=f"{(ncyc - nsave) * per:.6g}",
        tmax=f"{per / pts_per_cycle:.4g}", ncyc=ncyc, out=out, extra=extra_vecs,
    )


def _window_mean(t, y, t0, t1):
    m = (t >= t0) & (t <= t1)
    return np.trapezoid(y[m], t[m]) / (t[m][-1] - t[m][0])


def run_once(netlist, subckt, stages, cond, amp, freq, rl, cl, vout0, rundir, ncyc, nmeas,
             extra_vecs=""):
    per = 1.0 / freq
    nsave = max(nmeas * 2, 2)
    # a start from .ic occasionally trips ngspice's timestep control at t=0:
    # retry with another integration method, then with a slightly moved .ic
    for attempt in range(len(OPTION_SETS)):
        v0 = vout0 * (1.0 - 0.02 * (attempt // 2))
        deck = render(netlist, subckt, cond, amp, freq, rl, cl, node_ic(stages, v0), ncyc, min(nsave, ncyc),
                      "wave.txt", extra_vecs, attempt=attempt)
        try:
            runner.run_deck(deck, rundir, "bench")
            break
        except runner.SpiceError:
            if attempt == len(OPTION_SETS) - 1:
                raise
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
    extras = {}
    return dict(pin=pin, vout=vout, slope=slope, t=t, ys=ys, extras=extras)


def vec_name(node: str) -> str:
    """ngspice vector of a node of the DUT instance X1 in the bench deck."""
    return f"v({node})" if node in ("rf", "vout") else f"v(x1.{node})"


def amp_guess(stages: int, pin_dbm: float, rl: float, pce: float = 0.5, drop: float = 0.2) -> float:
    """First amplitude guess for a target delivered Pin: A ~ Vout/(2N) + drop, Vout = sqrt(PCE Pin RL)."""
    return math.sqrt(pce * 1e-3 * 10 ** (pin_dbm / 10) * rl) / (2 * stages) + drop


def bench_wave(netlist: Path, subckt: str, stages: int, cond: Cond, amp: float, freq: float, rl: float,
               cl: float, rundir: Path, vout_guess: float | None = None, nodes=(), ncyc: int = 200,
               nmeas: int = 50, settle_tol: float = 0.005, probe_cyc: int = 80, max_iter: int = 8,
               trust_guess: bool = False):
    """Settle Vout by a secant on its slope, then the recorded 200-cycle bench.

    ``nodes``: DUT nodes whose waveforms are saved in the recorded runs.
    ``trust_guess``: the guess comes from a smooth extrapolation of settled neighbours, so the recorded
    run is tried first; it is kept only if it meets the settling criterion, else it is the first
    secant point and the usual probes follow.
    Returns (Result, wave) with wave = {"t", "rf", "vout", node...} of the recorded run."""
    rundir = Path(rundir)
    extra = " ".join(vec_name(n) for n in nodes)
    args = (netlist, subckt, stages, cond, amp, freq, rl, cl)
    if vout_guess is None:
        vout_guess = max(0.05, 2 * stages * (amp - 0.2))
    tau = rl * cl
    ok = lambda r, e: e <= settle_tol * max(r["vout"], 0.05)  # noqa: E731
    x0 = vout_guess
    hist = []
    final = None
    if trust_guess:
        r0 = run_once(*args, x0, rundir / "b", ncyc, nmeas, extra_vecs=extra)
        final = (x0, r0, abs(r0["slope"]) * tau)
        hist.append((x0, r0["slope"], r0["vout"]))
    if final is None or not ok(final[1], final[2]):
        if final is None:
            r0 = run_once(*args, x0, rundir / "p0", probe_cyc, 40)
            hist.append((x0, r0["slope"], r0["vout"]))
        # second probe: move toward where the slope points
        x1 = max(1e-3, x0 + math.copysign(max((0.02 if trust_guess else 0.1) * x0, 0.02), r0["slope"]))
        r1 = run_once(*args, x1, rundir / "p1", probe_cyc, 40)
        hist.append((x1, r1["slope"], r1["vout"]))
        pts = [(x0, r0["slope"]), (x1, r1["slope"])]
        for it in range(max_iter):
            (xa, sa), (xb, sb) = pts[-2], pts[-1]
            xn = xb if sb == sa else xb - sb * (xb - xa) / (sb - sa)
            # keep the step sane
            lo, hi = 0.5 * min(xa, xb), 2.0 * max(xa, xb) + 0.05
            xn = min(max(xn, max(lo, 1e-3)), hi)
            rf = run_once(*args, xn, rundir / f"b{it}", ncyc, nmeas, extra_vecs=extra)
            final = (xn, rf, abs(rf["slope"]) * tau)
            hist.append((xn, rf["slope"], rf["vout"]))
            if ok(rf, final[2]):
                break
            pts.append((xn, rf["slope"]))
    xn, rf, err = final
    pin, vout = rf["pin"], rf["vout"]
    pce = vout ** 2 / rl / pin if pin > 0 else 0.0
    res = Result(amp=amp, pin_w=pin, vout=vout, pce=pce, drift_v_per_s=rf["slope"], settle_err_v=err,
                 settled=ok(rf, err), extra={"ic_vout": xn, "history": hist, "runs": len(hist)})
    ys = rf["ys"]
    wave = {"t": rf["t"], "rf": ys[0], "vout": ys[2]}
    wave.update(zip(nodes, ys[3:]))
    return res, wave


def bench(netlist: Path, subckt: str, stages: int, cond: Cond, amp: float, freq: float, rl: float, cl: float,
          rundir: Path, vout_guess: float | None = None, **kw) -> Result:
    """Settled 200-cycle bench (see bench_wave), without the node waveforms."""
    return bench_wave(netlist, subckt, stages, cond, amp, freq, rl, cl, rundir, vout_guess, **kw)[0]
