"""FOM ranking of the two LNAs and the verdict, generated from the measured figures.
Post-layout (extracted) figures are used when every LNA has them, else the schematic ones."""
import math

from . import flow, spec

ROWS = ("gain_min_dB", "NF_max_dB", "S11_max_dB", "IIP3_dBm", "P_mW", "BW_3dB_MHz", "f_peak_GHz",
        "S12_max_dB", "S21_f0_dB", "mu_min", "K_min", "delta_max", "FOM", "FOM_50")


def best_view() -> str:
    """'extracted' when both LNAs have extracted corner results, else 'schematic'."""
    have = [any(v == "extracted" for v, _ in flow.load_all(b)) for b in flow.LNAS]
    return "extracted" if all(have) else "schematic"


def summary(view: str | None = None) -> dict:
    """Per LNA: figures at tt, worst FOM over corners, and the datasheet rows failing in this
    view (its corners and its own MC: the extracted view is judged with extracted-mmmc)."""
    view = view or best_view()
    out = {}
    for b in flow.LNAS:
        allres = flow.load_all(b)
        res = {k: v for k, v in allres.items() if k[0] == view}
        if not res:
            continue
        tt = next((v for (vw, c), v in res.items() if c.startswith("tt_27C_1.2V")), None)
        # a corner whose FOM was not measured is the worst: nothing ranks on a missing figure;
        # a CI form's die whose two-tone was not run (flow.two_tone_runs) has no FOM to rank
        ranked = [(c, v) for (vw, c), v in res.items() if "not_run" not in v]
        worst_c, worst = min(ranked, key=lambda cv: cv[1].get("FOM", -math.inf))
        mine = {k: v for k, v in allres.items() if flow.base_view(k[0]) == view}
        fails = sorted({c.parameter for c in spec.check(b, mine) if not c.passed})
        out[b] = {"tt": tt, "worst_corner": worst_c, "worst": worst, "fails": fails,
                  "corners": len(res), "view": view}
    return out


def _f(fig: dict | None, key: str, nd: str = ".3g") -> str:
    """A figure for the tables, 'not measured' where the bench gave none."""
    v = (fig or {}).get(key)
    return "not measured" if v is None else f"{v:{nd}}"


def verdict(s: dict) -> str:
    """'Start from X because ...' from the numbers: a block that fails its datasheet loses to
    one that passes; between equals the worst-corner FOM decides."""
    if len(s) < 2:
        return "no verdict: both LNAs need results"
    a, b = sorted(s, key=lambda k: (len(s[k]["fails"]), -s[k]["worst"].get("FOM", -math.inf)))
    A, Bb = s[a], s[b]
    why = []
    if len(A["fails"]) < len(Bb["fails"]):
        why.append(f"{a} fails {', '.join(A['fails']) or 'no row'} of its datasheet while {b} fails "
                   f"{', '.join(Bb['fails'])}")
    why.append(f"worst-corner FOM {_f(A['worst'], 'FOM', '.2f')} vs {_f(Bb['worst'], 'FOM', '.2f')} "
               f"(typical {_f(A['tt'], 'FOM', '.2f')} vs {_f(Bb['tt'], 'FOM', '.2f')})")
    for k, better, unit in (("NF_max_dB", min, "dB NF"), ("gain_min_dB", max, "dB gain"),
                            ("IIP3_dBm", max, "dBm IIP3"), ("P_mW", min, "mW")):
        va, vb = A["worst"].get(k), Bb["worst"].get(k)
        if None not in (va, vb) and better(va, vb) == va and va != vb:
            why.append(f"{va:.2f} vs {vb:.2f} {unit} at the worst corner")
    return (f"Start from {a.upper().replace('_', '-')} because " + "; ".join(why)
            + f" ({_view_words(A['view'])}).")


def _view_words(view: str) -> str:
    return ("post-layout figures: extracted netlists, layout parasitics included" if view == "extracted"
            else "schematic figures, without layout parasitics")


def die_area(block: str) -> float | None:
    """um^2 of the block's drawn layout (build/layout/<block>.gds bounding box), None if not drawn."""
    from . import BUILD
    from .layout.blocks import die_area_um2
    gds = BUILD / "layout" / f"{block}.gds"
    return die_area_um2(gds, block) if gds.is_file() else None


def ranking(view: str | None = None) -> str:
    s = summary(view)
    if not s:
        return "no ranking: no LNA results"
    vw = next(iter(s.values()))["view"]
    lines = [f"Figures from the **{vw}** view ({_view_words(vw)}).", "",
             f"| figure | " + " | ".join(f"{b} tt | {b} worst ({s[b]['worst_corner']})" for b in s) + " |",
             "|---|" + "---|---|" * len(s)]
    for r in ROWS:
        cells = []
        for b in s:
            cells += [_f(s[b]["tt"], r) if s[b]["tt"] else "-", _f(s[b]["worst"], r)]
        lines.append(f"| {r} | " + " | ".join(cells) + " |")
    area = {b: die_area(b) for b in s}
    cells = ["-" if area[b] is None else f"{area[b]:.4g}" for b in s for _ in ("tt", "worst")]
    lines.append("| die area (um^2, GDS bounding box) | " + " | ".join(cells) + " |")
    lines.append("")
    for b in s:
        lines.append(f"- {b}: {s[b]['corners']} corners ({vw}); datasheet rows failing: "
                     f"{', '.join(s[b]['fails']) or 'none'}")
    lines += ["", "**Verdict:** " + verdict(s)]
    return "\n".join(lines)
