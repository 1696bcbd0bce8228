# Synthesised control logic through whole frames in Icarus

import os
import re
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


def cell_inputs(gates_text, net):
    """Cell type and pin of every connection to one net of the gate netlist."""
    found = []
    for cell in re.finditer(r"(sky130_fd_sc_hd__\w+)\s+\S+\s*\((.*?)\);", gates_text, re.S):
        for pin, connected in re.findall(r"\.(\w+)\(([^()]*)\)", cell.group(2)):
            if connected.strip() == net:
                found.append((cell.group(1), pin))
    return found


def test_gclk_clocks_no_flop():
    assert GATES.exists(), "build/ctrl_gates.v is missing (make logic)"
    loads = [(cell, pin) for cell, pin in cell_inputs(GATES.read_text(), "\\core.gclk") if pin != "X"]
    print(f"gclk loads: {loads}")
    assert 0 < len(loads) <= 6
    assert not [cell for cell, _ in loads if re.search(r"__(df|dl|sdf)", cell)]


def test_gclk_load_check_catches_a_flop():
    text = ("sky130_fd_sc_hd__or2_2 stop (.A(clk), .B(pd), .X(\\core.gclk ));\n"
            "sky130_fd_sc_hd__dfrtp_1 bit (.CLK(\\core.gclk ), .D(d), .RESET_B(r), .Q(q));\n")
    assert cell_inputs(text, "\\core.gclk") == [("sky130_fd_sc_hd__or2_2", "X"), ("sky130_fd_sc_hd__dfrtp_1", "CLK")]
