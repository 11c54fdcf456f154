"""Rail monitor (brown-out detector) benches: thresholds, hysteresis, Iq, PG at 0.7 V, start-up.

The cell is the ``<name>_mon`` subckt written by our netlister (``stagerect netlist``)
from the variant's [monitor] table (variants/tag.toml); the benches are ngspice control-script templates (benches/monitor_ramp.cir,
benches/monitor_startup.cir) filled with str.format and run through
analysis.runner (one ngspice thread per process, a job pool).

Definitions (spec/monitor.toml):
  vth_rise  rail at which PG crosses half the rail on a slow rising ramp
  vth_fall  same on the slow falling ramp;  hyst = vth_rise - vth_fall
  iq        rail current at 1.2 V (both ramp directions reported, the PG switching transient left out; the ramp is slow,
            so the capacitive part is far below 1 nA)
  pg_0v7    PG at a 0.7 V rail, on the rising and the falling ramp (the larger is reported)
  startup   max PG/rail while the rail is below vth_fall, ramps 1 us / 100 us / 10 ms to 3.3 V
Usage: python -m analysis.monitor [--quick] [--mc N] [--startup]
"""
from __future__ import annotations

import argparse
import json
from dataclasses import dataclass, asdict, field
from pathlib import Path

import numpy as np

from . import circuit, runner

BENCHES = runner.REPO / "benches"
VARIANT = runner.REPO / "variants" / "tag.toml"
RAMP = BENCHES / "monitor_ramp.cir"
STARTUP = BENCHES / "monitor_startup.cir"
OUT = runner.BUILD / "monitor"

# rhigh: 1360 ohm/sq on weff = w - 0.04 um (w = 0.5 um): ~2.96 kOhm per um of length
RHIGH_OHM_PER_UM = 1360.0 / 0.46
# Iq: samples closer than this to a PG transition are not quiescent (analyse_ramp)
SWITCH_GUARD = 20e-6


def sizes(variant: Path = VARIANT, overrides: dict | None = None) -> dict:
    """The [monitor] table of the variant with dotted ``monitor.*`` overrides applied (for the record): the
    validated parameters the netlister states in the manifest (``params["monitor"]``), not the file."""
    t = runner.variant_manifest(Path(variant), overrides).params.get("monitor")
    if t is None:
        raise ValueError(f"{variant}: no [monitor] table")
    return dict(t)


def cell(rundir: Path, variant: Path = VARIANT, overrides: dict | None = None,
         cellsrc: Path | None = None) -> tuple[str, str]:
    """Netlist the variant with our netlister into ``rundir``; return (file name, subckt name).

    The monitor subckt ``<name>_mon vdd pg vss`` comes from crates/stagerect/src/netlist/monitor.rs,
    the single source of the circuit; ``overrides`` are dotted keys (``monitor.r2_l_um``) passed as --set.
    ``cellsrc`` instead names a netlist that already holds the subckt (the Magic extraction of the
    layout, verify/pex.sh): it is copied into ``rundir`` and its ports must be ``vdd pg vss`` in that order."""
    if cellsrc is not None:
        return extracted_cell(rundir, Path(cellsrc))
    path = runner.netlist(Path(variant), Path(rundir), overrides)
    mon = circuit.of_netlist(path).mon
    if mon is None:
        raise RuntimeError(f"{path}: no monitor cell in its manifest (does the variant have a [monitor] table?)")
    sub = circuit.block_subckt(path, ports=("vdd", "pg", "vss"), name=mon.name)
    if [p.lower() for p in sub.ports] != ["vdd", "pg", "vss"]:
        raise RuntimeError(f"{path}: subckt {sub.name} has ports {' '.join(sub.ports)}, expected vdd pg vss")
    return path.name, sub.name


