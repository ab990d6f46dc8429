#!/usr/bin/env python3
"""Table interpolation against simulation between grid points"""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class InterpolationError(Exception):
    """Results that cannot be compared."""


def bilinear(first, second, values, x, y):
    """Liberty's linear interpolation inside a table, in both indices."""
    first, second, values = np.asarray(first), np.asarray(second), np.asarray(values)
    if not (first[0] <= x <= first[-1] and second[0] <= y <= second[-1]):
        raise InterpolationError(f"point ({x:g}, {y:g}) lies outside the table")
    i = min(max(np.searchsorted(first, x) - 1, 0), len(first) - 2)
    j = min(max(np.searchsorted(second, y) - 1, 0), len(second) - 2)
    u = (x - first[i]) / (first[i + 1] - first[i])
    v = (y - second[j]) / (second[j + 1] - second[j])
    return ((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
            + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def worst(grid, between, table, by="relative"):
    """Relative error, error and point where the grid's table is furthest from the other run,
    by relative or by absolute error."""
    if by not in ("relative", "absolute"):
        raise InterpolationError(f"cannot rank errors by {by!r}")
    try:
        simulated = np.asarray(between[table], dtype=float)
        first, second = grid["slews_ns"], grid["loads_pf"]
        values = np.asarray(grid[table], dtype=float)
    except (KeyError, TypeError, ValueError) as error:
        raise InterpolationError(f"{grid.get('cell', '?')}: {table}: {error}") from None
    if simulated.shape != (len(between["slews_ns"]), len(between["loads_pf"])):
        raise InterpolationError(f"{between.get('cell', '?')}: {table} does not fit its indices")
    largest = (0.0, 0.0, None)
    for i, x in enumerate(between["slews_ns"]):
        for j, y in enumerate(between["loads_pf"]):
            estimate = bilinear(first, second, values, x, y)
            error = estimate - simulated[i, j]
            relative = abs(error) / abs(simulated[i, j])
            key = relative if by == "relative" else abs(error)
            if largest[2] is None or key > (largest[0] if by == "relative" else abs(largest[1])):
                largest = (relative, error, (x, y))
    return largest


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--grid", default="build/char", help="results at the Liberty's grid")
    parser.add_argument("--between", required=True, help="results at points between the grid")
    parser.add_argument("--corner", action="append", dest="corners", required=True)
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)

    print("| cell | corner | table | largest relative error | ps | at slew (ns), load (pF) "
          "| largest error (ps) | % | at slew (ns), load (pF) |")
    print("|---|---|---|---|---|---|---|---|---|")
    try:
        for corner in args.corners:
            for cell in args.cells:
                runs = []
                for folder in (args.grid, args.between):
                    path = Path(folder) / corner / cell / "result.json"
                    try:
                        runs.append(json.loads(path.read_text()))
                    except (OSError, json.JSONDecodeError) as error:
                        raise InterpolationError(f"{cell} at {corner}: {error}") from None
                for table in TABLES:
                    row = [cell, corner, table]
                    relative, error, where = worst(*runs, table, "relative")
                    row += [f"{100 * relative:.1f}%", f"{1000 * error:+.1f}",
                            f"{where[0]:g}, {where[1]:g}"]
                    relative, error, where = worst(*runs, table, "absolute")
                    row += [f"{1000 * error:+.1f}", f"{100 * relative:.1f}%",
                            f"{where[0]:g}, {where[1]:g}"]
                    print("| " + " | ".join(row) + " |")
    except InterpolationError as error:
        print(f"FAIL  {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
