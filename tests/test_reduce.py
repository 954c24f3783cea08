"""The reduction after extraction (olta.verify.pexreduce): its steps on a self-made netlist
(tests/cases/reduce_small.sp) against their stated bounds, its refusals, the agreement gate
with a case on each side of every tolerance, and, on the real extractions, every figure of
every block on the reduced netlist against the full one at tt, plus a reduction made too
coarse on purpose (applied to a copy) that the gate fails."""
import math
from pathlib import Path

import numpy as np
import pytest

from olta import OltaError
from olta.netlist import BLOCK_NAMES
from olta.verify import pexreduce as P

CASES = Path(__file__).parent / "cases"
SMALL = (CASES / "reduce_small.sp").read_text()
F0_HZ = 2.45e9


def _y(net: P.Network, f_hz: float) -> tuple[np.ndarray, list[str]]:
    """Admittance matrix G + j w C of the network seen at its kept nodes (ground: vss), the
    internal nodes eliminated exactly (Schur complement)."""
    nodes = sorted((set(net.g) | set(net.c) | net.protected) - {P.GROUND})
    idx = {n: i for i, n in enumerate(nodes)}
    y = np.zeros((len(nodes), len(nodes)), complex)
    w = 2 * math.pi * f_hz
    for kind, scale in ((net.g, 1.0), (net.c, 1j * w)):
        for a, d in kind.items():
            for b, v in d.items():
                for n, m in ((a, b),):
                    if n in idx:
                        y[idx[n], idx[n]] += scale * v
                        if m in idx:
                            y[idx[n], idx[m]] -= scale * v
    keep = [idx[n] for n in nodes if n in net.protected]
    drop = [idx[n] for n in nodes if n not in net.protected]
    if drop:
        ykd = y[np.ix_(keep, drop)]
        y = y[np.ix_(keep, keep)] - ykd @ np.linalg.solve(y[np.ix_(drop, drop)], y[np.ix_(drop, keep)])
    else:
        y = y[np.ix_(keep, keep)]
    return y, [nodes[i] for i in keep]


def test_small_case_reduces_to_its_kept_nodes():
    net = P.read(SMALL)
    P.reduce(net)
    assert net.counts()["internal_nodes"] == 0, net.counts()
    text = P.write(net)
    assert ".subckt blk a out vdd vss" in text
    for node in ("a", "out", "vdd", "vss", "d1", "g1", "s1"):          # pins, device terminals
        assert node in net.protected and any(node in ln.split() for ln in text.splitlines() if not ln.startswith("*"))


def test_instances_of_one_device_become_one_m_device():
    """xm1 and xm1_m1 (one schematic device drawn twice) -> xm1 with m=2; each terminal's two
    nodes joined; the gate nodes were 10 ohm apart (5 + 5 through n1), the drains 2 ohm, the
    sources 1 ohm (through vss)."""
    net = P.read(SMALL)
    mos = [ln for ln in net.kept if "sg13_lv_nmos" in ln]
    assert mos == ["xm1 d1 g1 s1 vss sg13_lv_nmos w=2e-06 l=1.3e-07 ng=2 rfmode=1 m=2"], mos
    spread = net.stats["joined_R_max_ohm"]["xm1"]
    assert spread["g"] == pytest.approx(10.0) and spread["d"] == pytest.approx(2.0)
    assert spread["s"] == pytest.approx(1.0) and "b" not in spread


def test_instances_differing_in_size_or_already_multiplied_are_kept_apart():
    text = SMALL.replace("xm1_m1 d2 g2 s2 vss sg13_lv_nmos w=2e-06", "xm1_m1 d2 g2 s2 vss sg13_lv_nmos w=2.5e-06")
    assert len([ln for ln in P.read(text).kept if "nmos" in ln]) == 2
    text = SMALL.replace("ng=2 rfmode=1\nxm1_m1", "ng=2 rfmode=1 m=3\nxm1_m1")
    assert len([ln for ln in P.read(text).kept if "nmos" in ln]) == 2


