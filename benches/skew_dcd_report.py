#!/usr/bin/env python3
"""Skew and distortion tables"""

import argparse
import csv
import json
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "clkfan.toml"

# rows judged at each corner, and rows judged on each mismatch sample, in table order
CORNER_ROWS = ("skew", "dcd", "insertion", "slew", "window")
SAMPLE_ROWS = ("skew_mismatch", "dcd_mismatch")
SAMPLES = 30
OUTPUTS = 16
BIN_PS = 0.5


class ReportError(Exception):
    """A report or value file that the tables cannot use."""


def read_config(config=CONFIG):
    """The configuration and the limits file that it includes."""
    try:
        data = tomllib.loads(Path(config).read_text())
        limits = tomllib.loads((ROOT / data["include"]).read_text())
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"{config}: {error!r}") from None
    return data, limits


def read_rows(config=CONFIG):
    """{row name: row} of the configuration and its limits file."""
    data, limits = read_config(config)
    return {row["name"]: row for row in limits.get("spec", []) + data.get("spec", [])}


def read_corners(config=CONFIG):
    """Corner names in the order of the specification."""
    data, limits = read_config(config)
    corners = [corner["name"] for corner in data.get("corner", []) + limits.get("corner", [])]
    if not corners:
        raise ReportError(f"{config}: no corners")
    return corners


def read_values(path):
    """{row: [(where, value)]} from signoff's values.csv."""
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise ReportError(f"{path}: {error}") from None
    if not lines or lines[0][:3] != ["row", "where", "value"]:
        raise ReportError(f"{path}: no header row, where, value")
    values = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != 5:
            raise ReportError(f"{path}:{number}: {len(line)} fields, not 5")
        try:
            value = float(line[2])
        except ValueError:
            raise ReportError(f"{path}:{number}: {line[2]!r} is no number") from None
        if not math.isfinite(value):
            raise ReportError(f"{path}:{number}: {line[0]} is {value}")
        values.setdefault(line[0], []).append((line[1], value))
    return values


