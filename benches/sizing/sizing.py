#!/usr/bin/env python3
# Clock buffer sizing sweep

import argparse
import concurrent.futures
import dataclasses
import functools
import itertools
import json
import os
import re
import shutil
import string
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parent.parent

# the characteriser's count limit and the ngspice messages it reads
sys.path.insert(0, str(ROOT / "char"))
from characterise import BUDGET_MET, STEPPING, TIME_POINTS  # noqa: E402

TREE_DECK = BENCH / "clkfan_16.spice"
CURRENT_DECK = BENCH / "device_current.spice"
CANDIDATES = BENCH / "candidates.txt"
EXTRACT_CONFIG = BENCH / "extract.toml"
GENERATOR = ROOT / "build" / "gen" / "gridbuffer"
EXTRACTED = ROOT / "build" / "extracted"
SPEC = ROOT / "signoff" / "clkfan.limits.toml"
CELL_CLKBUF_8 = ROOT / "cells" / "gbhv__clkbuf_8.spice"
CELL_CLKBUF_16 = ROOT / "cells" / "gbhv__clkbuf_16.spice"
LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
OUTPUTS = 16
LENGTH = 0.5
GRID = 0.005
WIDTH_MIN = 0.42
WIDTH_MAX = {NFET: 0.75, PFET: 1.5}
CLKBUF_8_FIRST_MAX = 4
OUTPUT_FINGERS = {"gbhv__clkbuf_8": 8, "gbhv__clkbuf_16": 16}

# fit search
CELLS = ("gbhv__clkbuf_8", "gbhv__clkbuf_16")
WIDTH_NAMES = [f"{cell[6:]}_{stage}_{device}" for cell in CELLS
               for stage in ("first", "output") for device in ("nfet", "pfet")]
WIDTH_LOWER = np.full(len(WIDTH_NAMES), WIDTH_MIN)
WIDTH_UPPER = np.array([WIDTH_MAX[NFET], WIDTH_MAX[PFET]] * 4)
FIT_STEP = 0.05
MOVE_LIMIT = FIT_STEP
TILES = 4
STAGE_SUM_TOLERANCE = 1.0  # ps
SIMPLEX_PIVOTS = 1000
GRID_WALK_STEPS = 200


class SizingError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclasses.dataclass
class Stage:
    fingers: int
    nfet_width: float
    pfet_width: float


@dataclasses.dataclass
class Candidate:
    name: str
    stages: dict = None  # cell name to [first stage, output stage]
    from_cells: bool = False


def read_corners(path=SPEC):
    with open(path, "rb") as file:
        spec = tomllib.load(file)
    corners = [Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"]))
               for c in spec.get("corner", [])]
    if not corners:
        raise SizingError(f"{path}: no corners")
    return corners


def read_candidates(path):
    candidates = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        where = f"{path}:{number}"
        if len(fields) == 2 and fields[1] == "cells":
            candidates.append(Candidate(fields[0], from_cells=True))
            continue
        if len(fields) != 11:
            raise SizingError(f"{where}: expected a name and 10 sizes, or a name and 'cells'")
        try:
            first_8, out_8, first_16, out_16 = (
                Stage(int(fields[1]), float(fields[2]), float(fields[3])),
                Stage(8, float(fields[4]), float(fields[5])),
                Stage(int(fields[6]), float(fields[7]), float(fields[8])),
                Stage(16, float(fields[9]), float(fields[10])))
        except ValueError as error:
            raise SizingError(f"{where}: {error}") from None
        candidates.append(Candidate(fields[0], {"gbhv__clkbuf_8": [first_8, out_8],
                                                "gbhv__clkbuf_16": [first_16, out_16]}))
    names = [c.name for c in candidates]
    if not candidates:
        raise SizingError(f"{path}: no candidates")
    if len(set(names)) != len(names):
        raise SizingError(f"{path}: candidate names repeat")
    return candidates