# the small case's gate feed made a chain: n1 -> g1 (1 ohm) -> g2 (y ohm); with 1 A shared
# equally the gates sit y/2 apart (the half through g1 flows on to g2), the drains and sources
# are equal stars (0 apart)
def _chain(y_ohm: float) -> str:
    return SMALL.replace("Rext_3 n1 g2 5", f"Rext_3 g1 g2 {y_ohm}").replace("Rext_2 n1 g1 5", "Rext_2 n1 g1 1")


@pytest.mark.parametrize("y_ohm, parts", [(2 * P.SPREAD_MAX_OHM * 0.995, None),
                                          (2 * P.SPREAD_MAX_OHM * 1.005, [1, 1])])
def test_instances_spread_past_the_bound_stay_apart(y_ohm, parts):
    """Just inside SPREAD_MAX_OHM (gates 0.995 of it apart under the device's own current): one
    m=2 device; just past (1.005): both instances as drawn, the split and its spread in stats."""
    net = P.read(_chain(y_ohm))
    mos = [ln.split()[0] for ln in net.kept if "sg13_lv_nmos" in ln]
    split = net.stats["split_instances"]
    if parts is None:
        assert mos == ["xm1"] and "m=2" in net.kept[[ln.split()[0] for ln in net.kept].index("xm1")] and split == {}
    else:
        assert sorted(mos) == ["xm1", "xm1_m1"] and split["xm1"]["parts"] == parts
        assert split["xm1"]["spread_ohm"]["g"] == pytest.approx(y_ohm / 2, rel=1e-9)
        assert split["xm1"]["spread_ohm"]["d"] == pytest.approx(0.0, abs=1e-9)


def test_injection_potentials_star_chain_no_sink_and_off_network():
    """Hand values: a star of equal legs from a held node gives equal potentials; a chain a-b-c
    held at a, 1 A shared by b and c, gives b = R_ab, c = R_ab + R_bc/2 (in either order of
    the nodes); no held node gives zeros; a node off the network gives None."""
    star = [("h", "x", 3.0), ("h", "y", 3.0), ("h", "p", 1.0)]
    assert P.injection_potentials(star, ["x", "y"], {"p"}) == pytest.approx([2.5, 2.5])
    chain = [("a", "b", 2.0), ("b", "c", 4.0)]
    assert P.injection_potentials(chain, ["b", "c"], {"a"}) == pytest.approx([2.0, 4.0])
    assert P.injection_potentials(chain, ["c", "b"], {"a"}) == pytest.approx([4.0, 2.0])
    assert P.injection_potentials(chain, ["b", "c"], set()) == [0.0, 0.0]
    assert P.injection_potentials(chain, ["b", "z"], {"a"}) is None


@pytest.mark.parametrize("order", [1, -1])
def test_potential_runs_cut_just_past_the_bound_in_either_order(order):
    """Runs span at most the bound: 0 and 0.999 of it one run, 0 and 1.001 two; the labels
    follow the values, not the positions (the list reversed gives the same partition)."""
    b = P.SPREAD_MAX_OHM
    for v, n_runs in (([0.0, 0.999 * b], 1), ([0.0, 1.001 * b], 2), ([0.0, 0.6 * b, 1.2 * b, 1.3 * b], 2)):
        v = v[::order]
        lab = P.potential_runs(v, b)
        assert len(set(lab)) == n_runs, (v, lab)
        for run in set(lab):
            xs = [x for x, l in zip(v, lab) if l == run]
            assert max(xs) - min(xs) <= b
    lab = P.potential_runs([0.0, 0.6 * b, 1.2 * b, 1.3 * b][::order], b)
    low = [l for x, l in zip([0.0, 0.6 * b, 1.2 * b, 1.3 * b][::order], lab) if x < b]
    assert len(set(low)) == 1


@pytest.mark.parametrize("f_hz", [1.0, F0_HZ, 10e9, 20e9])
def test_node_elimination_within_its_bound(f_hz):
    """The kept nodes' admittance matrix after the RC steps against the exact one (every
    internal node eliminated by the Schur complement): exact at low frequency (1 Hz: the
    C-only node has no DC level), and within w tau relative elsewhere (the first-order term
    TICER leaves out), tau the largest time constant of a node when it was eliminated."""
    net = P.read(SMALL)
    y0, nodes0 = _y(net, f_hz)
    P.reduce(net, P.Settings(c_fold_f=0.0))
    y1, nodes1 = _y(net, f_hz)
    assert nodes0 == nodes1
    tau = max(net.stats["tau_eliminated_max_s"], net.stats["land_tau_max_s"])
    assert 0 < tau <= P.TAU_MAX_S and net.stats["landed"] > 0
    bound = 2 * math.pi * f_hz * tau
    err = np.abs(y1 - y0).max() / np.abs(y0).max()
    assert err <= max(bound, 1e-12), (err, bound)


