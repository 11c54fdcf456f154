"""Tests of analysis/sweeps.py.

Pure helpers are tested on synthetic data; the simulation tests run the --quick
subset once (5 stages, W = 32u, -15 dBm, 1 MOhm; about 2 minutes on 2 cores) into
build/sweeps/quick.  Needs $PDK_ROOT with the IHP SG13G2 kit and ngspice on PATH.
"""
import math

import numpy as np
import pytest

from analysis import sweeps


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


def test_limiter_insertion(tmp_path):
    nl = tmp_path / "t.spice"
    nl.write_text(".subckt t_rect rf vout vss\nXM1 vss g1 a1 vss sg13_hv_nmos w=8u l=0.45u ng=2 m=1\n.ends t_rect\n")
    out, sub = sweeps.add_limiter(nl, "t_rect", {"k": 3, "w_um": 40.0, "ng": 10}, tmp_path / "o")
    devs = sweeps.devices_of(out)
    assert sub == "t_lim3p40_rect"
    assert [d[0] for d in devs] == ["XM1", "XML1", "XML2", "XML3"]
    # stack from vout to vss, each diode-connected (gate = drain), bulk = source
    assert devs[1][1:5] == ("lim1", "lim1", "vout", "vout")
    assert devs[3][1:5] == ("vss", "vss", "lim2", "lim2")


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
