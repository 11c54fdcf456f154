"""Pure helpers of analysis/checktag.py (no simulator)."""
import numpy as np
import pytest

from analysis import checktag as ct
from analysis import circuit
from analysis import runner

@pytest.fixture(scope="module")
def tag(tmp_path_factory):
    """The tag netlist and its manifest, as the generator writes them."""
    d = tmp_path_factory.mktemp("tag")
    nl = runner.netlist(runner.REPO / "variants" / "tag.toml", d)
    return nl, circuit.of_netlist(nl)


def block_of(p, cell):
    sub, body = ct.parse_netlist(p)
    return ct.Block(p, sub, cell, circuit.instances(body, cell), 1e6, 1e-11, 9.2e8)


def test_compensated_and_stress_devices_come_from_the_manifest(tag):
    nl, man = tag
    blk = block_of(nl, man.rect)
    assert blk.subckt == "tag_rect" and blk.stages == man.params["stages"] == 5
    # the compensated set is the manifest's (chain and first device), in netlist order
    assert [d.name for d in blk.compensated] == [x.spice for x in man.rect.compensated]
    assert [x.name for x in man.rect.compensated] == [f"M{k}" for k in range(1, 11)]
    assert {x.role for x in man.rect.compensated} == {"first", "chain"}
    # the stress rows run over every MOS of the block: the manifest's MOS, each tied to its card
    assert [d.name for d in blk.devices] == [x.spice for x in man.rect.devices if x.mos]
    assert all(d.of is not None and d.of.spice == d.name for d in blk.devices)
    assert blk.main_geometry() == {"w_um": 32.0, "l_um": 0.4, "ng": 8}
    assert "g2" in blk.nodes and "vbn" in blk.nodes and "vout" not in blk.nodes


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
    assert not v["vx_error"].ok and not v["vx_error"].settled
    assert any("unsettled point(s) at -20.5 dBm" in n for n in v["vx_error"].notes) and v["vx_error"].condition == "c"
    assert all(x.ok for r, x in v.items() if r != "vx_error")
    # ... and -14.5 dBm brackets -14 dBm (vout_at_m14); the stress maximum decides stress
    pts[5]["settled"] = True
    pts[11]["settled"] = False
    pts[23]["vds_max"] = 2.0
    pts[23]["settled"] = False
    v = {x.row: x for x in ct.evaluate(pts, 0.46, rowmap, "c", set(rowmap))[0]}
    assert {r for r, x in v.items() if not x.ok} == {"vout_at_m14", "stress"}
    v, _ = ct.evaluate(pts[:-3], 0.46, rowmap, "c", {"pce_peak"})
    assert not v[0].ok and any("covers" in n for n in v[0].notes)


def test_extracted_fingers_oriented_and_grouped(tmp_path, tag):
    """An extracted netlist: one instance per finger, drain/source named either way round.  Each finger is
    tied to the manifest device with its nets (M2: drain b1, gate g2, source a1) and turned so that its
    drain is the manifest's."""
    body = "".join(f"X{k} {'b1 g2 a1' if k % 2 else 'a1 g2 b1'} b1 sg13_hv_pmos w=4u l=0.4u ng=1 m=1\n"
                   for k in range(8))
    p = tmp_path / "x.spice"
    p.write_text(f".subckt x_rect rf vout vss\n{body}.ends x_rect\n")
    blk = block_of(p, tag[1].rect)
    assert len(blk.compensated) == 8 and {d.of.name for d in blk.compensated} == {"M2"}
    assert all(d.d == "b1" and d.s == "a1" for d in blk.compensated)


def test_rc_extracted_fingers_on_subnodes(tmp_path, tag):
    """An R + C extracted netlist puts every finger terminal on a subnode of its net (a1_t3, b1_t0, g2_t1):
    the fingers are still tied to the manifest's M2 through the nets of their subnodes and oriented by
    them; an unnamed extracted net (x.t1) belongs to no manifest net and its device to no manifest device."""
    body = "".join(f"X{k} {f'b1_t{k} g2_t{k} a1_t{k}' if k % 2 else f'a1_t{k} g2 b1'} b1_t9 sg13_hv_pmos "
                   f"w=4u l=0.4u ng=1 m=1\n" for k in range(8))
    body += "X9 x.t1 x.t1 b1_t2 x.t1 sg13_hv_pmos w=0.6u l=14u ng=1 m=1\n"     # an aux diode: not main chain
    p = tmp_path / "x.spice"
    p.write_text(f".subckt x_rect rf vout vss\n{body}.ends x_rect\n")
    cell = tag[1].rect
    blk = block_of(p, cell)
    assert cell.net_of("a3_t14") == "a3" and cell.net_of("a_7260_14834.t9") is None and cell.net_of("g2") == "g2"
    assert len(blk.compensated) == 8
    assert all(cell.net_of(d.d) == "b1" and cell.net_of(d.s) == "a1" for d in blk.compensated)
    assert blk.devices[-1].of is None
    assert blk.main_geometry() == {"w_um": 32.0, "l_um": 0.4, "ng": 8}
