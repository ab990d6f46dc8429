#!/usr/bin/env python3
"""Extracted netlist against the device manifest"""

import argparse
import itertools
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from spice import number

THICK_OXIDE = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")
MIN_LENGTH_UM = 0.5
SIZE_TOLERANCE_UM = 1e-5
DIODE_TOLERANCE = 0.01
MOST_PIECES = 4

# Take only the kit resistors that ngspice models as a plain R with w and l. res_generic_po
# is left out because the kit's ngspice models make it a subcircuit, so it can never be an R line.
KIT_RESISTORS = tuple(f"sky130_fd_pr__res_generic_{layer}" for layer in ("nd", "pd", "l1", "m1", "m2", "m3", "m4", "m5"))


class Unreadable(Exception):
    """A file that cannot be judged at all."""


@dataclass
class Mos:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float
    length: float
    count: int

    def describe(self, net=None):
        multiple = f" m={self.count}" if self.count > 1 else ""
        place = f" on {' '.join(map(net, (self.drain, self.gate, self.source, self.bulk)))}" if net else ""
        return f"{self.name} ({self.model} w={self.width:g} l={self.length:g}{multiple}{place})"


@dataclass
class Diode:
    name: str
    model: str
    nodes: tuple
    area: float
    perimeter: float
    count: int


@dataclass
class Resistor:
    name: str
    model: str
    nodes: tuple
    width: float
    length: float
    count: int

    def describe(self):
        multiple = f" m={self.count}" if self.count > 1 else ""
        return f"{self.name} ({self.model} w={self.width:g} l={self.length:g}{multiple})"


@dataclass
class Wire:
    """A resistor or capacitor of the extracted wiring; value is None when it cannot be read."""
    name: str
    ends: tuple
    value: float = None

    @property
    def resistor(self):
        return self.name[0].lower() == "r"


@dataclass
class Drawn:
    name: str
    kind: str
    width: float = 0.0
    length: float = 0.0
    fingers: int = 0
    area: float = 0.0
    perimeter: float = 0.0

    def describe(self):
        return f"{self.name} ({self.kind} w={self.width:g} l={self.length:g})"


def plural(count, word):
    return f"{count} {word}" + ("" if count == 1 else "s")


def resistor(model):
    return model.lower() in KIT_RESISTORS


def polarity(model):
    model = model.lower()
    return "n" if "nfet" in model else "p" if "pfet" in model else ""


def same(a, b):
    return abs(a - b) <= SIZE_TOLERANCE_UM


def same_kind(found, drawn):
    return found.model == drawn.kind


def same_size(found, drawn):
    return same_kind(found, drawn) and same(found.width, drawn.width) and same(found.length, drawn.length)


def within(found, drawn):
    return abs(found - drawn) <= DIODE_TOLERANCE * abs(drawn)


# Netlist

