"""The CI session's post-layout work in a process of its own (tests/conftest.py starts it once the
tests are collected): every block's layout and the planted PEX_FAULTS layouts extracted and
reduced (build/pex, by layout digest), then the ngspice decks the post-layout modules run
(build/sim-cache, by deck digest). It runs beside the modules that need none; those that need
it wait for it and take its extractions and runs from the caches. A process, not a thread: the
tests monkeypatch olta's functions (kpex, the kit runners, the bench runner, the block folders)
in their own process, which must never reach this work (a thread did, in a CI run at 38ee613:
CR-LM's spirals were extracted while a test read the blocks from a copy with other spirals).

Usage: background.py OUT_DIR    (the planted layouts are drawn under OUT_DIR)
"""
import os
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

# the planted layout faults extracted in CI: the open cascode gate on both LNAs (tests/faults/)
PEX_FAULTS = (("cs_ld", "lna_open_cascode_gate"), ("cr_lm", "lna_open_cascode_gate"))


JOBS = len(os.sched_getaffinity(0)) or 2      # the session's parallel runs (tests/conftest.py's too)


def fault_gds(out_dir: Path, block: str, fault: str) -> Path:
    """Where the planted layout is drawn (planted.draw's name under its own folder)."""
    return Path(out_dir) / f"pex_{block}_{fault}" / f"{block}__{fault}.gds"


def extract_all(out_dir: Path, draw: bool = True) -> dict:
    """Every block's layout drawn now and the PEX_FAULTS layouts (drawn under out_dir, or taken
    from there when draw is False), extracted and reduced side by side (olta.flow.extract_all;
    cached by layout digest in build/pex): {block or (block, fault): reduced netlist path}."""
    import planted
    from olta import flow
    from olta.layout.blocks import build
    from olta.netlist import BLOCK_NAMES as blocks
    from olta.verify import pex
    pex.setup()
    faulty = [(b, planted.draw(b, f, fault_gds(out_dir, b, f).parent) if draw else fault_gds(out_dir, b, f))
              for b, f in PEX_FAULTS]
    nets = flow.extract_all([(b, build(b)) for b in blocks] + faulty, JOBS)
    return dict(zip((*blocks, *PEX_FAULTS), nets))


def warm_extracted_runs() -> None:
    """The ngspice decks the post-layout modules will run, their figures thrown away: the
    reduction's agreement at tt without the two-tone (tests/test_reduce.py) and the extracted CI
    corners with the 20-run extracted MC (tests/test_signoff.py's own call of flow.run_signoff,
    its results into a folder of this process's). A run that does not converge is not cached
    and runs again there, with the same outcome."""
    from olta import flow
    from olta.netlist import BLOCK_NAMES as blocks
    from olta.pdk import CI_CORNERS
    flow.reduction_check(blocks, JOBS, two_tone=False)
    flow.RAW = Path(tempfile.mkdtemp(prefix="olta_background_raw_"))
    flow.run_signoff(blocks, list(CI_CORNERS), flow.CI_RUNS, JOBS, seed0=1)


def main(out_dir: str) -> int:
    # this process draws its layouts under out_dir/layout, not build/layout: the tests put stale
    # and half-written GDS files there (tests/test_drc_lvs.py), which must never be extracted
    # here (build/pex, where the extractions go, is keyed by the layout's digest and name)
    from olta.layout import blocks
    blocks.BUILD = Path(out_dir)
    extract_all(Path(out_dir))
    print("background: extractions done", flush=True)
    warm_extracted_runs()
    print("background: post-layout runs done", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