def cell_text(name, stages):
    first, output = stages
    lines = [f"* {name}: sizing candidate",
             f".subckt {name} A X VGND VNB VPB VPWR"]
    for label, gate, drain, stage in (("1", "A", "mid", first), ("2", "mid", "X", output)):
        lines.append(f"XMN{label} {drain} {gate} VGND VNB {NFET} w={stage.nfet_width:g} "
                     f"l={LENGTH:g} m={stage.fingers}")
        lines.append(f"XMP{label} {drain} {gate} VPWR VPB {PFET} w={stage.pfet_width:g} "
                     f"l={LENGTH:g} m={stage.fingers}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def read_cell(path, name):
    """Return [first stage, output stage] of a buffer schematic."""
    devices = {}
    ports = None
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt" and fields[1] == name:
            ports = fields[2:]
        elif fields[0][0] in "xX" and len(fields) >= 6 and fields[5] in (NFET, PFET):
            values = dict(f.lower().split("=", 1) for f in fields[6:] if "=" in f)
            try:
                width, length = float(values["w"]), float(values["l"])
                fingers = int(values.get("m", "1"))
            except (KeyError, ValueError):
                raise SizingError(f"{path}: unreadable device line: {line}") from None
            if length != LENGTH:
                raise SizingError(f"{path}: {fields[0]} has l={length:g}, expected {LENGTH:g}")
            pair = devices.setdefault(fields[2], {})
            if fields[5] in pair:
                raise SizingError(f"{path}: gate {fields[2]} has a second {fields[5]} line: {line}")
            pair[fields[5]] = (width, fingers)
    if ports != ["A", "X", "VGND", "VNB", "VPB", "VPWR"]:
        raise SizingError(f"{path}: no subcircuit {name} with ports A X VGND VNB VPB VPWR")
    if len(devices) != 2 or "A" not in devices:
        raise SizingError(f"{path}: expected two stages, the first driven by A")
    stages = []
    for gate in ["A"] + [g for g in devices if g != "A"]:
        pair = devices[gate]
        if set(pair) != {NFET, PFET}:
            raise SizingError(f"{path}: gate {gate} needs one nFET and one pFET line")
        if pair[NFET][1] != pair[PFET][1]:
            raise SizingError(f"{path}: gate {gate} has unequal nFET and pFET finger counts")
        stages.append(Stage(pair[NFET][1], pair[NFET][0], pair[PFET][0]))
    return stages


def check_layout(name, stages):
    first, output = stages
    if output.fingers != OUTPUT_FINGERS[name]:
        raise SizingError(f"{name}: output stage has {output.fingers} fingers, "
                          f"expected {OUTPUT_FINGERS[name]}")
    if name == "gbhv__clkbuf_8" and not 1 <= first.fingers <= CLKBUF_8_FIRST_MAX:
        raise SizingError(f"{name}: first stage has {first.fingers} fingers, "
                          f"at most {CLKBUF_8_FIRST_MAX} fit the cell")
    if first.fingers < 1:
        raise SizingError(f"{name}: first stage needs at least one finger")
    for stage in stages:
        for device, width in ((NFET, stage.nfet_width), (PFET, stage.pfet_width)):
            if not WIDTH_MIN <= width <= WIDTH_MAX[device]:
                raise SizingError(f"{name}: {device} width {width:g} outside "
                                  f"{WIDTH_MIN:g} to {WIDTH_MAX[device]:g} um")
            if abs(width / GRID - round(width / GRID)) > 1e-6:
                raise SizingError(f"{name}: width {width:g} is off the {GRID * 1000:g} nm grid")


def check_tools():
    if shutil.which("ngspice") is None:
        raise SizingError("ngspice is not on PATH")
    if not os.environ.get("PDK_ROOT") or not (Path(os.environ["PDK_ROOT"]) / LIBRARY).is_file():
        raise SizingError(f"PDK_ROOT must point to a kit with {LIBRARY}")


def render(template, corner, **values):
    try:
        return fill(template, corner, **values)
    except (KeyError, ValueError) as error:
        raise SizingError(f"{template}: cannot fill in the template: {error}") from None


# Read each template once, so that every run of a sweep gets the same deck even if the file is
# edited while the sweep runs
@functools.cache
def template_text(template):
    return Path(template).read_text()


def fill(template, corner, **values):
    return string.Template(template_text(Path(template).resolve())).substitute(
        PDK_ROOT=os.environ["PDK_ROOT"], process=corner.process, temp=f"{corner.temp:g}",
        vdd=f"{corner.vdd:g}", half=f"{corner.vdd / 2:g}", low=f"{corner.vdd * 0.2:g}",
        high=f"{corner.vdd * 0.8:g}", time_points=TIME_POINTS, **values)


def run_ngspice(folder, deck_text, label):
    """Run one deck in its own folder and return what ngspice printed."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.spice").write_text(deck_text)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    command = ["ngspice", "-b", "deck.spice"]
    (folder / "command").write_text("OMP_NUM_THREADS=1 " + " ".join(command) + "\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise SizingError(f"{label}: ngspice exited with {result.returncode}, see {folder}/ngspice.log")
    for kind in stepped(log):
        print(f"note: {label}: an operating point needed {kind} stepping", flush=True)
    return log


def stepped(log):
    """Kinds of stepping that the run's operating points needed, in order."""
    return [match.group(1).lower() for match in STEPPING.finditer(log)]


ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|failed!|simulation interrupted|aborted"
                        r"|timestep too small|could not find", re.IGNORECASE)
VALUE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")


def parse_measures(text, names, label):
    """Pick the named values from ngspice output; any error or gap fails."""
    for line in text.splitlines():
        if BUDGET_MET.search(line):
            raise SizingError(f"{label}: the transient ran past its limit of {TIME_POINTS} time "
                              f"points: {line.strip()}")
        if ERROR_LINE.search(line):
            raise SizingError(f"{label}: ngspice reported: {line.strip()}")
    if "bench finished" not in text:
        raise SizingError(f"{label}: ngspice stopped before the end of the bench")
    found = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if match and match.group(1).lower() in names:
            key = match.group(1).lower()
            if key in found:
                raise SizingError(f"{label}: {key} printed twice")
            try:
                found[key] = float(match.group(2))
            except ValueError:
                raise SizingError(f"{label}: garbled value for {key}: {line.strip()}") from None
            if not np.isfinite(found[key]):
                raise SizingError(f"{label}: {key} is not a number: {line.strip()}")
    missing = [n for n in names if n not in found]
    if missing:
        raise SizingError(f"{label}: measure {missing[0]} missing"
                          + (f" (and {len(missing) - 1} more)" if len(missing) > 1 else ""))
    return found