def logical_lines(text):
    lines = []
    for index, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[$;]|^[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise Unreadable(f"line {index} continues nothing")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((index, line))
    return lines


def read_netlist(path, cell):
    """(ports, elements, wiring, faults) of the cell's .subckt. Elements are Mos, Diode and Resistor records, wiring
    Wire records."""
    if not path.is_file():
        raise Unreadable(f"no netlist {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise Unreadable(f"netlist {path} is empty")
    lines = logical_lines(text)

    # find the cell's subcircuit
    ports, body, faults, depth, inside, seen = None, [], [], 0, False, False
    for line_number, line in lines:
        words = line.split()
        card = words[0].lower()
        if card == ".subckt":
            if depth:
                raise Unreadable(f"{path.name} line {line_number}: .subckt inside another .subckt")
            if len(words) < 2:
                raise Unreadable(f"{path.name} line {line_number}: .subckt without a name")
            depth, inside = 1, words[1].lower() == cell.lower()
            if inside:
                if seen:
                    raise Unreadable(f"{path.name} has two .subckt {cell}")
                seen, ports = True, words[2:]
        elif card == ".ends":
            if not depth:
                raise Unreadable(f"{path.name} line {line_number}: .ends without .subckt")
            depth, inside = 0, False
        elif inside:
            body.append((line_number, line))
        elif not depth and not card.startswith("."):
            faults.append(f"{path.name} line {line_number} lies outside every .subckt: '{line[:60]}'")
    if depth:
        raise Unreadable(f"{path.name} has a .subckt without .ends")
    if ports is None:
        raise Unreadable(f"{path.name} has no .subckt {cell}")

    # read each element
    elements, wiring, names = [], [], set()
    for line_number, line in body:
        where = f"{path.name} line {line_number}"
        line = re.sub(r"\s*=\s*", "=", line)
        words = line.split()
        letter = words[0][0].lower()
        if letter != "." and words[0].lower() in names:
            faults.append(f"{where}: a second element named {words[0]}")
        names.add(words[0].lower())
        if letter == ".":
            faults.append(f"{where}: unexpected card inside .subckt {cell}: '{line[:60]}'")
        elif letter == "r" and len(words) > 3 and number(words[3]) is None and model_line(words):
            element = read_resistor(words, where, faults)
            if element:
                elements.append(element)
        elif letter in "rc":
            if len(words) < 3:
                faults.append(f"{where}: cannot read '{line[:60]}'")
            wiring.append(Wire(words[0], tuple(words[1:3]), number(words[3]) if len(words) > 3 else None))
        elif letter in "xmd":
            element = read_device(words, where, faults)
            if element:
                elements.append(element)
        else:
            faults.append(f"{where}: {words[0]} is no transistor, diode, resistor or capacitor")
    return ports, elements, wiring, faults


def model_line(words):
    """Whether an R line without a number for its value names a device. A bare word in place of the
    value leaves the line as wiring with no value, which gate_rc reports for its own net."""
    return resistor(words[3]) or any("=" in word for word in words[3:])


def read_settings(words, where, faults):
    """(positional words, parameter values) of an element line, or None after a fault."""
    fault_count = len(faults)
    positional = list(itertools.takewhile(lambda word: "=" not in word, words))
    settings = words[len(positional):]
    if any("=" not in word or word.startswith("=") or word.endswith("=") for word in settings):
        faults.append(f"{where}: cannot read the parameters of {words[0]}: '{' '.join(words)[:80]}'")
        return None
    values = {}
    for word in settings:
        key, value = word.split("=", 1)
        values[key.lower()] = number(value)
        if values[key.lower()] is None:
            faults.append(f"{where}: {words[0]} has {key}={value}, which is not a number")
    if len(faults) > fault_count:
        return None
    return positional, values


def read_count(name, values, where, faults):
    """The whole number of devices that m gives, or None after a fault."""
    count = values.get("m", 1.0)
    if count < 0.5 or abs(count - round(count)) > 1e-9:
        faults.append(f"{where}: {name} has m={count:g}, which is not a whole number of devices")
        return None
    for key in ("nf", "mult"):
        if key in values and values[key] != 1:
            faults.append(f"{where}: {name} has {key}={values[key]:g}, which this check cannot judge")
            return None
    return round(count)


def read_resistor(words, where, faults):
    settings = read_settings(words, where, faults)
    if settings is None:
        return None
    positional, values = settings
    name = words[0]
    if len(positional) < 2 or not resistor(positional[-1]):
        faults.append(f"{where}: {name} is neither wiring with a value nor a kit resistor: '{' '.join(words)[:80]}'")
        return None
    if len(positional) != 4:
        faults.append(f"{where}: resistor {name} has {plural(len(positional) - 2, 'terminal')}, not 2")
        return None
    count = read_count(name, values, where, faults)
    if count is None:
        return None
    missing = [key for key in ("w", "l") if key not in values]
    if missing:
        faults.append(f"{where}: resistor {name} has no {' or '.join(missing)}")
        return None
    if values["w"] <= 0 or values["l"] <= 0:
        faults.append(f"{where}: resistor {name} has w={values['w']:g} l={values['l']:g}")
        return None
    return Resistor(name, positional[3].lower(), tuple(positional[1:3]), values["w"], values["l"], count)


def read_device(words, where, faults):
    settings = read_settings(words, where, faults)
    if settings is None:
        return None
    positional, values = settings
    if len(positional) < 3:
        faults.append(f"{where}: {words[0]} has no terminals or no model")
        return None
    name, nodes, model = positional[0], positional[1:-1], positional[-1]

    # take the multiplier
    count = read_count(name, values, where, faults)
    if count is None:
        return None

    if "diode" in model.lower():
        if len(nodes) != 2:
            faults.append(f"{where}: diode {name} has {len(nodes)} terminals, not 2")
            return None
        perimeter = values.get("perim", values.get("pj"))
        if "area" not in values or perimeter is None:
            faults.append(f"{where}: diode {name} lacks area or perim")
            return None
        return Diode(name, model.lower(), tuple(nodes), values["area"], perimeter, count)

    if name[0].lower() == "d" or not polarity(model):
        faults.append(f"{where}: the model of {name}, {model}, is neither a transistor nor a diode")
        return None
    if len(nodes) != 4:
        faults.append(f"{where}: transistor {name} has {len(nodes)} terminals, not 4")
        return None
    missing = [key for key in ("w", "l") if key not in values]
    if missing:
        faults.append(f"{where}: transistor {name} has no {' or '.join(missing)}")
        return None
    if values["w"] <= 0 or values["l"] <= 0:
        faults.append(f"{where}: transistor {name} has w={values['w']:g} l={values['l']:g}")
        return None
    return Mos(name, model.lower(), *nodes, values["w"], values["l"], count)


def net_namer(ports, elements, wiring):
    """Map a node to its net. With wire resistance, signoff names a net's other pieces NET__PIECE."""
    spelled = {}
    for element in elements:
        nodes = (element.drain, element.gate, element.source, element.bulk) if isinstance(element, Mos) else element.nodes
        spelled.update((node.lower(), node) for node in nodes)
    spelled.update((node.lower(), node) for wire in wiring for node in wire.ends)
    spelled.update((node.lower(), node) for node in ports)

    def net(node):
        node = node.lower()
        for cut in reversed([index for index in range(len(node)) if node.startswith("__", index)]):
            if node[:cut] in spelled:
                return spelled[node[:cut]]
        return spelled.get(node, node)

    return net


# Manifest

def read_manifest(path, cell):
    """(drawn devices, faults) from the generator's manifest."""
    if not path.is_file():
        raise Unreadable(f"no manifest {path}")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise Unreadable(f"manifest {path} is not JSON ({error})") from None
    if not isinstance(data, dict):
        raise Unreadable(f"manifest {path} is not a JSON object")
    lacking = [key for key in ("generator", "cell", "devices") if key not in data]
    if lacking:
        raise Unreadable(f"manifest {path} lacks {', '.join(lacking)}")
    if data["cell"] != cell:
        raise Unreadable(f"manifest {path} is for cell {data['cell']!r}")
    if not isinstance(data["devices"], list):
        raise Unreadable(f"manifest {path}: devices is not a list")

    drawn, faults, names = [], [], set()
    for index, entry in enumerate(data["devices"]):
        where = f"manifest device {index}"
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str) or not isinstance(entry.get("kind"), str):
            faults.append(f"{where} lacks a name or a kind")
            continue
        name, kind = entry["name"], entry["kind"].lower()
        if name in names:
            faults.append(f"manifest lists {name} twice")
        names.add(name)
        if "diode" not in kind and not resistor(kind) and not polarity(kind):
            faults.append(f"manifest {name} is {kind}, neither a transistor, a diode nor a kit resistor")
            continue
        keys = ("area_um2", "perimeter_um") if "diode" in kind else ("w_um", "l_um") if resistor(kind) else ("w_um", "l_um", "fingers")
        others = {"w_um", "l_um", "fingers", "area_um2", "perimeter_um"} - set(keys)
        lacking = [key for key in keys if key not in entry]
        if lacking:
            faults.append(f"manifest {name} ({kind}) lacks {', '.join(lacking)}")
            continue
        if any(key in entry for key in others):
            faults.append(f"manifest {name} ({kind}) has {', '.join(sorted(others & set(entry)))}, which its kind does not take")
            continue
        if any(isinstance(entry[key], bool) or not isinstance(entry[key], (int, float)) or not math.isfinite(entry[key])
               or entry[key] <= 0 for key in keys):
            faults.append(f"manifest {name} ({kind}) has a value that is not a positive number")
            continue
        if "diode" in kind:
            drawn.append(Drawn(name, kind, area=entry["area_um2"], perimeter=entry["perimeter_um"]))
        elif resistor(kind):
            drawn.append(Drawn(name, kind, entry["w_um"], entry["l_um"]))
        elif not isinstance(entry["fingers"], int):
            faults.append(f"manifest {name} has fingers={entry['fingers']}, not a whole number")
        else:
            drawn.append(Drawn(name, kind, entry["w_um"], entry["l_um"], entry["fingers"]))
    return drawn, faults


# Comparison

def find_pieces(pieces, target, measure):
    """The fewest pieces, two or more, whose measures add up to target."""
    pieces = [piece for piece in pieces if measure(piece) < target + SIZE_TOLERANCE_UM]
    largest = MOST_PIECES if len(pieces) <= 40 else 3
    for size in range(2, min(len(pieces), largest) + 1):
        for chosen in itertools.combinations(pieces, size):
            if abs(sum(map(measure, chosen)) - target) <= SIZE_TOLERANCE_UM * size:
                return chosen
    return None


def take_matches(wanted, units, fits):
    """[(wanted unit, the first extracted unit that fits it, or None)], each match taken out of units."""
    pairs = []
    for unit in wanted:
        index = next((index for index, other in enumerate(units) if fits(other, unit)), None)
        pairs.append((unit, None if index is None else units.pop(index)))
    return pairs


def not_in_manifest(found, units, label=""):
    """A fault for each extracted device with units left over, naming how many where it has several."""
    extra = {}
    for unit in units:
        extra[unit.name] = extra.get(unit.name, 0) + 1
    faults = []
    for device in found:
        if device.name in extra:
            share = f" ({extra[device.name]} of its {device.count} units)" if device.count > 1 else ""
            faults.append(f"{label}{device.describe()} is extracted, but not in the manifest{share}")
    return faults


def compare_mos(drawn, found, net):
    faults = []

    # check every drawn and extracted transistor on its own
    for device in drawn:
        if device.kind not in THICK_OXIDE:
            faults.append(f"manifest lists {device.describe()}, not a g5v0d10v5 device")
        if device.length < MIN_LENGTH_UM - SIZE_TOLERANCE_UM:
            faults.append(f"manifest lists {device.describe()}, l under {MIN_LENGTH_UM} um")
    for device in found:
        if device.model not in THICK_OXIDE:
            faults.append(f"{device.describe()} is not a g5v0d10v5 device")
        if device.length < MIN_LENGTH_UM - SIZE_TOLERANCE_UM:
            faults.append(f"{device.describe()} has l={device.length:g} um, under {MIN_LENGTH_UM} um")

    # expand fingers and multipliers into units, in an order that does not follow the files
    wanted = sorted((unit for device in drawn for unit in [device] * device.fingers),
                    key=lambda unit: (unit.kind, -unit.width, unit.length, unit.name))
    units = sorted((unit for device in found for unit in [device] * device.count),
                   key=lambda unit: (unit.model, -unit.width, unit.length, unit.drain, unit.gate, unit.source, unit.bulk, unit.name))

    # match units of the same kind and size
    left = [unit for unit, match in take_matches(wanted, units, same_size) if match is None]

    # find fingers split across their width on the same terminals, or along their length under the same gate
    def terminals(unit):
        return net(unit.gate), net(unit.bulk), tuple(sorted((net(unit.drain), net(unit.source))))

    def gate_and_bulk(unit):
        return net(unit.gate), net(unit.bulk)

    def pieces_text(chosen):
        return " + ".join(piece.describe(net) for piece in chosen)

    missing = []
    for unit in left:
        searches = (("across its width", terminals, lambda piece: piece.width, unit.width, lambda piece: True),
                    ("along its length", gate_and_bulk, lambda piece: piece.length, unit.length,
                     lambda piece: same(piece.width, unit.width)))
        split = None
        for how, grouping, measure, target, fits in searches:
            groups = {}
            for piece in units:
                if polarity(piece.model) == polarity(unit.kind) and fits(piece):
                    groups.setdefault(grouping(piece), []).append(piece)
            for key in sorted(groups):
                chosen = find_pieces(groups[key], target, measure)
                if chosen:
                    split = (how, chosen)
                    break
            if split:
                break
        if split:
            how, chosen = split
            for piece in chosen:
                units.remove(piece)
            faults.append(f"{unit.describe()} is split {how} into {pieces_text(chosen)}")
        else:
            missing.append(unit)

    # pair what is left by polarity and width, then report the rest
    unpaired = []
    for unit, match in take_matches(missing, units, lambda other, unit: polarity(other.model) == polarity(unit.kind)
                                    and same(other.width, unit.width)):
        if match is None:
            unpaired.append(unit)
        else:
            faults.append(f"{unit.describe()} is drawn, but the netlist has {match.describe()} in its place")
    lost = {}
    for unit in unpaired:
        lost[unit.name] = lost.get(unit.name, 0) + 1
    for device in drawn:
        if device.name in lost:
            count = lost[device.name]
            share = f"{count} of its {device.fingers} fingers {'is' if count == 1 else 'are'}" if device.fingers > 1 else "it is"
            faults.append(f"{device.describe()} is drawn, but {share} missing from the netlist")
    return faults + not_in_manifest(found, units)


def compare_diodes(drawn, found):
    faults = []
    wanted = sorted(drawn, key=lambda unit: (unit.kind, unit.area, unit.perimeter, unit.name))
    units = sorted((unit for device in found for unit in [device] * device.count),
                   key=lambda unit: (unit.model, unit.area, unit.perimeter, unit.name))

    # match diodes of the same kind, area and perimeter, then pair the rest by kind
    left = [unit for unit, match in take_matches(wanted, units, lambda other, unit: other.model == unit.kind
                                                 and within(other.area, unit.area)
                                                 and within(other.perimeter, unit.perimeter)) if match is None]
    for unit, match in take_matches(left, units, same_kind):
        if match is None:
            faults.append(f"diode {unit.name} ({unit.kind} area={unit.area:g} um2 perimeter={unit.perimeter:g} um) is missing from the netlist")
        else:
            faults.append(f"diode {unit.name} ({unit.kind}) is extracted as {match.name} with area={match.area:g} perimeter={match.perimeter:g},"
                          f" drawn area={unit.area:g} um2 perimeter={unit.perimeter:g} um")
    for unit in units:
        faults.append(f"diode {unit.name} ({unit.model} area={unit.area:g} perimeter={unit.perimeter:g}) is not in the manifest")
    return faults


def compare_resistors(drawn, found):
    faults = []
    wanted = sorted(drawn, key=lambda unit: (unit.kind, unit.width, unit.length, unit.name))
    units = sorted((unit for device in found for unit in [device] * device.count),
                   key=lambda unit: (unit.model, unit.width, unit.length, unit.name))

    # match resistors of the same kind, width and length, then pair the rest by kind
    left = [unit for unit, match in take_matches(wanted, units, same_size) if match is None]
    for unit, match in take_matches(left, units, same_kind):
        if match is None:
            faults.append(f"resistor {unit.describe()} is drawn, but it is missing from the netlist")
        else:
            faults.append(f"resistor {unit.describe()} is drawn, but the netlist has {match.describe()} in its place")
    found = sorted(found, key=lambda device: (device.model, device.width, device.length, device.name))
    return faults + not_in_manifest(found, units, "resistor ")


def check_cell(cell, manifests, netlists):
    """(faults, summary) for one cell."""
    faults = []
    try:
        drawn, manifest_faults = read_manifest(manifests / f"{cell}.json", cell)
        faults += manifest_faults
    except Unreadable as error:
        faults.append(str(error))
    try:
        ports, elements, wiring, netlist_faults = read_netlist(netlists / f"{cell}.spice", cell)
        faults += netlist_faults
    except Unreadable as error:
        faults.append(str(error))
    if faults:
        return faults, ""

    # compare transistors, diodes and resistors apart
    net = net_namer(ports, elements, wiring)
    transistors = [element for element in elements if isinstance(element, Mos)]
    diodes = [element for element in elements if isinstance(element, Diode)]
    resistors = [element for element in elements if isinstance(element, Resistor)]
    drawn_resistors = [device for device in drawn if resistor(device.kind)]
    faults += compare_mos([device for device in drawn if device.fingers], transistors, net)
    faults += compare_diodes([device for device in drawn if "diode" in device.kind], diodes)
    faults += compare_resistors(drawn_resistors, resistors)

    # name resistors in the summary only where the cell has some
    units = plural(sum(device.count for device in transistors), "transistor unit")
    diode_count = plural(sum(device.count for device in diodes), "diode")
    if resistors or drawn_resistors:
        resistor_count = plural(sum(device.count for device in resistors), "resistor")
        return faults, f"{units}, {diode_count} and {resistor_count} match the manifest"
    return faults, f"{units} and {diode_count} match the manifest"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare each cell's extracted netlist with the generator's device manifest.")
    parser.add_argument("--manifests", type=Path, default=Path("build/manifest"), help="folder of CELL.json (default build/manifest)")
    parser.add_argument("--netlists", type=Path, default=Path("build/extracted"), help="folder of CELL.spice (default build/extracted)")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    args = parser.parse_args(argv)

    print(f"netcheck: {plural(len(args.cells), 'cell')}, manifests in {args.manifests}, netlists in {args.netlists}", flush=True)
    failed, total = 0, 0
    for cell in args.cells:
        try:
            faults, summary = check_cell(cell, args.manifests, args.netlists)
        except Exception as error:  # a crash must fail the cell, never pass it
            faults, summary = [f"the check crashed: {type(error).__name__}: {error}"], ""
        if faults:
            failed += 1
            total += len(faults)
            for fault in faults:
                print(f"FAIL  {cell}: {fault}", flush=True)
        else:
            print(f"PASS  {cell}: {summary}", flush=True)
    passed = len(args.cells) - failed
    print(f"netcheck: {passed} of {plural(len(args.cells), 'cell')} pass, {failed} fail ({plural(total, 'fault')})", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
