"""Tests of the sg13_hv_pmos hand extraction and the Vx optimum (analysis/handcalc.py).

Runs the DC bench once (tt, 27 C; well under a second of ngspice) into build/hand/test_tt_27C.
Needs $PDK_ROOT with the IHP SG13G2 kit and ngspice on PATH.
"""
import math

import pytest

from analysis import handcalc, runner


@pytest.fixture(scope="module")
def p():
    return handcalc.extract(("tt", 27.0), rundir=runner.BUILD / "hand" / "test_tt_27C")


def test_slope_factor_physical(p):
    # n = 1 + Cdep/Cox; n <= 1 is impossible, n >= 2 would mean a depletion
    # capacitance larger than the oxide capacitance (not a 3.3 V thick-oxide device).
    assert 1.0 < p["n"] < 2.0
    assert 1.0 < p["n_bd"] < 2.0


def test_vth_plausible(p):
    # Thick-oxide (3.3 V) pmos: enhancement mode and |Vth| well below a third of the
    # 3.3 V rating; such devices sit at roughly 0.5-0.8 V.  0.35..0.9 V at tt 27 C.
    assert 0.35 < p["vth"] < 0.9


def test_mucox_plausible(p):
    # Cox of a ~7 nm gate oxide ~5 fF/um2; hole mobility 30..150 cm2/Vs -> 15..75 uA/V2.
    assert 10e-6 < p["mucox"] < 80e-6


def test_subthreshold_is_exponential(p):
    # ln Id linear in Vgs over the steepest window: rms deviation < 5 % of the current,
    # over at least three decades of current.
    assert p["sub_fit_rms_ln"] < 0.05
    assert p["sub_decades"] >= 3.0


def test_bulk_drain_lowers_threshold(p):
    # bulk = drain forward-biases the source-bulk junction by |Vds| in conduction:
    # body effect lowers the threshold (the reason for the connection, paper sec. 2).
    assert p["dvth_bd"] > 0.0


def test_eq6_decreases_with_rl(p):
    rls = [100e3, 300e3, 1e6, 3e6]
    v = [handcalc.vx_opt_eq6(p, r) for r in rls]
    assert all(b < a for a, b in zip(v, v[1:]))
    c = [handcalc.vx_opt_corrected(p, r) for r in rls]
    assert all(b < a for a, b in zip(c, c[1:]))


def test_eq6_printed_counts_vth_twice(p):
    for rl in (300e3, 1e6):
        assert handcalc.vx_opt_eq6(p, rl) - handcalc.vx_opt_corrected(p, rl) == pytest.approx(p["vth"], abs=1e-12)


@pytest.mark.parametrize("rl", [1e6, 300e3])
@pytest.mark.parametrize("pin", [-15.0, -10.0])
def test_numeric_optimum_is_maximum(p, rl, pin):
    vx = handcalc.vx_opt_numeric(p, rl, pin)
    best = handcalc.pce(p, rl, vx, pin)
    assert 0.0 < best < 1.0
    assert handcalc.pce(p, rl, vx - 0.05, pin) < best
    assert handcalc.pce(p, rl, vx + 0.05, pin) < best
    # the stationary point of eqs (3)-(5) is the one-Vth form (Is ~ nVT/RL), not eq. (6) as printed
    assert abs(vx - handcalc.vx_opt_corrected(p, rl)) < 0.02
    assert abs(vx - handcalc.vx_opt_eq6(p, rl)) > 0.3


def test_large_bessel_argument_is_finite(p):
    # -10 dBm into 300 kOhm..1 MOhm drives x = Vm/nVT into the hundreds; I0(x) itself would overflow near 700
    vm, vo, eff = handcalc.operating_point(p, 1e6, 0.5, 1e-2)  # +10 dBm: x ~ 800
    assert math.isfinite(vo) and 0 < vo < vm and 0 < eff < 1
