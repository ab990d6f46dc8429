"""Routed block check tests"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "blocks" / "check_block.py"
CASES = ROOT / "tests" / "cases" / "blocks"

# DEF case files end in .def.txt, because .gitignore hides *.def


def run(case, netlist="tiny.v", lef="tiny.lef", *extra):
    return subprocess.run([sys.executable, str(SCRIPT), "--netlist", str(CASES / netlist),
                           "--def", str(CASES / f"{case}.def.txt"), "--lef", str(CASES / lef),
                           "--tap", "gbhv__tap_2", "--fill", "gbhv__fill_1", *extra],
                          capture_output=True, text=True, timeout=60)


def lines(result, prefix):
    return [line[len(prefix):] for line in result.stdout.splitlines() if line.startswith(prefix)]


def summary(result):
    found = [line for line in lines(result, "taps: ") if " rows, largest gap " in line]
    assert len(found) == 1, result.stdout
    return found[0]


def last(result):
    return result.stdout.splitlines()[-1]


def assert_passes(result):
    assert result.returncode == 0, result.stdout + result.stderr
    assert last(result) == "check_block: PASS"


def assert_fails(result, problems):
    assert result.returncode == 1, result.stdout + result.stderr
    assert last(result) == f"check_block: FAIL ({problems} problem{'' if problems == 1 else 's'})"


# clean block and flow cells

def test_clean_passes():
    result = run("clean")
    assert_passes(result)
    assert lines(result, "instances: ") == ["3 in the netlist, 10 routed, 7 taps and fill added by the flow, 0 problems"]
    assert summary(result) == "2 rows, largest gap 26 um (ROW_1), largest end distance 13.84 um (ROW_1 end), 0 problems"


def test_added_taps_and_fill_pass():
    result = run("flow_cells")
    assert_passes(result)
    assert lines(result, "instances: ") == ["3 in the netlist, 12 routed, 9 taps and fill added by the flow, 0 problems"]


def test_netlist_tap_kept_passes():
    assert_passes(run("tap_kept", "tiny_tap.v"))


# instance changes

@pytest.mark.parametrize("case, netlist, problem", [
    ("removed", "tiny.v", "removed u_b (gbhv__inv_4)"),
    ("added", "tiny.v", "added u_new (gbhv__inv_1)"),
    ("resized", "tiny.v", "resized u_a: gbhv__inv_1 in the netlist, gbhv__inv_4 routed"),
    ("clean", "tiny_tap.v", "removed u_tap (gbhv__tap_2)"),
])
def test_instance_change_fails(case, netlist, problem):
    result = run(case, netlist)
    assert_fails(result, 1)
    assert lines(result, "instances: ")[0] == problem


# tap limits

@pytest.mark.parametrize("case, largest", [
    ("gap_28000", "largest gap 28 um (ROW_0)"),
    ("start_14000", "largest end distance 14 um (ROW_1 start)"),
    ("end_14000", "largest end distance 14 um (ROW_1 end)"),
])
def test_tap_distance_at_limit_passes(case, largest):
    result = run(case)
    assert_passes(result)
    assert largest in summary(result)


@pytest.mark.parametrize("case, problem", [
    ("gap_28001", "ROW_0: taps TAP_0_0 and TAP_0_1 are 28.001 um apart, over 28 um"),
    ("start_14001", "ROW_1: first tap TAP_1_0 starts 14.001 um after the row start, over 14 um"),
    ("end_14001", "ROW_1: last tap TAP_1_1 ends 14.001 um before the row end, over 14 um"),
])
def test_tap_distance_past_limit_fails(case, problem):
    result = run(case)
    assert_fails(result, 1)
    assert lines(result, "taps: ")[0] == problem


def test_row_without_tap_fails():
    result = run("no_tap")
    assert_fails(result, 1)
    assert lines(result, "taps: ")[0] == "ROW_1 holds no tap"


@pytest.mark.parametrize("case", ["rows_01", "rows_10"])
def test_largest_values_in_both_row_orders(case):
    result = run(case)
    assert_passes(result)
    assert summary(result) == "2 rows, largest gap 27 um (ROW_0), largest end distance 13.04 um (ROW_1 end), 0 problems"


def test_tap_pitch_option():
    result = run("clean", "tiny.v", "tiny.lef", "--tap-pitch", "25")
    assert_fails(result, 2)
    assert lines(result, "taps: ")[:2] == ["ROW_0: taps TAP_0_0 and TAP_0_1 are 25.2 um apart, over 25 um",
                                           "ROW_1: taps TAP_1_0 and TAP_1_1 are 26 um apart, over 25 um"]


@pytest.mark.parametrize("end, problems", [("13.84", 0), ("13.839", 1)])
def test_tap_end_option(end, problems):
    result = run("clean", "tiny.v", "tiny.lef", "--tap-end", end)
    if problems:
        assert_fails(result, problems)
    else:
        assert_passes(result)


# unreadable inputs

@pytest.mark.parametrize("case, netlist, lef, reason", [
    ("missing", "tiny.v", "tiny.lef", "no DEF file"),
    ("clean", "missing.v", "tiny.lef", "no netlist file"),
    ("garbled_component", "tiny.v", "tiny.lef", "line 17: cannot read the COMPONENTS entry '- u_b gbhv__inv_4 + PLACED ( 20000 ) FS ;'"),
    ("wrong_count", "tiny.v", "tiny.lef", "COMPONENTS gives 11, but 10 entries follow"),
    ("no_rows", "tiny.v", "tiny.lef", "has no ROW lines"),
    ("garbled_row", "tiny.v", "tiny.lef", "line 9: cannot read the ROW line"),
    ("stray_end", "tiny.v", "tiny.lef", "stray_end.def.txt line 9: END FOO closes nothing"),
    ("component_typo", "tiny.v", "tiny.lef", "line 22: cannot read 'END COMPONENT' in COMPONENTS"),
    ("no_units", "tiny.v", "tiny.lef", "has no UNITS DISTANCE MICRONS line"),
    ("no_components", "tiny.v", "tiny.lef", "has no COMPONENTS section"),
    ("clean", "tiny_garbled.v", "tiny.lef", "tiny_garbled.v line 10: cannot read 'gbhv__inv_4 u_b"),
    ("clean", "tiny_empty.v", "tiny.lef", "module tiny in tiny_empty.v has no instances"),
    ("clean", "tiny.v", "no_tap.lef", "no_tap.lef has no MACRO gbhv__tap_2"),
])
def test_unreadable_input_fails(case, netlist, lef, reason):
    result = run(case, netlist, lef)
    assert result.returncode == 2, result.stdout + result.stderr
    assert last(result).startswith("check_block: FAIL (")
    assert reason in last(result)
    assert "PASS" not in result.stdout


def test_garbled_limit_fails():
    result = run("clean", "tiny.v", "tiny.lef", "--tap-end", "x")
    assert result.returncode == 2
    assert "'x' is not a number" in result.stderr
