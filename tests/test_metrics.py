"""Per-point device metrics of the spec gate (analysis.checktag.point_metrics) and the post-layout gate's
reuse key (verify/report_layout.netlist_key): independent of how a netlist names a MOS's diffusions or
orders its elements.  Synthetic waveforms, no simulator."""
import importlib.util
import math

import numpy as np

from analysis import checktag as ct
from analysis import circuit
from analysis import rectbench as rb
from analysis import runner

F = 920e6


# one compensated main-chain pmos M2 (drain = bulk = vout, source a1, gate g), as a manifest states it
M2 = circuit.Device(name="M2", spice="XM2", kind="pmos", model="sg13_hv_pmos", ideal=False, role="chain",
                    compensated=True, compensated_by="g", terminals={"d": "vout", "g": "g", "s": "a1", "b": "vout"},
                    bulk={"net": "vout", "rule": "drain"}, w_um=4.0, l_um=0.4, ng=1, m=1)
CELL = circuit.Cell({"name": "t_rect", "kind": "rectifier", "ports": ["rf", "vout", "vss"], "stages": 1,
                     "devices": [], "nwells": [],
                     "nets": [{"name": n, "role": r} for n, r in (("rf", "rf"), ("vout", "vout"), ("vss", "vss"),
                                                                  ("a1", "pumped"), ("g", "gate"))]})


def block(devs):
    return ct.Block(runner.REPO / "x.spice", "t_rect", CELL, devs, 1e6, 10e-12, F)


def mos(d, g, s, b):
    return circuit.Mos("XM2", d, g, s, b, "sg13_hv_pmos", 4.0, 0.4, 1, (d, g, s, b), M2)


def waves():
    """One bulk-to-drain PMOS between a1 (high in the first half cycle) and vout, gate g; 100 cycles."""
    t = np.linspace(0, 100 / F, 100 * 50 + 1)
    a1 = 1.0 + 0.6 * np.sin(2 * math.pi * F * t)    # conducts when a1 > vout
    return {"t": t, "rf": a1, "vout": np.full_like(t, 1.2), "a1": a1, "g": np.full_like(t, 0.75)}


def result():
    return rb.Result(amp=0.6, pin_w=1e-5, vout=1.2, pce=0.1, drift_v_per_s=0.0, settle_err_v=0.0, settled=True,
                     extra={"runs": 1, "ic_vout": 1.2})


def test_metrics_do_not_depend_on_the_named_source():
    w = waves()
    # as the netlister writes it (drain = bulk = vout) and as an extracted finger may name it
    named = mos("vout", "g", "a1", "vout")
    swapped = mos("a1", "g", "vout", "vout")
    m1 = ct.point_metrics(block([named]), result(), w)
    m2 = ct.point_metrics(block([swapped]), result(), w)
    for k in ("vds_max", "vgs_max", "fwd_sb"):
        assert m1[k] == m2[k], k
    # forward bias of the p+(a1)/n-well(vout) junction: max(a1) - vout = 1.6 - 1.2
    assert abs(m1["fwd_sb"] - 0.4) < 5e-3
    # |Vg - V(a1)| peaks at 1.6 - 0.75; |Vg - vout| is 0.45
    assert abs(m1["vgs_max"] - 0.85) < 5e-3
    # Vx from the bulk-tied drain either way: vout - g
    assert abs(m1["vx"]["XM2"] - 0.45) < 1e-9 and abs(m2["vx"]["XM2"] - 0.45) < 1e-9


def test_reverse_biased_pmos_has_no_forward_bias():
    w = waves()
    w["vout"] = np.full_like(w["t"], 2.0)     # well above a1 at all times
    d = mos("vout", "g", "a1", "vout")
    assert ct.point_metrics(block([d]), result(), w)["fwd_sb"] <= 0.0


def load_report_layout():
    spec = importlib.util.spec_from_file_location("report_layout", runner.REPO / "verify" / "report_layout.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_gate_reuse_key_ignores_capacitor_order_and_names(tmp_path):
    rl = load_report_layout()
    a = tmp_path / "a.spice"
    b = tmp_path / "b.spice"
    c = tmp_path / "c.spice"
    a.write_text(".subckt t rf vout vss\nX0 a b c d sg13_hv_pmos w=1u\nC0 a vss 1.2f\nC1 b vss 3.4f\n.ends\n")
    b.write_text(".subckt t rf vout vss\nX0 a b c d sg13_hv_pmos w=1u\nC0 b vss 3.4f\nC1 a vss 1.2f\n.ends\n")
    c.write_text(".subckt t rf vout vss\nX0 a b c d sg13_hv_pmos w=1u\nC0 b vss 3.5f\nC1 a vss 1.2f\n.ends\n")
    assert rl.netlist_key(a) == rl.netlist_key(b)
    assert rl.netlist_key(a) != rl.netlist_key(c)
