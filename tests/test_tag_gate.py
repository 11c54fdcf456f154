"""The tag spec gate in CI (issue 3): the short form of every rectifier bench, every row of
spec/tag.toml measured and held against its limit at the CI conditions (tt 27 C, ss 125 C,
ff -40 C), the 40-run fixed-seed MC and the area from the GDS.

A failing row is not hidden: the gate prints it FAIL with its margin.  CI passes only when the failing
rows agree with spec/unmet.toml's entries of form "ci" both ways (analysis.unmet.check): a FAIL not on
the list fails, a listed row that passes fails, a listed figure worse than its best beyond the bench's
tolerance fails.  The conditions, MC runs and seeds the gate ran are held against the spec.
"""
import math

import pytest

from analysis import runner
from analysis import spec as specmod
from analysis import unmet

PER_COND = ("vout_at_m14", "pce_span", "pce_peak", "vx_error", "stress", "fwd_sb")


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
def test_failing_rows_agree_with_the_unmet_list(tag_short):
    vs = tag_short["verdicts"]
    for v in vs:
        print(f"{v['row']:>12} | {v['condition']:<28} | {v['measured']:.4g} | margin {v['margin']:+.4g} | "
              f"{'PASS' if v['ok'] else 'FAIL'}")
    problems = unmet.check("tag", "ci", vs)
    assert not problems, "\n".join(problems)


@pytest.mark.gate
def test_the_gate_ran_what_the_spec_says(tag_short):
    """The conditions, the MC's runs and seeds that the CI gate actually ran are the spec's."""
    meta = specmod.load("tag")["meta"]
    mc_row = {r["id"]: r for r in specmod.rows("tag")}["mc_pce_m10"]
    assert set(tag_short["points"]) == {cond_name(c, t) for c, t in meta["ci_conditions"]}
    mc = tag_short["mc"]
    assert mc["n"] == mc_row["runs"] and len(mc["runs"]) == mc_row["runs"]
    assert [r["seed"] for r in mc["runs"]] == list(range(mc_row["seed_first"], mc_row["seed_first"] + mc_row["runs"]))
    mcv = [v for v in tag_short["verdicts"] if v["row"] == "mc_pce_m10"]
    assert len(mcv) == 1 and mcv[0]["condition"].startswith(
        f"{cond_name(mc_row['corner'], mc_row['temp_c'])} MC {mc_row['runs']} runs")
