"""The circuit as the generator built it, and the one SPICE parser of the package.

``stagerect netlist`` writes ``<name>.manifest.json`` beside ``<name>.spice`` from the same circuit model:
every device with its kit model, sizes, terminals, role (chain, first, aux_diode, gate_cap, gate_sink,
first_gate_source, reference, bias_cap, startup, limiter, coupling_cap, storage_cap, vx_source, monitor),
the gate net that compensates it and its bulk rule; every net with its role (rf, pumped, storage, vout,
vss, gate, aux_stack, bias, startup, limiter, supply, output, internal), stage and quasi-static anchor
(``follows``); the n-well groups; the validated parameters.  The gates, benches, fault tests and the
extraction's mapping read it here (``Manifest``, ``Cell``) instead of guessing the topology from names.

The SPICE side (``read``, ``Subckt``, ``Card``) parses a netlist into subckts and element cards once;
``instances`` ties the MOS cards of a simulated netlist (schematic or extracted) to the manifest devices
they realise: by element name in a schematic netlist, by terminal nets in an extracted one (each finger
of a device, its drain / source named either way round).
"""
from __future__ import annotations

import json
import re
from dataclasses import dataclass, field
from pathlib import Path

SCHEMA = "stagerect-manifest/1"

# ----------------------------------------------------------------- SPICE

_MULT = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}


def number(tok: str) -> float:
    """A SPICE number: 8u, 0.45u, 1e-6, 3meg, 2.5p (unit letters after the scale are ignored)."""
    m = re.match(r"^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", str(tok))
    if not m:
        raise ValueError(f"not a SPICE number: {tok!r}")
    v, suf = float(m.group(1)), m.group(2).lower()
    if suf.startswith("meg"):
        return v * 1e6
    return v * _MULT.get(suf[:1], 1.0) if suf else v


def logical_lines(text: str) -> list:
    """Logical lines: '+' continuations joined to the last non-comment line (ngspice skips comment
    lines inside a continued card, e.g. the kit's '*+ikp=...' lines in diodes.lib)."""
    out, last = [], None
    for raw in text.splitlines():
        if raw.startswith("+") and last is not None:
            out[last] += " " + raw[1:]
        else:
            out.append(raw)
            if not raw.startswith("*") and raw.strip():
                last = len(out) - 1
    return out


@dataclass
class Card:
    """One element line: name (as written), nodes, model (X: the subckt called; R/C/V...: the value or
    model token, may be None) and its key=value parameters."""
    name: str
    nodes: list
    model: str | None
    params: dict
    line: str

    @property
    def letter(self) -> str:
        return self.name[0].upper()

    def param_um(self, key: str):
        """A length parameter in um (None when absent): w=32u -> 32, w=3.2e-05 -> 32."""
        v = self.params.get(key)
        return None if v is None else number(v) * 1e6

    def param_int(self, key: str, default=None):
        v = self.params.get(key)
        return default if v is None else int(round(number(v)))


def card(line: str) -> Card | None:
    """The Card of an element line (None for comments, dot-lines, blank lines)."""
    f = line.split()
    if not f or f[0].startswith(("*", ".", "+")) or not f[0][0].isalpha():
        return None
    pos = [t for t in f[1:] if "=" not in t]
    params = dict(t.split("=", 1) for t in f[1:] if "=" in t)
    if f[0][0] in "Xx":
        # X n1 n2 ... subckt k=v ...: the last token before the first parameter is the subckt
        return Card(f[0], pos[:-1], pos[-1] if pos else None, params, line)
    return Card(f[0], pos[:2], pos[2] if len(pos) > 2 else None, params, line)


def element_nodes(c: Card) -> list:
    """The nodes of any element card by one rule: its positional tokens after the name, less the last one,
    which is the model or subckt (a name: M, X, R / C of a kit model in a CDL) or the value (a number:
    V, R, C of a bench).  ``card`` keeps two nodes for a non-X card; this is the rule for an M card (four
    nodes) and a three-terminal R of a CDL."""
    pos = [t for t in c.line.split()[1:] if "=" not in t]
    return pos[:-1] if pos else []


@dataclass
class Subckt:
    name: str
    ports: list
    lines: list            # logical lines of the body (between .subckt and .ends)
    cards: list = field(default_factory=list)

    @property
    def body(self) -> str:
        return "\n".join(self.lines) + ("\n" if self.lines else "")

    def mos(self) -> list:
        """The kit MOS cards (X ... sg13_hv_nmos / sg13_hv_pmos)."""
        return [c for c in self.cards if c.letter == "X" and (c.model or "").lower().startswith("sg13_hv_")
                and (c.model or "").lower().endswith("mos")]

    def nodes(self) -> set:
        return {n for c in self.cards for n in c.nodes}