def read_status(path):
    """({spec row: status}, verdict) from signoff's report.json."""
    try:
        report = json.loads(Path(path).read_text())
        spec = report["checks"]["spec"]
        status = {item["name"]: item["status"] for item in spec["items"]}
        # stretch rows are notes, "stretch row NAME, met: ..." or "missed: ..."
        for note in spec["notes"]:
            match = re.match(r"stretch row (\w+), (met|missed):", note)
            if match:
                status[match.group(1)] = match.group(2)
        verdict = report["verdict"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ReportError(f"{path}: no spec check in it ({error!r})") from None
    return status, verdict


def status_of(status, row):
    if row not in status:
        raise ReportError(f"the report gives no status for the row {row}")
    return status[row]


def corner_table(values, corners):
    """{corner: {row: value}}, every row at every corner exactly once."""
    table = {corner: {} for corner in corners}
    for row in CORNER_ROWS:
        found = values.get(row)
        if not found:
            raise ReportError(f"no values of the row {row}")
        for where, value in found:
            if where not in table:
                raise ReportError(f"row {row} has a value at {where!r}, which is no corner")
            if row in table[where]:
                raise ReportError(f"row {row} has two values at {where}")
            table[where][row] = value
        missing = [corner for corner in corners if row not in table[corner]]
        if missing:
            raise ReportError(f"row {row} has no value at {', '.join(missing)}")
    return table


def sample_number(where):
    match = re.fullmatch(r"\S+ sample (\d+)", where)
    if not match:
        raise ReportError(f"{where!r} names no mismatch sample")
    return int(match.group(1))


def sample_statistics(values, row, count=SAMPLES):
    """Mean, sigma (n - 1), the greatest value and its sample, and every value by sample."""
    found = values.get(row)
    if not found:
        raise ReportError(f"no values of the row {row}")
    by_sample = {}
    for where, value in found:
        number = sample_number(where)
        if number in by_sample:
            raise ReportError(f"row {row} has two values for sample {number}")
        by_sample[number] = value
    if len(by_sample) != count:
        raise ReportError(f"row {row} has {len(by_sample)} samples, not {count}")
    worst = max(by_sample, key=lambda number: (by_sample[number], -number))
    numbers = list(by_sample.values())
    return {"mean": statistics.fmean(numbers), "sigma": statistics.stdev(numbers),
            "worst": by_sample[worst], "worst_sample": worst, "values": by_sample}


def read_delays(path, outputs=OUTPUTS):
    """{output: (rising delay, falling delay)} in ps from a tree bench log."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error}") from None
    delays = {}
    for edge in ("rise", "fall"):
        for k in range(outputs):
            found = re.findall(rf"(?m)^{edge}{k}\s*=\s*(\S+)", text)
            if len(found) != 1:
                raise ReportError(f"{path}: {len(found)} lines {edge}{k}, not 1")
            try:
                value = float(found[0]) * 1e12
            except ValueError:
                raise ReportError(f"{path}: {edge}{k} = {found[0]!r} is no number") from None
            if not math.isfinite(value) or value <= 0:
                raise ReportError(f"{path}: {edge}{k} is {found[0]}")
            delays.setdefault(k, []).append(value)
    return {k: tuple(pair) for k, pair in delays.items()}


def delay_table(delays, corner):
    """Each output's delays less the mean of all, with its tile and place in the tile."""
    mean_rise = statistics.fmean(rise for rise, _ in delays.values())
    mean_fall = statistics.fmean(fall for _, fall in delays.values())
    places = ("bottom left", "bottom right", "top left", "top right")
    body = [[f"CLKOUT[{k}]", str(k // 4), places[k % 4], f"{rise - mean_rise:+.2f}", f"{fall - mean_fall:+.2f}"]
            for k, (rise, fall) in sorted(delays.items())]
    intro = (f"Each output's delay at {corner} less the mean of the 16 ({mean_rise:.2f} ps rising, "
             f"{mean_fall:.2f} ps falling). Tiles 0 and 1 lie below the root tile, tiles 2 and 3 above it.\n\n")
    return intro + list_table(f"Output delays at {corner}", ["output", "tile", "place", "rising (ps)", "falling (ps)"],
                              body, [20, 10, 30, 20, 20])


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


def list_table(title, header, rows, widths):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for line in [header] + rows:
        lines.append(f"   * - {line[0]}")
        lines += [f"     - {cell}" for cell in line[1:]]
    return "\n".join(lines) + "\n"


def tables(values, status, verdict, rows, corners, command):
    corner_values = corner_table(values, corners)
    samples = {row: sample_statistics(values, row) for row in SAMPLE_ROWS}
    out = [f"These tables were written by ``{command}`` from the run that ended in {verdict}.", ""]

    # every corner row at every corner
    header = ["corner"] + [f"{row} ({rows[row].get('unit', '')})" for row in CORNER_ROWS]
    body = [[corner] + [f"{corner_values[corner][row]:.2f}" for row in CORNER_ROWS] for corner in corners]
    body.append(["limit"] + [limit_text(rows[row]) for row in CORNER_ROWS])
    body.append(["status"] + [status_of(status, row) for row in CORNER_ROWS])
    out.append(list_table("Corners", header, body, [22] + [15] * len(CORNER_ROWS)))

    # mismatch samples
    header = ["row", "mean (ps)", "sigma (ps)", "worst sample (ps)", "limit (ps)", "status"]
    body = [[row, f"{s['mean']:.2f}", f"{s['sigma']:.2f}", f"{s['worst']:.2f} (sample {s['worst_sample']})",
             limit_text(rows[row]), status_of(status, row)] for row, s in samples.items()]
    out.append(list_table(f"{SAMPLES} mismatch samples at tt_025C_3v30", header, body, [22, 13, 13, 22, 14, 16]))

    # design targets, which gate nothing
    targets = [name for name, row in rows.items() if row.get("stretch")]
    body = []
    for name in targets:
        figure = rows[name]["figure"]
        source = next((row for row in (*CORNER_ROWS, *SAMPLE_ROWS) if rows[row]["figure"] == figure
                       and bool(rows[row].get("samples")) == bool(rows[name].get("samples"))), None)
        if source is None:
            raise ReportError(f"the target {name} follows no row of the tables")
        numbers = ([s for s in samples[source]["values"].values()] if source in samples
                   else [corner_values[corner][source] for corner in corners])
        body.append([name, limit_text(rows[name]), f"{max(numbers):.2f}", status_of(status, name)])
    out.append(list_table("Design targets", ["target", "bar (ps)", "worst (ps)", "status"], body, [30, 20, 20, 30]))
    return "\n".join(out), samples


def histogram(samples, bin_ps=BIN_PS):
    """A text histogram of each row's mismatch samples, in bins of bin_ps, as an rst literal block."""
    lines = ["::", ""]
    for row, stats in samples.items():
        numbers = list(stats["values"].values())
        low = math.floor(min(numbers) / bin_ps) * bin_ps
        bins = int(math.floor(max(numbers) / bin_ps) - math.floor(min(numbers) / bin_ps)) + 1
        counts = [0] * bins
        for number in numbers:
            counts[min(bins - 1, int(math.floor(number / bin_ps) - math.floor(min(numbers) / bin_ps)))] += 1
        lines.append(f"   {row} (ps), {len(numbers)} samples")
        for k, count in enumerate(counts):
            lines.append(f"   {low + k * bin_ps:7.2f} to {low + (k + 1) * bin_ps:7.2f}  {count:3d}  {'#' * count}".rstrip())
        lines.append("")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--report", type=Path, default=ROOT / "build/signoff/clkfan/report.json")
    parser.add_argument("--values", type=Path, default=ROOT / "build/signoff/clkfan/spec/values.csv")
    parser.add_argument("--tables", type=Path, default=ROOT / "doc/skew_dcd_tables.inc")
    parser.add_argument("--log", type=Path, default=ROOT / "build/signoff/clkfan/spec/tree/tt_025C_3v30/run.log",
                        help="the tree bench's log at the typical corner, for each output's delays")
    args = parser.parse_args()

    command = "$PYTHON_EXE benches/skew_dcd_report.py"
    try:
        print(f"reading {args.values} and {args.report}", flush=True)
        status, verdict = read_status(args.report)
        text, samples = tables(read_values(args.values), status, verdict, read_rows(), read_corners(), command)
        print(f"reading {args.log}", flush=True)
        text += "\n" + delay_table(read_delays(args.log), "tt_025C_3v30")
    except ReportError as error:
        print(f"skew_dcd_report: {error}", file=sys.stderr)
        return 1
    args.tables.write_text(text + "\nMismatch samples at tt_025C_3v30, in bins of " + f"{BIN_PS:g} ps:\n\n"
                           + histogram(samples))
    print(f"wrote {args.tables}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
