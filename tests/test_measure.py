# Bench measurement tests

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

VDD = 1.8
CASES = Path(__file__).parent / "cases"


def pulse_train(starts, width, stop, step=10e-12, high=VDD):
    time = np.arange(0, stop, step)
    wave = np.zeros_like(time)
    for start in starts:
        wave[(time >= start) & (time < start + width)] = high
    return time, wave


# wrdata tables

def test_table_reads_names_and_columns():
    table = measure.read_table(CASES / "wrdata_good.txt")
    assert list(table) == ["time", "v(bl)", "v(valid)"]
    assert table["v(bl)"][2] == pytest.approx(1.70)


def test_table_missing_file_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / "no_such_table.txt")


def test_table_garbled_line_fails():
    with pytest.raises(measure.MeasureError, match="not numeric"):
        measure.read_table(CASES / "wrdata_garbled.txt")


def test_table_short_row_fails():
    with pytest.raises(measure.MeasureError, match="values for"):
        measure.read_table(CASES / "wrdata_short_row.txt")


def test_missing_column_fails():
    table = measure.read_table(CASES / "wrdata_good.txt")
    with pytest.raises(measure.MeasureError):
        measure.column(table, "v(top)")


# edges

def test_crossings_tell_rising_from_falling():
    time, wave = pulse_train([1e-9], 2e-9, 5e-9)
    assert measure.crossings(time, wave, VDD / 2, True) == pytest.approx([1e-9], abs=20e-12)
    assert measure.crossings(time, wave, VDD / 2, False) == pytest.approx([3e-9], abs=20e-12)


def test_sample_outside_run_fails():
    with pytest.raises(measure.MeasureError):
        measure.sample([0, 1e-9], [0, 1], 2e-9)


# conversions

def test_conversions_read_codes_lsb_first():
    time, valid = pulse_train([10e-9, 50e-9], 5e-9, 80e-9)
    bit0 = np.where(time < 40e-9, VDD, 0.0)
    bit1 = np.zeros_like(time)
    bit2 = np.where(time >= 40e-9, VDD, 0.0)
    _, codes = measure.conversions(time, valid, [bit0, bit1, bit2], VDD)
    assert codes == [1, 4]


def test_conversion_with_bit_between_levels_fails():
    time, valid = pulse_train([10e-9], 5e-9, 40e-9)
    with pytest.raises(measure.MeasureError, match="between levels"):
        measure.conversions(time, valid, [np.full_like(time, VDD / 2)], VDD)


def test_count_error_known_answer():
    assert measure.count_error([0, 1, 2, 4], [0, 1, 2, 3]) == 1
    expected = np.arange(17)
    assert measure.count_error(2 * expected, expected) == 16


def test_count_error_takes_the_worst_in_either_order():
    assert measure.count_error([1, 0], [0, 2]) == 2
    assert measure.count_error([0, 1], [2, 0]) == 2


def test_count_error_needs_every_conversion():
    with pytest.raises(measure.MeasureError):
        measure.count_error([1, 2], [1, 2, 3])
    with pytest.raises(measure.MeasureError):
        measure.count_error([], [])


def test_nonmonotonic_counts_pairs():
    assert measure.nonmonotonic([0, 1, 2, 3], [0, 1, 2, 3]) == 0
    assert measure.nonmonotonic([0, 2, 1, 3], [0, 1, 2, 3]) == 1
    assert measure.nonmonotonic([3, 2, 1, 0], [0, 1, 2, 3]) == 6
    # equal true counts with different codes are errors, not order faults
    assert measure.nonmonotonic([5, 6], [5, 5]) == 0


def test_flipped_cells():
    levels = [0.05, 1.75, 0.1, 1.7]
    assert measure.flipped_cells(levels, [1, 0, 1, 0], VDD) == 0
    assert measure.flipped_cells(levels, [0, 1, 1, 0], VDD) == 2
    assert measure.flipped_cells([0.9], [1], VDD) == 1
    with pytest.raises(measure.MeasureError):
        measure.flipped_cells(levels, [1, 0], VDD)
    with pytest.raises(measure.MeasureError):
        measure.flipped_cells([float("nan")], [1], VDD)


