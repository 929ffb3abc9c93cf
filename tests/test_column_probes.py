# ============================================================================
# test_column_probes.py    probes into the column exist after extraction
# ============================================================================

import re
from pathlib import Path

import pytest

from kresram import pattern

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "column.spice"
PROBE = re.compile(r"xdut\.xcol(\d+)\.(\w+)", re.IGNORECASE)


def column_nets():
    """Port and inner net names of the extracted, flat column."""
    if not EXTRACTED.is_file():
        pytest.fail("no extracted column at %s: run make extract" % EXTRACTED)
    nets = set()
    for line in EXTRACTED.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            nets.update(name.lower() for name in fields[2:])
        elif fields[0][0] in "xXcCrR":
            nets.update(name.lower() for name in fields[1:] if "=" not in name)
    return nets


def probes(text):
    return {(int(column), name.lower()) for column, name in PROBE.findall(text)}


# The core's testbench names nodes down the core's own hierarchy
# (xdut.xcol0.xcell0.q), which signoff maps onto the core's extraction.
CORE_DECKS = {"wordline_far.sp"}


def deck_texts():
    texts = {path.name: path.read_text() for path in (ROOT / "benches").glob("*.sp")
             if path.name not in CORE_DECKS}
    folder = ROOT / "build" / "benches"
    pattern.write_includes(folder)
    texts.update({path.name: path.read_text() for path in folder.glob("*.inc")})
    return texts


def test_every_column_probe_names_an_extracted_net():
    nets = column_nets()
    seen = 0
    for name, text in deck_texts().items():
        for column, net in probes(text):
            assert 0 <= column < pattern.WIDTH, (name, column)
            assert net in nets, "%s probes xcol%d.%s, which the extracted column lacks" % (
                name, column, net)
            seen += 1
    assert seen > 0


def test_cell_node_names_match_extraction():
    nets = column_nets()
    for row in range(16):
        for node in ("q", "qb"):
            name = pattern.cell_node(0, row, node).split(".", 2)[2]
            assert name in nets


def test_hierarchical_cell_name_is_caught():
    nets = column_nets()
    assert "xcell0.q" not in nets
    assert probes("v(xdut.xcol3.xcell0.q)") == {(3, "xcell0")}
    assert "xcell0" not in nets
