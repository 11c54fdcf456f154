"""Settling covers every slow node (issue 12): the shooting state of a bench point is every node of the
block (output, chain, gates, reference, limiter), the map's stop time is exact, and the stored CI-form gate
holds a state for every node of each settled point."""
import json
import re
from pathlib import Path

from analysis import checktag as ct
from analysis import circuit
from analysis import rectbench as rb
from analysis import runner

REPO = runner.REPO


def test_state_is_every_node_of_the_block():
    d = runner.BUILD / "test_settling"
    nl = runner.netlist(REPO / "variants" / "tag.toml", d)
    cell = circuit.of_netlist(nl).rect
    ic = rb.dc_ic(nl, cell.name, cell, rb.Cond(), 2.0, d)
    state = {k.removeprefix("x1.") for k in rb.state_nodes(ic)}
    # every net of the block as the generator states it (its manifest), but its ports
    want = set(cell.nets) - set(cell.ports)
    assert want == {n for c in circuit.block_subckt(nl, name=cell.name).cards for n in c.nodes} - set(cell.ports)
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
    cell = circuit.of_netlist(nl).rect
    want = (set(cell.nets) - set(cell.ports)) | {"vout"}
    n = 0
    for pts in data["points"].values():
        for q in pts:
            if q["settled"]:
                assert want <= {k.removeprefix("x1.") for k in q["state"]}, q["amp"]
                # the verified a posteriori distance of the record's start, at the record's Vout
                assert q["settle_err_max_v"] <= 1e-3 + 5e-3 * max(q["vout"], 0.05) + 1e-9
                n += 1
    assert n >= 10


# ----------------------------------------------------------------- the settled verdict on a known map

class LinearMap:
    """Phi(x) = x* + M (x - x*) on three nodes (vout slow): what bench_wave's runs would see on a circuit
    whose linearisation is M, without ngspice."""
    names = ["vout", "x1.a", "x1.g"]

    def __init__(self, m_diag, xstar=(2.5, 1.0, 0.3)):
        import numpy as np
        self.M = np.diag(m_diag)
        self.xs = np.array(xstar)
        self.runs = 0

    def run_state(self, netlist, subckt, cond, amp, freq, rl, cl, x, rundir, ncyc, nmeas, ppc):
        import numpy as np
        self.runs += 1
        v = np.array([x[n] for n in self.names])
        end = self.xs + self.M @ (v - self.xs)
        t = np.linspace(0.0, 1e-9, 4)
        ys = [np.zeros(4), np.zeros(4), np.full(4, end[0])] + [np.full(4, e) for e in end[1:]]
        return dict(pin=1e-5, vout=float(end[0]), slope=0.0, t=t, ys=ys, names=self.names, end=dict(zip(self.names, end)))

    def jacobian(self, *a, **k):
        return {"names": self.names, "J": self.M.copy(), "amp": 0.5}


# a 5-stage rectifier cell (the bench reads its stage count and ladder from the manifest)
FIVE = circuit.Cell({"name": "tag_rect", "kind": "rectifier", "ports": ["rf", "vout", "vss"], "stages": 5,
                     "devices": [], "nwells": [],
                     "nets": [{"name": "vout", "role": "vout", "stage": 5}, {"name": "vss", "role": "vss"}]})


def _bench_on(monkeypatch, lm, start_off, jac=None, max_jac=3):
    import numpy as np
    monkeypatch.setattr(rb, "run_state", lm.run_state)
    monkeypatch.setattr(rb, "jacobian", lm.jacobian)
    monkeypatch.setattr(rb, "restart_error", lambda *a, **k: np.zeros(len(lm.names)))
    state = dict(zip(lm.names, (lm.xs + np.array(start_off)).tolist()))
    r, w = rb.bench_wave(Path("x.spice"), "tag_rect", FIVE, rb.Cond(), 0.5, 920e6, 1e6, 1e-11, Path("/nonexistent"),
                         state=state, jac=jac, max_jac=max_jac, max_iter=10)
    return r, np.array([w["state"][n] for n in lm.names]) - lm.xs


def test_a_neighbours_jacobian_does_not_certify_a_slow_mode(monkeypatch):
    """A chord Jacobian that puts the slow mode at 0.95 where it is 0.995 predicts a tenth of the true
    distance: 10 mV, inside the tolerance, for a state 100 mV off.  The verifying run shows rho = 0.9 and the
    point is settled only after a fresh Jacobian, at the true fixed point; with no Jacobian left it is not."""
    import numpy as np
    wrong = {"names": LinearMap.names, "J": np.diag([0.95, 0.5, 0.2]), "amp": 0.5}
    r, off = _bench_on(monkeypatch, LinearMap([0.995, 0.5, 0.2]), [0.1, 0.0, 0.0], jac=wrong, max_jac=1)
    assert r.settled and np.max(np.abs(off)) < 1e-6, (r.settled, off)
    assert r.extra["jacobians"] == 1
    r, off = _bench_on(monkeypatch, LinearMap([0.995, 0.5, 0.2]), [0.1, 0.0, 0.0], jac=wrong, max_jac=0)
    assert not r.settled, off
    assert r.extra["settle_err_max_v"] > r.extra["settle_tol_v"]


def test_an_unstable_fixed_point_is_not_settled(monkeypatch):
    """Newton finds the fixed point of a map with an eigenvalue of 1.02 as readily as a stable one (the
    knee of the transfer curve); the circuit never holds it."""
    r, off = _bench_on(monkeypatch, LinearMap([1.02, 0.5, 0.2]), [0.05, 0.01, 0.0])
    assert abs(off[0]) < 1e-6 and r.extra["lambda_max"] > 1.0
    assert not r.settled
    r, off = _bench_on(monkeypatch, LinearMap([0.98, 0.5, 0.2]), [0.05, 0.01, 0.0])
    assert r.settled and r.extra["lambda_max"] < 1.0
