"""spec/unmet.toml, the one list of what is not met and not built, is true and complete.

- its structure is valid (analysis.unmet.validate): kinds, forms, attempts with date, numbers and an existing
  doc section; out_of_reach only with three or more attempts (cases below prove the rule bites);
- analysis.unmet.check bites both ways and on a figure worse than its best beyond the tolerance (the CI gates
  call it on what they measured: tests/test_tag_gate.py, Makefile check-monitor-short);
- the forms CI does not run are held against the committed generated reports: every FAIL of
  reports/tag_schematic.md (full form) and every post-layout FAIL of reports/tag_layout.md (layout form) is
  listed with that figure, and every listed row of those forms fails there;
- every use case, view, planted fault and next-release item of the brief is either built or listed as not
  built; a listed item that now exists fails (the list must shrink);
- `python -m analysis.unmet` prints the table and the summary line; `--release` refuses.
"""
import copy
import re
import subprocess
import sys

import pytest

from analysis import spec
from analysis import unmet
from analysis.runner import REPO
from analysis.spec import brief_text

DATA = unmet.load()


def test_list_is_valid():
    assert unmet.validate(DATA) == []


def test_out_of_reach_needs_three_attempts_with_numbers():
    d = copy.deepcopy(DATA)
    e = next(e for e in d["unmet"] if e["kind"] == "unmet" and len(e["attempts"]) < 3)
    e["out_of_reach"] = True
    assert any("out_of_reach needs at least three" in p for p in unmet.validate(d))
    d = copy.deepcopy(DATA)
    k = next(iter(d["attempt"]))
    d["attempt"][k]["figure"] = "much better"
    assert any("holds no number" in p for p in unmet.validate(d))
    d = copy.deepcopy(DATA)
    d["attempt"][k]["doc"] = "docs/aux_chain_design.md#99 No such section"
    assert any("has no section" in p for p in unmet.validate(d))


def test_an_unknown_kind_form_or_attempt_is_an_error():
    for field, value, msg in (("kind", "later", "kind"), ("form", "someday", "form"), ("attempts", ["nope"], "attempt")):
        d = copy.deepcopy(DATA)
        d["unmet"][0][field] = value
        assert any(msg in p for p in unmet.validate(d)), field


# ----------------------------------------------------------------- check() both ways

def _listed(form="ci", block="tag"):
    return [e for e in DATA["unmet"] if e["form"] == form and e["block"] == block and e["kind"] == "unmet"]


def _verdicts(entries, over=None):
    """The gate's verdicts as if it measured exactly the listed figures (all FAIL)."""
    out = []
    for e in entries:
        v = {"row": e["row"], "condition": e["condition"], "notes": ["a note"], "measured": e["best"], "ok": False,
             "margin": -1.0}
        v.update((over or {}).get((e["row"], e["condition"]), {}))
        out.append(v)
    return out


def test_check_agrees_when_the_gate_measures_the_list():
    ls = _listed()
    assert ls, "no ci-form entry to test with"
    assert unmet.check("tag", "ci", _verdicts(ls), DATA) == []


def test_check_fails_an_unlisted_fail():
    vs = _verdicts(_listed()) + [{"row": "pce_peak", "condition": "tt 27C", "measured": 24.9, "ok": False,
                                  "margin": -0.1}]
    p = unmet.check("tag", "ci", vs, DATA)
    assert len(p) == 1 and "not on spec/unmet.toml" in p[0]


def test_check_fails_a_listed_row_that_passes():
    e = _listed()[0]
    p = unmet.check("tag", "ci", _verdicts(_listed(), {(e["row"], e["condition"]): {"ok": True}}), DATA)
    assert len(p) == 1 and "now PASSES" in p[0]


def test_check_fails_a_listed_row_not_measured():
    p = unmet.check("tag", "ci", _verdicts(_listed()[1:]), DATA)
    assert len(p) == 1 and "did not measure" in p[0]


