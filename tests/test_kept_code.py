# ============================================================================
# test_kept_code.py    FLOOR_CODE and CEIL_CODE from model splits
# ============================================================================

import pytest

from kresram import kept_code


def rows(splits_by_point, sae_step_ns=0.02):
    """Rows for each (corner, vdd): split_mv[code] given, SAE later at slower codes."""
    out = []
    for (corner, vdd), splits in splits_by_point.items():
        for code, split in enumerate(splits):
            out.append({"corner": corner, "vdd": vdd, "code": code, "split_mv": split,
                        "sae_ns": 2.0 + sae_step_ns * (15 - code)})
    return out


def falling(top):
    """Split at codes 0 to 15 falling by 10 mV a code to top at code 15."""
    return [top + 10.0 * (15 - code) for code in range(16)]


def test_floor_and_ceiling_from_the_worst_points():
    # FLOOR: code 15 holds 110 mV at the low point; CEIL: code 14 is 200 mV at
    # the high point, code 13 210 mV
    table = rows({("a", 1.5): falling(110.0), ("b", 1.95): falling(190.0)})
    assert kept_code.codes(table) == (15, 14)


def test_floor_moves_down_when_the_fastest_code_is_short():
    table = rows({("a", 1.5): falling(100.0), ("b", 1.95): falling(150.0)})
    assert kept_code.codes(table)[0] == 14


def test_ceiling_held_by_sae_delay():
    # Every code's split is small, so only the SAE delay at 1.5 V bounds CEIL:
    # 0.1 ns a code allows 7 codes below FLOOR within 0.75 ns
    table = rows({("a", 1.5): [120.0] * 16}, sae_step_ns=0.1)
    assert kept_code.codes(table) == (15, 8)


def test_no_code_above_the_floor_fails():
    table = rows({("a", 1.5): [50.0] * 16})
    with pytest.raises(kept_code.KeptCodeError):
        kept_code.codes(table)


def test_missing_code_fails(tmp_path):
    path = tmp_path / "model_split.csv"
    path.write_text("corner,vdd,code,model_split_mv,model_sae_ns\n" +
                    "".join("a,1.5,%d,%g,2.0\n" % (code, 200 - code) for code in range(15)))
    with pytest.raises(kept_code.KeptCodeError):
        kept_code.read_rows([path])
