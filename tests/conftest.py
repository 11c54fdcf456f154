import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import json
import subprocess

import pytest


@pytest.fixture(scope="session")
def tag_short():
    """The tag spec gate, short form (spec ci_conditions + 40-run MC + area), run once per session:
    `python -m analysis.checktag --short`; its JSON (verdicts, points, MC) is returned.  Used by
    tests/test_tag_gate.py (rows against spec/tag_known_fail.toml) and tests/test_faults.py (the
    unfaulted tt 27 C verdicts)."""
    from analysis import runner
    out = runner.BUILD / "checktag" / "short"
    js = out / "gate.json"
    cmd = [sys.executable, "-m", "analysis.checktag", "--short", "--out", str(out), "--json", str(js),
           "--report", str(out / "report.md")]
    # not captured: the gate's progress lines (one per finished bench job, with ETA) reach the CI log
    # when pytest runs with -s (make test-gate)
    p = subprocess.run(cmd, cwd=runner.REPO)
    assert p.returncode in (0, 1), f"spec gate did not run (exit {p.returncode})"
    return json.loads(js.read_text())
