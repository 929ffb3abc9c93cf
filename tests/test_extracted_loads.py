# ============================================================================
# test_extracted_loads.py    net capacitance of an extracted netlist
# ============================================================================

import pytest

from kresram import extracted_loads as loads


def netlist(bl="10f", blb="12f", wordline="1.5f"):
    rows = "\n".join("Cw%d WL%d VSS %s" % (20 + row, row, wordline) for row in range(16))
    return """* column, extracted
.subckt column BL BLB WL0 VDD VSS
X0 BL WL0 q VSS sky130_fd_pr__nfet_01v8 ad=0.1425 pd=1.57 as=0.18 ps=1.37 w=0.5 l=0.15
Cw0 BL VSS %s
Cw1 BLB VSS %s
Cw2 BL BLB
+ 2e-15
%s
.ends
""" % (bl, blb, rows)


def test_bitline_sum_counts_coupling_on_both_nets():
    totals = loads.net_capacitance(netlist())
    assert totals["BL"] == pytest.approx(12e-15)
    assert totals["BLB"] == pytest.approx(14e-15)


def test_suffixes_and_plain_numbers_agree():
    assert loads.value("5.9447e-16") == pytest.approx(loads.value("0.59447f"))
    assert loads.value("1p") == pytest.approx(1e-12)


def test_garbled_value_fails():
    with pytest.raises(loads.NetlistError):
        loads.net_capacitance(netlist(bl="ten"))


def test_unequal_bitlines_in_both_orders():
    first = loads.net_capacitance(netlist(bl="10f", blb="30f"))
    second = loads.net_capacitance(netlist(bl="30f", blb="10f"))
    assert first["BL"] == pytest.approx(12e-15)
    assert first["BLB"] == pytest.approx(32e-15)
    assert second["BL"] == pytest.approx(32e-15)
    assert second["BLB"] == pytest.approx(12e-15)


def test_wordline_sum():
    totals = loads.net_capacitance(netlist(wordline="1.5f"))
    assert totals["WL7"] == pytest.approx(1.5e-15)


def test_negative_capacitor_fails():
    with pytest.raises(loads.NetlistError):
        loads.net_capacitance(netlist(bl="-10f"))


def test_short_capacitor_line_fails():
    with pytest.raises(loads.NetlistError):
        loads.net_capacitance("Cw0 BL 10f\n")


def test_leading_continuation_fails():
    with pytest.raises(loads.NetlistError):
        loads.net_capacitance("+ 2e-15\n")
