"""Cross-check (issue 12): every figure kind the reports state, re-measured by the independent decks of
verify/xcheck/ (plain ngspice decks with meas/vecmax, a KLayout script for the area) and compared with what
the gate reported for the same netlist and condition, within the tolerances of spec/xcheck.toml.

Runs last in make test (stage test-xcheck): it reads the gate runs' JSON of the earlier stages (the CI gate,
the monitor's short gate, the post-layout point reports/tag_pex_point.json with the netlists tests/test_pex.py
extracts); a missing gate JSON is produced by the same
command.  The comparison must bite: four planted harness errors (power doubled, rising and falling
thresholds swapped, a maximum reported where the row asks the minimum, the sign of Vx flipped) are fed
through the same comparison and each must fail.  The committed reports/xcheck.md (make xcheck, with the
long settling proof) must carry the current netlist's stamp.
"""
import copy
import re
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO / "verify" / "xcheck"))
import compare  # noqa: E402
import xcheck  # noqa: E402

REPORT = REPO / "reports" / "xcheck.md"


@pytest.fixture(scope="module")
def xc():
    d = xcheck.collect()
    out = xcheck.OUT / "report.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(xcheck.report(d["rows"], [], d["stamp"], "tests/test_xcheck.py (CI form)"))
    return d


def failing(rows):
    return [r for r in rows if not r["ok"]]


@pytest.mark.xcheck
def test_every_figure_agrees_with_its_deck(xc):
    for r in xc["rows"]:
        print(f"{r['figure']:>12} | {r['condition']:<55} | gate {xcheck.fmt(r['gate']):>11} | "
              f"deck {xcheck.fmt(r['deck']):>11} | tol {xcheck.fmt(r['tol']):>9} | {'agree' if r['ok'] else 'DISAGREE'}")
    bad = failing(xc["rows"])
    assert not bad, "\n".join(f"{r['figure']} {r['condition']}: gate {r['gate']} deck {r['deck']} "
                              f"(tol {r['tol']}) {r.get('note', '')}" for r in bad)


@pytest.mark.xcheck
def test_every_figure_kind_is_cross_checked(xc):
    """Rectifier rows (Vout, Pin, PCE, Vx, stress, forward bias and their worst cases) at every drive and
    condition of spec/xcheck.toml, monitor rows, the post-layout point and the area."""
    kinds = {r["figure"] for r in xc["rows"]}
    want = {"vout", "pin", "pce", "vx", "stress", "fwd", "vout worst", "pce worst", "stress worst", "fwd worst",
            "vth_rise", "vth_fall", "hyst", "iq", "pg07", "area"}
    assert want <= kinds, f"not cross-checked: {sorted(want - kinds)}"
    conds = {r["condition"].split(",")[0] for r in xc["rows"] if r["figure"] == "vout"}
    for c, t in xcheck.META["rect_conditions"]:
        assert xcheck.cname(c, t) in conds
    assert any("R + C" in r["condition"] for r in xc["rows"] if r["figure"] == "pce"), "no post-layout point"
    n = len(xcheck.META["rect_conditions"]) * len(xcheck.META["drive_dbm"])
    assert sum(r["figure"] == "pce" and "R + C" not in r["condition"] for r in xc["rows"]) == n


def test_tolerances_are_the_issues():
    """The tolerances the issue fixes (Vout and Pin 2 %, PCE 4 %, thresholds and hysteresis 3 mV, Iq 5 %),
    and a reason for every one."""
    t = compare.TOL
    assert t["vout"]["rel"] == 0.02 and t["pin"]["rel"] == 0.02 and t["pce"]["rel"] == 0.04
    assert t["vth_rise"]["abs"] == t["vth_fall"]["abs"] == t["hyst"]["abs"] == 0.003
    assert t["iq"]["rel"] == 0.05
    assert all(v.get("reason") for v in t.values())


# ----------------------------------------------------------------- planted harness errors

def rect_again(xc, mutate_point=None, pick=None):
    pts = copy.deepcopy(xc["points"])
    if mutate_point:
        for p in pts:
            if p[4] is not None:
                mutate_point(p[4])
    rows, by, gate_by = xcheck.rect_rows(pts, xc["rect"])
    return rows + xcheck.worst_rows(by, gate_by, pick)


@pytest.mark.xcheck
def test_planted_power_doubled_fails(xc):
    def doubled(q):
        q["pin_dbm"] += 10 * 0.30103   # peak for rms, or a factor 2 anywhere in the power
        q["pce"] /= 2
    bad = failing(rect_again(xc, doubled))
    assert any(r["figure"] == "pin" for r in bad) and any(r["figure"] == "pce" for r in bad)


@pytest.mark.xcheck
def test_planted_swapped_thresholds_fail(xc):
    mon = copy.deepcopy(xc["mon_gate"])
    for r in mon["ramps"]:
        r["vth_rise"], r["vth_fall"] = r["vth_fall"], r["vth_rise"]
        r["hyst"] = r["vth_rise"] - r["vth_fall"]
    bad = failing(xcheck.mon_rows(mon, xc["mon"]))
    assert {"vth_rise", "vth_fall", "hyst"} <= {r["figure"] for r in bad}


