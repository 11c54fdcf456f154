"""verify/pex_bench.py: the DC ties of capacitor-only nodes stand in the bench, outside the extracted
block's .subckt ... .ends, whose body stays the extracted circuit (only node names change: the chain nets
get the manifest's names, Magic's trailing '#' goes). Tiny extracted netlists written here, mapped with
the manifest of the tag variant at two stages (stagerect netlist); no simulator."""
import re
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO / "verify"))
import pex_bench  # noqa: E402

# Two-stage chain as Magic writes it (one finger per X line, generated '#' names), a rhigh whose
# substrate node under the body (w_200_300#) is reached only by capacitors, and the n-well junction
# model subckt after the top one (verify/pex_wells.py), with a capacitor-only node of its own.
MAGIC = """\
* NGSPICE file created from tag_rect.ext - technology: ihp-sg13g2

.subckt tag_rect rf vout vss
X0 w_10_20# w_30_40# w_50_60# w_10_20# sg13_hv_pmos w=2u l=0.4u ng=1 m=1
X1 w_10_20# w_30_40# w_50_60# w_10_20# sg13_hv_pmos w=2u l=0.4u ng=1 m=1
X2 w_70_80# w_90_100# w_10_20# w_70_80# sg13_hv_pmos w=2u l=0.4u ng=1 m=1
X3 w_70_80# w_90_100# w_10_20# w_70_80# sg13_hv_pmos w=2u l=0.4u ng=1 m=1
X4 vout w_110_120# w_70_80# vout sg13_hv_pmos w=2u l=0.4u ng=1 m=1
X5 vout w_110_120# w_70_80# vout sg13_hv_pmos w=2u l=0.4u ng=1 m=1
X6 vss w_130_140# w_50_60# vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1
X7 rf w_50_60# cap_cmim w=25u l=25u m=1
X8 rf w_70_80# cap_cmim w=25u l=25u m=1
X9 w_10_20# vss cap_cmim w=25u l=25u m=1
X10 w_150_160# vss vss rhigh w=0.5u l=10u m=1
X11 w_130_140# w_130_140# w_150_160# vss sg13_hv_nmos w=1u l=1u ng=1 m=1
Xnwsub0 w_70_80# vss ddnwpsub_pex ab=10p pb=20u
C0 w_200_300# vss 0.13p
C1 w_200_300# w_150_160# 1.2f
C2 w_50_60# vss 2.1f
C3 w_30_40# w_10_20# 0.4f
.ends

.subckt ddnwpsub_pex a c ab=1p pb=1u
D1 c a dmod area={ab}
C9 inner c 1f
.ends ddnwpsub_pex
"""

# the gate of the first device (M1, an nmos whose gate is g1 in the manifest: first_gate = "diode")
RENAMED = {"w_10_20#": "b1", "w_50_60#": "a1", "w_70_80#": "a2", "w_30_40#": "g2", "w_90_100#": "g3",
           "w_110_120#": "g4", "w_130_140#": "g1"}


def _two_stage():
    from analysis import circuit, runner
    nl = runner.netlist(REPO / "variants" / "tag.toml", runner.BUILD / "test_pex_bench_ties", {"stages": 2})
    return circuit.of_netlist(nl).rect


CELL = _two_stage()


def subckts(text):
    """[(name, .subckt line, body lines, .ends line)] and the lines outside every subckt."""
    subs, outside, cur = [], [], None
    for line in text.splitlines():
        low = line.lower()
        if low.startswith(".subckt"):
            assert cur is None, "nested .subckt"
            cur = (line.split()[1], line, [])
        elif low.startswith(".ends"):
            subs.append((cur[0], cur[1], cur[2], line))
            cur = None
        elif cur is not None:
            cur[2].append(line)
        else:
            outside.append(line)
    assert cur is None, "unterminated .subckt"
    return subs, outside


def elements(lines):
    return [l for l in lines if l.strip() and not l.startswith("*")]


def test_subckt_body_is_the_extracted_circuit_and_ties_stand_outside():
    out, names, floating = pex_bench.wrap(MAGIC, CELL)
    # the chain walk named what the bench's .ic needs
    assert {k: v for k, v in names.items() if k not in ("rf", "vout", "vss")} == RENAMED
    assert floating == ["w_200_300"]

    (top_in, model_in), _ = subckts(MAGIC)
    (top, model), outside = subckts(out)
    # the extracted subckt: same .subckt/.ends lines, same elements in the same order, each differing
    # from the extracted one only in its node names (the documented renaming); no element added
    assert top[1] == top_in[1] == ".subckt tag_rect rf vout vss" and top[3] == top_in[3]
    got, want = elements(top[2]), elements(top_in[2])
    assert len(got) == len(want)
    for g, w in zip(got, want):
        expect = " ".join(RENAMED.get(t, t.rstrip("#") if t.endswith("#") else t) for t in w.split())
        assert g == expect, (g, w)
    assert not any(l.lower().startswith("rfloat") for l in top[2])
    # the model subckt passes unchanged, its own capacitor-only node is not tied
    assert model == model_in

    # the tie: a bench element between the two subckts, on the block's internal node through the
    # bench's DUT instance X1, to ground
    ties = [l for l in elements(outside) if l.lower().startswith("rfloat")]
    assert ties == ["Rfloat0 x1.w_200_300 0 1e12"]
    lines = out.splitlines()
    i_tie = lines.index(ties[0])
    assert lines.index(top[3]) < i_tie < lines.index(model[1])
    assert any("outside the extracted subckt" in l for l in outside if l.startswith("*"))
    # the tied node exists in the block under that name (x1.<node> in the bench)
    assert re.search(r"(?<!\S)w_200_300(?!\S)", "\n".join(top[2]))
    assert "inner" not in " ".join(ties)


def test_schematic_named_block_passes_byte_for_byte():
    """Nets already named as the schematic (no renaming, no '#'): the subckt text is not touched at all."""
    plain = MAGIC
    for k, v in RENAMED.items():
        plain = plain.replace(k, v)
    plain = plain.replace("#", "")
    out, _, floating = pex_bench.wrap(plain, CELL)
    assert floating == ["w_200_300"]
    (top_in, model_in), _ = subckts(plain)
    (top, model), outside = subckts(out)
    assert top == top_in and model == model_in
    # the output is the input plus the tie block right after the top .ends
    i = plain.index(".ends\n") + len(".ends\n")
    assert out.startswith(plain[:i]) and out.endswith(plain[i:])
    added = out[i:len(out) - len(plain) + i]
    assert [l for l in added.splitlines() if not l.startswith("*")] == ["Rfloat0 x1.w_200_300 0 1e12"]


def test_no_floating_node_no_tie():
    text = MAGIC.replace("C0 w_200_300# vss 0.13p\n", "").replace("C1 w_200_300# w_150_160# 1.2f\n", "")
    out, _, floating = pex_bench.wrap(text, CELL)
    assert floating == []
    assert "Rfloat" not in out and "DC ties" not in out
