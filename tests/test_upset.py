# ============================================================================
# test_upset.py    chord Monte Carlo and upset cross section
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kresram import upset

SCRIPT = Path(__file__).resolve().parent.parent / "python" / "kresram" / "upset.py"

CUBE = upset.Box(1.0, 1.0, 1.0)
SLAB = upset.Box(0.8, 0.3, 1.5)
# Kept apart from the model's own constant, so that a slip there is seen.
CHARGE_PER_LET = 10.3

RUN_LOG = """\
qcrit q_high tf 200 ps: 29.2549 fC
qcrit_q_high_fc = 1.9537300000e+01
qcrit_q_low_fc = 3.4868400000e+01
qcrit_qb_high_fc = 2.1000000000e+01
qcrit_qb_low_fc = 3.3000000000e+01
qcrit_fc = 1.9537300000e+01
"""


def chords(box, count=200_000, seed=7):
    return upset.chord_lengths(box, count, np.random.default_rng(seed))


def qcrit_for_length(length, let):
    return CHARGE_PER_LET * let * length


# ----------------------------------------------------------------------------
# Chord distribution
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("box", [CUBE, SLAB, upset.NMOS_DRAIN, upset.PMOS_DRAIN])
def test_mean_chord_is_four_volume_over_surface(box):
    lengths = chords(box)
    standard_error = lengths.std() / np.sqrt(len(lengths))
    assert abs(lengths.mean() - 4.0 * box.volume / box.surface) < 3.0 * standard_error


def test_chords_lie_within_the_diagonal():
    lengths = chords(SLAB)
    assert lengths.min() >= 0.0
    assert lengths.max() <= SLAB.diagonal * (1.0 + 1e-12)


def test_seed_repeats_the_draw():
    assert np.array_equal(upset.draw_chords(1000, 3)[("q", "high")],
                          upset.draw_chords(1000, 3)[("q", "high")])


# ----------------------------------------------------------------------------
# Cross section of one box
# ----------------------------------------------------------------------------

def test_deposited_charge():
    assert upset.deposited_charge(10.0, 2.0) == pytest.approx(206.0)


def test_zero_threshold_gives_quarter_surface():
    result = upset.box_cross_section(SLAB, chords(SLAB), 0.0, 18.5)
    assert result.value == pytest.approx(SLAB.surface / 4.0)
    assert result.error == 0.0
    assert result.upsets == result.drawn


def test_threshold_beyond_diagonal_gives_zero():
    qcrit = qcrit_for_length(1.01 * CUBE.diagonal, 30.4)
    result = upset.box_cross_section(CUBE, chords(CUBE), qcrit, 30.4)
    assert result.value == 0.0
    assert result.upsets == 0


@pytest.mark.parametrize("let", [1.83, 60.0])
def test_charge_scale_about_the_diagonal(let):
    # A threshold of 1.8 um lies beyond the cube's 1.73 um diagonal and one of
    # 0.9 um well inside it, so twice or half the charge changes the answer.
    lengths = chords(CUBE)
    beyond = upset.box_cross_section(CUBE, lengths, qcrit_for_length(1.8, let), let)
    inside = upset.box_cross_section(CUBE, lengths, qcrit_for_length(0.9, let), let)
    assert beyond.upsets == 0
    assert inside.value > 10.0 * inside.error


def test_upsets_fall_with_qcrit():
    lengths = chords(CUBE)
    counts = [upset.box_cross_section(CUBE, lengths, qcrit_for_length(length, 10.2), 10.2).upsets
              for length in (0.2, 0.6, 1.0, 1.4)]
    assert counts == sorted(counts, reverse=True)
    assert counts[0] > counts[-1] > 0


def test_binomial_error():
    lengths = chords(CUBE)
    result = upset.box_cross_section(CUBE, lengths, qcrit_for_length(0.9, 10.2), 10.2)
    probability = result.upsets / result.drawn
    expected = CUBE.surface / 4.0 * np.sqrt(probability * (1.0 - probability) / result.drawn)
    assert result.error == pytest.approx(expected)


# ----------------------------------------------------------------------------
# Bit cross section
# ----------------------------------------------------------------------------

def lone_strike(sensitive, count=20_000):
    """Chords and Qcrit where only one strike upsets, and every chord of it."""
    qcrit = {strike: 1e6 for strike in upset.STRIKES}
    qcrit[sensitive] = 0.0
    return qcrit, upset.draw_chords(count, 1)


@pytest.mark.parametrize("sensitive, box", [(("q", "high"), upset.NMOS_DRAIN),
                                            (("qb", "high"), upset.NMOS_DRAIN),
                                            (("q", "low"), upset.PMOS_DRAIN),
                                            (("qb", "low"), upset.PMOS_DRAIN)])
def test_each_strike_counts_for_half_the_time(sensitive, box):
    qcrit, drawn = lone_strike(sensitive)
    value, error, parts = upset.bit_cross_section(qcrit, 10.2, drawn)
    assert value == pytest.approx(box.surface / 8.0)
    assert error == 0.0
    assert [strike for strike, part in parts.items() if part.upsets] == [sensitive]


def test_bit_adds_both_nodes_of_each_state():
    qcrit = {strike: 0.0 for strike in upset.STRIKES}
    value, _, _ = upset.bit_cross_section(qcrit, 10.2, upset.draw_chords(20_000, 1))
    assert value == pytest.approx((upset.NMOS_DRAIN.surface + upset.PMOS_DRAIN.surface) / 4.0)


# ----------------------------------------------------------------------------
# Run log and entry point
# ----------------------------------------------------------------------------

def test_read_qcrit_keys_each_figure(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(RUN_LOG)
    assert upset.read_qcrit(str(path)) == {("q", "high"): 19.5373, ("q", "low"): 34.8684,
                                           ("qb", "high"): 21.0, ("qb", "low"): 33.0}


def run_script(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT), *arguments],
                          capture_output=True, text=True, env=environment)


def test_entry_point_prints_each_let(tmp_path):
    (tmp_path / "run.log").write_text(RUN_LOG)
    table = tmp_path / "upset.csv"
    result = run_script(tmp_path, "--table", str(table))
    assert result.returncode == 0, result.stderr

    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    labels = ("1p83", "10p2", "18p5", "30p4", "60")
    values = [float(figures["xs_let_%s_um2" % label]) for label in labels]
    errors = [float(figures["xs_let_%s_error_nm2" % label]) for label in labels]
    assert len(figures) == 2 * len(upset.LETS)
    assert values == sorted(values) and values[-1] > 0.0
    assert min(errors) >= 0.0
    assert len(table.read_text().splitlines()) == 1 + len(upset.LETS)


@pytest.mark.parametrize("text", [
    None,
    RUN_LOG.replace("qcrit_qb_low_fc = 3.3000000000e+01\n", ""),
    RUN_LOG.replace("= 3.4868400000e+01", "= 3.48x"),
    RUN_LOG.replace("= 3.4868400000e+01", "= nan"),
    RUN_LOG.replace("= 3.4868400000e+01", "="),
], ids=["no_run_log", "missing", "garbled", "not_finite", "empty"])
def test_entry_point_refuses_a_bad_run_log(tmp_path, text):
    if text is not None:
        (tmp_path / "run.log").write_text(text)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout
