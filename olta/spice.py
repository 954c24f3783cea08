"""Run ngspice in batch mode and read its results.

Every run gets its own folder under build/, emptied before the run (a result file the deck
did not write this time is missing, never an old one), its OSDI models loaded with
`pre_osdi`, and reports vectors through `wrdata` tables that Python reads back.
A run that did not converge raises NotMeasured; any other failure OltaError, both naming
the bench and corner. No wall-clock limit decides anything: a run is bounded by ngspice's
own iteration limits (LIMITS_CARD, in every deck) and, in a transient, its step limits.
"""
import hashlib
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from contextlib import contextmanager
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import BUILD, NotMeasured, OltaError, cost
from .pdk import ngspice, osdi_files

# Newton iteration limits, by count. ngspice 45 raises any limit below 100 to 100 inside
# NIiter ("some convergence issues that get resolved by increasing max iter"; an op with
# itl1=1 still takes 6 iterations, tests/test_runs.py), so 100 is what is in effect for all
# three: ITL1 = its default, ITL2 and ITL4 the floor above their nominal 50 and 10. Written
# out so that a run's bound is stated in the deck, not taken from whatever ngspice defaults.
ITL1 = 100    # DC operating point: the plain solve (skipped under the benches' noopiter) and
              # the final solve at the end of gmin stepping, so it bounds every bench's op
ITL2 = 100    # each gmin / source step and each DC-sweep point
ITL4 = 100    # each transient time point; a point over it cuts the step, down to "Timestep too small"
LIMITS_CARD = f".option itl1={ITL1} itl2={ITL2} itl4={ITL4}"

# What ngspice 45 prints when it found no trustworthy solution: any of these makes the run
# "not measured". Gmin stepping is the benches' only path to the operating point (noopiter,
# olta.benches._control_head: it lands on the physical point where a bare solve did not);
# once it fails, source stepping and then a pseudo-transient ("Transient op") produce a
# point anyway, and a floating node gets ~kV or 0 V from it with exit code 0 and every
# result file written. None of these lines occurs in a converged run of the benches (their
# logs print only "Starting dynamic gmin stepping" / "Dynamic gmin stepping completed").
NOT_CONVERGED = re.compile(
    r"^.*(?:gmin stepping failed|source stepping failed|transient op (?:started|failed)"
    r"|timestep too small|iteration limit reached|too many iterations without convergence"
    r"|no convergence|operating point failed|dc solution failed).*$", re.I | re.M)
# A singular matrix is a failure, but at one step of a gmin or source stepping that then
# completes it is a step the stepping recovered from: "stepping completed" means its last solve,
# at the circuit's own gmin, converged (an extracted CR-LM's IIP3 transient shows one at the
# NOI node of a PSP device, depending only on the extractor's element order).
SINGULAR = re.compile(r"singular matrix", re.I)
STEPPING_START = re.compile(r"starting (?:dynamic gmin|true gmin|source) stepping", re.I)
STEPPING_DONE = re.compile(r"stepping completed", re.I)


def not_converged(log: str) -> str | None:
    """The first line of an ngspice log (its warnings and notes in order) that shows the run
    reached no trustworthy solution, or None: a NOT_CONVERGED line, or a singular-matrix
    warning outside a stepping or in one that did not complete (then the warning, which names
    the node, is the reason)."""
    pending, stepping = None, False
    for line in log.splitlines():
        if STEPPING_START.search(line):
            stepping = True
        elif STEPPING_DONE.search(line):
            stepping, pending = False, None
        elif SINGULAR.search(line):
            if not stepping:
                return line.strip()
            pending = pending or line.strip()
        elif NOT_CONVERGED.search(line):
            return pending or line.strip()
    return pending


FATAL = re.compile(r"(Error[^\n]*|error[^\n]*(?:not found|unknown|could not)[^\n]*|"
                   r"doAnalyses: [^\n]*|no such vector[^\n]*)")

_BUSY: set[Path] = set()          # run folders in use by a thread of this process
_BUSY_LOCK = threading.Lock()


def control_header() -> str:
    return "\n".join(f"pre_osdi {f}" for f in osdi_files())


