"""Specification tables (spec/*.toml): load, print with the brief's figure beside the adopted limit,
and hold measured figures against them (PASS/FAIL with margin).

python -m analysis.spec [tag|monitor|node|match|views]   prints the table(s)
"""
from __future__ import annotations

import sys
import tomllib
from dataclasses import asdict, dataclass, field

from .runner import REPO

SPEC = REPO / "spec"
TABLES = ["tag", "monitor", "node", "match", "views"]   # one per use case of the brief
# the user's brief, copied by command into shared/ beside the repository (never retyped into the project)
BRIEF = REPO.parent / "shared" / "references" / "brief.md"


def brief_text() -> str:
    """The brief's text.  CI lays shared/ beside the clone: its absence is an error, never a skip."""
    if not BRIEF.is_file():
        raise FileNotFoundError(f"{BRIEF} is missing: shared/references must lie beside the repository")
    return BRIEF.read_text()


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


def cond_name(corner: str, temp: float) -> str:
    """The one spelling of a corner and temperature in verdicts, reports and the unmet list: "tt 27C"."""
    return f"{corner.replace('mos_', '')} {float(temp):g}C"


@dataclass
class Verdict:
    """One figure held against one row at one condition: a typed record, rendered once (line, to_dict).
    ``condition`` is the condition alone (cond_name, "tt 27C MC 40 runs", "layout bbox (GDS)"); what the
    gate has to say about it (an unsettled deciding point, a sweep that fell short) is in ``notes``;
    ``settled`` is False when a point that decides the figure did not settle."""
    row: str
    condition: str
    brief: str
    limit: str
    measured: float
    margin: float
    ok: bool
    settled: bool = True
    notes: list = field(default_factory=list)

    @property
    def figure(self):
        return self.measured

    def fail(self, note: str) -> None:
        """Not judged PASS, for the reason ``note``."""
        self.ok = False
        self.notes.append(note)

    def shown_condition(self) -> str:
        return self.condition + (f" [{'; '.join(self.notes)}]" if self.notes else "")

    def line(self) -> str:
        m = self.measured if isinstance(self.measured, str) else f"{self.measured:.4g}"
        return (f"| {self.row} | {self.shown_condition()} | {self.brief} | {self.limit} | {m} | "
                f"{self.margin:+.4g} | {'PASS' if self.ok else 'FAIL'} |")

    def to_dict(self) -> dict:
        return asdict(self)

    @classmethod
    def from_dict(cls, d: dict) -> "Verdict":
        return cls(**d)


def judge(row: dict, measured, condition: str = "") -> Verdict:
    """Hold one measured figure against a row. Margin > 0 means inside the limit (>=, <=, within); an
    == row has margin 0 when met, else -|measured - limit| (numbers) or -1 (a string outcome such as the
    LVS row's "match").  A NaN figure fails every row."""
    op, lim = row["op"], row["limit"]
    if op == "==":
        if isinstance(lim, str) or isinstance(measured, str):
            margin = 0.0 if str(measured) == str(lim) else -1.0
        else:
            margin = 0.0 if measured == lim else -abs(measured - lim)
        ok = margin == 0.0
    else:
        if isinstance(measured, str):
            raise TypeError(f"row {row['id']}: {op} needs a number, got {measured!r}")
        if op == ">=":
            margin = measured - lim
        elif op == "<=":
            margin = lim - measured
        elif op == "within":
            margin = min(measured - lim[0], lim[1] - measured)
        else:
            raise ValueError(f"unknown op {op!r} in row {row['id']}")
        ok = margin >= 0     # False for NaN
    return Verdict(row["id"], condition, row["brief"], fmt_limit(row), measured, margin, ok)


def table_md(name: str) -> str:
    out = [f"### spec/{name}.toml", "", "| row | brief's figure | adopted limit | revised | conditions |",
           "|---|---|---|---|---|"]
    for r in rows(name):
        rev = "yes: " + r.get("reason", "") if r.get("revised") else "no"
        out.append(f"| {r['id']} | {r['brief']} | {fmt_limit(r)} | {rev} | {r['conditions']} |")
    return "\n".join(out)


def main(argv=None):
    names = (argv or sys.argv[1:]) or TABLES
    for n in names:
        print(table_md(n))
        print()


if __name__ == "__main__":
    main()
