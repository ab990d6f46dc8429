"""Liberty shift study tests"""

import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "char"
SCRIPT = ROOT / "char" / "lib_shift.py"
TT, SS = "tt_025C_3v30", "ss_100C_3v00"
CONDITIONS = {TT: ("tt", 3.3, 25.0), SS: ("ss", 3.0, 100.0)}
SLEWS = [0.1, 0.2, 0.4]
LOADS = [0.01, 0.02, 0.04]
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")

sys.path.insert(0, str(ROOT / "char"))
import lib_shift  # noqa: E402
import liberty  # noqa: E402


def result(cell="gbhv__inv_1", corner=TT, **changes):
    """An inverter result whose tables hold 1.0 everywhere, with changes given as
    table=[(i, j, value), ...] or as whole fields."""
    data = json.loads((CASES / "results" / "gbhv__inv_1.json").read_text())
    data["cell"], data["corner"] = cell, corner
    data["process"], data["vdd"], data["temp"] = CONDITIONS[corner]
    data["slews_ns"], data["loads_pf"] = list(SLEWS), list(LOADS)
    data["rise_capacitance_pf"], data["fall_capacitance_pf"] = 0.004, 0.003
    data["leakage_nw"] = {"!A": 0.01, "A": 0.01}
    for table in TABLES:
        data[table] = [[1.0] * len(LOADS) for _ in SLEWS]
    for key, change in changes.items():
        if key in TABLES:
            for i, j, value in change:
                data[key][i][j] = value
        else:
            data[key] = change
    return data


def write(folder, results, corner=TT):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"gbhv__{corner}.lib"
    path.write_text(liberty.library(results))
    return path


def pair(tmp_path, before, after, corner=TT):
    """Reference and other Liberty files of one corner."""
    return write(tmp_path / "lib", before, corner), write(tmp_path / "build", after, corner)


def row(rows, cell, kind):
    found = [r for r in rows if r[:2] == (cell, kind)]
    assert len(found) == 1, rows
    return found[0][2:]


def run(tmp_path, *corners, capsys):
    corners = corners or (TT,)
    options = [word for corner in corners for word in ("--corner", corner)]
    capsys.readouterr()
    code = lib_shift.main([str(tmp_path / "lib"), str(tmp_path / "build"), *options])
    captured = capsys.readouterr()
    print(captured.err)
    return code, captured.out, captured.err


def list_tables(text):
    """Title, header and rows of each list-table in the output."""
    tables = []
    for block in re.split(r"\n(?=\.\. list-table::)", text)[1:]:
        title = block.splitlines()[0].split("::", 1)[1].strip()
        rows = []
        for line in block.splitlines()[4:]:
            if line.startswith("   * -"):
                rows.append([line[6:].strip()])
            elif line.startswith("     -"):
                rows[-1].append(line[6:].strip())
            elif line.strip():
                break
        tables.append((title, rows[0], rows[1:]))
    return tables


# output form

def test_same_files_show_no_change(tmp_path, capsys):
    print("checking a set compared with itself gives zero rows and a well-formed header")
    tap = json.loads((CASES / "results" / "gbhv__tap_2.json").read_text())
    results = [result(), result("gbhv__inv_4"), tap]
    write(tmp_path / "lib", results)
    write(tmp_path / "build", results)
    code, out, _ = run(tmp_path, capsys=capsys)
    assert code == 0
    first = out.splitlines()[0]
    assert first == (f"These tables were written by ``$PYTHON_EXE char/lib_shift.py {tmp_path / 'lib'} "
                     f"{tmp_path / 'build'} --corner {TT}``.")
    assert "at least a tenth of the largest magnitude in their table" in out
    tables = list_tables(out)
    assert [title for title, _, _ in tables] == [TT, "all cells and corners"]
    _, header, rows = tables[0]
    assert len(rows) == 2 * len(lib_shift.KINDS)
    assert {r[0] for r in rows} == {"``gbhv__inv_1``", "``gbhv__inv_4``"}
    for items in rows:
        assert len(items) == len(header)
        assert items[2].startswith("0 ") and items[3] == "" and items[4] == "0%" and items[5] == ""
    assert len(tables[1][2]) == len(lib_shift.KINDS)


