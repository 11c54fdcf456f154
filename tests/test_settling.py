"""Settling covers every slow node (issue 12): the shooting state of a bench point is every node of the
block (output, chain, gates, reference, limiter), the map's stop time is exact, and the stored CI-form gate
holds a state for every node of each settled point."""
import json
import re
from pathlib import Path

from analysis import checktag as ct
from analysis import rectbench as rb
from analysis import runner

REPO = runner.REPO


def block_nodes(netlist: Path, subckt: str) -> set:
    """Every node of the subckt's device lines but its ports (node tokens before the model name)."""
    text = netlist.read_text()
    body = re.search(rf"^\.subckt {subckt} rf vout vss\n(.*?)^\.ends", text, re.M | re.S).group(1)
    nodes = set()
    for line in body.splitlines():
        f = line.split()
        if not f or not f[0][0] in "Xx":
            continue
        toks = [t for t in f[1:] if "=" not in t]
        nodes.update(toks[:-1])
    return nodes - {"rf", "vout", "vss", "0"}


def test_state_is_every_node_of_the_block():
    d = runner.BUILD / "test_settling"
    nl = runner.netlist(REPO / "variants" / "tag.toml", d)
    ic = rb.dc_ic(nl, "tag_rect", 5, rb.Cond(), 2.0, d)
    state = {k.removeprefix("x1.") for k in rb.state_nodes(ic)}
    want = block_nodes(nl, "tag_rect")
    assert {"g1", "g10", "vbn", "pb", "lg", "l1", "a5", "b4"} <= want
    assert want <= state, f"not in the shooting state: {sorted(want - state)}"
    assert "vout" in state


def test_map_stops_at_an_exact_number_of_periods():
    """The end state is read at the stop time: printed to 6 digits it missed 100 periods by 0.03 % and
    kicked the fast nodes at every restart (docs/settling.md)."""
    deck = rb.render(Path("x.spice"), "tag_rect", rb.Cond(), 0.4, 920e6, 1e6, 1e-11, {"vout": 1.0}, 100, 100,
                     "w.txt", "", pts_per_cycle=50)
    stop = float(re.search(r"^\.tran \S+ (\S+)", deck, re.M).group(1))
    assert abs(stop * 920e6 - 100) < 1e-9


def test_stored_gate_points_carry_every_node():
    data = json.loads((REPO / "reports" / "tag_gate_ci.json").read_text())
    d = runner.BUILD / "test_settling"
    nl = runner.netlist(REPO / "variants" / "tag.toml", d)
    want = block_nodes(nl, "tag_rect") | {"vout"}
    n = 0
    for pts in data["points"].values():
        for q in pts:
            if q["settled"]:
                assert want <= {k.removeprefix("x1.") for k in q["state"]}, q["amp"]
                # the tolerance was taken at the last iterate's Vout, which lies within settle_err_v of the
                # recorded one (the record is from the best estimate)
                assert q["settle_err_max_v"] <= 1e-3 + 5e-3 * max(q["vout"] + q["settle_err_v"], 0.05) + 1e-9
                n += 1
    assert n >= 10
