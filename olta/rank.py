"""FOM ranking of the two LNAs and the verdict, generated from the measured figures."""
from . import flow, spec

ROWS = ("gain_min_dB", "NF_max_dB", "S11_max_dB", "IIP3_dBm", "P_mW", "BW_3dB_MHz", "f_peak_GHz",
        "S12_max_dB", "mu_min", "FOM")


def summary(view: str = "schematic") -> dict:
    """Per LNA: figures at tt, worst FOM over corners, and pass/fail of the datasheet."""
    out = {}
    for b in flow.LNAS:
        res = {k: v for k, v in flow.load_all(b).items() if k[0] == view}
        if not res:
            continue
        tt = next((v for (vw, c), v in res.items() if c.startswith("tt_27C_1.2V")), None)
        worst_c, worst = min(((c, v) for (vw, c), v in res.items()), key=lambda cv: cv[1]["FOM"])
        checks = spec.check(b, {k: v for k, v in flow.load_all(b).items() if k[0].startswith(view)
                                or k[0].endswith("mc")})
        fails = sorted({c.parameter for c in checks if not c.passed})
        out[b] = {"tt": tt, "worst_corner": worst_c, "worst": worst, "fails": fails,
                  "corners": len(res)}
    return out


def verdict(s: dict) -> str:
    """'Start from X because ...' from the numbers: a block that fails its datasheet loses to
    one that passes; between equals the worst-corner FOM decides."""
    if len(s) < 2:
        return "no verdict: both LNAs need results"
    a, b = sorted(s, key=lambda k: (len(s[k]["fails"]), -s[k]["worst"]["FOM"]))
    A, Bb = s[a], s[b]
    why = []
    if len(A["fails"]) < len(Bb["fails"]):
        why.append(f"{a} fails {', '.join(A['fails']) or 'no row'} of its datasheet while {b} fails "
                   f"{', '.join(Bb['fails'])}")
    why.append(f"worst-corner FOM {A['worst']['FOM']:.2f} vs {Bb['worst']['FOM']:.2f} "
               f"(typical {A['tt']['FOM']:.2f} vs {Bb['tt']['FOM']:.2f})")
    for k, better, unit in (("NF_max_dB", min, "dB NF"), ("gain_min_dB", max, "dB gain"),
                            ("IIP3_dBm", max, "dBm IIP3"), ("P_mW", min, "mW")):
        va, vb = A["worst"][k], Bb["worst"][k]
        if better(va, vb) == va and va != vb:
            why.append(f"{va:.2f} vs {vb:.2f} {unit} at the worst corner")
    return f"Start from {a.upper().replace('_', '-')} because " + "; ".join(why) + "."


def ranking(view: str = "schematic") -> str:
    s = summary(view)
    lines = [f"| figure | " + " | ".join(f"{b} tt | {b} worst ({s[b]['worst_corner']})" for b in s) + " |",
             "|---|" + "---|---|" * len(s)]
    for r in ROWS:
        cells = []
        for b in s:
            cells += [f"{s[b]['tt'][r]:.3g}" if s[b]["tt"] else "-", f"{s[b]['worst'][r]:.3g}"]
        lines.append(f"| {r} | " + " | ".join(cells) + " |")
    lines.append("")
    for b in s:
        lines.append(f"- {b}: {s[b]['corners']} corners; datasheet rows failing: "
                     f"{', '.join(s[b]['fails']) or 'none'}")
    lines += ["", "**Verdict:** " + verdict(s)]
    return "\n".join(lines)
