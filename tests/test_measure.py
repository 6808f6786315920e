# ==============================================================================
# test_measure.py   known-answer tests of the bench measurements
# ==============================================================================

import pytest

from barsync import measure, waves

TB = 10e-6


# ---------------------------------------------------------------- clock
def test_mean_period_known_answer():
    rises = [1e-6 + index * 10.1e-6 for index in range(12)]
    assert measure.mean_period(rises, 0, 1) == pytest.approx(10.1e-6)


def test_mean_period_uses_window_only():
    rises = [index * 5e-6 for index in range(10)] + [50e-6 + index * 10e-6 for index in range(10)]
    assert measure.mean_period(rises, 49e-6, 1) == pytest.approx(10e-6)


def test_mean_period_needs_edges():
    with pytest.raises(measure.MeasureError):
        measure.mean_period([0, 10e-6, 20e-6], 0, 1)


def test_period_error_both_sides():
    assert measure.period_error_pct(10.15e-6, TB) == pytest.approx(1.5)
    assert measure.period_error_pct(9.85e-6, TB) == pytest.approx(1.5)
    assert measure.period_error_pct(20e-6, TB) == pytest.approx(100)


# ---------------------------------------------------------------- trim
def test_trim_code_lsb_first():
    assert measure.trim_code([1.2, 1.2, 0, 0, 0, 0], 1.2) == 3
    assert measure.trim_code([0, 0, 0, 0, 1.2, 1.2], 1.2) == 48


def test_trim_code_rejects_mid_level_and_length():
    with pytest.raises(measure.MeasureError):
        measure.trim_code([1.2, 0.6, 0, 0, 0, 0], 1.2)
    with pytest.raises(measure.MeasureError):
        measure.trim_code([1.2, 0, 0, 0, 0], 1.2)


def test_code_margin_both_ends():
    assert measure.code_margin(5) == 5
    assert measure.code_margin(60) == 3
    with pytest.raises(measure.MeasureError):
        measure.code_margin(64)


# ---------------------------------------------------------------- data
def ideal_clock(count, start=0.0, delay=1.6e-6, period=TB):
    return [start + delay + period / 2 + index * period for index in range(count)]


def test_bit_errors_clean_packet():
    bits = [1, 0, 1, 1, 0, 0, 0, 1]
    rises = ideal_clock(len(bits))
    assert measure.bit_errors(bits, 0, TB, 1.6e-6, rises, bits) == []


def test_bit_errors_missing_extra_and_wrong():
    bits = [1, 0, 1, 1, 0, 0, 0, 1]
    rises = ideal_clock(len(bits))

    missing = rises[:3] + rises[4:]
    assert measure.bit_errors(bits, 0, TB, 1.6e-6, missing, bits[:3] + bits[4:]) == [3]

    extra = sorted(rises + [rises[5] + 3e-6])
    samples = bits[:6] + [0] + bits[6:]
    assert measure.bit_errors(bits, 0, TB, 1.6e-6, extra, samples) == [5]

    wrong = list(bits)
    wrong[2] = 0
    assert measure.bit_errors(bits, 0, TB, 1.6e-6, rises, wrong) == [2]


def test_bit_errors_slow_clock_loses_last_bit_of_run():
    bits = [1] + [0] * 8 + [1]
    rises = ideal_clock(1) + ideal_clock(8, start=TB, period=1.08 * TB) + ideal_clock(1, start=9 * TB)
    samples = [1] + [0] * 8 + [1]
    assert measure.bit_errors(bits, 0, TB, 1.6e-6, rises, samples) != []


def test_bit_errors_rejects_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.bit_errors([1, 0], 0, TB, 0, [5e-6, 15e-6], [1])
    with pytest.raises(measure.MeasureError):
        measure.bit_errors([1, 0], 0, TB, 0, [15e-6, 5e-6], [1, 0])


# ---------------------------------------------------------------- first edge
def test_first_edge_known_answer():
    releases = [0.0, 100e-6]
    rises = [5e-6, 15e-6, 105.5e-6]
    errors = measure.first_edge_errors_pct(releases, [], rises, TB)
    assert errors == pytest.approx([0.0, 5.0])


