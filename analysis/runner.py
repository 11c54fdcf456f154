"""ngspice batch runner with a job pool.

One run directory per job under build/, the kit's .spiceinit copied in with
``set num_threads=1`` appended (kit-notes: ngspice's OpenMP threads collapse a
pool), pool size = nproc, one progress line per finished job with count and ETA.

Every ngspice process takes one of nproc() slots first (``ngspice_slot``: flock on
build/.ngspice_slots/slot<i>), so several Python processes running pools at once (the CI gate
beside the fault tests) never run more ngspice processes than there are cores.
"""
from __future__ import annotations

import fcntl
import os
import shutil
import subprocess
import sys
import tempfile
import time
import zlib
from concurrent.futures import ThreadPoolExecutor, as_completed
from contextlib import contextmanager
from pathlib import Path

from . import circuit

REPO = Path(__file__).resolve().parent.parent
BUILD = REPO / "build"
SLOTS_DIR = BUILD / ".ngspice_slots"   # slot<i> lock files shared by every process of this tree


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set (the IHP kit lives under $PDK_ROOT/ihp-sg13g2)")
    p = Path(root) / "ihp-sg13g2"
    if not p.is_dir():
        raise RuntimeError(f"{p} not found: stagerect needs the IHP SG13G2 kit")
    return p


def kit_env() -> dict:
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"  # the machine default is sky130A
    env.setdefault("OMP_NUM_THREADS", "1")
    return env


def prepare_rundir(path: Path) -> Path:
    path = Path(path)
    path.mkdir(parents=True, exist_ok=True)
    src = pdk_root() / "libs.tech" / "ngspice" / ".spiceinit"
    text = src.read_text()
    (path / ".spiceinit").write_text(text + "\n* stagerect: one thread per ngspice process\nset num_threads=1\n")
    return path


class SpiceError(RuntimeError):
    pass


def run_deck(deck: str, rundir: Path, name: str = "deck") -> str:
    """Write ``deck`` into ``rundir``/name.cir, run ngspice -b there, return its stdout."""
    rundir = prepare_rundir(rundir)
    cir = rundir / f"{name}.cir"
    cir.write_text(deck)
    # no wall-clock limit: every deck is bounded by counts (its transient's stop time and step, ngspice's op/dc itl limits)
    with ngspice_slot(str(rundir)):
        proc = subprocess.run(
            ["ngspice", "-b", cir.name],
            cwd=rundir, env=kit_env(), capture_output=True, text=True,
        )
    log = proc.stdout + "\n" + proc.stderr
    (rundir / f"{name}.log").write_text(log)
    if proc.returncode != 0 or "Error" in proc.stderr and "no such vector" in proc.stderr:
        raise SpiceError(f"ngspice failed in {rundir} (rc={proc.returncode}); see {name}.log\n" + log[-2000:])
    return log


