"""Specification tables (spec/*.toml): load, print with the brief's figure beside the adopted limit,
and hold measured figures against them (PASS/FAIL with margin).

python -m analysis.spec [tag|monitor|node]   prints the table(s)
"""
from __future__ import annotations

import sys
import tomllib
from dataclasses import dataclass

from .runner import REPO

SPEC = REPO / "spec"


def load(name: str) -> dict:
    return tomllib.loads((SPEC / f"{name}.toml").read_text())


def rows(name: str) -> list[dict]:
    return load(name)["row"]


def fmt_limit(row) -> str:
    lim, op, unit = row["limit"], row["op"], row.get("unit", "")
    if op == "within":
        return f"{lim[0]:g}..{lim[1]:g} {unit}".strip()
    if isinstance(lim, str):
        return f"{op} {lim}"
    return f"{op} {lim:g} {unit}".strip()


@dataclass
class Verdict:
    row: str
    condition: str
    brief: str
    limit: str
    measured: float
    margin: float
    ok: bool

    def line(self) -> str:
        return (f"| {self.row} | {self.condition} | {self.brief} | {self.limit} | {self.measured:.4g} | "
                f"{self.margin:+.4g} | {'PASS' if self.ok else 'FAIL'} |")


def judge(row: dict, measured: float, condition: str = "") -> Verdict:
    """Hold one measured figure against a row. Margin > 0 means inside the limit."""
    op, lim = row["op"], row["limit"]
    if op == ">=":
        margin = measured - lim
    elif op == "<=":
        margin = lim - measured
    elif op == "==":
        margin = 0.0 if measured == lim else -abs(measured - lim)
    elif op == "within":
        margin = min(measured - lim[0], lim[1] - measured)
    else:
        raise ValueError(f"unknown op {op!r} in row {row['id']}")
    ok = margin >= 0 if op != "==" else margin == 0
    return Verdict(row["id"], condition, row["brief"], fmt_limit(row), measured, margin, ok)


def table_md(name: str) -> str:
    out = [f"### spec/{name}.toml", "", "| row | brief's figure | adopted limit | revised | conditions |",
           "|---|---|---|---|---|"]
    for r in rows(name):
        rev = "yes: " + r.get("reason", "") if r.get("revised") else "no"
        out.append(f"| {r['id']} | {r['brief']} | {fmt_limit(r)} | {rev} | {r['conditions']} |")
    return "\n".join(out)


def main(argv=None):
    names = (argv or sys.argv[1:]) or ["tag", "monitor", "node"]
    for n in names:
        print(table_md(n))
        print()


if __name__ == "__main__":
    main()