@pytest.mark.parametrize("change, kind, printed", [
    ({"cell_fall": [(1, 2, 1.0123)]}, "cell_fall", ["+12.300 ps", "0.2 ns, 0.04 pF", "+1.23%", "0.2 ns, 0.04 pF"]),
    ({"fall_power": [(2, 0, 0.9975)]}, "fall_power", ["-2.5 fJ", "0.4 ns, 0.01 pF", "-0.25%", "0.4 ns, 0.01 pF"]),
    ({"fall_capacitance_pf": 0.0033}, "pin capacitance",
     ["+0.300 fF", "fall_capacitance of pin A", "+10.00%", "fall_capacitance of pin A"]),
    ({"leakage_nw": {"!A": 0.01, "A": 0.0125}}, "leakage",
     ["+2.5 pW", 'leakage_power when "A"', "+25.00%", 'leakage_power when "A"']),
], ids=["delay", "energy", "capacitance", "leakage"])
def test_one_change_is_printed_in_its_unit(tmp_path, capsys, change, kind, printed):
    print(f"checking one change of {kind} is printed as {printed[0]}")
    write(tmp_path / "lib", [result()])
    write(tmp_path / "build", [result(**change)])
    code, out, _ = run(tmp_path, capsys=capsys)
    assert code == 0
    (_, _, rows), (_, _, summary) = list_tables(out)
    for items in rows:
        if items[1] == kind:
            assert items[2:] == printed
        else:
            assert items[2].startswith("0 "), items
    assert [items for items in summary if items[0] == kind] == \
        [[kind, printed[0], f"``gbhv__inv_1``, {TT}, {printed[1]}", printed[2], f"``gbhv__inv_1``, {TT}, {printed[3]}"]]


# the tenth rule

@pytest.mark.parametrize("largest, edge, counted", [
    (2.0, 0.2, True),
    (2.0, 0.199999, False),
    (-2.0, -0.2, True),
    (-2.0, 0.199999, False),
])
def test_entry_at_a_tenth_of_the_largest_counts(tmp_path, largest, edge, counted):
    print(f"checking an entry of {edge} against a largest of {largest} is {'' if counted else 'not '}counted")
    before = result(fall_power=[(0, 0, largest), (1, 2, edge)])
    after = result(fall_power=[(0, 0, largest), (1, 2, round(edge * 1.1, 6)), (2, 1, 1.05)])
    rows = lib_shift.compare(*pair(tmp_path, [before], [after]), TT)
    change, relative = row(rows, "gbhv__inv_1", "fall_power")
    assert change.value == pytest.approx(0.05)
    if counted:
        assert relative.value == pytest.approx(0.1 if edge > 0 else -0.1)
        assert relative.where == "0.2 ns, 0.04 pF"
    else:
        assert relative.value == pytest.approx(0.05)
        assert relative.where == "0.4 ns, 0.02 pF"


# the largest change in either order

# Entry P is 1.0 and Q 0.5, so P's change is the larger one and Q's the larger relative one.
@pytest.mark.parametrize("p_change, q_change", [(0.004, 0.003), (-0.004, 0.003), (0.004, -0.003)])
@pytest.mark.parametrize("p_first", [True, False], ids=["p_first", "q_first"])
def test_largest_change_in_a_table(tmp_path, p_change, q_change, p_first):
    print(f"checking changes {p_change} of 1.0 and {q_change} of 0.5, P {'first' if p_first else 'second'}")
    p_at, q_at = ((0, 1), (2, 2)) if p_first else ((2, 2), (0, 1))
    before = result(cell_rise=[(*q_at, 0.5)])
    after = result(cell_rise=[(*p_at, 1.0 + p_change), (*q_at, 0.5 + q_change)])
    rows = lib_shift.compare(*pair(tmp_path, [before], [after]), TT)
    change, relative = row(rows, "gbhv__inv_1", "cell_rise")
    point = {(0, 1): "0.1 ns, 0.02 pF", (2, 2): "0.4 ns, 0.04 pF"}
    assert change.value == pytest.approx(p_change)
    assert change.where == point[p_at]
    assert relative.value == pytest.approx(q_change / 0.5)
    assert relative.where == point[q_at]


