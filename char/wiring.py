#!/usr/bin/env python3
"""Wiring resistance study"""

import argparse
import json
import math
import sys
from pathlib import Path

TARGET_PCT = 5.0
DELAYS = ("cell_rise", "cell_fall")
TRANSITIONS = ("rise_transition", "fall_transition")


class StudyError(Exception):
    """A result that the study cannot read."""


def read_point(folder, corner, cell):
    """Slew, load and the four figures of one cell's single-point characterisation, in ps."""
    path = Path(folder) / corner / cell / "result.json"
    try:
        result = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise StudyError(f"{cell}: cannot read {path}: {error}") from None
    try:
        slews, loads = result["slews_ns"], result["loads_pf"]
        if len(slews) != 1 or len(loads) != 1:
            raise StudyError(f"{cell}: {path} holds {len(slews)} by {len(loads)} points, not one")
        figures = {}
        for table in DELAYS + TRANSITIONS:
            rows = result[table]
            if len(rows) != 1 or len(rows[0]) != 1:
                raise StudyError(f"{cell}: {path} has no single {table} value")
            value = float(rows[0][0]) * 1e3
            if not math.isfinite(value) or value <= 0:
                raise StudyError(f"{cell}: {path} gives {table} = {rows[0][0]!r}")
            figures[table] = value
        return float(slews[0]), float(loads[0]), figures
    except (KeyError, TypeError, ValueError, IndexError) as error:
        raise StudyError(f"{cell}: {path} is garbled: {error!r}") from None


def compare(reference, rc, target_pct=TARGET_PCT):
    """Each figure's rc value over its reference one, and the worse of the two delays."""
    rows = {}
    for table in DELAYS + TRANSITIONS:
        rows[table] = (reference[table], rc[table], 100.0 * (rc[table] / reference[table] - 1.0))
    worst = max(DELAYS, key=lambda table: rows[table][2])
    # a figure exactly on the target meets it, whatever the last bit of the division
    return rows, worst, rows[worst][2] <= target_pct + 1e-9


def study(reference_folder, rc_folder, corner, cells, target_pct=TARGET_PCT):
    lines = [f"rc netlists against the reference at {corner}, target {target_pct:g}% on each delay",
             "| cell | slew (ns) | load (pF) | rise delay (ps) | fall delay (ps) "
             "| rise transition (ps) | fall transition (ps) | target |",
             "|---|---|---|---|---|---|---|---|"]
    missed = []
    for cell in cells:
        slew, load, reference = read_point(reference_folder, corner, cell)
        rc_slew, rc_load, rc = read_point(rc_folder, corner, cell)
        if (slew, load) != (rc_slew, rc_load):
            raise StudyError(f"{cell}: the reference at {slew:g} ns, {load:g} pF but rc at "
                             f"{rc_slew:g} ns, {rc_load:g} pF")
        rows, worst, met = compare(reference, rc, target_pct)
        cells_text = [f"{c:.2f} to {r:.2f} ({r - c:+.2f} ps, {p:+.2f}%)" for c, r, p in
                      (rows[table] for table in DELAYS + TRANSITIONS)]
        verdict = "met" if met else f"missed, {worst} {rows[worst][2]:+.2f}%"
        lines.append(f"| {cell} | {slew:g} | {load:g} | " + " | ".join(cells_text) + f" | {verdict} |")
        if not met:
            missed.append(cell)
    lines.append(f"{len(cells) - len(missed)} of {len(cells)} cells meet the target"
                 + (f"; missed: {' '.join(missed)}" if missed else ""))
    return "\n".join(lines), missed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reference", required=True,
                        help="characterisation of the netlists without some resistance")
    parser.add_argument("--rc", required=True, help="characterisation of the rc netlists")
    parser.add_argument("--corner", default="tt_025C_3v30")
    parser.add_argument("--target-pct", type=float, default=TARGET_PCT)
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        text, _ = study(args.reference, args.rc, args.corner, args.cells, args.target_pct)
    except StudyError as error:
        print(f"FAIL  {error}")
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
