#!/usr/bin/env python3
"""Liberty shift between two builds"""

import argparse
import shlex
import sys
from pathlib import Path

import liberty

TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER = ("rise_power", "fall_power")
CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")
PIN_CAPACITANCE = "pin capacitance"
LEAKAGE = "leakage"
KINDS = TIMING + POWER + (PIN_CAPACITANCE, LEAKAGE)

# Every figure is printed at a thousandth of its unit in the file (ns, pJ, pF, nW).
UNIT = {**{kind: "ps" for kind in TIMING}, **{kind: "fJ" for kind in POWER},
        PIN_CAPACITANCE: "fF", LEAKAGE: "pW"}
FORMAT = {"ps": "{:+.3f}", "fF": "{:+.3f}", "fJ": "{:+.4g}", "pW": "{:+.4g}"}
FILE_UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1nW",
              "capacitive_load_unit": ["1", "pf"]}


class ShiftError(Exception):
    """Liberty files that cannot be compared."""


class Table:
    """A Liberty table, or a single value as a one-entry table without indices."""

    def __init__(self, label, rows, first=None, second=None):
        self.label = label
        self.rows = rows
        self.first = first
        self.second = second

    def point(self, i, j):
        if self.first is None:
            return self.label
        return f"{self.first[i]:g} ns, {self.second[j]:g} pF"


class Largest:
    """The value of largest magnitude offered so far and where it was."""

    def __init__(self):
        self.value = None
        self.where = None

    def offer(self, value, where):
        if self.value is None or abs(value) > abs(self.value):
            self.value, self.where = value, where


# reading

def scalar(label, text):
    if not isinstance(text, str):
        raise ShiftError(f"{label} is not a single number")
    try:
        values = liberty.numbers(text)
    except liberty.LibertyError as error:
        raise ShiftError(f"{label}: {error}") from None
    if len(values) != 1:
        raise ShiftError(f"{label} is not a single number: {text!r}")
    return Table(label, [values])


def table(label, group):
    for attribute in ("index_1", "index_2", "values"):
        if len(group.repeated.get(attribute, [])) > 1:
            raise ShiftError(f"{label}: {attribute} is given twice")
    try:
        first, second, rows = liberty.read_table(group)
    except liberty.LibertyError as error:
        raise ShiftError(f"{label}: {error}") from None
    return Table(label, rows, first, second)


def cell_figures(cell):
    """A cell's tables and values, by kind and then by label."""
    found = {kind: {} for kind in KINDS}

    def add(kind, item):
        if item.label in found[kind]:
            raise ShiftError(f"{item.label} is given twice")
        found[kind][item.label] = item

    # read leakage
    if "cell_leakage_power" in cell.attributes:
        add(LEAKAGE, scalar("cell_leakage_power", cell.attributes["cell_leakage_power"]))
    for group in cell.find("leakage_power"):
        label = f'leakage_power when "{group.attributes.get("when", "")}"'
        if "value" not in group.attributes:
            raise ShiftError(f"{label} has no value")
        add(LEAKAGE, scalar(label, group.attributes["value"]))

    for pin in cell.find("pin"):
        # read pin capacitance
        if pin.attributes.get("direction") == "input":
            for attribute in CAPACITANCES:
                if attribute in pin.attributes:
                    add(PIN_CAPACITANCE, scalar(f"{attribute} of pin {pin.name()}", pin.attributes[attribute]))

        # read delay, transition and energy tables
        for kind, names in (("timing", TIMING), ("internal_power", POWER)):
            for arc in pin.find(kind):
                related = arc.attributes.get("related_pin", "")
                for group in arc.groups:
                    label = f"{group.kind} of pin {pin.name()} from {related}"
                    if group.kind not in names:
                        raise ShiftError(f"{label} is not a table this script compares")
                    add(group.kind, table(label, group))
    return found


def read(path, corner):
    """The figures of every cell in one corner's Liberty file, in file order."""
    print(f"reading {path}", file=sys.stderr)
    try:
        top = liberty.parse(path.read_text())
    except OSError as error:
        raise ShiftError(f"{path}: cannot read: {error.strerror}") from None
    except liberty.LibertyError as error:
        raise ShiftError(f"{path}: {error}") from None

    # check library and units
    expected = f"{liberty.LIBRARY_PREFIX}__{corner}"
    if top.name() != expected:
        raise ShiftError(f"{path}: library {top.name()!r}, not {expected} of corner {corner}")
    for attribute, value in FILE_UNITS.items():
        if top.attributes.get(attribute) != value:
            raise ShiftError(f"{path}: {attribute} is {top.attributes.get(attribute)!r}, not {value!r}")

    # read cells
    cells = {}
    for cell in top.find("cell"):
        if cell.name() in cells:
            raise ShiftError(f"{path}: {cell.name()}: the cell is given twice")
        try:
            cells[cell.name()] = cell_figures(cell)
        except ShiftError as error:
            raise ShiftError(f"{path}: {cell.name()}: {error}") from None
    return cells


# comparing

def table_shift(reference, other):
    """Largest change and largest counted relative change between two tables, each with its (i, j).
    An entry counts for the relative change when its reference magnitude is at least a tenth of
    the largest in its table."""
    largest = max(abs(value) for row in reference.rows for value in row)
    change, relative = Largest(), Largest()
    for i, row in enumerate(reference.rows):
        for j, value in enumerate(row):
            difference = other.rows[i][j] - value
            change.offer(difference, (i, j))
            if value != 0 and 10 * abs(value) >= largest:
                relative.offer(difference / abs(value), (i, j))
    return change, relative


def values_text(values):
    return ", ".join(f"{value:g}" for value in values)


