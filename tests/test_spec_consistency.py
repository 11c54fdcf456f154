"""The figures the gates run at are the spec's, and the spec's are the brief's.

1. Every figure of the brief's acceptance rows is read from ../shared/references/brief.md (never typed
   here) and compared with the spec tables: load, frequency, temperature range, Pin points and ranges,
   levels, limits, MC runs, the monitor's rails and tolerance, the node load, the match point, the model
   tolerance.  A limit eased against the brief fails; a tightened one fails too (the table may only be
   revised at milestone 1, with a reason, and none was).
2. What the gates run is the spec's: the module-level figures of analysis.checktag, analysis.mc,
   analysis.checkmon, analysis.monitor and verify/report_layout.py's defaults are compared with the spec
   tables (a constant typed into a gate would drift from the spec).  What the CI gate actually ran
   (conditions, MC runs and seeds) is checked on its JSON in tests/test_tag_gate.py.
"""
import re
import subprocess
import sys

import pytest

from analysis import spec
from analysis.runner import REPO
from analysis.spec import brief_text


def num(pattern: str, text: str | None = None, group: int = 1) -> float:
    text = text if text is not None else brief_text()
    m = re.search(pattern, text)
    assert m, f"brief: no match for {pattern!r}"
    return float(m.group(group).replace("\u2212", "-"))


def R(table):
    return {r["id"]: r for r in spec.rows(table)}


def at_least(row, value):
    assert row["op"] == ">=" and row["limit"] == pytest.approx(value), (row["id"], row["op"], row["limit"], value)


def at_most(row, value):
    assert row["op"] == "<=" and row["limit"] == pytest.approx(value), (row["id"], row["op"], row["limit"], value)


# ----------------------------------------------------------------- spec tables against the brief

def test_tag_conditions():
    meta = spec.load("tag")["meta"]
    assert meta["load_ohm"] == pytest.approx(num(r"(\d+(?:\.\d+)?) MOhm load") * 1e6)
    assert meta["freq_hz"] == pytest.approx(num(r"(\d+) MHz, \d+ MOhm") * 1e6)
    lo, hi = num(r"(-\d+) to (\d+) C", group=1), num(r"(-\d+) to (\d+) C", group=2)
    assert min(meta["temps_full_c"]) == lo and max(meta["temps_full_c"]) == hi
    assert "mos_tt" in meta["corners_full"] and {"mos_ff", "mos_ss"} <= set(meta["corners_full"])
    # CI: "typical and at least two extreme corners", at both temperature ends
    ci = meta["ci_conditions"]
    assert ["mos_tt", 27.0] in ci and len({c for c, _ in ci} - {"mos_tt"}) >= 2
    assert {t for _, t in ci} >= {lo, hi}


def test_tag_rows():
    r = R("tag")
    b = brief_text()
    at_least(r["vout_at_m14"], num(r"Vout of at least (\d+\.\d+) V at"))
    assert r["vout_at_m14"]["pin_dbm"] == num(r"V at (-\d+) dBm delivered")
    at_least(r["pce_span"], num(r"contiguous span of at least (\d+) dB"))
    assert r["pce_span"]["level_pct"] == num(r"PCE of at least (\d+)% over")
    at_least(r["pce_peak"], num(r"Peak PCE of at least (\d+)%"))
    at_most(r["vx_error"], num(r"within (\d+) mV of the computed optimum") * 1e-3)
    assert r["vx_error"]["pin_range_dbm"] == [num(r"optimum from (-\d+) to (-\d+) dBm"),
                                              num(r"optimum from (-\d+) to (-\d+) dBm", group=2)]
    at_most(r["stress"], num(r"No device above (\d+\.\d+) V"))
    assert r["stress"]["pin_max_dbm"] == num(r"\|Vgs\| up to (-?\d+) dBm")
    at_most(r["fwd_sb"], num(r"source-bulk bias of at most (\d+\.\d+) V"))
    at_most(r["area"], num(r"Area of at most (\d+\.\d+) mm2"))
    # the span and peak are measured over the sweep that reaches the stress row's 0 dBm
    assert r["pce_span"]["pin_range_dbm"][1] == r["stress"]["pin_max_dbm"] == r["fwd_sb"]["pin_range_dbm"][1]
    mc = r["mc_pce_m10"]
    assert mc["runs"] == num(r"Monte Carlo of (\d+) runs on PCE")
    assert mc["pin_dbm"] == num(r"runs on PCE at (-\d+) dBm")
    # "passes": the PCE row's level at -10 dBm (milestone 1), not eased
    at_least(mc, r["pce_span"]["level_pct"])
    assert mc["pin_dbm"] >= r["pce_span"]["pin_range_dbm"][0] and "mismatch" in mc["mismatch"][0]
    assert "Delivered power is the mean of v times i at the input port" in b
    assert "mean of v(t)*i(t)" in spec.load("tag")["meta"]["power_definition"]


