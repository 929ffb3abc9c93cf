# ============================================================================
# test_split_model.py    split model, read errors, bench parsing
# ============================================================================

import math

import numpy as np
import pytest

from kresram import model_split, read_errors, split_model

VDD = 1.5
TRIP = 0.75
C_BL = 100e-15
C_RBL = 200e-15
I_CELL = 50e-6
I_REPLICA = 40e-6
T_LEAD = 0.2e-9
T_DELAY = 0.3e-9


# ----------------------------------------------------------------------------
# Parameters with a closed-form answer
# ----------------------------------------------------------------------------

def linear_line(capacitance):
    voltage = np.linspace(0, VDD, 61)
    return split_model.ChargeCurve(voltage, capacitance * (VDD - voltage))


def constant_parameters(cell=I_CELL):
    """Step wordlines, constant currents above 0.1 V, linear charge curves."""
    grid = np.linspace(0, VDD, 61)
    on = (grid[None, :] > 0.5 * VDD) & (grid[:, None] > 0.05)
    time = np.linspace(0, 20e-9, 20001)
    data = np.where(time >= T_LEAD, VDD, 0.0)
    replica = np.tile(np.where(time > 0, VDD, 0.0), (5, 1))
    return split_model.Parameters(
        vdd=VDD, bitline_levels=grid, wordline_levels=grid,
        cell_current=np.where(on, cell, 0.0),
        replica_current=np.where(on, I_REPLICA, 0.0),
        bitline=linear_line(C_BL), replica_line=linear_line(C_RBL),
        detector=split_model.Detector(TRIP, np.array([1e8, 1e11]), np.array([0.2e-9, 0.2e-9]),
                                      np.array([0.1e-9, 0.1e-9])),
        wordlines=split_model.Wordlines(time, data, replica))


def expected_split(code, cell=I_CELL):
    t_trip = C_RBL * (VDD - TRIP) / ((code + 1) * I_REPLICA)
    return cell * (t_trip + T_DELAY - T_LEAD) / C_BL


@pytest.mark.parametrize("code", [3, 7, 15])
def test_split_matches_closed_form(code):
    result = split_model.split(constant_parameters(), code)
    assert result.split == pytest.approx(expected_split(code), rel=2e-3, abs=1e-3)


def test_code_15_split_and_time():
    result = split_model.split(constant_parameters(), 15)
    # 200 fF x 0.75 V / (16 x 40 uA) = 234.4 ps, plus 300 ps, less 200 ps
    assert result.split == pytest.approx(0.1672, abs=1e-3)
    assert result.t_sae == pytest.approx(0.5344e-9, abs=2e-12)


def test_split_grows_as_code_falls():
    p = constant_parameters()
    splits = [split_model.split(p, code).split for code in (15, 8, 3)]
    assert splits[0] < splits[1] < splits[2]


def test_factor_of_two_in_cell_current_is_seen():
    p = constant_parameters(cell=2 * I_CELL)
    result = split_model.split(p, 15)
    assert result.split == pytest.approx(2 * expected_split(15), rel=5e-3)
    assert abs(result.split - expected_split(15)) > 0.1


def test_split_is_positive_when_bitline_falls():
    # A swapped sign would report V_BL - VDD, which is negative.
    assert split_model.split(constant_parameters(), 15).split > 0


def test_code_outside_range_fails():
    with pytest.raises(split_model.ModelError):
        split_model.split(constant_parameters(), 16)


def test_segments_give_code_plus_one_cells():
    for code in range(16):
        assert split_model.segment_cells(code).sum() == code + 1


def test_detector_delay_interpolates_in_log_slope():
    detector = split_model.Detector(0.7, np.array([1e9, 1e10]), np.array([0.3e-9, 0.1e-9]),
                                    np.array([0.1e-9, 0.1e-9]))
    assert detector.delay(math.sqrt(1e19)) == pytest.approx(0.3e-9, rel=1e-6)


def test_sense_share_adds_at_its_split_and_slope():
    detector = split_model.Detector(
        TRIP, np.array([1e9, 1e10]), np.array([0.1e-9, 0.1e-9]), np.array([0.1e-9, 0.1e-9]),
        sense_slopes=np.array([1e9, 1e10]),
        sense_split=np.array([[0.0, 0.2], [0.0, 0.2]]),
        sense_added=np.array([[0.0, 0.004], [0.0, 0.008]]))
    assert detector.added(1e9, 0.1) == pytest.approx(0.002)
    assert detector.added(1e10, 0.1) == pytest.approx(0.004)
    assert detector.added(math.sqrt(1e19), 0.2) == pytest.approx(0.006)


def test_sense_share_moves_the_split():
    p = constant_parameters()
    plain = split_model.split(p, 15).split
    p.detector.sense_slopes = np.array([1e8, 1e11])
    p.detector.sense_split = np.array([[0.0, 1.0], [0.0, 1.0]])
    p.detector.sense_added = np.array([[0.0, 0.05], [0.0, 0.05]])
    assert split_model.split(p, 15).split == pytest.approx(plain * 1.05, rel=1e-3)


def test_wordlines_between_the_slow_and_fast_reads():
    p = constant_parameters()
    time = p.wordlines.time
    p.wordlines_slow = split_model.Wordlines(time, np.where(time >= 2 * T_LEAD, VDD, 0.0),
                                             np.tile(np.where(time >= 0.1e-9, VDD, 0.0), (5, 1)))
    at = 1.5 * T_LEAD
    assert p.wordlines_at(15).data_at(at) == pytest.approx(VDD)
    assert p.wordlines_at(0).data_at(at) == pytest.approx(0.0)
    assert p.wordlines_at(5).data_at(at) == pytest.approx(VDD / 3)
    assert p.wordlines_at(15).replica_at(0.05e-9)[0] == pytest.approx(VDD)
    assert p.wordlines_at(0).replica_at(0.05e-9)[0] == pytest.approx(0.0)


def test_effective_capacitance_of_linear_line():
    assert linear_line(C_BL).capacitance(VDD, VDD - 0.2) == pytest.approx(C_BL, rel=1e-9)


def test_charge_curve_must_be_monotonic():
    with pytest.raises(split_model.ModelError):
        split_model.ChargeCurve(np.array([0.0, 0.5, 1.0]), np.array([1.0, 2.0, 0.0]))


# ----------------------------------------------------------------------------
# Worst difference
# ----------------------------------------------------------------------------

def test_worst_error_in_both_orders():
    assert split_model.worst_error([100, 200, 300], [103, 190, 301]) == pytest.approx(10)
    assert split_model.worst_error([300, 200, 100], [301, 190, 103]) == pytest.approx(10)
    assert split_model.worst_error([100, 200], [120, 200]) == pytest.approx(20)
    assert split_model.worst_error([200, 100], [200, 120]) == pytest.approx(20)


def test_worst_error_rejects_missing_values():
    with pytest.raises(split_model.ModelError):
        split_model.worst_error([1, 2], [1])
    with pytest.raises(split_model.ModelError):
        split_model.worst_error([1, float("nan")], [1, 2])


# ----------------------------------------------------------------------------
# Read errors
# ----------------------------------------------------------------------------

def test_column_error_at_one_sigma():
    assert read_errors.column_error(0.01, 0.0, 0.01, 0.0) == pytest.approx(0.31731, abs=1e-5)


def test_column_error_counts_both_sides_of_a_mean():
    # 20 mV split, 10 mV sigma, mean +10 mV: P(x > 20 mV) + P(x < -20 mV)
    expected = 0.5 * math.erfc(1 / math.sqrt(2)) + 0.5 * math.erfc(3 / math.sqrt(2))
    assert read_errors.column_error(0.02, 0.01, 0.01, 0.0) == pytest.approx(expected, rel=1e-9)
    assert read_errors.column_error(0.02, -0.01, 0.01, 0.0) == pytest.approx(expected, rel=1e-9)