def tree_measure_names():
    names = ["input_high"]
    for kind in ("high", "delay_rise", "delay_fall", "slew_rise", "slew_fall"):
        names += [f"{kind}_{k}" for k in range(OUTPUTS)]
    nets = ["trunk"] + [f"branch{k}" for k in range(TILES)]
    names += [f"delay_{edge}_{net}" for edge in ("rise", "fall") for net in nets]
    names += [f"stage_{edge}_branch{k}" for edge in ("rise", "fall") for k in range(TILES)]
    names += [f"stage_{edge}_leaf{k}" for edge in ("rise", "fall") for k in range(OUTPUTS)]
    return names


def stage_sum(values, output):
    """Each buffer stage's falling minus rising delay on the path to one output, in ps.

    Every stage is a non-inverting buffer, so the output's high time exceeds the input's by the
    sum of these differences. The stage delays are measured from each stage's own input, apart
    from the high times, so the sum is a second measurement of the output's DCD.
    """
    branch = f"branch{output // (OUTPUTS // TILES)}"
    stages = {"root": ("delay_fall_trunk", "delay_rise_trunk"),
              "branch": (f"stage_fall_{branch}", f"stage_rise_{branch}"),
              "leaf": (f"stage_fall_leaf{output}", f"stage_rise_leaf{output}")}
    parts = {}
    for stage, (fall, rise) in stages.items():
        if fall not in values or rise not in values:
            raise SizingError(f"stage sum: no {fall if fall not in values else rise}")
        parts[stage] = (values[fall] - values[rise]) * 1e12
    return parts


def check_stage_sums(values, label):
    """Every output's DCD from its high time must equal its stage sum within the tolerance."""
    for output in range(OUTPUTS):
        dcd = (values[f"high_{output}"] - values["input_high"]) * 1e12
        total = sum(stage_sum(values, output).values())
        if not abs(total - dcd) <= STAGE_SUM_TOLERANCE:
            raise SizingError(f"{label}: output {output} has a DCD of {dcd:.2f} ps from its high "
                              f"time and {total:.2f} ps from its stages, more than "
                              f"{STAGE_SUM_TOLERANCE:g} ps apart")


def summarize_tree(values):
    """Figures in ps: worst DCD over the outputs, mean delays, slowest slews."""
    def column(kind):
        return np.array([values[f"{kind}_{k}"] for k in range(OUTPUTS)]) * 1e12

    dcd = column("high") - values["input_high"] * 1e12
    worst = int(np.argmax(np.abs(dcd)))
    return {"dcd": float(dcd[worst]), "worst_output": worst,
            "stages": stage_sum(values, worst),
            "delay_rise": float(column("delay_rise").mean()),
            "delay_fall": float(column("delay_fall").mean()),
            "slew_rise": float(column("slew_rise").max()),
            "slew_fall": float(column("slew_fall").max())}


def worst_corner(dcd_by_corner):
    """Corner with the largest |DCD|; the first listed wins a tie."""
    names = list(dcd_by_corner)
    if not names:
        raise SizingError("no corner results")
    magnitudes = np.abs(np.array([dcd_by_corner[n] for n in names], dtype=float))
    if not np.all(np.isfinite(magnitudes)):
        raise SizingError("a corner result is not a number")
    return names[int(np.argmax(magnitudes))]


def check_skew_corners(currents):
    """sf must be a fast nFET with a slow pFET and fs the reverse, against tt."""
    by_process = {c.process: v for c, v in currents.items() if c.vdd == 3.3 and c.temp == 25}
    if not {"tt", "sf", "fs"} <= set(by_process):
        raise SizingError("the skewed corners cannot be checked without tt, sf and fs "
                          "at 3.3 V and 25 C")
    tt, sf, fs = by_process["tt"], by_process["sf"], by_process["fs"]
    if not (sf["nfet_full"] > tt["nfet_full"] > fs["nfet_full"]
            and sf["pfet_full"] < tt["pfet_full"] < fs["pfet_full"]):
        raise SizingError("device currents do not show sf as a fast nFET with a slow pFET "
                          "and fs as the reverse")
    return "sf is a fast nFET with a slow pFET, fs the reverse"


def prepare_cells(candidate, folder):
    """Return the two schematic paths of a candidate after checking its sizing."""
    if candidate.from_cells:
        paths = {"gbhv__clkbuf_8": CELL_CLKBUF_8, "gbhv__clkbuf_16": CELL_CLKBUF_16}
    else:
        folder.mkdir(parents=True, exist_ok=True)
        paths = {}
        for name, stages in candidate.stages.items():
            paths[name] = folder / f"{name}.spice"
            paths[name].write_text(cell_text(name, stages))
    stages = {}
    for name, path in paths.items():
        if not path.is_file():
            raise SizingError(f"{candidate.name}: {path} is missing")
        try:
            stages[name] = read_cell(path, name)
            check_layout(name, stages[name])
        except SizingError as error:
            raise SizingError(f"{candidate.name}: {error}") from None
    return paths, stages


def stage_text(stage):
    """The generator's FINGERS:NWIDTH:PWIDTH, widths in nm."""
    return f"{stage.fingers}:{round(stage.nfet_width * 1000)}:{round(stage.pfet_width * 1000)}"


