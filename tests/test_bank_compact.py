"""The compact bank stitched into its LNA's extracted netlist (olta.verify.pexmim): each schematic
MIM's drawn cells merged into one m= device, then reduced. On a made-up netlist of CS-LD's bank
schematic: the merge itself, its refusals (a cell missing, a cell's size just past W_L_TOL_M on
each side, a cell on the wrong nets, garbled text, a missing file); the agreement gate just
inside and just past its tolerance on each side, and with a curve missing or garbled; then each
real bank's compact netlist against its own reduced netlist (olta.benches.bank, every code, tt)."""
import math

import numpy as np
import pytest

from olta import OltaError
from olta import benches as B
from olta import pdk
from olta.netlist import parse, render
from olta.verify import pex, pexmim
from olta.verify.pexreduce import _device

BANK = "tank_bank_cs_ld"
BANKS = ("tank_bank_cs_ld", "tank_bank_cr_lm")
R_TOP_OHM, R_BOT_OHM, R_LINK_OHM = 1.0, 2.0, 0.5   # made-up wiring


def made_up(block: str = BANK, w_scale: dict | None = None, drop: str | None = None,
            swap: tuple[str, str] | None = None) -> str:
    """A converted-looking extracted netlist of the bank schematic: every MIM drawn as m cells
    (`Xd<k>`, own plate nodes, each plate wired to its net by a resistor, the top plates of one
    MIM chained by R_LINK_OHM), every switch as m instances `xs<i>`, `xs<i>_m<k>` on drain nodes
    of their own wired to s<i>, each rppd as a device. w_scale: {MIM: factor} on the first
    cell's w; drop: the MIM whose last cell is left out; swap: (MIM, net) the first cell of that
    MIM sits on `net` in place of its bottom net."""
    sub = parse(block)
    mims = [d for d in sub.devices if d.kind == "cap_cmim"]
    lines, k = [f".subckt {block} {' '.join(sub.pins)}"], 0
    for d in sub.devices:
        m = int(d.params.get("m", 1))
        for j in range(m):
            k += 1
            if d.kind == "cap_cmim":
                if d.name == drop and j == m - 1:
                    continue
                bot = swap[1] if swap and d.name == swap[0] and j == 0 else d.nodes[1]
                w = d.params["w"] * ((w_scale or {}).get(d.name, 1.0) if j == 0 else 1.0)
                top, bn = f"t{d.name}_{j}", f"p{d.name}_{j}"
                lines += [f"Xd{k} {top} {bn} cap_cmim w={w:.9g} l={d.params['l']:.9g} m=1",
                          f"Rt{k} {top} {d.nodes[0]} {R_TOP_OHM}", f"Rb{k} {bn} {bot} {R_BOT_OHM}",
                          f"Cb{k} {bn} vss 1f"]
                if j:
                    lines.append(f"Rl{k} t{d.name}_{j - 1} {top} {R_LINK_OHM}")
            elif d.kind.startswith("sg13_lv_"):
                name = f"x{d.name.lower()}" + (f"_m{j}" if j else "")
                dn = f"n{d.name}_{j}"
                lines += [f"{name} {dn} {' '.join(d.nodes[1:])} {d.kind} w={d.params['w']:.6g} l={d.params['l']:.6g} "
                          f"ng={int(d.params.get('ng', 1))} rfmode=1", f"Rd{k} {dn} {d.nodes[0]} 3"]
            else:
                lines.append(f"Xd{k} {' '.join(d.nodes[:2])} {d.kind} w=1e-06 l=1e-05 b=0 m=1")
    return "\n".join(lines + [f".ends {block}"]) + "\n"


def _mim_lines(text: str) -> dict[str, tuple]:
    return {(d := _device(ln))[0]: (d[1], dict(t.split("=") for t in d[3]))
            for ln in text.splitlines() if "cap_cmim" in ln}


def test_each_schematic_mim_becomes_one_m_device():
    text, st = pexmim.merge_text(made_up(), BANK)
    mims = {d.name: d for d in parse(BANK).devices if d.kind == "cap_cmim"}
    got = _mim_lines(text)
    assert sorted(got) == sorted("x" + n.lower() for n in mims)
    for name, d in mims.items():
        nodes, kv = got["x" + name.lower()]
        m = int(d.params.get("m", 1))
        assert int(kv["m"]) == m == st["cells"][name]
        assert nodes[0] == f"t{name}_0" and nodes[1] == f"p{name}_0"
    # every link between the top plates of one MIM is dropped (its ends joined): sum(m - 1)
    assert st["dropped"]["R"] == sum(int(d.params.get("m", 1)) - 1 for d in mims.values())
    # two cells' top plates: R_TOP + R_TOP through the net, or the links' chain, in parallel
    two = 1 / (1 / (2 * R_TOP_OHM) + 1 / R_LINK_OHM)
    assert math.isclose(st["joined_R_max_ohm"]["C1"]["plus"], two, rel_tol=1e-9)
    assert "C0" not in st["joined_R_max_ohm"]                          # one cell: nothing joined
    assert sum(ln.split()[-1].startswith("sg13") or "sg13_lv" in ln for ln in text.splitlines()) \
        == sum(ln.count("sg13_lv") for ln in made_up().splitlines())   # the switches untouched


@pytest.mark.parametrize("sign", (+1, -1))
def test_cell_size_just_inside_and_just_past(sign):
    w = parse(BANK).devices[[d.name for d in parse(BANK).devices].index("C3")].params["w"]
    inside = 1 + sign * pexmim.W_L_TOL_M * 0.99 / w
    past = 1 + sign * pexmim.W_L_TOL_M * 1.01 / w
    pexmim.merge_text(made_up(w_scale={"C3": inside}), BANK)
    with pytest.raises(OltaError, match="fits 0 schematic MIMs"):
        pexmim.merge_text(made_up(w_scale={"C3": past}), BANK)


def test_cell_missing_or_on_other_nets_fails():
    with pytest.raises(OltaError, match="C4 has 15 drawn cells, the schematic m=16"):
        pexmim.merge_text(made_up(drop="C4"), BANK)
    with pytest.raises(OltaError, match=r"between nets \['out', 'vss'\] fits 0 schematic MIMs"):
        pexmim.merge_text(made_up(swap=("C2", "vss")), BANK)
    with pytest.raises(OltaError, match="fits 0 schematic MIMs|C2 has 3 drawn cells"):
        pexmim.merge_text(made_up(swap=("C2", "s3")), BANK)


@pytest.mark.parametrize("edit,match", [
    (lambda t: t.replace(".subckt", "*.subckt"), "no .subckt"),
    (lambda t: t.rsplit(".ends", 1)[0], "no .ends"),
    (lambda t: t.replace("Rt1 ", "Qt1 ", 1), "unexpected line"),
    (lambda t: t.replace(f" {R_BOT_OHM}\n", " nan\n", 1), "not a SPICE number|no finite positive value"),
    (lambda t: t.replace(f" {R_BOT_OHM}\n", " 0\n", 1), "no finite positive value"),
    (lambda t: "", "no .subckt"),
])
def test_garbled_netlist_refused(edit, match):
    with pytest.raises(OltaError, match=match):
        pexmim.merge_text(edit(made_up()), BANK)


def test_compact_of_a_missing_file_fails(tmp_path):
    with pytest.raises(OltaError, match="missing"):
        pexmim.compact(tmp_path / f"{BANK}_ext.sp", BANK)


def test_compact_writes_and_reuses(tmp_path):
    full = tmp_path / f"{BANK}_ext.sp"
    full.write_text(made_up())
    out, st = pexmim.compact(full, BANK)
    assert out.name == f"{BANK}_mim.sp" and st["merge"]["cells"]["C5"] == 32
    stamp = out.stat().st_mtime_ns
    assert pexmim.compact(full, BANK)[0].stat().st_mtime_ns == stamp


# ---------------------------------------------------------------- agreement gate
def _curves(c, q) -> dict:
    return {"curves": {"C_fF": list(c), "Q": list(q)}}


REF = _curves([100.0 + 10 * k for k in range(8)], [50.0 - k for k in range(8)])


