"""Kit DRC (full deck, no density) and LVS on every block, and the planted
layout faults: each must make the real check fail."""
import os

import pytest

from olta.layout.blocks import FAULTS, build
from olta.verify import drc, lvs

JOBS = len(os.sched_getaffinity(0)) or 2
BLOCKS = ("bias_mirror", "cs_ld", "cr_lm")


@pytest.mark.parametrize("block", BLOCKS)
def test_block_drc_clean_and_lvs_match(block, tmp_path):
    gds = build(block, tmp_path)
    r = lvs.run(gds, block, run_dir=tmp_path / "lvs")
    assert r.match, r.summary
    d = drc.run(gds, block, JOBS, run_dir=tmp_path / "drc")
    assert d.clean, d.summary


LVS_FAULTS = [(b, f) for b in ("cs_ld", "cr_lm") for f in FAULTS[b] if f != "spacing"]


@pytest.mark.parametrize("block,fault", LVS_FAULTS)
def test_lvs_catches_planted_fault(block, fault, tmp_path):
    gds = build(block, tmp_path, fault=fault)
    r = lvs.run(gds, block, run_dir=tmp_path / "lvs")
    assert not r.match, f"LVS missed fault {fault} in {block}"


@pytest.mark.parametrize("block", ("cs_ld", "cr_lm"))
def test_drc_catches_spacing_fault(block, tmp_path):
    gds = build(block, tmp_path, fault="spacing")
    d = drc.run(gds, block, JOBS, run_dir=tmp_path / "drc")
    assert not d.clean and any(k.startswith("M3.") for k in d.violations), d.summary
