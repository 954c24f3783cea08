"""The compact bank stitched into its LNA's extracted netlist (olta.verify.pexmim): each schematic
MIM's drawn cells merged into one m= device, then reduced. On a made-up netlist of CS-LD's bank
schematic: the merge itself, its refusals (a cell missing, a cell's size just past W_L_TOL_M on
each side, a cell on the wrong nets, garbled text, a missing file); the agreement gate just
inside and just past its tolerance on each side, and with a curve missing or garbled. Each real
bank's compact netlist against its own reduced netlist (olta.benches.bank, every code, tt), and
the bank bench's plain op against gmin stepping, run in olta.validate (bank_compact, bank_op);
here the bank op check's decks (no simulation) and its agreement gate on made-up figures."""
import math

import pytest

from olta import OltaError
from olta import benches as B
from olta import validate as V
from olta.netlist import parse, render
from olta.verify import pexmim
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
# test_compact_bank_agrees_with_its_reduced_netlist: moved to olta.validate (bank_compact/<bank>), run by make validate; CI holds its digest (tests/test_validation.py)
# test_bank_op_without_gmin_stepping_is_the_stepped_one: moved to olta.validate (bank_op_schematic/<bank>, bank_op_extracted/<bank>), run by make validate; CI holds its digest (tests/test_validation.py)


@pytest.mark.parametrize("bank", BANKS)
def test_bank_op_decks_differ_in_the_one_line(bank):
    """The bank bench's deck and the same with the benches' gmin stepping (validate.bank_op_check
    runs both) on the schematic at the CI corners: `set noopiter` is their one difference, and
    the bench's own deck does not step gmin. A deck with another line changed, or one line
    left out, is seen; so is `set noopiter` in both."""
    from olta.pdk import CI_CORNERS
    for corner in CI_CORNERS:
        s = B.Setup(bank, corner, tag="opcheck_schematic")
        plain, stepped = (B.bank_deck(s, render(bank), B._mos_instances(bank), g) for g in (False, True))
        assert V.bank_op_deck_difference(plain, stepped) == []
        assert B.BANK_OP_GMIN_STEPPING is False and "set noopiter" not in plain
        assert V.bank_op_deck_difference(plain, stepped.replace(".option gmin=1e-15", ".option gmin=1e-12"))
        assert V.bank_op_deck_difference(plain, stepped.replace("\nop\n", "\n", 1))
        assert V.bank_op_deck_difference(plain.replace(".endc", "set noopiter\n.endc"), stepped)


def _op_figures(c_rel=0.0, q_rel=0.0, vds_mv=0.0, drop=None) -> dict:
    """Made-up bank figures (4 codes, two switches), code 2's C and Q and switch S1's VDS moved."""
    c, q = [100.0, 110.0, 120.0, 130.0], [40.0, 38.0, 36.0, 34.0]
    c[2] *= 1 + c_rel
    q[2] *= 1 + q_rel
    fig = {"curves": {"C_fF": c, "Q": q}, "V_sw_off_mV": {"S0": 0.5, "S1": 0.25 + vds_mv}}
    if drop == "Q":
        fig["curves"].pop("Q")
    elif drop == "S1":
        fig["V_sw_off_mV"].pop("S1")
    elif drop == "nan":
        fig["curves"]["C_fF"][1] = float("nan")
    return fig


@pytest.mark.parametrize("sign", (+1, -1))
@pytest.mark.parametrize("key", ("c_rel", "q_rel", "vds_mv"))
def test_bank_op_agreement_just_inside_passes_just_past_fails(key, sign):
    """validate.bank_op_agreement: code 2's C or Q moved by 0.99 and 1.01 of BANK_OP_REL, or a
    switch's VDS by 0.99 and 1.01 of BANK_OP_VDS_MV, up and down."""
    tol = V.BANK_OP_VDS_MV if key == "vds_mv" else V.BANK_OP_REL
    ref = _op_figures()
    for frac, ok in ((0.99, True), (1.01, False)):
        got, _ = V.bank_op_agreement(_op_figures(**{key: sign * frac * tol}), ref)
        assert (got == []) is ok, (frac, got)


@pytest.mark.parametrize("drop", ("Q", "S1", "nan"))
@pytest.mark.parametrize("side", (0, 1))
def test_bank_op_agreement_refuses_missing_or_garbled_figures(drop, side):
    pair = [_op_figures(), _op_figures()]
    pair[side] = _op_figures(drop=drop)
    assert V.bank_op_agreement(*pair)[0], "a missing or garbled figure passed"