@pytest.mark.parametrize("key,tol", [("C_fF", "C_rel"), ("Q", "Q_rel")])
@pytest.mark.parametrize("sign", (+1, -1))
def test_agreement_just_inside_passes_just_past_fails(key, tol, sign):
    """One code (5) moved by 0.99 and 1.01 of the tolerance, up and down."""
    for frac, ok in ((0.99, True), (1.01, False)):
        other = {"curves": {k: list(v) for k, v in REF["curves"].items()}}
        other["curves"][key][5] *= 1 + sign * frac * pexmim.COMPACT_TOL[tol]
        got = pexmim.agreement(REF, other)
        assert (got == []) is ok, (frac, got)
        if not ok:
            assert len(got) == 1 and f"{key} code 5" in got[0]


@pytest.mark.parametrize("garble", [
    lambda d: d["curves"].pop("Q"), lambda d: d.pop("curves"), lambda d: d["curves"]["C_fF"].pop(),
    lambda d: d["curves"]["Q"].__setitem__(2, float("nan")), lambda d: d["curves"]["C_fF"].__setitem__(0, 0.0)])
@pytest.mark.parametrize("side", (0, 1))
def test_agreement_refuses_missing_or_garbled_curves(garble, side):
    pair = [{"curves": {k: list(v) for k, v in REF["curves"].items()}} for _ in range(2)]
    garble(pair[side])
    assert pexmim.agreement(*pair), "a garbled curve passed"


# ---------------------------------------------------------------- the real banks
@pytest.mark.parametrize("bank", BANKS)
def test_compact_bank_agrees_with_its_reduced_netlist(bank, extractions):
    """C and Q at every code, tt: the compact bank (its MIM cells merged, then reduced) against the
    bank's own reduced netlist, each through olta.benches.bank."""
    red = pex.run(bank)
    compact, st = pexmim.compact(red.parent / f"{bank}_ext.sp", bank)
    ref = B.bank(B.Setup(bank, pdk.TT, dut_netlist=red.read_text(), tag="extracted"))
    got = B.bank(B.Setup(bank, pdk.TT, dut_netlist=compact.read_text(), tag="compact"))
    worst = {k: max(abs(b / a - 1) for a, b in zip(ref["curves"][k], got["curves"][k])) for k in ("C_fF", "Q")}
    print(f"{bank}: compact against reduced, largest relative difference per code {worst}; "
          f"devices {st['reduce']['after']['devices']} against {pex.info(bank)['stats']['olta_reduce']['after']['devices']}")
    assert pexmim.agreement(ref, got) == []
    assert sum(st["merge"]["cells"].values()) == sum(int(d.params.get("m", 1)) for d in parse(bank).devices
                                                     if d.kind == "cap_cmim")


@pytest.mark.parametrize("bank", BANKS)
@pytest.mark.parametrize("view", ("schematic", "extracted"))
def test_bank_op_without_gmin_stepping_is_the_stepped_one(bank, view, extractions):
    """The bank bench solves its op by a plain Newton solve (B.BANK_OP_GMIN_STEPPING): its deck
    run again with the benches' gmin stepping gives the same C and Q at every code (within
    1e-9, relative) and the same switch VDS (within 1 nV), on the schematic at the CI corners
    and on the reduced extracted netlist at tt. The two decks differ in that one line only."""
    from olta.pdk import CI_CORNERS
    from olta.spice import parallel, run
    red = pex.run(bank).read_text() if view == "extracted" else None
    for corner in (CI_CORNERS if view == "schematic" else (pdk.TT,)):
        s = B.Setup(bank, corner, dut_netlist=red, tag=f"opcheck_{view}")
        dut = red or render(bank)
        devs = B._dut_mos(dut) if red else B._mos_instances(bank)
        decks = {g: B.bank_deck(s, dut, devs, g) for g in (False, True)}
        assert [ln for ln in decks[True].splitlines() if ln not in decks[False].splitlines()] == ["set noopiter"]
        assert B.BANK_OP_GMIN_STEPPING is False and "set noopiter" not in decks[False]
        runs = parallel(lambda g: run(decks[g], "bank", f"{s.name}_{'gmin' if g else 'plain'}")[0], (False, True))
        fig = {g: B.bank_read(wd, s, devs) for g, wd in zip((False, True), runs)}
        for k in ("C_fF", "Q"):
            np.testing.assert_allclose(fig[False]["curves"][k], fig[True]["curves"][k], rtol=1e-9, atol=0)
        for d, v in fig[True]["V_sw_off_mV"].items():
            assert abs(fig[False]["V_sw_off_mV"][d] - v) <= 1e-6, (d, v)
