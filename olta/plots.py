"""Plots a designer would rather look at than read (PNG, small, into docs/img)."""
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import ROOT  # noqa: E402

IMG = ROOT / "docs" / "img"


def _save(fig, name: str) -> str:
    IMG.mkdir(parents=True, exist_ok=True)
    p = IMG / name
    fig.tight_layout()
    fig.savefig(p, dpi=80)
    plt.close(fig)
    return str(p.relative_to(ROOT))


def gmid(t) -> list[str]:
    """LNA Design, section IV step 1: gm/ID vs ID/W, fT vs gm/ID, gm vs ID at fixed W,
    gm vs W at fixed ID."""
    out = []
    fig, ax = plt.subplots(1, 2, figsize=(10, 4))
    for dev in ("nmos", "pmos"):
        for L in (0.13, 0.2, 0.5):
            c = t.curve(dev=dev, L_um=L, wf_um=2.0, vds=0.6)
            on = c["vgs"] > 0.1
            ax[0].semilogx(c["id_w"][on], c["gm_id"][on], label=f"{dev} L={L}")
            ax[1].plot(c["gm_id"][on], c["fT"][on] / 1e9, label=f"{dev} L={L}")
    ax[0].set(xlabel="ID/W (A/m = uA/um)", ylabel="gm/ID (1/V)", title="gm/ID vs ID/W (tt, VDS 0.6 V)")
    ax[1].set(xlabel="gm/ID (1/V)", ylabel="fT (GHz), Cgg incl. overlap", title="fT vs gm/ID", yscale="log")
    for a in ax:
        a.grid(True, which="both", alpha=0.3)
        a.legend(fontsize=7)
    out.append(_save(fig, "gmid_curves.png"))
    fig, ax = plt.subplots(1, 2, figsize=(10, 4))
    for corner in ("tt", "ss", "ff", "sf", "fs"):
        c = t.curve(dev="nmos", corner=corner, L_um=0.13, wf_um=2.0, vds=0.6)
        W = 140e-6                                  # the CS-LD M1 scale
        ax[0].plot(c["ids"] / c["W"] * W * 1e3, c["gm"] / c["W"] * W * 1e3, label=corner)
    ax[0].axvline(0.75 * 1e-3 / 1.2 * 1e3, ls="--", c="k", lw=0.8, label="3/4 budget")
    ax[0].set(xlabel="ID (mA)", ylabel="gm (mS)", xlim=(0, 1.5), ylim=(0, 25), title="step b: gm vs ID, nmos W=140 um L=0.13")
    c = t.curve(dev="nmos", L_um=0.13, wf_um=2.0, vds=0.6)
    on = c["vgs"] > 0.15
    for I in (300e-6, 450e-6, 600e-6):
        W = np.geomspace(I / c["id_w"][on].max(), 300e-6, 100)
        ax[1].plot(W * 1e6, I * np.interp(I / W, c["id_w"][on], c["gm_id"][on]) * 1e3, label=f"ID={I*1e6:.0f} uA")
    ax[1].set(xlabel="W (um)", ylabel="gm (mS)", xscale="log", title="step c: gm vs W at constant ID")
    for a in ax:
        a.grid(True, alpha=0.3)
        a.legend(fontsize=7)
    out.append(_save(fig, "gmid_steps.png"))
    return out


def rf_curves(results: dict, name: str, title: str) -> str:
    """S11 / gain / NF vs frequency: results {label: figures with curves}."""
    fig, ax = plt.subplots(1, 3, figsize=(13, 3.8))
    for label, fig_ in results.items():
        c = fig_["curves"]
        ax[0].plot(np.array(c["f"]) / 1e9, c["S11_dB"], label=label)
        ax[1].plot(np.array(c["f"]) / 1e9, c["gain_dB"], label=label)
        ax[2].plot(np.array(c["f_band"]) / 1e9, c["NF_dB"], "o-", ms=3, label=label)
    for a, yl in zip(ax, ("S11 (dB)", "gain Vout/(Vs/2) (dB)", "NF at 290 K (dB)")):
        a.axvspan(2.40, 2.4835, color="g", alpha=0.1)
        a.set(xlabel="f (GHz)", ylabel=yl)
        a.grid(True, alpha=0.3)
    ax[0].set_xlim(1, 4)
    ax[1].set_xlim(0.1, 5)
    ax[0].axhline(-10, c="r", lw=0.8)
    ax[1].axhline(15, c="r", lw=0.8)
    ax[2].axhline(4, c="r", lw=0.8)
    if len(results) <= 12:      # a 45-corner legend would not fit the figure
        ax[1].legend(fontsize=6)
    fig.suptitle(title + ("" if len(results) <= 12 else f" ({len(results)} curves)"))
    return _save(fig, name)


def histograms(samples: dict, name: str, title: str) -> str:
    keys = list(samples)
    fig, ax = plt.subplots(1, len(keys), figsize=(3.2 * len(keys), 3))
    ax = np.atleast_1d(ax)
    for a, k in zip(ax, keys):
        x = [v for v in samples[k] if v is not None]        # a sample not measured has no bar
        a.hist(x, bins=15)
        a.set(xlabel=k + (f" ({len(samples[k]) - len(x)} not measured)" if len(x) < len(samples[k]) else ""),
              ylabel="runs")
        a.grid(True, alpha=0.3)
    fig.suptitle(title)
    return _save(fig, name)


