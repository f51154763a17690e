# ----------------------------------------------------------------------
# test_ota_decks.py   OTA deck parameters against the sizing
# ----------------------------------------------------------------------

import pytest

from brasc import sizing
from tests import ota_benches

DECKS = ("gain.sp", "loop.sp", "ringing.sp", "reset.sp", "supply.sp", "settle.sp", "mc.sp", "release.sp",
         "psrr.sp", "isd_gain.sp", "noise.sp")


@pytest.mark.parametrize("name", ["vcmi", "vcmo"])
@pytest.mark.parametrize("deck", DECKS)
def test_deck_common_modes_are_the_sizings(deck, name):
    printed = ota_benches.deck_params((ota_benches.BENCHES / deck).read_text())[name]
    assert ota_benches.agrees_to_printed_digits(printed, getattr(sizing.result(), name))


@pytest.mark.parametrize("printed, value, agrees", [
    ("0.485", 0.4854, True), ("0.485", 0.4856, False), ("0.485", 0.4844, False), ("0.49", 0.485, False)])
def test_printed_digits_rule_on_both_sides(printed, value, agrees):
    assert ota_benches.agrees_to_printed_digits(printed, value) is agrees


@pytest.mark.parametrize("text, words", [
    (".param vcmi = 0.195\n.param vcmi = 0.2\n", "twice"),
    (".param vcmi = 0.1x5\n", "not a number"),
])
def test_garbled_deck_params_fail(text, words):
    with pytest.raises(ota_benches.DeckError, match=words):
        ota_benches.deck_params(text)


def test_a_missing_param_cannot_be_shifted():
    with pytest.raises(ota_benches.DeckError, match="vcmo"):
        ota_benches.with_param("* no params\n", "vcmo", 0.5)
