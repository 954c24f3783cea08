"""gm/ID characterisation against the kit's models (real simulations)."""
import numpy as np
import pytest

from olta import char


@pytest.fixture(scope="module")
def table():
    return char.table(progress=False)


def test_gmid_known_device(table):
    """nmos W=8 um (4 x 2 um) L=0.13 um, VDS=0.6 V at tt: gm/ID = 10.1 /V at VGS=0.6 V
    (the kit's PSP model; moves if the kit or the sweep changes)."""
    c = table.curve(dev="nmos", L_um=0.13, wf_um=2.0, vds=0.6)
    i = int(np.argmin(abs(c["vgs"] - 0.6)))
    assert c["gm_id"][i] == pytest.approx(10.1, rel=0.05)
    assert c["id_w"][i] == pytest.approx(21.1, rel=0.05)        # A/m = uA/um


def test_weak_inversion_limit(table):
    """gm/ID is bounded by 1/(n UT) < 1/UT = 38.7 /V and reaches > 20 /V in weak inversion."""
    for dev in ("nmos", "pmos"):
        c = table.curve(dev=dev, L_um=0.13, wf_um=2.0, vds=0.6)
        on = (c["vgs"] > 0.15) & (c["vgs"] < 0.35)
        assert 20 < c["gm_id"][on].max() < 38.7


def test_cgg_includes_overlap_and_ft_matches_h21():
    r = char.ft_h21("nmos")
    assert r["cgg_total"] > 2.5 * r["cgg_intrinsic"]             # overlap is most of Cgg here
    assert r["fT_op"] == pytest.approx(r["fT_h21"], rel=0.15)
    assert abs(r["fT_op"] * r["cgg_total"] / r["cgg_intrinsic"] / r["fT_h21"] - 1) > 1.0   # without overlap: far off


def test_gm_is_the_model_value_not_a_derivative(table):
    """The op gm agrees with d(ID)/d(VGS) of the fine sweep within 5 % mid-range (a sanity
    check of the table), while the table keeps the model's gm."""
    c = table.curve(dev="nmos", L_um=0.2, wf_um=2.0, vds=0.6)
    d = np.gradient(c["ids"], c["vgs"])
    i = int(np.argmin(abs(c["vgs"] - 0.55)))
    assert d[i] == pytest.approx(c["gm"][i], rel=0.05)


def test_table_cached(table):
    import time
    t = time.time()
    char.table(progress=False)
    assert time.time() - t < 5