def corner_spread(rows: dict, params: list[str], name: str, title: str) -> str:
    """One panel per figure, one dot per corner."""
    fig, ax = plt.subplots(1, len(params), figsize=(3.2 * len(params), 3.2))
    ax = np.atleast_1d(ax)
    names = sorted(rows)
    for a, p in zip(ax, params):
        a.plot(range(len(names)), [rows[n].get(p, np.nan) for n in names], "o")
        a.set(title=p, xticks=[])
        a.grid(True, alpha=0.3)
    fig.suptitle(title)
    return _save(fig, name)


def sch_vs_ext(sch: dict, ext: dict, name: str, title: str) -> str:
    """S11 / gain / NF vs frequency, schematic (solid) vs extracted (dashed), one colour per
    corner: the layout parasitics' shift at a glance. sch, ext: {corner: figures with curves}."""
    fig, ax = plt.subplots(1, 3, figsize=(13, 3.8))
    for i, corner in enumerate(sorted(set(sch) | set(ext))):
        for view, res, ls in (("sch", sch, "-"), ("ext", ext, "--")):
            if corner not in res:
                continue
            c, kw = res[corner]["curves"], {"color": f"C{i}", "ls": ls, "label": f"{view} {corner}"}
            ax[0].plot(np.array(c["f"]) / 1e9, c["S11_dB"], **kw)
            ax[1].plot(np.array(c["f"]) / 1e9, c["gain_dB"], **kw)
            ax[2].plot(np.array(c["f_band"]) / 1e9, c["NF_dB"], marker="o", ms=3, **kw)
    for a, yl, lim in zip(ax, ("S11 (dB)", "gain Vout/(Vs/2) (dB)", "NF at 290 K (dB)"), (-10, 15, 4)):
        a.axvspan(2.40, 2.4835, color="g", alpha=0.1)
        a.axhline(lim, c="r", lw=0.8)
        a.set(xlabel="f (GHz)", ylabel=yl)
        a.grid(True, alpha=0.3)
    ax[0].set_xlim(1, 4)
    ax[1].set_xlim(0.1, 5)
    ax[1].legend(fontsize=6)
    fig.suptitle(title)
    return _save(fig, name)


def mirror_sch_vs_ext(sch: dict, ext: dict, name: str, title: str) -> str:
    """Mirror ratio vs output voltage, schematic (solid) vs extracted (dashed), per corner."""
    fig, ax = plt.subplots(figsize=(6, 3.8))
    for i, corner in enumerate(sorted(set(sch) | set(ext))):
        for view, res, ls in (("sch", sch, "-"), ("ext", ext, "--")):
            if corner in res:
                c = res[corner]["curves"]
                ax.plot(c["v"], c["ratio"], color=f"C{i}", ls=ls, label=f"{view} {corner}")
    ax.axhspan(4.75, 5.25, color="g", alpha=0.1)
    ax.set(xlabel="Vout (V)", ylabel="I(iout)/IREF", ylim=(0, 6))
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=6)
    fig.suptitle(title)
    return _save(fig, name)


def frontier(pts: list[dict], s11_max: float, s12_max: float, name: str, title: str) -> str:
    """Best shared-match S11 (tt) against worst S12, one point per Rf; the corner of the plot
    where both datasheet rows hold is shaded."""
    fig, ax = plt.subplots(figsize=(5.5, 4.2))
    x = [p["S12_worst_dB"] for p in pts]
    y = [p["S11_shared_dB"] for p in pts]
    ax.plot(x, y, "o-")
    for p, xi, yi in zip(pts, x, y):
        ax.annotate(f"{p['RF_L_m'] * 1e6:.0f} um", (xi, yi), fontsize=7, xytext=(3, 3), textcoords="offset points")
    lo_x, lo_y = min(x + [s12_max]) - 2, min(y + [s11_max]) - 2
    ax.fill_between([lo_x, s12_max], lo_y, s11_max, color="g", alpha=0.15, label="both rows hold")
    ax.axvline(s12_max, color="g", ls=":")
    ax.axhline(s11_max, color="g", ls=":")
    ax.set(xlabel="worst S12 over views and corners (dB)", ylabel="best S11 one match gives both views, tt (dB)",
           title=title)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    return _save(fig, name)


def bank_curves(sch: dict, ext: dict, name: str, title: str) -> str:
    """A bank's C and DNL per code at every corner it was measured at: {corner: figures with
    curves C_fF and DNL_LSB}, schematic solid, extracted dashed."""
    fig, ax = plt.subplots(1, 2, figsize=(10, 4))
    for res, ls in ((sch, "-"), (ext, "--")):
        for c, v in sorted(res.items()):
            cv = v.get("curves", {})
            if "C_fF" not in cv:
                continue
            ax[0].plot(cv["C_fF"], ls=ls, lw=0.8)
            ax[1].plot(np.arange(1, len(cv["DNL_LSB"]) + 1), cv["DNL_LSB"], ls=ls, lw=0.8)
    ax[0].set(xlabel="code", ylabel="C at 2.45 GHz (fF)", title="C per code")
    ax[1].set(xlabel="step (code k-1 to k)", ylabel="DNL (LSB)", title="DNL per step")
    for a in ax:
        a.grid(True, alpha=0.3)
    fig.suptitle(title, fontsize=9)
    return _save(fig, name)
