"""Pure helpers of analysis/checktag.py (no simulator)."""
import numpy as np
import pytest

from analysis import checktag as ct

NET = """* test
.subckt t_rect rf vout vss
XM1 vss vbn a1 vss sg13_hv_nmos w=8u l=0.45u ng=2 m=1
XM2 b1 g2 a1 b1 sg13_hv_pmos w=32u l=0.4u ng=8 m=1
XPA2_1 x2_1 x2_1 b1 x2_1 sg13_hv_pmos w=4u l=0.4u ng=1 m=1
XM3 a2 g3 b1 a2 sg13_hv_pmos w=32u l=0.4u ng=8 m=1
XML vout lg vss vss sg13_hv_nmos w=40u l=0.45u ng=8 m=1
XC1 rf a1 cap_cmim w=25u l=25u m=1
.ends t_rect
.subckt t_mon vdd pg vss
XMP1 n1 pb vdd vdd sg13_hv_pmos w=2u l=10u ng=1 m=1
.ends t_mon
"""


def test_parse_and_compensated(tmp_path):
    p = tmp_path / "t.spice"
    p.write_text(NET)
    sub, devs = ct.parse_netlist(p)
    assert sub == "t_rect" and [d.name for d in devs] == ["XM1", "XM2", "XPA2_1", "XM3", "XML"]
    blk = ct.Block(p, sub, 2, devs, 1e6, 1e-11, 9.2e8)
    # limiter XML (vout-vss) and the aux diode are not compensated main-chain devices
    assert [d.name for d in blk.compensated] == ["XM1", "XM2", "XM3"]
    assert blk.main_geometry() == {"w_um": 32.0, "l_um": 0.4, "ng": 8}
    assert "x2_1" in blk.nodes and "vout" not in blk.nodes


def test_span_interpolated_edges():
    ps = [-25, -20, -15, -10, -5, 0]
    ys = [10, 30, 30, 10, 30, 30]
    # first run: 20 % crossed at -22.5 and -12.5 -> 10 dB; second: -7.5..0 -> 7.5 dB
    assert ct.span_above(ps, ys, 20) == pytest.approx(10.0)
    # clipping to -25..0 and a span from the lower edge
    assert ct.span_above([-26, -24, -20], [25, 25, 15], 20) == pytest.approx(1.0 + 2.0)
    assert ct.span_above(ps, [0] * 6, 20) == 0.0


def test_upto_interpolates_to_limit():
    assert ct.upto([-2, -1, 1], [1.0, 2.0, 4.0], 0.0) == pytest.approx(3.0)
    assert ct.upto([-2, -1], [1.0, 2.0], 0.0) == pytest.approx(2.0)


def test_evaluate_flags_unsettled_and_coverage():
    rowmap = {r["id"]: r for r in ct.specmod.rows("tag")}
    pts = []
    for p in np.arange(-25.5, 1.0, 1.0):
        pts.append({"pin_dbm": p, "amp": 1.0 + p / 100, "vout": 2.0, "pce": 0.5, "settled": True,
                    "vx": {"XM2": 0.45}, "vds_max": 1.0, "vgs_max": 1.0, "fwd_sb": 0.2, "worst": {}})
    v, _ = ct.evaluate(pts, 0.46, rowmap, "c", set(rowmap))
    assert all(x.ok for x in v) and {x.row for x in v} == {"vout_at_m14", "pce_span", "pce_peak",
                                                            "vx_error", "stress", "fwd_sb"}
    # an unsettled point taints exactly the rows it decides: -20.5 dBm brackets the Vx range's lower end
    pts[5]["settled"] = False
    v = {x.row: x for x in ct.evaluate(pts, 0.46, rowmap, "c", set(rowmap))[0]}
    assert not v["vx_error"].ok and "unsettled point(s) at -20.5 dBm" in v["vx_error"].condition
    assert all(x.ok for r, x in v.items() if r != "vx_error")
    # ... and -14.5 dBm brackets -14 dBm (vout_at_m14); the stress maximum decides stress
    pts[5]["settled"] = True
    pts[11]["settled"] = False
    pts[23]["vds_max"] = 2.0
    pts[23]["settled"] = False
    v = {x.row: x for x in ct.evaluate(pts, 0.46, rowmap, "c", set(rowmap))[0]}
    assert {r for r, x in v.items() if not x.ok} == {"vout_at_m14", "stress"}
    v, _ = ct.evaluate(pts[:-3], 0.46, rowmap, "c", {"pce_peak"})
    assert not v[0].ok and "covers" in v[0].condition


def test_extracted_fingers_oriented_and_grouped(tmp_path):
    """An extracted netlist: one instance per finger, drain/source named either way round.  The
    bulk-tied terminal is taken as the drain, and the fingers of one device add up in main_geometry."""
    body = "".join(f"X{k} {'b1 g2 a1' if k % 2 else 'a1 g2 b1'} b1 sg13_hv_pmos w=4u l=0.4u ng=1 m=1\n"
                   for k in range(8))
    p = tmp_path / "x.spice"
    p.write_text(f".subckt x_rect rf vout vss\n{body}.ends x_rect\n")
    sub, devs = ct.parse_netlist(p)
    blk = ct.Block(p, sub, 2, devs, 1e6, 1e-11, 9.2e8)
    assert len(blk.compensated) == 8
    assert all(d.d == "b1" and d.s == "a1" for d in blk.compensated)
    assert blk.main_geometry() == {"w_um": 32.0, "l_um": 0.4, "ng": 8}


def test_rc_extracted_fingers_on_subnodes(tmp_path):
    """An R + C extracted netlist puts every finger terminal on a subnode of its net (a1_t3, b1_t0, g2_t1):
    the fingers are still main-chain devices, oriented by the net of their bulk, and one device in
    main_geometry (Vx_opt of the whole device, not of a 4 um finger)."""
    body = "".join(f"X{k} {f'b1_t{k} g2_t{k} a1_t{k}' if k % 2 else f'a1_t{k} g2 b1'} b1_t9 sg13_hv_pmos "
                   f"w=4u l=0.4u ng=1 m=1\n" for k in range(8))
    body += "X9 x.t1 x.t1 b1_t2 x.t1 sg13_hv_pmos w=0.6u l=14u ng=1 m=1\n"     # an aux diode: not main chain
    p = tmp_path / "x.spice"
    p.write_text(f".subckt x_rect rf vout vss\n{body}.ends x_rect\n")
    sub, devs = ct.parse_netlist(p)
    blk = ct.Block(p, sub, 2, devs, 1e6, 1e-11, 9.2e8)
    assert ct.base_net("a3_t14") == "a3" and ct.base_net("a_7260_14834.t9") == "a_7260_14834"
    assert len(blk.compensated) == 8
    assert all(ct.base_net(d.d) == "b1" and ct.base_net(d.s) == "a1" for d in blk.compensated)
    assert blk.main_geometry() == {"w_um": 32.0, "l_um": 0.4, "ng": 8}
