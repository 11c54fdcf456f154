"""Planted circuit faults (issue 3, deliverable 4): the spec gate must catch them.

Faults are netlist edits made by this test on a copy of the generated .spice (never on sources):
(a) the middle main-chain PMOS shrunk to a tenth of its W/L (W/10, same L) -> the PCE rows
    (pce_span, pce_peak) must FAIL;
(b) one auxiliary diode (the first diode of the middle compensated PMOS's Vx stack) with its bulk
    tied to its source instead of its drain -> the Vx row (and the node variant's 1 V sensitivity
    row) must FAIL.  variants/tag.toml must be in aux mode (a test asserts it).

"Exactly those rows": each faulted circuit goes through the CI form of the gate at tt 27 C on the rows
its fault is meant to fail (a: vout_at_m14, pce_span, pce_peak over -25..-8 dBm, where PCE is above 6 %
and the span ends; b: vx_error over -20..-5 dBm), and the test asserts
    fails(faulted) == fails(unfaulted) | EXPECTED
on those rows.  The unfaulted verdicts come from the session's CI gate (tag_short fixture).

Where a fault is not caught it is an entry of spec/unmet.toml (kind "fault not caught", with its figure
and the reason); analysis.unmet.check_fault holds the outcome against the list both ways: a fault not
caught and not listed fails, a fault caught and still listed fails (the list must shrink).
- (a): the tag chain has about 2.4x margin on peak PCE, and W/10 of one of ten devices costs about
  n VT ln 10 (~80 mV) of one stage's drop and 1-2 %-points of PCE: listed (docs/aux_chain_design.md 0.8).
- (b): the unfaulted design already fails vx_error at tt 27 C (bulk-to-drain diodes do not track the
  optimum, docs/aux_chain_design.md 0.5), so the row verdict alone cannot tell the fault; the test
  asserts in addition that, on settled points only, the faulted Vx error exceeds the unfaulted one by
  more than the row's limit (50 mV).  The 1 V sensitivity row (node variant) is not caught: listed.
Needs $PDK_ROOT and ngspice.
"""
import os
from pathlib import Path

import pytest

from analysis import checktag as ct
from analysis import circuit
from analysis import runner
from analysis import spec as specmod
from analysis import unmet

# STAGERECT_FAULT_VARIANT: another variant file (e.g. variants/tag_ideal.toml for a quick check of fault (a))
VARIANT = Path(os.environ.get("STAGERECT_FAULT_VARIANT", runner.REPO / "variants" / "tag.toml"))
OUT = runner.BUILD / "faults" / VARIANT.stem
COND = [("mos_tt", 27.0)]
ROWS_A, RANGE_A = {"vout_at_m14", "pce_span", "pce_peak"}, (ct.PIN_LO, -8.0)
ROWS_B, RANGE_B = {"vx_error"}, (ct.VX_LO, ct.VX_HI)
EXPECT_A = {"pce_span", "pce_peak"}
EXPECT_B = {"vx_error"}
CI = ct.FORMS["ci"]       # the CI form of the gate: step and bench budget


def aux_mode() -> bool:
    """The variant as the generator validated it (its manifest) is in compensation mode aux."""
    nl = runner.netlist(VARIANT, OUT / "mode")
    return circuit.of_netlist(nl).params["compensation"]["mode"] == "aux"


# ----------------------------------------------------------------- faults planted by device role