def extracted_cell(rundir: Path, src: Path) -> tuple[str, str]:
    """Copy an extracted monitor netlist into ``rundir``; return (file name, subckt name).

    Magic writes ``.subckt <top> <ports...>`` with the ports in label order; the benches call the cell as
    ``X1 vdd pg 0 <sub>``, so a wrapper subckt ``<top>_bench vdd pg vss`` maps the ports by name."""
    text = src.read_text()
    subs = circuit.subckts(text)
    if not subs:
        raise RuntimeError(f"{src}: no .subckt")
    top = next(iter(subs.values()))     # the first .subckt of the file, as Magic writes the extracted cell
    sub, ports = top.name, top.ports
    low = [p.lower() for p in ports]
    for need in ("vdd", "pg", "vss"):
        if need not in low:
            raise RuntimeError(f"{src}: subckt {sub} has no port {need} (ports: {' '.join(ports)})")
    conn = " ".join({"vdd": "vdd", "pg": "pg", "vss": "vss"}.get(p, f"nc_{p}") for p in low)
    wrap = f"\n.subckt {sub}_bench vdd pg vss\nXc {conn} {sub}\n.ends {sub}_bench\n"
    name = src.name
    (Path(rundir) / name).write_text(text + wrap)
    return name, f"{sub}_bench"


def divider_for(vr: float, vrise: float = 1.2, vfall: float = 1.09, r_total_ohm: float = 50e6):
    """Divider lengths (rt, ra, rs in um) for a reference vr: rising vr*(rt+ra)/ra = vrise,
    falling vr*(rt+ra+rs)/(ra+rs) = vfall, rt+ra+rs = r_total (PG-high state)."""
    a = vrise / vr - 1.0   # rt/ra
    b = vfall / vr - 1.0   # rt/(ra+rs)
    rt = r_total_ohm / (1.0 + 1.0 / b)
    ra = rt / a
    rs = rt / b - ra
    k = RHIGH_OHM_PER_UM
    return rt / k, ra / k, rs / k


# the figures the benches read at come from spec/monitor.toml (tests/test_spec_consistency.py)
def _spec():
    from . import spec as specmod
    d = specmod.load("monitor")
    return d["meta"], {r["id"]: r for r in d["row"]}


_META, _ROW = _spec()
IQ_RAIL_V = _ROW["iq"]["rail_v"]
PG_RAIL_V = _ROW["pg_low_0v7"]["rail_v"]
MISMATCH_RES = _META["mismatch_res"]
MISMATCH_CAP = _META["mismatch_cap"]


@dataclass
class Cond:
    mos: str = "mos_tt"
    res: str = "res_typ"
    temp: float = 27.0
    seed: int = 1

    @property
    def cap(self) -> str:
        return MISMATCH_CAP if "mismatch" in self.mos else "cap_typ"

    @property
    def corner(self) -> str:
        """The process corner without the mismatch suffix (mos_ss_mismatch -> mos_ss)."""
        return self.mos.removesuffix("_mismatch")

    @property
    def mismatch(self) -> bool:
        return self.mos.endswith("_mismatch")

    @property
    def tag(self) -> str:
        return f"{self.mos.replace('mos_', '')}_{self.res.replace('res_', '')}_{self.temp:g}C_s{self.seed}"


def _crossings(t, y, level):
    """Times where y - level changes sign (linear interpolation); returns list of (t, direction)."""
    d = y - level
    out = []
    for i in np.nonzero(np.sign(d[:-1]) != np.sign(d[1:]))[0]:
        f = d[i] / (d[i] - d[i + 1])
        out.append((t[i] + f * (t[i + 1] - t[i]), 1 if d[i + 1] > d[i] else -1))
    return out


