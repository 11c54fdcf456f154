"""Extraction completeness of the tag layout (issue 4): Magic C and R + C extraction + the n-well junctions.

On the layout generated here from variants/tag.toml into build/test_pex/layout (never a GDS left in build/
by an earlier run):
verify/pex.sh (C), verify/wells.py, verify/pex_wells.py, verify/pex_bench.py --no-bench, then checks
- one kit ddnwpsub_pex junction per NWell polygon, on the bulk net of the PMOS fingers in that well;
  the main-chain wells land on chain nodes (a1..a5, b1..b4, vout) after renaming;
- the junction model subckt follows the top subckt (the gate and the benches read the first subckt
  with ports rf vout vss); the DC ties of floating nodes stand outside it, in the bench part (the extracted
  block's subckt stays the extracted circuit: no element that is not in the layout);
- every cap_cmim whose MINUS (Metal5 bottom plate) is not vss has extracted C to vss;
- ngspice reads the renamed netlist and finds a non-singular operating point.
The checks take about 15 s; the R + C extraction about 1 min and the bench point (three benches side by
side) 3-6 min. Needs $PDK_ROOT, KLayout, Magic, ngspice.
"""
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO / "verify"))
import pex_bench  # noqa: E402

OUT = REPO / "build" / "test_pex"
TAG = OUT / "layout"
ENV = dict(os.environ, PDK="ihp-sg13g2")
PY = sys.executable


def run(cmd, **kw):
    p = subprocess.run([str(c) for c in cmd], cwd=REPO, env=ENV, capture_output=True, text=True, **kw)
    assert p.returncode == 0, f"{cmd[0]} failed ({p.returncode}):\n{p.stdout[-2000:]}\n{p.stderr[-2000:]}"
    return p.stdout


@pytest.fixture(scope="module")
def pex():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    gds, spice = TAG / "tag.gds", TAG / "tag.spice"
    b = REPO / "target/release/stagerect"
    run([b, "netlist", "variants/tag.toml", "-o", TAG])
    run([b, "gds", "variants/tag.toml", "-o", TAG])
    OUT.mkdir(parents=True, exist_ok=True)
    raw = OUT / "tag_rect_pex_c.spice"
    run(["verify/pex.sh", gds, "tag_rect", raw, "c"])
    run(["klayout", "-b", "-r", "verify/wells.py", "-rd", f"gds={gds}", "-rd", "top=tag_rect",
         "-rd", f"out={OUT / 'wells.json'}"])
    wl = OUT / "tag_rect_pex_c_wells.spice"
    run([PY, "verify/pex_wells.py", "--wells", OUT / "wells.json", "--ext", OUT / "magic_c/tag_rect.ext",
         "--spice", raw, "--out", wl])
    run([PY, "verify/pex_bench.py", "--no-bench", "--schematic", spice, "--raw", wl, "--out", OUT,
         "--json", OUT / "inv.json"])
    return {"wells": json.loads((OUT / "wells.json").read_text())["wells"],
            "named": OUT / "tag_rect_pex_named_c_wells.spice", "inv": json.loads((OUT / "inv.json").read_text())}


@pytest.fixture(scope="module")
def pex_rc(pex):
    """R + C extraction of the same layout (verify/pex.sh rc: Magic extresist), the n-well junctions, the
    reduction of make pex-tag (pex_rmerge --series, 0.05 Ohm merge threshold): the netlist as the gate uses it."""
    gds = TAG / "tag.gds"
    raw = OUT / "tag_rect_pex.spice"
    run(["verify/pex.sh", gds, "tag_rect", raw, "rc"])
    full = OUT / "tag_rect_pex_wells_full.spice"
    run([PY, "verify/pex_wells.py", "--wells", OUT / "wells.json", "--ext", OUT / "magic_rc/tag_rect.ext",
         "--spice", raw, "--out", full])
    red = OUT / "tag_rect_pex_wells.spice"
    run([PY, "verify/pex_rmerge.py", "--series", "--in", full, "--out", red])
    return red


def test_one_junction_per_well_on_its_net(pex):
    text = pex["named"].read_text()
    top = pex_bench.top_body(text)
    x = [l.split() for l in top.splitlines() if l.startswith("Xnwsub")]
    assert len(x) == len(pex["wells"]) >= 20
    assert all(f[2] == "vss" and f[3] == "ddnwpsub_pex" for f in x)
    nets = {f[1] for f in x}
    chain = {f"a{k}" for k in range(1, 6)} | {f"b{k}" for k in range(1, 5)} | {"vout"}
    # every main-chain PMOS drain (bulk) node carries a junction
    assert chain - {"a1"} <= nets, sorted(nets)
    # area and perimeter written as given by wells.py
    ab = sorted(float(re.search(r"ab=([0-9.e+-]+)p", " ".join(f)).group(1)) for f in x)
    assert ab == pytest.approx(sorted(w["area_um2"] for w in pex["wells"]), rel=1e-5)


def test_model_after_top_subckt_and_ties_outside(pex):
    text = pex["named"].read_text()
    subs = re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)
    assert subs[0] == "tag_rect" and "ddnwpsub_pex" in subs[1:]
    top = pex_bench.top_body(text)
    assert "Rfloat" not in top, "a bench tie inside the extracted block's subckt"
    # the kit's '*+ikp' comment lines inside continued .model cards do not swallow the card
    lines = pex_bench.lines_of(text)
    edge = next(l for l in lines if l.startswith(".model dsubedge0_mod"))
    assert "bv=13.54" in edge and "xti=2.112" in edge


