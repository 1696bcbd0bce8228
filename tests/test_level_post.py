# Bitline level post-processing tests

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import level_post  # noqa: E402
import measure  # noqa: E402

VDD = 1.8
STEP = 35e-9
NAMES = ["time", "v(bl)", "v(blr)", "v(vfull)", "v(vwl)", "v(cmp_clk)", "v(read_hi)", "v(read_lo)"]


def run_table(errors, spans, full_offset=0.0, frames=None, step=50e-12):
    """A level run with one frame every 35 ns: the pulse from 20 ns, the strobe at 32 ns, and the
    bitline set so that it reads count plus error against the replica."""
    frames = level_post.FRAMES if frames is None else frames
    counts = level_post.COUNTS
    time = np.arange(0, 10e-9 + len(frames) * STEP, step)
    table = {name: np.zeros_like(time) for name in NAMES}
    table["time"] = time
    for name in ("v(bl)", "v(blr)", "v(vfull)"):
        table[name][:] = VDD
    table["v(vwl)"][:] = 0.66
    for index, rows in enumerate(frames):
        start = 10e-9 + index * STEP
        pulse = (time >= start + 20e-9) & (time < start + 20e-9 + 5e-9 * 16 / rows)
        table["v(read_lo)"][pulse] = VDD
        if rows == 16:
            table["v(read_hi)"][pulse] = VDD
        table["v(cmp_clk)"][(time >= start + 32e-9) & (time < start + 34e-9)] = VDD
        held = (time >= start + 31e-9) & (time < start + 34e-9)
        span = spans[rows]
        table["v(blr)"][held] = VDD - span
        table["v(vfull)"][held] = VDD - span - full_offset
        table["v(bl)"][held] = VDD - (counts[index] + errors[index]) / rows * span
    return table


def write_table(path, table):
    with open(path, "w") as stream:
        stream.write(" ".join(table) + "\n")
        for row in zip(*table.values()):
            stream.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# level error of one sample

def test_level_error_reads_counts_of_the_span():
    # 0.2 V of a 0.4 V span is count 8 of 16; 10 mV lower reads 0.4 count high
    errors = level_post.level_errors([1.6, 1.59, 1.61], [1.4] * 3, VDD, [16] * 3, [8] * 3)
    assert errors == pytest.approx([0.0, 0.4, -0.4])


def test_level_error_scales_with_the_range():
    assert level_post.level_errors([1.59], [1.4], VDD, [8], [4])[0] == pytest.approx(0.2)


def test_level_error_needs_a_reference_below_vdd():
    with pytest.raises(measure.MeasureError, match="not below vdd"):
        level_post.level_errors([1.6], [1.81], VDD, [16], [8])


def test_worst_keeps_the_sign_in_either_order():
    assert level_post.worst([0.1, -0.3]) == pytest.approx(-0.3)
    assert level_post.worst([-0.3, 0.1]) == pytest.approx(-0.3)
    assert level_post.worst([0.2, -0.1]) == pytest.approx(0.2)
    with pytest.raises(measure.MeasureError):
        level_post.worst([])


# frames

def test_ranges_follow_the_pulse_width():
    table = run_table([0.0] * 19, {16: 0.4, 8: 0.4})
    strobes = level_post.strobe_times(table["time"], table["v(cmp_clk)"], VDD)
    assert strobes[0] == pytest.approx(10e-9 + 32e-9 - 20e-12, abs=30e-12)
    ranges = level_post.frame_ranges(table["time"], table["v(read_lo)"], table["v(read_hi)"], strobes, VDD)
    assert ranges == level_post.FRAMES


def test_a_pulse_of_the_wrong_width_fails():
    table = run_table([0.0] * 19, {16: 0.4, 8: 0.4})
    time = table["time"]
    table["v(read_lo)"][(time >= 10e-9 + 25e-9) & (time < 10e-9 + 27.5e-9)] = VDD
    strobes = level_post.strobe_times(time, table["v(cmp_clk)"], VDD)
    with pytest.raises(measure.MeasureError, match="periods"):
        level_post.frame_ranges(time, table["v(read_lo)"], table["v(read_hi)"], strobes, VDD)