def test_decision_margin_in_counts():
    time, strobe = pulse_train([5e-9, 10e-9], 2e-9, 15e-9)
    top = np.full_like(time, 1.5)
    bitline = np.where(time < 8e-9, 1.53, 1.49)
    assert measure.decision_margin(time, strobe, top, bitline, 0.03, VDD) == pytest.approx(1 / 3, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.decision_margin(time, np.zeros_like(time), top, bitline, 0.03, VDD)
    with pytest.raises(measure.MeasureError):
        measure.decision_margin(time, strobe, top, bitline, -0.03, VDD)


# loop-gain read margin

def inverter(vin, threshold, low=0.0):
    return np.where(vin < threshold, VDD, low)


VIN = np.linspace(0, VDD, 3601)


def test_noise_margin_of_ideal_inverters():
    left, right = inverter(VIN, 0.6), inverter(VIN, 1.0)
    assert measure.noise_margin(VIN, left, right) == pytest.approx(1.0, abs=2e-3)
    assert measure.noise_margin(VIN, right, left) == pytest.approx(0.6, abs=2e-3)


def test_cell_margin_is_the_weaker_state_in_either_order():
    left, right = inverter(VIN, 0.6), inverter(VIN, 1.0)
    assert measure.cell_margin(VIN, left, right) == pytest.approx(0.6, abs=2e-3)
    assert measure.cell_margin(VIN, right, left) == pytest.approx(0.6, abs=2e-3)


def test_state_margins_keep_their_order():
    left, right = inverter(VIN, 0.6), inverter(VIN, 1.0)
    assert measure.state_margins(VIN, left, right) == pytest.approx((1.0, 0.6), abs=2e-3)
    assert measure.state_margins(VIN, right, left) == pytest.approx((0.6, 1.0), abs=2e-3)


def test_read_disturb_lowers_the_margin():
    left, right = inverter(VIN, 0.6, low=0.3), inverter(VIN, 1.0)
    assert measure.noise_margin(VIN, left, right) == pytest.approx(0.7, abs=2e-3)


def test_state_that_cannot_hold_is_negative():
    left = np.full_like(VIN, 1.2)
    right = inverter(VIN, 1.0)
    assert measure.noise_margin(VIN, left, right) < 0


def test_noise_margin_rejects_bad_curves():
    with pytest.raises(measure.MeasureError):
        measure.noise_margin(VIN[:5], VIN[:5], VIN[:5])
    broken = inverter(VIN, 0.9)
    broken[10] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.noise_margin(VIN, broken, inverter(VIN, 0.9))


# statistics

def test_mean_minus_four_sigma():
    values = [1.0, 2.0, 3.0]
    assert measure.mean_minus_sigma(values) == pytest.approx(2.0 - 4.0)
    with pytest.raises(measure.MeasureError):
        measure.mean_minus_sigma([1.0])
    with pytest.raises(measure.MeasureError):
        measure.mean_minus_sigma([1.0, float("nan")])


def test_anderson_darling_known_value():
    # worked by hand from the A2 sum for -1, 0, 1 with the sample standard deviation
    assert measure.anderson_darling([-1.0, 0.0, 1.0]) == pytest.approx(0.28423, abs=5e-5)
    assert measure.anderson_darling([1.0, -1.0, 0.0]) == pytest.approx(0.28423, abs=5e-5)


def test_anderson_darling_tells_normal_from_skewed():
    generator = np.random.default_rng(7)
    normal = generator.normal(100, 5, 300)
    skewed = generator.exponential(5, 300)
    assert measure.anderson_darling(normal) < 1.035
    assert measure.anderson_darling(skewed) > 1.035
    assert measure.anderson_darling(3 * normal + 9) == pytest.approx(measure.anderson_darling(normal))


def test_anderson_darling_rejects_constant_data():
    with pytest.raises(measure.MeasureError):
        measure.anderson_darling([2.0] * 10)


# Bitline level against the DAC span

def level_case(levels, low=1.4):
    """Held bitline levels, one frame each, with the strobe 5 ns into every frame."""
    time = np.arange(0, 40e-9 * len(levels), 10e-12)
    frames = [40e-9 * index for index in range(len(levels))]
    bitline = np.full_like(time, VDD)
    for start, level in zip(frames, levels):
        bitline[(time >= start + 2e-9) & (time < start + 40e-9)] = level
    return time, frames, bitline, np.full_like(time, low), [start + 5e-9 for start in frames]


def test_level_error_reads_counts_of_the_span():
    # span 0.4 V over 16 rows, 25 mV a count: 4.5 counts down where 4 are true, 7.75 where 8 are
    time, frames, bitline, reference, strobes = level_case([VDD - 0.1125, VDD - 0.19375])
    errors = measure.level_error(time, strobes, bitline, reference, frames, [4, 8], 16, VDD)
    assert errors == pytest.approx([0.5, -0.25], abs=1e-3)


def test_level_error_scales_with_the_range():
    time, frames, bitline, reference, strobes = level_case([VDD - 0.1125])
    assert measure.level_error(time, strobes, bitline, reference, frames, [2], 8, VDD) == pytest.approx([0.25], abs=1e-3)


def test_level_error_needs_a_strobe_and_a_count_per_frame():
    time, frames, bitline, reference, strobes = level_case([VDD - 0.1, VDD - 0.2])
    with pytest.raises(measure.MeasureError):
        measure.level_error(time, strobes, bitline, reference, frames, [4], 16, VDD)
    with pytest.raises(measure.MeasureError):
        measure.level_error(time, strobes[:1], bitline, reference, frames, [4, 8], 16, VDD)


# SAR register capture

DELAYS = [20e-12 + 60e-12 * k for k in range(6)]


def test_capture_slack_is_the_last_probe_of_the_unbroken_run():
    # trial 2 changes the flops; probes 0 to 3 take it, probe 4 misses, probe 5 takes it by chance
    decisions = [0, 1, 1, 0, 0]
    probes = [[0] * 6, [1, 1, 1, 1, 0, 1], [1] * 6, [0] * 6, [0] * 6]
    assert measure.capture_slack(decisions, probes, DELAYS) == pytest.approx(DELAYS[3])


def test_capture_slack_takes_the_worst_trial_in_either_order():
    early = [[1, 1, 0, 0, 0, 0], [0] * 6]
    late = [[1] * 6, [0, 0, 0, 0, 1, 1]]
    assert measure.capture_slack([1, 0], early, DELAYS) == pytest.approx(DELAYS[1])
    assert measure.capture_slack([1, 0], late, DELAYS) == pytest.approx(DELAYS[3])
    assert measure.capture_slack([1, 0], [late[0], early[1]], DELAYS) == pytest.approx(DELAYS[5])
    assert measure.capture_slack([1, 0], [early[0], late[1]], DELAYS) == pytest.approx(DELAYS[1])


def test_capture_slack_goes_negative_when_no_probe_takes_it():
    assert measure.capture_slack([1], [[0] * 6], DELAYS) < 0


def test_capture_slack_fails_without_a_changing_trial_or_with_short_input():
    with pytest.raises(measure.MeasureError, match="never timed"):
        measure.capture_slack([0, 0], [[0] * 6, [0] * 6], DELAYS)
    with pytest.raises(measure.MeasureError):
        measure.capture_slack([1, 0], [[1] * 6], DELAYS)
    with pytest.raises(measure.MeasureError):
        measure.capture_slack([1], [[1] * 5], DELAYS)


def test_levels_between_the_rails_fail():
    time = np.arange(0, 10e-9, 10e-12)
    wave = np.where(time > 5e-9, VDD, 0.0)
    assert measure.levels_before(time, wave, [4e-9, 8e-9], VDD) == [0, 1]
    with pytest.raises(measure.MeasureError):
        measure.levels_before(time, np.full_like(time, VDD / 2), [4e-9], VDD)


def test_settled_levels_mark_a_level_between_the_rails():
    time = np.arange(0, 10e-9, 10e-12)
    wave = np.where(time > 5e-9, VDD, 0.0)
    assert measure.settled_levels(time, wave, [4e-9, 8e-9], VDD) == [0, 1]
    assert measure.settled_levels(time, np.full_like(time, VDD / 2), [4e-9], VDD) == [-1]


def test_capture_slack_stops_at_a_metastable_probe():
    # probe 3 is still between the rails at the read, so the run ends at probe 2 in either order
    rising = [[1, 1, 1, -1, 1, 1], [0] * 6]
    falling = [[1] * 6, [0, 0, 0, -1, 0, 0]]
    assert measure.capture_slack([1, 0], rising, DELAYS) == pytest.approx(DELAYS[2])
    assert measure.capture_slack([1, 0], falling, DELAYS) == pytest.approx(DELAYS[2])
