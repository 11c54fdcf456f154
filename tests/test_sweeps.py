"""Tests of analysis/sweeps.py.

Pure helpers are tested on synthetic data; the simulation tests run the --quick
subset once (5 stages, W = 32u, -15 dBm, 1 MOhm; about 2 minutes on 2 cores) into
build/sweeps/quick.  Needs $PDK_ROOT with the IHP SG13G2 kit and ngspice on PATH.
"""
import math

import numpy as np
import pytest

from analysis import circuit, sweeps


# ----------------------------------------------------------------- helpers (no simulator)

def test_amp_for_pin_power_law():
    # Pin = k A^2.2 exactly: ln A is linear in dBm, so the interpolation is exact
    amps = np.array([0.4, 0.6, 0.9, 1.3])
    pins = 10 * np.log10(2e-4 * amps ** 2.2 / 1e-3)
    target = -12.3
    a = sweeps.amp_for_pin(amps, pins, target)
    assert 10 * math.log10(2e-4 * a ** 2.2 / 1e-3) == pytest.approx(target, abs=1e-9)


def test_interp_uses_bracket_and_extrapolates():
    ms, ys = [-20.0, -16.0, -11.0, -9.0], [1.0, 2.0, 3.0, 10.0]
    assert sweeps.interp_target(ms, ys, -13.5) == pytest.approx(2.5)
    # unsorted input, exact sample
    assert sweeps.interp_target(ms[::-1], ys[::-1], -11.0) == pytest.approx(3.0)
    # extrapolation from the two nearest samples
    assert sweeps.interp_target(ms, ys, -8.0) == pytest.approx(13.5)


def test_next_amp_secant_converges_on_synthetic_chain():
    f = lambda a: 10 * math.log10(3e-4 * a ** 2.3 / 1e-3)  # noqa: E731
    pts = [(0.5, f(0.5))]
    for _ in range(4):
        a = sweeps.next_amp(pts, -10.0, 9.5)
        pts.append((a, f(a)))
    assert abs(pts[-1][1] + 10.0) < 0.01


def test_vx_optimum_parabola():
    vx = np.arange(0.15, 0.76, 0.05)
    pce = 0.7 - 3.0 * (vx - 0.43) ** 2
    x, y = sweeps.vx_optimum(vx, pce)
    assert x == pytest.approx(0.43, abs=1e-6)
    assert y == pytest.approx(0.7, abs=1e-6)


def test_limiter_netlisted_by_the_generator(tmp_path):
    # the shunt limiter is the generator's [shunt] (mode "ideal"), passed with --set; its tag is in the name
    nl, sub = sweeps.make_netlist(tmp_path, 5, 32.0, 0.44, lim={"k": 3, "w_um": 40.0, "ng": 10})
    assert sub == "s5w32vx440lim3p40_rect"
    assert nl == tmp_path / "s5w32vx440lim3p40.spice"
    text = nl.read_text()
    assert f".subckt {sub} rf vout vss\n" in text
    # stack from vout to vss through lim1, lim2; each diode-connected (gate = drain), bulk = source
    assert [ln for ln in text.splitlines() if ln.startswith("XML")] == [
        "XML1 lim1 lim1 vout vout sg13_hv_pmos w=40u l=0.4u ng=10 m=1",
        "XML2 lim2 lim2 lim1 lim1 sg13_hv_pmos w=40u l=0.4u ng=10 m=1",
        "XML3 vss vss lim2 lim2 sg13_hv_pmos w=40u l=0.4u ng=10 m=1",
    ]
    man = circuit.of_netlist(nl)
    assert man.params["shunt"] == {"diodes": 3, "w_um": 40.0, "l_um": sweeps.L_UM, "ng": 10}
    cell = man.rect
    assert cell.name == sub
    lim = cell.by_role("limiter")
    assert [d.name for d in lim] == ["ML1", "ML2", "ML3"]
    assert [d.spice for d in lim] == ["XML1", "XML2", "XML3"]
    nodes = ["vout", "lim1", "lim2", "vss"]
    for j, d in enumerate(lim):
        assert d.model == "sg13_hv_pmos"
        assert d.terminals == {"d": nodes[j + 1], "g": nodes[j + 1], "s": nodes[j], "b": nodes[j]}
        assert d.bulk["rule"] == "source" and d.bulk["net"] == nodes[j] and d.bulk["reason"]
        assert (d.w_um, d.l_um, d.ng, d.m) == (40.0, 0.4, 10, 1)
    assert sorted(n for n, x in cell.nets.items() if x.role == "limiter") == ["lim1", "lim2"]
    # without a limiter: the plain name, no limiter device
    nl0, sub0 = sweeps.make_netlist(tmp_path / "plain", 5, 32.0, 0.44)
    assert sub0 == "s5w32vx440_rect"
    assert "XML" not in nl0.read_text()
    assert circuit.of_netlist(nl0).rect.by_role("limiter") == []


# ----------------------------------------------------------------- quick simulation run

@pytest.fixture(scope="module")
def quick():
    return sweeps.run_quick()


def _pce(rows, vx):
    return [r for r in rows if abs(r["vx"] - vx) < 1e-9][0]["at"]["-15"]["pce"]


def test_quick_targets_hit_and_settled(quick):
    for r in quick["rows_b"]:
        a = r["at"]["-15"]
        assert a["nearest_err"] < 0.5           # a simulated point within 0.5 dB of -15 dBm
        assert a["pin_dbm"] == pytest.approx(-15.0, abs=0.05)
        assert a["settled"]


def test_quick_vx_near_optimum_beats_extremes(quick):
    rows = quick["rows_b"]
    p = _pce(rows, 0.45)
    assert p > _pce(rows, 0.15) + 0.05
    assert p > _pce(rows, 0.75) + 0.05
    assert 0.4 < p < 0.95


def test_quick_vout_rises_with_pin(quick):
    for r in quick["rows_b"] + quick["sens"]:
        pts = sorted(r["points"], key=lambda p: p["pin_dbm"])
        v = [p["vout"] for p in pts]
        assert all(b > a for a, b in zip(v, v[1:])), r.get("vx", r.get("cond"))


def test_quick_sensitivity_plausible(quick):
    s = quick["sens"][0]
    # Vout = 1 V into 1 MOhm is 1 uW: needs more than that delivered, and well below -15 dBm
    assert -30.0 + 0 < s["pin_1v_dbm"] < -20.0
    assert 10 ** (s["pin_1v_dbm"] / 10) * 1e-3 > 1e-6