@contextmanager
def ngspice_slot(key: str = "", slots: int | None = None, directory: Path | None = None,
                 poll: float = 0.05):
    """Hold one of ``slots`` (default nproc()) cross-process slots while the block runs.

    A slot is an exclusive ``fcntl.flock`` on ``directory``/slot<i> (default build/.ngspice_slots):
    the kernel drops it when the holder exits, even on a crash, so no stale slot survives. Threads
    of one process exclude each other too (each take opens its own file description). The slots are
    tried non-blocking, starting at one chosen by a hash of ``key`` (the run dir) so concurrent
    takers spread; when all are busy the taker sleeps ``poll`` seconds and tries again (a wait for a
    free core, not a simulation limit). Yields the slot index.
    """
    n = slots or nproc()
    d = Path(directory) if directory is not None else SLOTS_DIR
    d.mkdir(parents=True, exist_ok=True)
    first = zlib.crc32(key.encode()) % n
    while True:
        for k in range(n):
            i = (first + k) % n
            fd = os.open(d / f"slot{i}", os.O_RDWR | os.O_CREAT, 0o666)
            try:
                fcntl.flock(fd, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                os.close(fd)
                continue
            try:
                yield i
            finally:
                fcntl.flock(fd, fcntl.LOCK_UN)
                os.close(fd)
            return
        time.sleep(poll)


def nproc() -> int:
    n = os.environ.get("STAGERECT_JOBS")
    if n:
        return max(1, int(n))
    try:
        return max(1, len(os.sched_getaffinity(0)))   # the cores this process may use (as `nproc` counts)
    except AttributeError:
        return max(1, os.cpu_count() or 1)


def pool(jobs, label: str = "jobs", workers: int | None = None, quiet: bool = False):
    """Run callables ``jobs`` (list of (name, fn)) in a pool; return results in input order.

    Prints one line per finished job: ``[label] k/N name 3.9 s, ETA 41 s``.
    Exceptions are re-raised after all jobs finish (so a progress log is complete).
    """
    workers = workers or nproc()
    n = len(jobs)
    results = [None] * n
    errors = []
    t0 = time.time()
    done = 0
    with ThreadPoolExecutor(max_workers=workers) as ex:
        futs = {}
        for i, (name, fn) in enumerate(jobs):
            futs[ex.submit(_timed, fn)] = (i, name)
        for fut in as_completed(futs):
            i, name = futs[fut]
            done += 1
            try:
                dt, res = fut.result()
                results[i] = res
                status = f"{dt:.1f} s"
            except Exception as e:  # noqa: BLE001
                errors.append((name, e))
                status = f"FAILED: {str(e).splitlines()[0]}"
            el = time.time() - t0
            eta = el / done * (n - done)
            if not quiet:
                print(f"[{label}] {done}/{n} {name} {status}, elapsed {el:.0f} s, ETA {eta:.0f} s",
                      flush=True, file=sys.stderr)
    if errors:
        msg = "; ".join(f"{n}: {str(e).splitlines()[0]}" for n, e in errors[:5])
        raise SpiceError(f"{len(errors)} of {n} {label} jobs failed: {msg}")
    return results


def _timed(fn):
    t = time.time()
    r = fn()
    return time.time() - t, r


def read_wrdata(path: Path):
    """Parse ngspice ``wrdata`` written with wr_singlescale and wr_vecnames.

    Returns (x, [y...], names).
    """
    import numpy as np
    with open(path) as f:
        names = f.readline().split()
    a = np.loadtxt(path, skiprows=1)
    if a.ndim == 1:
        a = a[None, :]
    return a[:, 0], [a[:, k] for k in range(1, a.shape[1])], names[1:]


def stagerect_bin() -> Path:
    for p in (REPO / "target" / "release" / "stagerect", REPO / "target" / "debug" / "stagerect"):
        if p.exists():
            return p
    raise RuntimeError("stagerect binary not built: run `cargo build --release` (make does it)")


def netlist(variant: Path, outdir: Path, sets: dict | None = None) -> Path:
    """Run our netlister with dotted-path overrides; return the .spice path.

    The netlister writes ``<name>.spice`` and ``<name>.manifest.json`` (and the CDL); the name is the
    validated variant's (``params["name"]`` of the manifest, after the overrides), so the variant file is
    not read here: the netlister writes into a private directory inside ``outdir`` and its files are moved
    into ``outdir``."""
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=outdir, prefix=".netlist-") as tmp:
        cmd = [str(stagerect_bin()), "netlist", str(variant), "-o", tmp]
        for k, v in (sets or {}).items():
            cmd += ["--set", f"{k}={_toml_value(v)}"]
        proc = subprocess.run(cmd, capture_output=True, text=True)
        if proc.returncode != 0:
            raise RuntimeError(proc.stderr.strip())
        mans = sorted(Path(tmp).glob("*.manifest.json"))
        if len(mans) != 1:
            raise RuntimeError(f"stagerect netlist {variant}: expected one manifest, found {[m.name for m in mans]}")
        name = circuit.load(mans[0]).params["name"]
        for f in sorted(Path(tmp).iterdir()):
            os.replace(f, outdir / f.name)
    return outdir / f"{name}.spice"


def variant_manifest(variant: Path, sets: dict | None = None) -> "circuit.Manifest":
    """The manifest of a variant (its validated ``params``, cells, devices) without keeping a netlist:
    the variant is netlisted into a temporary directory."""
    with tempfile.TemporaryDirectory(prefix="stagerect-manifest-") as tmp:
        return circuit.of_netlist(netlist(Path(variant), Path(tmp), sets))


def _toml_value(v) -> str:
    if isinstance(v, str):
        return '"' + v + '"'
    if isinstance(v, bool):
        return "true" if v else "false"
    if isinstance(v, float):
        return repr(v)
    return str(v)
