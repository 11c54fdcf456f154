"""Measurement logic of analysis/monitor.py on synthetic ramps (no ngspice)."""
import numpy as np
import pytest

from analysis import monitor


def _record(vr=1.2, vf=1.09, vhi=1.6, vlo=0.6, n=4001):
    t = np.linspace(0, 2.0, n)
    vdd = np.where(t <= 1.0, vhi * t, vhi - (vhi - vlo) * (t - 1.0))
    pg = np.zeros_like(t)
    state = False
    for k, v in enumerate(vdd):
        if not state and v >= vr:
            state = True
        if state and v <= vf and t[k] > 1.0:
            state = False
        pg[k] = v if state else 0.0
    idd = -(vdd / 40e6)
    return t, vdd, pg, idd


def test_thresholds_and_hysteresis():
    t, vdd, pg, idd = _record()
    r = monitor.analyse_ramp(t, vdd, pg, idd)
    assert r["vth_rise"] == pytest.approx(1.2, abs=2e-3)
    assert r["vth_fall"] == pytest.approx(1.09, abs=2e-3)
    assert r["hyst"] == pytest.approx(0.11, abs=4e-3)
    assert r["iq"] == pytest.approx(30e-9, rel=0.01)
    assert r["pg_0v7"] == pytest.approx(0.0)


def test_divider_closes_on_targets():
    rt, ra, rs = monitor.divider_for(0.78, 1.2, 1.09, 50e6)
    vr = 0.78
    assert vr * (rt + ra) / ra == pytest.approx(1.2)
    assert vr * (rt + ra + rs) / (ra + rs) == pytest.approx(1.09)
    assert (rt + ra + rs) * monitor.RHIGH_OHM_PER_UM == pytest.approx(50e6)


def test_sizes_come_from_variant():
    s = monitor.sizes(overrides={"monitor.r2_l_um": 1000.0})
    assert s["r2_l_um"] == 1000.0
    assert s["res_w_um"] == 0.5


def test_cell_is_netlister_subckt(tmp_path):
    monitor.runner.stagerect_bin()     # a missing binary fails the test (make setup builds it)
    f, sub = monitor.cell(tmp_path, overrides={"monitor.rs_l_um": 2000.0})
    text = (tmp_path / f).read_text()
    assert sub == "tag_mon"
    assert ".subckt tag_mon vdd pg vss" in text
    assert "XRS h vss vss rhigh w=0.5u l=200u b=9 m=1" in text


def test_bench_templates_fill():
    for tpl in (monitor.RAMP, monitor.STARTUP):
        text = tpl.read_text().format(
            mos="mos_tt", res="res_typ", cap="cap_typ", temp=27, seed=1, cell="tag.spice", sub="tag_mon",
            vhi=1.6, vlo=0.6, tr=1e-3, th=2e-3, t2=3e-3, t3=4e-3, tstep=1e-6, tmax=1e-5, out="x.txt")
        assert "X1 vdd pg 0 tag_mon" in text and ".include tag.spice" in text


def test_iq_leaves_out_the_switching_transient():
    # the rising threshold lands on 1.2 V; a 2 us crowbar spike there must not be read as Iq
    t, vdd, pg, idd = _record(vr=1.2)
    t = t * 1e-3   # 2 ms record, 0.5 us steps: the 20 us guard spans many samples
    k = int(np.argmin(np.abs(vdd[: len(vdd) // 2] - 1.2)))
    spike = idd.copy()
    spike[k - 1:k + 2] -= 400e-9
    r = monitor.analyse_ramp(t, vdd, pg, spike)
    assert r["iq_up_1v2"] == pytest.approx(30e-9, rel=0.02)


def test_extracted_cell_maps_ports_by_name(tmp_path):
    src = tmp_path / "x_pex.spice"
    src.write_text("* magic\n.subckt tag_mon pg vss vdd\nX1 pg vss vdd vdd sg13_hv_pmos w=1u l=1u\n.ends\n")
    (tmp_path / "run").mkdir()
    f, sub = monitor.cell(tmp_path / "run", cellsrc=src)
    text = (tmp_path / "run" / f).read_text()
    assert sub == "tag_mon_bench"
    assert ".subckt tag_mon_bench vdd pg vss\nXc pg vss vdd tag_mon\n" in text
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt tag_mon a b c\n.ends\n")
    with pytest.raises(RuntimeError, match="no port vdd"):
        monitor.extracted_cell(tmp_path, bad)


def test_cond_corner_and_mismatch():
    c = monitor.Cond("mos_ss_mismatch", "res_typ_mismatch", 125.0, 3)
    assert c.corner == "mos_ss" and c.mismatch and c.cap == "cap_typ_mismatch"
    assert not monitor.Cond().mismatch