SPICEINIT = "set num_threads=1\n"
# Runs by digest: a deck that ran once before (the same text but its title comment, the same
# ngspice binary and OSDI models) is not run again; its result files and ngspice's output are
# copied back from build/sim-cache/<digest>/ and judged as a fresh run's would be. Within one
# checkout only (build/ is not committed): tests and flow stages that measure the same die at
# the same code share one run. OLTA_SIM_CACHE=0 runs every deck (a test of repeatability must
# run twice).
SIM_CACHE = BUILD / "sim-cache"
CACHE_KEEP = ("stdout", "stderr")


def run(deck: str, bench: str, corner: str, workdir: Path | None = None) -> tuple[Path, str]:
    """Write `deck` (LIMITS_CARD added after its title line) to workdir/deck.sp in an emptied
    workdir, run ngspice (or take its run of the same deck from SIM_CACHE), return (workdir,
    log). The deck's .control block may write `wrdata` files into the workdir. Raises
    NotMeasured when ngspice did not converge (not_converged), OltaError on any other failure."""
    workdir = Path(workdir or BUILD / "sim" / bench / corner.replace("/", "_")).resolve()
    where = f"{bench} @ {corner}"
    exe = ngspice()
    title, _, body = deck.partition("\n")
    body = f"{LIMITS_CARD}\n{body}"
    hit = SIM_CACHE / _digest(body, exe) if os.environ.get("OLTA_SIM_CACHE", "1") != "0" else None
    with _claim(workdir, where):
        _empty(workdir)
        (workdir / "deck.sp").write_text(f"{title}\n{body}")
        # ngspice's OpenMP device evaluation defaults to 2 threads that spin-wait: with several
        # runs in parallel on few cores they thrash (a 6 s transient took > 10 min on 2 cores).
        # One thread per run; parallelism comes from running corners side by side.
        (workdir / ".spiceinit").write_text(SPICEINIT)
        if hit is not None and (hit / "stderr").is_file():
            stdout, stderr, code = _from_cache(hit, workdir)
            cost.record("ngspice_cached")
        else:
            env = dict(os.environ, OMP_NUM_THREADS="1")
            p = subprocess.run([exe, "-b", "deck.sp"], cwd=workdir, capture_output=True, text=True, env=env)
            stdout, stderr, code = p.stdout, p.stderr, p.returncode
            cost.record(cost.deck_kind(bench, body))
            if hit is not None and code == 0:
                _to_cache(hit, workdir, stdout, stderr)
        out = stdout + stderr
        (workdir / "ngspice.log").write_text(out)
    # ngspice writes its warnings and notes, in order, to stderr ("singular matrix: check node
    # ..." comes before the failures it causes); some failure lines to stdout
    bad = not_converged(stderr) or not_converged(stdout)
    if bad:
        raise NotMeasured(f"{where}: not converged: {bad} (log: {workdir / 'ngspice.log'})")
    fatal = FATAL.search(out)
    if code != 0 or fatal:
        why = fatal.group(0).strip() if fatal else f"exit code {code}"
        raise OltaError(f"{where}: ngspice failed: {why} (log: {workdir / 'ngspice.log'})")
    return workdir, out


_STAMPS: dict[str, str] = {}


def _digest(body: str, exe: str) -> str:
    """sha256 of a deck's body with the binary and OSDI models it runs on (path, size, mtime)."""
    if exe not in _STAMPS:
        files = [Path(exe), *osdi_files()]
        _STAMPS[exe] = "|".join(f"{f}:{f.stat().st_size}:{f.stat().st_mtime_ns}" for f in files) + SPICEINIT
    return hashlib.sha256((_STAMPS[exe] + "\n" + body).encode()).hexdigest()


def _from_cache(hit: Path, workdir: Path) -> tuple[str, str, int]:
    for f in hit.iterdir():
        if f.name not in CACHE_KEEP:
            shutil.copy2(f, workdir / f.name)
    return (hit / "stdout").read_text(), (hit / "stderr").read_text(), 0