def test_cell_sigma_adds_in_quadrature():
    assert read_errors.column_error(0.1, 0.0, 0.03, 0.4) == pytest.approx(
        read_errors.column_error(0.1, 0.0, 0.05, 0.0), rel=1e-9)


def test_die_yield_of_sixteen_columns():
    p = read_errors.column_error(0.03, 0.0, 0.01, 0.0)
    assert read_errors.die_yield(0.03, 0.0, 0.01, 0.0) == pytest.approx((1 - p) ** 16)
    assert read_errors.die_yield(0.03, 0.0, 0.01, 0.0) < 1 - p


def test_negative_split_is_refused():
    with pytest.raises(ValueError):
        read_errors.column_error(-0.01, 0.0, 0.01, 0.0)
    with pytest.raises(ValueError):
        read_errors.die_yield(0.01, 0.0, 0.01, 0.0, timing_sigma=-0.1)


def test_no_timing_spread_keeps_the_column_figures():
    p = read_errors.column_error(0.03, 0.0, 0.01, 0.05)
    assert read_errors.mean_column_error(0.03, 0.0, 0.01, 0.05, 0.0) == pytest.approx(p, rel=1e-12)
    assert read_errors.die_yield(0.03, 0.0, 0.01, 0.05, timing_sigma=0.0) == pytest.approx((1 - p) ** 16)


def test_timing_spread_known_answer():
    # no offset spread: a column fails once its split falls under the 10 mV
    # offset, so the die fails when 1 + eps < 0.5, at eps below -0.5 = -2.5 sigma
    expected = 0.5 * math.erfc(2.5 / math.sqrt(2))
    assert read_errors.mean_column_error(0.02, 0.01, 1e-9, 0.0, 0.2) == pytest.approx(expected, rel=0.05)
    assert 1 - read_errors.die_yield(0.02, 0.01, 1e-9, 0.0, timing_sigma=0.2) == pytest.approx(expected, rel=0.05)


def test_timing_spread_costs_yield():
    flat = read_errors.die_yield(0.05, 0.0, 0.01, 0.05)
    spread = read_errors.die_yield(0.05, 0.0, 0.01, 0.05, timing_sigma=0.2)
    wider = read_errors.die_yield(0.05, 0.0, 0.01, 0.05, timing_sigma=0.3)
    assert wider < spread < flat


def test_charge_curve_reaches_above_its_top():
    line = linear_line(C_BL)
    assert line.voltage_at(-C_BL * 0.03) == pytest.approx(VDD + 0.03, rel=1e-6)
    assert line.voltage_at(C_BL * 0.5) == pytest.approx(VDD - 0.5, rel=1e-6)


# ----------------------------------------------------------------------------
# Precharge release and gate coupling
# ----------------------------------------------------------------------------

def gate_step(charge):
    """Charge pushed onto a line by a gate that is at VDD from the CLK edge."""
    return split_model.Coupling(np.array([0.0, VDD]), np.array([0.0, charge]))


def test_pcb_lift_delays_the_trip():
    p = constant_parameters()
    plain = split_model.split(p, 15).split
    p.wordlines.pcb = np.full_like(p.wordlines.time, VDD)
    lift = 30e-3 * C_RBL
    p.pcb_coupling = gate_step(lift)
    later = lift / (16 * I_REPLICA)
    assert split_model.split(p, 15).split - plain == pytest.approx(I_CELL * later / C_BL, abs=2e-4)


def test_replica_wordline_lift_grows_with_the_cells():
    p = constant_parameters()
    per_cell = 1e-15
    p.rwl_coupling = gate_step(per_cell)
    plain = constant_parameters()
    for code in (7, 15):
        # n cells each lift RBL by per_cell and then pull it at n I_REPLICA
        later = per_cell / I_REPLICA
        moved = split_model.split(p, code).split - split_model.split(plain, code).split
        assert moved == pytest.approx(I_CELL * later / C_BL, abs=2e-4)


def test_wordline_lift_on_the_bitline_comes_off_the_split():
    p = constant_parameters()
    plain = split_model.split(p, 15).split
    p.wl_coupling = gate_step(5e-3 * C_BL)
    assert split_model.split(p, 15).split == pytest.approx(plain - 5e-3, abs=2e-4)