def run_tool(command, folder, label, what):
    """Run a build step with its log in the run folder; a non-zero exit fails."""
    folder.mkdir(parents=True, exist_ok=True)
    result = subprocess.run([str(c) for c in command], cwd=ROOT, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True)
    log = folder / f"{what}.log"
    log.write_text(" ".join(str(c) for c in command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise SizingError(f"{label}: {what} exited with {result.returncode}, see {log}")


def extract_cells(candidate, paths, stages, folder):
    """Return the rc-extracted netlists of a candidate's two cells.

    The committed sizing uses the netlists of `make extract`. Any other row is drawn by the
    generator's chain command and extracted against the schematics written for it.
    """
    if candidate.from_cells:
        extracted = {name: EXTRACTED / f"{name}.spice" for name in CELLS}
        for path in extracted.values():
            if not path.is_file():
                raise SizingError(f"{candidate.name}: {path} is missing; run make extract")
        return extracted
    if not GENERATOR.is_file():
        raise SizingError(f"{candidate.name}: {GENERATOR} is missing; run make generator")
    label = f"{candidate.name} extraction"
    for name in CELLS:
        run_tool([GENERATOR, "chain", folder / "layout", name, "X"]
                 + [stage_text(stage) for stage in stages[name]], folder, label, f"chain_{name}")
    schematics = {paths[name].parent for name in CELLS}
    if len(schematics) != 1:
        raise SizingError(f"{label}: the two schematics are in different folders")
    run_tool(["signoff", "extract", "-j", "1", "-D", f"layouts={folder / 'layout' / 'gds'}",
              "-D", f"schematics={schematics.pop()}", "--out", folder / "signoff",
              "--to", folder / "extracted", EXTRACT_CONFIG, *CELLS], folder, label, "extract")
    extracted = {name: folder / "extracted" / f"{name}.spice" for name in CELLS}
    for name, path in extracted.items():
        if not path.is_file():
            raise SizingError(f"{label}: signoff extract wrote no {path}")
    return extracted


def prepare_extracted(candidates, paths, stages, build, jobs):
    """Extract every candidate, several at a time, and return their netlist paths."""
    tasks = [((candidate.name, "extraction"),
              lambda c=candidate: extract_cells(c, paths[c.name], stages[c.name],
                                                build / c.name))
             for candidate in candidates]
    results = run_pool(tasks, jobs)
    return {c.name: results[(c.name, "extraction")] for c in candidates}


def run_pool(tasks, jobs):
    """Run (label, function) pairs, report each as it ends, and fail on any error."""
    results, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(function): label for label, function in tasks}
        for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
            label = futures[future]
            try:
                results[label] = future.result()
                print(f"[{done}/{len(tasks)}] {' '.join(label)} done", flush=True)
            except SizingError as error:
                failures.append(str(error))
                print(f"[{done}/{len(tasks)}] {' '.join(label)} FAILED: {error}", flush=True)
    if failures:
        raise SizingError(f"{len(failures)} of {len(tasks)} runs failed; first: {failures[0]}")
    return results


def measure_currents(corners, build, jobs, nfet_width, pfet_width):
    def task(corner):
        label = f"device currents at {corner.name}"
        deck = render(CURRENT_DECK, corner, nfet_w=f"{nfet_width:g}", pfet_w=f"{pfet_width:g}")
        log = run_ngspice(build / "currents" / corner.name, deck, label)
        return parse_measures(log, ["nfet_full", "pfet_full", "nfet_half", "pfet_half"], label)

    results = run_pool([((corner.name, "currents"), lambda c=corner: task(c))
                        for corner in corners], jobs)
    return {corner: results[(corner.name, "currents")] for corner in corners}


def run_tree(candidate, corner, paths, build):
    label = f"{candidate.name} at {corner.name}"
    deck = render(TREE_DECK, corner, clkbuf_8=paths["gbhv__clkbuf_8"],
                  clkbuf_16=paths["gbhv__clkbuf_16"])
    start = time.monotonic()
    log = run_ngspice(build / candidate.name / corner.name, deck, label)
    values = parse_measures(log, tree_measure_names(), label)
    check_stage_sums(values, label)
    figures = summarize_tree(values)
    figures["seconds"] = time.monotonic() - start
    return figures


def format_stages(stages):
    parts = []
    for name in ("gbhv__clkbuf_8", "gbhv__clkbuf_16"):
        first, output = stages[name]
        parts.append(f"{first.fingers}x{first.nfet_width:g}/{first.pfet_width:g} "
                     f"{output.fingers}x{output.nfet_width:g}/{output.pfet_width:g}")
    return " | ".join(parts)


def print_tables(candidates, corners, stages, figures, out):
    lines = ["", "Sizing (fingers x nFET/pFET width in um; clkbuf_8 | clkbuf_16)"]
    for candidate in candidates:
        lines.append(f"  {candidate.name:<20} {format_stages(stages[candidate.name])}")
    lines += ["", "DCD in ps at the final outputs (largest |DCD| of the 16 outputs)"]
    header = f"  {'candidate':<20}" + "".join(f"{c.name:>14}" for c in corners)
    lines.append(header + f"{'worst corner':>16}{'|DCD|':>8}")
    for candidate in candidates:
        dcd = {c.name: figures[(candidate.name, c.name)]["dcd"] for c in corners}
        worst = worst_corner(dcd)
        lines.append(f"  {candidate.name:<20}" + "".join(f"{dcd[c.name]:14.1f}" for c in corners)
                     + f"{worst:>16}{abs(dcd[worst]):8.1f}")
    lines += ["", "Insertion delay (mean of the outputs) and slowest 20 to 80% output transition, ps"]
    lines.append(f"  {'candidate':<20}{'corner':>14}{'DCD':>8}{'delay rise':>12}{'delay fall':>12}"
                 f"{'slew rise':>11}{'slew fall':>11}{'run s':>8}")
    for candidate in candidates:
        for corner in corners:
            f = figures[(candidate.name, corner.name)]
            lines.append(f"  {candidate.name:<20}{corner.name:>14}{f['dcd']:8.1f}"
                         f"{f['delay_rise']:12.1f}{f['delay_fall']:12.1f}"
                         f"{f['slew_rise']:11.1f}{f['slew_fall']:11.1f}{f['seconds']:8.1f}")
    lines += ["", "DCD of the worst output by stage (falling minus rising delay of each buffer), ps"]
    lines.append(f"  {'candidate':<20}{'corner':>14}{'output':>8}{'root':>8}{'branch':>8}"
                 f"{'leaf':>8}{'sum':>8}{'DCD':>8}")
    for candidate in candidates:
        for corner in corners:
            f = figures[(candidate.name, corner.name)]
            parts = f["stages"]
            lines.append(f"  {candidate.name:<20}{corner.name:>14}{f['worst_output']:8d}"
                         + "".join(f"{parts[s]:8.2f}" for s in ("root", "branch", "leaf"))
                         + f"{sum(parts.values()):8.2f}{f['dcd']:8.2f}")
    text = "\n".join(lines) + "\n"
    print(text, end="")
    out.write(text)


def stages_to_widths(stages):
    return np.array([width for name in CELLS for stage in stages[name]
                     for width in (stage.nfet_width, stage.pfet_width)])


def widths_to_stages(widths, fingers_from):
    """Stages with the given widths and the finger counts of fingers_from."""
    widths = iter(float(w) for w in widths)
    return {name: [Stage(stage.fingers, next(widths), next(widths))
                   for stage in fingers_from[name]] for name in CELLS}


def format_widths(widths):
    return " ".join(f"{w:.3f}" for w in widths)


def step_widths(widths):
    """One run per width, moved up by FIT_STEP, or down where that would pass the limit."""
    steps = []
    for index, name in enumerate(WIDTH_NAMES):
        moved = np.array(widths, dtype=float)
        if moved[index] + FIT_STEP <= WIDTH_UPPER[index] + 1e-9:
            moved[index] += FIT_STEP
        else:
            moved[index] -= FIT_STEP
        steps.append((name, np.round(moved, 4)))
    return steps


def fit_linear(widths, dcd):
    """Fit each corner's DCD as offset + slopes @ (w - widths[0]) by least squares.

    widths has one row per run, dcd one row per run and one column per corner.
    Returns the offsets (one per corner) and the slopes (corners by widths).
    """
    widths = np.asarray(widths, dtype=float)
    dcd = np.asarray(dcd, dtype=float)
    if widths.ndim != 2 or dcd.ndim != 2 or len(widths) != len(dcd):
        raise SizingError("fit: widths and DCD values need one row per run")
    if not (np.all(np.isfinite(widths)) and np.all(np.isfinite(dcd))):
        raise SizingError("fit: a width or DCD value is not a number")
    design = np.hstack([np.ones((len(widths), 1)), widths - widths[0]])
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise SizingError(f"fit: {len(widths)} runs do not fix all {widths.shape[1]} slopes")
    solution = np.linalg.lstsq(design, dcd, rcond=None)[0]
    return solution[0], solution[1:].T


def predict(offsets, slopes, reference, widths):
    """Predicted DCD per corner, one row per row of widths."""
    widths = np.atleast_2d(widths)
    return offsets + (widths - reference) @ slopes.T


def simplex_maximize(objective, matrix, bound):
    """Maximize objective @ x subject to matrix @ x <= bound and x >= 0, bound >= 0."""
    rows, columns = matrix.shape
    tableau = np.zeros((rows + 1, columns + rows + 1))
    tableau[:rows, :columns] = matrix
    tableau[:rows, columns:-1] = np.eye(rows)
    tableau[:rows, -1] = bound
    tableau[-1, :columns] = -objective
    basis = list(range(columns, columns + rows))
    tolerance = 1e-9 * max(1.0, np.abs(tableau).max())

    # pivot by Bland's rule, which cannot cycle on the degenerate vertices of this problem
    for _ in range(SIMPLEX_PIVOTS):
        entering = next((j for j in range(columns + rows) if tableau[-1, j] < -tolerance), None)
        if entering is None:
            solution = np.zeros(columns + rows)
            solution[basis] = tableau[:rows, -1]
            return solution[:columns]
        candidates = [(tableau[i, -1] / tableau[i, entering], basis[i], i)
                      for i in range(rows) if tableau[i, entering] > tolerance]
        if not candidates:
            raise SizingError("fit: the width search is unbounded")
        leaving = min(candidates)[2]
        tableau[leaving] /= tableau[leaving, entering]
        for i in range(rows + 1):
            if i != leaving:
                tableau[i] -= tableau[i, entering] * tableau[leaving]
        basis[leaving] = entering
    raise SizingError(f"fit: the width search did not settle in {SIMPLEX_PIVOTS} pivots")


def solve_minimax(offsets, slopes, reference, lower, upper):
    """Continuous widths within the bounds with the least predicted worst |DCD|."""
    # solve as a linear program in u = w - lower and s = limit - t
    corners, count = slopes.shape
    start = offsets + slopes @ (lower - reference)
    limit = float(np.abs(start).max())
    matrix = np.vstack([np.hstack([slopes, np.ones((corners, 1))]),
                        np.hstack([-slopes, np.ones((corners, 1))]),
                        np.hstack([np.eye(count), np.zeros((count, 1))])])
    bound = np.concatenate([limit - start, limit + start, upper - lower])
    objective = np.zeros(count + 1)
    objective[-1] = 1.0
    solution = simplex_maximize(objective, matrix, np.maximum(bound, 0.0))
    return np.clip(lower + solution[:count], lower, upper), limit - solution[-1]


def choose_widths(offsets, slopes, reference, lower=WIDTH_LOWER, upper=WIDTH_UPPER):
    """Grid widths within the limits with the least predicted worst-corner |DCD|.

    Returns the widths and the predicted worst |DCD|.
    """
    offsets, slopes = np.asarray(offsets, dtype=float), np.asarray(slopes, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(slopes))):
        raise SizingError("fit: an offset or slope is not a number")
    lower, upper = np.asarray(lower, dtype=float), np.asarray(upper, dtype=float)
    low, high = lower.copy(), upper.copy()

    # put one width at a time on the grid, the steepest first, and let the rest make up
    for index in np.argsort(-np.abs(slopes).max(axis=0), kind="stable"):
        exact = solve_minimax(offsets, slopes, reference, low, high)[0][index]
        options = {float(np.clip(np.round(np.floor(exact / GRID + 1e-6) * GRID, 4),
                                 lower[index], upper[index])),
                   float(np.clip(np.round(np.ceil(exact / GRID - 1e-6) * GRID, 4),
                                 lower[index], upper[index]))}
        scores = []
        for option in sorted(options):
            low[index] = high[index] = option
            scores.append((solve_minimax(offsets, slopes, reference, low, high)[1], option))
        low[index] = high[index] = min(scores)[1]
    best = np.round(low, 4)
    best_worst = float(np.abs(predict(offsets, slopes, reference, best)).max())

    # walk the grid while a step of one grid point helps
    moves = np.array(list(itertools.product((0, -1, 1), repeat=len(best)))) * GRID
    for _ in range(GRID_WALK_STEPS):
        choices = np.round(np.clip(best + moves, lower, upper), 4)
        worst = np.abs(predict(offsets, slopes, reference, choices)).max(axis=1)
        index = int(np.argmin(worst))
        if worst[index] >= best_worst - 1e-9:
            return best, best_worst
        best, best_worst = choices[index], float(worst[index])
    raise SizingError(f"fit: the grid walk did not settle in {GRID_WALK_STEPS} steps")


