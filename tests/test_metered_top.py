# ============================================================================
# test_metered_top.py    the macro testbench's metered top level is the
#                        shipped one with supply meters added
# ============================================================================

import re
from pathlib import Path

import pytest

from kresram import metered_top
from kresram.extracted_loads import logical_lines

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "spice" / "kresram.spice"
TARGET = ROOT / "build" / "benches" / "kresram_metered.spice"
DECK = ROOT / "benches" / "macro.sp"

METER = re.compile(r"^rmeter_(\w+)\s+VDD\s+VDD_(\w+)\s+1m$")


def cards(text):
    return [" ".join(card.split()) for card in logical_lines(text)]


def written():
    return metered_top.metered(SOURCE.read_text(), SOURCE, TARGET)


def test_built_copy_is_current():
    if not TARGET.is_file():
        pytest.fail("no metered top level at %s: run make patterns" % TARGET)
    assert TARGET.read_text() == written()


def test_only_the_meters_and_the_branch_names_differ():
    shipped = cards(SOURCE.read_text())
    copy = cards(written())
    meters = [card for card in copy if METER.match(card)]
    assert [METER.match(card).group(1) for card in meters] == list(metered_top.ORDER)
    assert all(METER.match(card).group(2) == METER.match(card).group(1).upper() for card in meters)
    plain = [re.sub(r"\bVDD_[A-Z]+\b", "VDD", card) for card in copy if card not in meters]
    plain = [card.replace("../../spice/", "") for card in plain]
    assert plain == shipped


def test_every_block_is_on_a_metered_branch():
    copy = cards(written())
    inside = copy[copy.index(next(card for card in copy if card.startswith(".subckt kresram"))):]
    blocks = [card for card in inside if card[:1].lower() == "x"]
    assert blocks
    assert all(card.split()[-3].startswith("VDD_") for card in blocks)


def test_the_deck_reads_every_meter():
    deck = DECK.read_text()
    assert "kresram_metered.spice" in deck
    for branch in metered_top.ORDER:
        assert "@r.xdut.rmeter_%s[i]" % branch in deck


def test_a_block_without_a_branch_stops_the_script():
    text = ".subckt kresram A VDD VSS\nxnew A VDD VSS mystery\n.ends kresram\n"
    with pytest.raises(SystemExit):
        metered_top.metered(text, SOURCE, TARGET)
