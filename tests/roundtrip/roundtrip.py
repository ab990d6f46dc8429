#!/usr/bin/env python3
# Magic .mag round-trip test
import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent
DBU = 0.001
MAGIC_TIMEOUT = 120
NETGEN_TIMEOUT = 60
LAYERS = [("nwell", 64, 20), ("diff", 65, 20), ("tap", 65, 44), ("poly", 66, 20),
          ("licon", 66, 44), ("li1", 67, 20), ("mcon", 67, 44), ("met1", 68, 20),
          ("via", 68, 44), ("met2", 69, 20), ("via2", 69, 44), ("met3", 70, 20),
          ("via3", 70, 44), ("met4", 71, 20)]
NOT_COMPARED = ("Not compared: the implants and markers (nsdm, psdm, hvi, hvntm, npc), "
                "the cell boundary and every pin and label purpose, because Magic draws "
                "them again by its own rules.")

# Magic makes these layers by its own rules, so a CIF error on them is a note
MAGIC_DRAWN = {"HVI", "HVNTM", "NSDM", "PSDM", "NPC"}

# Magic messages that mean a read or write went wrong, matched in lower case
MAGIC_ERRORS = ["error", "couldn't be read", "could not", "creating new cell",
                "unrecognized", "has technology", "is unavailable", "failure to read",
                "incompletely written", "not found", "no such file", "bad ", "unknown",
                "segmentation", "aborted"]

# grammar of a .mag line
MAG_LINES = [re.compile(pattern) for pattern in [
    r"#.*",
    r"magic",
    r"tech \S+",
    r"magscale \d+ \d+",
    r"timestamp \d+",
    r"<< [\w.-]+ >>",
    r"rect -?\d+ -?\d+ -?\d+ -?\d+",
    r"use \S+( +\S+){0,2}",
    r"transform( -?\d+){6}",
    r"box( -?\d+){4}",
    r"array( -?\d+){6}",
    r"rlabel \S+ (s )?(-?\d+ ){5}\S.*",
    r"flabel \S+ (s )?(-?\d+ ){4}\S.*",
    r"port \d+ [nsew]+( \S+){0,3}",
    r"string \S+( .*)?"]]


class Result:
    def __init__(self, cell):
        self.cell = cell
        self.areas = {}
        self.netgen = "-"
        self.problems = []
        self.notes = []
        self.seconds = 0.0

    def fail(self, message):
        print(f"  FAIL {message}", flush=True)
        self.problems.append(message)


def feedback_problems(path):
    """Sort Magic's feedback after writing GDS into (problems, notes)"""
    if not path.is_file():
        return ["magic saved no feedback after writing GDS"], []
    problems, notes = [], []
    for message in re.findall(r'^feedback add "(.*)"', path.read_text(errors="replace"), re.M):
        match = re.match(r"CIF error in cell \S+, layer (\S+):", message)
        if match and match.group(1) in MAGIC_DRAWN:
            notes.append(f"magic GDS output: {message}")
        else:
            problems.append(f"magic GDS output: {message}")
    return problems, notes


def step(cell, message):
    print(f"{cell}: {message}", flush=True)


def run_tool(name, command, folder, timeout):
    """Run a tool with its output in folder/NAME.log, return (log text, problem)"""
    log = folder / f"{name}.log"
    (folder / f"{name}.cmd").write_text(" ".join(command) + "\n")
    with open(log, "w") as out:
        try:
            process = subprocess.Popen(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                       stdin=subprocess.DEVNULL, start_new_session=True)
        except OSError as error:
            return "", f"{name} could not start: {error}"

        # The tools are shell wrappers around wish or tclsh, so the whole
        # process group is killed on a time-out.
        try:
            code = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            return log.read_text(errors="replace"), f"{name} timed out after {timeout} s"
    text = log.read_text(errors="replace")
    if code < 0:
        return text, f"{name} crashed with signal {-code}"
    if code != 0:
        return text, f"{name} exited with code {code}"
    return text, None