def dcd_row(dcd_by_corner, corners, label):
    """DCD values in corner order; a missing or unreadable corner fails."""
    missing = [c for c in corners if c not in dcd_by_corner]
    if missing:
        raise SizingError(f"{label}: no result at {missing[0]}")
    row = np.array([dcd_by_corner[c] for c in corners], dtype=float)
    if not np.all(np.isfinite(row)):
        raise SizingError(f"{label}: a DCD value is not a number")
    return row


def search(start, evaluate, corners, iterations, move_limit=MOVE_LIMIT):
    """Linear-fit search from the start widths.

    evaluate takes a list of (run name, widths) and returns, for each run name,
    the DCD in ps per corner name. Returns one record per simulated iteration
    and the index of the best one.
    """
    def simulate(runs):
        results = evaluate(runs)
        return [dcd_row(results.get(name, {}), corners, name) for name, _ in runs]

    def record(iteration, widths, dcd, predicted):
        worst = worst_corner(dict(zip(corners, dcd)))
        entry = {"iteration": iteration, "widths": [float(w) for w in widths],
                 "dcd": dict(zip(corners, (float(d) for d in dcd))), "worst": worst,
                 "worst_dcd": float(abs(dcd[corners.index(worst)])), "predicted": predicted}
        print(f"  iteration {iteration}: widths {format_widths(widths)}", flush=True)
        print("    DCD " + " ".join(f"{c} {d:.1f}" for c, d in zip(corners, dcd))
              + f", worst {worst} {entry['worst_dcd']:.1f} ps"
              + ("" if predicted is None else f" (predicted {predicted:.1f} ps)"), flush=True)
        return entry

    # simulate the start
    current = np.round(np.asarray(start, dtype=float), 4)
    records = [record(0, current, simulate([("iteration_0", current)])[0], None)]
    best = 0

    for iteration in range(1, iterations + 1):
        # simulate one step of each width and fit
        steps = step_widths(current)
        print(f"== iteration {iteration}: {len(steps)} width steps", flush=True)
        rows = simulate([(f"iteration_{iteration - 1}_{name}", widths) for name, widths in steps])
        widths = np.vstack([current] + [w for _, w in steps])
        dcd = np.vstack([list(records[best]["dcd"].values())] + rows)
        offsets, slopes = fit_linear(widths, dcd)

        # simulate the predicted optimum near the current widths
        # Keep every width within move_limit of its current value, because the linear
        # model is only good near the runs it was fitted to.
        lower = np.maximum(WIDTH_LOWER, np.ceil((current - move_limit) / GRID - 1e-6) * GRID)
        upper = np.minimum(WIDTH_UPPER, np.floor((current + move_limit) / GRID + 1e-6) * GRID)
        chosen, predicted = choose_widths(offsets, slopes, current, np.round(lower, 4),
                                          np.round(upper, 4))
        if np.allclose(chosen, current) or predicted >= np.abs(offsets).max() - 1e-9:
            print(f"  iteration {iteration}: the fit predicts no gain, search ends", flush=True)
            break
        entry = record(iteration, chosen,
                       simulate([(f"iteration_{iteration}", chosen)])[0], predicted)
        records.append(entry)
        if entry["worst_dcd"] >= records[best]["worst_dcd"]:
            print(f"  iteration {iteration}: no better than iteration {best}, search ends",
                  flush=True)
            break
        best = len(records) - 1
        current = chosen
    return records, best


