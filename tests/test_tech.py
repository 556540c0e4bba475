"""Rule values against the kit's DRC decks"""

import os
import re
from pathlib import Path

import pytest

from wiscell import tech
from wiscell.tech import RULES, SOURCES


def kit() -> Path:
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the rules can't be compared with the kit"
    path = Path(root) / "sky130A" / "libs.tech"
    assert path.is_dir(), f"{path} is missing"
    return path


def magic_statements() -> list:
    """The DRC section of the Magic technology as whole statements."""
    text = (kit() / "magic" / "sky130A.tech").read_text()
    section = text[text.index("\ndrc\n"):]
    section = section[:section.index("\nend\n")]
    return section.replace("\\\n", " ").splitlines()


def magic_value(rule: str) -> int:
    for statement in magic_statements():
        if f"({rule})" in statement and '"' in statement:
            head = statement.split('"')[0].split()
            numbers = [token for token in head if token.isdigit()]
            assert numbers, f"Magic statement of {rule} holds no number: {statement!r}"
            return int(numbers[0])
    raise AssertionError(f"no Magic statement names ({rule})")


def klayout_value(rule: str) -> int:
    text = (kit() / "klayout" / "drc" / "sky130A_mr.drc").read_text()
    match = re.search(rf'"{re.escape(rule)} *:[^"]*: ([0-9.]+)um(²?)"', text)
    assert match, f"no KLayout rule {rule} with a value"
    scale = 1e6 if match.group(2) else 1e3
    return round(float(match.group(1)) * scale)


@pytest.mark.parametrize("field", sorted(SOURCES))
def test_rule_matches_deck(field):
    deck, rule = SOURCES[field]
    expected = magic_value(rule) if deck == "Magic" else klayout_value(rule)
    print(f"{field}: {getattr(RULES, field)} nm against {deck} {rule}: {expected}")
    assert getattr(RULES, field) == expected


def test_every_rule_has_a_source():
    fields = set(RULES.__dataclass_fields__) - {"npc_over_poly_licon", "tap_distance"}
    assert fields == set(SOURCES)


def test_npc_and_latch_up_notes():
    statements = " ".join(magic_statements())
    assert "grow 0.1um" in statements
    assert "must be < 15.0um (LU.2)" in statements and "must be < 15.0um (LU.3)" in statements
    assert (RULES.npc_over_poly_licon, RULES.tap_distance) == (100, 15000)


def test_magic_value_of_unknown_rule_fails():
    with pytest.raises(AssertionError, match="no Magic statement"):
        magic_value("nosuch.1")
    with pytest.raises(AssertionError, match="no KLayout rule"):
        klayout_value("nosuch.1")


def klayout_layer(name: str) -> tuple:
    """GDS layer and datatype that the KLayout deck reads as name."""
    text = (kit() / "klayout" / "drc" / "sky130A_mr.drc").read_text()
    match = re.search(rf"^{name} = (?:input|polygons)\((\d+), (\d+)\)", text, re.M)
    if match:
        return int(match.group(1)), int(match.group(2))
    match = re.search(rf"^{name} = polygons\((\w+)\)", text, re.M)
    assert match, f"the KLayout deck reads no layer {name}"
    wildcard = re.search(rf'^{match.group(1)} = "(\d+)/(\d+)"', text, re.M)
    assert wildcard, f"the KLayout deck defines no {match.group(1)}"
    return int(wildcard.group(1)), int(wildcard.group(2))


@pytest.mark.parametrize("layer, name", [
    (tech.NWELL, "nwell"), (tech.DIFF, "diff"), (tech.TAP, "tap"), (tech.POLY, "poly"),
    (tech.LICON, "licon"), (tech.NPC, "npc"), (tech.NSDM, "nsdm"), (tech.PSDM, "psdm"),
    (tech.LI, "li"), (tech.MCON, "mcon"), (tech.MET1, "m1"), (tech.VIA1, "via"), (tech.MET2, "m2"),
    (tech.VIA2, "via2"), (tech.MET3, "m3"),
])
def test_layer_matches_deck(layer, name):
    assert (layer.gds, layer.datatype) == klayout_layer(name)


@pytest.mark.parametrize("layer, name", [(tech.LI_PIN, "li1"), (tech.MET1_PIN, "met1"), (tech.MET2_PIN, "met2"),
                                         (tech.MET3_PIN, "met3")])
def test_pin_layer_matches_map(layer, name):
    text = (kit() / "klayout" / "tech" / "sky130A.map").read_text()
    assert re.search(rf"^{name}\s+LEFPIN,PIN\s+{layer.gds}\s+{layer.datatype}$", text, re.M)
