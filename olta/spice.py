"""Run ngspice in batch mode and read its results.

Every run gets its own folder under build/, its OSDI models loaded with
`pre_osdi`, and reports vectors through `wrdata` tables that Python reads back.
Any failure raises OltaError naming the bench and corner.
"""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import BUILD, OltaError
from .pdk import ngspice, osdi_files

TIMEOUT_S = 1800       # s: a hung run, not a slow one (2 shared cores can take minutes per transient)


def control_header() -> str:
    return "\n".join(f"pre_osdi {f}" for f in osdi_files())


def run(deck: str, bench: str, corner: str, workdir: Path | None = None) -> tuple[Path, str]:
    """Write `deck` to workdir/deck.sp, run ngspice, return (workdir, stdout).

    The deck's .control block may write `wrdata` files into the workdir.
    """
    workdir = Path(workdir or BUILD / "sim" / bench / corner.replace("/", "_"))
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "deck.sp").write_text(deck)
    # ngspice's OpenMP device evaluation defaults to 2 threads that spin-wait: with several
    # runs in parallel on few cores they thrash (a 6 s transient took > 10 min on 2 cores).
    # One thread per run; parallelism comes from running corners side by side.
    (workdir / ".spiceinit").write_text("set num_threads=1\n")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        p = subprocess.run([ngspice(), "-b", "deck.sp"], cwd=workdir, capture_output=True,
                           text=True, timeout=TIMEOUT_S, env=env)
    except subprocess.TimeoutExpired:
        raise OltaError(f"{bench} @ {corner}: ngspice timed out after {TIMEOUT_S} s ({workdir})")
    out = p.stdout + p.stderr
    (workdir / "ngspice.log").write_text(out)
    fatal = re.search(r"(Error[^\n]*|error[^\n]*(?:not found|unknown|could not)[^\n]*|"
                      r"Timestep too small[^\n]*|"
                      r"doAnalyses: [^\n]*|no such vector[^\n]*)", out)
    if p.returncode != 0 or fatal:
        why = fatal.group(0).strip() if fatal else f"exit code {p.returncode}"
        raise OltaError(f"{bench} @ {corner}: ngspice failed: {why} (log: {workdir/'ngspice.log'})")
    return workdir, out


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


def parallel(fn, items, jobs: int | None = None, label: str = "", progress: bool = True):
    """Map fn over items on `jobs` threads (each call runs its own ngspice), in order."""
    items = list(items)
    jobs = jobs or len(os.sched_getaffinity(0)) or 2
    results = [None] * len(items)
    tty = sys.stdout.isatty()
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        futs = {ex.submit(fn, it): i for i, it in enumerate(items)}
        done = 0
        from concurrent.futures import as_completed
        for f in as_completed(futs):
            results[futs[f]] = f.result()
            done += 1
            if progress and label and (tty or done == len(items)):
                bar = "#" * int(30 * done / len(items))
                print(f"\r{label} [{bar:<30}] {done}/{len(items)}", end="", flush=True)
    if progress and label:
        print()
    return results
