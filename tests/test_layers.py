"""olta.layout.layers against the kit's own layer tables: every (layer, datatype) the project
draws or labels must carry the same name in the KLayout layer properties (sg13g2.lyp), the
LVS deck's layer definitions and, for metals and vias, the stream layer map (sg13g2.map).
A missing kit file fails (it does not skip): layers.py would then be unchecked."""
import re
import xml.etree.ElementTree as ET

import pytest

from olta.layout.layers import LABEL_DT, LAYERS, METALS, PIN_DT, VIAS
from olta.pdk import klayout_tech

LYP = "sg13g2.lyp"
LVS_LAYERS = "lvs/rule_decks/layers_definitions.lvs"
MAP = "sg13g2.map"
# kit purpose spellings -> ours; keys are (lower-case layer name, purpose)
LVS_PURPOSE = {"drw": "drawing", "pin": "pin", "text": "text"}
LVS_LINE = re.compile(r"^(\w+?)_(drw|pin|text)\s*=\s*(?:get_polygons|labels)\((\d+),\s*(\d+)\)", re.M)
MAP_LINE = re.compile(r"^(\S+)\s+(\S+)\s+(\d+)\s+(\d+)\s*$", re.M)


def expected() -> dict[tuple[str, str], tuple[int, int]]:
    """What layers.py uses: every layer's drawing shape, and pin and LVS label on metals."""
    want = {(n.lower(), "drawing"): ld for n, ld in LAYERS.items()}
    for m in METALS:
        want[(m.lower(), "pin")] = (LAYERS[m][0], PIN_DT)
        want[(m.lower(), "text")] = (LAYERS[m][0], LABEL_DT)
    return want


def parse_lyp(text: str) -> dict:
    """<name>Metal1.drawing</name> <source>8/0</source> per <properties> entry."""
    out = {}
    for p in ET.fromstring(text).iter("properties"):
        name, src = p.findtext("name") or "", p.findtext("source") or ""
        m = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", src.strip())
        if "." in name and m:
            layer, purpose = name.rsplit(".", 1)
            out[(layer.lower(), purpose)] = (int(m[1]), int(m[2]))
    return out


def parse_lvs(text: str) -> dict:
    """metal1_drw = get_polygons(8, 0) / metal1_text = labels(8, 25)."""
    return {(n.lower(), LVS_PURPOSE[p]): (int(l), int(d)) for n, p, l, d in LVS_LINE.findall(text)}


def parse_map(text: str) -> dict:
    """`Metal1 NET,...,VIA 8 0` is the drawing (a via's is its VIA row), `Metal1 PIN,LEFPIN 8 2`
    the pin, `NAME Metal1/PIN 8 25` the label text."""
    out = {}
    for name, kind, l, d in MAP_LINE.findall(text):
        kinds, ld = kind.split(","), (int(l), int(d))
        if name == "NAME" and kind.endswith("/PIN"):
            out[(kind[:-4].lower(), "text")] = ld
        elif "NET" in kinds or kinds == ["VIA"]:
            out[(name.lower(), "drawing")] = ld
        elif kinds == ["PIN", "LEFPIN"]:
            out[(name.lower(), "pin")] = ld
    return out


PARSERS = {LYP: parse_lyp, LVS_LAYERS: parse_lvs, MAP: parse_map}
MAP_NAMES = {n.lower() for n in METALS + VIAS}        # the map lists routing layers only


def mismatches(rel: str, kit: dict) -> list[str]:
    """Our (layer, datatype) entries that the kit file names differently or not at all."""
    want = expected()
    if rel == MAP:
        want = {k: v for k, v in want.items() if k[0] in MAP_NAMES}
    return [f"{name}.{purpose}: ours {ld}, {rel} {kit.get((name, purpose))}"
            for (name, purpose), ld in sorted(want.items()) if kit.get((name, purpose)) != ld]


@pytest.mark.parametrize("rel", PARSERS)
def test_layers_match_kit(rel):
    path = klayout_tech() / rel
    assert path.is_file(), f"kit layer file missing: {path}"
    bad = mismatches(rel, PARSERS[rel](path.read_text()))
    assert not bad, "\n".join(bad)


# Garbled input: Metal1's drawing moved from layer 8 to 9 in a copy of each kit file.
GARBLE = {LYP: ("<source>8/0</source>", "<source>9/0</source>"),
          LVS_LAYERS: ("metal1_drw = get_polygons(8, 0)", "metal1_drw = get_polygons(9, 0)"),
          MAP: (re.compile(r"^(Metal1\s+NET\S*\s+)8\b", re.M), r"\g<1>9")}


@pytest.mark.parametrize("rel", PARSERS)
def test_changed_layer_number_is_caught(rel, tmp_path):
    old, new = GARBLE[rel]
    text = (klayout_tech() / rel).read_text()
    bad_text = old.sub(new, text, count=1) if isinstance(old, re.Pattern) else text.replace(old, new, 1)
    assert bad_text != text, f"garbling found nothing to change in {rel}"
    copy = tmp_path / rel.replace("/", "_")
    copy.write_text(bad_text)
    bad = mismatches(rel, PARSERS[rel](copy.read_text()))
    assert bad == [f"metal1.drawing: ours (8, 0), {rel} (9, 0)"]