@pytest.mark.parametrize("e", _listed(), ids=lambda e: f"{e['row']}@{e['condition']}")
def test_check_fails_a_figure_worse_than_its_best_beyond_the_tolerance(e):
    row = unmet.spec_row("tag", e["row"])
    tol = unmet.tolerance(DATA, e["row"], e["best"])
    assert tol > 0, f"no tolerance for {e['row']}"
    sign = -1.0 if row["op"] == ">=" else 1.0          # the direction in which the figure gets worse
    key = (e["row"], e["condition"])
    just_in = unmet.check("tag", "ci", _verdicts(_listed(), {key: {"measured": e["best"] + sign * 0.9 * tol}}), DATA)
    past = unmet.check("tag", "ci", _verdicts(_listed(), {key: {"measured": e["best"] + sign * 1.1 * tol}}), DATA)
    better = unmet.check("tag", "ci", _verdicts(_listed(), {key: {"measured": e["best"] - sign * 10 * tol}}), DATA)
    nan = unmet.check("tag", "ci", _verdicts(_listed(), {key: {"measured": float("nan")}}), DATA)
    assert just_in == [] and better == []
    assert len(past) == 1 and "worse than the listed best" in past[0]
    assert len(nan) == 1


def test_check_fault_both_ways():
    faults = {e["fault"] for e in DATA["unmet"] if e["kind"] == "fault not caught"}
    assert faults >= {"a", "b_sens"}
    for f in faults:
        assert unmet.check_fault(f, caught=False, data=DATA) == []
        assert "caught now" in unmet.check_fault(f, caught=True, data=DATA)[0]
    assert unmet.check_fault("b", caught=True, data=DATA) == []          # (b) on the Vx row is caught
    assert "not caught and not on" in unmet.check_fault("b", caught=False, data=DATA)[0]


# ----------------------------------------------------------------- the forms held against the committed reports

def _shown(cell: str) -> str:
    """The condition of a rendered verdict cell: Verdict.shown_condition writes its notes after it in
    brackets ("tt 27C [decided by ...]")."""
    return re.sub(r"\s*\[.*\]$", "", cell)


def _report_rows(path, post=False):
    """(row, condition) -> (figure, verdict) from a generated report's verdict table."""
    out = {}
    for line in (REPO / path).read_text().splitlines():
        c = [x.strip() for x in re.split(r"(?<!\\)\|", line)[1:-1]]
        if post:
            if len(c) < 8 or " / " not in c[6] or not c[6].replace(" ", "").replace("/", "").isalpha():
                continue
            out[(c[0], _shown(c[1]))] = (float(c[5]), c[6].split("/")[1].strip())
        elif len(c) >= 7 and c[-1] in ("PASS", "FAIL"):
            out.setdefault((c[0], _shown(c[1])), (float(c[-3]), c[-1]))
    return out


@pytest.mark.parametrize("form,path,post", [("full", "reports/tag_schematic.md", False),
                                            ("layout", "reports/tag_layout.md", True)])
def test_recorded_forms_agree_with_their_reports(form, path, post):
    rows = _report_rows(path, post)
    assert len(rows) >= 10, f"{path}: no verdict table found"
    verdicts = [{"row": r, "condition": c, "measured": f, "ok": v == "PASS"} for (r, c), (f, v) in rows.items()]
    assert unmet.check("tag", form, verdicts, DATA) == []


# ----------------------------------------------------------------- the brief: built or listed

def _exists(*globs):
    return any(any(REPO.glob(g)) for g in globs)


BRIEF_ITEMS = {
    # (block, row): is it built?  (the day it is, its 'not built' entry must go)
    ("node", "drc"): lambda: _exists("variants/node.toml"),
    ("node", "lvs"): lambda: _exists("variants/node.toml"),
    ("node", "sens_1v"): lambda: _exists("variants/node.toml"),
    ("match", "s11"): lambda: _exists("reports/*_match.md"),
    ("views", "symbol"): lambda: _exists("**/*.sym"),
    ("views", "va_error"): lambda: _exists("**/*.va"),
    ("views", "datasheet"): lambda: _exists("reports/*_datasheet.md"),
    ("tag", "layout fault: a net opened in the layout, caught by LVS"):
        lambda: "open" in (REPO / "verify" / "plant_fault.py").read_text().lower(),
    # issue 12: the heavy reports regenerated with every node settled (their text says so)
    ("tag", "full-form gate with every node settled"):
        lambda: "settled by Newton shooting on every node" in (REPO / "reports" / "tag_schematic.md").read_text(),
    ("tag", "post-layout gate with every node settled"):
        lambda: "settled by Newton shooting" in (REPO / "reports" / "tag_layout.md").read_text(),
    # issue 12: the long settling proof of reports/xcheck.md (copies from above and below meet) at every point
    ("tag", "settling proven from above and below at every cross-checked drive"):
        lambda: "| NO |" not in (REPO / "reports" / "xcheck.md").read_text().split("## Settling proof", 1)[-1],
    # issue 13: the gate's CI form on the tag at every stage count of spec/tag.toml meta.stages_alt, committed
    ("tag", "stages_alt"): lambda: all((REPO / "reports" / "tag_stages" / f"s{n}.json").is_file()
                                       for n in spec.load("tag")["meta"]["stages_alt"]["counts"]),
    ("next release", "cross-coupled differential variant"): lambda: _exists("variants/*diff*.toml"),
    ("next release", "output clamp for strong fields"): lambda: _exists("spec/clamp.toml"),
}


def test_the_brief_names_these_items():
    b = brief_text()
    for phrase in ("'node' variant", "input match", "a symbol", "LEF with pins on metal", "Verilog-A model",
                   "generated datasheet", "net shorted or opened in the layout", "cross-coupled differential variant",
                   "output clamp for strong fields"):
        assert phrase in b, phrase


@pytest.mark.parametrize("item", sorted(BRIEF_ITEMS), ids=lambda k: f"{k[0]}:{k[1][:30]}")
def test_every_brief_item_is_built_or_listed(item):
    listed = any((e["block"], e["row"]) == item and e["kind"] == "not built" for e in DATA["unmet"])
    built = BRIEF_ITEMS[item]()
    assert built != listed, (f"{item}: " + ("built and still listed as not built: take it off spec/unmet.toml"
                                             if built else "not built and not listed"))


def test_lef_with_pins_on_metal_is_built_for_every_cell():
    """'LEF with pins on metal' is built (stagerect lef for rect, mon, top): it is not on the list."""
    src = (REPO / "crates" / "stagerect" / "src" / "lef.rs").read_text()
    assert "PIN" in src.upper() and "Metal" in src
    assert not any(e["row"] == "lef" for e in DATA["unmet"])


def test_every_not_built_entry_is_a_known_brief_item():
    for e in DATA["unmet"]:
        if e["kind"] == "not built":
            assert (e["block"], e["row"]) in BRIEF_ITEMS, e


# ----------------------------------------------------------------- printing and release

def test_print_and_release():
    p = subprocess.run([sys.executable, "-m", "analysis.unmet"], cwd=REPO, capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    lines = p.stdout.splitlines()
    assert lines[-1] == unmet.summary(DATA)
    m = re.match(r"unmet: (\d+) \((\d+) out of reach after 3 attempts\), not built: (\d+)$", lines[-1])
    assert m and int(m.group(1)) + int(m.group(3)) == len(DATA["unmet"])
    assert sum(1 for l in lines if l.startswith("| ") and not l.startswith("| block")) == len(DATA["unmet"])
    r = subprocess.run([sys.executable, "-m", "analysis.unmet", "--release"], cwd=REPO, capture_output=True, text=True)
    assert r.returncode == 1 and "REFUSED" in r.stdout


def test_every_test_input_is_committed():
    """tests/cases and tests/fixtures hold only files git tracks (an ignore rule such as *.log or *.lyrdb
    must not hide a fixture: git add -f)."""
    for d in ("tests/cases", "tests/fixtures"):
        if not (REPO / d).is_dir():
            continue
        p = subprocess.run(["git", "ls-files", "--others", d], cwd=REPO, capture_output=True, text=True)
        assert p.returncode == 0 and p.stdout.strip() == "", f"untracked test inputs: {p.stdout}"
        p = subprocess.run(["git", "ls-files", "--others", "--ignored", "--exclude-standard", d], cwd=REPO,
                           capture_output=True, text=True)
        assert p.stdout.strip() == "", f"ignored, untracked test inputs: {p.stdout}"
