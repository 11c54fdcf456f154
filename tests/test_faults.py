"""Planted circuit faults (issue 3, deliverable 4): the spec gate must catch them.

Faults are netlist edits made by this test on a copy of the generated .spice (never on sources):
(a) the middle main-chain PMOS shrunk to a tenth of its W/L (W/10, same L) -> the PCE rows
    (pce_span, pce_peak) must FAIL;
(b) one auxiliary diode (the first diode of the middle compensated PMOS's Vx stack) with its bulk
    tied to its source instead of its drain -> the Vx row (and the node variant's 1 V sensitivity
    row) must FAIL.  Only meaningful when variants/tag.toml is in aux mode (skipped otherwise).

"Exactly those rows": at tt 27 C the gate evaluates the rows vout_at_m14, pce_span, pce_peak,
vx_error, stress, fwd_sb on the unfaulted and on the faulted circuit; the test asserts
    fails(faulted) == fails(unfaulted) | EXPECTED   and   fails(unfaulted) & EXPECTED == {}
i.e. the fault adds exactly the expected rows, and the unfaulted circuit passes them.  (A row the
unfaulted design fails anyway - today the stress row of an unprotected chain - cannot be used to
detect a fault and is reported, not asserted.)  Short: tt 27 C only, 2 dB simulated Pin step,
no MC.  Needs $PDK_ROOT and ngspice.
"""
import os
import re
import tomllib
from pathlib import Path

import pytest

from analysis import checktag as ct
from analysis import rectbench as rb
from analysis import runner

# STAGERECT_FAULT_VARIANT: another variant file (e.g. variants/tag_ideal.toml for a quick check of fault (a))
VARIANT = Path(os.environ.get("STAGERECT_FAULT_VARIANT", runner.REPO / "variants" / "tag.toml"))
OUT = runner.BUILD / "faults" / VARIANT.stem
COND = [("mos_tt", 27.0)]
ROWS = {"vout_at_m14", "pce_span", "pce_peak", "vx_error", "stress", "fwd_sb"}
EXPECT_A = {"pce_span", "pce_peak"}
EXPECT_B = {"vx_error"}


def aux_mode() -> bool:
    return tomllib.loads(VARIANT.read_text()).get("compensation", {}).get("mode") == "aux"


# ----------------------------------------------------------------- netlist edits (pure text)