def test_precharge_on_slows_the_replica_bitline():
    p = constant_parameters()
    plain = split_model.split(p, 15).split
    p.wordlines.pcb = np.zeros_like(p.wordlines.time)
    held = 4 * I_REPLICA
    p.precharge = split_model.Precharge(np.array([0.0, VDD]), np.array([0.0, VDD]),
                                        np.array([[held, 0.0], [held, 0.0]]))
    later = C_RBL * (VDD - TRIP) * (1 / (12 * I_REPLICA) - 1 / (16 * I_REPLICA))
    assert split_model.split(p, 15).split - plain == pytest.approx(I_CELL * later / C_BL, abs=2e-4)


def test_replica_line_between_the_ramps_in_log_slope():
    p = constant_parameters()
    p.replica_line_slow = linear_line(2 * C_RBL)
    p.ramp_slopes = (1e8, 1e10)
    capacitance = [p.replica_line_at(slope).capacitance(VDD, VDD - 0.2) for slope in (1e7, 1e8, 1e9, 1e10, 1e11)]
    assert capacitance == pytest.approx([2 * C_RBL, 2 * C_RBL, 1.5 * C_RBL, C_RBL, C_RBL], rel=1e-9)


def test_slow_ramp_curve_is_taken_at_a_slow_code():
    p = constant_parameters()
    plain = [split_model.split(p, code).split for code in (0, 15)]
    p.replica_line_slow = linear_line(1.1 * C_RBL)
    p.ramp_slopes = (1e6, 1e7)
    # Every code falls faster than both ramps, so the fast curve is kept.
    assert [split_model.split(p, code).split for code in (0, 15)] == pytest.approx(plain, rel=1e-9)
    p.ramp_slopes = (1e12, 1e13)
    slow = split_model.split(p, 0)
    assert slow.t_trip > split_model.split(constant_parameters(), 0).t_trip * 1.09


# ----------------------------------------------------------------------------
# Bench inputs
# ----------------------------------------------------------------------------

def test_grid_of_wrong_size_fails(tmp_path):
    path = tmp_path / "cell_iv.txt"
    path.write_text(" v-sweep i(vbl)\n" + "".join(" %g 1e-6\n" % (0.025 * k) for k in range(61)))
    with pytest.raises(model_split.BenchError):
        model_split.read_grid_table(path, "i(vbl)", 1.5)