def test_capacitance_conserved():
    """Total C is conserved by the steps, but for C that ends up across one node (between an
    eliminated node and its own resistive neighbour), which is shorted by that resistor."""
    net = P.read(SMALL)
    total = lambda n: sum(v for a, d in n.c.items() for b, v in d.items() if a < b)
    before = total(net)
    P.reduce(net)
    assert total(net) == pytest.approx(before, rel=0.05) and total(net) <= before * (1 + 1e-12)


def test_capacitors_land_on_ground_within_the_bound():
    """The source terminal s1 (0.25 ohm from vss once s1 and s2 are joined) carries 0.2 fF to
    the drain net: that capacitor lands on vss (0.25 ohm x 0.2 fF, far below 0.1 ps). The MIM
    plate gx, 1 kohm from vss with 1 fF (1 ps), keeps its capacitor and its node."""
    net = P.read(SMALL)
    assert P.ground_resistance(net)["s1"] == pytest.approx(0.25)
    P.reduce(net)
    assert "s1" not in net.c and "gx" in net.c, (net.c.get("s1"), net.c.get("gx"))
    assert net.stats["landed"] >= 1 and net.stats["land_tau_max_s"] <= P.TAU_MAX_S
    keep = P.read(SMALL)
    P.reduce(keep, P.Settings(tau_max_s=0.0))                 # no bound left: nothing lands
    assert keep.stats["landed"] == 0 and "s1" in keep.c


PAIR_F = 0.6e-15       # gate feed to drain net: Cext_3 0.4 fF + Cext_4 and Cext_5 0.1 fF each


@pytest.mark.parametrize("c_fold_f,folded", [
    (0.4e-15 * (1 + 1e-9), False),            # one element's value, below the pair's total
    (PAIR_F * (1 - 1e-9), False),             # just below the total
    (PAIR_F * (1 + 1e-9), True),              # just above it
])
def test_coupling_fold_by_the_total_between_two_nets(c_fold_f, folded):
    """The gate feed (a, n1, g1, g2) and the drain net (out, n2, d1, d2) couple through 0.6 fF
    in all: folded to ground only when that total is within the fold size, never element by
    element."""
    net = P.read(SMALL)
    P.reduce(net, P.Settings(c_fold_f=c_fold_f))
    assert (net.stats["folded"] > 0) == folded, net.stats
    if folded:
        assert net.stats["fold_max_pair_aF"] == pytest.approx(PAIR_F * 1e18, rel=1e-6)


@pytest.mark.parametrize("bad,match", [
    (SMALL.replace("Rext_4 out n2 2", "Rext_4 out n2 2x"), "not a SPICE number"),
    (SMALL.replace("Rext_4 out n2 2", "Rext_4 out n2 0"), "zero resistor"),
    (SMALL.replace("Cext_2 n2 vss 3f", "Cext_2 n2 vss -3f"), "non-negative"),
    (SMALL.replace("Cext_2 n2 vss 3f", "Lx n2 vss 3n"), "unexpected line"),
    (SMALL.replace("Cext_2 n2 vss 3f", "+ w=1"), "continuation"),
    (SMALL.replace(".subckt", ".sub"), "no .subckt"),
])
def test_garbled_netlist_refused(bad, match):
    with pytest.raises(OltaError, match=match):
        P.reduce_text(bad)


# ---------------------------------------------------------------- the agreement gate
LNA_FIG = {"f_peak_GHz": 2.45, "BW_3dB_MHz": 400.0, "band_in_3dB": 1.0, "S11_max_dB": -15.0,
           "gain_min_dB": 20.0, "NF_max_dB": 3.0, "IIP3_dBm": -9.0, "IM3_slope": 3.0, "P_mW": 0.7,
           "mu_min": 1.1, "K_min": 10.0, "delta_max": 0.9, "S12_max_dB": -38.0, "FOM": 5.0, "FOM_50": 1.0}
