"""Planted circuit fault of the rail monitor (issue 5): the spec gate analysis/checkmon.py must catch it.

Fault: the divider top resistor RT mis-sized to 1.3x its [monitor] length (a --set override of
monitor.rt_l_um, the netlister writes the faulted cell; no source is edited).  Both thresholds rise by
about (1.3 RT + RA) / (RT + RA), ~10 %: the gate must report vth_rise as FAIL.  The hysteresis is the
difference of the two divider ratios and grows with RT too (~120 -> ~150 mV at tt 27 C), so hyst may
fail as well; Iq and PG at 0.7 V must not (the fault is the divider, not the bias or the output).

At tt 27 C the gate evaluates vth_rise, hyst, iq and pg_low_0v7 on the unfaulted and on the faulted
cell (no mismatch runs, no start-up, no ratings: two ramp simulations, a few seconds); the test asserts
    fails(unfaulted) == {}   and   "vth_rise" in fails(faulted) <= {"vth_rise", "hyst"}
and that the gate's exit code follows.  Not marked `gate`: `make test` runs it.  Needs $PDK_ROOT, ngspice
and the stagerect binary.
"""
import json
import shutil

import pytest

from analysis import checkmon, monitor, runner

OUT = runner.BUILD / "faults" / "monitor"
ARGS = ["--conds", "tt:27", "--mc", "0", "--startup-conds", "none", "--no-ratings"]
ROWS = {"vth_rise", "hyst", "iq", "pg_low_0v7"}
SCALE = 1.3


def _gate(tmp_name, sets):
    # a missing tool fails the test
    assert shutil.which("ngspice"), "ngspice not installed"
    runner.stagerect_bin()
    runner.pdk_root()
    js = OUT / f"{tmp_name}.json"
    argv = ARGS + ["--out", str(OUT / tmp_name), "--json", str(js)]
    for s in sets:
        argv += ["--set", s]
    rc = checkmon.main(argv)
    assert rc in (0, 1), f"gate simulation error (rc {rc})"
    verdicts = json.loads(js.read_text())["verdicts"]
    assert {v["row"] for v in verdicts} == ROWS, "the gate did not evaluate every expected row"
    return rc, verdicts


def test_divider_top_1p3x_fails_vth_rise():
    rt = float(monitor.sizes()["rt_l_um"])
    rc0, v0 = _gate("unfaulted", [])
    rc1, v1 = _gate("rt_1p3x", [f"monitor.rt_l_um={SCALE * rt!r}"])
    fails0 = {v["row"] for v in v0 if not v["ok"]}
    fails1 = {v["row"] for v in v1 if not v["ok"]}
    assert fails0 == set(), f"unfaulted cell fails {fails0} at tt 27 C: the fault test cannot tell"
    assert rc0 == 0
    assert "vth_rise" in fails1, f"faulted cell: vth_rise must FAIL, got {fails1}"
    assert fails1 <= {"vth_rise", "hyst"}, f"faulted cell: unexpected failing rows {fails1}"
    assert rc1 == 1
    vth0 = next(v["measured"] for v in v0 if v["row"] == "vth_rise")
    vth1 = next(v["measured"] for v in v1 if v["row"] == "vth_rise")
    assert vth1 > vth0, "a longer top resistor must raise the threshold"


def _mon_manifest(devices):
    """A minimal manifest (analysis/circuit.py schema) with a monitor cell t_mon of these MOS devices."""
    devs = [{"name": n, "spice": "X" + n, "kind": k, "model": f"sg13_hv_{k}", "ideal": False, "role": "monitor",
             "section": "bias", "compensated": False, "terminals": dict(zip("dgsb", t)), "w_um": 2.0, "l_um": 10.0,
             "ng": 1, "m": 1} for n, k, t in devices]
    nets = sorted({x for _, _, t in devices for x in t} | {"vdd", "pg", "vss"})
    role = {"vdd": "supply", "pg": "output", "vss": "vss"}
    return {"schema": "stagerect-manifest/1", "variant": "t", "params": {"name": "t"},
            "cells": [{"name": "t_mon", "kind": "monitor", "ports": ["vdd", "pg", "vss"], "devices": devs,
                       "nets": [{"name": n, "role": role.get(n, "internal")} for n in nets], "nwells": []}]}


def test_checkmon_helpers(tmp_path):
    assert checkmon.parse_conds("tt:27,mos_ss:125") == [("mos_tt", 27.0), ("mos_ss", 125.0)]
    assert checkmon.parse_sets(["rt_l_um=6000.5", "monitor.beta_ratio=16"]) == {
        "monitor.rt_l_um": 6000.5, "monitor.beta_ratio": 16}
    # the devices come from the manifest beside the netlist, their nodes from the cards that realise them
    p = tmp_path / "t.spice"
    p.write_text(".subckt t_rect a b\nXM1 a b a a sg13_hv_nmos w=1u l=1u\n.ends t_rect\n"
                 ".subckt t_mon vdd pg vss\nXMP1 n1 pb vdd vdd sg13_hv_pmos w=2u l=10u ng=1 m=1\n"
                 "XR1 ns vss vss rhigh w=0.5u l=540u b=9 m=1\n.ends t_mon\n")
    man = _mon_manifest([("MP1", "pmos", ("n1", "pb", "vdd", "vdd"))])
    (tmp_path / "t.manifest.json").write_text(json.dumps(man))
    assert checkmon.mon_devices(p, "t_mon") == [("MP1", "sg13_hv_pmos", "n1", "pb", "vdd", "vdd")]
    # a manifest device no card realises is an error, not a shorter list
    man2 = _mon_manifest([("MP1", "pmos", ("n1", "pb", "vdd", "vdd")), ("MN1", "nmos", ("n1", "n1", "vss", "vss"))])
    (tmp_path / "t.manifest.json").write_text(json.dumps(man2))
    with pytest.raises(RuntimeError, match="MN1"):
        checkmon.mon_devices(p, "t_mon")