def test_a_16_row_frame_without_its_upper_rows_fails():
    table = run_table([0.0] * 19, {16: 0.4, 8: 0.4})
    table["v(read_hi)"][table["time"] < 40e-9] = 0.0
    strobes = level_post.strobe_times(table["time"], table["v(cmp_clk)"], VDD)
    with pytest.raises(measure.MeasureError, match="do not follow"):
        level_post.frame_ranges(table["time"], table["v(read_lo)"], table["v(read_hi)"], strobes, VDD)


def test_a_missing_frame_fails(tmp_path):
    table = run_table([0.0] * 18, {16: 0.4, 8: 0.4}, frames=[16] * 17 + [8])
    write_table(tmp_path / "level.dat", table)
    with pytest.raises(measure.MeasureError, match="frames"):
        level_post.figures(tmp_path, VDD)


def test_no_strobe_fails():
    time = np.arange(0, 10e-9, 50e-12)
    with pytest.raises(measure.MeasureError, match="never strobed"):
        level_post.strobe_times(time, np.zeros_like(time), VDD)


# figures of a whole run

def test_figures_of_a_known_run(tmp_path):
    errors = [0.0] * 19
    errors[0] = -0.2
    errors[8] = 0.15
    errors[12] = -0.3
    errors[17] = 0.1
    write_table(tmp_path / "level.dat", run_table(errors, {16: 0.40, 8: 0.42}, full_offset=0.004))
    found = level_post.figures(tmp_path, VDD)
    assert found["level_error_max_count"] == pytest.approx(0.3, abs=1e-6)
    assert found["level_error_0_count"] == pytest.approx(-0.2, abs=1e-6)
    assert found["level_error_8_count"] == pytest.approx(0.15, abs=1e-6)
    assert found["level_error_16_count"] == pytest.approx(0.0, abs=1e-6)
    assert found["level_error8_max_count"] == pytest.approx(0.1, abs=1e-6)
    assert found["swing16_mv"] == pytest.approx(400.0, abs=1e-3)
    assert found["swing8_mv"] == pytest.approx(420.0, abs=1e-3)
    assert found["swing_ratio_pct"] == pytest.approx(5.0, abs=1e-6)
    # vfull 4 mV under blr reads count 16 at 16 * 0.4 / 0.404 of the span
    assert found["level_error_vfull_16_count"] == pytest.approx(16 * 0.400 / 0.404 - 16, abs=1e-6)


def test_a_smaller_8_row_swing_reads_the_same_ratio(tmp_path):
    write_table(tmp_path / "level.dat", run_table([0.0] * 19, {16: 0.40, 8: 0.38}))
    assert level_post.figures(tmp_path, VDD)["swing_ratio_pct"] == pytest.approx(5.0, abs=1e-6)


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        level_post.figures(tmp_path, VDD)


def test_a_missing_column_fails(tmp_path):
    table = run_table([0.0] * 19, {16: 0.4, 8: 0.4})
    del table["v(vfull)"]
    write_table(tmp_path / "level.dat", table)
    with pytest.raises(measure.MeasureError, match="no column"):
        level_post.figures(tmp_path, VDD)


def test_a_garbled_run_fails(tmp_path):
    (tmp_path / "level.dat").write_text(" ".join(NAMES) + "\n" + "0 1.8 1.8 x 0 0 0 0\n" * 3)
    with pytest.raises(measure.MeasureError, match="not numeric"):
        level_post.figures(tmp_path, VDD)


def test_main_fails_on_a_missing_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["level_post.py", str(tmp_path)])
    assert measure.report(level_post.figures) == 1
    assert "error" in capsys.readouterr().out