def same_names(reference, other, paths, prefix, what):
    """Fail on a name that only one of the two sets holds, naming the file that lacks it."""
    for mine, theirs, lacking, having in ((reference, other, paths[1], paths[0]),
                                          (other, reference, paths[0], paths[1])):
        for name in mine:
            if name not in theirs:
                raise ShiftError(f"{lacking}: {prefix}{name}{what} is missing, {having} has it")


def cell_shift(cell, kind, reference, other, paths):
    """Largest change and largest relative change of one kind over a cell's tables."""
    same_names(reference, other, paths, f"{cell}: ", "")
    if not reference:
        raise ShiftError(f"{paths[0]}: {cell}: no {kind} to compare")

    change, relative = Largest(), Largest()
    for label, before in reference.items():
        after = other[label]
        for name, mine, theirs in (("index_1", before.first, after.first),
                                   ("index_2", before.second, after.second)):
            if mine != theirs:
                raise ShiftError(f"{paths[1]}: {cell}: {label}: {name} ({values_text(theirs)}) differs "
                                 f"from {paths[0]} ({values_text(mine)})")
        largest, largest_relative = table_shift(before, after)
        prefix = f"{label}, " if len(reference) > 1 and before.first is not None else ""
        change.offer(largest.value, prefix + before.point(*largest.where))
        if largest_relative.value is not None:
            relative.offer(largest_relative.value, prefix + before.point(*largest_relative.where))
    return change, relative


def compare(reference_path, other_path, corner):
    """Rows of (cell, kind, change, relative) of one corner, cells in the reference's order."""
    paths = (reference_path, other_path)
    reference, other = read(reference_path, corner), read(other_path, corner)
    same_names(reference, other, paths, "", ": the cell")

    rows = []
    for cell, figures in reference.items():
        timed = any(figures[kind] or other[cell][kind] for kind in TIMING)
        if not timed:
            continue
        for kind in KINDS:
            change, relative = cell_shift(cell, kind, figures[kind], other[cell][kind], paths)
            rows.append((cell, kind, change, relative))
    print(f"{corner}: {len(rows) // len(KINDS)} cells with timing compared", file=sys.stderr)
    return rows


# report

def change_text(kind, value):
    if value == 0:
        return f"0 {UNIT[kind]}"
    return f"{FORMAT[UNIT[kind]].format(1000 * value)} {UNIT[kind]}"


def relative_text(value):
    if value is None:
        return "no entry counted"
    if value == 0:
        return "0%"
    return f"{100 * value:+.2f}%"


def list_table(title, widths, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1",
             f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}".rstrip())
        lines += [f"     - {item}".rstrip() for item in row[1:]]
    return lines + [""]


def report(command, reference, other, by_corner):
    lines = [
        f"These tables were written by ``{command}``.",
        "",
        f"Each row gives the largest change of one kind of figure in one cell, ``{other}`` less "
        f"``{reference}``, over every entry of its tables, and the point where it falls "
        "(input transition in ns, load in pF). Delays and transitions are in ps, internal energy "
        "in fJ, pin capacitance in fF and leakage in pW. The relative change is taken against "
        f"``{reference}`` and counts only the entries whose magnitude in ``{reference}`` is at least "
        "a tenth of the largest magnitude in their table. A single value, such as a pin "
        "capacitance or a leakage state, is a table of its own.",
        "",
    ]
    header = ["cell", "figure", "largest change", "at", "largest change (%)", "at"]
    summary = {kind: (Largest(), Largest()) for kind in KINDS}
    for corner, rows in by_corner.items():
        body = []
        for cell, kind, change, relative in rows:
            body.append([f"``{cell}``", kind, change_text(kind, change.value),
                         change.where if change.value else "",
                         relative_text(relative.value), relative.where if relative.value else ""])
            summary[kind][0].offer(change.value, f"``{cell}``, {corner}, {change.where}")
            if relative.value is not None:
                summary[kind][1].offer(relative.value, f"``{cell}``, {corner}, {relative.where}")
        lines += list_table(corner, [20, 16, 14, 16, 14, 20], header, body)

    # add the summary over all cells and corners
    body = []
    for kind, (change, relative) in summary.items():
        if change.value is None:
            continue
        body.append([kind, change_text(kind, change.value), change.where if change.value else "",
                     relative_text(relative.value), relative.where if relative.value else ""])
    lines += list_table("all cells and corners", [16, 14, 28, 14, 28],
                        ["figure", "largest change", "at", "largest change (%)", "at"], body)
    return "\n".join(lines)


# command line

def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reference", help="folder of the committed gbhv__CORNER.lib files")
    parser.add_argument("other", help="folder of the rebuilt gbhv__CORNER.lib files")
    parser.add_argument("--corner", action="append", dest="corners", default=[])
    args = parser.parse_args(argv)

    # check the corners
    if not args.corners:
        print("FAIL  no --corner given", file=sys.stderr)
        return 1
    for corner in args.corners:
        if args.corners.count(corner) > 1:
            print(f"FAIL  corner {corner} is given twice", file=sys.stderr)
            return 1

    # compare every corner before printing anything
    by_corner = {}
    try:
        for corner in args.corners:
            name = f"{liberty.LIBRARY_PREFIX}__{corner}.lib"
            by_corner[corner] = compare(Path(args.reference) / name, Path(args.other) / name, corner)
    except ShiftError as error:
        print(f"FAIL  {error}", file=sys.stderr)
        return 1

    command = "$PYTHON_EXE " + shlex.join(["char/lib_shift.py", *argv])
    print(report(command, args.reference, args.other, by_corner))
    return 0


if __name__ == "__main__":
    sys.exit(main())
