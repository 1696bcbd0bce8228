# Generated netlists and stimuli match their generators

import filecmp
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run(script, *arguments):
    subprocess.run([sys.executable, str(ROOT / script), *map(str, arguments)], check=True, capture_output=True)


def test_stimulus_files_are_current(tmp_path):
    run("benches/make_stimulus.py", "--out", tmp_path)
    for name in ("counts_stimulus.sp", "wake_stimulus.sp", "power_stimulus.sp", "standby_stimulus.sp", "stimulus_expected.json"):
        assert filecmp.cmp(tmp_path / name, ROOT / "benches" / name, shallow=False), name


def test_margin_deck_is_current(tmp_path):
    run("benches/make_margin.py", "--out", tmp_path / "margin.sp")
    assert filecmp.cmp(tmp_path / "margin.sp", ROOT / "benches/margin.sp", shallow=False)


def test_top_level_is_current():
    sys.path.insert(0, str(ROOT / "spice"))
    import make_imacol
    import column
    assert make_imacol.netlist() == (ROOT / "spice/imacol.sp").read_text()
    assert column.netlist() == (ROOT / "spice/column.sp").read_text()


def test_expected_counts_follow_the_written_weights():
    sys.path.insert(0, str(ROOT / "benches"))
    import make_stimulus
    for rows, zeros in ((16, (5, 10)), (8, (2, 5))):
        host, _ = make_stimulus.counts(rows)
        # every count once, not in rising order, from the weights as written
        assert sorted(host.codes) == list(range(rows + 1))
        assert host.codes != sorted(host.codes)
        assert [row for row in range(rows) if not host.weights[row]] == list(zeros)
        assert len(host.writes) == 3
        # replay the frames against the power-up weights
        weights, expected = list(host.initial), []
        for we, waddr, wdata, act in host.log:
            if we:
                weights[waddr] = wdata
            else:
                expected.append(sum(weights[row] for row in range(rows) if act >> row & 1))
        assert expected == host.codes


def test_wake_counts_differ_from_frame_to_frame():
    sys.path.insert(0, str(ROOT / "benches"))
    import make_stimulus
    for rows, expected in ((16, [6, 7, 3]), (8, [4, 3, 1])):
        host, _ = make_stimulus.wake(rows)
        assert host.codes == expected
        assert all(first != second for first, second in zip(host.codes, host.codes[1:]))
        assert host.wake_time > host.sleep_edge + 50e-9


def test_margin_deck_pulses_only_the_rows_of_its_range():
    """Rows 8 to 15 idle off and pulse only in the 16-row range (their drivers read an inverted source)."""
    deck = (ROOT / "benches/margin.sp").read_text().splitlines()
    params = {}
    for line in deck:
        if line.startswith(".param lower="):
            params["lower"] = line.split("=", 1)[1]
    high = next(line for line in deck if line.startswith("vhighsrc "))
    idle, active = high.split("pulse(")[1].split()[:2]
    assert idle == "{vdd}"
    assert active == "{lower}"
    assert params["lower"] == "{rows > 12 ? 0 : vdd}"


def test_no_file_names_the_kit_install_folder():
    """Every deck and script takes the kit from PDK_ROOT, so make runs wherever the kit lies."""
    folder = os.environ.get("PDK_ROOT", "")
    assert folder, "PDK_ROOT is not set"
    tracked = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    assert tracked, "git lists no files"
    named = [path for path in tracked if (ROOT / path).is_file() and folder in (ROOT / path).read_text(errors="replace")]
    assert named == []


def test_sar_probes_are_current():
    sys.path.insert(0, str(ROOT / "benches"))
    import make_sar_probes
    assert make_sar_probes.netlist() == (ROOT / "benches/sar_probes.sp").read_text()


def test_level_deck_loads_follow_the_top_level():
    """The level bench copies the top level's reference path, dummy and wire loads instead of including them."""
    sys.path.insert(0, str(ROOT / "spice"))
    import make_imacol
    names = ("xfollow ", "xdac ", "xcomp ", "xdummyc ", "cvfull ", "cclock ")
    top = [line.split(" $ ")[0].strip() for line in make_imacol.netlist().splitlines() if line.startswith(names)]
    deck = [line.split(" $ ")[0].strip() for line in (ROOT / "benches/level.sp").read_text().splitlines()
            if line.startswith(names)]
    print(f"comparing {len(top)} top-level lines with the level deck")
    assert len(top) == len(names)
    assert deck == top
