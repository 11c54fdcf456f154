"""The one list of unmet figures and unbuilt items: spec/unmet.toml (its header says what an entry holds).

python -m analysis.unmet                       print the list (make test ends with it, pass or fail)
python -m analysis.unmet --check BLOCK:FORM JSON
                                               hold a gate's verdicts (its --json) against the list;
                                               exit 1 on any disagreement (make check-monitor-short)
python -m analysis.unmet --release             exit 1 while any entry lacks out_of_reach (make release)

The limit and margin of an entry are not stored in the list: they come from spec/<block>.toml and
analysis.spec.judge, so the printed limit is always the spec's.
"""
from __future__ import annotations

import argparse
import json
import math
import sys
import tomllib
from pathlib import Path

from . import spec as specmod
from .runner import REPO

PATH = REPO / "spec" / "unmet.toml"
KINDS = ("unmet", "fault not caught", "not built")
FIGURE_KINDS = ("unmet", "fault not caught")


def load(path: Path = PATH) -> dict:
    return tomllib.loads(Path(path).read_text())


def entries(data: dict | None = None) -> list[dict]:
    return (data or load()).get("unmet", [])


def spec_row(block: str, row_id: str) -> dict | None:
    if block not in specmod.TABLES:
        return None
    return {r["id"]: r for r in specmod.rows(block)}.get(row_id)


def entry_spec_row(e: dict) -> dict | None:
    return spec_row(e["block"], e.get("spec_row", e["row"]))


def judged(e: dict):
    """(limit text, margin) of an entry's best figure, from the spec; ('-', None) where it has none."""
    r = entry_spec_row(e)
    if r is None:
        return "-", None
    if "best" not in e:
        return specmod.fmt_limit(r), None
    return specmod.fmt_limit(r), specmod.judge(r, e["best"]).margin


def tolerance(data: dict, row_id: str, best: float) -> float:
    t = data.get("tolerance", {}).get(row_id)
    if t is None:
        return 0.0
    return t.get("abs", 0.0) + t.get("rel", 0.0) * abs(best)


def worse_by(row: dict, best: float, measured: float) -> float:
    """How much worse `measured` is than `best` on this row (> 0: worse), in the row's unit."""
    if not isinstance(measured, (int, float)) or math.isnan(measured):
        return math.inf
    op = row["op"]
    if op == ">=":
        return best - measured
    if op == "<=":
        return measured - best
    if op == "within":
        return specmod.judge(row, best).margin - specmod.judge(row, measured).margin
    return 0.0


# ----------------------------------------------------------------- checks against measurements

def check(block: str, form: str, verdicts: list[dict], data: dict | None = None) -> list[str]:
    """Problems between a gate's verdicts (analysis.spec.Verdict records as dicts: row, condition, measured,
    ok, notes) and the list's
    entries of this block and form: a FAIL that is not listed, a listed row that PASSes, a listed
    figure worse than its best by more than the row's tolerance, a listed row the gate did not measure."""
    data = data or load()
    listed = {(e["row"], e["condition"]): e for e in entries(data)
              if e["block"] == block and e["form"] == form and e["kind"] == "unmet"}
    out, seen = [], set()
    for v in verdicts:
        key = (v["row"], v["condition"])
        seen.add(key)
        e = listed.get(key)
        if not v["ok"] and e is None:
            out.append(f"{block} {key[0]} at {key[1]} ({form}): FAIL, {v['measured']} (margin {v.get('margin')}), "
                       "is not on spec/unmet.toml: a regression, or list it with its figure and reason")
        elif v["ok"] and e is not None:
            out.append(f"{block} {key[0]} at {key[1]} ({form}): now PASSES ({v['measured']}): take it off "
                       "spec/unmet.toml (the list must shrink)")
        elif e is not None:
            row = spec_row(block, key[0])
            d = worse_by(row, e["best"], v["measured"]) if row else 0.0
            tol = tolerance(data, key[0], e["best"])
            if d > tol:
                out.append(f"{block} {key[0]} at {key[1]} ({form}): {v['measured']} is worse than the listed best "
                           f"{e['best']} by {d:.4g} (tolerance {tol:.4g})")
    for key in sorted(set(listed) - seen):
        out.append(f"{block} {key[0]} at {key[1]} ({form}): listed, but the gate did not measure it")
    return out


def check_fault(fault: str, caught: bool, data: dict | None = None) -> list[str]:
    """A planted fault: caught must agree with the list (listed as 'fault not caught' <=> not caught)."""
    listed = [e for e in entries(data) if e["kind"] == "fault not caught" and e.get("fault") == fault]
    if caught and listed:
        return [f"fault ({fault}) is caught now: take '{listed[0]['row']}' off spec/unmet.toml"]
    if not caught and not listed:
        return [f"fault ({fault}) is not caught and not on spec/unmet.toml: a regression, or list it"]
    return []


