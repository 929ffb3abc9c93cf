# ============================================================================
# test_product_netlist.py    the macro's netlists hold kit devices and its own
#                            subcircuits, nothing else
# ============================================================================
#
# The specification asks that no ideal source, switch, delay or amplifier
# stand in or between the IP's analog blocks, and that resistors and
# capacitors be the kit's. The macro's netlists are the hand-written levels in
# spice/ and the netlists of the xschem leaf cells. Every element in them must
# be an instance of a kit device or standard cell, or of a subcircuit that
# they define. A capacitor in a leaf cell's schematic is allowed, since those
# stand for the estimated wire of an undrawn cell. Testbench instruments (the
# macro testbench's supply meters, for example) belong in the benches.

import os
import re
from pathlib import Path

import pytest

from kresram.extracted_loads import logical_lines as cards

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref"
DEVICES = PDK / "sky130_fd_pr" / "spice"
CELLS = PDK / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

WIRE = re.compile(r"^[\d.]+f$", re.IGNORECASE)


def instance_of(card):
    """Subcircuit name of an X card: the field before the first parameter."""
    fields = card.split()
    for index, field in enumerate(fields):
        if "=" in field:
            return fields[index - 1]
    return fields[-1]


def strays(text, schematic, defined):
    """Cards that are neither kit devices nor the design's own subcircuits."""
    found = []
    for card in cards(text):
        kind = card[0].lower()
        if kind == ".":
            word = card.split()[0].lower()
            if word not in (".subckt", ".ends", ".include"):
                found.append(card)
        elif kind == "x":
            name = instance_of(card)
            if name not in defined and not kit_has(name):
                found.append(card)
        elif kind == "c" and schematic:
            fields = [field for field in card.split() if not field.lower().startswith("m=")]
            if len(fields) != 4 or not WIRE.match(fields[3]):
                found.append(card)
        else:
            found.append(card)
    return found


SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def kit_has(name):
    """A device of the kit's primitive library or a kit standard cell."""
    if name.startswith("sky130_fd_pr__"):
        pattern = re.compile(r"^\s*\.subckt\s+%s\s" % re.escape(name), re.IGNORECASE | re.MULTILINE)
        return any(pattern.search(path.read_text(errors="replace"))
                   for path in DEVICES.glob("%s*.spice" % name))
    if name.startswith("sky130_fd_sc_hd__"):
        return name in kit_cells()
    return False


_CELLS = []


def kit_cells():
    if not _CELLS:
        if not CELLS.is_file():
            pytest.fail("no kit standard cell netlist at %s" % CELLS)
        _CELLS.append(set(SUBCKT.findall(CELLS.read_text(errors="replace"))))
    return _CELLS[0]


def product():
    """{path: (text, from a schematic)} of the macro's netlists."""
    hand = sorted((ROOT / "spice").glob("*.spice"))
    schematics = sorted((ROOT / "xschem").glob("*.sch"))
    netlists = [ROOT / "build" / "xschem" / ("%s.spice" % path.stem) for path in schematics]
    missing = [str(path) for path in netlists if not path.is_file()]
    if missing:
        pytest.fail("no netlist at %s: run make netlists" % ", ".join(missing))
    assert hand and netlists
    return {path: (path.read_text(), path in netlists) for path in hand + netlists}


def test_every_element_is_a_kit_device_or_a_subcircuit_of_the_design():
    netlists = product()
    defined = set()
    for text, _ in netlists.values():
        defined |= set(SUBCKT.findall(text))
    found = []
    for path, (text, schematic) in netlists.items():
        found += ["%s: %s" % (path.relative_to(ROOT), card) for card in strays(text, schematic, defined)]
    assert not found, "elements that are not kit devices or design subcircuits:\n" + "\n".join(found)


def test_every_include_is_a_netlist_of_the_design():
    for path in sorted((ROOT / "spice").glob("*.spice")):
        for card in cards(path.read_text()):
            if card.lower().startswith(".include"):
                target = (path.parent / card.split()[1].strip("'\"")).resolve()
                assert target.parent == (ROOT / "spice").resolve() and target.is_file(), card


def test_an_ideal_meter_and_an_unknown_cell_are_found():
    text = "\n".join([
        ".subckt top A Y VDD VSS",
        "rmeter VDD VDD_CORE 1m",
        "x1 A Y VDD_CORE VSS inner",
        "x2 A VSS VSS VDD VDD Y sky130_fd_sc_hd__inv_1",
        "x3 A VSS VSS VDD VDD Y sky130_fd_sc_hd__nokit_1",
        "x4 Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42",
        "e1 Y 0 A 0 10",
        ".ends",
    ])
    found = strays(text, False, {"top", "inner"})
    assert found == ["rmeter VDD VDD_CORE 1m",
                     "x3 A VSS VSS VDD VDD Y sky130_fd_sc_hd__nokit_1",
                     "e1 Y 0 A 0 10"]


def test_a_wire_capacitor_counts_only_in_a_schematic():
    text = "C1 LATCH VSS 10f m=1\nC2 X VSS 1u\n"
    assert strays(text, True, set()) == ["C2 X VSS 1u"]
    assert strays(text, False, set()) == ["C1 LATCH VSS 10f m=1", "C2 X VSS 1u"]
