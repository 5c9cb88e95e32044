import glob
import os

import pytest

from conftest import ROOT
from notaryfeed import model

DECKS = sorted(glob.glob(os.path.join(ROOT, "benches", "*.sp")))
BOND_WIRE = ["xbond", "vcc_pad", "vcc", "bond_wire"]


def supply_lines(text):
    return [line.split() for line in text.splitlines() if line.split()[:1] in (["vvcc"], ["xbond"])]


def deck_text(deck):
    """A deck with the bench files that it includes read in, as the transient benches share one."""
    with open(deck) as handle:
        lines = handle.read().splitlines()
    text = []
    for line in lines:
        words = line.split()
        if words[:1] == [".include"] and words[1].startswith("benches/") and words[1] != "benches/fixture.spice":
            with open(os.path.join(ROOT, words[1])) as handle:
                text.append(handle.read())
        else:
            text.append(line)
    return "\n".join(text)


def test_every_bench_deck_is_checked():
    names = {os.path.basename(deck) for deck in DECKS}
    assert {"tran.sp", "sparam.sp", "loop.sp", "quiet.sp", "startup.sp", "overdrive.sp", "core.sp"} <= names


@pytest.mark.parametrize("deck", DECKS, ids=os.path.basename)
def test_bench_feeds_vcc_through_the_bond_wire(deck):
    source, wire = supply_lines(deck_text(deck))
    assert source[:3] == ["vvcc", "vcc_pad", "0"]
    assert wire == BOND_WIRE


def test_model_block_decks_feed_vcc_through_the_bond_wire():
    source, wire = supply_lines(model.SUPPLY)
    assert source[:3] == ["vvcc", "vcc_pad", "0"]
    assert wire == BOND_WIRE


def test_bond_wire_is_half_a_nanohenry_and_a_fifth_of_an_ohm():
    with open(os.path.join(ROOT, "benches", "fixture.spice")) as handle:
        text = handle.read()
    body = text[text.index(".subckt bond_wire pad chip"):text.index(".ends bond_wire")]
    values = sorted(line.split()[-1] for line in body.splitlines()[1:])
    assert values == ["0.2", "0.5n"]
