# ============================================================================
# test_extracted_loads.py    replica loads from an extracted netlist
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


def test_replica_loads_known_case():
    rbl, wordline = loads.replica_loads(loads.net_capacitance(netlist()))
    assert rbl == pytest.approx(24e-15)
    assert wordline == pytest.approx(16 * 1.5e-15)


def test_factor_of_two_and_swapped_bitline_caught():
    small = loads.replica_loads(loads.net_capacitance(netlist(bl="10f", blb="30f")))[0]
    large = loads.replica_loads(loads.net_capacitance(netlist(bl="30f", blb="10f")))[0]
    assert small == pytest.approx(24e-15)
    assert large == pytest.approx(64e-15)


def test_suffixes_and_plain_numbers_agree():
    assert loads.value("5.9447e-16") == pytest.approx(loads.value("0.59447f"))
    assert loads.value("1p") == pytest.approx(1e-12)


def test_garbled_value_fails():
    with pytest.raises(loads.NetlistError):
        loads.net_capacitance(netlist(bl="ten"))


def test_missing_bitline_fails():
    text = netlist().replace("Cw0 BL VSS 10f\n", "").replace("Cw2 BL BLB\n+ 2e-15\n", "")
    with pytest.raises(loads.NetlistError):
        loads.replica_loads(loads.net_capacitance(text))


def test_missing_file_fails(tmp_path):
    assert loads.main(["extracted_loads.py", str(tmp_path / "none.spice"),
                       str(tmp_path / "out.inc")]) == 1
    assert not (tmp_path / "out.inc").exists()


def test_include_names_every_segment(tmp_path):
    source = tmp_path / "column.spice"
    source.write_text(netlist())
    target = tmp_path / "rbl_wire.inc"
    assert loads.main(["extracted_loads.py", str(source), str(target)]) == 0
    text = target.read_text()
    assert "cwire_rbl  RBL  VSS 24.000f" in text
    for segment in range(5):
        assert "cwire_rwl%d RWL%d VSS 24.000f" % (segment, segment) in text
