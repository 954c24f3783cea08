"""Layout verification: the kit's DRC and LVS, our ring/centroid/dummy check, extraction."""
from pathlib import Path

from .. import OltaError

# The layout checks the flow runs, name -> "module:function". brief.yaml's layout_check items
# are built when their name is here and the function exists (olta.brief.built).
LAYOUT_CHECKS = {"drc": "olta.verify.drc:run", "lvs": "olta.verify.lvs:run",
                 "ring": "olta.verify.ringcheck:check", "pex": "olta.verify.pex:run"}


def read_layout(gds: Path, check: str):
    """The layout in `gds` (a klayout.db.Layout) for `check`; a missing, unreadable or truncated
    file is one OltaError line naming the check and the file (KLayout's reader raises
    RuntimeError for each)."""
    import klayout.db as kdb
    gds = Path(gds)
    if not gds.is_file():
        raise OltaError(f"{check}: GDS not found: {gds}")
    ly = kdb.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        why = (str(e).splitlines() or ["unreadable"])[0]
        raise OltaError(f"{check}: {gds} is not a readable GDS: {why}") from None
    return ly
