"""The manifest (<name>.manifest.json, written by `stagerect netlist` from the same circuit model as the
netlists) says exactly what the netlists hold: every element card of the simulation netlist has a device
entry and every entry a card, with the same nodes and sizes; the CDL holds the same kit devices; roles,
stages, compensation and bulk rules are consistent; the committed tag manifest is what the generator
writes (deterministic).  Variants: tag, tag_ideal, and tag at 3 and 8 stages."""
import json

import pytest

from analysis import circuit
from analysis import runner

REPO = runner.REPO
FIXTURE = REPO / "tests" / "cases" / "tag.manifest.json"
CASES = [("tag", {}), ("tag_ideal", {}), ("tag", {"stages": 3, "name": "tag_s3"}),
         ("tag", {"stages": 8, "name": "tag_s8"})]


@pytest.fixture(scope="module", params=CASES, ids=lambda c: c[1].get("name", c[0]))
def built(request):
    v, sets = request.param
    nl = runner.netlist(REPO / "variants" / f"{v}.toml", runner.BUILD / "test_manifest" / sets.get("name", v), sets)
    return nl, circuit.of_netlist(nl)


def _nodes(dev):
    order = {"nmos": "dgsb", "pmos": "dgsb"}.get(dev.kind)
    if order:
        return [dev.terminals[k] for k in order]
    keys = {"cap": ("plus", "minus"), "res": ("a", "b", "bulk"), "vsource": ("pos", "neg")}[dev.kind]
    return [dev.terminals[k] for k in keys]


def test_every_card_has_a_device_and_every_device_a_card(built):
    nl, man = built
    subs = circuit.read(nl)
    for cell in man.cells:
        sub = subs[cell.name]
        assert sub.ports == cell.ports
        cards = {c.name: c for c in sub.cards}
        assert sorted(cards) == sorted(x.spice for x in cell.devices), cell.name
        for x in cell.devices:
            c = cards[x.spice]
            assert c.nodes == circuit.element_nodes(c) == _nodes(x), (x.name, c.line)
            if x.kind == "vsource":
                assert x.ideal and circuit.number(c.model) == pytest.approx(x.volts)
                continue
            assert not x.ideal and c.model == x.model
            assert c.param_um("w") == pytest.approx(x.w_um) and c.param_um("l") == pytest.approx(x.l_um)
            assert c.param_int("m") == x.m
            if x.mos:
                assert c.param_int("ng") == x.ng
        # every net of a card is a manifest net, and every manifest net is on a card or a port
        used = set(cell.ports) | {n for c in sub.cards for n in c.nodes}
        assert used == set(cell.nets), cell.name


def test_the_cdl_holds_the_same_kit_devices(built):
    nl, man = built
    cdl = nl.with_suffix(".cdl")
    if any(x.ideal for c in man.cells for x in c.devices):
        # a hand-analysis variant: no CDL is written (no ideal element in a signed-off block)
        assert not cdl.exists()
        return
    subs = circuit.read(cdl)
    for cell in man.cells:
        cards = {c.name: c for c in subs[cell.name].cards}
        assert sorted(cards) == sorted(x.cdl for x in cell.devices)
        for x in cell.devices:
            c = cards[x.cdl]
            assert c.letter == {"nmos": "M", "pmos": "M", "cap": "C", "res": "R"}[x.kind]
            assert circuit.element_nodes(c) == _nodes(x)


def test_roles_stages_and_compensation(built):
    nl, man = built
    rect = man.rect
    n = man.params["stages"]
    assert rect.stages == n
    chain = rect.by_role("chain")
    first = rect.by_role("first")
    assert len(chain) == 2 * n - 1 and len(first) == 1
    assert {x.stage for x in chain} == set(range(1, n + 1))
    # compensated = the main chain and the first device, each with its gate net, a net of role gate (or
    # the reference's vbn when the first gate is driven from it)
    assert {x.name for x in rect.compensated} == {x.name for x in chain + first}
    for x in rect.compensated:
        assert x.compensated_by == x.terminals["g"]
        assert rect.net_role(x.compensated_by) in ("gate", "bias")
    # the ladder: pumped a_k and storage b_k per stage, b_N is vout
    assert sorted(x.stage for x in rect.nets.values() if x.role == "pumped") == list(range(1, n + 1))
    assert sorted(x.stage for x in rect.nets.values() if x.role == "storage") == list(range(1, n))
    assert len(rect.by_role("coupling_cap")) == n and len(rect.by_role("storage_cap")) == n - 1
    # the chain pmos run from one ladder node to the next
    ladder = ["vss"] + [m for k in range(1, n + 1) for m in
                        sorted((x.name for x in rect.nets.values() if x.stage == k and x.role in ("pumped", "storage")),
                               key=lambda q: rect.net_role(q) != "pumped")] + ["vout"]
    steps = {frozenset(p) for p in zip(ladder, ladder[1:])}
    for x in chain + first:
        assert frozenset((x.terminals["d"], x.terminals["s"])) in steps, x.name


def test_bulk_rules(built):
    _, man = built
    for cell in man.cells:
        for x in cell.devices:
            if not x.mos:
                continue
            b = x.bulk
            assert b["net"] == x.terminals["b"]
            if x.kind == "nmos":
                assert b["net"] == "vss", x.name      # the p-substrate
            elif b["rule"] != "drain":
                assert b.get("reason"), f"{x.name}: bulk = {b['rule']} without a reason"
            if x.role == "chain":
                assert b["rule"] == "drain", x.name
        # n-well groups: every pmos in exactly one group, on its bulk net
        pm = {x.name: x for x in cell.devices if x.kind == "pmos"}
        grouped = [d for w in cell.nwells for d in w["devices"]]
        assert sorted(grouped) == sorted(pm)
        for w in cell.nwells:
            assert all(pm[d].terminals["b"] == w["net"] for d in w["devices"])


def test_gate_nets_follow_their_drains(built):
    """The quasi-static anchor of each gate net is its device's drain (a start state moved along the
    output keeps every Vx); bias nets are anchored to vss or vout."""
    _, man = built
    rect = man.rect
    for net in rect.nets.values():
        if net.role == "gate":
            assert net.follows == rect.device(net.device).terminals["d"], net.name
        if net.role == "bias":
            assert net.follows in ("vss", "vout"), net.name


def test_the_committed_tag_manifest_is_what_the_generator_writes(tmp_path):
    nl = runner.netlist(REPO / "variants" / "tag.toml", tmp_path)
    got = circuit.manifest_path(nl).read_text()
    assert got == FIXTURE.read_text(), ("tests/cases/tag.manifest.json differs from what stagerect writes: "
                                        "copy the new one there if the change is meant")
    again = runner.netlist(REPO / "variants" / "tag.toml", tmp_path / "again")
    assert circuit.manifest_path(again).read_bytes() == got.encode()
    d = json.loads(got)
    assert d["schema"] == circuit.SCHEMA and d["variant"] == "tag"
    assert len(got) < 64_000, "the manifest should stay small"


def test_a_wrong_schema_is_refused(tmp_path):
    d = json.loads(FIXTURE.read_text())
    d["schema"] = "nokit-manifest/9"
    p = tmp_path / "x.manifest.json"
    p.write_text(json.dumps(d))
    with pytest.raises(RuntimeError, match="schema"):
        circuit.load(p)
