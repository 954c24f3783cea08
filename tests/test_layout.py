"""Layout generators and our own mirror checks (fast: no kit deck runs)."""
import pytest

from olta.layout.blocks import build
from olta.layout.layers import GRID_UM, LAYERS, rule
from olta.layout.mirror import mirror_rows
from olta.netlist import parse
from olta.verify import ringcheck
from olta.verify.cdl import flatten, write_cdl

BLOCKS = ("bias_mirror", "cs_ld", "cr_lm")


def test_rules_read_from_kit():
    assert rule("grid") == GRID_UM
    assert rule("Cnt_a") > 0 and rule("TM2_b") > rule("M1_b")
    assert LAYERS["TopMetal2"] == (134, 0) and LAYERS["IND"] == (27, 0)


def test_mirror_pattern_common_centroid():
    rows = mirror_rows(parse("bias_mirror").devices)
    assert all(r[0] == "D" and r[-1] == "D" for r in rows)
    for unit in "RO":
        pos = [(i, k) for k, r in enumerate(rows) for i, c in enumerate(r) if c == unit]
        cx = sum(i for i, _ in pos) / len(pos)
        assert cx == pytest.approx((len(rows[0]) - 1) / 2)


@pytest.mark.parametrize("block", BLOCKS)
def test_ring_centroid_dummies_pass(block, tmp_path):
    gds = build(block, tmp_path)
    res = ringcheck.check(gds, block)
    assert res.ok, res.summary
    assert res.n_dummy > 0 and res.n_ref > 0 and res.n_out == 5 * res.n_ref


def test_fault_no_guard_ring_fails_ringcheck(tmp_path):
    gds = build("bias_mirror", tmp_path, fault="no_guard_ring")
    res = ringcheck.check(gds, "bias_mirror")
    assert not res.ok and "guard ring" in res.summary


@pytest.mark.parametrize("block", ("cs_ld", "cr_lm"))
def test_cdl_is_flat_elements(block, tmp_path):
    text = write_cdl(block, tmp_path / f"{block}.cdl").read_text()
    body = [l for l in text.splitlines() if l and not l.startswith(("*", "."))]
    assert body and all(l[0] in "MCRL" for l in body)
    assert len(flatten(parse(block))) > len(parse(block).devices)   # mirror expanded
