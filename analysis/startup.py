"""Cold-start bench of a rectifier: all nodes at 0 V, RF amplitude ramped, Vout(t) recorded.

The compensated state of the aux-mode chain is self-biased from vout (its reference and
diode stacks draw from vout), so a dead state (vout ~ 0, uncompensated gates) may also be
stable. This bench starts from exactly that state (``uic``, every node 0 V) and reports
whether and how fast Vout rises.

The 10 pF bench capacitor with 1 MOhm takes tens of microseconds (1e4+ RF cycles) to charge;
a start-up run therefore uses a smaller output capacitor by default (``cl``): the question is
whether the chain leaves the dead state, not the final settling time. Use ``cl=10e-12`` and a
long ``tstop`` for the real time.

    python -m analysis.startup [--amp 0.35] [--mos mos_tt] [--temp 27] [--variant variants/tag.toml]
"""
from __future__ import annotations

import argparse
import json
import sys
from dataclasses import dataclass, asdict
from pathlib import Path

import numpy as np

from . import circuit, runner
from .rectbench import Cond

BENCH = runner.REPO / "benches" / "rect_startup.cir"


@dataclass
class Startup:
    amp: float
    cond: str
    cl: float
    tstop: float
    vout_end: float          # mean Vout over the last 5 % of the run
    slope_end: float         # dVout/dt over the last 20 % of the run (V/s)
    t_half: float | None     # first time Vout reaches half of vout_end (s), None if never
    ref_end: dict            # final values of the extra nodes (e.g. vbn)
    started: bool            # vout_end above ``v_start``

    def to_dict(self):
        return asdict(self)


def render(netlist: Path, subckt: str, cond: Cond, amp: float, freq: float, rl: float, cl: float,
           tramp: float, tstop: float, out: str, extra: str = "", pts_per_cycle: int = 40) -> str:
    per = 1.0 / freq
    return BENCH.read_text().format(
        variant=subckt, mos=cond.mos, cap=cond.cap, res=cond.res, temp=cond.temp, amp=f"{amp:.6g}",
        freq=f"{freq:.6g}", netlist=str(netlist), options="method=gear reltol=1e-3", subckt=subckt,
        rl=f"{rl:.6g}", cl=f"{cl:.6g}", tramp=f"{tramp:.6g}", tstep=f"{per / pts_per_cycle:.4g}",
        tstop=f"{tstop:.6g}", tmax=f"{per / pts_per_cycle:.4g}", out=out, extra=extra)


def startup(netlist: Path, subckt: str, cond: Cond, amp: float, rundir: Path, freq: float = 920e6,
            rl: float = 1e6, cl: float = 1e-12, tramp: float = 0.2e-6, tstop: float = 3e-6,
            extra_nodes=("vbn",), v_start: float = 0.3) -> Startup:
    """Run the cold-start bench; ``extra_nodes`` are block-internal nodes (read as v(x1.<node>))."""
    extra = " ".join(f"v(x1.{n})" for n in extra_nodes)
    deck = render(Path(netlist).resolve(), subckt, cond, amp, freq, rl, cl, tramp, tstop, "wave.txt", extra)
    runner.run_deck(deck, rundir, "startup")  # bounded by the transient's stop time and step count, not seconds
    t, ys, names = runner.read_wrdata(Path(rundir) / "wave.txt")
    vo = ys[0]
    tail = t >= 0.95 * t[-1]
    vend = float(np.mean(vo[tail]))
    w = t >= 0.8 * t[-1]
    slope = float(np.polyfit(t[w], vo[w], 1)[0]) if np.count_nonzero(w) > 2 else 0.0
    above = np.nonzero(vo >= 0.5 * vend)[0] if vend > 0 else []
    t_half = float(t[above[0]]) if len(above) and vend > 0.05 else None
    ref = {n: float(np.mean(y[tail])) for n, y in zip(extra_nodes, ys[1:])}
    return Startup(amp=amp, cond=cond.tag, cl=cl, tstop=tstop, vout_end=vend, slope_end=slope, t_half=t_half,
                   ref_end=ref, started=vend >= v_start)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m analysis.startup", description=__doc__.splitlines()[0])
    ap.add_argument("--variant", default=str(runner.REPO / "variants" / "tag.toml"))
    ap.add_argument("--amp", type=float, action="append")
    ap.add_argument("--mos", default="mos_tt")
    ap.add_argument("--temp", type=float, default=27.0)
    ap.add_argument("--cl", type=float, default=1e-12)
    ap.add_argument("--tstop", type=float, default=3e-6)
    a = ap.parse_args(argv)
    out = runner.BUILD / "startup"
    nl = runner.netlist(Path(a.variant), out / "netlist")
    rect = circuit.of_netlist(nl).rect.name      # <name>_rect, as the netlister named it
    cond = Cond(mos=a.mos, temp=a.temp)
    amps = a.amp or [0.35]
    jobs = [(f"A={x:g}", (lambda x=x: startup(nl, rect, cond, x, out / f"{cond.tag}_a{x:g}",
                                              cl=a.cl, tstop=a.tstop))) for x in amps]
    res = runner.pool(jobs, "startup")
    for r in res:
        print(json.dumps(r.to_dict()))
    return 0 if all(r.started for r in res) else 1


if __name__ == "__main__":
    sys.exit(main())
