# Power split by block

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import make_power_split  # noqa: E402

# One resistor a group, each a different value, so a swapped or doubled figure shows
LOADS_KOHM = {"ctrl": 1, "follower": 2, "comparator": 3, "wl_bias": 4, "bias": 5, "columns": 6, "dac": 7, "drivers": 8}
TOY_TOP = """* toy top level
.subckt imacol vdd vss ibias
xctrl vdd vss load_ctrl
xfollow vdd vss load_follower
xcomp vdd vss load_comparator
xrail vdd vss load_wl_bias
xbias ibias vdd vss load_bias
xmain vdd vss load_columns_half
xrep vdd vss load_columns_half
xdac vdd vss load_dac
xdrv0 vdd vss load_drivers_half
xwrite vdd vss load_drivers_half
xfloat vss vss load_dac
.ends imacol
"""
TOY_RIG = """* toy rig
.param vdd=1.5
.param window_from=1n window_to=9n
.subckt load_ctrl vdd vss
r1 vdd vss 1k
.ends
.subckt load_follower vdd vss
r1 vdd vss 2k
.ends
.subckt load_comparator vdd vss
r1 vdd vss 3k
.ends
.subckt load_wl_bias vdd vss
r1 vdd vss 4k
.ends
.subckt load_bias ibias vdd vss
r1 vdd vss 5k
r2 ibias vss 10k
.ends
.subckt load_columns_half vdd vss
r1 vdd vss 12k
.ends
.subckt load_dac vdd vss
r1 vdd vss 7k
.ends
.subckt load_drivers_half vdd vss
r1 vdd vss 16k
.ends
.include ../spice/imacol.sp
vdut vdd 0 {vdd}
vpin pin 0 {vdd}
vibias pin ibias 0
xdut vdd 0 ibias imacol
"""
TOY_POWER = """* toy power
.include rig.sp
.tran 0.1n 10n
.meas tran supply_a avg i(vdut) from={window_from} to={window_to}
.meas tran pin_a avg i(vibias) from={window_from} to={window_to}
.meas tran active_uw param='vdd * (pin_a - supply_a) * 1e6'
.end
"""


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)}


def test_toy_split_gives_each_block_its_own_power(tmp_path):
    print("simulating the toy split")
    deck = make_power_split.deck(TOY_RIG, TOY_POWER, TOY_TOP)
    (tmp_path / "toy.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "toy.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result.stdout)

    for group, kohm in LOADS_KOHM.items():
        expected = 1.5**2 / (kohm * 1e3) * 1e6
        if group == "bias":
            expected += 1.5 * (1.5 / 10e3) * 1e6
        assert found[f"{group}_uw"] == pytest.approx(expected, rel=1e-3), group
    assert found["split_sum_uw"] == pytest.approx(found["active_uw"], rel=1e-6)
    assert abs(found["split_residual_uw"]) < 1e-3


def test_top_level_include_may_sit_in_the_power_bench():
    rig = TOY_RIG.replace(".include ../spice/imacol.sp\n", "")
    power = TOY_POWER.replace(".include rig.sp", ".include ../spice/imacol.sp\n.include rig.sp")
    deck = make_power_split.deck(rig, power, TOY_TOP)
    assert deck.count("vsup_follower vdd vdd_follower 0") == 1
    assert ".include ../spice/imacol.sp" not in deck


def test_every_supply_instance_moves_to_its_group():
    print("checking the split of the real top level")
    sys.path.insert(0, str(ROOT / "spice"))
    import make_imacol

    top = make_power_split.split_top(make_imacol.netlist())
    instances = [line.split() for line in top.splitlines() if line[:1].lower() == "x"]
    assert not [tokens[0] for tokens in instances if "vdd" in tokens[1:]]
    drivers = [tokens[0] for tokens in instances if "vdd_drivers" in tokens]
    assert len(drivers) == 34
    for group in make_power_split.GROUPS:
        assert top.count(f"vsup_{group} vdd vdd_{group} 0") == 1


def test_generated_deck_is_current():
    print("comparing benches/power_split.sp with its generator")
    sys.path.insert(0, str(ROOT / "spice"))
    import make_imacol

    rig = (ROOT / "benches/rig.sp").read_text()
    power = (ROOT / "benches/power.sp").read_text()
    assert make_power_split.deck(rig, power, make_imacol.netlist()) == (ROOT / "benches/power_split.sp").read_text()


def test_unknown_instance_on_the_supply_fails():
    with pytest.raises(ValueError, match="xspare"):
        make_power_split.split_top(TOY_TOP.replace(".ends imacol", "xspare vdd vss load_dac\n.ends imacol"))


def test_supply_outside_an_instance_line_fails():
    with pytest.raises(ValueError, match="not a whole instance"):
        make_power_split.split_top(TOY_TOP.replace("xdac vdd vss load_dac", "xdac\n+ vdd vss load_dac"))
    with pytest.raises(ValueError, match="not a whole instance"):
        make_power_split.split_top(TOY_TOP.replace(".ends imacol", "cdecouple vdd vss 1p\n.ends imacol"))


def test_group_without_instance_fails():
    with pytest.raises(ValueError, match="follower"):
        make_power_split.split_top(TOY_TOP.replace("xfollow vdd vss load_follower\n", ""))


def test_missing_includes_fail():
    with pytest.raises(ValueError, match="top level 0 times"):
        make_power_split.deck(TOY_RIG.replace(".include ../spice/imacol.sp", ""), TOY_POWER, TOY_TOP)
    with pytest.raises(ValueError, match="top level 2 times"):
        make_power_split.deck(TOY_RIG, TOY_POWER.replace(".include rig.sp", ".include ../spice/imacol.sp\n.include rig.sp"), TOY_TOP)
    with pytest.raises(ValueError, match="rig"):
        make_power_split.deck(TOY_RIG, TOY_POWER.replace(".include rig.sp", ""), TOY_TOP)
    with pytest.raises(ValueError, match="subckt"):
        make_power_split.split_top("* garbled\nxctrl vdd vss load_ctrl\n")
