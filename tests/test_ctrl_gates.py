# Synthesised control logic through whole frames in Icarus

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
GATES = ROOT / "build/ctrl_gates.v"


def cell_models():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    return Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"


def run_frames(tmp_path, gates):
    models = cell_models()
    image = tmp_path / "frames.vvp"
    subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", "ctrl_frames", "-o", str(image),
                    str(models / "primitives.v"), str(models / "sky130_fd_sc_hd.v"),
                    str(ROOT / "tests/cases/ctrl_frames.v"), str(gates)], check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True, timeout=120)
    return result.stdout.splitlines()


def delivered(lines):
    counts = []
    for line in lines:
        if line.startswith("count "):
            words = line.split()
            assert words[3] == "1", line
            counts.append(int(words[1]))
    return counts


@pytest.fixture(scope="module")
def frames(tmp_path_factory):
    assert shutil.which("iverilog"), "Icarus (iverilog) is not on the PATH"
    assert GATES.exists(), "build/ctrl_gates.v is missing (make logic)"
    lines = run_frames(tmp_path_factory.mktemp("ctrl"), GATES)
    print(f"ctrl_frames: {len(lines)} lines")
    return lines


def test_frames_run_to_the_end(frames):
    assert "done" in frames
    assert "timeout" not in frames


def test_every_count_of_both_ranges(frames):
    counts = delivered(frames)
    start = counts.index(1) - 1
    assert counts[start:start + 17] == list(range(17))
    assert counts[start + 17:start + 26] == list(range(9))


def test_count_after_each_wake(frames):
    counts = delivered(frames)
    assert counts[-3:] == [11, 11, 11]


def test_unknown_count_fails(tmp_path):
    with pytest.raises((AssertionError, ValueError)):
        delivered(["count x valid 1"])
    with pytest.raises(AssertionError):
        delivered(["count 3 valid x"])