BANK_FIG = {"range_fF": 480.0, "step_max_fF": 8.5, "step_min_fF": 7.2, "DNL_max_LSB": 0.05, "Q_min": 55.0,
            "V_sw_off_max_mV": 0.0}
MIRROR_FIG = {"ratio": 5.0, "ratio_in_cs_ld": 5.0, "ratio_in_cr_lm": 5.0, "comp_margin_in_cs_ld_V": 0.45,
              "comp_margin_in_cr_lm_V": 0.05, "V_comp_min": 0.0, "V_headroom": 0.25}
# figure -> its tolerance against the figure above (AGREEMENT: the larger of absolute and relative)
TOL = {"f_peak_GHz": 0.5e-3, "BW_3dB_MHz": 4.0, "band_in_3dB": 0.01, "S11_max_dB": 0.1, "gain_min_dB": 0.1,
       "NF_max_dB": 0.1, "IIP3_dBm": 0.1, "IM3_slope": 0.02, "P_mW": 0.007, "mu_min": 0.011, "K_min": 0.1,
       "delta_max": 0.009, "S12_max_dB": 0.1, "ratio": 0.05, "ratio_in_cs_ld": 0.05, "ratio_in_cr_lm": 0.05,
       "comp_margin_in_cs_ld_V": 0.0045, "comp_margin_in_cr_lm_V": 1e-3, "V_comp_min": 1e-3, "V_headroom": 2.5e-3,
       "range_fF": 2.4, "step_max_fF": 0.0425, "step_min_fF": 0.036, "DNL_max_LSB": 0.02, "Q_min": 0.55,
       "V_sw_off_max_mV": 0.1}


def _cases():
    for block, fig in (("cs_ld", LNA_FIG), ("cr_lm", LNA_FIG), ("bias_mirror", MIRROR_FIG),
                       ("tank_bank_cs_ld", BANK_FIG), ("tank_bank_cr_lm", BANK_FIG)):
        for key in fig:
            if not key.startswith("FOM"):
                yield block, fig, key


@pytest.mark.parametrize("block,fig,key", list(_cases()))
@pytest.mark.parametrize("sign", [1, -1])
def test_agreement_just_inside_passes_just_past_fails(block, fig, key, sign):
    """Each figure on each side: 0.9 of its tolerance away passes, 1.1 of it fails, while every
    other figure agrees exactly (one item failing among many)."""
    assert P.agreement(block, fig, dict(fig)) == []
    tol = TOL[key]
    inside = dict(fig, **{key: fig[key] + sign * 0.9 * tol})
    past = dict(fig, **{key: fig[key] + sign * 1.1 * tol})
    if key == "band_in_3dB":                 # 0 or 1: any change is past
        inside, past = dict(fig), dict(fig, **{key: 1.0 - fig[key]})
    assert P.agreement(block, fig, inside) == []
    bad = P.agreement(block, fig, past)
    assert len(bad) == 1 and bad[0].startswith(f"{block} {key}:"), bad


@pytest.mark.parametrize("key", ["FOM", "FOM_50"])
@pytest.mark.parametrize("sign", [1, -1])
def test_agreement_of_the_foms_in_db(key, sign):
    k = lambda db: LNA_FIG[key] * 10 ** (sign * db / 10)
    assert P.agreement("cs_ld", LNA_FIG, dict(LNA_FIG, **{key: k(0.09)})) == []
    assert len(P.agreement("cs_ld", LNA_FIG, dict(LNA_FIG, **{key: k(0.11)}))) == 1


@pytest.mark.parametrize("garble", ["missing", "nan", "none", "text"])
@pytest.mark.parametrize("side", ["full", "reduced"])
def test_agreement_refuses_a_figure_not_measured(garble, side):
    """A figure missing, non-finite or not a number on either side is a disagreement, never a pass."""
    fig = dict(LNA_FIG)
    if garble == "missing":
        del fig["NF_max_dB"]
    else:
        fig["NF_max_dB"] = {"nan": float("nan"), "none": None, "text": "2.9"}[garble]
    a, b = (fig, LNA_FIG) if side == "full" else (LNA_FIG, fig)
    bad = P.agreement("cs_ld", a, b)
    assert len(bad) == 1 and "NF_max_dB: not measured" in bad[0], bad


