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
             extra_vecs="", pts_per_cycle=100, nodes=()):
    """One transient from .ic: the chain proportional to vout0, every other DUT node at its quasi-static
    value (dc_ic); ``nodes``: DUT nodes saved."""
    if nodes:
        extra_vecs = (extra_vecs + " " + " ".join(vec_name(n) for n in nodes)).strip()
    per = 1.0 / freq
    nsave = max(nmeas * 2, 2)
    # a start from .ic occasionally trips ngspice's timestep control at t=0:
    # retry with another integration method, then with a slightly moved .ic
    for attempt in range(len(OPTION_SETS)):
        v0 = vout0 * (1.0 - 0.02 * (attempt // 2))
        ic = dc_ic(netlist, subckt, stages, cond, v0, Path(rundir))
        deck = render(netlist, subckt, cond, amp, freq, rl, cl, ic, ncyc, min(nsave, ncyc),
                      "wave.txt", extra_vecs, pts_per_cycle=pts_per_cycle, attempt=attempt)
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
    return dict(pin=pin, vout=vout, slope=slope, t=t, ys=ys, ic=ic)


def vec_name(node: str) -> str:
    """ngspice vector of a node of the DUT instance X1 in the bench deck."""
    return f"v({node})" if node in ("rf", "vout") else f"v(x1.{node})"


def amp_guess(stages: int, pin_dbm: float, rl: float, pce: float = 0.5, drop: float = 0.2) -> float:
    """First amplitude guess for a target delivered Pin: A ~ Vout/(2N) + drop, Vout = sqrt(PCE Pin RL)."""
    return math.sqrt(pce * 1e-3 * 10 ** (pin_dbm / 10) * rl) / (2 * stages) + drop


def bench_wave(netlist: Path, subckt: str, stages: int, cond: Cond, amp: float, freq: float, rl: float,
               cl: float, rundir: Path, vout_guess: float | None = None, nodes=(), ncyc: int = 200,
               nmeas: int = 50, settle_tol: float = 0.005, probe_cyc: int = 200, max_iter: int = 8,
               trust_guess: bool = False, probe_ppc: int = 50, max_record: int = 4, record_ppc: int = 100,
               jump_tol: float = 0.02):
    """Settle Vout by a bracketed secant on its slope, then the recorded 200-cycle bench.

    Probes (``probe_cyc`` cycles at ``probe_ppc`` points per cycle, about a fifth of the cost of a
    recorded run) search the .ic output voltage whose output slope is zero; the recorded run
    (``ncyc`` cycles, 100 points per cycle) starts from that root and is accepted only if it meets the
    settling criterion |dVout/dt| * RL*CL <= settle_tol * Vout itself; otherwise its slope joins the
    secant and another recorded run follows (at most ``max_record``).  Once the slope has taken both
    signs the root is bracketed and a secant step outside the bracket is replaced by bisection.
    ``nodes``: DUT nodes whose waveforms are saved in the recorded runs.
    ``trust_guess``: the guess comes from a smooth extrapolation of settled neighbours, so the recorded
    run is tried first.
    Returns (Result, wave) with wave = {"t", "rf", "vout", node...} of the recorded run."""
    rundir = Path(rundir)
    nodes = list(nodes)
    args = (netlist, subckt, stages, cond, amp, freq, rl, cl)
    if vout_guess is None:
        # the ideal-pump guess, capped at 2.5 V: an .ic far above a shunt limiter's clamp dumps the
        # output within a few cycles into the dead (uncompensated) state, which then costs the
        # secant many runs; from below, the output only rises
        vout_guess = min(max(0.05, 2 * stages * (amp - 0.2)), 2.5)
    tau = rl * cl
    err = lambda r: abs(r["slope"]) * tau  # noqa: E731
    ok = lambda r: err(r) <= settle_tol * max(r["vout"], 0.05)  # noqa: E731
    hist = []
    final = None
    nrec = 0
    def record(x):
        nonlocal final, nrec
        r = run_once(*args, x, rundir / ("b" if nrec == 0 and trust_guess else f"b{nrec}"), ncyc, nmeas,
                     pts_per_cycle=record_ppc, nodes=nodes)
        nrec += 1
        final = (x, r)
        hist.append((x, r["slope"], r["vout"]))
        return r

    def probe(x):
        r = run_once(*args, x, rundir / f"p{len(hist)}", probe_cyc, min(nmeas, probe_cyc // 2), pts_per_cycle=probe_ppc,
                     nodes=nodes)
        hist.append((x, r["slope"], r["vout"]))
        return r

    def bracketed(xn, seq):
        pos = [x for x, f in seq if f > 0]
        neg = [x for x, f in seq if f < 0]
        if pos and neg:
            bl, bh = max(pos), min(neg)
            if bl < bh and not (bl < xn < bh):
                xn = 0.5 * (bl + bh)
        return xn

    def secant(seq):
        (xa, sa), (xb, sb) = seq[-2], seq[-1]
        xn = xb if sb == sa or xa == xb else xb - sb * (xb - xa) / (sb - sa)
        lo, hi = 0.5 * min(xa, xb), 2.0 * max(xa, xb) + 0.05
        return bracketed(min(max(xn, max(lo, 1e-3)), hi), seq)

    def finish():
        xn, rf = final
        pin, vout = rf["pin"], rf["vout"]
        pce = vout ** 2 / rl / pin if pin > 0 else 0.0
        res = Result(amp=amp, pin_w=pin, vout=vout, pce=pce, drift_v_per_s=rf["slope"], settle_err_v=err(rf),
                     settled=ok(rf) and not jumped(xn, rf), extra={"ic_vout": xn, "history": hist, "runs": len(hist),
                                            "records": nrec})
        ys = rf["ys"]
        wave = {"t": rf["t"], "rf": ys[0], "vout": ys[2]}
        wave.update(zip(nodes, ys[3:]))
        return res, wave

    def jumped(x, r):
        """The output left its .ic within the run (fast dynamics: a shunt limiter's clamp, or a collapse
        from above the clamp into the dead state): the .ic was not a point of the slow manifold."""
        return abs(r["vout"] - x) > jump_tol * max(x, 0.05)

    def fval(x, r):
        """Secant function of a run: the late-window output slope, or, when the output jumped within
        the run, the jump over the run's time (same sign convention: positive = the .ic is too low)."""
        if jumped(x, r):
            return (r["vout"] - x) / (r["t"][-1] - nmeas / freq / 2)
        return r["slope"]

    def step(x, r, seq):
        """Next .ic output voltage after run r from x.  A collapse (the output fell to less than half)
        means the start sat above a shunt limiter's clamp: 15 % lower (unless a bracket exists).  Else
        the bracketed secant (bisection inside a bracket) on fval of all runs, or a first step."""
        fs = [(a, b) for a, b in seq]
        if len(fs) >= 2 and fs[-1][0] != fs[-2][0]:
            return secant(fs)
        if r["vout"] < 0.5 * x:
            return 0.85 * x
        if jumped(x, r):
            return r["vout"]
        return max(1e-3, x + math.copysign(max((0.02 if trust_guess else 0.1) * x, 0.02), r["slope"]))

    seq = []      # (x, fval) of every run
    x = vout_guess
    r = record(x) if trust_guess else probe(x)
    seq.append((x, fval(x, r)))
    if not (trust_guess and ok(r) and not jumped(x, r)):
        # probe phase: the root to the tolerance
        for _ in range(max_iter):
            x = step(x, r, seq)
            r = probe(x)
            seq.append((x, fval(x, r)))
            if ok(r) and not jumped(x, r):
                break
        # recorded runs from the root estimate
        x = step(x, r, seq)
        while nrec < max_record:
            r = record(x)
            seq.append((x, fval(x, r)))
            if ok(r) and not jumped(x, r):
                break
            x = step(x, r, seq)
    return finish()


def bench(netlist: Path, subckt: str, stages: int, cond: Cond, amp: float, freq: float, rl: float, cl: float,
          rundir: Path, vout_guess: float | None = None, **kw) -> Result:
    """Settled 200-cycle bench (see bench_wave), without the node waveforms."""
    return bench_wave(netlist, subckt, stages, cond, amp, freq, rl, cl, rundir, vout_guess, **kw)[0]


# ----------------------------------------------------------------- quasi-static start of the slow nodes

def _dc_deck(netlist: Path, subckt: str, stages: int, cond: Cond, ic_chain: dict) -> str:
    """A DC operating point of the DUT with the RF port at 0 V and every chain node (vout, a_k, b_k)
    forced to its .ic value: the bias network (gates, reference, limiter) then sits at its quasi-static
    value for that output.  The DUT's subckt is repeated with the chain nodes as extra ports."""
    text = Path(netlist).read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(subckt)}\s+rf\s+vout\s+vss\b[^\n]*\n(.*?)^\.ends\b[^\n]*",
                  text, re.M | re.S | re.I)
    if not m:
        raise RuntimeError(f"{netlist}: subckt {subckt} not found")
    chain = [k.split(".", 1)[1] for k in ic_chain if k.startswith("x1.")]
    body = m.group(1)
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


def dc_ic(netlist: Path, subckt: str, stages: int, cond: Cond, vout: float, rundir: Path) -> dict:
    """.ic for every DUT node: chain nodes proportional (node_ic), the other nodes of X1 from the DC
    operating point with the chain forced there (see _dc_deck)."""
    ic = node_ic(stages, vout)
    try:
        log = runner.run_deck(_dc_deck(netlist, subckt, stages, cond, ic), rundir, "dcq")
    except runner.SpiceError:
        return ic
    for mm in re.finditer(r"^x1\.(\S+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M | re.I):
        n = mm.group(1).lower()
        if n.startswith(("q_", "vq_")) or "#" in n or "." in n:
            continue
        key = f"x1.{n}"
        if key not in ic:
            ic[key] = float(mm.group(2))
    return ic
