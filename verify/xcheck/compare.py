"""Comparison of the gate's figures with the cross-check decks' (issue 12), tolerances from spec/xcheck.toml.

check(kind, condition, gate, deck)       one figure: |gate - deck| within the kind's tolerance
check_worst(kind, op, gate, deck_by)      a worst-case figure: the deck's worst over the same conditions,
                                          taken at the end the row asks for (op '>=': the minimum, '<=':
                                          the maximum); the gate's reported worst must agree with it
Every result is a dict: figure, condition, gate, deck, diff, tol, ok.
"""
from __future__ import annotations

import math
import tomllib
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent.parent
SPEC = REPO / "spec" / "xcheck.toml"


def load() -> dict:
    return tomllib.loads(SPEC.read_text())


TOL = load()["tol"]


def tol_of(kind: str, deck: float) -> float:
    t = TOL[kind]
    if "abs" in t:
        return float(t["abs"])
    return float(t["rel"]) * abs(deck)


def check(kind: str, condition: str, gate: float, deck: float) -> dict:
    tol = tol_of(kind, deck)
    diff = gate - deck
    ok = math.isfinite(gate) and math.isfinite(deck) and abs(diff) <= tol
    return {"figure": kind, "condition": condition, "gate": gate, "deck": deck, "diff": diff, "tol": tol, "ok": ok}


def worst(op: str, values: dict):
    """(condition, value) at the end a row of this sense asks for: '>=' the minimum, '<=' the maximum."""
    if op not in (">=", "<="):
        raise ValueError(f"no worst case for op {op!r}")
    pick = min if op == ">=" else max
    c = pick(values, key=lambda k: values[k])
    return c, values[c]


def check_worst(kind: str, op: str, gate: float, deck_by: dict, label: str) -> dict:
    """The gate's reported worst case of ``kind`` against the deck's worst over the same conditions."""
    c, v = worst(op, deck_by)
    r = check(kind, f"worst ({'min' if op == '>=' else 'max'}) of {label}: deck's at {c}", gate, v)
    r["figure"] = f"{kind} worst"
    return r