def test_agreement_unit_without_a_tolerance_fails():
    with pytest.raises(OltaError, match="no tolerance"):
        P.tolerance("furlong", 1.0)


# ---------------------------------------------------------------- on the real extractions
# CI's part of the agreement: every bench but the two-tone. The whole check, the two-tones on the
# full netlists and KLU against SPARSE among it, is a validation of the method run by `make`
# (olta.validate: reduction/<block>, klu_sparse/cs_ld); CI holds its digests (test_validation).
@pytest.fixture(scope="module")
def agreement_runs(extractions):
    """Every block's benches but the two-tone at tt on its full and its reduced extracted netlist
    (olta.flow.reduction_check with two_tone=False; extractions shared with the other tests by
    layout digest)."""
    from conftest import JOBS
    from olta import flow
    return flow.reduction_check(BLOCK_NAMES, JOBS, two_tone=False)


@pytest.mark.parametrize("block", BLOCK_NAMES)
def test_reduced_netlist_agrees_with_the_full_one(block, agreement_runs):
    """Every corner row's figure but the trim's (the trim runs once, on the reduced netlist, and
    both are measured at its code) and the two-tone's (not run here, on either side) within
    pexreduce.agreement's tolerances; the LNAs' results say the two-tone was not run."""
    from olta import spec
    from olta.benches import TWO_TONE_FIGURES
    r = agreement_runs[block]
    print(f"{block}: reduced {r['cost_s']['reduced']:.1f} s, full {r['cost_s']['full']:.1f} s, "
          f"{r['counts']}")
    assert r["problems"] == [], r["problems"]
    lna = spec.bench_kind(block) == "lna"
    assert all(("not_run" in r[v]) is lna for v in ("full", "reduced")), block
    rows = {x["measure"] for x in spec.load(block)["parameters"] if spec.applies(x, "extracted")
            and not x["measure"].startswith("trim_") and not (lna and x["measure"] in TWO_TONE_FIGURES)}
    assert rows and {k for k, _ in P.compared(block, r["full"], r["reduced"])} >= rows


def test_two_tone_named_on_one_side_only_fails_the_gate():
    """The two-tone left out on both sides drops its figures from the comparison; left out on the
    reduced side only, its IIP3 and IM3 slope are not measured there, and the gate fails."""
    note = {"not_run": {"bench": "iip3", "figures": ["IIP3_dBm", "IM3_slope", "gain_tone_dB"], "reason": "x"}}
    short = {k: v for k, v in LNA_FIG.items() if k not in ("IIP3_dBm", "IM3_slope", "FOM")}
    assert P.agreement("cs_ld", short | note, short | note) == []
    bad = P.agreement("cs_ld", LNA_FIG, short | note)
    assert sorted(b.split(":")[0] for b in bad) == ["cs_ld FOM", "cs_ld IIP3_dBm", "cs_ld IM3_slope"], bad


def test_a_reduction_too_coarse_fails_the_gate(agreement_runs, tmp_path):
    """Planted on a copy of the sources (tests/faults/method/reduce_too_coarse.diff: every
    coupling folded to ground, node elimination at any fill-in): CS-LD's full netlist reduced by
    the patched copy fails CI's part of the gate (no two-tone), on the same benches at tt."""
    import planted
    from olta import flow
    from olta.verify import pex
    fault = planted.by_name("reduce_too_coarse")
    assert (fault.check, fault.finding, fault.blocks) == ("reduction", "agreement", ("cs_ld",))
    full = tmp_path / "cs_ld_ext.sp"
    full.write_text(pex.full_netlist_for("cs_ld"))
    root = planted.patched(fault, tmp_path / "tree")
    coarse = planted.reduce_in(root, full, tmp_path / "cs_ld_coarse.sp").read_text()
    assert coarse != pex.netlist_for("cs_ld")
    fig = flow.measure("cs_ld", flow.TT, dut=coarse, tag="reduce_too_coarse",
                       code=int(agreement_runs["cs_ld"]["reduced"]["code"]), two_tone=False)
    bad = P.agreement("cs_ld", agreement_runs["cs_ld"]["full"], fig)
    print("the coarse reduction against the full netlist:", bad)
    assert bad, "a reduction that folds every coupling passed CI's part of the agreement gate"


