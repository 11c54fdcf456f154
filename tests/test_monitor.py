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


def test_cell_template_fills():
    text = monitor.Sizes().fill("tag")
    assert ".subckt tag_mon vdd pg vss" in text
    assert "{" not in text and "}" not in text
