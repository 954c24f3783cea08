"""Olta: Open LNA Topology Audit (IHP SG13G2, 2.45 GHz ISM LNAs)."""
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
# the block folders; tests point this at a copy (OLTA_BLOCKS) to break one without touching the repo
BLOCKS = Path(os.environ.get("OLTA_BLOCKS", ROOT / "blocks"))


class OltaError(Exception):
    """A user-facing error: printed as one line, non-zero exit."""


class NotMeasured(OltaError):
    """The simulator ran but reached no trustworthy solution (singular matrix, failed gmin or
    source stepping, iteration or time-step limit): the bench's figures are left absent, so
    the checker reports them 'not measured', which fails."""


def load_yaml(path: Path):
    """A YAML file's data; a missing file or a syntax error is one OltaError line naming the
    file (and the line of the error), never a parser traceback."""
    import yaml
    path = Path(path)
    if not path.is_file():
        raise OltaError(f"{path}: missing")
    try:
        return yaml.safe_load(path.read_text())
    except yaml.YAMLError as e:
        mark = getattr(e, "problem_mark", None)
        where = f":{mark.line + 1}" if mark else ""
        why = " ".join(str(getattr(e, "problem", None) or e).split())
        raise OltaError(f"{path}{where}: YAML syntax error: {why}") from None


_RUN: dict = {}


def run_record() -> dict:
    """What made a result (once per process): the command as typed (`olta corners --full ...`,
    or the test runner's), the git commit of the sources, '+changes' when tracked files differ
    from it, and the UTC date-time. Generated documents name these runs; a result from an
    uncommitted tree says so."""
    if not _RUN:
        import subprocess
        import sys
        from datetime import datetime, timezone
        git = lambda *a: subprocess.run(["git", *a], cwd=ROOT, capture_output=True, text=True)
        head = git("rev-parse", "--short=7", "HEAD")
        dirty = git("diff", "--quiet", "HEAD").returncode != 0
        commit = head.stdout.strip() if head.returncode == 0 else "unknown (no git)"
        _RUN.update(command=" ".join([Path(sys.argv[0]).name, *sys.argv[1:]]),
                    commit=commit + ("+changes" if dirty else ""),
                    date=datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC"))
    return dict(_RUN)