@pytest.mark.parametrize("after, value, where", [
    ({"!A": 0.013, "A": 0.008}, 0.003, 'leakage_power when "!A"'),
    ({"!A": 0.012, "A": 0.007}, -0.003, 'leakage_power when "A"'),
])
def test_largest_leakage_change_in_either_order(tmp_path, after, value, where):
    print(f"checking leakage {after} against 10 pW in both states picks {where}")
    rows = lib_shift.compare(*pair(tmp_path, [result()], [result(leakage_nw=after)]), TT)
    change, relative = row(rows, "gbhv__inv_1", "leakage")
    assert (change.value, change.where) == (pytest.approx(value), where)
    assert (relative.value, relative.where) == (pytest.approx(value / 0.01), where)


@pytest.mark.parametrize("rise, fall, value, where", [
    (0.0045, 0.0031, 0.0005, "capacitance of pin A"),
    (0.0042, 0.0026, -0.0004, "fall_capacitance of pin A"),
])
def test_largest_capacitance_change_in_either_order(tmp_path, rise, fall, value, where):
    print(f"checking rise {rise} and fall {fall} pF against 0.004 and 0.003 picks {where}")
    after = result(rise_capacitance_pf=rise, fall_capacitance_pf=fall)
    rows = lib_shift.compare(*pair(tmp_path, [result()], [after]), TT)
    change, relative = row(rows, "gbhv__inv_1", "pin capacitance")
    assert (change.value, change.where) == (pytest.approx(value), where)
    assert relative.value == pytest.approx(-0.4 / 3 if value < 0 else 0.125)


@pytest.mark.parametrize("changes, printed, percent, where", [
    ({("gbhv__inv_1", TT): 1.003, ("gbhv__inv_4", TT): 0.995}, "-5.000 ps", "-0.50%", f"``gbhv__inv_4``, {TT}"),
    ({("gbhv__inv_1", TT): 0.995, ("gbhv__inv_4", TT): 1.003}, "-5.000 ps", "-0.50%", f"``gbhv__inv_1``, {TT}"),
    ({("gbhv__inv_1", TT): 1.003, ("gbhv__inv_1", SS): 1.005}, "+5.000 ps", "+0.50%", f"``gbhv__inv_1``, {SS}"),
    ({("gbhv__inv_1", TT): 1.005, ("gbhv__inv_1", SS): 1.003}, "+5.000 ps", "+0.50%", f"``gbhv__inv_1``, {TT}"),
], ids=["cells_larger_second", "cells_larger_first", "corners_larger_second", "corners_larger_first"])
def test_summary_keeps_the_largest_over_cells_and_corners(tmp_path, capsys, changes, printed, percent, where):
    print(f"checking the summary of cell_fall changes {changes} is {printed} in {where}")
    for corner in (TT, SS):
        cells = ("gbhv__inv_1", "gbhv__inv_4")
        write(tmp_path / "lib", [result(cell, corner) for cell in cells], corner)
        write(tmp_path / "build", [result(cell, corner, cell_fall=[(1, 1, changes.get((cell, corner), 1.0))])
                                   for cell in cells], corner)
    code, out, _ = run(tmp_path, TT, SS, capsys=capsys)
    assert code == 0
    summary = list_tables(out)[-1][2]
    assert [items for items in summary if items[0] == "cell_fall"] == \
        [["cell_fall", printed, f"{where}, 0.2 ns, 0.02 pF", percent,
          f"{where}, 0.2 ns, 0.02 pF"]]


def second_arc(text, related, value="1.000000"):
    """The text with the inverter's timing group given again for another related pin,
    with the first cell_rise entry of the copy set to value."""
    arc = re.search(r"\n( *)timing \(\) \{.*?\n\1\}", text, re.S).group(0)
    copy = arc.replace('related_pin : "A"', f'related_pin : "{related}"')
    copy = copy.replace('values ("1.000000', f'values ("{value}', 1)
    return text.replace(arc, arc + copy)