def _to_cache(hit: Path, workdir: Path, stdout: str, stderr: str) -> None:
    """The run's result files and output under its digest, written whole or not at all (a
    folder beside it renamed into place; a run of the same deck that got there first stays)."""
    tmp = hit.with_name(f".{hit.name}.{os.getpid()}.{threading.get_ident()}")
    if tmp.exists():
        shutil.rmtree(tmp)
    tmp.mkdir(parents=True)
    for f in workdir.iterdir():
        if f.is_file() and f.name not in ("deck.sp", ".spiceinit", "ngspice.log"):
            shutil.copy2(f, tmp / f.name)
    (tmp / "stdout").write_text(stdout)
    (tmp / "stderr").write_text(stderr)       # written last: its presence marks a whole entry
    if hit.exists() and not (hit / "stderr").is_file():
        shutil.rmtree(hit, ignore_errors=True)    # a broken entry gives way to this run's
    try:
        tmp.rename(hit)
    except OSError:
        shutil.rmtree(tmp, ignore_errors=True)


@contextmanager
def _claim(workdir: Path, where: str):
    """Hold a run folder for one run: two runs sharing a folder would empty or overwrite each
    other's results, so a second claim while the first runs is an error."""
    with _BUSY_LOCK:
        if workdir in _BUSY:
            raise OltaError(f"{where}: run folder {workdir} is in use by another run")
        _BUSY.add(workdir)
    try:
        yield
    finally:
        with _BUSY_LOCK:
            _BUSY.discard(workdir)


def _empty(workdir: Path) -> None:
    """An empty run folder: whatever an earlier run left there is removed."""
    if workdir.exists():
        shutil.rmtree(workdir)
    workdir.mkdir(parents=True)


def read_table(path: Path, bench: str = "", corner: str = "") -> dict[str, np.ndarray]:
    """Read a `wrdata` file written with `set wr_vecnames` and `set wr_singlescale`."""
    if not path.is_file():
        raise OltaError(f"{bench} @ {corner}: result file {path.name} not written")
    lines = path.read_text().splitlines()
    names = lines[0].split()
    try:
        data = np.array([[float(x) for x in ln.split()] for ln in lines[1:] if ln.strip()])
    except ValueError as e:
        raise OltaError(f"{bench} @ {corner}: unparseable result {path.name}: {e}")
    if data.size == 0 or data.shape[1] != len(names):
        raise OltaError(f"{bench} @ {corner}: result {path.name} empty or malformed")
    if not np.all(np.isfinite(data)):
        raise OltaError(f"{bench} @ {corner}: non-finite values in {path.name}")
    out = {}
    for i, n in enumerate(names):          # a complex vector comes as two columns, one name
        out[n + "#im" if n in out else n] = data[:, i]
    return out


PROGRESS_LINES = 10      # a log (not a terminal) gets a progress line at each tenth of the items


def parallel(fn, items, jobs: int | None = None, label: str = "", progress: bool = True):
    """Map fn over items on `jobs` threads (each call runs its own ngspice), in order. With a
    label, progress goes to stdout: a bar on a terminal, and in a log one line per tenth of
    the items done with the elapsed seconds, so a long stage is never silent."""
    from concurrent.futures import as_completed
    items = list(items)
    jobs = jobs or len(os.sched_getaffinity(0)) or 2
    results = [None] * len(items)
    tty, t0, shown = sys.stdout.isatty(), time.time(), 0
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        futs = {ex.submit(fn, it): i for i, it in enumerate(items)}
        for done, f in enumerate(as_completed(futs), 1):
            results[futs[f]] = f.result()
            if not (progress and label):
                continue
            if tty:
                bar = "#" * int(30 * done / len(items))
                print(f"\r{label} [{bar:<30}] {done}/{len(items)} {time.time() - t0:.0f} s", end="", flush=True)
            elif done * PROGRESS_LINES // len(items) > shown or done == len(items):
                shown = done * PROGRESS_LINES // len(items)
                print(f"{label}: {done}/{len(items)} done, {time.time() - t0:.0f} s", flush=True)
    if progress and label and tty:
        print()
    return results
