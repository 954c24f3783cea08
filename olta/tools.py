"""Tools found, not assumed: the Python 3.12 that klayout-pex's venv is made from.

Imports only the standard library and olta's own __init__, so `.ci/check-tools` runs it with
the bare python3.11 before any venv exists.
"""
import os
import re
import shutil
import subprocess
from pathlib import Path

from . import OltaError

# Python's string-hash seed in every Python child olta starts (kpex and its reduction, the kit's
# DRC and LVS runners): fixed, so that no set or hash order in them can change a file run to run
HASH_SEED = "0"


def python_env(**extra: str) -> dict[str, str]:
    """Environment for a Python child process (and whatever it runs in turn): this process's,
    `extra` on top, and PYTHONHASHSEED=HASH_SEED whatever this process was started with."""
    return {**os.environ, **extra, "PYTHONHASHSEED": HASH_SEED}


class Missing(OltaError):
    """A tool that is not there or not the version needed: what, and where it was looked for."""

    def __init__(self, what: str, where: str):
        super().__init__(f"{what} not found ({where})")
        self.what, self.where = what, where


def _minor(py: str) -> tuple[str, str] | None:
    """(X.Y, real interpreter path) of a Python executable, None if it does not run."""
    try:
        r = subprocess.run([py, "-c", "import sys; print('%d.%d' % sys.version_info[:2]); print(sys.executable)"],
                           capture_output=True, text=True, env=python_env())
    except OSError:
        return None
    out = r.stdout.split("\n")
    return (out[0], out[1]) if r.returncode == 0 and len(out) > 1 else None


def _pyenv_roots() -> list[Path]:
    roots = [os.environ.get("PYENV_ROOT")]
    if shutil.which("pyenv"):
        r = subprocess.run(["pyenv", "root"], capture_output=True, text=True)
        roots.append(r.stdout.strip() if r.returncode == 0 else None)
    roots += [str(Path.home() / ".pyenv"), "/root/.pyenv"]     # CI runs with an empty HOME
    return list(dict.fromkeys(Path(r) for r in roots if r))


def find_python312() -> Path:
    """The Python 3.12 interpreter (its real path, not a pyenv shim): $OLTA_PY312 alone when
    set; else the first that runs and says 3.12 of `python3.12` on PATH and each pyenv root's
    versions/3.12*/bin/python ($PYENV_ROOT, `pyenv root`, ~/.pyenv, /root/.pyenv)."""
    if os.environ.get("OLTA_PY312"):
        cands = [os.environ["OLTA_PY312"]]
        where = f"OLTA_PY312={cands[0]}"
    else:
        roots = _pyenv_roots()
        cands = [shutil.which("python3.12")] + [
            str(p) for r in roots for p in sorted(r.glob("versions/3.12*/bin/python"), reverse=True,
                                                  key=lambda p: [int(n) for n in re.findall(r"\d+", p.parts[-3])])]
        where = "python3.12 on PATH, " + ", ".join(f"{r}/versions/3.12*/bin/python" for r in roots)
    seen = []
    for c in filter(None, cands):
        got = _minor(c)
        if got and got[0] == "3.12":
            return Path(got[1])
        seen.append(f"{c}: {'Python ' + got[0] if got else 'does not run'}")
    raise Missing("Python 3.12 for klayout-pex", f"looked at {where}" + (f"; {'; '.join(seen)}" if seen else ""))
