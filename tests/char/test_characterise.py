"""Characteriser tests"""

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "char" / "characterise.py"
CASES = ROOT / "tests" / "cases" / "char"
STANDIN = CASES / "ngspice" / "ngspice"
LOG = CASES / "inv_1_tt_025C_3v30.ngspice.txt"
SAVED = CASES / "results" / "gbhv__inv_1.json"
CORNER = "tt_025C_3v30"

sys.path.insert(0, str(ROOT / "char"))
import characterise  # noqa: E402

SETTINGS = characterise.read_cells(CASES / "cells.toml")
INV = SETTINGS["gbhv__inv_1"]
TT = characterise.read_corners(CASES / "corners.toml")[0]
SLEW_BLOCK = INV.slews.index(0.2) + 1

# faulty runs: cell, stand-in settings and words of the cell's FAIL line
FAULTS = {
    "missing_netlist": ("gbhv__clkbuf_8", {}, ["no extracted netlist", "gbhv__clkbuf_8.spice"]),
    "other_subcircuit": ("gbhv__inv_4", {}, ["has no subcircuit gbhv__inv_4"]),
    "ngspice_exits_1": ("gbhv__inv_1", {"STANDIN_LOG": LOG, "STANDIN_EXIT": "1"},
                        ["ngspice exited with 1"]),
    "ngspice_error": ("gbhv__inv_1", {"STANDIN_LOG": LOG, "STANDIN_BLOCK": SLEW_BLOCK,
                                      "STANDIN_MEASURE": "d1_3",
                                      "STANDIN_LINE": "Error: measure  d1_3  (TARG) : out of interval"},
                      ["ngspice reported: Error: measure  d1_3"]),
    "garbled_value": ("gbhv__inv_1", {"STANDIN_LOG": LOG, "STANDIN_BLOCK": SLEW_BLOCK,
                                      "STANDIN_MEASURE": "d1_3", "STANDIN_LINE": "d1_3 = 1.2.3e-10"},
                      ["cannot read measure", "d1_3 = 1.2.3e-10"]),
    "nan_value": ("gbhv__inv_1", {"STANDIN_LOG": LOG, "STANDIN_BLOCK": SLEW_BLOCK,
                                  "STANDIN_MEASURE": "s2_5", "STANDIN_LINE": "s2_5 = nan"},
                  ["cannot read measure", "s2_5 = nan"]),
    "missing_measure": ("gbhv__inv_1", {"STANDIN_LOG": LOG, "STANDIN_BLOCK": SLEW_BLOCK,
                                        "STANDIN_MEASURE": "d1_3", "STANDIN_LINE": ""},
                        ["measure d1_3"]),
    # a later d1_3 that still grows with load, so only the repeat can fail the run
    "repeated_measure": ("gbhv__inv_1", {"STANDIN_LOG": LOG, "STANDIN_BLOCK": SLEW_BLOCK,
                                         "STANDIN_MEASURE": "d1_3",
                                         "STANDIN_LINE": "d1_3 = 1.281168e-10\nd1_3 = 1.3e-10"},
                         ["measure d1_3 is printed twice"]),
    # the budget of time points cut one transient short, and its measures still came out
    "time_point_budget": ("gbhv__inv_1", {"STANDIN_LOG": LOG, "STANDIN_BLOCK": SLEW_BLOCK,
                                          "STANDIN_MEASURE": "d1_3",
                                          "STANDIN_LINE": f"1 : condition met: stop  after {characterise.TIME_POINTS}\n"
                                                          "doAnalyses: pause requested\n"
                                                          "tran simulation interrupted\n"
                                                          "d1_3 = 1.281168e-10"},
                          [f"ran past its limit of {characterise.TIME_POINTS} time points"]),
}
PASSING = ("gbhv__inv_1", {"STANDIN_LOG": LOG}, [])
STEPPED = ("gbhv__inv_1", {"STANDIN_LOG": LOG, "STANDIN_BLOCK": SLEW_BLOCK,
                           "STANDIN_MEASURE": "d1_3",
                           "STANDIN_LINE": "Note: Starting source stepping\n"
                                           "Note: Source stepping completed\nd1_3 = 1.281168e-10"},
           [])

# point of each fault, named after the cell and corner
POINTS = {
    "missing_netlist": [],
    "other_subcircuit": [],
    "ngspice_exits_1": [],
    "ngspice_error": ["slew 0.2 ns"],
    "garbled_value": ["slew 0.2 ns", "load 0.008 pF"],
    "nan_value": ["slew 0.2 ns", "load 0.045 pF"],
    "missing_measure": ["slew 0.2 ns", "load 0.008 pF"],
    "repeated_measure": ["slew 0.2 ns", "load 0.008 pF"],
    "time_point_budget": ["slew 0.2 ns"],
}