def analyse_ramp(t, vdd, pg, idd, vmid=IQ_RAIL_V, v07=PG_RAIL_V):
    """Measure a ramp up / ramp down record (vdd rises, holds, falls)."""
    ipk = int(np.argmax(vdd))
    up = slice(0, ipk + 1)
    dn = slice(ipk, len(t))
    res = {}
    frac = pg / np.maximum(vdd, 1e-3)
    # rising threshold: last upward crossing of pg = vdd/2 on the rising part (above 0.3 V rail)
    mask_up = vdd[up] > 0.3
    tu, fu, vu = t[up][mask_up], frac[up][mask_up], vdd[up][mask_up]
    xs = [c for c in _crossings(tu, fu, 0.5) if c[1] > 0]
    res["vth_rise"] = float(np.interp(xs[-1][0], tu, vu)) if xs else float("nan")
    td, fd, vd = t[dn], frac[dn], vdd[dn]
    xs = [c for c in _crossings(td, fd, 0.5) if c[1] < 0]
    res["vth_fall"] = float(np.interp(xs[0][0], td, vd)) if xs else float("nan")
    res["hyst"] = res["vth_rise"] - res["vth_fall"]

    def at(part, v, keep=None):
        tv, vv = t[part], vdd[part]
        k = np.ones_like(tv, bool) if keep is None else keep[part]
        order = np.argsort(vv[k])
        return lambda y: float(np.interp(v, vv[k][order], y[part][k][order]))
    # quiescent current: leave out the PG switching transient (crowbar current of the inverters and the
    # load charge, ~2 us): no sample within SWITCH_GUARD of a PG crossing of rail/2
    quiet = np.ones_like(t, bool)
    for tc, _ in _crossings(t, frac, 0.5):
        quiet &= np.abs(t - tc) > SWITCH_GUARD
    res["iq_up_1v2"] = -at(up, vmid, quiet)(idd)
    res["iq_dn_1v2"] = -at(dn, vmid, quiet)(idd) if vdd[dn].min() <= vmid else float("nan")
    res["iq"] = max(res["iq_up_1v2"], res["iq_dn_1v2"] if np.isfinite(res["iq_dn_1v2"]) else 0)
    res["pg_0v7_up"] = at(up, v07)(pg)
    res["pg_0v7_dn"] = at(dn, v07)(pg) if vdd[dn].min() <= v07 else float("nan")
    res["pg_0v7"] = np.nanmax([res["pg_0v7_up"], res["pg_0v7_dn"]])
    res["pg_0v7"] = float(res["pg_0v7"])
    return res


def run_ramp(cond: Cond, overrides: dict | None = None, tr=10e-3, th=1e-3, vhi=1.6, vlo=0.6,
             root: Path = OUT, cellsrc: Path | None = None) -> dict:
    rd = Path(root) / "ramp" / cond.tag
    rd.mkdir(parents=True, exist_ok=True)
    cellfile, sub = cell(rd, VARIANT, overrides, cellsrc)

    def deck(tmax):
        return RAMP.read_text().format(
            mos=cond.mos, res=cond.res, cap=cond.cap, temp=cond.temp, seed=cond.seed, cell=cellfile, sub=sub,
            vhi=vhi, vlo=vlo, tr=tr, th=th, t2=tr + th, t3=2 * tr + th, tstep=tr / 2000, tmax=tmax, out="ramp.txt")
    # tmax: the slow ramp otherwise takes steps too long to turn at the PG edge; a few mismatch draws still stop
    # there with "Timestep too small" (node n1): those are run again with a 10x shorter maximum step
    retried = False
    try:
        runner.run_deck(deck(tr / 4000), rd, "ramp")
    except runner.SpiceError as e:
        if "Timestep too small" not in str(e):
            raise
        retried = True
        runner.run_deck(deck(tr / 40000), rd, "ramp")
    t, (vdd, pg, idd), _ = runner.read_wrdata(rd / "ramp.txt")
    r = analyse_ramp(t, vdd, pg, idd)
    r.update(asdict(cond))
    r["retried"] = retried
    return r


