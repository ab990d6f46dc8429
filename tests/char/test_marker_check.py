"""Metal3 resistor marker check tests"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "char" / "marker_check.py"
CASES = ROOT / "tests" / "cases" / "marker_check"
NETLISTS = CASES / "netlists"
LOGS = CASES / "logs"
KITS = CASES / "nokit"

sys.path.insert(0, str(ROOT / "char"))
import marker_check  # noqa: E402
from marker_check import MarkerError  # noqa: E402

SHEET = 0.046
HAND = marker_check.hand_ohm(SHEET, 0.5, 0.6)
STRAPS = ["R24", "R127", "R302", "R457"]


def run(*arguments, pdk_root=None):
    environment = dict(os.environ)
    if pdk_root is not None:
        environment["PDK_ROOT"] = str(pdk_root)
    words = [str(argument) for argument in arguments]
    print(f"running marker_check.py {' '.join(words)}", flush=True)
    return subprocess.run([sys.executable, str(SCRIPT), *words], capture_output=True, text=True,
                          env=environment, stdin=subprocess.DEVNULL)


def kit_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit cannot be read"
    return root


def standin(tmp_path, monkeypatch, script):
    """Put a shell script named ngspice first on PATH."""
    tools = tmp_path / "bin"
    tools.mkdir()
    program = tools / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")


# limits of the comparison

@pytest.mark.parametrize("share, expected", [
    (1.0999, True),
    (1.1001, False),
    (0.9001, True),
    (0.8999, False),
])
def test_limit(share, expected):
    print(f"simulated at {share} times the hand value")
    assert marker_check.within(HAND, HAND * share) is expected


def test_tolerance_is_ten_percent():
    assert marker_check.TOLERANCE == 0.10


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_of_two_fails(factor):
    assert not marker_check.within(HAND, HAND * factor)


def test_swapped_width_and_length_fail():
    swapped = marker_check.hand_ohm(SHEET, 0.6, 0.5)
    assert not marker_check.within(HAND, swapped)
    assert not marker_check.within(swapped, HAND)


@pytest.mark.xfail(strict=True, reason="a swap scales the resistance by (l/w) squared, so a strap "
                   "within about 5% of square (0.52 by 0.5 um here) passes the 10% limit")
def test_swapped_near_square_fails():
    hand = marker_check.hand_ohm(SHEET, 0.5, 0.52)
    swapped = marker_check.hand_ohm(SHEET, 0.52, 0.5)
    assert not marker_check.within(hand, swapped)


@pytest.mark.parametrize("rows, expected", [
    ([("R1", HAND, HAND), ("R2", HAND, 2 * HAND)], ["R2"]),
    ([("R1", HAND, 2 * HAND), ("R2", HAND, HAND)], ["R1"]),
    ([("R1", HAND, 0.5 * HAND), ("R2", HAND, 2 * HAND)], ["R1", "R2"]),
    ([("R1", HAND, 2 * HAND), ("R2", HAND, 0.5 * HAND)], ["R1", "R2"]),
    ([("R1", HAND, HAND), ("R2", HAND, 1.05 * HAND)], []),
])
def test_outside_names_every_miss(rows, expected):
    assert marker_check.outside(rows) == expected


@pytest.mark.parametrize("hand, simulated", [
    (0.0, HAND), (HAND, 0.0), (-HAND, HAND), (HAND, -HAND),
    (math.nan, HAND), (HAND, math.nan), (math.inf, HAND), (None, HAND), (HAND, "0.0552"),
])
def test_unusable_value_fails(hand, simulated):
    with pytest.raises(MarkerError):
        marker_check.within(hand, simulated)


def test_hand_value():
    assert marker_check.hand_ohm(SHEET, 0.5, 0.6) == pytest.approx(0.0552)


@pytest.mark.parametrize("sheet, width, length", [(0.0, 0.5, 0.6), (SHEET, 0.0, 0.6),
                                                  (SHEET, 0.5, -0.6), (None, 0.5, 0.6)])
def test_hand_value_of_unusable_input_fails(sheet, width, length):
    with pytest.raises(MarkerError):
        marker_check.hand_ohm(sheet, width, length)


# netlist

def test_reads_straps_among_other_lines():
    resistors = marker_check.read_resistors(NETLISTS / "strap_four.spice")
    assert [resistor.name for resistor in resistors] == STRAPS
    assert all((resistor.width, resistor.length) == (0.5, 0.6) for resistor in resistors)


@pytest.mark.parametrize("case, message", [
    ("no_l", "no l="),
    ("w_empty", "not a number"),
    ("w_word", "not a number"),
    ("w_suffix", "not a number"),
    ("l_braced", "not a number"),
    ("w_zero", "not positive"),
    ("l_negative", "not positive"),
    ("w_twice", "gives w twice"),
    ("multiplier", "only w= and l="),
    ("subcircuit_call", "not the model of a resistor line"),
    ("no_resistor", "has no sky130_fd_pr__res_generic_m3 line"),
    ("empty", "has no sky130_fd_pr__res_generic_m3 line"),
    ("absent", "does not exist"),
])
def test_unusable_netlist_fails(case, message):
    with pytest.raises(MarkerError, match=re.escape(message)):
        marker_check.read_resistors(NETLISTS / f"{case}.spice")


@pytest.mark.parametrize("case, message", [
    ("absent", "does not exist"),
    ("no_l", "no l="),
    ("no_resistor", "has no sky130_fd_pr__res_generic_m3 line"),
])
def test_command_fails_on_unusable_netlist(case, message):
    result = run(NETLISTS / f"{case}.spice")
    assert result.returncode != 0
    assert message in result.stdout


@pytest.mark.parametrize("count", [3, 5])
def test_command_fails_on_wrong_count(count):
    result = run(NETLISTS / "strap_four.spice", "--expect", count)
    assert result.returncode != 0
    assert f"4 sky130_fd_pr__res_generic_m3 lines, {count} expected" in result.stdout


def test_command_fails_without_kit():
    result = run(NETLISTS / "strap_four.spice", "--expect", 4, pdk_root="")
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stdout


def test_command_fails_on_wrong_kit():
    result = run(NETLISTS / "strap_four.spice", "--expect", 4, "--pdk-root", KITS)
    assert result.returncode != 0
    assert "does not exist" in result.stdout


# kit library

def test_reads_tt_parameter_file():
    sheet = marker_check.read_sheet(KITS / "nominal" / "sky130.lib.spice")
    assert sheet.ohm_per_square == pytest.approx(0.05)
    assert sheet.where.endswith("shared/parameters_nom.spice line 2")
    assert sheet.edge_um == pytest.approx(0.0125)


def test_unreadable_width_correction_is_reported():
    sheet = marker_check.read_sheet(KITS / "dw_unreadable" / "sky130.lib.spice")
    assert sheet.ohm_per_square == pytest.approx(0.05)
    assert sheet.edge_um is None
    assert "could not be read" in sheet.edge_note


@pytest.mark.parametrize("case, message", [
    ("missing_parameter", "sw_sky130_fd_pr__res_generic_m3_rs (rsh of sky130_fd_pr__res_generic_m3) is not defined"),
    ("unknown_name", "parameter corner_scale is not defined"),
    ("unknown_function", "function lognormal"),
    ("garbled_number", "cannot read the number '0.05q'"),
    ("no_tt", "has no section .lib tt"),
    ("no_model", "model sky130_fd_pr__res_generic_m3 in corner tt"),
    ("twice", "is defined 2 times"),
    ("missing_include", "parameters_typical.spice does not exist"),
    ("loop", "loads itself"),
    ("stray_ends", ".ends with no .subckt open"),
    ("negative_sheet", "is not positive"),
    ("absent", "does not exist"),
])
def test_unusable_kit_fails(case, message):
    with pytest.raises(MarkerError, match=re.escape(message)):
        marker_check.read_sheet(KITS / case / "sky130.lib.spice")


def test_reads_real_kit_nominal_file():
    sheet = marker_check.read_sheet(Path(kit_root()) / marker_check.LIBRARY)
    print(f"read {sheet.name} = {sheet.ohm_per_square} at {sheet.where}")
    assert sheet.where.endswith("continuous/parameters_res_nom.spice line 22")
    assert sheet.ohm_per_square == pytest.approx(0.046)


# ngspice output

def test_reads_good_log():
    ohm, temperature, nominal = marker_check.parse((LOGS / "good.ngspice.txt").read_text(), "good.ngspice.txt")
    assert ohm == pytest.approx(0.05810526)
    assert (temperature, nominal) == (27.0, 27.0)


@pytest.mark.parametrize("case, message", [
    ("error", "ngspice reported"),
    ("failed", "ngspice reported"),
    ("no_value", "0 values"),
    ("twice", "2 values"),
    ("zero_value", "not a positive number"),
    ("negative_value", "not a positive number"),
    ("garbled_value", "cannot read v(drive)"),
    ("no_end", "before the end of the deck"),
    ("no_temperature", "0 analysis temperature lines"),
    ("hot", "ran at 85 C"),
])
def test_unusable_log_fails(case, message):
    with pytest.raises(MarkerError, match=re.escape(message)):
        marker_check.parse((LOGS / f"{case}.ngspice.txt").read_text(), f"{case}.ngspice.txt")


def test_deck_drives_the_extracted_line():
    resistor = marker_check.read_resistors(NETLISTS / "strap_four.spice")[1]
    text = marker_check.deck(resistor, Path("/kit/sky130.lib.spice"))
    lines = text.splitlines()
    assert lines[0].startswith("* ")
    assert '.lib "/kit/sky130.lib.spice" tt' in lines
    assert ".temp 27" in lines
    assert "Idrive 0 drive 0.001" in lines
    assert "R127 drive 0 SKY130_FD_PR__RES_GENERIC_M3 W=0.5 L=0.6" in lines


# ngspice runs with a stand-in

def test_missing_ngspice_fails(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(MarkerError, match="not on PATH"):
        marker_check.run_ngspice(tmp_path / "run", "* empty deck\n.end\n", "stand-in run")


def test_ngspice_exit_status_fails(tmp_path, monkeypatch):
    standin(tmp_path, monkeypatch, "exit 1\n")
    with pytest.raises(MarkerError, match="exited with 1"):
        marker_check.run_ngspice(tmp_path / "run", "* empty deck\n.end\n", "stand-in run")


def test_run_folder_has_kit_settings_and_one_thread(tmp_path, monkeypatch):
    standin(tmp_path, monkeypatch, "cat .spiceinit\necho OMP_NUM_THREADS=$OMP_NUM_THREADS\n")
    log = marker_check.run_ngspice(tmp_path / "run", "* empty deck\n.end\n", "stand-in run")
    lines = log.splitlines()
    for expected in ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1", "OMP_NUM_THREADS=1"):
        assert expected in lines


@pytest.mark.parametrize("bad", ["R24", "R457", None])
def test_check_names_resistor_outside(bad, tmp_path, monkeypatch, capsys):
    choose = f"if grep -q '^{bad} ' deck.spice; then cat '{LOGS / 'double_value.ngspice.txt'}'; exit 0; fi\n" if bad else ""
    standin(tmp_path, monkeypatch, choose + f"cat '{LOGS / 'good.ngspice.txt'}'\n")
    status = marker_check.check(NETLISTS / "strap_sizes.spice", kit_root(), expect=4)
    output = capsys.readouterr().out
    print(output)
    if bad:
        assert status != 0
        assert f"1 of 4 resistors outside 10%: {bad}" in output
    else:
        assert status == 0
        assert "4 resistors within 10%" in output


def test_one_run_for_each_size(tmp_path, monkeypatch, capsys):
    calls = tmp_path / "calls"
    standin(tmp_path, monkeypatch, f"echo run >> '{calls}'\ncat '{LOGS / 'good.ngspice.txt'}'\n")
    assert marker_check.check(NETLISTS / "strap_four.spice", kit_root(), expect=4) == 0
    assert calls.read_text().split() == ["run"]
    assert "R457 has the size of one simulated already" in capsys.readouterr().out


# real ngspice run

def test_ngspice_one_resistor():
    root = kit_root()
    result = run(NETLISTS / "one_resistor.spice", "--expect", 1, pdk_root=root)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert "1 resistor within 10%" in result.stdout

    # the row holds the hand value and ngspice's narrowed width
    row = next(line.split() for line in result.stdout.splitlines() if line.startswith("Rmark1 "))
    sheet = marker_check.read_sheet(Path(root) / marker_check.LIBRARY)
    hand, simulated = float(row[3]), float(row[4])
    assert hand == pytest.approx(sheet.ohm_per_square * 2 / 1, rel=1e-4)
    assert simulated == pytest.approx(sheet.ohm_per_square * 2 / (1 - 2 * sheet.edge_um), rel=1e-4)