def lint_mag(path, seen=None):
    """Check every line of a .mag file and of the cells it uses"""
    seen = set() if seen is None else seen
    if path in seen:
        return []
    seen.add(path)
    if not path.is_file():
        return [f"{path} is missing"]
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        return [f"{path} is empty"]

    problems = []
    if lines[0] != "magic":
        problems.append(f"{path}: the first line is not 'magic'")
    if lines[-1] != "<< end >>":
        problems.append(f"{path}: the last line is not '<< end >>'")
    if not any(line.startswith("tech ") for line in lines):
        problems.append(f"{path}: no tech line")
    for number, line in enumerate(lines, 1):
        if not any(pattern.fullmatch(line) for pattern in MAG_LINES):
            problems.append(f"{path}:{number}: line not understood: {line!r}")
            continue
        if line.startswith("rect "):
            x1, y1, x2, y2 = map(int, line.split()[1:])
            if x1 >= x2 or y1 >= y2:
                problems.append(f"{path}:{number}: rectangle without area: {line!r}")

    # the cells it uses come from the same folder
    for line in lines:
        if line.startswith("use "):
            problems += lint_mag(path.parent / (line.split()[1] + ".mag"), seen)
    return problems


def magic_problems(text, side, cell, mag_folder):
    """Read a Magic log, return its problems"""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines) if "from command line" in line), None)
    if start is None:
        return ["magic never ran the script"]
    problems = []
    for line in lines[start + 1:]:
        if line.startswith("ROUNDTRIP ERROR"):
            problems.append("magic: " + line[len("ROUNDTRIP ERROR "):])
        elif any(word in line.lower() for word in MAGIC_ERRORS):
            problems.append("magic said: " + line.strip())

    # each .mag must come from the build's own folder
    if side == "mag":
        found = {}
        for line in lines[start + 1:]:
            match = re.match(r"Cell (\S+) read from (path (.+)|current working directory)", line)
            if match:
                found[match.group(1)] = match.group(3) or "the run folder"
        if cell not in found:
            problems.append(f"magic did not report reading {cell}.mag")
        for name, folder in sorted(found.items()):
            if folder != str(mag_folder):
                problems.append(f"magic read {name}.mag from {folder}, not {mag_folder}")

    steps = ["READ", "GDS", "SPICE", "DONE"] if side == "mag" else ["READ", "SPICE", "DONE"]
    for name in steps:
        if not any(line.startswith("ROUNDTRIP " + name) for line in lines):
            problems.append(f"magic stopped before ROUNDTRIP {name}")
            break
    return problems


def run_magic(side, cell, source, folder, gds_out=None):
    """Read one side into Magic, write GDS from the .mag, extract flat"""
    folder.mkdir(parents=True)
    settings = [f"set side {side}", f"set cell {{{cell}}}", f"set source {{{source}}}"]
    if gds_out:
        settings.append(f"set gds_out {{{gds_out}}}")
        settings.append(f"set feedback_out {{{(folder / 'feedback.txt').resolve()}}}")
    script = folder / "run.tcl"
    script.write_text("\n".join(settings + [f"source {{{HERE / 'extract.tcl'}}}"]) + "\n")
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script.resolve())]
    text, problem = run_tool("magic", command, folder, MAGIC_TIMEOUT)
    problems = [problem] if problem else []
    return problems + magic_problems(text, side, cell, source)


def read_netlist(path):
    """Return (ports, device count) of the flat subcircuit, or a problem"""
    if not path.is_file() or path.stat().st_size == 0:
        return None, f"{path} is missing or empty"
    text = re.sub(r"\n\+", " ", path.read_text(errors="replace"))
    subcircuits = [line.split() for line in text.splitlines() if line.lower().startswith(".subckt")]
    if len(subcircuits) != 1 or subcircuits[0][1] != "flat":
        return None, f"{path} holds {len(subcircuits)} subcircuits, not exactly one named flat"
    devices = sum(1 for line in text.splitlines() if line[:1].upper() in ("X", "M"))
    return (subcircuits[0][2:], devices), None


def netgen_problems(text, deviceless=False):
    """Judge a netgen report, return its problems"""
    if not text.strip():
        return ["netgen wrote no report"]
    problems = []
    finals = re.findall(r"Final result:\s*(.*)", text)
    if not finals:
        problems.append("netgen gave no final result")

    # Netgen compares only the pins of a cell without devices, and the port
    # check in this script is what catches ports merged by a short there.
    elif finals[-1].strip() != "Circuits match uniquely." and not (
            deviceless and "has no elements and/or nodes" in finals[-1]):
        problems.append(f"netgen: {finals[-1].strip()}")
    for phrase in ["Property errors were found", "failed pin matching", "altered to match",
                   "Netlists do not match", "(no matching pin)"]:
        if phrase in text and not any(phrase in problem for problem in problems):
            problems.append(f"netgen: {phrase}")
    return problems


