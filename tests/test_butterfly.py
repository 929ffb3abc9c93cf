# ============================================================================
# test_butterfly.py    read SNM from butterfly half curves
# ============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kresram import butterfly

SCRIPT = Path(__file__).resolve().parent.parent / "python" / "kresram" / "butterfly.py"


# ----------------------------------------------------------------------------
# Half curves with known lobes
# ----------------------------------------------------------------------------

def step_curves(q_trip, qb_trip, vdd=1.0):
    """Ideal inverters that switch at q_trip (QB side) and qb_trip (Q side).

    The lobes are the rectangles [0, q_trip] x [qb_trip, vdd] and
    [q_trip, vdd] x [0, qb_trip].
    """
    forced_q = (np.array([0.0, q_trip, q_trip, vdd]), np.array([vdd, vdd, 0.0, 0.0]))
    forced_qb = (np.array([vdd, vdd, 0.0, 0.0]), np.array([0.0, qb_trip, qb_trip, vdd]))
    return forced_q, forced_qb


def ramp_curves(low, high, vdd=1.0, points=201):
    """Two equal inverters whose output falls linearly from low to high."""
    drive = np.linspace(0.0, vdd, points)
    drive = np.union1d(drive, [low, high])
    out = np.clip(vdd * (high - drive) / (high - low), 0.0, vdd)
    return (drive, out), (out, drive)


def write_curve(path, q, qb):
    with open(path, "w") as handle:
        handle.write(" v-sweep v(xdut.q) v(xdut.qb)\n")
        for sweep, (x, y) in enumerate(zip(q, qb)):
            handle.write(" %.10e %.10e %.10e\n" % (sweep, x, y))


def run_script(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)],
                          capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_symmetric_steps_give_half_supply():
    assert butterfly.read_snm(*step_curves(0.9, 0.9, vdd=1.8)) == pytest.approx(0.9, abs=1e-9)


def test_linear_transition_gives_input_low_level():
    # For a straight transition from 0.4 V to 0.6 V the largest square has
    # its corners at (0, 0.6) and (0.4, 1.0).
    assert butterfly.read_snm(*ramp_curves(0.4, 0.6)) == pytest.approx(0.4, abs=1e-9)


def test_lobes_of_a_skewed_butterfly():
    upper, lower = butterfly.lobes(*step_curves(0.3, 0.45))
    assert sorted([upper, lower]) == pytest.approx([0.3, 0.45], abs=1e-9)


@pytest.mark.parametrize("q_trip, qb_trip, least", [(0.4, 0.5, 0.4), (0.6, 0.5, 0.4),
                                                      (0.5, 0.35, 0.35), (0.5, 0.65, 0.35)])
def test_least_lobe_is_taken_in_both_orders(q_trip, qb_trip, least):
    forced_q, forced_qb = step_curves(q_trip, qb_trip)
    assert butterfly.read_snm(forced_q, forced_qb) == pytest.approx(least, abs=1e-9)
    assert butterfly.read_snm(forced_qb, forced_q) == pytest.approx(least, abs=1e-9)


def test_lobes_swap_with_the_curves():
    forced_q, forced_qb = step_curves(0.3, 0.45)
    assert butterfly.lobes(forced_q, forced_qb) == pytest.approx(butterfly.lobes(forced_qb, forced_q)[::-1])


def test_missing_lobe_reads_zero():
    # The Q side reads 0.5 V when QB is high, above the 0.3 V trip of the QB
    # side, so the QB-high state is gone and only the other lobe is left.
    forced_q = (np.array([0.0, 0.3, 0.3, 1.0]), np.array([1.0, 1.0, 0.0, 0.0]))
    forced_qb = (np.array([1.0, 1.0, 0.5, 0.5]), np.array([0.0, 0.5, 0.5, 1.0]))
    assert sorted(butterfly.lobes(forced_q, forced_qb))[1] == pytest.approx(0.5, abs=1e-9)
    assert butterfly.read_snm(forced_q, forced_qb) <= 1e-9


# ----------------------------------------------------------------------------
# Post script on files
# ----------------------------------------------------------------------------

def test_script_prints_the_margin(tmp_path):
    forced_q, forced_qb = step_curves(0.6, 0.75, vdd=1.5)
    write_curve(tmp_path / "butterfly_q.dat", *forced_q)
    write_curve(tmp_path / "butterfly_qb.dat", *forced_qb)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "read_snm_mv = 600.00"


def test_script_fails_on_a_missing_file(tmp_path):
    forced_q, _ = step_curves(0.6, 0.75, vdd=1.5)
    write_curve(tmp_path / "butterfly_q.dat", *forced_q)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "read_snm_mv" not in result.stdout


@pytest.mark.parametrize("text", [
    "",
    " v-sweep v(xdut.q) v(xdut.qb)\n",
    " v-sweep v(xdut.q) v(xdut.qb)\n 0 0 1\n 1 0.5 nan\n 2 1 0\n",
    " v-sweep v(xdut.q) v(xdut.qb)\n 0 0 1\n 1 0.5\n 2 1 0\n",
    " v-sweep v(xdut.q) v(xdut.qb)\n 0 0 1\n 1 0.5 ####\n 2 1 0\n",
    " v-sweep v(q) v(qb)\n 0 0 1\n 1 0.5 0.5\n 2 1 0\n",
    " v-sweep v(xdut.q) v(xdut.qb)\n 0 0 1\n 1 0.5 0.5\n 2 0.2 0.9\n 3 1 0\n",
])
def test_script_fails_on_a_garbled_file(tmp_path, text):
    _, forced_qb = step_curves(0.6, 0.75, vdd=1.5)
    (tmp_path / "butterfly_q.dat").write_text(text)
    write_curve(tmp_path / "butterfly_qb.dat", *forced_qb)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "read_snm_mv" not in result.stdout


def test_script_fails_without_a_run_folder():
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
