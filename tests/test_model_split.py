# ============================================================================
# test_model_split.py    supplies at which the model_split command builds the model
# ============================================================================

import pytest

from kresram import model_split


def test_no_option_takes_both_ends_and_the_own_supply():
    assert model_split.run_supplies(1.8) == [1.5, 1.8, 1.95]
    assert model_split.run_supplies(1.5) == [1.5, 1.95]


def test_model_only_takes_both_ends():
    assert model_split.run_supplies(1.8, model_only=True) == [1.5, 1.95]
    assert model_split.run_supplies(1.95, model_only=True) == [1.5, 1.95]


def test_own_supply_takes_the_corner_supply_alone():
    assert model_split.run_supplies(1.8, own_supply=True) == [1.8]
    assert model_split.run_supplies(1.5, own_supply=True) == [1.5]


@pytest.mark.parametrize("own", [1.5, 1.8, 1.95])
def test_own_supply_and_other_ends_together_give_the_run_with_no_option(own):
    both = model_split.run_supplies(own, own_supply=True) + model_split.run_supplies(own, other_ends=True)
    assert sorted(both) == model_split.run_supplies(own)
    assert len(set(both)) == len(both)


def test_other_ends_leave_out_the_own_supply():
    assert model_split.run_supplies(1.8, other_ends=True) == [1.5, 1.95]
    assert model_split.run_supplies(1.5, other_ends=True) == [1.95]
    assert model_split.run_supplies(1.95, other_ends=True) == [1.5]


def test_other_ends_with_no_end_left_is_an_error(monkeypatch):
    monkeypatch.setattr(model_split, "SUPPLY_ENDS", (1.5,))
    with pytest.raises(model_split.BenchError):
        model_split.run_supplies(1.5, other_ends=True)