def port_problems(mag_ports, gds_ports):
    if not mag_ports or not gds_ports:
        return [f"no ports: .mag has {len(mag_ports)}, generator GDS has {len(gds_ports)}"]
    if mag_ports == gds_ports:
        return []
    only_mag = sorted(set(mag_ports) - set(gds_ports))
    only_gds = sorted(set(gds_ports) - set(mag_ports))
    if only_mag or only_gds:
        return [f"ports differ: only in .mag {only_mag}, only in generator GDS {only_gds}"]
    return [f"port order differs: .mag {' '.join(mag_ports)}, generator GDS {' '.join(gds_ports)}"]


def read_top(path, cell):
    """Read a GDS, return its single top cell, which must be named cell"""
    layout = db.Layout()
    layout.read(str(path))
    tops = [top.name for top in layout.top_cells()]
    if tops != [cell]:
        raise ValueError(f"{path} has top cells {tops}, not [{cell}]")
    return layout, layout.cell(cell)


def region(layout, top, layer, datatype):
    """Merged shapes of one layer, flattened, in 1 nm units"""
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    if abs(layout.dbu - DBU) > 1e-12:
        shapes = shapes.transformed(db.ICplxTrans(layout.dbu / DBU))
    return shapes.merged()


def compare_gds(result, magic_gds, generator_gds):
    """XOR every compared layer, return whether the generator's GDS has gates"""
    if not magic_gds.is_file() or magic_gds.stat().st_size == 0:
        result.fail(f"Magic wrote no GDS ({magic_gds})")
        return None
    try:
        magic_layout, magic_top = read_top(magic_gds, result.cell)
        generator_layout, generator_top = read_top(generator_gds, result.cell)
    except (RuntimeError, ValueError) as error:
        result.fail(f"GDS not read: {error}")
        return None

    magic_total = 0
    for name, layer, datatype in LAYERS:
        magic = region(magic_layout, magic_top, layer, datatype)
        generator = region(generator_layout, generator_top, layer, datatype)
        magic_total += magic.count()
        if magic.is_empty() and generator.is_empty():
            continue
        xor = magic ^ generator
        result.areas[name] = xor.area() * DBU * DBU
        if magic.is_empty():
            result.fail(f"{name}: shapes only in the generator's GDS")
        elif generator.is_empty():
            result.fail(f"{name}: shapes only in Magic's GDS")
        elif not xor.is_empty():
            box = xor.bbox()
            result.fail(f"{name}: XOR {result.areas[name]:.6g} um2 in {xor.count()} pieces, "
                        f"within ({box.left * DBU:.3f}, {box.bottom * DBU:.3f}) "
                        f"({box.right * DBU:.3f}, {box.top * DBU:.3f}) um")
    if magic_total == 0:
        result.fail("Magic's GDS has no shapes on any compared layer")

    poly = region(generator_layout, generator_top, 66, 20)
    diff = region(generator_layout, generator_top, 65, 20)
    return not (poly & diff).is_empty()