@pytest.mark.parametrize("block", BLOCK_NAMES)
def test_reduced_netlist_keeps_pins_devices_and_their_terminals(block, extractions):
    """The reduced netlist: the full one's pins in order; every MIM, rppd and spiral line with
    its own nodes; one MOS per part of a group of drawn instances (stats["split_instances"]),
    with m = the part's size, the parts summing to the group; every node
    of a device line present; no internal RC node left that the bound did not keep."""
    from olta.verify import pex
    full, red = pex.full_netlist_for(block), pex.netlist_for(block)
    fnet, rnet = P.read(full), P.read(red)
    assert fnet.subckt == rnet.subckt
    other = lambda n: sorted(ln for ln in n.kept if not any(m in ln for m in P.MOS))
    assert other(fnet) == other(rnet)
    mos_full = [ln for ln in full.splitlines() if ln[:1] in "xX" and any(m in ln for m in P.MOS)]
    groups = P.instance_groups(mos_full)
    merged = {P._device(ln)[0]: ln for ln in rnet.kept if any(m in ln for m in P.MOS)}
    split = fnet.stats["split_instances"]       # read() merges the full netlist as the reduction did
    for dev, idxs in groups.items():
        parts = split[dev]["parts"] if dev in split else [len(idxs)]
        names = [P._device(mos_full[i])[0] for i in idxs]
        ms = [int(t[2:]) for n in names if n in merged for t in merged[n].split() if t.startswith("m=")]
        singles = sum(n in merged and "m=" not in merged[n] for n in names)
        assert sorted(ms + [1] * singles) == sorted(parts) and sum(parts) == len(idxs), (dev, parts, ms, singles)
    parts_total = sum(len(split[d]["parts"]) if d in split else 1 for d in groups)
    assert len(merged) == len(mos_full) - sum(len(i) for i in groups.values()) + parts_total
    nodes = set(rnet.g) | set(rnet.c)
    assert all(n in nodes or n == "vss" for ln in rnet.kept for n in P.device_nodes(ln)), "a device node lost its RC"


# ---------------------------------------------------------------- effective resistance
def _pinv_worst(rs, nodes):
    """The dense pseudo-inverse's largest pairwise effective resistance (the reference)."""
    idx, pinv = P._resistance_pinv(rs)
    k = [idx[n] for n in nodes]
    return max(pinv[i, i] + pinv[j, j] - 2 * pinv[i, j] for x, i in enumerate(k) for j in k[x + 1:])


