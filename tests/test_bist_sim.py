# ============================================================================
# test_bist_sim.py    BIST testbench on hand-written dies
# ============================================================================

from pathlib import Path

import pytest

from kresram import bist_sim

ROOT = Path(__file__).resolve().parent.parent
EXAMPLE = ROOT / "tests" / "cases" / "bist" / "dies_example.txt"

# The example dies were written for these codes, whatever the model gives.
EXAMPLE_CODES = {"FLOOR_CODE": 15, "CEIL_CODE": 12}
NO_FAIL = " ".join(["0000"] * 16)


def _expected(path):
    dies = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == "die":
            dies[fields[1]] = (int(fields[2]), int(fields[3]))
    return dies


def test_example_dies_pass(tmp_path):
    result = bist_sim.run(EXAMPLE, tmp_path, EXAMPLE_CODES)
    assert result["failures"] == 0
    assert result["dies"] == _expected(EXAMPLE)
    assert result["cycles"]["nominal"] < result["cycles"]["slow_13"] < result["cycles"]["dead"]


def test_wrong_expected_code_is_one_failure(tmp_path):
    text = EXAMPLE.read_text().replace("die slow_13 13 0", "die slow_13 12 0")
    dies = tmp_path / "dies.txt"
    dies.write_text(text)
    result = bist_sim.run(dies, tmp_path / "work", EXAMPLE_CODES)
    assert result["failures"] == 1
    assert result["messages"] == ["FAIL slow_13: kept code 13, expected 12"]


@pytest.mark.parametrize("fail0", [" ".join(["0000"] * 15), NO_FAIL.replace("0000", "00g0", 1)])
def test_garbled_die_file_stops_the_run(tmp_path, fail0):
    dies = tmp_path / "dies.txt"
    dies.write_text("die nominal 15 0\nfail0 %s\nfail1 %s\n" % (fail0, NO_FAIL))
    with pytest.raises(bist_sim.BistError):
        bist_sim.run(dies, tmp_path / "work")


def test_margin_codes_below_zero_are_flagged(tmp_path):
    # Two margin codes: a die passing at code 1 would keep -1
    lines = []
    for name, kept, flag, first_pass in [("nominal", 13, 0, 15), ("slow", 11, 1, 13),
                                         ("bottom", 0, 1, 1)]:
        fails = ["0000" if code <= first_pass else "0001" for code in range(16)]
        lines += ["die %s %d %d" % (name, kept, flag), "fail0 " + " ".join(fails),
                  "fail1 " + NO_FAIL]
    dies = tmp_path / "dies.txt"
    dies.write_text("\n".join(lines) + "\n")
    result = bist_sim.run(dies, tmp_path / "work", {"FLOOR_CODE": 13, "CEIL_CODE": 12})
    assert result["failures"] == 0


def test_unreadable_die_line_is_refused():
    with pytest.raises(bist_sim.BistError):
        bist_sim.parse("die nominal kept x flag 0\nfailures = 0\n")
    with pytest.raises(bist_sim.BistError):
        bist_sim.parse("die nominal kept 15 flag 0\n")