def subckts(text: str) -> dict:
    """Every .subckt of a netlist text, by name, in file order."""
    out, cur = {}, None
    for l in logical_lines(text):
        s = l.strip()
        low = s.lower()
        if low.startswith(".subckt"):
            f = s.split()
            cur = Subckt(f[1], [t for t in f[2:] if "=" not in t], [])
            out[cur.name] = cur
        elif low.startswith(".ends"):
            cur = None
        elif cur is not None:
            cur.lines.append(l)
            c = card(l)
            if c is not None:
                cur.cards.append(c)
    return out


def read(path) -> dict:
    return subckts(Path(path).read_text())


def block_subckt(path_or_text, ports=("rf", "vout", "vss"), name: str | None = None) -> Subckt:
    """The subckt called ``name``, else the first subckt whose ports start with ``ports`` (a block:
    the rectifier rf vout vss, the monitor vdd pg vss)."""
    text = Path(path_or_text).read_text() if isinstance(path_or_text, Path) else str(path_or_text)
    subs = subckts(text)
    if name is not None:
        for k, s in subs.items():
            if k.lower() == name.lower():
                return s
        raise RuntimeError(f"no .subckt {name}")
    for s in subs.values():
        if [p.lower() for p in s.ports[:len(ports)]] == list(ports):
            return s
    raise RuntimeError(f"no '.subckt <name> {' '.join(ports)}' found")


def node_kind(n: str):
    """What a node of the DUT instance (as ngspice prints it, without ``x1.``) is for the shooting state:
    ("node", None) a node of its own; ("subnode_of_unnamed", net) a subnode ``<net>.t<k>`` of an R + C
    extracted net Magic named and the mapping did not (one subnode stands for the net); ("skip", None)
    not a state node: device-internal nodes (``x...``, ``#``, ``.``), a bench deck's own sources
    (``q_``, ``vq_``) and the subnodes ``<net>_t<k>`` of a renamed net (verify/pex_bench.py), whose net is
    a node of its own."""
    sub = re.match(r"^([^.#]+)\.[tn]\d+$", n)
    if sub and not sub.group(1).startswith("x"):
        return "subnode_of_unnamed", sub.group(1)
    if n.startswith(("q_", "vq_")) or "#" in n or "." in n or re.search(r"_[tn]\d+$", n):
        return "skip", None
    return "node", None


# ----------------------------------------------------------------- manifest

@dataclass(frozen=True)
class Device:
    name: str
    spice: str
    kind: str                  # nmos, pmos, cap, res, vsource
    ideal: bool
    terminals: dict
    role: str
    compensated: bool
    cdl: str | None = None     # absent for an ideal element (no CDL holds it)
    model: str | None = None
    stage: int | None = None
    compensated_by: str | None = None
    serves: str | None = None
    section: str | None = None
    bulk: dict | None = None
    w_um: float | None = None
    l_um: float | None = None
    ng: int | None = None
    m: int | None = None
    bends: int | None = None
    volts: float | None = None

    @property
    def pmos(self) -> bool:
        return self.kind == "pmos"

    @property
    def mos(self) -> bool:
        return self.kind in ("nmos", "pmos")


@dataclass(frozen=True)
class Net:
    name: str
    role: str
    stage: int | None = None
    device: str | None = None
    follows: str | None = None


# the nets of a rectifier that carry the chain's DC (the Dickson ladder), by role
CHAIN_NET_ROLES = ("vss", "pumped", "storage", "vout")


class Cell:
    """One block of a manifest (the rectifier or the monitor)."""

    def __init__(self, d: dict):
        self.name = d["name"]
        self.kind = d["kind"]
        self.ports = list(d["ports"])
        self.stages = d.get("stages")
        self.devices = [Device(**x) for x in d["devices"]]
        self.nets = {n["name"]: Net(**n) for n in d["nets"]}
        self.nwells = [dict(w) for w in d["nwells"]]
        self._by_name = {x.name: x for x in self.devices}
        self._by_spice = {x.spice.lower(): x for x in self.devices}

    def device(self, name: str) -> Device:
        return self._by_name[name]

    def by_spice(self, element: str) -> Device | None:
        return self._by_spice.get(element.lower())

    def by_role(self, *roles) -> list:
        return [x for x in self.devices if x.role in roles]

    @property
    def compensated(self) -> list:
        return [x for x in self.devices if x.compensated]

    def net_role(self, net: str) -> str | None:
        n = self.nets.get(net)
        return n.role if n else None

    def chain_ic(self, vout: float, prefix: str = "x1.") -> dict:
        """The Dickson ladder placed proportionally (the bench's quasi-static start): vout, storage node
        b_k at k/N*Vout, pumped node a_k (its DC) at (k-0.5)/N*Vout."""
        n = self.stages
        ic = {"vout": vout}
        for net in sorted(self.nets.values(), key=lambda x: (x.stage or 0, x.role != "pumped")):
            if net.role == "pumped":
                ic[prefix + net.name] = (net.stage - 0.5) / n * vout
            elif net.role == "storage":
                ic[prefix + net.name] = net.stage / n * vout
        return ic

    def tied_nets(self) -> set:
        """Nets fixed by an ideal source from another net (the hand-analysis variants' Vx sources: their
        gate end): not a state of their own."""
        out = set()
        for x in self.devices:
            if x.kind == "vsource":
                for t in x.terminals.values():
                    if self.net_role(t) not in CHAIN_NET_ROLES + ("rf",):
                        out.add(t)
        return out

    def main_geometry(self) -> dict:
        """Size of the main-chain pmos (role chain), as the generator built it."""
        from collections import Counter
        w, l, ng = Counter((x.w_um, x.l_um, x.ng) for x in self.by_role("chain")).most_common(1)[0][0]
        return {"w_um": w, "l_um": l, "ng": ng}

    # --------------------------------------------------- extraction: which net a node of a netlist is

    def net_of(self, node: str) -> str | None:
        """The manifest net a node of a simulated netlist belongs to: the net itself, or a subnode
        ``<net>_t<k>`` / ``<net>_n<k>`` (an R + C extraction's nets are split into subnodes; Magic's
        ``<net>.t<k>``, renamed by verify/pex_bench.py).  None for a node of no manifest net (an extracted
        net the mapping did not name, a device-internal node)."""
        if node in self.nets:
            return node
        m = re.match(r"^(.+?)[._]([tn]\d+)$", node)
        if m and m.group(1) in self.nets:
            return m.group(1)
        return None


