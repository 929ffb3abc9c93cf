# ============================================================================
# test_waves.py    waveform files and crossings
# ============================================================================

import numpy as np
import pytest

from kresram import waves


def write(path, text):
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

def test_load_reads_named_columns(tmp_path):
    path = write(tmp_path / "run.txt", " time v(clk) V(XDUT.SAE)\n 0 0 0\n 1e-9 1.5 0.2\n 2e-9 1.5 1.4\n")
    run = waves.load(path)
    assert list(run) == ["time", "v(clk)", "v(xdut.sae)"]
    assert run["v(xdut.sae)"][2] == pytest.approx(1.4)


def test_load_refuses_time_running_backwards(tmp_path):
    path = write(tmp_path / "run.txt", " time v(a)\n 0 0\n 2e-9 1\n 1e-9 1\n")
    with pytest.raises(waves.WaveformError):
        waves.load(path)


def test_load_refuses_short_rows(tmp_path):
    path = write(tmp_path / "run.txt", " time v(a) v(b)\n 0 0 0\n 1e-9 1\n")
    with pytest.raises(waves.WaveformError):
        waves.load(path)


def test_sweep_blocks_follow_each_header(tmp_path):
    path = write(tmp_path / "iv.txt", " v-sweep i(vrbl)\n 0 1e-6\n 0.5 2e-6\n v-sweep i(vrbl)\n 0 3e-6\n 0.5 4e-6\n")
    names, blocks = waves.load_sweep(path)
    assert names == ["v-sweep", "i(vrbl)"]
    assert len(blocks) == 2
    assert blocks[1][1, 1] == pytest.approx(4e-6)


def test_sweep_file_missing_fails(tmp_path):
    with pytest.raises(waves.WaveformError):
        waves.load_sweep(tmp_path / "none.txt")


def test_sweep_file_garbled_fails(tmp_path):
    path = write(tmp_path / "iv.txt", " v-sweep i(vbl)\n 0.0 1e-6\n 0.025 1.2e-6 7\n")
    with pytest.raises(waves.WaveformError):
        waves.load_sweep(path)


def test_sweep_table_takes_one_sweep(tmp_path):
    path = write(tmp_path / "trip.txt", " v-sweep v(xrt.det)\n 0 1.5\n 1.5 0\n")
    assert waves.sweep_table(path)["v(xrt.det)"][1] == 0.0
    write(path, " v-sweep v(a)\n 0 1\n v-sweep v(a)\n 0 2\n")
    with pytest.raises(waves.WaveformError):
        waves.sweep_table(path)


def test_signal_looks_inside_the_macro():
    run = {"time": np.zeros(2), "v(clk)": np.ones(2), "v(xdut.sae)": np.full(2, 2.0)}
    assert waves.signal(run, "clk")[0] == 1.0
    assert waves.signal(run, "sae")[0] == 2.0
    assert waves.has_signal(run, "sae")
    assert not waves.has_signal(run, "rbl")
    with pytest.raises(waves.WaveformError):
        waves.signal(run, "rbl")


def test_supply_is_the_median():
    run = {"v(vdd)": np.array([1.5, 1.5, 1.49, 1.8, 1.5])}
    assert waves.supply(run) == 1.5


# ----------------------------------------------------------------------------
# Levels and edges
# ----------------------------------------------------------------------------

def test_value_at_interpolates_inside_the_run():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 1.0, 3.0])
    assert waves.value_at(time, values, 1.5) == pytest.approx(2.0)
    with pytest.raises(waves.WaveformError):
        waves.value_at(time, values, 2.5)


def test_peak_slew_of_a_ramp():
    time = np.linspace(0, 1e-9, 1001)
    values = np.interp(time, [0, 0.4e-9, 0.6e-9, 1e-9], [1.5, 1.5, 1.3, 1.3])
    assert waves.peak_slew(time, values, 0, 1e-9) == pytest.approx(0.2 / 0.2e-9, rel=1e-3)
    with pytest.raises(waves.WaveformError):
        waves.peak_slew(time, values, 0, 10e-12)
