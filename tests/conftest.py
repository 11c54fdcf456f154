import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import json
import subprocess

import pytest


@pytest.fixture(scope="session")
def tag_short():
    """The CI form of the tag spec gate (spec ci_conditions, 40-run MC, area; every point settled by Newton
    shooting on every node): a heavy run, `make check-tag-ci` (about 40 min on 8 cores), whose JSON is
    committed as reports/tag_gate_ci.json, stamped with the netlist's and the bench code's hashes.
    This fixture regenerates the netlist, refuses a stale stamp (the message names the command), and
    returns the committed result; tests/test_tag_gate.py re-simulates its deciding points (the short
    form) and holds its verdicts against spec/unmet.toml; tests/test_faults.py starts the faulted circuits
    from its settled states."""
    from analysis import checktag as ct
    from analysis import runner
    js = runner.REPO / "reports" / "tag_gate_ci.json"
    assert js.is_file(), "reports/tag_gate_ci.json missing: run make check-tag-ci"
    data = json.loads(js.read_text())
    blk = ct.make_block(runner.REPO / "variants" / "tag.toml", None, {}, runner.BUILD / "checktag" / "ci_short")
    stamp = {"netlist": ct.netlist_hash(blk.netlist), "code": ct.code_hash()}
    assert data.get("stamp") == stamp, (f"reports/tag_gate_ci.json is stale (stamp {data.get('stamp')}, now "
                                        f"{stamp}): run make check-tag-ci")
    # the rows judged again from the stored points with the current rules (typed verdict records)
    data["verdicts"] = [v.to_dict() for v in ct.judge_stored(data)[0]]
    data["block"] = blk
    return data


@pytest.fixture(scope="session")
def tag_stages():
    """The gate's CI form run on the tag at other stage counts (make check-tag-stages: tt 27 C, no MC),
    committed as reports/tag_stages/s<N>.json with the same stamp as the CI gate: {N: data with block}."""
    from analysis import checktag as ct
    from analysis import runner
    from analysis import unmet
    corner, temp = ct.STAGES_ALT["condition"]
    listed = {e["condition"] for e in unmet.entries() if e["block"] == "tag" and e["row"] == "stages_alt"
              and e["kind"] == "not built"}
    out = {}
    for n in ct.STAGES_ALT["counts"]:
        js = runner.REPO / "reports" / "tag_stages" / f"s{n}.json"
        cond = f"{n} stages, {ct.cond_label(corner, temp)}"
        if not js.is_file():
            # not run yet: it must be on the unmet list as not built (and nothing else may be missing)
            assert cond in listed, f"{js.name} missing and '{cond}' not listed in spec/unmet.toml: run make check-tag-stages"
            continue
        assert cond not in listed, f"{js.name} is committed: take '{cond}' off spec/unmet.toml (the list must shrink)"
        data = json.loads(js.read_text())
        blk = ct.make_block(runner.REPO / "variants" / "tag.toml", None, {"stages": n, "name": f"tag_s{n}"},
                            runner.BUILD / "checktag" / "stages_short" / f"s{n}")
        stamp = {"netlist": ct.netlist_hash(blk.netlist), "code": ct.code_hash()}
        assert data.get("stamp") == stamp, (f"reports/tag_stages/s{n}.json is stale (stamp {data.get('stamp')}, "
                                            f"now {stamp}): run make check-tag-stages")
        data["verdicts"] = [v.to_dict() for v in ct.judge_stored(data)[0]]
        data["block"] = blk
        out[n] = data
    return out