def test_first_edge_missing_edge_counts_full():
    errors = measure.first_edge_errors_pct([0.0], [3e-6], [5e-6], TB)
    assert errors == [100.0]


def test_worst_picks_largest_in_either_order():
    assert measure.worst([1.0, 3.0], "x") == 3.0
    assert measure.worst([3.0, 1.0], "x") == 3.0
    with pytest.raises(measure.MeasureError):
        measure.worst([], "x")


# ---------------------------------------------------------------- waves
def test_crossings_direction_and_interpolation():
    time = [0, 1, 2, 3, 4]
    values = [0, 1, 0, 1, 0]
    assert waves.crossings(time, values, 0.5) == pytest.approx([0.5, 2.5])
    assert waves.crossings(time, values, 0.5, rising=False) == pytest.approx([1.5, 3.5])


def test_average_of_ramp():
    time = [0, 1, 2]
    values = [0, 1, 2]
    assert waves.average(time, values, 0, 2) == pytest.approx(1.0)
    assert waves.average(time, values, 0.5, 1.5) == pytest.approx(1.0)


def test_read_wrdata_rejects_bad_files(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(tmp_path / "absent.dat")

    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(a)\n0 1\n1e-9 x\n")
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(garbled)

    short = tmp_path / "short.dat"
    short.write_text("time v(a)\n0 1\n1e-9\n")
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(short)

    good = tmp_path / "good.dat"
    good.write_text("time a\n0 1\n1e-9 2\n")
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(good, needed=("time", "b"))
    assert waves.read_wrdata(good)["a"] == [1.0, 2.0]


# ---------------------------------------------------------------- flip-flop
def test_wrong_samples_counts_each_miss():
    assert measure.wrong_samples([0, 1, 1, 0], [0, 1, 1, 0]) == 0
    assert measure.wrong_samples([0, 1, 1, 0], [1, 1, None, 0]) == 2


def test_wrong_samples_needs_one_sample_each_edge():
    with pytest.raises(measure.MeasureError):
        measure.wrong_samples([0, 1], [0])
    with pytest.raises(measure.MeasureError):
        measure.wrong_samples([], [])


def test_stray_changes_known_answer():
    rises = [10e-6, 20e-6, 30e-6]
    # one change just after each of two edges, one with clk low, one glitch pair
    changes = [10.005e-6, 15e-6, 20.001e-6, 20.010e-6, 30.002e-6]
    assert measure.stray_changes(rises, changes, 20e-9, 10e-9) == 2


def test_stray_changes_lead_admits_early_change_only():
    rises = [10e-6]
    assert measure.stray_changes(rises, [10e-6 - 5e-9], 20e-9, 10e-9) == 0
    assert measure.stray_changes(rises, [10e-6 - 15e-9], 20e-9, 10e-9) == 1
    assert measure.stray_changes(rises, [10e-6 + 25e-9], 20e-9, 10e-9) == 1


def test_stray_changes_rejects_unordered_input():
    with pytest.raises(measure.MeasureError):
        measure.stray_changes([20e-6, 10e-6], [], 20e-9)
    with pytest.raises(measure.MeasureError):
        measure.stray_changes([10e-6], [12e-6, 11e-6], 20e-9)
    with pytest.raises(measure.MeasureError):
        measure.stray_changes([10e-6], [], -1e-9)


# ---------------------------------------------------------------- edges
def test_transition_times_known_answer():
    # a 10 ns rise and a 30 ns fall, linear, from rail to rail
    time = [0, 100e-9, 110e-9, 300e-9, 330e-9, 400e-9]
    values = [0, 0, 1.2, 1.2, 0, 0]
    found = sorted(measure.transition_times(time, values, 1.2))
    assert found == [pytest.approx(8e-9), pytest.approx(24e-9)]


def test_transition_times_rejects_runt():
    time = [0, 100e-9, 110e-9, 120e-9, 400e-9]
    values = [0, 0, 0.8, 0, 0]
    with pytest.raises(measure.MeasureError):
        measure.transition_times(time, values, 1.2)


def test_transition_times_needs_an_edge():
    with pytest.raises(measure.MeasureError):
        measure.transition_times([0, 1e-6], [0, 0], 1.2)