# expected misses
CRASHES = {}
UNNAMED = {}


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    """Characterise a case once with the stand-in ngspice first on PATH."""
    done = {}

    def start(case):
        if case not in done:
            cell, settings, _ = FAULTS.get(case, STEPPED if case == "stepped" else PASSING)
            out = tmp_path_factory.mktemp(case)
            environment = dict(os.environ, PATH=f"{STANDIN.parent}{os.pathsep}{os.environ['PATH']}",
                               **{key: str(value) for key, value in settings.items()})
            environment.setdefault("PDK_ROOT", str(out))
            assert shutil.which("ngspice", path=environment["PATH"]) == str(STANDIN)
            print(f"characterising {cell} for {case}")
            done[case] = subprocess.run(
                [sys.executable, str(SCRIPT), "--corner", CORNER, "--jobs", "1",
                 "--cells-file", str(CASES / "cells.toml"), "--limits", str(CASES / "corners.toml"),
                 "--netlists", str(CASES / "netlists"), "--lef", str(CASES / "lef"),
                 "--out", str(out), cell],
                capture_output=True, text=True, timeout=60, env=environment), out
        return done[case]
    return start


def fail_lines(result):
    return [line for line in result.stdout.splitlines() if line.startswith("FAIL  ")]


def listed(misses):
    """Every faulty case, those in misses marked as expected misses."""
    return [pytest.param(case, marks=pytest.mark.xfail(strict=True, reason=misses[case])) if case in misses
            else case for case in FAULTS]


# stand-in runs

def test_saved_log_passes(run):
    result, out = run("saved_log")
    assert result.returncode == 0, result.stdout + result.stderr
    written = json.loads((out / CORNER / "gbhv__inv_1" / "result.json").read_text())
    assert written["area_um2"] == pytest.approx(1.44 * 4.07)
    assert written["cell_rise"] == json.loads(SAVED.read_text())["cell_rise"]


def test_stepped_operating_point_is_reported(run):
    result, out = run("stepped")
    assert result.returncode == 0, result.stdout + result.stderr
    note = f"note  gbhv__inv_1 at {CORNER}: an operating point needed source stepping at slew 0.2 ns"
    assert note in result.stdout.splitlines(), result.stdout
    written = json.loads((out / CORNER / "gbhv__inv_1" / "result.json").read_text())
    assert written["stepped"] == ["source stepping at slew 0.2 ns"]


def test_plain_operating_points_report_nothing(run):
    result, out = run("saved_log")
    assert "note  " not in result.stdout
    assert json.loads((out / CORNER / "gbhv__inv_1" / "result.json").read_text())["stepped"] == []


@pytest.mark.parametrize("case", listed(CRASHES))
def test_run_fails(run, case):
    cell, _, words = FAULTS[case]
    result, _ = run(case)
    assert result.returncode == 1, result.stdout + result.stderr
    lines = [line for line in fail_lines(result) if line.startswith(f"FAIL  {cell}")]
    assert len(lines) == 1, result.stdout + result.stderr
    for word in words:
        assert word in lines[0], f"{word!r} not in:\n{result.stdout}"


@pytest.mark.parametrize("case", listed(UNNAMED))
def test_fail_line_names_corner_and_point(run, case):
    cell = FAULTS[case][0]
    lines = fail_lines(run(case)[0])
    assert any(line.startswith(f"FAIL  {cell} at {CORNER}") and all(word in line for word in POINTS[case])
               for line in lines), lines


# parsing and tables

@pytest.fixture(scope="module")
def tabled():
    return characterise.tables(INV, TT, *characterise.parse(LOG.read_text(), INV, TT))


def test_saved_log_gives_the_saved_result(tabled):
    saved = json.loads(SAVED.read_text())
    found = json.loads(json.dumps(tabled))
    for key in ("rise_capacitance_pf", "fall_capacitance_pf"):
        del saved[key], found[key]
    for key in ("ports", "area_um2", "seconds"):
        del saved[key]
    assert found == saved
    assert not characterise.growth_faults(tabled)


def test_pin_capacitance_is_taken_at_0p2_ns(tabled):
    rise, fall = tabled["capacitance_by_slew_pf"][INV.slews.index(0.2)]
    assert (tabled["rise_capacitance_pf"], tabled["fall_capacitance_pf"]) == (rise, fall)


@pytest.mark.parametrize("lines, found", [
    (["Note: Starting dynamic gmin stepping", "char slew 0.0333333e-9"], ["dynamic gmin stepping at leakage"]),
    (["char slew 0.0333333e-9", "char slew 0.1e-9", "Note: Starting true gmin stepping",
      "Note: Starting source stepping"],
     ["true gmin stepping at slew 0.06 ns", "source stepping at slew 0.06 ns"]),
    (["char slew 0.0333333e-9", "Note: Source stepping completed"], []),
])
def test_stepping_is_placed_by_phase(lines, found):
    assert characterise.stepped("\n".join(lines), INV) == found


