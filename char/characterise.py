#!/usr/bin/env python3
"""Cell characterisation in ngspice"""

import argparse
import concurrent.futures
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
SUPPLY_PORTS = ("VPWR", "VPB")
GROUND_PORTS = ("VGND", "VNB")
DELAY_SHARE = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
SETTLED_SHARE = 0.02
END_MARGIN_S = 1e-12
START_NS = 0.1
MAX_STEP_PS = 200
TRUNCATION_TOLERANCE = 0.003
PIVOT_THRESHOLD = 0.1
TIME_POINTS = 20000
LEAKAGE_GMIN = 1e-15
TRANSIENT_GMIN = 1e-12
CAPACITANCE_SLEW_NS = 0.2
MEASURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)")
MARKER = re.compile(r"^char (slew|done)\b\s*(\S*)")
STEPPING = re.compile(r"Starting (dynamic gmin|true gmin|spice3 gmin|source) stepping", re.I)
BUDGET_MET = re.compile(r"condition met: stop\s+after\s+\d+", re.I)


class CharError(Exception):
    """A characterisation that cannot give a trusted figure."""


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass
class Cell:
    name: str
    slews: list
    loads: list = field(default_factory=list)
    function: dict = field(default_factory=dict)
    hold: float = 0.0
    physical: str = ""
    capacitance_slew: float = CAPACITANCE_SLEW_NS

    @property
    def logic(self):
        return not self.physical


@dataclass
class Arc:
    """The one timing arc of a single-input cell."""
    input: str
    output: str
    inverting: bool


# settings

def read_corners(path):
    try:
        data = tomllib.loads(Path(path).read_text())
        return [Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"]))
                for c in data["corner"]]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise CharError(f"{path}: cannot read the corners: {error}") from None


def read_cells(path):
    try:
        data = tomllib.loads(Path(path).read_text())
        slews = [float(s) for s in data["slews_ns"]]
        capacitance_slew = float(data.get("capacitance_slew_ns", CAPACITANCE_SLEW_NS))
        cells = {}
        for name, entry in data["cell"].items():
            if "physical" in entry:
                cells[name] = Cell(name, slews, physical=entry["physical"])
                continue
            cells[name] = Cell(name, slews, [float(c) for c in entry["loads_pf"]],
                               dict(entry["function"]), float(entry["hold_ns"]),
                               capacitance_slew=capacitance_slew)
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise CharError(f"{path}: cannot read the cell settings: {error}") from None
    for cell in cells.values():
        if cell.logic and cell.capacitance_slew not in slews:
            raise CharError(f"{path}: the slews lack {cell.capacitance_slew:g} ns, "
                            "where the pin capacitance is taken")
        for label, values in (("slews_ns", cell.slews), ("loads_pf", cell.loads)):
            if values != sorted(set(values)) or any(v <= 0 for v in values):
                raise CharError(f"{path}: {cell.name}: {label} must rise and be positive")
    return cells


def arc_of(cell):
    if len(cell.function) != 1:
        raise CharError(f"{cell.name}: only cells with one output are characterised")
    output, function = next(iter(cell.function.items()))
    match = re.fullmatch(r"(!?)([A-Z][A-Z0-9_]*)", function.replace(" ", ""))
    if not match:
        raise CharError(f"{cell.name}: function {function!r} is not a single input or its inverse")
    return Arc(match.group(2), output, match.group(1) == "!")