def check_cell(build, cell, tools_missing):
    result = Result(cell)
    started = time.monotonic()
    mag_folder = build / "mag"
    mag = mag_folder / f"{cell}.mag"
    generator_gds = build / "gds" / f"{cell}.gds"
    run = build / "roundtrip" / cell

    step(cell, "checks its inputs and tools")
    for problem in tools_missing:
        result.fail(problem)
    if not re.fullmatch(r"\w[\w.-]*", cell):
        result.fail(f"{cell!r} is not a cell name")
        return result
    if not mag.is_file():
        result.fail(f"{mag} is missing")
    if not generator_gds.is_file():
        result.fail(f"{generator_gds} is missing")
    if result.problems:
        return result
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)

    # check the .mag files
    step(cell, f"checks the lines of {mag} and of the cells it uses")
    for problem in lint_mag(mag):
        result.fail(problem)

    # read the .mag, write GDS, extract
    step(cell, f"Magic reads {mag}, writes GDS and extracts")
    magic_gds = run / "magic.gds"
    for problem in run_magic("mag", cell, mag_folder.resolve(), run / "mag", magic_gds.resolve()):
        result.fail(f".mag side: {problem}")
    if magic_gds.is_file():
        problems, notes = feedback_problems(run / "mag" / "feedback.txt")
        for problem in problems:
            result.fail(problem)
        for note in sorted(set(notes)):
            result.notes.append(f"{note} ({notes.count(note)} places)")

    # read the generator's GDS, extract
    step(cell, f"Magic reads {generator_gds} and extracts")
    for problem in run_magic("gds", cell, generator_gds.resolve(), run / "gds"):
        result.fail(f"GDS side: {problem}")

    # XOR the conducting and cut layers
    step(cell, "KLayout XORs Magic's GDS against the generator's")
    has_gates = compare_gds(result, magic_gds, generator_gds)

    # check the netlists
    netlists = {}
    for side, label in [("mag", ".mag"), ("gds", "generator GDS")]:
        netlist, problem = read_netlist(run / side / "flat.spice")
        if problem:
            result.fail(f"{label} netlist: {problem}")
            continue
        netlists[side] = netlist
        if has_gates and netlist[1] == 0:
            result.fail(f"{label} netlist has no devices, but the GDS has poly over diffusion")
    if len(netlists) == 2:
        for problem in port_problems(netlists["mag"][0], netlists["gds"][0]):
            result.fail(problem)

        # compare in netgen
        step(cell, "netgen compares the two netlists")
        result.netgen = "differ"
        setup = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/netgen/sky130A_setup.tcl"
        report = run / "netgen.out"
        script = run / "netgen.tcl"
        script.write_text(f"set mag_spice {{{(run / 'mag/flat.spice').resolve()}}}\n"
                          f"set gds_spice {{{(run / 'gds/flat.spice').resolve()}}}\n"
                          f"set setup {{{setup}}}\nset report {{{report.resolve()}}}\n"
                          f"source {{{HERE / 'compare.tcl'}}}\n")
        text, problem = run_tool("netgen", ["netgen", "-batch", "source", str(script.resolve())],
                                 run, NETGEN_TIMEOUT)
        problems = [problem] if problem else []
        if "ROUNDTRIP DONE" not in text:
            problems.append("netgen did not finish the comparison")
        deviceless = not has_gates and netlists["mag"][1] == netlists["gds"][1] == 0
        problems += netgen_problems(report.read_text(errors="replace") if report.is_file() else "",
                                    deviceless)
        for problem in problems:
            result.fail(problem)
        if not problems:
            result.netgen = "pins" if deviceless else "equal"

    result.seconds = time.monotonic() - started
    step(cell, f"{'passes' if not result.problems else 'FAILS'} in {result.seconds:.1f} s")
    return result


def print_table(results):
    width = max([len("cell")] + [len(result.cell) for result in results])
    print()
    print("XOR area per layer in um2 ('-' where neither GDS has shapes). "
          "netgen: equal, or pins for a cell without devices, whose pins only are compared")
    print(f"{'cell':<{width}}" + "".join(f"{name:>9}" for name, _, _ in LAYERS)
          + f"{'netgen':>9}{'time':>7}  result")
    for result in results:
        row = f"{result.cell:<{width}}"
        for name, _, _ in LAYERS:
            area = result.areas.get(name)
            row += f"{'-' if area is None else f'{area:.4g}':>9}"
        row += f"{result.netgen:>9}{result.seconds:>6.1f}s  {'pass' if not result.problems else 'FAIL'}"
        print(row)
    for result in results:
        for problem in result.problems:
            print(f"{result.cell}: {problem}")
        for note in result.notes:
            print(f"{result.cell}: note: {note}")
    print(NOT_COMPARED)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Magic .mag round trip against the generator's GDS")
    parser.add_argument("--build", default="build")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    build = Path(args.build)

    cells = args.cells or sorted(path.stem for path in (build / "mag").glob("*.mag"))
    if not cells:
        print(f"FAIL no cells named and no .mag files in {build / 'mag'}")
        print(NOT_COMPARED)
        return 1

    # find the tools and the kit's setup files
    tools_missing = [f"{tool} is not on PATH" for tool in ("magic", "netgen") if not shutil.which(tool)]
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        tools_missing.append("PDK_ROOT is not set")
    else:
        for setup in ["sky130A/libs.tech/magic/sky130A.magicrc",
                      "sky130A/libs.tech/netgen/sky130A_setup.tcl"]:
            if not (Path(pdk_root) / setup).is_file():
                tools_missing.append(f"{Path(pdk_root) / setup} is missing")

    results = [check_cell(build, cell, tools_missing) for cell in cells]
    print_table(results)
    failed = [result.cell for result in results if result.problems]
    print(f"round trip: {len(results) - len(failed)} of {len(results)} cells pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