def measure_shift(start, paths, stages, corners, build, jobs):
    """Each corner's DCD on the start's rc-extracted layout less that on its schematics, in ps."""
    extracted = prepare_extracted([start], {start.name: paths}, {start.name: stages},
                                  build / "extracted", jobs)[start.name]
    tasks = []
    for kind, cells in (("schematic", paths), ("extracted", extracted)):
        tasks += [((kind, corner.name),
                   lambda c=corner, k=kind, p=cells: run_tree(start, c, p, build / k))
                  for corner in corners]
    figures = run_pool(tasks, jobs)
    return {corner.name: figures[("extracted", corner.name)]["dcd"]
            - figures[("schematic", corner.name)]["dcd"] for corner in corners}


def run_fit(start, corners, build, jobs, iterations, move_limit=MOVE_LIMIT, extracted=False,
            shift=None):
    """Run the fit search on the tree bench from the start candidate.

    With a shift, every run is a schematic run whose DCD is moved by the shift of its corner.
    """
    _, start_stages = prepare_cells(start, build / "iteration_0")
    corner_names = [c.name for c in corners]

    def evaluate(runs):
        candidates = [Candidate(name, widths_to_stages(widths, start_stages))
                      for name, widths in runs]
        paths = {c.name: prepare_cells(c, build / c.name)[0] for c in candidates}
        if extracted:
            paths = prepare_extracted(candidates, paths,
                                      {c.name: c.stages for c in candidates}, build, jobs)
        tasks = [((c.name, corner.name),
                  lambda a=c, b=corner: run_tree(a, b, paths[a.name], build))
                 for c in candidates for corner in corners]
        figures = run_pool(tasks, jobs)
        moved = shift or {}
        return {c.name: {corner.name: figures[(c.name, corner.name)]["dcd"]
                         + moved.get(corner.name, 0.0) for corner in corners}
                for c in candidates}

    print(f"== fit search from {start.name}, {iterations} iterations at most, moves up to "
          f"{move_limit:g} um, {jobs} runs at a time", flush=True)
    records, best = search(stages_to_widths(start_stages), evaluate, corner_names, iterations,
                           move_limit)
    return start_stages, records, best


