"""The specification tables keep every acceptance row of the brief, with the brief's figure beside the limit."""
import re

import pytest

from analysis import spec
from analysis.runner import REPO

from analysis.spec import brief_text


def brief_rows(section_start: str, section_end: str):
    """The bullets nested under the section's 'Acceptance' bullet."""
    text = brief_text()
    part = text[text.index(section_start):text.index(section_end)]
    lines = part.splitlines()
    k = next(i for i, l in enumerate(lines) if "Acceptance" in l)
    base = len(lines[k]) - len(lines[k].lstrip())
    out = []
    for l in lines[k + 1:]:
        ind = len(l) - len(l.lstrip())
        if l.strip().startswith("- ") and ind > base:
            out.append(l.strip()[2:].strip().rstrip(".;"))
        elif l.strip():
            break
    return out


def test_every_tag_row_of_the_brief_is_in_the_table():
    rows = brief_rows("1. A tag designer", "2. The same user")
    assert len(rows) == 7
    table = [r["brief"] for r in spec.rows("tag")]
    for b in rows:
        assert b in table, f"brief row missing from spec/tag.toml: {b}"


def test_every_monitor_row_of_the_brief_is_in_the_table():
    rows = brief_rows("2. The same user", "3. A sensor-node")
    assert len(rows) == 5
    table = [r["brief"] for r in spec.rows("monitor")]
    for b in rows:
        assert b in table, f"brief row missing from spec/monitor.toml: {b}"


def test_revised_rows_carry_a_reason():
    for name in ("tag", "monitor", "node"):
        for r in spec.rows(name):
            if r.get("revised"):
                assert len(r.get("reason", "")) > 40, f"{name}.{r['id']} revised without a reason"