def middle_main_pmos(blk):
    pm = [d for d in blk.compensated if d.pmos]
    return pm[len(pm) // 2]


def shrink_device(text: str, name: str, factor: float = 10.0) -> str:
    """W -> W/factor (L kept: W/L a factor smaller); ng reduced if W/ng would fall below 0.30 um."""
    pat = re.compile(rf"^({re.escape(name)}\s.*)$", re.M)
    m = pat.search(text)
    assert m, name
    line = m.group(1)
    w = float(re.search(r"\bw=([0-9.]+)u", line).group(1)) / factor
    ng = int(re.search(r"\bng=(\d+)", line).group(1)) if "ng=" in line else 1
    ng = max(1, min(ng, int(w / 0.30)))
    new = re.sub(r"\bw=[0-9.]+u", f"w={w:g}u", line)
    new = re.sub(r"\bng=\d+", f"ng={ng}", new)
    return text.replace(line, new + f"   $ FAULT (a): W/{factor:g}", 1)


def aux_diode_for(blk, dev):
    """First diode of dev's Vx stack: a PMOS with gate = drain = bulk, source on dev's drain node,
    not itself a main-chain device."""
    main = {d.name for d in blk.compensated}
    for d in blk.devices:
        if d.pmos and d.name not in main and d.g == d.d == d.b and d.s == dev.d:
            return d
    return None


def bulk_to_source(text: str, d) -> str:
    pat = re.compile(rf"^{re.escape(d.name)}\s+\S+\s+\S+\s+\S+\s+\S+\s", re.M)
    m = pat.search(text)
    assert m, d.name
    return text[:m.start()] + f"{d.name} {d.d} {d.g} {d.s} {d.s} " + text[m.end():]


def faulted_block(blk, text: str, tag: str):
    out = OUT / tag
    out.mkdir(parents=True, exist_ok=True)
    p = out / Path(blk.netlist).name
    p.write_text(text)
    return ct.make_block(VARIANT, p, {}, out)


def gate(blk, tag, rows=ROWS, pin_range=(ct.PIN_LO, ct.PIN_HI)):
    verdicts, infos, raw, _, _ = ct.run_gate(blk, COND, 2.0, set(rows), 0, OUT / tag / "run", pin_range)
    return {v.row: v for v in verdicts}


# ----------------------------------------------------------------- fixtures

@pytest.fixture(scope="module")
def faulted(base_blk):
    """Both faulted circuits through the gate at once (two pool jobs: each gate is one sequential
    sweep, so on two cores they run side by side): {"a": (device, verdicts), "b": (diode, verdicts)}."""
    text = Path(base_blk.netlist).read_text()
    dev = middle_main_pmos(base_blk)
    jobs = [("fault (a)", lambda: (dev.name, gate(faulted_block(base_blk, shrink_device(text, dev.name), "a_shrink"),
                                                  "a_shrink")))]
    d = aux_diode_for(base_blk, dev) if aux_mode() else None
    if d is not None:
        jobs.append(("fault (b)", lambda: (d.name, gate(faulted_block(base_blk, bulk_to_source(text, d), "b_bulk"),
                                                        "b_bulk"))))
    res = runner.pool(jobs, "faults")
    return dict(zip("ab", res))


@pytest.fixture(scope="module")
def base_blk():
    return ct.make_block(VARIANT, None, {}, OUT / "base")


@pytest.fixture(scope="module")
def base(base_blk, tag_short):
    """Unfaulted verdicts at tt 27 C: from the session's short spec gate (same benches, step and
    rows), unless STAGERECT_FAULT_VARIANT names another variant (then simulated here)."""
    if "STAGERECT_FAULT_VARIANT" in os.environ:
        return gate(base_blk, "base")
    from types import SimpleNamespace
    return {v["row"]: SimpleNamespace(**v) for v in tag_short["verdicts"]
            if v["condition"].split(" [")[0] == "tt 27C" and v["row"] in ROWS}


def fails(vs):
    return {r for r, v in vs.items() if not v.ok}


# ----------------------------------------------------------------- tests without the simulator

def test_edits_on_text():
    text = ("XM5 a3 g5 b2 a3 sg13_hv_pmos w=32u l=0.4u ng=8 m=1\n"
            "XPA5_1 x5_1 x5_1 a3 x5_1 sg13_hv_pmos w=4u l=0.4u ng=1 m=1\n")
    t = shrink_device(text, "XM5")
    assert "w=3.2u l=0.4u ng=8" in t and "XPA5_1 x5_1 x5_1 a3 x5_1 " in t
    d = ct.Dev("XPA5_1", "x5_1", "x5_1", "a3", "x5_1", "sg13_hv_pmos", " w=4u")
    t = bulk_to_source(text, d)
    assert "XPA5_1 x5_1 x5_1 a3 a3 sg13_hv_pmos w=4u" in t and "XM5 a3 g5 b2 a3 " in t


# ----------------------------------------------------------------- (a) main PMOS shrunk
@pytest.mark.gate
def test_fault_a_main_pmos_shrunk_fails_pce(base, faulted):
    name, got = faulted["a"]
    print("\nunfaulted:", {r: f"{v.measured:.4g} {'PASS' if v.ok else 'FAIL'}" for r, v in base.items()})
    print(f"fault (a) {name} W/10:", {r: f"{v.measured:.4g} {'PASS' if v.ok else 'FAIL'}" for r, v in got.items()})
    assert not (fails(base) & EXPECT_A), f"unfaulted circuit already fails {fails(base) & EXPECT_A}"
    assert fails(got) == fails(base) | EXPECT_A


# ----------------------------------------------------------------- (b) aux diode bulk to source

@pytest.mark.gate
@pytest.mark.skipif(not aux_mode(), reason="variants/tag.toml is in ideal-Vx mode: no auxiliary diode to fault")
def test_fault_b_aux_diode_bulk_to_source_fails_vx(base_blk, base, faulted):
    assert "b" in faulted, f"no auxiliary diode found on the drain of {middle_main_pmos(base_blk).name}"
    dname, got = faulted["b"]
    print("\nunfaulted:", {r: f"{v.measured:.4g} {'PASS' if v.ok else 'FAIL'}" for r, v in base.items()})
    print(f"fault (b) {dname} bulk->source:", {r: f"{v.measured:.4g} {'PASS' if v.ok else 'FAIL'}"
                                                 for r, v in got.items()})
    assert not (fails(base) & EXPECT_B), f"unfaulted circuit already fails {fails(base) & EXPECT_B}"
    assert fails(got) == fails(base) | EXPECT_B


def _sens_predicted():
    from analysis import spec
    row = {r["id"]: r for r in spec.rows("node")}["sens_1v"]
    return row.get("predicted_dbm")


@pytest.mark.gate
@pytest.mark.xfail(strict=True, reason=(
    "known gap (issue 3 closing note): with one of 10 gates over-biased by the fault, the 1 V sensitivity "
    "at 300 kOhm moves by about half a dB, well inside the row's 3 dB; the brief expects this fault to fail "
    "the sensitivity row. strict: the day the gate catches it, this test fails and the marker must go"))
@pytest.mark.skipif(not aux_mode(), reason="variants/tag.toml is in ideal-Vx mode: no auxiliary diode to fault")
@pytest.mark.skipif(not isinstance(_sens_predicted(), (int, float)),
                    reason="spec/node.toml sens_1v has no prediction yet (predicted_dbm = 'TBD'): "
                           "the sensitivity row cannot be judged")
def test_fault_b_aux_diode_bulk_to_source_fails_sensitivity(base_blk):
    dev = middle_main_pmos(base_blk)
    d = aux_diode_for(base_blk, dev)
    blk = faulted_block(base_blk, bulk_to_source(Path(base_blk.netlist).read_text(), d), "b_bulk")
    s0 = ct.sens_1v(base_blk, OUT / "b_sens" / "base")
    s1 = ct.sens_1v(blk, OUT / "b_sens" / "fault")
    assert s0["verdict"].ok and not s1["verdict"].ok