def test_stepping_of_a_real_run():
    text = (ROOT / "tests" / "cases" / "sizing" / "stepped_op.out").read_text()
    assert characterise.stepped(text, INV) == [f"{kind} stepping at leakage" for kind in
                                               ("dynamic gmin", "true gmin", "source")]


def test_real_ngspice_budget_is_seen(tmp_path):
    deck = ("rc ladder\nV1 a 0 PULSE(0 1 0.1n 0.1n 0.1n 5n 10n)\nR1 a b 1k\nC1 b 0 1p\n"
            ".control\nstop after 200\ntran 1p 10n 0 10p\n.endc\n.end\n")
    log = characterise.run_ngspice(tmp_path / "run", deck, "rc ladder")
    assert characterise.BUDGET_MET.search(log), log


def test_deck_bounds_every_transient_by_count():
    deck = characterise.deck(INV, TT, ["A", "Y", "VGND", "VNB", "VPB", "VPWR"], "cell.spice", "kit")
    control = deck.split(".control", 1)[1]
    assert f"stop after {characterise.TIME_POINTS}" in control.split("foreach", 1)[0]
    assert ".option klu pivrel=0.1 trtol=0.003" in deck
    assert f"tran 1p $&stop 0 {characterise.MAX_STEP_PS}p" in control
    assert "timeout" not in SCRIPT.read_text()


@pytest.mark.parametrize("names", [("gbhv__inv_1", "gbhv__clkbuf_8"), ("gbhv__clkbuf_8", "gbhv__inv_1")])
def test_largest_netlist_runs_first(names, tmp_path):
    (tmp_path / "gbhv__inv_1.spice").write_text("x" * 100)
    (tmp_path / "gbhv__clkbuf_8.spice").write_text("x" * 101)
    cells = {name: characterise.Cell(name, INV.slews, INV.loads, INV.function) for name in names}
    cells["gbhv__tap_2"] = characterise.Cell("gbhv__tap_2", INV.slews, physical="tap")
    jobs = [(cells[name], corner) for corner in ("tt", "ss") for name in (*names, "gbhv__tap_2")]
    order = [(cell.name, corner) for cell, corner in characterise.run_order(jobs, tmp_path)]
    assert order == [("gbhv__clkbuf_8", "tt"), ("gbhv__clkbuf_8", "ss"), ("gbhv__inv_1", "tt"),
                     ("gbhv__inv_1", "ss"), ("gbhv__tap_2", "tt"), ("gbhv__tap_2", "ss")]


# delay growth with load

def grown(table, last):
    """A 2 by 3 result whose given table ends its 0.2 ns row at last."""
    result = {"cell": "gbhv__inv_1", "corner": CORNER, "slews_ns": [0.1, 0.2], "loads_pf": [0.01, 0.02, 0.04]}
    for key in ("cell_rise", "cell_fall"):
        result[key] = [[0.1, 0.2, 0.4], [0.15, 0.25, last if key == table else 0.45]]
    return result


@pytest.mark.parametrize("table", ["cell_rise", "cell_fall"])
def test_tiny_fall_with_load_is_a_fault(table):
    faults = characterise.growth_faults(grown(table, np.nextafter(0.25, 0)))
    assert len(faults) == 1
    assert table in faults[0] and "slew 0.2 ns, from 0.02 to 0.04 pF" in faults[0]


@pytest.mark.parametrize("table", ["cell_rise", "cell_fall"])
def test_flat_step_is_a_fault(table):
    faults = characterise.growth_faults(grown(table, 0.25))
    assert len(faults) == 1
    assert table in faults[0] and "slew 0.2 ns, from 0.02 to 0.04 pF" in faults[0]


@pytest.mark.parametrize("table", ["cell_rise", "cell_fall"])
def test_tiny_growth_passes(table):
    assert characterise.growth_faults(grown(table, np.nextafter(0.25, 1))) == []


# settings

@pytest.mark.parametrize("name", ["cells_loads_fall.toml", "cells_loads_repeat.toml"])
def test_loads_that_do_not_rise_fail(name):
    with pytest.raises(characterise.CharError, match="gbhv__inv_1: loads_pf must rise"):
        characterise.read_cells(CASES / name)


def test_slews_without_the_capacitance_point_fail():
    with pytest.raises(characterise.CharError, match="slews lack 0.2 ns"):
        characterise.read_cells(CASES / "cells_no_capacitance_slew.toml")