def test_monitor_rows():
    r = R("monitor")
    meta = spec.load("monitor")["meta"]
    nom, tol = num(r"rising threshold (\d+\.\d+) V within"), num(r"V within (\d+)% over") / 100
    assert r["vth_rise"]["op"] == "within" and r["vth_rise"]["limit"] == pytest.approx([nom * (1 - tol), nom * (1 + tol)])
    assert r["vth_rise"]["nominal_v"] == nom and r["vth_rise"]["tol_rel"] == pytest.approx(tol)
    assert meta["mc_runs"] == num(r"temperature and (\d+) mismatch runs")
    assert r["hyst"]["limit"] == pytest.approx([num(r"hysteresis of (\d+) to (\d+) mV") * 1e-3,
                                                num(r"hysteresis of (\d+) to (\d+) mV", group=2) * 1e-3])
    at_most(r["iq"], num(r"quiescent current of at most (\d+) nA") * 1e-9)
    assert r["iq"]["rail_v"] == num(r"nA at (\d+\.\d+) V")
    assert r["pg_low_0v7"]["rail_v"] == num(r"defined output from a (\d+\.\d+) V rail")
    at_most(r["pg_low_0v7"], r["pg_low_0v7"]["rail_v"] * r["pg_low_0v7"]["level_frac"])
    assert "start-up ramp bench with no false power-good" in brief_text()
    assert meta["corners_full"] == spec.load("tag")["meta"]["corners_full"]
    assert meta["temps_full_c"] == spec.load("tag")["meta"]["temps_full_c"]


def test_node_match_views_rows():
    n = R("node")
    assert spec.load("node")["meta"]["load_ohm"] == pytest.approx(num(r"'node' variant for (\d+) kOhm") * 1e3)
    at_most(n["sens_1v"], num(r"sensitivity is within (\d+) dB of the hand-analysis"))
    assert n["sens_1v"]["vout_v"] == num(r"the (\d+) V sensitivity")
    assert n["drc"]["op"] == "==" and n["drc"]["limit"] == 0 and n["lvs"]["limit"] == "match"
    m = R("match")["s11"]
    at_most(m, num(r"S11 below (-\d+) dB at"))
    assert m["freq_hz"] == num(r"dB at (\d+) MHz at (-\d+) dBm") * 1e6
    assert m["pin_dbm"] == num(r"dB at (\d+) MHz at (-\d+) dBm", group=2)
    at_most(R("views")["va_error"], num(r"input power, within (\d+)% of the transistor benches"))


def test_no_row_is_revised():
    """The tables were fixed at milestone 1 without revision: every limit is the brief's."""
    for t in spec.TABLES:
        for r in spec.rows(t):
            assert r["revised"] is False, f"{t}.{r['id']} is marked revised"


# ----------------------------------------------------------------- the gates read the spec