def test_several_arcs_name_the_arc(tmp_path):
    print("checking a change in a second arc names that arc")
    reference, other = pair(tmp_path, [result()], [result(cell_rise=[(2, 2, 1.002)])])
    reference.write_text(second_arc(reference.read_text(), "B"))
    other.write_text(second_arc(other.read_text(), "B", "1.004000"))
    change, relative = row(lib_shift.compare(reference, other, TT), "gbhv__inv_1", "cell_rise")
    assert (change.value, change.where) == (pytest.approx(0.004), "cell_rise of pin Y from B, 0.1 ns, 0.01 pF")
    assert relative.where == "cell_rise of pin Y from B, 0.1 ns, 0.01 pF"


# inputs that cannot be compared

def cut_group(text, kind):
    return re.sub(rf'\n *{kind} \("[^"]*"\) {{.*?\n *}}', "", text, count=1, flags=re.S)


def in_other(change):
    def damage(tmp_path):
        path = tmp_path / "build" / f"gbhv__{TT}.lib"
        path.write_text(change(path.read_text()))
    return damage


def in_reference(change):
    def damage(tmp_path):
        path = tmp_path / "lib" / f"gbhv__{TT}.lib"
        path.write_text(change(path.read_text()))
    return damage


def rewrite(folder, **changes):
    def damage(tmp_path):
        write(tmp_path / folder, [result(**changes), result("gbhv__inv_4")])
    return damage


def no_capacitance(tmp_path):
    for folder in ("lib", "build"):
        path = tmp_path / folder / f"gbhv__{TT}.lib"
        path.write_text(re.sub(r"\n *(rise_|fall_)?capacitance : .*;", "", path.read_text()))


def remove_file(tmp_path):
    (tmp_path / "build" / f"gbhv__{TT}.lib").unlink()


def other_corner(tmp_path):
    write(tmp_path / "build", [result(corner=SS)], SS).rename(tmp_path / "build" / f"gbhv__{TT}.lib")


def only_in(folder):
    def damage(tmp_path):
        write(tmp_path / folder, [result(), result("gbhv__inv_4"), result("gbhv__clkbuf_8")])
    return damage


REFERENCE = "{tmp}/lib/gbhv__tt_025C_3v30.lib"
OTHER = "{tmp}/build/gbhv__tt_025C_3v30.lib"
ARC = "of pin Y from A"


@pytest.mark.parametrize("damage, message", [
    (remove_file, f"{OTHER}: cannot read: No such file or directory"),
    (other_corner, f"{OTHER}: library 'gbhv__ss_100C_3v00', not gbhv__{TT} of corner {TT}"),
    (only_in("lib"), f"{OTHER}: gbhv__clkbuf_8: the cell is missing, {REFERENCE} has it"),
    (only_in("build"), f"{REFERENCE}: gbhv__clkbuf_8: the cell is missing, {OTHER} has it"),
    (in_other(lambda text: cut_group(text, "cell_fall")),
     f"{OTHER}: gbhv__inv_1: cell_fall {ARC} is missing, {REFERENCE} has it"),
    (in_reference(lambda text: cut_group(text, "fall_power")),
     f"{REFERENCE}: gbhv__inv_1: fall_power {ARC} is missing, {OTHER} has it"),
    (in_other(lambda text: text.replace("            rise_capacitance : 0.004000;\n", "", 1)),
     f"{OTHER}: gbhv__inv_1: rise_capacitance of pin A is missing, {REFERENCE} has it"),
    (rewrite("build", leakage_nw={"!A": 0.01}),
     f'{OTHER}: gbhv__inv_1: leakage_power when "A" is missing, {REFERENCE} has it'),
    (rewrite("build", slews_ns=[0.1, 0.25, 0.4]),
     f"{OTHER}: gbhv__inv_1: cell_rise {ARC}: index_1 \\(0.1, 0.25, 0.4\\) differs from {REFERENCE} "
     "\\(0.1, 0.2, 0.4\\)"),
    (rewrite("build", loads_pf=[0.01, 0.02, 0.05]),
     f"{OTHER}: gbhv__inv_1: cell_rise {ARC}: index_2 \\(0.01, 0.02, 0.05\\) differs from {REFERENCE} "
     "\\(0.01, 0.02, 0.04\\)"),
    (in_other(lambda text: text.replace('"1.000000, 1.000000, 1.000000", \\\n', '"1.000000, 1.0x0000, 1.000000", \\\n', 1)),
     f"{OTHER}: gbhv__inv_1: cell_rise {ARC}: not a list of numbers: '1.000000, 1.0x0000"),
    (in_other(lambda text: text.replace("capacitance : 0.004000;", "capacitance : 0.0040.00;", 1)),
     f"{OTHER}: gbhv__inv_1: capacitance of pin A: not a list of numbers: '0.0040.00'"),
    (rewrite("build", cell_rise=[(2, 1, float("nan"))]), f"{OTHER}: gbhv__inv_1: cell_rise {ARC}: not a list of numbers: .*nan"),
    (rewrite("lib", slews_ns=[0.1, float("inf"), 0.4]), f"{REFERENCE}: gbhv__inv_1: cell_rise {ARC}: not a list of numbers: '0.1, inf"),
    (rewrite("build", leakage_nw={"!A": 0.01, "A": float("nan")}),
     f'{OTHER}: gbhv__inv_1: cell_leakage_power: not a list of numbers: .nan'),
    (no_capacitance, f"{REFERENCE}: gbhv__inv_1: no pin capacitance to compare"),
    (in_other(lambda text: second_arc(text, "A")), f"{OTHER}: gbhv__inv_1: cell_rise {ARC} is given twice"),
    (in_other(lambda text: text[:text.rfind("\n    cell (")]),
     f"{OTHER}: group library gbhv__{TT} is not closed"),
], ids=["missing_file", "wrong_corner", "cell_only_in_reference", "cell_only_in_other",
        "table_only_in_reference", "table_only_in_other", "capacitance_only_in_reference",
        "leakage_state_only_in_reference", "index_1_differs", "index_2_differs", "garbled_table_number",
        "garbled_capacitance", "nan_in_table", "inf_in_index", "nan_in_leakage", "no_capacitance", "arc_given_twice",
        "cut_file"])
