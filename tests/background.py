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
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

# the planted layout faults extracted in CI: the open cascode gate on both LNAs (tests/faults/)
PEX_FAULTS = (("cs_ld", "lna_open_cascode_gate"), ("cr_lm", "lna_open_cascode_gate"))


def jobs() -> int:
    import os
    return len(os.sched_getaffinity(0)) or 2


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
    nets = flow.extract_all([(b, build(b)) for b in blocks] + faulty, jobs())
    return dict(zip((*blocks, *PEX_FAULTS), nets))


def warm_extracted_runs() -> None:
    """The ngspice decks the post-layout modules will run, their figures thrown away: the
    reduction's agreement at tt without the two-tone (tests/test_reduce.py), the extracted CI
    corners and the 20-run extracted MC (tests/test_signoff.py), with the same calls as
    flow.reduction_check and flow.run_signoff. A run that does not converge is not cached and
    runs again there, with the same outcome."""
    from olta import flow
    from olta.netlist import BLOCK_NAMES as blocks
    from olta.pdk import CI_CORNERS
    from olta.spice import parallel
    n = jobs()
    flow.reduction_check(blocks, n, two_tone=False)
    duts = {b: flow.extracted_netlist(b) for b in blocks}
    corners = [(b, c) for b in blocks for c in flow.with_dies(b, CI_CORNERS)]
    parallel(lambda bc: flow.measure(bc[0], bc[1], True, dut=duts[bc[0]], tag=flow.sim_tag("extracted", duts[bc[0]]),
                                     two_tone=flow.two_tone_runs(bc[1], CI_CORNERS, True)),
             corners, n, "background: extracted CI corners")
    samples = [(b, 1 + i) for b in blocks for i in range(flow.CI_RUNS)]
    parallel(lambda bs: flow.mc_figures(bs[0], bs[1], False, duts[bs[0]], "extracted"), samples, n,
             "background: extracted MC")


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
