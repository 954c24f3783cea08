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
