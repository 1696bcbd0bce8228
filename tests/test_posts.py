# Whole-column post-processing tests

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import counts_post  # noqa: E402
import measure  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_final_levels_read_in_row_order():
    levels = counts_post.final_levels(CASES / "levels_run.log", "qm")
    assert levels[0] == pytest.approx(1.79)
    assert levels[1] == pytest.approx(0.01)
    assert len(levels) == 16


def test_final_levels_missing_rows_fail():
    with pytest.raises(measure.MeasureError, match="of the 16"):
        counts_post.final_levels(CASES / "levels_short_run.log", "qr")


def test_frames_must_follow_fsync():
    time = np.arange(0, 100e-9, 10e-12)
    fsync = np.where((time % 40e-9) >= 35e-9, 1.8, 0.0)
    counts_post.frames_in_step(time, fsync, [40e-9, 80e-9], 1.8)
    with pytest.raises(measure.MeasureError, match="out of step"):
        counts_post.frames_in_step(time, fsync, [45e-9], 1.8)


def test_sar_sequence_without_its_table_fails(tmp_path):
    import sar_post
    with pytest.raises(measure.MeasureError):
        sar_post.figures(tmp_path, 1.8)


def test_run_without_its_supply_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setenv("SIGNOFF_ROWS", "16")
    monkeypatch.setattr(sys, "argv", ["counts_post.py", str(tmp_path)])
    assert counts_post.main() == 1
    assert "SIGNOFF_VDD is not set" in capsys.readouterr().out
    assert measure.report(lambda folder, vdd: {"figure": vdd}) == 1


def test_run_without_its_range_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    monkeypatch.delenv("SIGNOFF_ROWS", raising=False)
    monkeypatch.setattr(sys, "argv", ["counts_post.py", str(tmp_path)])
    assert counts_post.main() == 1
    assert "SIGNOFF_ROWS is not set" in capsys.readouterr().out


def test_supply_reaches_the_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    monkeypatch.setattr(sys, "argv", ["post.py", str(tmp_path)])
    assert measure.report(lambda folder, vdd: {"vdd_v": vdd}) == 0
    assert "vdd_v = 1.62" in capsys.readouterr().out