def test_environment_must_be_set(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(model_split.BenchError):
        model_split.environment()


def line_grid(top, step=0.025):
    return np.round(np.arange(0, top + step / 2, step), 6)


def test_flipped_points_are_filled(tmp_path):
    grid = line_grid(1.5)
    levels = model_split.wordline_grid(1.5)
    lines = []
    for level in levels:
        lines.append(" v-sweep i(vbl) v(q)")
        for k, bitline in enumerate(grid):
            flipped = k == 36 and level == levels[-1]
            lines.append(" %g %g %g" % (bitline, 0 if flipped else -1e-6 * bitline, 1.5 if flipped else 0.0))
    path = tmp_path / "cell_iv.txt"
    path.write_text("\n".join(lines) + "\n")
    _, _, table = model_split.read_grid_table(path, "i(vbl)", 1.5, state="v(q)")
    assert table[36, -1] == pytest.approx(-1e-6 * grid[36])


def test_many_flipped_points_fail(tmp_path):
    grid = line_grid(1.5)
    lines = []
    for level in model_split.wordline_grid(1.5):
        lines.append(" v-sweep i(vbl) v(q)")
        lines += [" %g 0 1.5" % bitline for bitline in grid]
    path = tmp_path / "cell_iv.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(model_split.BenchError):
        model_split.read_grid_table(path, "i(vbl)", 1.5, state="v(q)")


# ----------------------------------------------------------------------------
# Sag of the high bitline
# ----------------------------------------------------------------------------

def test_high_line_sag_comes_off_the_split():
    p = constant_parameters()
    plain = split_model.split(p, 15)
    time = np.array([0.0, plain.t_sae, 20e-9])
    p.high_line = split_model.HighLine(time, np.array([0.0, 0.02, 0.02]))
    assert split_model.split(p, 15).split == pytest.approx(plain.split - 0.02, abs=1e-4)


def test_high_line_table_known_answer():
    shift = model_split.HIGH_LINE_SHIFT_NS * 1e-9
    time = np.linspace(0, 6e-9, 6001)
    wordline = np.interp(time, [0, shift + 1e-9, shift + 1.1e-9, 6e-9], [0, 0, VDD, VDD])
    # BLB sits 20 mV over VDD, then falls 10 mV/ns once the wordline is up
    start = shift + 1e-9 + 0.01e-9
    high = np.where(time < start, VDD + 0.02, VDD + 0.02 - 1e7 * (time - start))
    waves = {"time": time, "v(wl0)": wordline, "v(blb)": high}
    table = model_split.high_line_table(waves, VDD)
    assert table.at(0.5e-9) == pytest.approx(0.0, abs=1e-6)
    assert table.at(3e-9) == pytest.approx(0.0199, abs=2e-4)


def test_high_line_table_without_wordline_fails():
    time = np.linspace(0, 6e-9, 601)
    waves = {"time": time, "v(wl0)": np.zeros_like(time), "v(blb)": np.full_like(time, VDD)}
    with pytest.raises(model_split.BenchError):
        model_split.high_line_table(waves, VDD)


# ----------------------------------------------------------------------------
# Read bitlines from their own block run
# ----------------------------------------------------------------------------

def linear_read_lines(p):
    """BL falling at I_CELL / C_BL once the data wordline is up, BLB held."""
    time = np.linspace(0, 20e-9, 20001)
    rise = p.wordlines.rise(p.wordlines.data, VDD / 2)
    low = VDD - I_CELL / C_BL * np.clip(time - T_LEAD, 0, None)
    return split_model.ReadLines(time, low, np.full_like(time, VDD), rise)


def test_read_lines_give_the_integrated_split():
    p = constant_parameters()
    plain = split_model.split(p, 15)
    p.read_lines = linear_read_lines(p)
    result = split_model.split(p, 15)
    assert result.split == pytest.approx(plain.split, abs=2e-3)
    assert result.t_sae == pytest.approx(plain.t_sae, abs=1e-13)


def test_read_lines_follow_the_code_wordline_edge():
    # The block run's wordline and fall both come 0.1 ns later than the
    # code's; read 0.1 ns further on, the split is unchanged, where reading
    # at t_SAE itself would lose 0.5 mV/ps x 100 ps = 50 mV
    p = constant_parameters()
    lines = linear_read_lines(p)
    plain = split_model.split(p, 15)
    p.read_lines = split_model.ReadLines(lines.time, np.interp(lines.time - 0.1e-9, lines.time, lines.low),
                                         lines.high, lines.rise + 0.1e-9)
    assert split_model.split(p, 15).split == pytest.approx(plain.split, abs=2e-3)


def test_weak_cell_reads_the_same_fall_slower():
    p = constant_parameters()
    p.read_lines = linear_read_lines(p)
    p.cell_strength = 0.5
    assert split_model.split(p, 15).split == pytest.approx(0.5 * expected_split(15), rel=5e-3, abs=1e-3)


def test_weak_cell_scales_the_integrated_current_too():
    p = constant_parameters()
    p.cell_strength = 0.5
    assert split_model.split(p, 15).split == pytest.approx(0.5 * expected_split(15), rel=5e-3, abs=1e-3)


def test_read_lines_table_known_answer():
    shift = model_split.HIGH_LINE_SHIFT_NS * 1e-9
    time = np.linspace(0, 6e-9, 6001)
    wordline = np.interp(time, [0, shift + 1e-9, shift + 1.1e-9, 6e-9], [0, 0, VDD, VDD])
    low = np.interp(time, [0, shift + 1e-9, 6e-9], [VDD, VDD, 0.5])
    waves = {"time": time, "v(wl0)": wordline, "v(bl)": low, "v(blb)": np.full_like(time, VDD)}
    lines = model_split.read_lines_table(waves, VDD)
    assert lines.rise == pytest.approx(1.05e-9, abs=2e-12)
    assert lines.time[0] == pytest.approx(0.0, abs=1e-12)
    assert lines.split_at(1e-9) == pytest.approx(0.0, abs=1e-6)
    assert lines.split_at(3e-9) == pytest.approx((VDD - 0.5) * 2e-9 / (5e-9 - shift), rel=1e-3)


def test_read_lines_table_without_wordline_fails():
    time = np.linspace(0, 6e-9, 601)
    waves = {"time": time, "v(wl0)": np.zeros_like(time), "v(bl)": np.full_like(time, VDD),
             "v(blb)": np.full_like(time, VDD)}
    with pytest.raises(model_split.BenchError):
        model_split.read_lines_table(waves, VDD)


# ----------------------------------------------------------------------------
# Gate coupling tables and the reference read's clock
# ----------------------------------------------------------------------------

def write_coupling(folder, levels, c_pcb=2e-15, c_rwl=0.2e-15, c_wl=0.3e-15):
    lines = []
    for _ in levels:
        lines += [" frequency c_pcb c_rwl c_wl", " 1e6 %g %g %g" % (c_pcb, c_rwl, c_wl)]
    (folder / "coupling.txt").write_text("\n".join(lines) + "\n")
    lines = []
    for _ in levels:
        lines.append(" v-sweep i(vline)")
        lines += [" %g %g" % (v, 1e-4 * (VDD - v)) for v in line_grid(VDD + 0.1)]
    (folder / "precharge.txt").write_text("\n".join(lines) + "\n")


def test_coupling_charge_is_capacitance_times_level(tmp_path):
    levels = model_split.gate_grid(VDD)
    write_coupling(tmp_path, levels)
    (pcb, rwl, wl), precharge = model_split.coupling_tables(tmp_path, VDD)
    assert pcb.at(VDD) == pytest.approx(2e-15 * VDD, rel=1e-9)
    assert rwl.at(VDD / 2) == pytest.approx(0.2e-15 * VDD / 2, rel=1e-9)
    assert wl.at(0.0) == 0.0
    assert precharge.current.shape == (line_grid(VDD + 0.1).size, levels.size)


def test_negative_coupling_fails(tmp_path):
    write_coupling(tmp_path, model_split.gate_grid(VDD), c_rwl=-1e-16)
    with pytest.raises(model_split.BenchError):
        model_split.coupling_tables(tmp_path, VDD)


def test_coupling_file_short_fails(tmp_path):
    write_coupling(tmp_path, model_split.gate_grid(VDD)[:-1])
    with pytest.raises(model_split.BenchError):
        model_split.coupling_tables(tmp_path, VDD)


def test_reference_clock_waits_past_the_model_sae():
    results = [split_model.Result(code, 0.1, t_sae, 0.0, 1e9) for code, t_sae in ((0, 8e-9), (15, 3e-9))]
    highs = model_split.reference_highs(results)
    assert highs == pytest.approx([1.2 * 8 + 0.4, 1.2 * 3 + 0.4])
    edges, kept, stop = model_split.reference_clock(highs)
    assert edges[1] - edges[0] == pytest.approx(highs[0] + model_split.REFERENCE_LOW_NS)
    assert stop == pytest.approx(edges[1] + highs[1] + model_split.REFERENCE_LOW_NS)


def test_wordlines_are_held_to_the_detector_stop():
    highs = [model_split.WORDLINE_HIGH_NS] * 2
    edges, _, stop = model_split.reference_clock(highs, model_split.WORDLINE_START_NS)
    time = np.linspace(0, stop * 1e-9, 20001)
    clock = np.zeros_like(time)
    line = np.zeros_like(time)
    for edge in edges:
        clock[(time >= edge * 1e-9) & (time < (edge + highs[0]) * 1e-9)] = VDD
        line[(time >= (edge + 0.5) * 1e-9) & (time < (edge + highs[0]) * 1e-9)] = VDD
    waves = {"time": time, "v(clk)": clock, "v(xdut.wl0)": line, "v(xdut.pcb)": clock}
    waves.update({"v(xdut.xrep.rwl%d)" % k: line for k in range(5)})
    slow, fast = model_split.wordline_edges(waves, VDD)
    for read in (slow, fast):
        assert read.time[-1] > model_split.DETECTOR_STOP_NS * 1e-9
        assert read.data_at(model_split.DETECTOR_STOP_NS * 1e-9) == pytest.approx(VDD)
        assert read.pcb_at(model_split.DETECTOR_STOP_NS * 1e-9, VDD) == pytest.approx(VDD)


# ----------------------------------------------------------------------------
# Block decks
# ----------------------------------------------------------------------------

DECK = """probe deck
.include $SIGNOFF_HEADER
.include shared.inc
.include run_data.inc
.param ramp = 2n
v1 a 0 pwl(0 {vdd} 1n {vdd} {1n + ramp} 0)
.end
"""


def deck_folders(tmp_path, monkeypatch):
    decks, run = tmp_path / "decks", tmp_path / "run"
    decks.mkdir()
    run.mkdir()
    (decks / "probe.sp").write_text(DECK)
    (decks / "shared.inc").write_text("* shared\n")
    (run / "run_data.inc").write_text("* data\n")
    (tmp_path / "header.spice").write_text("* header\n")
    monkeypatch.setattr(model_split, "DECKS", decks)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    return decks, run


def test_render_fills_includes_and_appends_parameters(tmp_path, monkeypatch):
    decks, run = deck_folders(tmp_path, monkeypatch)
    text = model_split.render("probe", run, {"vdd": 1.5, "ramp": "20n"})
    lines = text.splitlines()
    assert lines[0] == "probe deck"
    assert ".include %s" % (tmp_path / "header.spice") in lines
    assert ".include %s" % (decks / "shared.inc").resolve() in lines
    assert ".include run_data.inc" in lines
    # ngspice keeps the last value given, so the run's lines follow the deck's
    assert lines.index(".param ramp = 20n") > lines.index(".param ramp = 2n")
    assert lines.index(".param vdd = 1.5") < lines.index(".end")


def test_render_refuses_an_unknown_parameter(tmp_path, monkeypatch):
    _, run = deck_folders(tmp_path, monkeypatch)
    with pytest.raises(model_split.BenchError):
        model_split.render("probe", run, {"slope": 1})


def test_render_refuses_a_missing_include(tmp_path, monkeypatch):
    _, run = deck_folders(tmp_path, monkeypatch)
    (run / "run_data.inc").unlink()
    with pytest.raises(model_split.BenchError):
        model_split.render("probe", run, {})
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(model_split.BenchError):
        model_split.render("probe", run, {})


def test_every_block_deck_declares_its_run_parameters(tmp_path, monkeypatch):
    library = tmp_path / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    library.parent.mkdir(parents=True)
    for path in (library, tmp_path / "header.spice", tmp_path / "cells.spice"):
        path.write_text("* stand-in\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    for name in ("macro.spice", "grids.inc", "reference_sources.inc", "wordline_sources.inc",
                 "high_line_wordline.inc"):
        (tmp_path / name).write_text("* data\n")
    runs = {
        "replica_iv": {}, "coupling": {}, "precharge": {}, "trip": {},
        "detector": {"trim_code": 7, "sae_wire": "121f", "t_stop": "11n"},
        "sense": {"trim_code": 0, "c_bl": "107f", "sae_wire": "121f", "t_stop": "11n"},
        "charge": {"ramp_start": "1n", "ramp": "2n"},
        "wordline": {"t_stop": "14n"}, "high_line": {"shift": "2n", "t_stop": "13n"},
        "reference": {"t_stop": "100n"},
    }
    for deck, parameters in runs.items():
        text = model_split.render(deck, tmp_path, dict(parameters, vdd=1.5))
        assert "wrdata %s.txt" % deck in text
