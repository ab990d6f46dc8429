"""Gate net resistance tests"""

import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "char" / "gate_rc.py"
CASES = ROOT / "tests" / "cases" / "gate_rc"

sys.path.insert(0, str(ROOT / "char"))
import gate_rc  # noqa: E402


def estimate(case, pin_cap_ff, net="A"):
    print(f"estimating {case} with {pin_cap_ff} fF")
    return gate_rc.elmore(CASES / case, Path(case).stem, net, pin_cap_ff)


# hand calculation: 1.5 fF of wiring to ground or Y, 2 fF of gate at the end,
# 100 ohm (1 + 0.5 + 2 fF) + 200 ohm (0.5 + 2 fF) = 0.85 ps
def test_ladder_gives_the_hand_calculation():
    delays, wiring_ff = estimate("ladder.spice", 3.5)
    assert wiring_ff == pytest.approx(1.5)
    assert delays["X0"] == pytest.approx(0.85)


@pytest.mark.parametrize("case", ["two_gates.spice", "two_gates_far_first.spice"])
def test_branches_in_either_order(case):
    delays, _ = estimate(case, 2.0)
    far = "X1" if case == "two_gates.spice" else "X0"
    near = "X0" if far == "X1" else "X1"
    assert delays[far] == pytest.approx(0.3)
    assert delays[near] == pytest.approx(0.1)


@pytest.mark.parametrize("case", ["two_gates.spice", "two_gates_far_first.spice"])
def test_printed_largest_in_either_order(case):
    result = subprocess.run([sys.executable, str(SCRIPT), "elmore", str(CASES / case), "A",
                             "--pin-cap-ff", "2"], capture_output=True, text=True, timeout=60)
    print(result.stdout)
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1] == "mean 0.200 ps, largest 0.300 ps"


def test_pin_just_above_the_wiring_passes():
    delays, _ = estimate("ladder.spice", 1.501)
    assert delays["X0"] > 0


@pytest.mark.parametrize("case, net, pin_cap_ff, says", [
    ("ladder.spice", "A", 1.5, "not above the wiring"),
    ("ladder.spice", "B", 3.5, "no device gate is on net B"),
    ("garbled_value.spice", "A", 3.5, "Rw0 of net A has no positive value"),
    ("apart.spice", "A", 3.5, "not one connected piece"),
])
def test_unusable_netlist_fails(case, net, pin_cap_ff, says):
    with pytest.raises(gate_rc.NetlistError, match=says):
        estimate(case, pin_cap_ff, net)


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "elmore", str(tmp_path / "none.spice"),
                             "A", "--pin-cap-ff", "2"], capture_output=True, text=True, timeout=60)
    print(result.stdout)
    assert result.returncode == 1
    assert result.stdout.startswith("FAIL")


def test_merge_joins_the_net_and_keeps_the_others():
    merged, dropped = gate_rc.merge(CASES / "ladder.spice", "ladder", "A")
    print(merged)
    assert dropped == 2
    lines = merged.splitlines()
    assert "Rw2 Y Y__t1 50" in lines
    assert "X0 Y A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5" in lines
    assert "Cw0 A VGND 1e-15" in lines
    assert "Cw1 A Y 0.5f" in lines
    assert not any(line.startswith("Cw2") for line in lines)
    assert "A__" not in merged


def test_merge_command_writes_the_netlist(tmp_path):
    out = tmp_path / "gate" / "ladder.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), "merge", str(CASES / "ladder.spice"),
                             "A", "--out", str(out)], capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    merged, _ = gate_rc.merge(CASES / "ladder.spice", "ladder", "A")
    assert out.read_text() == merged


def test_merge_of_a_net_without_resistors_fails():
    with pytest.raises(gate_rc.NetlistError, match="no resistor of net B"):
        gate_rc.merge(CASES / "ladder.spice", "ladder", "B")


def test_pin_capacitance_is_the_larger_edge(tmp_path):
    for rise, fall in ((0.0035, 0.0034), (0.0034, 0.0035)):
        path = tmp_path / "result.json"
        path.write_text(json.dumps({"rise_capacitance_pf": rise, "fall_capacitance_pf": fall}))
        assert gate_rc.pin_capacitance(path) == pytest.approx(3.5)


@pytest.mark.parametrize("text", ["", "{}", '{"rise_capacitance_pf": 0.0035}',
                                  '{"rise_capacitance_pf": "x", "fall_capacitance_pf": 0.003}',
                                  '{"rise_capacitance_pf": NaN, "fall_capacitance_pf": NaN}'])
def test_unreadable_pin_capacitance_fails(tmp_path, text):
    path = tmp_path / "result.json"
    path.write_text(text)
    with pytest.raises(gate_rc.NetlistError, match="no pin capacitance"):
        gate_rc.pin_capacitance(path)


def test_merge_of_a_garbled_line_fails(tmp_path):
    text = (CASES / "ladder.spice").read_text().replace("Rw2 Y Y__t1 50", "Rw2 Y")
    (tmp_path / "ladder.spice").write_text(text)
    with pytest.raises(gate_rc.NetlistError, match="line 6: cannot read 'Rw2 Y'"):
        gate_rc.merge(tmp_path / "ladder.spice", "ladder", "A")


def test_other_subcircuit_fails():
    with pytest.raises(gate_rc.NetlistError, match="no .subckt nokit"):
        gate_rc.merge(CASES / "ladder.spice", "nokit", "A")


def test_resistor_to_another_net_fails(tmp_path):
    text = (CASES / "ladder.spice").read_text().replace("Rw2 Y Y__t1 50", "Rw2 Y A__t1 50")
    (tmp_path / "ladder.spice").write_text(text)
    with pytest.raises(gate_rc.NetlistError, match="Rw2 joins net A to another"):
        gate_rc.elmore(tmp_path / "ladder.spice", "ladder", "A", 3.5)
