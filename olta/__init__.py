"""Olta: Open LNA Topology Audit (IHP SG13G2, 2.45 GHz ISM LNAs)."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
BLOCKS = ROOT / "blocks"


class OltaError(Exception):
    """A user-facing error: printed as one line, non-zero exit."""


class NotMeasured(OltaError):
    """The simulator ran but reached no trustworthy solution (singular matrix, failed gmin or
    source stepping, iteration or time-step limit): the bench's figures are left absent, so
    the checker reports them 'not measured', which fails."""