def run_startup(cond: Cond, overrides: dict | None, tr: float, vfall: float, vhi=3.3,
                root: Path = OUT, cellsrc: Path | None = None) -> dict:
    rd = Path(root) / "startup" / f"{cond.tag}_tr{tr:g}"
    rd.mkdir(parents=True, exist_ok=True)
    cellfile, sub = cell(rd, VARIANT, overrides, cellsrc)
    th = max(tr, 2e-3)  # vr settles over ~1 ms (R2 body RC); hold 2 ms after the ramp
    deck = STARTUP.read_text().format(
        mos=cond.mos, res=cond.res, cap=cond.cap, temp=cond.temp, seed=cond.seed, cell=cellfile, sub=sub,
        vhi=vhi, tr=tr, th=th, t2=tr + th, tstep=(tr + th) / 4000, tmax=min(tr / 20, th / 200), out="startup.txt")
    runner.run_deck(deck, rd, "startup")
    t, (vdd, pg, idd), _ = runner.read_wrdata(rd / "startup.txt")
    below = vdd < vfall
    frac = pg[below] / np.maximum(vdd[below], 0.05)
    # ignore the first few mV of the ramp where PG/rail is ill-defined
    sel = vdd[below] > 0.1
    r = {"tr": tr, "vfall": vfall, "max_pg_frac_below_fall": float(frac[sel].max()) if sel.any() else 0.0,
         "max_pg_below_fall": float(pg[below].max()) if below.any() else 0.0,
         "pg_final": float(pg[-1]), "vdd_final": float(vdd[-1])}
    r.update(asdict(cond))
    return r


def sweep(conds, overrides: dict | None = None, workers=None, label="monitor"):
    jobs = [(c.tag, (lambda c=c: run_ramp(c, overrides))) for c in conds]
    return runner.pool(jobs, label, workers=workers)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corners", default="mos_tt,mos_ss,mos_ff,mos_sf,mos_fs")
    ap.add_argument("--temps", default="-40,27,125")
    ap.add_argument("--mc", type=int, default=0, help="mismatch seeds at tt 27 C")
    ap.add_argument("--startup", action="store_true")
    ap.add_argument("--workers", type=int, default=None)
    ap.add_argument("--set", action="append", default=[], metavar="monitor.KEY=VALUE",
                    help="override a [monitor] size of the variant (passed to stagerect netlist --set)")
    ap.add_argument("--out", default=str(OUT / "results.json"))
    a = ap.parse_args(argv)
    over = dict(kv.split("=", 1) for kv in a.set)
    over = {k: float(v) if "." in v or "e" in v else int(v) for k, v in over.items()}
    conds = [Cond(m, "res_typ", float(t)) for m in a.corners.split(",") for t in a.temps.split(",")]
    conds += [Cond("mos_tt_mismatch", "res_typ_mismatch", 27.0, s) for s in range(1, a.mc + 1)]
    res = {"variant": str(VARIANT.relative_to(runner.REPO)), "sizes": sizes(VARIANT, over),
           "ramp": sweep(conds, over, a.workers)}
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    Path(a.out).write_text(json.dumps(res, indent=1))
    if a.startup:
        jobs = []
        for r in res["ramp"]:
            if r["seed"] != 1 or "mismatch" in r["mos"]:
                continue
            c = Cond(r["mos"], r["res"], r["temp"], r["seed"])
            for tr in (1e-6, 1e-4, 1e-2):
                jobs.append((f"{c.tag}_tr{tr:g}", (lambda c=c, tr=tr, vf=r["vth_fall"]: run_startup(c, over, tr, vf))))
        res["startup"] = runner.pool(jobs, "startup", workers=a.workers)
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    Path(a.out).write_text(json.dumps(res, indent=1))
    print(table(res))


def table(res) -> str:
    lines = ["| condition | vth_rise V | vth_fall V | hyst mV | Iq@1.2 up/dn nA | PG@0.7 mV |", "|---|---|---|---|---|---|"]
    for r in res["ramp"]:
        cond = f"{r['mos']} {r['res']} {r['temp']:g} C" + (f" seed {r['seed']}" if "mismatch" in r["mos"] else "")
        lines.append(f"| {cond} | {r['vth_rise']:.4f} | {r['vth_fall']:.4f} | {1e3 * r['hyst']:.1f} | "
                     f"{1e9 * r['iq_up_1v2']:.1f} / {1e9 * r['iq_dn_1v2']:.1f} | {1e3 * r['pg_0v7']:.2f} |")
    for s in res.get("startup", []):
        lines.append(f"startup {s['mos']} {s['temp']:g} C tr={s['tr']:g}: max PG/rail below vth_fall "
                     f"{s['max_pg_frac_below_fall']:.3g}, final PG {s['pg_final']:.3f} V")
    return "\n".join(lines)


if __name__ == "__main__":
    main()
