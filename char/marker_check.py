#!/usr/bin/env python3
"""Metal3 resistor marker check"""

import argparse
import math
import os
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from characterise import CharError, run_ngspice as run_deck
from spice import number

MODEL = "sky130_fd_pr__res_generic_m3"
LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
CORNER = "tt"
TEMPERATURE_C = 27.0
DRIVE_A = 1e-3
TOLERANCE = 0.10
DRIVE_NODE = "drive"
END_MARKER = "marker check done"

ASSIGNMENT = re.compile(r"(?<![\w.])([a-z_]\w*)\s*=(?!=)", re.I)
TOKEN = re.compile(r"\s*(?:(?P<number>(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?[a-z]*)"
                   r"|(?P<name>[a-z_]\w*)|(?P<operator>\*\*|[-+*/^(),]))", re.I)
VOLTAGE = re.compile(rf"^v\({DRIVE_NODE}\)\s*=\s*(\S+)\s*$", re.I)
TEMPERATURE = re.compile(r"^Doing analysis at TEMP\s*=\s*(\S+)\s+and\s+TNOM\s*=\s*(\S+)", re.I)
# gauss and agauss are taken at their mean, the nominal value. The kit multiplies them by
# MC_PR_SWITCH, which its tt corner sets to 0.
NOMINAL_FUNCTIONS = ("gauss", "agauss")


class MarkerError(Exception):
    """An input or run that leaves the check undecided."""


@dataclass
class Statement:
    path: Path
    line: int
    text: str

    @property
    def where(self):
        return f"{self.path} line {self.line}"


@dataclass
class Resistor:
    name: str
    width: float
    length: float
    element: str
    where: str


@dataclass
class Sheet:
    ohm_per_square: float
    name: str
    where: str
    model_where: str
    edge_um: float | None
    edge_note: str


# spice statements

