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
    try:
        monitor.runner.stagerect_bin()
    except RuntimeError:
        pytest.skip("stagerect binary not built")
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
