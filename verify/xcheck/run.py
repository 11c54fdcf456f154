"""Wrapper of the cross-check decks in verify/xcheck/: substitutes their parameters, runs ngspice (or
KLayout) and reads the numbers they print.  It measures nothing itself: every figure is computed by the
deck (ngspice meas/vecmax/let, or the KLayout script).  It imports nothing from analysis/ (the gate's
harness); it shares with it only the generated netlist and the kit.

  python verify/xcheck/run.py rect --netlist N --amp A --state S.json [--mos mos_tt] [--temp 27] [--ncyc 300]
  python verify/xcheck/run.py mon --netlist N [--mos mos_tt] [--temp 27]
  python verify/xcheck/run.py area --gds G --top T
"""
from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPO = HERE.parent.parent
FREQ = 920e6
# the slow nodes whose convergence the rectifier deck prints (every node of the tag block but the
# output, which is a figure of its own)
TAG_NODES = ("a1 b1 a2 b2 a3 b3 a4 b4 a5 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 vbn pb rs su l1 l2 l3 l4 l5 lg").split()


def kit() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2"


def run_ngspice(deck: str, rundir: Path, name: str = "xcheck") -> str:
    """Run a deck in its own folder (the kit's .spiceinit, one thread); return stdout."""
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    init = (kit() / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (rundir / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    (rundir / f"{name}.cir").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    p = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=rundir, env=env, capture_output=True, text=True)
    (rundir / f"{name}.log").write_text(p.stdout + "\n" + p.stderr)
    if p.returncode != 0:
        raise RuntimeError(f"ngspice failed in {rundir} (rc {p.returncode}): {p.stderr[-800:]}")
    return p.stdout


def fill(template: Path, **par) -> str:
    text = template.read_text()
    for k, v in par.items():
        text = text.replace(f"@{k.upper()}@", str(v))
    left = re.findall(r"@[A-Z]+@", text.split("\n.lib", 1)[1])
    if left:
        raise ValueError(f"{template.name}: parameters not given: {sorted(set(left))}")
    return text


def numbers(out: str, tag: str = "XC"):
    """The deck's printed figures: {(copy, name): value} from lines 'XC <copy> <name> <value>'."""
    d = {}
    for m in re.finditer(rf"^{tag} (\S+) (\S+) (\S+)\s*$", out, re.M):
        try:
            d[(m.group(1), m.group(2))] = float(m.group(3))
        except ValueError:
            d[(m.group(1), m.group(2))] = m.group(3)
    return d


def rect(netlist: Path, subckt: str, mos: str, temp: float, amp: float, state: dict, rundir: Path,
         ncyc: int = 300, ppc: int = 100, delta: float = 0.0, nodes=TAG_NODES) -> dict:
    """Run verify/xcheck/rect.cir: copies started at state +delta (a) and -delta (b) [V, every node].
    ``state``: node -> V at phase 0 (keys 'vout' and 'x1.<node>' or '<node>').  Returns
    {"a": {figure: value}, "b": {...}, "nodes": {node: (a, b)}, "mean": {figure: (a+b)/2}}."""
    per = 1.0 / FREQ
    ic = []
    for c, sgn in (("a", 1.0), ("b", -1.0)):
        for k, v in state.items():
            n = k.removeprefix("x1.")
            name = f"out{c}" if n == "vout" else f"x{c}.{n}"
            ic.append(f"v({name})={v + sgn * delta:.9g}")
    deck = fill(HERE / "rect.cir", netlist=Path(netlist).resolve(), subckt=subckt, mos=mos, temp=f"{temp:g}",
                amp=f"{amp:.9g}", ncyc=ncyc, tstep=f"{per / ppc:.6g}", tstart=f"{(ncyc - 50) * per:.12g}",
                tstop=f"{ncyc * per:.12g}", ic=" ".join(ic), nodes=" ".join(nodes))
    out = run_ngspice(deck, rundir, "rect")
    xc = numbers(out, "XC")
    xn = numbers(out, "XN")
    res = {c: {k[1]: v for k, v in xc.items() if k[0] == c} for c in ("a", "b")}
    res["nodes"] = {n: (xn.get((n, "a")), xn.get((n, "b"))) for n in nodes}
    res["mean"] = {f: 0.5 * (res["a"][f] + res["b"][f]) for f in res["a"]}
    return res


def mon(netlist: Path, subckt: str, mos: str, temp: float, rundir: Path, tr: float = 3.0, vhi: float = 1.6,
        vlo: float = 0.6, viq: float = 1.2, vpg: float = 0.7) -> dict:
    """Run verify/xcheck/monitor.cir (triangular ramp 0 -> vhi -> vlo, tr each way); {figure: value}."""
    deck = fill(HERE / "monitor.cir", netlist=Path(netlist).resolve(), subckt=subckt, mos=mos, temp=f"{temp:g}",
                vhi=vhi, vlo=vlo, tr=f"{tr:g}", t2=f"{2 * tr:g}", tstep=f"{tr / 2000:g}", tmax=f"{tr / 4000:g}",
                viq=viq, vpg=vpg)
    out = run_ngspice(deck, rundir, "monitor")
    return {k[1]: v for k, v in numbers(out, "XC").items() if k[0] == "m"}


def area(gds: Path, top: str) -> dict:
    """Run verify/xcheck/area.py in KLayout; {"w_um", "h_um", "mm2"}."""
    p = subprocess.run(["klayout", "-b", "-r", str(HERE / "area.py"), "-rd", f"gds={gds}", "-rd", f"top={top}"],
                       capture_output=True, text=True)
    m = re.search(r"^XC area (\S+) (\S+) (\S+) (\S+)\s*$", p.stdout, re.M)
    if not m:
        raise RuntimeError(f"verify/xcheck/area.py: no area line: {p.stdout[-400:]} {p.stderr[-400:]}")
    return {"w_um": float(m.group(2)), "h_um": float(m.group(3)), "mm2": float(m.group(4))}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="what", required=True)
    r = sub.add_parser("rect")
    r.add_argument("--netlist", required=True)
    r.add_argument("--subckt", default="tag_rect")
    r.add_argument("--mos", default="mos_tt")
    r.add_argument("--temp", type=float, default=27.0)
    r.add_argument("--amp", type=float, required=True)
    r.add_argument("--state", required=True, help="JSON: node -> V (the start state)")
    r.add_argument("--ncyc", type=int, default=300)
    r.add_argument("--ppc", type=int, default=100)
    r.add_argument("--delta", type=float, default=0.0)
    r.add_argument("--out", default=str(REPO / "build" / "xcheck" / "manual"))
    m = sub.add_parser("mon")
    m.add_argument("--netlist", required=True)
    m.add_argument("--subckt", default="tag_mon")
    m.add_argument("--mos", default="mos_tt")
    m.add_argument("--temp", type=float, default=27.0)
    m.add_argument("--out", default=str(REPO / "build" / "xcheck" / "manual_mon"))
    g = sub.add_parser("area")
    g.add_argument("--gds", required=True)
    g.add_argument("--top", required=True)
    a = ap.parse_args(argv)
    if a.what == "mon":
        print(json.dumps(mon(Path(a.netlist), a.subckt, a.mos, a.temp, Path(a.out)), indent=1))
    if a.what == "area":
        print(json.dumps(area(Path(a.gds), a.top), indent=1))
    if a.what == "rect":
        res = rect(Path(a.netlist), a.subckt, a.mos, a.temp, a.amp, json.loads(Path(a.state).read_text()),
                   Path(a.out), a.ncyc, a.ppc, a.delta)
        print(json.dumps(res, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