def statements(path):
    """Logical lines of a SPICE file, with continuations joined and comments taken out."""
    try:
        lines = Path(path).read_text(errors="strict").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MarkerError(f"cannot read {path}: {error}") from None
    current = None
    for index, raw in enumerate(lines, 1):
        line = re.split(r"\s\$|;", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if current is None:
                raise MarkerError(f"{path} line {index}: continuation with nothing to continue")
            current.text += " " + stripped[1:].strip()
            continue
        if current is not None:
            yield current
        current = Statement(Path(path), index, stripped)
    if current is not None:
        yield current


def assignments(text, where):
    """Names and value texts of a list of name = value pairs."""
    depth, quoted, depths = 0, False, []
    for character in text:
        depths.append(depth if not quoted else -1)
        if character == '"':
            quoted = not quoted
        elif not quoted and character in "({":
            depth += 1
        elif not quoted and character in ")}":
            depth -= 1
    starts = [match for match in ASSIGNMENT.finditer(text) if depths[match.start()] == 0]
    if not starts or text[:starts[0].start()].strip():
        raise MarkerError(f"{where}: cannot read the assignments in {text!r}")
    pairs = {}
    for match, following in zip(starts, starts[1:] + [None]):
        value = text[match.end():following.start() if following else len(text)].strip()
        name = match.group(1).lower()
        if not value:
            raise MarkerError(f"{where}: {name} has no value")
        if name in pairs:
            raise MarkerError(f"{where}: {name} is given twice")
        pairs[name] = value
    return pairs


# netlist

def read_resistors(path, model=MODEL):
    """Every element line of the netlist whose model is the marker resistor, with its w and l."""
    path = Path(path)
    if not path.is_file():
        raise MarkerError(f"netlist {path} does not exist")
    found = []
    for statement in statements(path):
        words = statement.text.split()
        if words[0].startswith(".") or model not in (word.lower() for word in words[1:]):
            continue
        if words[0][0].lower() != "r" or len(words) < 4 or words[3].lower() != model:
            raise MarkerError(f"{statement.where}: {model} is not the model of a resistor line "
                              f"R NAME NODE NODE {model} w= l=: {statement.text!r}")
        parameters = re.sub(r"\s*=\s*", "=", " ".join(words[4:]))
        sizes = {}
        for word in parameters.split():
            key, equals, value = word.partition("=")
            key = key.lower()
            if not equals or key not in ("w", "l"):
                raise MarkerError(f"{statement.where}: {words[0]} has {word!r}, "
                                  "only w= and l= are understood")
            if key in sizes:
                raise MarkerError(f"{statement.where}: {words[0]} gives {key} twice")
            size = number(value) if value else None
            if size is None or not math.isfinite(size):
                raise MarkerError(f"{statement.where}: {words[0]} has {key}={value!r}, not a number")
            if size <= 0:
                raise MarkerError(f"{statement.where}: {words[0]} has {key}={value}, not positive")
            sizes[key] = size
        for key in ("w", "l"):
            if key not in sizes:
                raise MarkerError(f"{statement.where}: {words[0]} has no {key}=")
        found.append(Resistor(words[0], sizes["w"], sizes["l"], f"{words[3]} {parameters}",
                              statement.where))
    if not found:
        raise MarkerError(f"netlist {path} has no {model} line")
    return found


# kit library

def expand(path, section, trail=()):
    """The global statements that loading a file, or one .lib section of it, brings in."""
    path = Path(path).resolve()
    key = (path, section)
    if key in trail:
        raise MarkerError(f"{path} loads itself through {' -> '.join(str(p) for p, _ in trail)}")
    if not path.is_file():
        caller = f" (loaded from {trail[-1][0]})" if trail else ""
        raise MarkerError(f"kit file {path} does not exist{caller}")
    inside, found, subcircuit = None, False, 0
    for statement in statements(path):
        words = statement.text.split()
        keyword = words[0].lower()

        # keep the wanted section
        if keyword == ".lib" and len(words) == 2:
            if inside is not None:
                raise MarkerError(f"{statement.where}: section {words[1]} opens inside section {inside}")
            inside = words[1].lower()
            found = found or inside == section
            continue
        if keyword == ".endl":
            inside = None
            continue
        if inside != section:
            continue

        # skip subcircuit bodies, whose names are local
        if keyword == ".subckt":
            subcircuit += 1
            continue
        if keyword == ".ends":
            if not subcircuit:
                raise MarkerError(f"{statement.where}: .ends with no .subckt open")
            subcircuit -= 1
            continue
        if subcircuit:
            continue

        # follow nested files
        if keyword in (".include", ".inc", ".lib"):
            names = [word.strip("\"'") for word in words[1:]]
            if len(names) != (1 if keyword != ".lib" else 2):
                raise MarkerError(f"{statement.where}: cannot read {statement.text!r}")
            target = Path(names[0]) if Path(names[0]).is_absolute() else path.parent / names[0]
            yield from expand(target, names[1].lower() if keyword == ".lib" else None,
                              trail + (key,))
            continue
        yield statement
    if section is not None and not found:
        raise MarkerError(f"{path} has no section .lib {section}")


def read_library(library, corner=CORNER):
    """The global parameters and models that the library's corner loads, each with its places."""
    parameters, models = {}, {}
    for statement in expand(library, corner):
        words = statement.text.split()
        keyword = words[0].lower()
        if keyword == ".param":
            body = statement.text[len(words[0]):]
            for name, value in assignments(body, statement.where).items():
                parameters.setdefault(name, []).append((value, statement))
        elif keyword == ".model" and len(words) >= 3:
            models.setdefault(words[1].lower(), []).append(statement)
    return parameters, models


def only(definitions, what):
    """The single definition of a name, or an error when it has none or several."""
    if not definitions:
        raise MarkerError(f"{what} is not defined")
    if len(definitions) > 1:
        places = ", ".join(definition[1].where if isinstance(definition, tuple) else definition.where
                           for definition in definitions)
        raise MarkerError(f"{what} is defined {len(definitions)} times: {places}")
    return definitions[0]


# expressions

def tokens(text, where):
    """Numbers, names and operators of an expression."""
    clean = text.replace("{", "(").replace("}", ")").replace('"', "").replace("'", "")
    found, position = [], 0
    while clean[position:].strip():
        match = TOKEN.match(clean, position)
        if not match:
            raise MarkerError(f"{where}: cannot read {clean[position:].strip()!r} in {text!r}")
        if match.group("number"):
            value = number(match.group("number"))
            if value is None:
                raise MarkerError(f"{where}: cannot read the number {match.group('number')!r} in {text!r}")
            found.append(("number", value))
        elif match.group("name"):
            found.append(("name", match.group("name").lower()))
        else:
            found.append(("operator", match.group("operator")))
        position = match.end()
    return found


class Evaluator:
    """Nominal values of .param expressions, followed through other parameters as needed."""

    def __init__(self, parameters):
        self.parameters = parameters
        self.values = {}

    def value(self, text, where, trail=()):
        return Expression(text, where, lambda name: self.parameter(name, trail)).evaluate()

    def parameter(self, name, trail=()):
        if name in self.values:
            return self.values[name]
        if name in trail:
            raise MarkerError(f"parameter {name} depends on itself through {' -> '.join(trail + (name,))}")
        expression, statement = only(self.parameters.get(name, []), f"parameter {name}")
        self.values[name] = self.value(expression, statement.where, trail + (name,))
        return self.values[name]


class Expression:
    """One expression read by recursive descent."""

    def __init__(self, text, where, lookup):
        self.text, self.where, self.lookup = text, where, lookup
        self.items, self.position = tokens(text, where), 0

    def evaluate(self):
        result = self.sum()
        if self.position != len(self.items):
            raise MarkerError(f"{self.where}: cannot read {self.text!r} past token {self.position}")
        if not math.isfinite(result):
            raise MarkerError(f"{self.where}: {self.text!r} is not a finite number")
        return result

    def peek(self):
        return self.items[self.position] if self.position < len(self.items) else (None, None)

    def take(self, operator):
        if self.peek() != ("operator", operator):
            raise MarkerError(f"{self.where}: expected {operator!r} in {self.text!r}")
        self.position += 1

    def sum(self):
        result = self.product()
        while self.peek() in (("operator", "+"), ("operator", "-")):
            sign = self.peek()[1]
            self.position += 1
            right = self.product()
            result = result + right if sign == "+" else result - right
        return result

    def product(self):
        result = self.unary()
        while self.peek() in (("operator", "*"), ("operator", "/")):
            operator = self.peek()[1]
            self.position += 1
            right = self.unary()
            if operator == "/" and right == 0:
                raise MarkerError(f"{self.where}: division by zero in {self.text!r}")
            result = result * right if operator == "*" else result / right
        return result

    def unary(self):
        if self.peek() in (("operator", "+"), ("operator", "-")):
            sign = self.peek()[1]
            self.position += 1
            return self.unary() if sign == "+" else -self.unary()
        return self.power()

    def power(self):
        base = self.atom()
        if self.peek() not in (("operator", "**"), ("operator", "^")):
            return base
        self.position += 1
        exponent = self.unary()
        try:
            result = base ** exponent
        except (OverflowError, ZeroDivisionError):
            result = None
        if not isinstance(result, (int, float)) or not math.isfinite(result):
            raise MarkerError(f"{self.where}: cannot raise {base:g} to {exponent:g} in {self.text!r}")
        return result

    def atom(self):
        kind, word = self.peek()
        if kind == "number":
            self.position += 1
            return word
        if (kind, word) == ("operator", "("):
            self.position += 1
            result = self.sum()
            self.take(")")
            return result
        if kind != "name":
            raise MarkerError(f"{self.where}: cannot read {self.text!r} at token {self.position + 1}")
        self.position += 1
        if self.peek() != ("operator", "("):
            return self.lookup(word)
        if word not in NOMINAL_FUNCTIONS:
            raise MarkerError(f"{self.where}: function {word} in {self.text!r} is not evaluated here")
        self.position += 1
        arguments = [self.sum()]
        while self.peek() == ("operator", ","):
            self.position += 1
            arguments.append(self.sum())
        self.take(")")
        if len(arguments) not in (2, 3):
            raise MarkerError(f"{self.where}: {word} takes 2 or 3 arguments in {self.text!r}")
        return arguments[0]


def read_sheet(library, corner=CORNER, model=MODEL):
    """The model's sheet resistance as the library's corner sets it, and its width correction."""
    parameters, models = read_library(library, corner)
    statement = only(models.get(model, []), f"model {model} in corner {corner} of {library}")
    words = statement.text.split()
    if words[2].lower() != "r":
        raise MarkerError(f"{statement.where}: {model} is a {words[2]} model, not r")
    body = statement.text.split(None, 3)[3] if len(words) > 3 else ""
    body = body.strip()
    if body.startswith("(") and body.endswith(")"):
        body = body[1:-1]
    settings = assignments(body, statement.where)
    if "rsh" not in settings:
        raise MarkerError(f"{statement.where}: {model} has no rsh")
    evaluator = Evaluator(parameters)

    # find the sheet resistance and the file that sets it
    rsh = settings["rsh"]
    bare = re.fullmatch(r"\{?\s*([a-z_]\w*)\s*\}?", rsh, re.I)
    if bare:
        name = bare.group(1).lower()
        _, source = only(parameters.get(name, []), f"parameter {name} (rsh of {model})")
        where = source.where
    else:
        name, where = f"rsh = {rsh}", statement.where
    sheet = evaluator.value(rsh, statement.where)
    if sheet <= 0:
        raise MarkerError(f"{where}: sheet resistance {name} = {sheet:g} ohm/square is not positive")

    # read the width correction for the report only
    if "dw" not in settings:
        edge_um, note = None, f"{model} sets no dw"
    else:
        try:
            edge_um = evaluator.value(settings["dw"], statement.where) * 1e6
            note = f"dw = {settings['dw']} = {edge_um:.6g} um"
        except MarkerError as error:
            edge_um, note = None, f"dw = {settings['dw']} could not be read ({error})"
    return Sheet(sheet, name, where, statement.where, edge_um, note)


# comparison

def hand_ohm(sheet, width, length):
    """Sheet resistance times squares, with no width correction."""
    for label, value in (("sheet resistance", sheet), ("w", width), ("l", length)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise MarkerError(f"{label} {value!r} is not a positive number")
    return sheet * length / width


def ratio(hand, simulated):
    """The simulated resistance over the hand value."""
    for label, value in (("hand value", hand), ("simulated value", simulated)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise MarkerError(f"{label} {value!r} is not a positive number")
    return simulated / hand


def within(hand, simulated, tolerance=TOLERANCE):
    """Whether the simulated resistance is the hand value within the tolerance, either way."""
    share = ratio(hand, simulated)
    return 1 - tolerance <= share <= 1 + tolerance


def outside(rows, tolerance=TOLERANCE):
    """Names of every (name, hand, simulated) row outside the tolerance, in row order."""
    return [name for name, hand, simulated in rows if not within(hand, simulated, tolerance)]


# simulation

def deck(resistor, library):
    """An operating point of the extracted line between a driven node and ground."""
    return "\n".join([
        f"* marker check of {resistor.name}, written by char/marker_check.py",
        f'.lib "{library}" {CORNER}',
        f".temp {TEMPERATURE_C:g}",
        f"Idrive 0 {DRIVE_NODE} {DRIVE_A:g}",
        f"{resistor.name} {DRIVE_NODE} 0 {resistor.element}",
        ".control",
        "op",
        f"print v({DRIVE_NODE})",
        f"echo {END_MARKER}",
        ".endc",
        ".end",
    ]) + "\n"


def run_ngspice(folder, text, label):
    try:
        return run_deck(Path(folder), text, label)
    except CharError as error:
        raise MarkerError(str(error)) from None


def parse(log, label):
    """Resistance, temperature and nominal temperature of one run; anything doubtful fails."""
    voltages, temperatures, done = [], [], False
    for index, line in enumerate(log.splitlines(), 1):
        stripped = line.strip()
        if re.search(r"\berror\b", stripped, re.I) or "failed" in stripped.lower():
            raise MarkerError(f"{label}: ngspice reported on line {index}: {stripped}")
        if stripped == END_MARKER:
            done = True
            continue
        found = VOLTAGE.match(stripped)
        if found:
            voltages.append((index, found.group(1)))
        found = TEMPERATURE.match(stripped)
        if found:
            temperatures.append(found.groups())
    if not done:
        raise MarkerError(f"{label}: ngspice stopped before the end of the deck")
    if len(voltages) != 1:
        raise MarkerError(f"{label}: {len(voltages)} values of v({DRIVE_NODE}) printed, not 1")
    if len(temperatures) != 1:
        raise MarkerError(f"{label}: {len(temperatures)} analysis temperature lines, not 1")
    index, word = voltages[0]
    try:
        volts = float(word)
    except ValueError:
        raise MarkerError(f"{label}: cannot read v({DRIVE_NODE}) on line {index}: {word!r}") from None
    if not math.isfinite(volts) or volts <= 0:
        raise MarkerError(f"{label}: v({DRIVE_NODE}) = {word} on line {index} is not a positive number")
    try:
        temperature, nominal = (float(word) for word in temperatures[0])
    except ValueError:
        raise MarkerError(f"{label}: cannot read the analysis temperature {temperatures[0]}") from None
    if abs(temperature - TEMPERATURE_C) > 1e-6:
        raise MarkerError(f"{label}: ngspice ran at {temperature:g} C, not {TEMPERATURE_C:g} C")
    return volts / DRIVE_A, temperature, nominal


# report

def table(rows):
    header = ("resistor", "w (um)", "l (um)", "hand (ohm)", "simulated (ohm)", "ratio")
    body = [(name, f"{width:g}", f"{length:g}", f"{hand:.5g}", f"{simulated:.5g}",
             f"{simulated / hand:.4f}") for name, width, length, hand, simulated in rows]
    widths = [max(len(row[column]) for row in [header] + body) for column in range(len(header))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
            for row in [header] + body]


def plural(count, word):
    return f"{count} {word}{'' if count == 1 else 's'}"


def check(netlist, pdk_root, expect=None, work=None):
    resistors = read_resistors(netlist)
    print(f"marker check: {plural(len(resistors), MODEL + ' line')} in {netlist}", flush=True)
    if expect is not None and len(resistors) != expect:
        raise MarkerError(f"{netlist} has {plural(len(resistors), MODEL + ' line')}, "
                          f"{expect} expected")

    # read the hand value from the kit
    if not pdk_root:
        raise MarkerError("PDK_ROOT is not set and --pdk-root is not given")
    library = Path(pdk_root) / LIBRARY
    sheet = read_sheet(library)
    print(f"marker check: {MODEL} model at {sheet.model_where}", flush=True)
    print(f"marker check: sheet resistance {sheet.name} = {sheet.ohm_per_square:.6g} ohm/square "
          f"at {sheet.where}, corner {CORNER}", flush=True)
    print(f"marker check: the hand value is rsh * l / w, so the model's width correction is "
          f"left out: {sheet.edge_note}", flush=True)

    # Simulate each size once. Loading the kit takes most of a run, and lines of one w and l
    # give one value.
    print(f"marker check: ngspice operating points at {TEMPERATURE_C:g} C, corner {CORNER}, "
          f"{DRIVE_A * 1e3:g} mA into each size of line", flush=True)
    rows, nominals, sizes = [], set(), {}
    with tempfile.TemporaryDirectory(prefix="marker_check_") as scratch:
        base = Path(work) if work else Path(scratch)
        for index, resistor in enumerate(resistors, 1):
            size = (resistor.width, resistor.length)
            if size not in sizes:
                label = f"{resistor.name} ({resistor.where})"
                print(f"marker check: simulating {resistor.name}, {index} of {len(resistors)}",
                      flush=True)
                log = run_ngspice(base / f"run_{index:03d}", deck(resistor, library), label)
                sizes[size], _, nominal = parse(log, label)
                nominals.add(nominal)
            else:
                print(f"marker check: {resistor.name} has the size of one simulated already",
                      flush=True)
            hand = hand_ohm(sheet.ohm_per_square, resistor.width, resistor.length)
            rows.append((resistor.name, resistor.width, resistor.length, hand, sizes[size]))
    print(f"marker check: ngspice analysis temperature {TEMPERATURE_C:g} C, nominal temperature "
          f"{', '.join(f'{value:g}' for value in sorted(nominals))} C", flush=True)

    for line in table(rows):
        print(line, flush=True)
    missed = outside([(name, hand, simulated) for name, _, _, hand, simulated in rows])
    if missed:
        for name, _, _, hand, simulated in rows:
            if name in missed:
                print(f"marker check: {name} simulates at {simulated:.5g} ohm, "
                      f"{simulated / hand:.4f} times the hand value {hand:.5g} ohm, "
                      f"outside {TOLERANCE:.0%}", flush=True)
        print(f"marker check: {len(missed)} of {plural(len(rows), 'resistor')} outside "
              f"{TOLERANCE:.0%}: {', '.join(missed)}", flush=True)
        return 1
    print(f"marker check: {plural(len(rows), 'resistor')} within {TOLERANCE:.0%}", flush=True)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"Compare each {MODEL} line of a netlist, as "
                                     "ngspice simulates it, with the kit's sheet resistance times l/w.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--expect", type=int, metavar="N", help=f"fail unless exactly N {MODEL} lines are found")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT"), help="kit root (default $PDK_ROOT)")
    parser.add_argument("--work", type=Path, help="folder to keep the ngspice runs in (default a temporary one)")
    args = parser.parse_args(argv)
    try:
        return check(args.netlist, args.pdk_root, args.expect, args.work)
    except MarkerError as error:
        print(f"marker check: FAIL: {error}", flush=True)
        return 2
    except Exception as error:  # a crash must fail the check, never pass it
        print(f"marker check: FAIL: the check crashed: {type(error).__name__}: {error}", flush=True)
        return 2


if __name__ == "__main__":
    sys.exit(main())
