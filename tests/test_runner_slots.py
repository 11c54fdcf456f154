"""Cross-process ngspice slots (analysis.runner.ngspice_slot): however many Python processes run pools
at once, at most nproc() slot holders (ngspice processes) run together.

Two worker processes each start half of 3 x nproc fake jobs in threads, all at once; every job takes a
slot from the same slot directory, records its enter/exit times (CLOCK_MONOTONIC, shared by all
processes) and slot index in a file of its own, holds the slot a short while and leaves.  The peak of
concurrent holders over both processes must not exceed nproc, and no slot may have two holders at once.
"""
import os
import subprocess
import sys
import textwrap
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))

from analysis import runner  # noqa: E402

HOLD_S = 0.15   # how long each fake job holds its slot (a few poll periods)

WORKER = textwrap.dedent("""
    import sys, threading, time
    from pathlib import Path
    sys.path.insert(0, sys.argv[1])
    from analysis import runner
    slots, rec, tag, njobs, hold = Path(sys.argv[2]), Path(sys.argv[3]), sys.argv[4], int(sys.argv[5]), float(sys.argv[6])
    go = threading.Barrier(njobs)

    def job(k):
        go.wait()                       # every job asks for a slot at the same moment
        with runner.ngspice_slot(f"{tag}-{k}", directory=slots) as i:
            t0 = time.monotonic_ns()
            time.sleep(hold)
            t1 = time.monotonic_ns()
        (rec / f"{tag}-{k}").write_text(f"{t0} {t1} {i}\\n")

    th = [threading.Thread(target=job, args=(k,)) for k in range(njobs)]
    for t in th:
        t.start()
    for t in th:
        t.join()
""")


def peak_holders(intervals):
    """Largest number of (t0, t1) intervals open at one instant (an exit at the same instant as an
    enter counts first: the slot was released before it was taken)."""
    ev = sorted([(t0, 1) for t0, t1, _ in intervals] + [(t1, -1) for t0, t1, _ in intervals],
                key=lambda e: (e[0], e[1]))
    cur = peak = 0
    for _, d in ev:
        cur += d
        peak = max(peak, cur)
    return peak


def test_peak_holders_counts_overlaps():
    assert peak_holders([(0, 10, 0), (5, 15, 1), (10, 20, 0)]) == 2
    assert peak_holders([(0, 10, 0), (10, 20, 0)]) == 1


def test_two_processes_never_exceed_nproc(tmp_path):
    n = runner.nproc()
    total = 3 * n
    per = [total - total // 2, total // 2]
    slots, rec = tmp_path / "slots", tmp_path / "rec"
    rec.mkdir()
    env = dict(os.environ, STAGERECT_JOBS=str(n))   # both workers see the same nproc()
    procs = [subprocess.Popen([sys.executable, "-c", WORKER, str(REPO), str(slots), str(rec), f"p{j}",
                               str(k), str(HOLD_S)], env=env, stdout=subprocess.PIPE,
                              stderr=subprocess.PIPE, text=True)
             for j, k in enumerate(per)]
    for p in procs:
        out, err = p.communicate()
        assert p.returncode == 0, out + err
    files = sorted(rec.iterdir())
    assert len(files) == total, [f.name for f in files]
    iv = [tuple(int(x) for x in f.read_text().split()) for f in files]
    peak = peak_holders(iv)
    print(f"nproc {n}, {total} jobs from 2 processes, peak concurrent slot holders {peak}")
    assert peak <= n, (peak, n)
    assert peak >= min(2, n)   # the slots do let jobs run side by side
    assert {pid for pid in (f.name.split("-")[0] for f in files)} == {"p0", "p1"}
    for i in {s for _, _, s in iv}:
        assert 0 <= i < n
        assert peak_holders([v for v in iv if v[2] == i]) == 1, f"slot {i} had two holders at once"


def test_slot_released_on_error(tmp_path):
    with pytest.raises(RuntimeError):
        with runner.ngspice_slot("x", slots=1, directory=tmp_path):
            raise RuntimeError("ngspice failed")
    with runner.ngspice_slot("y", slots=1, directory=tmp_path) as i:   # would wait forever if leaked
        assert i == 0


def test_run_deck_holds_a_slot(tmp_path, monkeypatch):
    """run_deck runs ngspice inside a slot: while the (stubbed) ngspice runs, one slot file is locked."""
    import fcntl
    slots = tmp_path / "slots"
    monkeypatch.setattr(runner, "SLOTS_DIR", slots)
    monkeypatch.setattr(runner, "prepare_rundir", lambda p: Path(p).mkdir(parents=True, exist_ok=True) or Path(p))
    seen = {}

    def fake_run(cmd, **kw):
        busy = 0
        for f in slots.iterdir():
            fd = os.open(f, os.O_RDWR)
            try:
                fcntl.flock(fd, fcntl.LOCK_EX | fcntl.LOCK_NB)
                fcntl.flock(fd, fcntl.LOCK_UN)
            except BlockingIOError:
                busy += 1
            finally:
                os.close(fd)
        seen["busy"] = busy
        assert "timeout" not in kw
        return subprocess.CompletedProcess(cmd, 0, "ok", "")

    monkeypatch.setattr(runner.subprocess, "run", fake_run)
    runner.run_deck("* deck\n.end\n", tmp_path / "run", "t")
    assert seen["busy"] == 1
