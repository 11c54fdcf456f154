import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import json
import subprocess

import pytest


@pytest.fixture(scope="session")
def tag_gate_started():
    """Starts the tag spec gate, CI form (spec ci_conditions + 40-run MC + area, 3 dB step, CI bench
    budget: `python -m analysis.checktag --ci`), as a background process, once per session.  Started
    first so that the planted-fault benches of tests/test_faults.py run beside it: its three sweeps on two
    CI cores would leave one core idle for a third of the time."""
    from analysis import runner
    out = runner.BUILD / "checktag" / "ci"
    js = out / "gate.json"
    cmd = [sys.executable, "-m", "analysis.checktag", "--ci", "--out", str(out), "--json", str(js),
           "--report", str(out / "report.md")]
    # not captured: the gate's progress lines (one per finished bench job, with ETA) reach the CI log
    # when pytest runs with -s (make test-gate)
    p = subprocess.Popen(cmd, cwd=runner.REPO)
    yield p, js
    if p.poll() is None:
        p.kill()


@pytest.fixture(scope="session")
def tag_short(tag_gate_started):
    """The CI-form gate's JSON (verdicts, points, MC), once it has finished.  Used by
    tests/test_tag_gate.py (rows against spec/unmet.toml) and tests/test_faults.py (the
    unfaulted tt 27 C verdicts)."""
    p, js = tag_gate_started
    rc = p.wait()
    assert rc in (0, 1), f"spec gate did not run (exit {rc})"
    return json.loads(js.read_text())
