"""Layout planted faults (issue 4, deliverable 4): the sign-off checks must catch them.

Each fault is planted by verify/plant_fault.py on a COPY of the generated tag layout under
build/layout_faults/ (never committed); the unfaulted layout is checked by the same script first:
(a) short_tracks: a Metal3 bridge (or Metal4 jumper) between the a1 and b1 tracks (adjacent stage nodes,
    the source and drain of MM2) -> verify/lvs.sh exits 1 with "netlists do not match", the
    extracted layout netlist has one net fewer and a 32 um main PMOS with drain == source;
    unfaulted: MATCH.
(d) open_track: a 1 um gap cut through the Metal3 track of the gate net g4 (the Vx of the middle main PMOS,
    between its aux network and its gate) -> verify/lvs.sh exits 1 with "netlists do not match" and the
    extracted layout netlist has one net more (g4 fell apart); unfaulted: MATCH.  (A chain node such as a3
    is not opened by one cut: its TopMetal1 strap runs beside the track, so the fault is planted where the
    track is the net's only path.)
(b) mim_space: MIM #2 moved to 0.40 um from MIM #1 -> verify/drc.sh exits 1 and reports MIM.b;
    unfaulted: 0 violations.
(c) ring_removed: the n-tap ring of NWell #3 deleted -> verify/guardring.py exits 1 with a FAIL
    line naming exactly that well's box; unfaulted: every well ok.
Generates the tag layout and CDL with target/release/stagerect into build/layout_faults/base (never reuses
a GDS left in build/ by an earlier run).  Needs $PDK_ROOT, KLayout (with its Python module in $PYTHON_EXE or
python3).  A missing tool fails the test.  About 1 min on 2 cores.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
BUILD = REPO / "build"
OUT = BUILD / "layout_faults"
TAG = OUT / "base"
TOP = "tag_rect"
PY = os.environ.get("PYTHON_EXE", "python3")
ENV = dict(os.environ, PDK="ihp-sg13g2")


def run(cmd, **kw):
    return subprocess.run([str(c) for c in cmd], cwd=REPO, env=ENV, capture_output=True, text=True, **kw)


@pytest.fixture(scope="module")
def layout():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    gds, cdl = TAG / "tag.gds", TAG / "tag.cdl"
    binp = REPO / "target" / "release" / "stagerect"
    assert binp.exists(), "target/release/stagerect not built (make setup)"
    for sub in ("netlist", "gds"):
        r = run([binp, sub, "variants/tag.toml", "-o", TAG])
        assert r.returncode == 0, r.stdout + r.stderr
    OUT.mkdir(parents=True, exist_ok=True)
    return gds, cdl


def plant(src, name, mode, *args):
    dst = OUT / name
    r = run([PY, "verify/plant_fault.py", src, dst, mode, *args])
    assert r.returncode == 0, r.stdout + r.stderr
    return dst, r.stdout


def subckt_lines(cdl: Path, top: str):
    """Device lines of one .subckt (continuations joined) and its ports."""
    lines, ports, inside = [], [], False
    for raw in cdl.read_text().splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:]
            continue
        low = s.lower()
        if low.startswith(".subckt"):
            inside = s.split()[1] == top
            if inside:
                ports = s.split()[2:]
            continue
        if low.startswith(".ends"):
            inside = False
            continue
        if inside:
            lines.append(s)
    return ports, lines


def track_index(cdl: Path, nets):
    """The generator's track order (crates/stagerect/src/layout/mod.rs): ports, then nets by first
    use over the MOS rows (d g s b), then cap/res terminals; kept if a port or >= 2 terminals."""
    ports, lines = subckt_lines(cdl, TOP)
    order, count = list(ports), {}
    mos = [l.split() for l in lines if l[0] in "Mm"]
    other = [l.split() for l in lines if l[0] in "CcRr"]
    for t in [f[1:5] for f in mos] + [f[1:3] for f in other]:
        for n in t:
            count[n] = count.get(n, 0) + 1
            if n not in order:
                order.append(n)
    tracks = [n for n in order if n in ports or count.get(n, 0) >= 2]
    return [tracks.index(n) for n in nets]


def extracted(run_dir: Path):
    """(number of nets, MOS tuples (d, g, s, b, model, W)) of the kit LVS's extracted netlist."""
    cir = next(run_dir.glob("*_extracted.cir"))
    _, lines = subckt_lines(cir, TOP)
    nets, mos = set(), []
    for l in lines:
        f = l.split()
        if f[0][0] in "Mm":
            w = re.search(r"\bW=([0-9.e+-]+)u", l)
            mos.append((*f[1:6], float(w.group(1)) if w else None))
            nets.update(f[1:5])
        elif f[0][0] in "CcRrDd":
            nets.update(f[1:3])
    return len(nets), mos


