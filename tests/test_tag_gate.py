"""The tag spec gate in CI (issue 3): the short form of every rectifier bench, every row of
spec/tag.toml measured and held against its limit at the CI conditions (tt 27 C, ss 125 C,
ff -40 C), the 40-run fixed-seed MC and the area from the GDS.

A failing row is not hidden: the gate prints it FAIL with its margin.  CI passes only when the set of
failing (row, condition) pairs is exactly the list in spec/tag_known_fail.toml (see its header).
"""
import math
import tomllib

import pytest

from analysis import runner
from analysis import spec as specmod

LEDGER = runner.REPO / "spec" / "tag_known_fail.toml"
PER_COND = ("vout_at_m14", "pce_span", "pce_peak", "vx_error", "stress", "fwd_sb")


def known():
    d = tomllib.loads(LEDGER.read_text())
    return {(f["row"], f["condition"]) for f in d.get("fail", [])}


def cond_name(c, t):
    return f"{c.replace('mos_', '')} {t:g}C"


@pytest.mark.gate
def test_every_row_measured_at_every_ci_condition(tag_short):
    vs = tag_short["verdicts"]
    meta = specmod.load("tag")["meta"]
    want = {(r, cond_name(c, t)) for r in PER_COND for c, t in meta["ci_conditions"]}
    got = {(v["row"], v["condition"].split(" [")[0]) for v in vs}
    assert want <= got, f"not measured: {sorted(want - got)}"
    assert {v["row"] for v in vs} == {r["id"] for r in specmod.rows("tag")}, "a spec row was not measured"
    for v in vs:
        assert math.isfinite(v["measured"]), v


@pytest.mark.gate
def test_failing_rows_are_exactly_the_listed_ones(tag_short):
    vs = tag_short["verdicts"]
    for v in vs:
        print(f"{v['row']:>12} | {v['condition']:<28} | {v['measured']:.4g} | margin {v['margin']:+.4g} | "
              f"{'PASS' if v['ok'] else 'FAIL'}")
    # joined on the base condition: the gate appends notes ("[decided by unsettled point(s) at ...]")
    fails = {(v["row"], v["condition"].split(" [")[0]) for v in vs if not v["ok"]}
    new = fails - known()
    gone = known() - fails
    assert not new, f"rows failing that are not in spec/tag_known_fail.toml (regression or unsettled bench): {sorted(new)}"
    assert not gone, f"rows listed in spec/tag_known_fail.toml now pass: remove them: {sorted(gone)}"