def validate(data: dict | None = None) -> list[str]:
    """Structure of the list: kinds, forms, attempts, the out_of_reach rule, doc sections that exist."""
    data = data or load()
    out = []
    forms, atts = data.get("form", {}), data.get("attempt", {})
    for k, a in atts.items():
        for f in ("date", "tried", "figure", "doc"):
            if not str(a.get(f, "")).strip():
                out.append(f"attempt {k}: no {f}")
        if not any(ch.isdigit() for ch in str(a.get("figure", ""))):
            out.append(f"attempt {k}: its figure holds no number")
        doc, _, sec = str(a.get("doc", "")).partition("#")
        p = REPO / doc
        if not p.is_file():
            out.append(f"attempt {k}: doc {doc} does not exist")
        elif sec and not any(l.lstrip("#").strip().startswith(sec) for l in p.read_text().splitlines()
                             if l.startswith("#")):
            out.append(f"attempt {k}: {doc} has no section '{sec}'")
    keys = set()
    for e in entries(data):
        name = f"{e.get('block')} {e.get('row')} at {e.get('condition')}"
        for f in ("block", "row", "condition", "form", "kind", "reason", "attempts"):
            if f not in e:
                out.append(f"{name}: no {f}")
        if e.get("kind") not in KINDS:
            out.append(f"{name}: kind {e.get('kind')!r} not one of {KINDS}")
        if e.get("form") not in forms:
            out.append(f"{name}: form {e.get('form')!r} has no [form.*] entry")
        if e.get("kind") in FIGURE_KINDS and not isinstance(e.get("best"), (int, float)):
            out.append(f"{name}: a {e.get('kind')} entry needs its best figure")
        if e.get("kind") == "unmet" and entry_spec_row(e) is None:
            out.append(f"{name}: no row {e.get('row')} in spec/{e.get('block')}.toml")
        for a in e.get("attempts", []):
            if a not in atts:
                out.append(f"{name}: attempt {a} is not recorded under [attempt.*]")
        if e.get("out_of_reach") and len(e.get("attempts", [])) < 3:
            out.append(f"{name}: out_of_reach needs at least three recorded attempts, has {len(e.get('attempts', []))}")
        key = (e.get("block"), e.get("row"), e.get("condition"), e.get("form"))
        if key in keys:
            out.append(f"{name}: listed twice in form {e.get('form')}")
        keys.add(key)
    return out


# ----------------------------------------------------------------- printing

def _fmt(x) -> str:
    if x is None:
        return "-"
    if isinstance(x, float):
        return f"{x:.4g}"
    return str(x)


def table(data: dict | None = None) -> list[str]:
    data = data or load()
    order = {k: i for i, k in enumerate(KINDS)}
    es = sorted(entries(data), key=lambda e: (order.get(e["kind"], 9), e["block"], e["form"], e["row"],
                                              e["condition"]))
    L = ["| block | row | condition | form | limit | best figure | margin | kind | attempts |",
         "|---|---|---|---|---|---|---|---|---|"]
    for e in es:
        lim, margin = judged(e)
        n = len(e.get("attempts", []))
        att = f"{n}" + (" (out of reach)" if e.get("out_of_reach") else "")
        L.append(f"| {e['block']} | {e['row']} | {e['condition']} | {e['form']} | {lim} | {_fmt(e.get('best'))} | "
                 f"{'-' if margin is None else f'{margin:+.4g}'} | {e['kind']} | {att} |")
    return L


def summary(data: dict | None = None) -> str:
    es = entries(data)
    n = [e for e in es if e["kind"] in FIGURE_KINDS]
    oor = [e for e in n if e.get("out_of_reach")]
    nb = [e for e in es if e["kind"] == "not built"]
    return f"unmet: {len(n)} ({len(oor)} out of reach after 3 attempts), not built: {len(nb)}"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m analysis.unmet", description=__doc__.splitlines()[0])
    ap.add_argument("--check", nargs=2, metavar=("BLOCK:FORM", "JSON"),
                    help="hold a gate's --json verdicts against the list's entries of this block and form")
    ap.add_argument("--release", action="store_true", help="exit 1 while any entry lacks out_of_reach")
    a = ap.parse_args(argv)
    data = load()
    bad = validate(data)
    if a.check:
        block, _, form = a.check[0].partition(":")
        verdicts = json.loads(Path(a.check[1]).read_text())["verdicts"]
        bad += check(block, form, verdicts, data)
        for b in bad:
            print(f"unmet: {b}")
        print(f"unmet check {block}:{form}: {len(verdicts)} verdicts, "
              f"{'OK' if not bad else f'{len(bad)} disagreement(s)'} with spec/unmet.toml")
        return 1 if bad else 0
    print("## spec/unmet.toml: what is not met, and what is not built\n")
    print("\n".join(table(data)))
    print()
    for k, f in data.get("form", {}).items():
        print(f"form {k}: {f['command']}; report {f['report']}")
    print()
    for b in bad:
        print(f"unmet: LIST ERROR: {b}")
    print(summary(data))
    if a.release:
        open_ = [e for e in entries(data) if not e.get("out_of_reach")]
        if open_ or bad:
            print(f"release: REFUSED: {len(open_)} entries of spec/unmet.toml are open (not out of reach)")
            return 1
        print("release: the list holds only rows shown out of reach")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