def test_checkmon_devices_of_an_extracted_netlist(tmp_path):
    """An extracted netlist names its cards and splits fingers its own way: the cards are tied to the
    manifest devices by their nets (circuit.instances), drain / source as the manifest names them."""
    from analysis import circuit
    cell = circuit.Manifest(_mon_manifest([("MP1", "pmos", ("n1", "pb", "vdd", "vdd")),
                                           ("MN1", "nmos", ("n1", "n1", "vss", "vss"))])).mon
    p = tmp_path / "x_pex.spice"
    p.write_text(".subckt t_mon pg vss vdd\n"
                 "X0 vdd pb n1 vdd sg13_hv_pmos w=1u l=10u\n"         # MP1, drain / source swapped
                 "X1 n1 pb vdd vdd sg13_hv_pmos w=1u l=10u\n"         # MP1, a second finger
                 "X2 n1 n1 vss vss sg13_hv_nmos w=2u l=10u\n"         # MN1
                 "X3 a_1_2# pg vss vss sg13_hv_nmos w=1u l=1u\n"      # a card of no manifest device
                 ".ends\n")
    devs = checkmon.mon_devices(p, "t_mon", cell)
    assert devs == [("MP1", "sg13_hv_pmos", "n1", "pb", "vdd", "vdd"), ("MP1", "sg13_hv_pmos", "n1", "pb", "vdd", "vdd"),
                    ("MN1", "sg13_hv_nmos", "n1", "n1", "vss", "vss"), ("3", "sg13_hv_nmos", "a_1_2#", "pg", "vss", "vss")]
    # Magic names the monitor's internal nets itself (only vdd / pg / vss are labelled): no card ties, every
    # MOS card is taken under its own name (the figure covers every MOS, as before)
    q = tmp_path / "y_pex.spice"
    q.write_text(".subckt t_mon vdd vss pg\nX0 a_5_6# a_7_8# vdd vdd sg13_hv_pmos w=1u l=10u\n"
                 "X1 a_7_8# a_7_8# vss vss sg13_hv_nmos w=2u l=10u\n.ends\n")
    assert checkmon.mon_devices(q, "t_mon", cell) == [("0", "sg13_hv_pmos", "a_5_6#", "a_7_8#", "vdd", "vdd"),
                                                      ("1", "sg13_hv_nmos", "a_7_8#", "a_7_8#", "vss", "vss")]


def _ramp(mos, temp, vr, seed=1):
    return {"mos": mos, "res": "res_typ", "temp": temp, "seed": seed, "vth_rise": vr, "vth_fall": vr - 0.11,
            "hyst": 0.11, "iq": 40e-9, "iq_up_1v2": 40e-9, "iq_dn_1v2": 41e-9, "pg_0v7": 1e-3}


def test_report_has_mismatch_and_post_layout_sections():
    from analysis import spec as specmod
    row = next(r for r in specmod.rows("monitor") if r["id"] == "vth_rise")
    ramps = [_ramp("mos_tt", 27.0, 1.20), _ramp("mos_ss", 125.0, 1.27)]
    mc = [_ramp("mos_ss_mismatch", 125.0, 1.27 + 0.01 * s, s) for s in (1, 2, 3)]
    verdicts = [specmod.judge(row, r["vth_rise"], checkmon.cond_name(r["mos"], r["temp"])) for r in ramps]
    verdicts += [specmod.judge(row, r["vth_rise"], checkmon.cond_name(r["mos"], r["temp"], r["seed"])) for r in mc]
    data = {"ramps": ramps, "mc": mc, "startup": [], "ratings": [], "runtime_s": 1.0, "overrides": {}, "info": [],
            "rates": [], "ramp_tr": 3.0, "cell": None}
    # seed 3 (1.30 V) fails the 1.296 V limit and is listed with its margin
    assert [v.ok for v in verdicts] == [True, True, True, True, False]
    pex = dict(data, verdicts=[v.to_dict() for v in verdicts[:2]], cell="build/x.spice", cell_rel="build/x.spice")
    md = checkmon.report_md(None, verdicts, data, "full", pex=pex)
    assert "| ss_mismatch 125C | 3 | 1.2800 | 1.3000 |" in md
    assert "FAIL (1 of 3)" in md and "Failing mismatch runs" in md
    assert "## Post-layout (extracted netlist) beside the schematic" in md
    assert "| ss 125C | 1.2700 / 1.2700 |" in md