class Manifest:
    def __init__(self, data: dict, path: Path | None = None):
        if data.get("schema") != SCHEMA:
            raise RuntimeError(f"{path or 'manifest'}: schema {data.get('schema')!r}, expected {SCHEMA!r}")
        self.path = path
        self.data = data
        self.variant = data["variant"]
        self.params = data["params"]
        self.cells = [Cell(c) for c in data["cells"]]

    @property
    def rect(self) -> Cell:
        return next(c for c in self.cells if c.kind == "rectifier")

    @property
    def mon(self) -> Cell | None:
        return next((c for c in self.cells if c.kind == "monitor"), None)

    def cell(self, name: str) -> Cell:
        for c in self.cells:
            if c.name.lower() == name.lower():
                return c
        raise KeyError(f"{self.path}: no cell {name}")


def load(path) -> Manifest:
    path = Path(path)
    return Manifest(json.loads(path.read_text()), path)


def manifest_path(netlist) -> Path:
    """``<dir>/<name>.manifest.json`` beside ``<dir>/<name>.spice`` (what ``stagerect netlist`` writes)."""
    p = Path(netlist)
    return p.with_name(p.name[:-len(p.suffix)] + ".manifest.json") if p.suffix else p.with_name(p.name + ".manifest.json")


def of_netlist(netlist) -> Manifest:
    p = manifest_path(netlist)
    if not p.exists():
        raise FileNotFoundError(f"{p}: no manifest beside {netlist} (written by `stagerect netlist`)")
    return load(p)


# ----------------------------------------------------------------- netlist instances of manifest devices

@dataclass
class Mos:
    """A MOS card of a simulated netlist: nodes as written (d g s b), model, size, the manifest nets of its
    nodes (``nets``, None for a node of no manifest net) and the manifest device it realises (``of``; None
    when no manifest device has its nets)."""
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    w_um: float | None
    l_um: float | None
    ng: int
    nets: tuple = (None, None, None, None)
    of: Device | None = None

    @property
    def pmos(self) -> bool:
        return self.model.lower().endswith("pmos")

    def oriented(self) -> "Mos":
        """This card with d / s as its manifest device names them (an extracted netlist names drain and
        source per finger as it finds them: Magic about half of the fingers the other way round)."""
        if self.of is None or self.nets[0] == self.of.terminals["d"] or self.nets[2] != self.of.terminals["d"]:
            return self
        dn, gn, sn, bn = self.nets
        return Mos(self.name, self.s, self.g, self.d, self.b, self.model, self.w_um, self.l_um, self.ng,
                   (sn, gn, dn, bn), self.of)


def instances(sub: Subckt, cell: Cell) -> list:
    """The MOS cards of ``sub`` with the manifest device each realises.  A schematic netlist names its
    cards as the manifest does (``XM2``); an extracted one does not, and a card is matched by its nets
    (``cell.net_of``): gate and bulk equal, drain / source equal either way round."""
    by_nets = {}
    for x in cell.devices:
        if x.mos:
            t = x.terminals
            by_nets.setdefault((x.model, t["g"], t["b"], frozenset((t["d"], t["s"]))), x)
    out = []
    for c in sub.mos():
        d, g, s, b = c.nodes[:4]
        nets = tuple(cell.net_of(n) for n in (d, g, s, b))
        dev = cell.by_spice(c.name)
        if dev is None and None not in nets:
            dev = by_nets.get((c.model.lower(), nets[1], nets[3], frozenset((nets[0], nets[2]))))
        out.append(Mos(c.name, d, g, s, b, c.model, c.param_um("w"), c.param_um("l"), c.param_int("ng", 1), nets, dev))
    return out
