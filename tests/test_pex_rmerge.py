"""verify/pex_rmerge.py: the reduced R+C netlist presents the same resistance between every pair of kept
nodes (device terminals, ports) as the extracted one, keeps every device line and the total capacitance.
Synthetic netlists (tests write them), no tools."""
import importlib.util
import itertools
import random

import numpy as np

from analysis import runner


def load():
    spec = importlib.util.spec_from_file_location("pex_rmerge", runner.REPO / "verify" / "pex_rmerge.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def network(text):
    """(resistors [(a, b, R)], capacitors [(a, b, C)], device nodes) of a netlist text."""
    rs, cs, dev = [], [], set()
    for ln in text.splitlines():
        t = ln.split()
        if not t or t[0][0] in "*.+":
            continue
        if t[0][0] in "Rr":
            rs.append((t[1], t[2], float(t[3])))
        elif t[0][0] in "Cc":
            cs.append((t[1], t[2], float(t[3].rstrip("f")) * (1e-15 if t[3].endswith("f") else 1.0)))
        elif t[0][0] in "Xx":
            dev |= {x for x in t[1:-1] if "=" not in x}
    return rs, cs, dev


def r_between(rs, keep):
    """Effective resistance between every pair of `keep` (Schur complement of the conductance matrix)."""
    nodes = sorted({n for a, b, _ in rs for n in (a, b)} | set(keep))
    ix = {n: i for i, n in enumerate(nodes)}
    G = np.zeros((len(nodes), len(nodes)))
    for a, b, r in rs:
        i, j = ix[a], ix[b]
        G[i, i] += 1 / r; G[j, j] += 1 / r; G[i, j] -= 1 / r; G[j, i] -= 1 / r
    k = [ix[n] for n in keep]
    o = [i for i in range(len(nodes)) if i not in k]
    S = G[np.ix_(k, k)] - G[np.ix_(k, o)] @ np.linalg.solve(G[np.ix_(o, o)], G[np.ix_(o, k)]) if o else G[np.ix_(k, k)]
    out = {}
    for (i, a), (j, b) in itertools.combinations(enumerate(keep), 2):
        e = np.zeros(len(keep)); e[i], e[j] = 1, -1
        # ground the last kept node to make S invertible
        g = [x for x in range(len(keep)) if x != len(keep) - 1]
        v = np.linalg.solve(S[np.ix_(g, g)], e[g])
        out[(a, b)] = float(e[g] @ v)
    return out


def make_net(seed):
    """A random extracted-style net: terminals t0..t3 of two devices, internal subnodes with 1..4
    resistors, sub-ohm via resistors, capacitors to vss and to another net."""
    rnd = random.Random(seed)
    inner = [f"n.n{i}" for i in range(12)]
    terms = ["n.t0", "n.t1", "n.t2", "n.t3"]
    nodes = inner + terms
    lines = [".subckt top p vss", "X0 n.t0 n.t1 vss vss sg13_hv_pmos w=1u l=1u", "X1 n.t2 n.t3 p vss sg13_hv_pmos w=1u l=1u"]
    k = 0
    # a spanning tree plus a few loops, so that every node is connected
    for i in range(1, len(nodes)):
        j = rnd.randrange(i)
        r = rnd.choice([0.2, 0.5, rnd.uniform(2, 60)])
        lines.append(f"R{k} {nodes[i]} {nodes[j]} {r:.6g}"); k += 1
    for _ in range(5):
        a, b = rnd.sample(nodes, 2)
        lines.append(f"R{k} {a} {b} {rnd.uniform(2, 60):.6g}"); k += 1
    lines.append(f"R{k} n.t3 p 3.0"); k += 1
    for i, n in enumerate(nodes):
        if rnd.random() < 0.6:
            lines.append(f"C{i} {n} {rnd.choice(['vss', 'p'])} {rnd.uniform(0.1, 3):.6g}f")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def test_reduction_keeps_resistance_between_kept_nodes_and_capacitance():
    m = load()
    eliminated = 0
    for seed in range(20):
        text = make_net(seed)
        for series in (False, True):
            red, st = m.merge(text, 1.0, series)
            rs0, cs0, dev0 = network(text)
            rs1, cs1, dev1 = network(red)
            # the sub-ohm resistors are shorted on purpose: compare against the reference with only them shorted
            ref, _ = m.merge(text, 1.0, False)
            assert dev1 == network(ref)[2]       # no device terminal is eliminated
            assert red.count("sg13_hv_pmos") == text.count("sg13_hv_pmos")   # every device line is kept
            assert sum(c for *_, c in cs1) == pytest_approx(sum(c for *_, c in cs0))
            keep = sorted(dev1 | {"p"} - {"vss"})
            keep = [n for n in keep if any(n in (a, b) for a, b, _ in network(ref)[0])]
            r_ref = r_between(network(ref)[0], keep)
            r_red = r_between(rs1, keep)
            for pair, r in r_ref.items():
                assert abs(r_red[pair] - r) <= 1e-6 * max(r, 1.0), (seed, series, pair, r, r_red[pair])
            eliminated += st.get("series_nodes_removed", 0)
    assert eliminated > 20      # the nets do exercise the series, stub and star-delta eliminations


def pytest_approx(x):
    import pytest
    return pytest.approx(x, rel=1e-6)


def test_subohm_resistors_are_merged_and_ports_keep_their_names():
    m = load()
    text = ".subckt top p vss\nX0 a.t0 p vss vss sg13_hv_pmos w=1u l=1u\nR0 p p.n0 0.3\nR1 p.n0 a.t0 12\nC0 p.n0 vss 2f\n.ends\n"
    red, st = m.merge(text, 1.0)
    assert st["resistors_merged"] == 1
    assert "R1 p a.t0 12" in red and "C0 p vss 2f" in red