def middle_main_pmos(blk):
    """The middle device of the main chain (role chain, in netlist order), as the manifest states it."""
    chain = blk.cell.by_role("chain")
    return chain[len(chain) // 2]


def aux_diode_for(blk, dev):
    """The first diode of dev's Vx stack: role aux_diode, serving dev, its source on dev's drain."""
    for x in blk.cell.by_role("aux_diode"):
        if x.serves == dev.name and x.terminals["s"] == dev.terminals["d"]:
            return x
    return None


def _card(text: str, element: str):
    """The card of element ``element`` (its name in the simulation netlist) in a netlist text."""
    for line in text.splitlines():
        c = circuit.card(line)
        if c is not None and c.name.lower() == element.lower():
            return c
    raise AssertionError(f"no card {element}")


def shrink_device(text: str, name: str, factor: float = 10.0) -> str:
    """W -> W/factor (L kept: W/L a factor smaller); ng reduced if W/ng would fall below 0.30 um.
    ``name``: the element's name in the netlist (the manifest's ``spice``)."""
    c = _card(text, name)
    w = c.param_um("w") / factor
    ng = max(1, min(c.param_int("ng", 1), int(w / 0.30)))
    p = dict(c.params, w=f"{w:g}u", ng=str(ng))
    new = " ".join([c.name, *c.nodes, c.model] + [f"{k}={v}" for k, v in p.items()])
    return text.replace(c.line, new + f"   $ FAULT (a): W/{factor:g}", 1)


def bulk_to_source(text: str, dev) -> str:
    """The bulk of manifest device ``dev`` tied to its source instead of its drain."""
    c = _card(text, dev.spice)
    d, g, s, _ = c.nodes
    new = " ".join([c.name, d, g, s, s, c.model] + [f"{k}={v}" for k, v in c.params.items()])
    return text.replace(c.line, new, 1)


def faulted_block(blk, text: str, tag: str):
    out = OUT / tag
    out.mkdir(parents=True, exist_ok=True)
    p = out / Path(blk.netlist).name
    p.write_text(text)
    return ct.make_block(VARIANT, p, {}, out)


def gate(blk, tag, rows, pin_range, start_points=None):
    """CI form of the gate at tt 27 C on these rows: ({row: verdict}, sweep points, Vx optimum).
    start_points: the unfaulted gate's points per condition; the faulted circuit is then simulated at
    their amplitudes from their settled states (checktag.resweep), not swept from scratch."""
    verdicts, infos, raw, _, _ = ct.run_gate(blk, COND, CI.step_db, set(rows), 0, OUT / tag / "run", pin_range,
                                             bench_kw=CI.bench_kw, start_points=start_points)
    return {v.row: v for v in verdicts}, raw["tt 27C"], infos["tt 27C"]["vx_opt"]


def vx_error_settled(points, vx_opt):
    """max |Vx - Vx_opt| over compensated devices and settled points inside -20..-5 dBm."""
    return max((abs(x - vx_opt) for q in points if q["settled"] and ct.VX_LO <= q["pin_dbm"] <= ct.VX_HI
                for x in q["vx"].values()), default=float("nan"))


# ----------------------------------------------------------------- fixtures

@pytest.fixture(scope="module")
def faulted(base_blk, base):
    """Both faulted circuits through the gate and the 1 V sensitivity of the unfaulted and fault-(b)
    circuits, as pool jobs, after the unfaulted CI gate (base): each faulted circuit is simulated at the
    unfaulted sweep's amplitudes, from its settled states (every node), so no faulted sweep starts from
    scratch.  {"a": (device, gate), "b": (diode, gate), "sens": (unfaulted, faulted)}."""
    text = Path(base_blk.netlist).read_text()
    dev = middle_main_pmos(base_blk)
    start = {"tt 27C": base[1]}
    jobs = [("fault (a)", lambda: (dev.name, gate(faulted_block(base_blk, shrink_device(text, dev.spice), "a_shrink"),
                                                  "a_shrink", ROWS_A, RANGE_A, start)))]
    keys = ["a"]
    d = aux_diode_for(base_blk, dev) if aux_mode() else None
    if d is not None:
        blk_b = faulted_block(base_blk, bulk_to_source(text, d), "b_bulk")
        jobs.append(("fault (b)", lambda: (d.name, gate(blk_b, "b_bulk", ROWS_B, RANGE_B, start))))
        keys.append("b")
        if isinstance(_sens_predicted(), (int, float)):
            for k, b in (("sens0", base_blk), ("sens1", blk_b)):
                jobs.append((f"sens_1v {k}", lambda b=b, k=k: ct.sens_1v(b, OUT / "b_sens" / k, bench_kw=CI.bench_kw)))
                keys.append(k)
    res = dict(zip(keys, runner.pool(jobs, "faults")))
    if "sens0" in res:
        res["sens"] = (res.pop("sens0"), res.pop("sens1"))
    return res


@pytest.fixture(scope="module")
def base_blk():
    return ct.make_block(VARIANT, None, {}, OUT / "base")


@pytest.fixture(scope="module")
def base(base_blk, tag_short):
    """Unfaulted (verdicts, points) at tt 27 C: from the session's CI spec gate (same benches, step
    and rows), unless STAGERECT_FAULT_VARIANT names another variant (then simulated here)."""
    if "STAGERECT_FAULT_VARIANT" in os.environ:
        vs, pts, _ = gate(base_blk, "base", ROWS_A | ROWS_B, (ct.PIN_LO, ct.PIN_HI))
        return vs, pts
    from types import SimpleNamespace
    return ({v["row"]: SimpleNamespace(**v) for v in tag_short["verdicts"]
             if v["condition"] == "tt 27C" and v["row"] in ROWS_A | ROWS_B},
            tag_short["points"]["tt 27C"])


def fails(vs):
    return {r for r, v in vs.items() if not v.ok}


# ----------------------------------------------------------------- tests without the simulator

def test_edits_on_text():
    text = ("XM5 a3 g5 b2 a3 sg13_hv_pmos w=32u l=0.4u ng=8 m=1\n"
            "XPA5_1 x5_1 x5_1 a3 x5_1 sg13_hv_pmos w=4u l=0.4u ng=1 m=1\n")
    t = shrink_device(text, "XM5")
    assert "XM5 a3 g5 b2 a3 sg13_hv_pmos w=3.2u l=0.4u ng=8 m=1" in t and "XPA5_1 x5_1 x5_1 a3 x5_1 " in t
    d = circuit.Device(name="PA5_1", spice="XPA5_1", kind="pmos", ideal=False, role="aux_diode", compensated=False,
                       terminals={"d": "x5_1", "g": "x5_1", "s": "a3", "b": "x5_1"})
    t = bulk_to_source(text, d)
    assert "XPA5_1 x5_1 x5_1 a3 a3 sg13_hv_pmos w=4u l=0.4u ng=1 m=1" in t and "XM5 a3 g5 b2 a3 " in t


def test_faults_are_chosen_by_role(base_blk):
    """The faulted devices are the manifest's: the middle of the main chain (role chain) and the first
    diode of its Vx stack (role aux_diode serving it, source on its drain)."""
    dev = middle_main_pmos(base_blk)
    chain = base_blk.cell.by_role("chain")
    assert dev.role == "chain" and dev.kind == "pmos" and dev.compensated
    assert chain.index(dev) == len(chain) // 2 and len(chain) == 2 * base_blk.stages - 1
    d = aux_diode_for(base_blk, dev)
    assert d is not None and d.role == "aux_diode" and d.serves == dev.name
    assert d.terminals["s"] == dev.terminals["d"] and d.bulk["rule"] == "drain"
    text = Path(base_blk.netlist).read_text()
    assert _card(text, dev.spice).nodes == [dev.terminals[k] for k in "dgsb"]
    assert _card(bulk_to_source(text, d), d.spice).nodes[3] == d.terminals["s"]


# ----------------------------------------------------------------- (a) main PMOS shrunk

def show(label, vs):
    print(label, {r: f"{v.measured:.4g} {'PASS' if v.ok else 'FAIL'}" for r, v in sorted(vs.items())})


@pytest.mark.gate
def test_fault_a_main_pmos_shrunk_fails_pce(faulted, base):
    name, (got, _, _) = faulted["a"]
    bv = {r: v for r, v in base[0].items() if r in ROWS_A}
    show("\nunfaulted:", bv)
    show(f"fault (a) {name} W/10:", got)
    assert not (fails(bv) & EXPECT_A), f"unfaulted circuit already fails {fails(bv) & EXPECT_A}"
    caught = fails(got) == fails(bv) | EXPECT_A
    problems = unmet.check_fault("a", caught)
    assert not problems, "\n".join(problems)


# ----------------------------------------------------------------- (b) aux diode bulk to source

def test_tag_is_in_aux_mode():
    assert aux_mode(), f"{VARIANT} is not in aux mode: fault (b) has no auxiliary diode to fault"


@pytest.mark.gate
def test_fault_b_aux_diode_bulk_to_source_fails_vx(base_blk, faulted, base):
    assert "b" in faulted, f"no auxiliary diode found on the drain of {middle_main_pmos(base_blk).name}"
    dname, (got, pts, vx_opt) = faulted["b"]
    bv = {r: v for r, v in base[0].items() if r in ROWS_B}
    show("\nunfaulted:", bv)
    show(f"fault (b) {dname} bulk->source:", got)
    assert fails(got) == fails(bv) | EXPECT_B
    # the unfaulted design fails this row already: the fault must show in the figure itself, on settled
    # points only (an unsettled point could fail the row on its own)
    e0, e1 = vx_error_settled(base[1], vx_opt), vx_error_settled(pts, vx_opt)
    lim = {r["id"]: r for r in specmod.rows("tag")}["vx_error"]["limit"]
    print(f"Vx error on settled points -20..-5 dBm: unfaulted {1e3 * e0:.1f} mV, faulted {1e3 * e1:.1f} mV "
          f"(Vx_opt {vx_opt:.3f} V, row limit {1e3 * lim:.0f} mV)")
    # caught: the faulted figure, on settled points, exceeds the unfaulted one by more than the row's limit
    # (no settled faulted point: the fault is not shown, so not caught)
    caught = bool(e1 == e1 and e1 > lim and e1 - e0 > lim)
    problems = unmet.check_fault("b_vx", caught)
    assert not problems, "\n".join(problems)


def _sens_predicted():
    from analysis import spec
    row = {r["id"]: r for r in spec.rows("node")}["sens_1v"]
    return row.get("predicted_dbm")


@pytest.mark.gate
def test_fault_b_aux_diode_bulk_to_source_fails_sensitivity(faulted):
    assert isinstance(_sens_predicted(), (int, float)), "spec/node.toml sens_1v has no prediction"
    s0, s1 = faulted["sens"]
    print(f"\n1 V sensitivity at 300 kOhm, tt 27 C: unfaulted {s0['pin_1v_dbm']:.2f} dBm, faulted "
          f"{s1['pin_1v_dbm']:.2f} dBm (prediction {s0['predicted_dbm']} dBm, row: within 3 dB); "
          f"|error| {s0['verdict'].measured:.2f} / {s1['verdict'].measured:.2f} dB")
    # caught: the unfaulted circuit meets the row (settled) and the faulted one does not; an unfaulted
    # circuit that fails (or did not settle) cannot show the fault: not caught
    problems = unmet.check_fault("b_sens", bool(s0["verdict"].ok and not s1["verdict"].ok))
    assert not problems, "\n".join(problems)
