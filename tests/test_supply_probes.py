# ============================================================================
# test_supply_probes.py    supply devices that the macro deck reads by name
# ============================================================================

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "macro.sp"
EXTRACTED = ROOT / "build" / "extracted" / "column.spice"
LATCH = ROOT / "build" / "xschem" / "in_latch.spice"

SENSE_NODES = {"s", "sb", "xsense_nbl", "xsense_nblb"}


def deck_list(name):
    found = re.search(r"^set %s = \(([^)]*)\)" % name, DECK.read_text(), re.MULTILINE)
    assert found, "macro.sp sets no %s" % name
    return found.group(1).split()


def pmos_on(lines, supply):
    """PMOS of a flat netlist with supply on a channel terminal: {name: other terminal}."""
    devices = {}
    for line in lines:
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith("x") or "pfet" not in fields[5]:
            continue
        drain, source = fields[1].lower(), fields[3].lower()
        if supply in (drain, source) and drain != source:
            devices[fields[0].lower()] = source if drain == supply else drain
    return devices


def test_sense_devices_are_the_sense_amplifier_pmos_on_vdd():
    if not EXTRACTED.is_file():
        pytest.fail("no extracted column at %s: run make extract" % EXTRACTED)
    devices = pmos_on(EXTRACTED.read_text().splitlines(), "vdd")
    expected = {name for name, node in devices.items() if node in SENSE_NODES}
    assert set(deck_list("sense_pmos")) == expected


def test_latch_devices_are_the_input_latch_pmos_on_vdd():
    if not LATCH.is_file():
        pytest.fail("no input latch netlist at %s: run make netlists" % LATCH)
    devices = pmos_on(LATCH.read_text().splitlines(), "vdd")
    assert len(devices) == 4
    assert set(deck_list("latch_pmos")) == set(devices)


def test_every_input_latch_is_read():
    control = (ROOT / "build" / "xschem" / "control.spice")
    if not control.is_file():
        pytest.fail("no control netlist at %s: run make netlists" % control)
    latches = {line.split()[0].lower() for line in control.read_text().splitlines()
               if line.lower().startswith("x") and line.split()[-1] == "in_latch"}
    assert len(latches) == 22
    assert set(deck_list("latches")) == latches