def print_fit(start, start_stages, corners, records, best, out, shift=None):
    fingers = " ".join(str(stage.fingers) for name in CELLS for stage in start_stages[name])
    lines = ["", f"Fit search from {start.name} (fingers {fingers}; widths in um, DCD in ps)"]
    if shift:
        lines += ["  DCD is the schematic's plus the shift of the start's rc-extracted layout:",
                  "  " + "  ".join(f"{c.name} {shift[c.name]:+.1f}" for c in corners)]
    lines += [
             "  " + f"{'iteration':<11}" + "".join(f"{n:>24}" for n in WIDTH_NAMES)]
    for entry in records:
        lines.append(f"  {entry['iteration']:<11}" + "".join(f"{w:24.3f}" for w in entry["widths"]))
    lines += ["", "  " + f"{'iteration':<11}" + "".join(f"{c.name:>14}" for c in corners)
              + f"{'worst corner':>16}{'|DCD|':>8}{'predicted':>11}"]
    for entry in records:
        predicted = "" if entry["predicted"] is None else f"{entry['predicted']:.1f}"
        lines.append(f"  {entry['iteration']:<11}"
                     + "".join(f"{entry['dcd'][c.name]:14.1f}" for c in corners)
                     + f"{entry['worst']:>16}{entry['worst_dcd']:8.1f}{predicted:>11}")
    stages = widths_to_stages(records[best]["widths"], start_stages)
    lines += ["", f"  best: iteration {records[best]['iteration']}, {format_stages(stages)}"]
    text = "\n".join(lines) + "\n"
    print(text, end="")
    out.write(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the clock buffers on the gbhv__clkfan_16 tree.")
    parser.add_argument("--candidates", type=Path, default=CANDIDATES, help="candidate table")
    parser.add_argument("--only", nargs="+", metavar="NAME", help="run these candidates only")
    parser.add_argument("--corners", nargs="+", metavar="CORNER", help="run these corners only")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at a time")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "sizing", help="run folders")
    parser.add_argument("--currents", action="store_true",
                        help="print the device currents and stop")
    parser.add_argument("--nfet-width", type=float, default=0.75)
    parser.add_argument("--pfet-width", type=float, default=1.5)
    parser.add_argument("--fit", metavar="START",
                        help="run the linear-fit width search from this candidate")
    parser.add_argument("--iterations", type=int, default=3, help="fit iterations at most")
    parser.add_argument("--move-limit", type=float, default=MOVE_LIMIT,
                        help="largest change of a width in one fit iteration, um")
    parser.add_argument("--extracted", action="store_true",
                        help="run the rc-extracted layouts of the candidates, in BUILD/extracted")
    parser.add_argument("--shift", action="store_true",
                        help="fit on schematics moved by the start's extracted-minus-schematic DCD")
    args = parser.parse_args(argv)

    # Take the run folder as an absolute path, because each ngspice run starts in a folder of its
    # own and reads the generated schematics by the path written into its deck
    args.build = args.build.resolve()
    if args.extracted:
        args.build = args.build / "extracted"

    start = time.monotonic()
    try:
        # check the tools and inputs
        if args.jobs < 1:
            raise SizingError("--jobs must be at least 1")
        if args.fit and (args.only or args.currents):
            raise SizingError("--fit cannot be combined with --only or --currents")
        if args.shift and (not args.fit or args.extracted):
            raise SizingError("--shift needs --fit and runs schematics, so not --extracted")
        if args.extracted and args.currents:
            raise SizingError("--extracted cannot be combined with --currents")
        if (args.extracted or args.shift) and shutil.which("signoff") is None:
            raise SizingError("signoff is not on PATH")
        if args.iterations < 1:
            raise SizingError("--iterations must be at least 1")
        if not args.move_limit >= GRID:
            raise SizingError(f"--move-limit must be at least the {GRID * 1000:g} nm grid")
        check_tools()
        all_corners = corners = read_corners()
        if args.corners:
            unknown = set(args.corners) - {c.name for c in corners}
            if unknown:
                raise SizingError(f"unknown corner {sorted(unknown)[0]}")
            corners = [c for c in corners if c.name in args.corners]
        args.build.mkdir(parents=True, exist_ok=True)

        # check every sizing before any simulation
        candidates, paths, stages = [], {}, {}
        if not args.currents:
            candidates = read_candidates(args.candidates)
            selected = [args.fit] if args.fit else args.only
            if selected:
                unknown = set(selected) - {c.name for c in candidates}
                if unknown:
                    raise SizingError(f"unknown candidate {sorted(unknown)[0]}")
                candidates = [c for c in candidates if c.name in selected]
            for candidate in candidates:
                folder = (args.build / "fit" / candidate.name / "iteration_0" if args.fit
                          else args.build / candidate.name)
                paths[candidate.name], stages[candidate.name] = prepare_cells(candidate, folder)

        # measure the device currents and check the skewed corners
        print(f"== device currents, nFET w={args.nfet_width:g} um, pFET w={args.pfet_width:g} um",
              flush=True)
        currents = measure_currents(all_corners, args.build, args.jobs, args.nfet_width,
                                    args.pfet_width)
        print(f"  {'corner':<14}{'nFET at VDD':>14}{'pFET at VDD':>14}{'nFET at VDD/2':>16}"
              f"{'pFET at VDD/2':>16}  (uA, Vgs = VDD)")
        for corner, values in currents.items():
            print(f"  {corner.name:<14}" + "".join(
                f"{values[k] * 1e6:{w}.1f}" for k, w in
                (("nfet_full", 14), ("pfet_full", 14), ("nfet_half", 16), ("pfet_half", 16))))
        print("  skewed corners: " + check_skew_corners(currents), flush=True)
        if args.currents:
            return 0

        # search from one candidate
        if args.fit:
            fit_build = args.build / "fit" / (args.fit + ("_shifted" if args.shift else ""))
            shift = None
            if args.shift:
                print(f"== extracted-minus-schematic shift of {args.fit}", flush=True)
                shift = measure_shift(candidates[0], paths[args.fit], stages[args.fit], corners,
                                      fit_build / "shift", args.jobs)
                print("  " + "  ".join(f"{c} {v:+.1f} ps" for c, v in shift.items()), flush=True)
            start_stages, records, best = run_fit(candidates[0], corners, fit_build, args.jobs,
                                                  args.iterations, args.move_limit,
                                                  args.extracted, shift)
            with open(fit_build / "summary.txt", "w") as out:
                out.write("$ " + " ".join([Path(sys.argv[0]).name] + (argv or sys.argv[1:])) + "\n")
                print_fit(candidates[0], start_stages, corners, records, best, out, shift)
            with open(fit_build / "iterations.json", "w") as out:
                json.dump({"start": args.fit, "widths": WIDTH_NAMES, "best": best,
                           "shift": shift, "iterations": records}, out, indent=1)
            print(f"== fit search took {time.monotonic() - start:.0f} s")
            return 0

        # draw and extract every candidate
        if args.extracted:
            print(f"== extracting {len(candidates)} candidates", flush=True)
            paths = prepare_extracted(candidates, paths, stages, args.build, args.jobs)

        # run every candidate at every corner
        print(f"== {len(candidates)} candidates at {len(corners)} corners, {args.jobs} at a time",
              flush=True)
        tasks = [((candidate.name, corner.name),
                  lambda a=candidate, b=corner: run_tree(a, b, paths[a.name], args.build))
                 for candidate in candidates for corner in corners]
        figures = run_pool(tasks, args.jobs)

        # report
        with open(args.build / "summary.txt", "w") as out:
            out.write("$ " + " ".join([Path(sys.argv[0]).name] + (argv or sys.argv[1:])) + "\n")
            print_tables(candidates, corners, stages, figures, out)
        with open(args.build / "results.json", "w") as out:
            json.dump({f"{a} {b}": v for (a, b), v in figures.items()}, out, indent=1)
    except SizingError as error:
        print(f"sizing: FAILED: {error}", file=sys.stderr)
        return 1
    print(f"== sizing took {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
