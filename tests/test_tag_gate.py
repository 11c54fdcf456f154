"""The tag spec gate in CI (issue 3, issue 12): every row of spec/tag.toml at the CI conditions (tt 27 C,
ss 125 C, ff -40 C), the 40-run fixed-seed MC and the area from the GDS.  Since every point is settled by
Newton shooting on every node (analysis.rectbench.bench_wave), the CI form is a heavy run (make
check-tag-ci, about 40 min on 8 cores) committed as reports/tag_gate_ci.json with the netlist's and the
bench code's hashes; CI refuses a stale stamp (conftest.tag_short) and runs its short form: the deciding
points simulated again from their stored states (test_short_form_reproduces_the_stored_gate).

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


cond_name = specmod.cond_name


@pytest.mark.gate
def test_every_row_measured_at_every_ci_condition(tag_short):
    vs = tag_short["verdicts"]
    meta = specmod.load("tag")["meta"]
    want = {(r, cond_name(c, t)) for r in PER_COND for c, t in meta["ci_conditions"]}
    got = {(v["row"], v["condition"]) for v in vs}
    assert want <= got, f"not measured: {sorted(want - got)}"
    assert {v["row"] for v in vs} == {r["id"] for r in specmod.rows("tag")}, "a spec row was not measured"
    for v in vs:
        assert math.isfinite(v["measured"]), v


@pytest.mark.gate
def test_failing_rows_agree_with_the_unmet_list(tag_short):
    vs = tag_short["verdicts"]
    for v in vs:
        print(f"{v['row']:>12} | {specmod.Verdict.from_dict(v).shown_condition():<28} | {v['measured']:.4g} | margin {v['margin']:+.4g} | "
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


@pytest.mark.gate
def test_short_form_reproduces_the_stored_gate(tag_short):
    """The short form of the heavy CI-form gate: per condition the settled point nearest -14 dBm, simulated
    again from its stored state with a fresh shooting Jacobian, settles and reproduces the stored Vout and
    PCE (analysis.checktag.short_check)."""
    from analysis import checktag as ct
    rows = ct.short_check(tag_short["block"], tag_short, runner.BUILD / "checktag" / "ci_short" / "points")
    for r in rows:
        print(f"{r['condition']:>9} {r['what']:<12} A {r['amp']:.4f} V: Vout {r['vout']:.4f} / {r['vout_again']:.4f} V, "
              f"PCE {100 * r['pce']:.2f} / {100 * r['pce_again']:.2f} %, settled again {r['settled_again']} "
              f"({r['distance_mv']:.2f} mV at {r['node']}) {'ok' if r['ok'] else 'DIFFERS'}")
    meta = specmod.load("tag")["meta"]
    assert {r["condition"] for r in rows} == {cond_name(c, t) for c, t in meta["ci_conditions"]}
    assert all(r["ok"] for r in rows)


# ----------------------------------------------------------------- other stage counts (issue 13)

@pytest.mark.gate
def test_other_stage_counts_run_through_the_ci_form(tag_stages):
    """The tag at 3 and 8 stages went through the gate's CI form with no code change (the same command
    with --set stages=N): every row measured at tt 27 C from a block read from its manifest (2N
    compensated devices, the stress rows over every MOS of the manifest, every node of the block in the
    shooting state), and the short form re-simulates its point near -14 dBm.  The verdicts are
    information (the tag's limits on another circuit), printed, not held against the unmet list."""
    from analysis import checktag as ct
    corner, temp = ct.STAGES_ALT["condition"]
    cond = cond_name(corner, temp)
    # every count of the spec is run and committed, or listed as not built (the fixture holds both ways)
    assert tag_stages and set(tag_stages) <= set(ct.STAGES_ALT["counts"])
    for n, data in tag_stages.items():
        blk = data["block"]
        # what the run ran: the spec's condition, the CI form, no MC
        assert data["conds"] == [[corner, float(temp)]] and data["form"] == "ci" and data["mc"] is None
        assert blk.stages == n and len(blk.compensated) == 2 * n
        assert [d.name for d in blk.devices] == [x.spice for x in blk.cell.devices if x.mos]
        assert set(data["points"]) == {cond}
        got = {(v["row"], v["condition"]) for v in data["verdicts"]}
        assert {(r, cond) for r in PER_COND} <= got
        for v in data["verdicts"]:
            assert math.isfinite(v["measured"]), v
            print(f"{n} stages: {v['row']:>12} | {specmod.Verdict.from_dict(v).shown_condition():<28} | "
                  f"{v['measured']:.4g} | margin {v['margin']:+.4g} | {'PASS' if v['ok'] else 'FAIL'}")
        pts = data["points"][cond]
        want = {"x1." + m for m in blk.nodes} | {"vout"}
        for q in pts:
            if q.get("state"):
                assert set(q["state"]) >= want, sorted(want - set(q["state"]))
            assert set(q["vx"]) == {d.name for d in blk.compensated}
        rows = ct.short_check(blk, data, runner.BUILD / "checktag" / "stages_short" / f"s{n}" / "points")
        for r in rows:
            print(f"{n} stages {r['condition']}: A {r['amp']:.4f} V, Vout {r['vout']:.4f} / {r['vout_again']:.4f} V, "
                  f"PCE {100 * r['pce']:.2f} / {100 * r['pce_again']:.2f} % {'ok' if r['ok'] else 'DIFFERS'}")
        assert len(rows) == 1 and rows[0]["ok"]
