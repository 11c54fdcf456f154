"""The judging parts of the layout sign-off checks, each on a case just past its limit (must fail) and
one just inside (must pass), without the kit's DRC/LVS engines:

- DRC: verify/drc_count.py on tests/cases/drc_one_violation.rdb.xml (one item) and drc_clean.rdb.xml (none),
  in the format the kit's run_drc.py writes; unreadable databases exit 2; verify/drc.sh wired to it
  (a stub run_drc.py under a temporary $PDK_ROOT drops a case database into the run directory).
- LVS: verify/lvs_outcome.py on excerpts of real run_lvs.py logs (tests/cases/lvs_*.log: match,
  mismatch, a run cut off before its summary); the LAST "| Outcome |" row decides; verify/lvs.sh wired to
  it through a stub run_lvs.py.
- Guard ring: verify/guardring.py on GDS written by tests/cases/gds_guardring.py (complete ring with a
  4.90 um contact gap passes; ring missing, ring broken, 5.10 um contact gap fail; the limit is 5.0 um).
- Area: verify/area.py with the limit of spec/tag.toml row `area`, on GDS written by
  tests/cases/gds_area.py 0.001 mm2 over and under it, in both calling forms (klayout -b -r, $PYTHON_EXE).
- Off-grid: verify/offgrid.py on GDS written by tests/cases/gds_offgrid.py (a placement 1 nm off the 5 nm
  grid fails, on grid passes).
- PNG: verify/png_stale.py warns (exit 1, "WARNING") on a stale 1x1 PNG, not on a fresh one.

GDS files are written under build/layout_checks/ (never committed).  Needs klayout and $PYTHON_EXE
(Python with the klayout module); a missing tool fails the test.  A few seconds in all.
"""
import hashlib
import os
import re
import shutil
import struct
import subprocess
import sys
import tomllib
import zlib
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"
OUT = REPO / "build" / "layout_checks"
PY = os.environ.get("PYTHON_EXE", "")
ENV = dict(os.environ, PDK="ihp-sg13g2")


def run(cmd, env=None):
    # no wall-clock limit: each check runs once over a fixed small input
    return subprocess.run([str(c) for c in cmd], cwd=REPO, env=env or ENV, capture_output=True, text=True)


def out(r):
    return r.stdout + r.stderr


def area_limit():
    """The `area` row of spec/tag.toml: (limit in mm2)."""
    spec = tomllib.loads((REPO / "spec" / "tag.toml").read_text())
    row = [r for r in spec["row"] if r["id"] == "area"]
    assert len(row) == 1, "spec/tag.toml: no single row `area`"
    row = row[0]
    assert row["op"] == "<=" and row["unit"] == "mm2", row
    return float(row["limit"])


@pytest.fixture(scope="module")
def gds():
    """The case GDS files, written by the committed case scripts."""
    assert PY, "PYTHON_EXE is not set (Python with the klayout module)"
    assert shutil.which("klayout"), "klayout not found"
    OUT.mkdir(parents=True, exist_ok=True)
    for cmd in (["tests/cases/gds_guardring.py", OUT], ["tests/cases/gds_area.py", OUT, repr(area_limit())],
                ["tests/cases/gds_offgrid.py", OUT]):
        r = run([PY] + cmd)
        assert r.returncode == 0, out(r)
    return OUT


# ------------------------------------------------------------------------------------------ DRC

def drc_count(*dbs, top="drc_probe"):
    return run([sys.executable, "verify/drc_count.py", top, *dbs])


def test_drc_one_violation_fails():
    r = drc_count(CASES / "drc_one_violation.rdb.xml")
    assert r.returncode == 1, out(r)
    assert re.search(r"^  M1\.a +1$", r.stdout, re.M), out(r)
    assert "drc drc_probe: 1 violation(s) in 1 rule(s), 1 database(s)" in r.stdout


def test_drc_clean_passes():
    r = drc_count(CASES / "drc_clean.rdb.xml")
    assert r.returncode == 0, out(r)
    assert r.stdout == "drc drc_probe: 0 violation(s) in 0 rule(s), 1 database(s)\n"


