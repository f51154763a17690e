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


def test_kit_decks_are_present():
    assert MAGIC_TECH.is_file(), f"missing {MAGIC_TECH}"
    assert KLAYOUT_DECK.is_file(), f"missing {KLAYOUT_DECK}"


@pytest.mark.parametrize("name", sorted(sky130.RULES))
def test_rule_value_matches_its_deck(name):
    rule = sky130.RULES[name]
    if rule.deck == "magic":
        found = magic_values(rule.tag, _magic_statements())
    else:
        found = _klayout_outputs().get(rule.tag, set())
    assert found, f"{name}: tag {rule.tag!r} not found in the {rule.deck} deck"
    assert rule.value in found, f"{name}: table has {rule.value}, {rule.deck} deck has {sorted(found)}"


def test_npc_enclosure_matches_magic_output_rule():
    text = MAGIC_TECH.read_text()
    block = re.search(r"layer NPC pc\n(.*?)calma", text, re.S).group(1)
    first_grow = re.search(r"^\s*grow (\d+)", block, re.M).group(1)
    assert int(first_grow) == sky130.NPC_ENCLOSURE


def test_a_wrong_value_is_caught():
    assert 205 not in magic_values("poly.7", _magic_statements())
