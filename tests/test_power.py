"""The delivered-power measurement on a known load: a resistor takes A^2/(2R)."""
import math
from pathlib import Path

import pytest

from analysis import circuit
from analysis import rectbench
from analysis.runner import REPO

CASE = REPO / "tests" / "cases" / "resistor_dut.spice"
# the DUT as a one-stage block with no ladder node: the bench starts from vout only
ONE = circuit.Cell({"name": "rdut", "kind": "rectifier", "ports": ["rf", "vout", "vss"], "stages": 1,
                    "devices": [], "nwells": [], "nets": [{"name": "vout", "role": "vout", "stage": 1}]})


@pytest.mark.parametrize("amp", [0.1, 0.7])
def test_resistor_power(amp, tmp_path):
    r = rectbench.run_once(CASE, "rdut", ONE, rectbench.Cond(), amp, 920e6, 1e6, 1e-12, 0.0,
                           REPO / "build" / "test_power" / f"a{amp}", ncyc=20, nmeas=10)
    expect = amp ** 2 / 2 / 2e3
    assert r["pin"] == pytest.approx(expect, rel=0.01)
    # and Vout of the (unpowered) output stays at zero
    assert abs(r["vout"]) < 1e-3


def test_pce_definition():
    res = rectbench.Result(amp=1, pin_w=1e-5, vout=1.0, pce=1.0 ** 2 / 1e6 / 1e-5, drift_v_per_s=0,
                           settle_err_v=0, settled=True)
    assert res.pce == pytest.approx(0.1)
    assert res.pin_dbm == pytest.approx(-20.0)