def test_cmim_bottom_plate_has_c_to_vss(pex):
    plates = pex_bench.cap_bottom_plates(pex["named"])
    assert len(plates) >= 10
    off = [p for p in plates if p[1] != "vss"]
    assert off and all(c > 1e-15 for _, _, c in off), off


def test_ngspice_operating_point(pex):
    from analysis import runner
    # through the project's runner: kit .spiceinit + one thread, a slot among at most nproc ngspice runs
    log = runner.run_deck(f"""* extracted tag_rect + junctions: operating point
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include {pex['named']}
X1 rf vout 0 tag_rect
Vrf rf 0 0
Rl vout 0 1meg
Iin 0 vout 2u
.control
op
print v(vout) v(x1.a3)
.endc
.end
""", OUT / "op", "op")
    assert "singular" not in log.lower(), log[-2000:]
    v = float(re.search(r"v\(vout\)\s*=\s*([-0-9.e+]+)", log).group(1))
    assert 1.0 < v < 2.5, log[-1500:]


# PCE of the R + C + junction netlist against the schematic's at the bench point below: measured 0.58 on
# 2026-12-16 at A = 0.40 V with the Vout-only settle (schematic 58.7 %, R + C + junctions 34.3 %); with every
# node settled and verified (issue 12) at the spec's ci_point A = 0.55 V: see reports/tag_pex_point.json (the
# extracted netlists take less power at the same amplitude and sit below the limiter's knee, so their PCE is
# the higher). The guard sits far below, so a layout change that adds series resistance in the RF path (a
# single via back in a pumped node's path, a narrowed rf feed) fails CI. The spec rows after extraction:
# make report-layout GATE=1.
RC_PCE_FLOOR = 0.5
POINT = REPO / "reports" / "tag_pex_point.json"


def current_netlists(pex_rc):
    """Row name of reports/tag_pex_point.json -> the netlist this test run extracted and renamed."""
    run([PY, "verify/pex_bench.py", "--no-bench", "--schematic", TAG / "tag.spice", "--raw", pex_rc, "--out", OUT])
    return {"schematic tag.spice": TAG / "tag.spice",
            "extracted tag_rect_pex_c_wells.spice": OUT / "tag_rect_pex_named_c_wells.spice",
            "extracted tag_rect_pex_wells.spice": OUT / "tag_rect_pex_named_wells.spice"}


def test_post_layout_bench_point(pex, pex_rc):
    """The post-layout point (spec ci_point: tt 27 C, A = 0.55 V) on the schematic, the extracted C + junction
    and the R + C + junction netlists: a heavy run (make pex-point, every node settled and verified; the R + C
    netlist alone takes about 20 min on 2 cores) committed as reports/tag_pex_point.json.  Here: its stamps
    hold (the netlists this run extracts and the bench code are the ones it simulated), every row settled, and
    each row's record run again from its stored state gives the stored Vout and Pin (the short form).
    C + junctions: PCE at least 90 % of the schematic's, a guard against gross parasitic capacitance. R + C +
    junctions: PCE at least RC_PCE_FLOOR of the schematic's, a guard against resistance in the RF path."""
    from analysis import checktag as ct
    from analysis import rectbench as rb
    d = json.loads(POINT.read_text())
    assert d["code"] == ct.code_hash(), "reports/tag_pex_point.json is stale (bench code): make pex-point"
    nets = current_netlists(pex_rc)
    rows = d["rows"]
    assert [r["name"] for r in rows] == list(nets), [r["name"] for r in rows]
    for r in rows:
        assert r["netlist_hash"] == ct.netlist_hash(nets[r["name"]]), \
            f"reports/tag_pex_point.json is stale ({r['name']}): make pex-point"
    sch, ext, rc = rows
    assert sch["settled"] and ext["settled"] and rc["settled"], rows
    assert rc["seeded_from"] == ext["name"]
    assert ext["pce"] >= 0.9 * sch["pce"], (sch, ext)
    assert 0.5 * sch["vout"] < ext["vout"] <= sch["vout"] * 1.02, (sch, ext)
    assert rc["pce"] >= RC_PCE_FLOOR * sch["pce"], (sch, rc)
    # the short form: the record of each row from its stored state, side by side
    from analysis import runner
    blk = ct.make_block(REPO / "variants" / "tag.toml", TAG / "tag.spice", {}, OUT / "short")
    cond = rb.Cond(mos=d["corner"], temp=d["temp_c"])

    def again(r):
        return lambda: rb.run_state(nets[r["name"]], blk.subckt, cond, d["amp_v"], d["freq_hz"], d["rl_ohm"],
                                    d["cl_f"], r["state"], OUT / "short" / r["netlist"].removesuffix(".spice"),
                                    d["ncyc"], d["nmeas"], d["record_ppc"])
    res = runner.pool([(r["name"], again(r)) for r in rows], "pex point short")
    for r, w in zip(rows, res):
        pin_dbm = 10 * math.log10(w["pin"] / 1e-3)
        print(f"{r['name']:40s} Vout {r['vout']:.4f} / {w['vout']:.4f} V  Pin {r['pin_dbm']:.2f} / {pin_dbm:.2f} dBm")
        assert abs(w["vout"] - r["vout"]) <= 1e-3 + 5e-3 * r["vout"], (r["name"], r["vout"], w["vout"])
        assert abs(pin_dbm - r["pin_dbm"]) <= 0.1, (r["name"], r["pin_dbm"], pin_dbm)