def test_input_that_cannot_be_compared_fails(tmp_path, capsys, damage, message):
    print(f"checking the run fails with {message}")
    write(tmp_path / "lib", [result(), result("gbhv__inv_4")])
    write(tmp_path / "build", [result(), result("gbhv__inv_4")])
    damage(tmp_path)
    code, out, err = run(tmp_path, capsys=capsys)
    assert code == 1
    assert out == ""
    assert re.search("^FAIL  " + message.format(tmp=re.escape(str(tmp_path))), err, re.M), err


@pytest.mark.parametrize("corners, message", [
    ((), "FAIL  no --corner given"),
    ((TT, TT), f"FAIL  corner {TT} is given twice"),
])
def test_corner_options_that_cannot_be_used_fail(tmp_path, capsys, corners, message):
    print(f"checking corners {corners} fail")
    write(tmp_path / "lib", [result()])
    write(tmp_path / "build", [result()])
    options = [word for corner in corners for word in ("--corner", corner)]
    assert lib_shift.main([str(tmp_path / "lib"), str(tmp_path / "build"), *options]) == 1
    assert message in capsys.readouterr().err


def test_garbled_file_fails_the_script_without_a_traceback(tmp_path):
    print("checking the script exits 1 on a garbled file")
    write(tmp_path / "lib", [result()])
    write(tmp_path / "build", [result(cell_rise=[(0, 0, float("nan"))])])
    run = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "lib"), str(tmp_path / "build"),
                          "--corner", TT], capture_output=True, text=True, timeout=60)
    print(run.stderr)
    assert run.returncode == 1
    assert run.stdout == ""
    assert (f"FAIL  {tmp_path / 'build'}/gbhv__{TT}.lib: gbhv__inv_1: cell_rise {ARC}: "
            "not a list of numbers") in run.stderr
    assert "Traceback" not in run.stderr


# Python's float takes an underscore between digits, so a garbled "1.0_5" would read as 1.05
def test_underscore_in_a_number_fails(tmp_path, capsys):
    print("checking a number with an underscore fails")
    write(tmp_path / "lib", [result()])
    write(tmp_path / "build", [result()])
    in_other(lambda text: text.replace("capacitance : 0.004000;", "capacitance : 0.004_000;", 1))(tmp_path)
    code, _, _ = run(tmp_path, capsys=capsys)
    assert code == 1