def test_checktag_and_mc_read_the_spec():
    from analysis import checktag as ct
    from analysis import mc
    r, meta = R("tag"), spec.load("tag")["meta"]
    assert (ct.PIN_LO, ct.PIN_HI) == tuple(r["pce_span"]["pin_range_dbm"])
    assert (ct.VX_LO, ct.VX_HI) == tuple(r["vx_error"]["pin_range_dbm"])
    assert ct.VOUT_PIN == r["vout_at_m14"]["pin_dbm"] and ct.PCE_SPAN_LEVEL == r["pce_span"]["level_pct"]
    assert ct.STRESS_PIN_MAX == r["stress"]["pin_max_dbm"] and ct.FWD_PIN_MAX == r["fwd_sb"]["pin_range_dbm"][1]
    assert ct.CL_DEFAULT == meta["load_cap_f"]
    assert {k: f.step_db for k, f in ct.FORMS.items()} == meta["step_db"]
    assert (mc.PIN, mc.RUNS, mc.SEED_FIRST) == (r["mc_pce_m10"]["pin_dbm"], r["mc_pce_m10"]["runs"],
                                                r["mc_pce_m10"]["seed_first"])
    assert [mc.MC_COND["mos"], mc.MC_COND["cap"]] == r["mc_pce_m10"]["mismatch"]
    assert mc.MC_COND["temp"] == r["mc_pce_m10"]["temp_c"]


def test_checkmon_reads_the_spec():
    from analysis import checkmon as cm
    from analysis import monitor as mon
    r, meta = R("monitor"), spec.load("monitor")["meta"]
    assert cm.STARTUP_TR == tuple(r["startup"]["ramps_s"])
    assert (cm.SHORT_MC, cm.FULL_MC, cm.SEED_FIRST) == (meta["mc_runs_short"], meta["mc_runs"], meta["mc_seed_first"])
    assert cm.MC_RES == meta["mismatch_res"] and mon.Cond("mos_tt_mismatch").cap == meta["mismatch_cap"]
    assert (mon.IQ_RAIL_V, mon.PG_RAIL_V) == (r["iq"]["rail_v"], r["pg_low_0v7"]["rail_v"])
    assert cm.RATING_V == R("tag")["stress"]["limit"]


def test_postlayout_pairs():
    """The post-layout gates' (extraction, corner, temperature) pairs: the tag's R + C pairs are its CI
    conditions, the monitor's C pairs are its CI conditions; report_layout and checkmon default to them."""
    tag, mon = spec.load("tag"), spec.load("monitor")["meta"]
    ci = [list(x) for x in tag["meta"]["ci_conditions"]]
    assert [[c, t] for k, c, t in tag["postlayout"]["pairs"] if k == "rc"] == ci
    assert [[c, t] for k, c, t in mon["postlayout_pairs"] if k == "c"] == [list(x) for x in mon["ci_conditions"]]
    p = tag["postlayout"]["ci_point"]
    assert set(p["kinds"]) <= {"c", "rc"} and [p["corner"], p["temp_c"]] in ci
    out = subprocess.run([sys.executable, "-c",
                          "import sys; sys.argv=['x','--help']; import runpy; "
                          "runpy.run_path('verify/report_layout.py', run_name='__main__')"],
                         cwd=REPO, capture_output=True, text=True)
    assert "postlayout" in out.stdout, out.stdout + out.stderr


def test_makefile_types_no_gate_figure():
    """The Makefile passes no condition list, MC count or seed of its own to a gate: they come from spec."""
    mk = (REPO / "Makefile").read_text()
    for pat in (r"--conds\s+tt:", r"--mc\s+[1-9]", r"\bN\s*\?=\s*\d", r"--seed"):
        assert not re.search(pat, mk), f"Makefile types a gate figure: {pat}"


def test_the_tag_variant_is_built_for_the_spec_conditions():
    """variants/tag.toml's frequency, bench load and temperature range are the spec's (the netlister and the
    benches read the variant; the gate reads RL and f from the spec: they must not drift apart)."""
    import tomllib
    v = tomllib.loads((REPO / "variants" / "tag.toml").read_text())
    meta = spec.load("tag")["meta"]
    assert v["freq_hz"] == meta["freq_hz"]
    assert v["load"]["r_ohm"] == meta["load_ohm"]
    assert v["load"]["c_out_pf"] * 1e-12 == pytest.approx(meta["load_cap_f"])
    assert [v["operating"]["temp_min_c"], v["operating"]["temp_max_c"]] == [min(meta["temps_full_c"]),
                                                                            max(meta["temps_full_c"])]