def test_short_adjacent_stage_nodes_fails_lvs(layout):
    gds, cdl = layout
    ia, ib = track_index(cdl, ["a1", "b1"])
    # adjacent stage nodes (a1, b1: source and drain of MM2); their tracks need not be neighbours
    # (plant_fault bridges neighbours on Metal3, others with a Metal4 jumper)
    assert ia != ib
    ok = run(["verify/lvs.sh", gds, cdl, TOP, OUT / "lvs_clean"])
    assert ok.returncode == 0 and "MATCH" in ok.stdout, ok.stdout + ok.stderr
    bad_gds, msg = plant(gds, "short_a1_b1.gds", "short_tracks", ia, ib)
    bad = run(["verify/lvs.sh", bad_gds, cdl, TOP, OUT / "lvs_short"])
    print(msg, bad.stdout, bad.stderr, file=sys.stderr)
    assert bad.returncode == 1, bad.stdout + bad.stderr
    assert "netlists do not match" in bad.stdout + bad.stderr
    n_ok, mos_ok = extracted(OUT / "lvs_clean")
    n_bad, mos_bad = extracted(OUT / "lvs_short")
    assert n_bad == n_ok - 1, (n_ok, n_bad)  # exactly two nets merged into one

    def shorted_main(mos):
        return [m for m in mos if m[4] == "sg13_hv_pmos" and m[5] and m[5] >= 32 and m[0] == m[2]]
    assert not shorted_main(mos_ok)
    assert len(shorted_main(mos_bad)) == 1  # MM2: drain b1 == source a1


def test_open_gate_net_fails_lvs(layout):
    gds, cdl = layout
    (ig,) = track_index(cdl, ["g4"])
    ok = run(["verify/lvs.sh", gds, cdl, TOP, OUT / "lvs_clean_open"])
    assert ok.returncode == 0 and "MATCH" in ok.stdout, ok.stdout + ok.stderr
    bad_gds, msg = plant(gds, "open_g4.gds", "open_track", ig)
    bad = run(["verify/lvs.sh", bad_gds, cdl, TOP, OUT / "lvs_open"])
    print(msg, bad.stdout, bad.stderr, file=sys.stderr)
    assert bad.returncode == 1, bad.stdout + bad.stderr
    assert "netlists do not match" in bad.stdout + bad.stderr
    n_ok, _ = extracted(OUT / "lvs_clean_open")
    n_bad, _ = extracted(OUT / "lvs_open")
    assert n_bad == n_ok + 1, (n_ok, n_bad)  # exactly one net split into two


def test_mim_spacing_cut_fails_drc(layout):
    gds, _ = layout
    bad_gds, msg = plant(gds, "mim_space.gds", "mim_space", "2", "0.40")
    # two DRC runs at once (2 cores)
    procs = [subprocess.Popen(["verify/drc.sh", str(g), TOP, str(OUT / d)], cwd=REPO, env=ENV,
                              stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
             for g, d in ((gds, "drc_clean"), (bad_gds, "drc_mim"))]
    # no wall-clock limit: each DRC run is bounded by the deck's fixed rule list on a fixed layout
    (ok_out, ok_err), (bad_out, bad_err) = [p.communicate() for p in procs]
    assert procs[0].returncode == 0 and " 0 violation(s)" in ok_out, ok_out + ok_err
    print(msg, bad_out, bad_err, file=sys.stderr)
    assert procs[1].returncode == 1, bad_out + bad_err
    counts = dict((m.group(1), int(m.group(2))) for m in re.finditer(r"^\s+(\S+)\s+(\d+)$", bad_out, re.M))
    assert counts.get("MIM.b", 0) >= 1, counts  # the MIM space rule names the cut
    assert set(counts) <= {"MIM.b", "MIM.c"}, counts  # plus the bottom-plate enclosure of the moved MIM


def test_ring_removed_fails_guardring(layout):
    gds, _ = layout
    ok = run([PY, "verify/guardring.py", gds, TOP])
    assert ok.returncode == 0 and " 0 failing" in ok.stdout, ok.stdout + ok.stderr
    assert "FAIL" not in ok.stdout
    bad_gds, msg = plant(gds, "ring_removed.gds", "ring_removed", "3")
    box = re.search(r"box ([0-9.,-]+\.\.[0-9.,-]+) um", msg).group(1)
    bad = run([PY, "verify/guardring.py", bad_gds, TOP])
    print(msg, bad.stdout, file=sys.stderr)
    assert bad.returncode == 1, bad.stdout + bad.stderr
    fails = [l for l in bad.stdout.splitlines() if l.startswith("guardring FAIL")]
    assert fails and all("NWell #3 at" in l and ("box " + box) in l for l in fails), (box, fails)
    assert " 1 failing" in bad.stdout
