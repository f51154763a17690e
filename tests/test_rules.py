# ----------------------------------------------------------------------
# test_rules.py   Rule table against the kit's decks
# ----------------------------------------------------------------------

import os
import pathlib
import re

import pytest

from brasc.layout import sky130

PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
MAGIC_TECH = PDK / "libs.tech" / "magic" / "sky130A.tech"
KLAYOUT_DECK = PDK / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"


def _magic_statements():
    text = MAGIC_TECH.read_text().replace("\\\n", " ")
    return text.splitlines()


def _klayout_outputs():
    found = {}
    for line in KLAYOUT_DECK.read_text().splitlines():
        match = re.search(r'\.output\("([^"]+)",\s*"[^"]*:\s*([0-9.]+)\s*um', line)
        if match:
            found.setdefault(match.group(1), set()).add(round(float(match.group(2)) * 1000))
    return found


def magic_values(tag, statements):
    values = set()
    for line in statements:
        if f"({tag})" in line or f"({tag} " in line:
            values.update(int(token) for token in line.split('"')[0].split() if token.isdigit())
    return values


KIT_DECKS     = ("magic", "klayout")
KIT_RULES     = sorted(name for name, rule in sky130.RULES.items() if rule.deck in KIT_DECKS)
PROJECT_RULES = sorted(name for name, rule in sky130.RULES.items() if rule.deck == "project")


def deck_values(rule):
    """Values the rule's kit deck gives under the rule's tag."""
    if rule.deck == "magic":
        return magic_values(rule.tag, _magic_statements())
    if rule.deck == "klayout":
        return _klayout_outputs().get(rule.tag, set())
    raise ValueError(f"deck {rule.deck!r} is no kit deck")


def test_kit_decks_are_present():
    assert MAGIC_TECH.is_file(), f"missing {MAGIC_TECH}"
    assert KLAYOUT_DECK.is_file(), f"missing {KLAYOUT_DECK}"


def test_every_rule_names_a_kit_deck_or_the_project():
    unknown = {name: rule.deck for name, rule in sky130.RULES.items() if rule.deck not in KIT_DECKS + ("project",)}
    assert unknown == {}


@pytest.mark.parametrize("name", KIT_RULES)
def test_rule_value_matches_its_deck(name):
    rule = sky130.RULES[name]
    found = deck_values(rule)
    assert found, f"{name}: tag {rule.tag!r} not found in the {rule.deck} deck"
    assert rule.value in found, f"{name}: table has {rule.value}, {rule.deck} deck has {sorted(found)}"


# A project rule is compared with nothing; it must only not shadow a kit rule.
@pytest.mark.parametrize("name", PROJECT_RULES)
def test_project_rule_is_in_no_kit_deck(name):
    rule = sky130.RULES[name]
    assert rule.value > 0 and rule.value % sky130.GRID == 0
    for deck in KIT_DECKS:
        assert not deck_values(sky130.Rule(rule.value, deck, rule.tag, rule.about)), \
            f"{name}: tag {rule.tag!r} is a rule of the {deck} deck"


def test_ring_contact_pitch_is_a_project_rule():
    assert "ring.1" in PROJECT_RULES
    assert sky130.rule("ring.1") == 1000


def test_kit_rule_marked_as_project_would_be_found():
    licon = sky130.RULES["licon.1"]
    assert deck_values(sky130.Rule(licon.value, "magic", licon.tag, licon.about))


def test_unknown_deck_fails():
    with pytest.raises(ValueError, match="'nokit' is no kit deck"):
        deck_values(sky130.Rule(1000, "nokit", "ring.1", "made-up deck"))


def test_npc_enclosure_matches_magic_output_rule():
    text = MAGIC_TECH.read_text()
    block = re.search(r"layer NPC pc\n(.*?)calma", text, re.S).group(1)
    first_grow = re.search(r"^\s*grow (\d+)", block, re.M).group(1)
    assert int(first_grow) == sky130.NPC_ENCLOSURE


def test_lvtn_enclosure_matches_magic_output_rule():
    block = _output_block(MAGIC_TECH.read_text(), "layer LVTN  pfetlvt,nfetlvt,mvvar,mvnnfet,nnfet,nsonos,"
                                                  "*pdiodelvt,*ndiodelvt,*nndiode")
    assert int(re.search(r"grow (\d+)", block).group(1)) == sky130.LVTN_ENCLOSURE


def test_a_wrong_value_is_caught():
    assert 205 not in magic_values("poly.7", _magic_statements())


def _output_block(text, heading):
    """The cifoutput statements under one layer or templayer line of the gdsii style."""
    style = text.split("style gdsii", 1)[1].split("style drc", 1)[0]
    return re.search(rf"^ *{re.escape(heading)}\n(.*?)(?=^ *(?:layer|templayer) )", style, re.S | re.M).group(1)


def test_resistor_layers_match_magic_output_rules():
    text = MAGIC_TECH.read_text()
    urpm = _output_block(text, "layer URPM")
    assert "bloat-all uhrpoly xpc" in urpm
    assert int(re.search(r"grow (\d+)", urpm).group(1)) == sky130.RES_URPM_ENCLOSURE

    npc = _output_block(text, "layer NPC xpc,xhrpoly,uhrpoly")
    assert int(re.search(r"grow (\d+)", npc).group(1)) == sky130.RES_NPC_ENCLOSURE

    psdm = _output_block(text, "templayer basePSDM pdiffres,mvpdiffres")
    assert int(re.search(r"or\s+xhrpoly,uhrpoly,xpc\s+grow\s+(\d+)", psdm).group(1)) == sky130.RES_PSDM_ENCLOSURE


def test_resistor_contact_slots_match_magic_output_rule():
    text = MAGIC_TECH.read_text()
    slots = re.search(r"layer CONT xpc\n\s*and-not xpc_horiz\n(?:\s*#.*\n)*\s*slots ([\d ]+)", text).group(1)
    border, width, space, _, length, _ = (int(value) for value in slots.split())
    li = sky130.rule("li.5")
    assert border == li
    assert width == sky130.rule("licon.1b") - 2 * li
    assert length == sky130.rule("licon.1c") - 2 * li
    assert space == sky130.RES_SLOT_SPACE
