# ============================================================================
# test_kit_views.py    kit cells of the simulated views carry their layout
# ============================================================================

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ("control", "replica_timing")
KIT = "sky130_fd_sc_hd__"


def subcircuits(text):
    """{name: body lines} of every .subckt in a netlist."""
    found = {}
    for match in re.finditer(r"^\.subckt (\S+).*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE):
        found.setdefault(match.group(1), match.group(0).splitlines()[1:-1])
    return found


def kit_cells_used(lines):
    return {line.split()[-1] for line in lines
            if line[:1].lower() == "x" and line.split()[-1].startswith(KIT)}


def extracted(body):
    """Every device has junction areas and the cell has wiring."""
    devices = [line for line in body if line[:1].upper() == "X"]
    wires = [line for line in body if line[:1].upper() == "C"]
    return bool(devices) and bool(wires) and all(" ad=" in line and " pd=" in line for line in devices)


def view(block):
    path = ROOT / "build" / "views" / ("%s.spice" % block)
    if not path.is_file():
        pytest.fail("no view at %s: run make views" % path)
    return subcircuits(path.read_text())


@pytest.mark.parametrize("block", BLOCKS)
def test_every_kit_cell_of_the_block_is_extracted(block):
    cells = view(block)
    assert block in cells
    used = set()
    for name, body in cells.items():
        if not name.startswith(KIT):
            used |= kit_cells_used(body)
    assert used
    for name in sorted(used):
        assert name in cells, "%s has no definition in the %s view" % (name, block)
        assert extracted(cells[name]), "%s in the %s view is not the extracted layout" % (name, block)


def test_a_plain_kit_netlist_is_not_taken_for_extracted():
    plain = ["X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
             "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u"]
    assert not extracted(plain)
    assert extracted([line + " ad=0.1 pd=1.2" for line in plain] + ["Cw0 A Y 1e-16"])


def test_a_missing_view_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "ROOT", tmp_path)
    with pytest.raises(pytest.fail.Exception):
        view("control")