def read_ports(netlist, cell, label):
    """Ports of the cell's subcircuit, in order."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise CharError(f"{label}: no extracted netlist: {error}") from None
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise CharError(f"{label}: {netlist} has no subcircuit {cell}")


def cell_area(lef, cell):
    try:
        text = Path(lef).read_text()
    except OSError as error:
        raise CharError(f"{cell}: no LEF for the area: {error}") from None
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.M)
    if not match:
        raise CharError(f"{cell}: {lef} has no SIZE")
    return round(float(match.group(1)) * float(match.group(2)), 6)


# deck

def ramp_ns(slew):
    """Full 0 to 100% ramp time of a straight edge with this 20 to 80% slew."""
    return slew / (SLEW_HIGH - SLEW_LOW)


def connect(ports, cell, arc, copy):
    nodes = []
    for port in ports:
        if port == arc.input:
            nodes.append(f"a{copy}" if copy == 0 else "a")
        elif port == arc.output:
            nodes.append(f"y{copy}")
        elif port in SUPPLY_PORTS:
            nodes.append(f"p{copy}")
        elif port in GROUND_PORTS:
            nodes.append("0")
        else:
            raise CharError(f"{cell.name}: port {port} is neither its pin nor a supply")
    if arc.input not in ports or arc.output not in ports:
        raise CharError(f"{cell.name}: the netlist lacks pin {arc.input} or {arc.output}")
    return nodes


def measure_names(count):
    names = []
    for copy in range(1, count + 1):
        names += [f"{kind}{edge}_{copy}" for edge in (1, 2) for kind in ("d", "s", "q", "e")]
    names += ["qi1", "qi2", "ei1", "ei2"]
    return names


def deck(cell, corner, ports, netlist, pdk_root):
    """One deck for the cell at the corner; a .control loop runs one transient per slew."""
    arc = arc_of(cell)
    vdd = corner.vdd
    half, low, high = DELAY_SHARE * vdd, SLEW_LOW * vdd, SLEW_HIGH * vdd
    lines = [
        f"* {cell.name} at {corner.name}, written by char/characterise.py",
        f'.lib "{pdk_root}/{MODELS}" {corner.process}',
        f'.include "{netlist}"',
        f".temp {corner.temp:g}",
        "* KLU with a pivot threshold that its operating point needs on rc netlists, and a step",
        "* set by truncation error rather than a fixed small limit",
        f".option klu pivrel={PIVOT_THRESHOLD:g} trtol={TRUNCATION_TOLERANCE:g}",
        "",
        "* input edges; the loop below sets the ramp and the hold",
        f"Vin a 0 PULSE(0 {vdd:g} {START_NS}n 1n 1n 10n 22n)",
        f"Vin0 a0 0 PULSE(0 {vdd:g} {START_NS}n 1n 1n 10n 22n)",
        "",
        "* copy 0 measures input charge and leakage",
        f"Vp0 p0 0 {vdd:g}",
        f"X0 {' '.join(connect(ports, cell, arc, 0))} {cell.name}",
        f"C0 y0 0 {cell.loads[len(cell.loads) // 2]:g}p",
    ]
    for copy, load in enumerate(cell.loads, 1):
        lines += [
            "",
            f"Vp{copy} p{copy} 0 {vdd:g}",
            f"X{copy} {' '.join(connect(ports, cell, arc, copy))} {cell.name}",
            f"C{copy} y{copy} 0 {load:g}p",
        ]

    # leakage in both input states, with gmin far below the devices' own leakage
    control = [
        "", ".control", "set noaskquit",
        "* count limits: ngspice's own iteration limits bound each operating point and each",
        "* time point, and this budget bounds each transient",
        f"stop after {TIME_POINTS}",
        f"option gmin={LEAKAGE_GMIN:g}",
        "op",
        f"let leak_low = -({vdd:g} * i(vp0) + v(a0) * i(vin0))",
        "print leak_low",
        f"alter @vin0[pulse] = [ {vdd:g} {vdd:g} {START_NS}n 1n 1n 10n 22n ]",
        "op",
        f"let leak_high = -({vdd:g} * i(vp0) + v(a0) * i(vin0))",
        "print leak_high",
        f"option gmin={TRANSIENT_GMIN:g}",
    ]

    # one transient per slew
    ramps = " ".join(f"{ramp_ns(s):.6g}e-9" for s in cell.slews)
    control += [
        f"foreach ramp {ramps}",
        f"  let hold = $ramp + {cell.hold:g}e-9",
        "  let period = 2 * ($ramp + hold)",
        f"  alter @vin[pulse] = [ 0 {vdd:g} {START_NS}e-9 $ramp $ramp $&hold $&period ]",
        f"  alter @vin0[pulse] = [ 0 {vdd:g} {START_NS}e-9 $ramp $ramp $&hold $&period ]",
        f"  let stop = {START_NS}e-9 + period",
        "  echo char slew $ramp",
        f"  tran 1p $&stop 0 {MAX_STEP_PS}p",
        f"  let edge = {START_NS}e-9 + $ramp + {cell.hold:g}e-9 + $ramp",
        f"  let start = {START_NS}e-9",
        f"  let stop = {START_NS}e-9 + 2 * ($ramp + $ramp + {cell.hold:g}e-9) - {END_MARGIN_S:g}",
    ]
    first, second = ("FALL", "RISE") if arc.inverting else ("RISE", "FALL")
    for copy in range(1, len(cell.loads) + 1):
        for edge, (into, out) in enumerate((("RISE", first), ("FALL", second)), 1):
            lo, hi = (low, high) if out == "RISE" else (high, low)
            window = "$&start TO=$&edge" if edge == 1 else "$&edge TO=$&stop"
            at = "$&edge" if edge == 1 else "$&stop"
            control += [
                f"  meas tran d{edge}_{copy} TRIG v(a) VAL={half:g} {into}=1 "
                f"TARG v(y{copy}) VAL={half:g} {out}=1",
                f"  meas tran s{edge}_{copy} TRIG v(y{copy}) VAL={lo:g} {out}=1 "
                f"TARG v(y{copy}) VAL={hi:g} {out}=1",
                f"  meas tran q{edge}_{copy} INTEG i(vp{copy}) FROM={window}",
                f"  meas tran e{edge}_{copy} FIND v(y{copy}) AT={at}",
            ]
    control += [
        "  meas tran qi1 INTEG i(vin0) FROM=$&start TO=$&edge",
        "  meas tran qi2 INTEG i(vin0) FROM=$&edge TO=$&stop",
        "  meas tran ei1 FIND v(y0) AT=$&edge",
        "  meas tran ei2 FIND v(y0) AT=$&stop",
        "  destroy all",
        "end",
        "echo char done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines + control) + "\n"


# run

def run_ngspice(folder, text, label):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.spice").write_text(text)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n"
                                       "set num_threads=1\nset rndseed=1\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, env=environment,
                                stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except FileNotFoundError:
        raise CharError(f"{label}: ngspice is not on PATH") from None
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise CharError(f"{label}: ngspice exited with {result.returncode}, see {folder}/ngspice.log")
    return log


def parse(log, cell, corner):
    """Leakage and one block of measures for each slew, in run order."""
    label = f"{cell.name} at {corner.name}"
    head, blocks, done = {}, [], False
    for number, line in enumerate(log.splitlines(), 1):
        where = f", slew {cell.slews[len(blocks) - 1]:g} ns" if blocks else ""
        if BUDGET_MET.search(line):
            raise CharError(f"{label}{where}: the transient ran past its limit of {TIME_POINTS} "
                            f"time points: {line.strip()}")
        if re.search(r"\berror\b", line, re.I) or "failed!" in line:
            raise CharError(f"{label}{where}: ngspice reported: {line.strip()}")
        marker = MARKER.match(line.strip())
        if marker:
            if done:
                raise CharError(f"{label}: output after the end marker, line {number}")
            if marker.group(1) == "done":
                done = True
                continue
            if len(blocks) >= len(cell.slews):
                raise CharError(f"{label}: more slew blocks than slews, line {number}")
            expected = ramp_ns(cell.slews[len(blocks)]) * 1e-9
            if not same_number(marker.group(2), expected):
                raise CharError(f"{label}: line {number} names ramp {marker.group(2)!r}, "
                                f"not {expected:.6g}")
            blocks.append({})
            continue
        found = MEASURE.match(line)
        if not found or found.group(1) not in measure_names(len(cell.loads)) + ["leak_low", "leak_high"]:
            continue
        name, word = found.groups()
        try:
            value = float(word)
        except ValueError:
            value = math.nan
        where = f"{label}, {point(cell, len(blocks) - 1, name)}" if blocks else label
        if not math.isfinite(value):
            raise CharError(f"{where}: cannot read measure line {number}: {line.strip()}")
        target = blocks[-1] if blocks else head
        if name in target:
            raise CharError(f"{where}: measure {name} is printed twice")
        target[name] = value
    if not done:
        raise CharError(f"{label}: ngspice stopped before the end of the deck")
    for name in ("leak_low", "leak_high"):
        if name not in head:
            raise CharError(f"{label}: leakage measure {name} is missing")
    if len(blocks) != len(cell.slews):
        raise CharError(f"{label}: {len(blocks)} slew blocks for {len(cell.slews)} slews")
    for index, block in enumerate(blocks):
        for name in measure_names(len(cell.loads)):
            if name not in block:
                raise CharError(f"{label}: measure {name} failed at {point(cell, index, name)}")
    return head, blocks


def stepped(log, cell):
    """The operating points that needed gmin or source stepping, as 'KIND stepping at PHASE'."""
    found, slews = [], 0
    for line in log.splitlines():
        if MARKER.match(line.strip()):
            slews += 1
            continue
        match = STEPPING.search(line)
        if match:
            phase = f"slew {cell.slews[slews - 1]:g} ns" if 0 < slews <= len(cell.slews) else "leakage"
            found.append(f"{match.group(1).lower()} stepping at {phase}")
    return found


def same_number(word, expected):
    try:
        return math.isclose(float(word), expected, rel_tol=1e-4)
    except ValueError:
        return False


def point(cell, slew_index, name):
    where = f"slew {cell.slews[slew_index]:g} ns"
    copy = name.rsplit("_", 1)
    if len(copy) == 2 and copy[1].isdigit():
        where += f", load {cell.loads[int(copy[1]) - 1]:g} pF"
    return where


# tables

def tables(cell, corner, head, blocks):
    """Liberty figures in ns, pF, pJ and nW from the parsed measures."""
    arc = arc_of(cell)
    vdd = corner.vdd
    label = f"{cell.name} at {corner.name}"
    shape = (len(cell.slews), len(cell.loads))
    delay = {edge: np.zeros(shape) for edge in (1, 2)}
    slew = {edge: np.zeros(shape) for edge in (1, 2)}
    energy = {edge: np.zeros(shape) for edge in (1, 2)}
    leakage = {"!" + arc.input: head["leak_low"] * 1e9,
               arc.input: head["leak_high"] * 1e9}
    mean_leak_w = (head["leak_low"] + head["leak_high"]) / 2
    rises = {1: not arc.inverting, 2: arc.inverting}
    charges = []
    for i, block in enumerate(blocks):
        ramp = ramp_ns(cell.slews[i]) * 1e-9
        half_period = ramp + cell.hold * 1e-9 + ramp
        windows = {1: half_period, 2: half_period - END_MARGIN_S}
        for edge in (1, 2):
            for j, load in enumerate(cell.loads):
                copy = j + 1
                settled = block[f"e{edge}_{copy}"]
                target = vdd if rises[edge] else 0.0
                if abs(settled - target) > SETTLED_SHARE * vdd:
                    raise CharError(f"{label}: output {arc.output} is at {settled:.3g} V, not "
                                    f"{target:g} V, at the end of edge {edge} at "
                                    f"{point(cell, i, f'x_{copy}')}; raise hold_ns")
                delay[edge][i, j] = block[f"d{edge}_{copy}"] * 1e9
                slew[edge][i, j] = block[f"s{edge}_{copy}"] * 1e9
                supplied = -vdd * block[f"q{edge}_{copy}"] - mean_leak_w * windows[edge]
                if rises[edge]:
                    supplied -= load * 1e-12 * vdd * vdd
                energy[edge][i, j] = supplied * 1e12
        for edge, end in (("ei1", 1), ("ei2", 2)):
            target = vdd if rises[end] else 0.0
            if abs(block[edge] - target) > SETTLED_SHARE * vdd:
                raise CharError(f"{label}: copy 0 has not settled after edge {end} at "
                                f"slew {cell.slews[i]:g} ns")
        charges.append((-block["qi1"] / vdd * 1e12, block["qi2"] / vdd * 1e12))
    if cell.capacitance_slew not in cell.slews:
        raise CharError(f"{label}: the slews lack {cell.capacitance_slew:g} ns, "
                        "where the pin capacitance is taken")
    rise_cap, fall_cap = charges[cell.slews.index(cell.capacitance_slew)]
    rise_edge, fall_edge = (2, 1) if arc.inverting else (1, 2)
    return {
        "cell": cell.name,
        "corner": corner.name,
        "vdd": vdd,
        "temp": corner.temp,
        "process": corner.process,
        "input": arc.input,
        "output": arc.output,
        "function": cell.function[arc.output],
        "sense": "negative_unate" if arc.inverting else "positive_unate",
        "slews_ns": cell.slews,
        "loads_pf": cell.loads,
        "cell_rise": delay[rise_edge].tolist(),
        "cell_fall": delay[fall_edge].tolist(),
        "rise_transition": slew[rise_edge].tolist(),
        "fall_transition": slew[fall_edge].tolist(),
        "rise_power": energy[rise_edge].tolist(),
        "fall_power": energy[fall_edge].tolist(),
        "rise_capacitance_pf": rise_cap,
        "fall_capacitance_pf": fall_cap,
        "capacitance_by_slew_pf": charges,
        "leakage_nw": leakage,
    }


def growth_faults(result):
    """Delay tables whose values do not grow with load at some slew."""
    faults = []
    for table in ("cell_rise", "cell_fall"):
        values = np.asarray(result[table], dtype=float)
        for i, row in enumerate(values):
            steps = np.diff(row)
            for j in np.flatnonzero(~(steps > 0)):
                faults.append(f"{result['cell']} at {result['corner']}: {table} does not grow with "
                              f"load at slew {result['slews_ns'][i]:g} ns, from "
                              f"{result['loads_pf'][j]:g} to {result['loads_pf'][j + 1]:g} pF "
                              f"({row[j]:.6g} to {row[j + 1]:.6g} ns)")
    return faults


def physical_result(cell, corner):
    return {"cell": cell.name, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
            "process": corner.process, "physical": cell.physical}


# driver

def characterise(cell, corner, netlists, lef, out, pdk_root):
    label = f"{cell.name} at {corner.name}"
    netlist = Path(netlists) / f"{cell.name}.spice"
    ports = read_ports(netlist, cell.name, label)
    area = cell_area(Path(lef) / f"{cell.name}.lef", label)
    folder = Path(out) / corner.name / cell.name
    if folder.exists():
        shutil.rmtree(folder)
    start = time.monotonic()
    if cell.logic:
        log = run_ngspice(folder, deck(cell, corner, ports, netlist.resolve(), pdk_root), label)
        result = tables(cell, corner, *parse(log, cell, corner))
        faults = growth_faults(result)
        if faults:
            raise CharError("\n".join(faults))
        result["stepped"] = stepped(log, cell)
    else:
        folder.mkdir(parents=True)
        result = physical_result(cell, corner)
    result["ports"] = ports
    result["area_um2"] = area
    result["seconds"] = round(time.monotonic() - start, 1)
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def run_order(jobs, netlists):
    """Jobs with the largest netlists first, so that no long run is left to the end alone."""
    def size(cell):
        path = Path(netlists) / f"{cell.name}.spice"
        return path.stat().st_size if cell.logic and path.is_file() else 0

    return sorted(jobs, key=lambda job: size(job[0]), reverse=True)


def workers():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--out", default="build/char")
    parser.add_argument("--cells-file", default=str(ROOT / "char" / "cells.toml"))
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "gbhv.limits.toml"))
    parser.add_argument("--corner", action="append", dest="corners",
                        help="a corner to run, repeatable (default: every locked corner)")
    parser.add_argument("--jobs", type=int, default=workers())
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)

    try:
        if "PDK_ROOT" not in os.environ:
            raise CharError("PDK_ROOT is not set")
        corners = read_corners(args.limits)
        if args.corners:
            unknown = set(args.corners) - {c.name for c in corners}
            if unknown:
                raise CharError(f"unknown corner {' '.join(sorted(unknown))}")
            corners = [c for c in corners if c.name in args.corners]
        settings = read_cells(args.cells_file)
        missing = [name for name in args.cells if name not in settings]
        if missing:
            raise CharError(f"no settings in {args.cells_file} for {' '.join(missing)}")
    except CharError as error:
        print(f"FAIL  {error}")
        return 1

    jobs = run_order([(settings[name], corner) for corner in corners for name in args.cells],
                     args.netlists)
    print(f"characterising {len(args.cells)} cells at {len(corners)} corners "
          f"with {args.jobs} workers")
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = {pool.submit(characterise, cell, corner, args.netlists, args.lef, args.out,
                               os.environ["PDK_ROOT"]): (cell, corner) for cell, corner in jobs}
        for future in concurrent.futures.as_completed(futures):
            cell, corner = futures[future]
            try:
                result = future.result()
                print(f"done  {cell.name} at {corner.name} in {result['seconds']:.1f} s", flush=True)
                for stepping in result.get("stepped", []):
                    print(f"note  {cell.name} at {corner.name}: an operating point needed "
                          f"{stepping}", flush=True)
            except CharError as error:
                failures.append(str(error))
                print(f"FAIL  {error}", flush=True)
            except Exception as error:  # a crash in a worker still names its run
                failures.append(str(error))
                print(f"FAIL  {cell.name} at {corner.name}: {type(error).__name__}: {error}",
                      flush=True)
    if failures:
        print(f"{len(failures)} of {len(jobs)} runs failed")
        return 1
    print(f"all {len(jobs)} runs passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