def test_effective_resistance_is_the_pseudo_inverse_s():
    """The sparse grounded solve against the dense pseudo-inverse on made-up networks (a ladder
    with random cross links, fixed seed, by count), whichever node comes first; a node off the
    network and two unjoined networks give inf; a series pair gives its sum (sense and scale)."""
    import random
    rng = random.Random(11)
    for trial in range(30):
        n = rng.randint(3, 60)
        rs = [(f"n{k}", f"n{k + 1}", rng.uniform(0.1, 20)) for k in range(n - 1)]
        rs += [(f"n{rng.randrange(n)}", f"n{rng.randrange(n)}", rng.uniform(0.1, 20)) for _ in range(n // 2)]
        rs = [r for r in rs if r[0] != r[1]]
        nodes = rng.sample([f"n{k}" for k in range(n)], min(n, rng.randint(2, 5)))
        want = _pinv_worst(rs, nodes)
        assert P.effective_resistance(rs, nodes) == pytest.approx(want, rel=1e-9), trial
        assert P.effective_resistance(rs, nodes[::-1]) == pytest.approx(want, rel=1e-9), trial
    assert P.effective_resistance([("a", "b", 2.0), ("b", "c", 3.0)], ["a", "c"]) == pytest.approx(5.0)
    assert P.effective_resistance([("a", "b", 2.0)], ["a", "z"]) == math.inf
    assert P.effective_resistance([("a", "b", 2.0), ("c", "d", 1.0)], ["a", "d"]) == math.inf


# ---------------------------------------------------------------- the gate's reference: parallel merged
def _stamps(text: str) -> tuple[dict, list[str]]:
    """The block subcircuit's R and C as {(R or C, node, node): summed conductance (S) or
    capacitance (F)}, nodes in sorted order, and every other line of the file in order."""
    lines = text.splitlines()
    start = max(i for i, ln in enumerate(lines) if ln.lower().startswith(".subckt"))
    sums, other = {}, lines[:start + 1]
    for ln in lines[start + 1:]:
        t = ln.split()
        if t and t[0][0] in "RrCc" and len(t) == 4:
            k = (t[0][0].upper(), *sorted(t[1:3]))
            x = P.value(t[3])
            sums[k] = sums.get(k, 0.0) + (1 / x if k[0] == "R" else x)
        else:
            other.append(ln)
    return sums, other


def _network_differences(a: str, b: str) -> list[str]:
    """Where two netlists are not the same network: a node pair whose summed G or C differs
    by more than 1e-12 (relative), present on one side only, or another line changed."""
    (sa, oa), (sb, ob) = _stamps(a), _stamps(b)
    bad = [f"{k}: {sa.get(k)} vs {sb.get(k)}" for k in sorted(set(sa) | set(sb))
           if k not in sa or k not in sb or abs(sa[k] - sb[k]) > 1e-12 * abs(sa[k])]
    return bad + (["a line other than R or C changed"] if oa != ob else [])


def test_parallel_merge_on_the_small_case():
    """Rext_9 and Rext_10 (vdd-n4 and n4-vdd, 3 ohm each) become one 1.5 ohm; Cext_1 and Cext_9
    (n1-vss, 2 and 1 fF) one 3 fF at Cext_1's place; everything else as it was."""
    merged, st = P.merge_parallel(SMALL)
    assert st == {"before": {"R": 11, "C": 11}, "after": {"R": 10, "C": 10}}
    assert "Rext_9 n4 vdd 1.5" in merged and "Rext_10" not in merged
    assert "Cext_1 n1 vss 3.0000000000000002e-15" in merged and "Cext_9" not in merged     # 2f + 1f
    assert {ln for ln in SMALL.splitlines() if not ln.startswith(("Rext_9", "Rext_10", "Cext_1 ", "Cext_9"))} \
        == {ln for ln in merged.splitlines() if not ln.startswith(("Rext_9", "Cext_1 "))}
    assert _network_differences(SMALL, merged) == []


@pytest.mark.parametrize("garble", [
    lambda t: t.replace("Rext_9 n4 vdd 1.5", "Rext_9 n4 vdd 6.0"),      # merged in series, not parallel
    lambda t: t.replace("Rext_9 n4 vdd 1.5", "Rext_9 n4 vdd 3"),        # one of the two dropped
    lambda t: t.replace("\nCext_11 s1 n2 0.2f", ""),                     # a capacitor lost
    lambda t: t.replace("Cext_4 g1 d1", "Cext_4 g1 d2"),                 # moved to another node
    lambda t: t.replace("xm1_m1 d2 g2", "xm1_m1 d2 g1")])                # a device line changed
def test_network_check_sees_a_merge_that_is_not_exact(garble):
    merged, _ = P.merge_parallel(SMALL)
    bad = garble(merged)
    assert bad != merged and _network_differences(SMALL, bad)


@pytest.mark.parametrize("block", BLOCK_NAMES)
def test_gate_reference_is_the_full_network(block, extractions):
    """The full netlist the agreement gate runs (flow.reduction_check: its parallel R and C
    merged) is the same network as the extracted one: every node pair's G and C the same
    within 1e-12, every other line the same and in order, and fewer lines."""
    from olta.verify import pex
    full = pex.full_netlist_for(block)
    merged, st = P.merge_parallel(full)
    assert _network_differences(full, merged) == []
    assert st["after"]["R"] + st["after"]["C"] < st["before"]["R"] + st["before"]["C"], st