@pytest.mark.xcheck
def test_planted_max_for_min_fails(xc):
    """The worst case taken at the wrong end (the maximum where a >= row asks the minimum, and the other way)."""
    def wrong_end(op, values):
        return compare.worst("<=" if op == ">=" else ">=", values)
    bad = failing(rect_again(xc, pick=wrong_end))
    assert {"pce worst", "stress worst"} <= {r["figure"] for r in bad}
    # and the right end agrees
    assert not [r for r in rect_again(xc) if r["figure"].endswith("worst") and not r["ok"]]


@pytest.mark.xcheck
def test_planted_vx_sign_flipped_fails(xc):
    def flipped(q):
        q["vx"] = {k: -v for k, v in q["vx"].items()}
    bad = failing(rect_again(xc, flipped))
    assert sum(r["figure"] == "vx" for r in bad) == 2 * sum(p[4] is not None for p in xc["points"])


# ----------------------------------------------------------------- the committed report

@pytest.mark.xcheck
def test_committed_report_is_current(xc):
    """reports/xcheck.md (make xcheck: CI form + long settling proof) is stamped with this netlist, passes, and
    its settling proof converged at every point."""
    text = REPORT.read_text()
    m = re.search(r"Netlist SHA-256 \(first 16\): `([0-9a-f]+)`", text)
    assert m, "reports/xcheck.md has no netlist stamp"
    assert m.group(1) == xc["stamp"]["netlist"], \
        f"reports/xcheck.md is stale (stamp {m.group(1)}, netlist {xc['stamp']['netlist']}): run make xcheck"
    assert "**Result: PASS**" in text
    assert "## Settling proof (long form)" in text
    proof = text.split("## Settling proof (long form)", 1)[1]
    rows = [l for l in proof.splitlines() if l.startswith("| tt")]
    assert len(rows) == len(xcheck.META["drive_dbm"]), proof
    # a point where the copies did not meet, or met away from the gate's figure, is a settling proof not
    # built, and must be on spec/unmet.toml (tests/test_unmet.py holds the entry against this report)
    from analysis import unmet
    listed = any(e["row"] == "settling proven from above and below at every cross-checked drive"
                 for e in unmet.entries())
    assert listed == any("| NO |" in l for l in rows)


# ----------------------------------------------------------------- the comparison's own edges (no simulation)

@pytest.mark.parametrize("kind", sorted(compare.TOL))
def test_comparison_edges(kind):
    """Each tolerance, rel or abs, on both sides: just inside agrees, just past disagrees."""
    deck = 1.234
    tol = compare.tol_of(kind, deck)
    for sgn in (1, -1):
        assert compare.check(kind, "edge", deck + sgn * tol * 0.999, deck)["ok"]
        assert not compare.check(kind, "edge", deck + sgn * tol * 1.001 + sgn * 1e-15, deck)["ok"]
    assert not compare.check(kind, "edge", float("nan"), deck)["ok"]


def test_worst_takes_the_end_the_row_asks():
    vals = {"a": 1.0, "b": 3.0, "c": 2.0}
    assert compare.worst(">=", vals) == ("a", 1.0) and compare.worst("<=", vals) == ("b", 3.0)
    with pytest.raises(ValueError):
        compare.worst("==", vals)


def test_conditions_are_the_specs():
    """The cross-check runs at tt 27 C and at the gate's hottest CI condition (spec/tag.toml), the monitor at
    tt 27 C and one extreme of spec/monitor.toml's CI conditions; the drive levels are about -22, -14 and
    -8 dBm (issue 12) inside the tag's Pin range."""
    from analysis import spec
    tag_ci = [tuple(c) for c in spec.load("tag")["meta"]["ci_conditions"]]
    rect = [tuple(c) for c in xcheck.META["rect_conditions"]]
    assert rect[0] == ("mos_tt", 27.0) and rect[1] == max(tag_ci, key=lambda c: c[1]) and set(rect) <= set(tag_ci)
    mon_ci = [tuple(c) for c in spec.load("monitor")["meta"]["ci_conditions"]]
    assert ("mos_tt", 27.0) in [tuple(c) for c in xcheck.META["mon_conditions"]]
    assert set(tuple(c) for c in xcheck.META["mon_conditions"]) <= set(mon_ci)
    assert xcheck.META["drive_dbm"] == [-22.0, -14.0, -8.0]


def test_netlist_stamps_agree(tmp_path):
    """The cross-check and the gate stamp a netlist alike (comment lines left out: the header names the
    variant's path, which differs between checkouts)."""
    from analysis import checktag as ct
    from analysis import runner
    nl = runner.netlist(REPO / "variants" / "tag.toml", tmp_path)
    assert ct.netlist_hash(nl) == xcheck.netlist_sha(nl)
    moved = tmp_path / "moved.spice"
    moved.write_text(nl.read_text().replace("generated from", "generated elsewhere from"))
    assert ct.netlist_hash(moved) == ct.netlist_hash(nl)
