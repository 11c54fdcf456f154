"""Every gate row has a case just past its limit that must FAIL and one just inside that must PASS.

For every row of every spec table (spec/tag.toml, monitor.toml, node.toml, match.toml, views.toml) the
judge (analysis.spec.judge, the one every gate calls) sees a value 1e-3 relative past the limit (below a
>=, above a <=, outside each end of a within, the other value of an ==) and must say FAIL; 1e-3 inside,
and exactly at the limit, it must say PASS.  A NaN figure fails every row.  The layout checks (DRC count,
LVS outcome, ring, area, off-grid) have their own cases in tests/test_layout_checks.py.
"""
import math

import pytest

from analysis import spec

REL = 1e-3
ROWS = [(t, r) for t in spec.TABLES for r in spec.rows(t)]


def _d(x: float) -> float:
    return REL * abs(x) if x else REL


def cases(row):
    """(value, expected ok) pairs just past and just inside the row's limit."""
    op, lim = row["op"], row["limit"]
    if op == ">=":
        return [(lim - _d(lim), False), (lim + _d(lim), True), (lim, True)]
    if op == "<=":
        return [(lim + _d(lim), False), (lim - _d(lim), True), (lim, True)]
    if op == "within":
        lo, hi = lim
        return [(lo - _d(lo), False), (hi + _d(hi), False), (lo + _d(lo), True), (hi - _d(hi), True),
                (lo, True), (hi, True)]
    if op == "==":
        other = "mismatch" if isinstance(lim, str) else lim + 1
        return [(other, False), (lim, True)]
    raise AssertionError(f"row {row['id']}: unknown op {op}")


@pytest.mark.parametrize("table,row", ROWS, ids=[f"{t}.{r['id']}" for t, r in ROWS])
def test_just_past_the_limit_fails_and_just_inside_passes(table, row):
    for value, ok in cases(row):
        v = spec.judge(row, value, "edge")
        assert v.ok is ok, f"{table}.{row['id']} {row['op']} {row['limit']}: {value!r} judged {v.ok}, want {ok}"
        if isinstance(value, float) and row["op"] != "==":
            # margin sign follows the verdict, and its size is the distance to the nearer limit
            assert (v.margin >= 0) is ok
            lims = row["limit"] if row["op"] == "within" else [row["limit"]]
            assert abs(v.margin) == pytest.approx(min(abs(value - x) for x in lims), rel=1e-9, abs=1e-15)
        assert v.line().endswith("PASS |" if ok else "FAIL |")


@pytest.mark.parametrize("table,row", ROWS, ids=[f"{t}.{r['id']}" for t, r in ROWS])
def test_nan_fails_every_row(table, row):
    assert not spec.judge(row, float("nan"), "nan").ok


def test_every_table_has_rows_and_every_op_is_tested():
    assert all(spec.rows(t) for t in spec.TABLES)
    assert {r["op"] for _, r in ROWS} == {">=", "<=", "within", "=="}
    assert any(isinstance(r["limit"], str) for _, r in ROWS), "no string == row (LVS outcome) in the tables"


def test_equality_row_with_a_string_limit_fails_without_raising():
    row = {r["id"]: r for r in spec.rows("node")}["lvs"]
    v = spec.judge(row, "mismatch")
    assert not v.ok and v.margin < 0 and "mismatch" in v.line()
    assert spec.judge(row, "match").ok


def test_a_number_where_a_string_is_due_fails_and_a_string_where_a_number_is_due_raises():
    row = {r["id"]: r for r in spec.rows("node")}["lvs"]
    assert not spec.judge(row, 0).ok
    with pytest.raises(TypeError):
        spec.judge({r["id"]: r for r in spec.rows("tag")}["area"], "small")


def test_margins_are_finite_inside_and_outside():
    for _, row in ROWS:
        for value, _ in cases(row):
            assert math.isfinite(spec.judge(row, value).margin)
