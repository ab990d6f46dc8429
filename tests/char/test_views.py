"""Liberty and Verilog view tests"""

import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "char"
LIBRARY = "gbhv__tt_025C_3v30"

sys.path.insert(0, str(ROOT / "char"))
import liberty  # noqa: E402
import verilog  # noqa: E402


# result.json files of char/characterise.py runs at tt_025C_3v30

def saved(cell):
    return json.loads((CASES / "results" / f"{cell}.json").read_text())


def written_cell(result):
    return liberty.parse(liberty.library([result])).one("cell", result["cell"])


def gridded(slews, loads=(0.01, 0.02, 0.04, 0.08, 0.16)):
    """An inverter result whose tables give their own row and column, as row + 1 + (column + 1) / 10."""
    result = saved("gbhv__inv_1")
    result["slews_ns"], result["loads_pf"] = list(slews), list(loads)
    for offset, key in enumerate(("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                  "rise_power", "fall_power")):
        result[key] = [[i + 1 + (j + 1) / 10 + offset / 100 for j in range(len(loads))]
                       for i in range(len(slews))]
    return result


# OpenSTA

def test_opensta_reads_the_library(tmp_path):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    results = [saved(cell) for cell in ("gbhv__inv_1", "gbhv__clkbuf_8", "gbhv__tap_2", "gbhv__fill_1")]
    (tmp_path / f"{LIBRARY}.lib").write_text(liberty.library(results))
    (tmp_path / "read.tcl").write_text(
        f"read_liberty {LIBRARY}.lib\n"
        f"puts \"cells [llength [get_lib_cells {LIBRARY}/*]]\"\n"
        "foreach cell {gbhv__inv_1 gbhv__clkbuf_8} {\n"
        f"    puts \"capacitance $cell [get_property [get_lib_pins {LIBRARY}/$cell/A] capacitance]\"\n"
        "}\n")
    print(f"reading {LIBRARY}.lib in {sta}")
    run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", "read.tcl"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=60)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert not re.search(r"warning|error", output, re.I), output
    assert "cells 4" in output.splitlines(), output
    for result in results[:2]:
        found = re.search(rf"^capacitance {result['cell']} (\S+)$", output, re.M)
        assert found, output
        largest = max(result["rise_capacitance_pf"], result["fall_capacitance_pf"])
        assert float(found.group(1)) == pytest.approx(largest, abs=1e-6)


# Liberty writer

@pytest.mark.parametrize("rise, fall", [(0.005, 0.004), (0.004, 0.005)])
def test_pin_capacitance_is_the_larger(rise, fall):
    result = saved("gbhv__inv_1")
    result["rise_capacitance_pf"], result["fall_capacitance_pf"] = rise, fall
    pin = written_cell(result).one("pin", "A")
    assert float(pin.attributes["capacitance"]) == 0.005
    assert (float(pin.attributes["rise_capacitance"]), float(pin.attributes["fall_capacitance"])) == (rise, fall)


def test_leakage_is_the_mean_of_the_states():
    result = saved("gbhv__inv_1")
    result["leakage_nw"] = {"!A": 30.0, "A": 10.0}
    cell = written_cell(result)
    assert float(cell.attributes["cell_leakage_power"]) == 20.0
    states = {group.attributes["when"]: float(group.attributes["value"]) for group in cell.find("leakage_power")}
    assert states == {"!A": 30.0, "A": 10.0}


def test_written_tables_read_back():
    result = saved("gbhv__clkbuf_8")
    timing = written_cell(result).one("pin", "X").one("timing")
    assert timing.attributes["timing_sense"] == "positive_unate"
    for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        slews, loads, rows = liberty.read_table(timing.one(key))
        assert (slews, loads) == (result["slews_ns"], result["loads_pf"])
        assert rows == [[pytest.approx(value, abs=1e-6) for value in row] for row in result[key]]


# Liberty reader

def test_reader_reads_a_good_file():
    top = liberty.parse((CASES / "liberty" / "good.lib").read_text())
    assert top.name() == LIBRARY
    assert top.attributes["capacitive_load_unit"] == ["1", "pf"]
    cell = top.one("cell", "gbhv__inv_1")
    assert cell.attributes["area"] == "5.8608"
    output = cell.one("pin", "Y")
    assert output.attributes["function"] == "!A"
    assert liberty.read_table(output.one("timing").one("cell_rise")) == \
        ([0.1, 0.2], [0.01, 0.02, 0.04], [[0.11, 0.18, 0.33], [0.17, 0.24, 0.39]])


@pytest.mark.parametrize("name, words", [
    ("unclosed.lib", "group library gbhv__tt_025C_3v30 is not closed"),
    ("no_value.lib", "attribute area has no value"),
    ("trailing.lib", "text after the library group"),
    ("repeated.lib", "cell gbhv__inv_1: attribute area is given twice"),
])
def test_reader_fails_on_a_garbled_file(name, words):
    with pytest.raises(liberty.LibertyError, match=words):
        liberty.parse((CASES / "liberty" / name).read_text())


# Verilog writer

def test_specify_delays_at_0p2_ns_and_load_index_3():
    text = verilog.model(written_cell(gridded([0.1, 0.2, 0.5])))
    assert "    (A => Y) = (2.4000, 2.4100);" in text.splitlines()
    assert "input transition of 0.2 ns and a load of 0.08 pF" in text


@pytest.mark.parametrize("cell, line", [
    ("gbhv__clkbuf_8", "  buf (X, A);"),
    ("gbhv__inv_1", "  assign Y = ~A;"),
])
def test_buffer_is_a_buf_gate_and_inverter_an_assign(cell, line):
    lines = verilog.model(written_cell(saved(cell))).splitlines()
    assert line in lines
    assert len([text for text in lines if re.match(r"  (buf|assign) ", text)]) == 1


def test_model_fails_without_a_0p2_ns_point():
    with pytest.raises(verilog.VerilogError, match="cell_rise has no index_1 point at 0.2 ns"):
        verilog.model(written_cell(gridded([0.1, 0.25, 0.5])))