def test_drc_counts_over_several_databases():
    r = drc_count(CASES / "drc_clean.rdb.xml", CASES / "drc_one_violation.rdb.xml", CASES / "drc_one_violation.rdb.xml")
    assert r.returncode == 1, out(r)
    assert re.search(r"^  M1\.a +2$", r.stdout, re.M), out(r)
    assert "2 violation(s) in 1 rule(s), 3 database(s)" in r.stdout


def test_drc_unreadable_database_is_a_tool_failure(tmp_path):
    assert drc_count().returncode == 2  # no database given
    assert drc_count(tmp_path / "missing.lyrdb").returncode == 2
    text = (CASES / "drc_one_violation.rdb.xml").read_text()
    cut = tmp_path / "cut.lyrdb"
    cut.write_text(text[:len(text) // 2])  # a database cut off while written
    other = tmp_path / "other.lyrdb"
    other.write_text("<?xml version='1.0'?>\n<lvs-database/>\n")  # XML, but no report database
    for db in (cut, other):
        r = drc_count(db)
        assert r.returncode == 2, (db.name, out(r))
    # a clean database next to an unreadable one does not pass either
    assert drc_count(CASES / "drc_clean.rdb.xml", cut).returncode == 2


def stub_kit(tmp_path, which, body):
    """A temporary $PDK_ROOT whose kit script (drc/run_drc.py or lvs/run_lvs.py) is `body`."""
    d = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / which
    d.mkdir(parents=True)
    (d / f"run_{which}.py").write_text(body)
    return dict(ENV, PDK_ROOT=str(tmp_path / "pdk"), PYTHON_EXE=sys.executable)


STUB_DRC = """import shutil, sys, os
a = dict(x.split("=", 1) for x in sys.argv[1:] if x.startswith("--") and "=" in x)
src = os.environ.get("STUB_LYRDB")
if src:
    shutil.copy(src, os.path.join(a["--run_dir"], "stub_full.lyrdb"))
"""


@pytest.mark.parametrize("case, rc, line", [
    ("drc_one_violation.rdb.xml", 1, "drc stub: 1 violation(s) in 1 rule(s), 1 database(s)"),
    ("drc_clean.rdb.xml", 0, "drc stub: 0 violation(s) in 0 rule(s), 1 database(s)"),
    (None, 2, "drc: no result database"),
])
def test_drc_sh_judges_through_drc_count(tmp_path, case, rc, line):
    env = stub_kit(tmp_path, "drc", STUB_DRC)
    if case:
        env["STUB_LYRDB"] = str(CASES / case)
    r = run(["verify/drc.sh", "x.gds", "stub", tmp_path / "run"], env=env)
    assert r.returncode == rc, out(r)
    assert line in out(r)


# ------------------------------------------------------------------------------------------ LVS

def lvs(log, *top):
    return run([sys.executable, "verify/lvs_outcome.py", log, *top])


def test_lvs_mismatch_fails():
    r = lvs(CASES / "lvs_mismatch.log")
    assert r.returncode == 1, out(r)
    assert "lvs lvs_probe: NO MATCH: Comparison mode: FAIL (netlists do not match)." in r.stderr
    assert r.stdout == ""


def test_lvs_match_passes():
    r = lvs(CASES / "lvs_match.log", "lvs_probe")
    assert r.returncode == 0, out(r)
    assert r.stdout == "lvs lvs_probe: MATCH (Comparison mode: PASS (netlists match).)\n"
    assert "NO MATCH" not in out(r)


def test_lvs_no_outcome_line_fails(tmp_path):
    r = lvs(CASES / "lvs_no_outcome.log")
    assert r.returncode == 1, out(r)
    assert "NO MATCH: no outcome line" in r.stderr
    # the kit's "Congratulations" and the Status row are not the verdict: only the Outcome row is
    text = (CASES / "lvs_match.log").read_text()
    cut = tmp_path / "no_outcome_row.log"
    cut.write_text("".join(l for l in text.splitlines(True) if "| Outcome " not in l))
    assert "Congratulations! Netlists match." in cut.read_text()
    r = lvs(cut)
    assert r.returncode == 1 and "NO MATCH: no outcome line" in r.stderr, out(r)
    r = lvs(tmp_path / "missing.log", "t")
    assert r.returncode == 1 and "NO MATCH" in r.stderr, out(r)


@pytest.mark.parametrize("first, last, rc", [("lvs_match.log", "lvs_mismatch.log", 1),
                                             ("lvs_mismatch.log", "lvs_match.log", 0)])
def test_lvs_last_outcome_row_decides(tmp_path, first, last, rc):
    log = tmp_path / "two_runs.log"
    log.write_text((CASES / first).read_text() + (CASES / last).read_text())
    r = lvs(log)
    assert r.returncode == rc, out(r)


@pytest.mark.parametrize("other", [
    "Comparison mode: completed (no explicit PASS/FAIL signature found).",
    "Comparison mode: outcome unknown (layout log not found).",
    "NET_ONLY mode: extracted netlist generated from layout only.",
])
def test_lvs_other_kit_outcomes_fail(tmp_path, other):
    """The other outcomes run_lvs.py can write are no match either."""
    text = (CASES / "lvs_match.log").read_text()
    log = tmp_path / "other.log"
    log.write_text(text.replace("Comparison mode: PASS (netlists match).", other))
    r = lvs(log)
    assert r.returncode == 1, out(r)
    assert f"NO MATCH: {other}" in r.stderr


STUB_LVS = """import os, sys
sys.stdout.write(open(os.environ["STUB_LOG"]).read())
"""


@pytest.mark.parametrize("case, rc, stream, line", [
    ("lvs_mismatch.log", 1, "stderr", "lvs stub: NO MATCH: Comparison mode: FAIL (netlists do not match)."),
    ("lvs_no_outcome.log", 1, "stderr", "lvs stub: NO MATCH: no outcome line"),
    ("lvs_match.log", 0, "stdout", "lvs stub: MATCH (Comparison mode: PASS (netlists match).)"),
])
def test_lvs_sh_judges_through_lvs_outcome(tmp_path, case, rc, stream, line):
    env = stub_kit(tmp_path, "lvs", STUB_LVS)
    env["STUB_LOG"] = str(CASES / case)
    r = run(["verify/lvs.sh", "x.gds", "x.cdl", "stub", tmp_path / "run"], env=env)
    assert r.returncode == rc, out(r)
    assert line in getattr(r, stream), out(r)


# ------------------------------------------------------------------------------------ guard ring

@pytest.mark.parametrize("case, why", [
    ("ring_missing", "no n-tap"),
    ("ring_open", "no closed n-tap ring"),
    ("ring_contgap", "ring uncontacted over more than 5.0 um"),
])
def test_guardring_fails(gds, case, why):
    r = run([PY, "verify/guardring.py", gds / f"{case}.gds"])
    assert r.returncode == 1, out(r)
    assert "guardring FAIL" in r.stdout and why in r.stdout, out(r)
    assert "1 well(s), 1 failing" in r.stdout


def test_guardring_complete_ring_passes(gds):
    for cmd in ([PY, "verify/guardring.py", gds / "ring_ok.gds", "ring_case"],
                ["klayout", "-b", "-r", "verify/guardring.py", "-rd", f"gds={gds / 'ring_ok.gds'}",
                 "-rd", "top=ring_case"]):
        r = run(cmd)
        assert r.returncode == 0, out(r)
        assert "guardring ok" in r.stdout and "1 well(s), 0 failing" in r.stdout, out(r)
        assert "FAIL" not in out(r)


# ------------------------------------------------------------------------------------------ area

# the line analysis/checktag.py and verify/report_layout.py read
AREA_LINE = re.compile(r"area (\S+): ([0-9.]+) x ([0-9.]+) um = ([0-9.]+) mm2")


def area_cmds(path, limit):
    return {"python": [PY, "verify/area.py", path, "area_case", limit],
            "klayout": ["klayout", "-b", "-r", "verify/area.py", "-rd", f"gds={path}", "-rd", f"limit={limit}"]}


@pytest.mark.parametrize("form", ["python", "klayout"])
def test_area_over_limit_fails(gds, form):
    lim = area_limit()
    r = run(area_cmds(gds / "area_over.gds", repr(lim))[form])
    assert r.returncode == 1, out(r)
    m = AREA_LINE.search(r.stdout)
    assert m and abs(float(m.group(4)) - (lim + 0.001)) < 1e-9, out(r)
    assert f"> {lim:g} mm2: FAIL (margin -0.00100 mm2)" in r.stdout, out(r)


@pytest.mark.parametrize("form", ["python", "klayout"])
def test_area_under_limit_passes(gds, form):
    lim = area_limit()
    r = run(area_cmds(gds / "area_under.gds", repr(lim))[form])
    assert r.returncode == 0, out(r)
    m = AREA_LINE.search(r.stdout)
    assert m and abs(float(m.group(4)) - (lim - 0.001)) < 1e-9, out(r)
    assert f"<= {lim:g} mm2: PASS (margin 0.00100 mm2)" in r.stdout, out(r)


def test_area_at_limit_passes_and_no_limit_judges_nothing(gds):
    # the spec row is "<=": a bbox exactly at the limit passes
    r = run([PY, "verify/area.py", gds / "area_over.gds", "", repr(area_limit() + 0.001)])
    assert r.returncode == 0 and "PASS" in r.stdout, out(r)
    # without a limit: the area line only, as before (the form the reports parse), exit 0 even over 0.09
    r = run(["klayout", "-b", "-r", "verify/area.py", "-rd", f"gds={gds / 'area_over.gds'}", "-rd", "top=area_case"])
    assert r.returncode == 0, out(r)
    assert AREA_LINE.fullmatch(r.stdout.strip()), out(r)
    assert "PASS" not in r.stdout and "FAIL" not in r.stdout


# -------------------------------------------------------------------------------------- off-grid

def test_offgrid_one_nm_off_fails(gds):
    r = run([PY, "verify/offgrid.py", gds / "grid_off.gds"])
    assert r.returncode == 1, out(r)
    assert "offgrid grid_case: 1 of 2 shape(s) off the 5 nm grid" in r.stdout, out(r)
    assert re.search(r"8/0 +1 off-grid shape\(s\), e.g. \(3\.001, 0\.000\)", r.stdout), out(r)


def test_offgrid_on_grid_passes(gds):
    for cmd in ([PY, "verify/offgrid.py", gds / "grid_on.gds"],
                ["klayout", "-b", "-r", "verify/offgrid.py", "-rd", f"gds={gds / 'grid_on.gds'}", "-rd", "top=grid_case"]):
        r = run(cmd)
        assert r.returncode == 0, out(r)
        assert "offgrid grid_case: 0 of 2 shape(s) off the 5 nm grid" in r.stdout, out(r)


# ------------------------------------------------------------------------------------------- PNG

def png_1x1(path, text=None):
    """A 1x1 grey PNG, with a tEXt chunk after IHDR as verify/png.py writes it."""
    def chunk(kind, data):
        return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data))
    body = chunk(b"IHDR", struct.pack(">IIBBBBB", 1, 1, 8, 0, 0, 0, 0))
    for k, v in (text or {}).items():
        body += chunk(b"tEXt", k.encode() + b"\0" + v.encode())
    body += chunk(b"IDAT", zlib.compress(b"\x00\x80")) + chunk(b"IEND", b"")
    path.write_bytes(b"\x89PNG\r\n\x1a\n" + body)


def test_png_stale_warns_and_fresh_does_not(tmp_path):
    g = tmp_path / "x.gds"
    g.write_bytes(b"not really a layout, only hashed")
    png = tmp_path / "x.png"
    png_1x1(png, {"gds-sha256": hashlib.sha256(g.read_bytes()).hexdigest()})
    r = run([sys.executable, "verify/png_stale.py", g, png])
    assert r.returncode == 0, out(r)
    assert "up to date" in r.stdout and "WARNING" not in out(r)
    # the layout changes, the picture does not: a warning (exit 1 so that a caller sees it), never a failure
    g.write_bytes(g.read_bytes() + b"!")
    r = run([sys.executable, "verify/png_stale.py", g, png])
    assert r.returncode == 1, out(r)
    assert "png_stale: WARNING" in r.stdout and "STALE" in r.stdout
    assert "never fails the sign-off" in r.stdout
    # a picture without the hash chunk, or none at all, is stale too
    png_1x1(png)
    for p in (png, tmp_path / "missing.png"):
        r = run([sys.executable, "verify/png_stale.py", g, p])
        assert r.returncode == 1 and "WARNING" in r.stdout, out(r)
