#!/usr/bin/env python3
"""Routed block instance and tap check"""

import argparse
import bisect
import re
import sys
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

ORIENTATIONS = {"N", "S", "E", "W", "FN", "FS", "FE", "FW"}
SIDEWAYS = {"E", "W", "FE", "FW"}
DEF_SECTIONS = {"VIAS", "STYLES", "NONDEFAULTRULES", "REGIONS", "PINS", "PINPROPERTIES", "BLOCKAGES",
                "SLOTS", "FILLS", "SPECIALNETS", "NETS", "SCANCHAINS", "GROUPS", "PROPERTYDEFINITIONS"}
COMPONENT_OPTIONS = {"SOURCE", "WEIGHT", "REGION", "EEQMASTER", "MASKSHIFT", "HALO", "ROUTEHALO",
                     "PROPERTY", "GENERATE", "FOREIGN"}
DECLARATIONS = {"input", "output", "inout", "wire", "tri", "tri0", "tri1", "wand", "wor",
                "supply0", "supply1", "assign"}
HARMLESS_DIRECTIVES = ("`timescale", "`default_nettype", "`celldefine", "`endcelldefine", "`resetall")
IDENTIFIER = r"[A-Za-z_][A-Za-z0-9_$]*"
INTEGER = re.compile(r"-?\d+")
NAMES_SHOWN = 5


class Unreadable(Exception):
    """An input that cannot be judged at all."""


@dataclass
class Component:
    name: str
    master: str
    x: int | None
    y: int | None
    orientation: str | None


@dataclass
class Row:
    name: str
    x: int
    y: int
    count: int
    step: int

    @property
    def end(self):
        return self.x + self.count * self.step


@dataclass
class Layout:
    design: str
    units: int
    rows: list
    components: list


def plural(count, word):
    return f"{count} {word}" + ("" if count == 1 else "s")


def microns(units, scale):
    return format((Decimal(units) / scale).normalize(), "f")


def names(labels):
    shown = ", ".join(labels[:NAMES_SHOWN])
    rest = len(labels) - NAMES_SHOWN
    return f"{shown} and {rest} more" if rest > 0 else shown


def read_text(path, kind):
    if not path.is_file():
        raise Unreadable(f"no {kind} file {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise Unreadable(f"{kind} file {path} is empty")
    return text


def quoted(words, limit=80):
    text = " ".join(words)
    return text if len(text) <= limit else text[:limit - 3] + "..."


# Netlist

def balanced(text):
    depth = 0
    for character in text:
        depth += {"(": 1, ")": -1}.get(character, 0)
        if depth < 0:
            return False
    return depth == 0


def verilog_statements(path, text):
    """(line, statement) pairs, with `endmodule` given as a statement of its own."""
    # blank out comments, keeping the line breaks
    text = re.sub(r"//[^\n]*|/\*.*?\*/", lambda match: re.sub(r"[^\n]", " ", match.group()), text, flags=re.S)
    if "/*" in text:
        line = text[:text.index("/*")].count("\n") + 1
        raise Unreadable(f"{path.name} line {line}: a /* comment is never closed")

    # blank out directives that do not change the netlist
    lines = text.split("\n")
    for number, line in enumerate(lines, 1):
        if line.lstrip().startswith("`"):
            if not line.lstrip().startswith(HARMLESS_DIRECTIVES):
                raise Unreadable(f"{path.name} line {number}: cannot read the directive '{quoted(line.split())}'")
            lines[number - 1] = ""
    text = "\n".join(lines)
    breaks = [index for index, character in enumerate(text) if character == "\n"]

    # split at semicolons and at each endmodule
    statements = []
    for match in re.finditer(r"[^;]*;?", text):
        chunk, start = match.group(), match.start()
        while chunk.strip():
            offset = len(chunk) - len(chunk.lstrip())
            line = bisect.bisect(breaks, start + offset) + 1
            chunk, start = chunk[offset:], start + offset
            ending = re.match(r"endmodule\b", chunk)
            if ending:
                statements.append((line, "endmodule"))
                chunk, start = chunk[ending.end():], start + ending.end()
                continue
            if not chunk.endswith(";"):
                raise Unreadable(f"{path.name} line {line}: '{quoted(chunk.split())}' has no closing ;")
            statements.append((line, chunk[:-1].strip()))
            break
    return statements


def read_netlist(path, design):
    """Instances of the design's module, {name: master} in netlist order."""
    text = read_text(path, "netlist")
    modules, current = {}, None
    for line, statement in verilog_statements(path, text):
        where = f"{path.name} line {line}"
        first = re.match(IDENTIFIER, statement)
        keyword = first.group() if first else ""

        # open and close modules
        if keyword == "module":
            header = re.match(rf"module\s+({IDENTIFIER})\b", statement)
            if current is not None or not header:
                raise Unreadable(f"{where}: cannot read '{quoted(statement.split())}'")
            current = header.group(1)
            if current in modules:
                raise Unreadable(f"{where}: a second module {current}")
            modules[current] = {}
            continue
        if keyword == "endmodule":
            if current is None:
                raise Unreadable(f"{where}: endmodule without module")
            current = None
            continue
        if current is None:
            raise Unreadable(f"{where}: '{quoted(statement.split())}' lies outside every module")
        if keyword in DECLARATIONS:
            continue

        # read one instance
        instance = re.fullmatch(rf"({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)", statement, flags=re.S)
        if not instance or not balanced(instance.group(3)):
            raise Unreadable(f"{where}: cannot read '{quoted(statement.split())}'")
        master, name = instance.group(1), instance.group(2)
        if name in modules[current]:
            raise Unreadable(f"{where}: a second instance named {name}")
        modules[current][name] = master

    if current is not None:
        raise Unreadable(f"{path.name}: module {current} has no endmodule")
    if design not in modules:
        raise Unreadable(f"{path.name} has no module {design}, the design of the DEF")
    if not modules[design]:
        raise Unreadable(f"module {design} in {path.name} has no instances")
    return modules[design]


# DEF

def tokens_of(text):
    """(token, line) pairs of a DEF or LEF, without comments."""
    tokens = []
    for number, line in enumerate(text.splitlines(), 1):
        for token in re.findall(r'"(?:[^"\\]|\\.)*"|\S+', line):
            if token.startswith("#"):
                break
            tokens.append((token, number))
    return tokens


def integers(*words):
    return all(INTEGER.fullmatch(word) for word in words)


def read_row(words, where):
    # ROW name site x y orient DO count BY 1 STEP step 0, then any + PROPERTY
    head, tail = words[:13], words[13:]
    if (len(head) < 13 or head[6] != "DO" or head[8] != "BY" or head[10] != "STEP"
            or not integers(head[3], head[4], head[7], head[9], head[11], head[12])
            or head[5] not in ORIENTATIONS
            or (tail and (tail[0] != "+" or tail[1:2] != ["PROPERTY"]))):
        raise Unreadable(f"{where}: cannot read the ROW line '{quoted(words)} ;'")
    count, by, step, rise = (int(head[index]) for index in (7, 9, 11, 12))
    if count < 1 or by != 1 or step <= 0 or rise != 0:
        raise Unreadable(f"{where}: {head[1]} is not one horizontal row of sites (DO {count} BY {by} STEP {step} {rise})")
    return Row(head[1], int(head[3]), int(head[4]), count, step)


def read_component(words, where):
    garbled = Unreadable(f"{where}: cannot read the COMPONENTS entry '{quoted(words)} ;'")
    if len(words) < 3 or words[0] != "-" or words[1] == "+" or words[2] == "+":
        raise garbled
    component = Component(words[1], words[2], None, None, None)

    # read each + option
    rest, index, placed = words[3:], 0, False
    while index < len(rest):
        if rest[index] != "+" or index + 1 >= len(rest):
            raise garbled
        keyword, follow = rest[index + 1], index + 2
        while follow < len(rest) and rest[follow] != "+":
            follow += 1
        arguments = rest[index + 2:follow]
        if keyword in ("PLACED", "FIXED", "COVER", "UNPLACED"):
            if placed:
                raise garbled
            placed = True
            if keyword != "UNPLACED":
                if (len(arguments) != 5 or arguments[0] != "(" or arguments[3] != ")"
                        or not integers(arguments[1], arguments[2]) or arguments[4] not in ORIENTATIONS):
                    raise garbled
                component.x, component.y, component.orientation = int(arguments[1]), int(arguments[2]), arguments[4]
            elif arguments:
                raise garbled
        elif keyword not in COMPONENT_OPTIONS or not arguments:
            raise garbled
        index = follow
    return component


def read_components(path, tokens, index):
    """(components, index after END COMPONENTS) of the section that starts at index."""
    line = tokens[index][1]
    header = [token for token, _ in tokens[index:index + 3]]
    if len(header) < 3 or not integers(header[1]) or header[2] != ";":
        raise Unreadable(f"{path.name} line {line}: cannot read the COMPONENTS line")
    declared, index = int(header[1]), index + 3

    components, seen = [], set()
    while True:
        if index >= len(tokens):
            raise Unreadable(f"{path.name}: COMPONENTS has no END COMPONENTS")
        word, line = tokens[index]
        where = f"{path.name} line {line}"
        if word == "END":
            if index + 1 >= len(tokens) or tokens[index + 1][0] != "COMPONENTS":
                raise Unreadable(f"{where}: cannot read '{quoted([t for t, _ in tokens[index:index + 2]])}' in COMPONENTS")
            index += 2
            break

        # take the entry up to its semicolon
        end = index + 1
        while end < len(tokens) and tokens[end][0] not in (";", "-", "END"):
            end += 1
        words = [token for token, _ in tokens[index:end]]
        if end >= len(tokens) or tokens[end][0] != ";":
            raise Unreadable(f"{where}: cannot read the COMPONENTS entry '{quoted(words)}', which has no closing ;")
        component = read_component(words, where)
        if component.name in seen:
            raise Unreadable(f"{where}: a second component named {component.name}")
        seen.add(component.name)
        components.append(component)
        index = end + 1

    if len(components) != declared:
        raise Unreadable(f"{path.name}: COMPONENTS gives {declared}, but {len(components)} entries follow")
    return components, index


def read_def(path):
    tokens = tokens_of(read_text(path, "DEF"))
    design, units, rows, components, finished = None, None, [], None, False
    index = 0
    while index < len(tokens):
        word, line = tokens[index]
        where = f"{path.name} line {line}"

        # skip sections that the check does not use
        if word in DEF_SECTIONS or word == "BEGINEXT":
            closing = ["ENDEXT"] if word == "BEGINEXT" else ["END", word]
            index += 1
            while index < len(tokens) and [t for t, _ in tokens[index:index + len(closing)]] != closing:
                index += 1
            if index >= len(tokens):
                raise Unreadable(f"{where}: {word} has no {' '.join(closing)}")
            index += len(closing)
            continue

        if word == "COMPONENTS":
            if components is not None:
                raise Unreadable(f"{where}: a second COMPONENTS section")
            components, index = read_components(path, tokens, index)
            continue

        if word == "END":
            if index + 1 < len(tokens) and tokens[index + 1][0] == "DESIGN":
                finished = True
                break
            raise Unreadable(f"{where}: END {tokens[index + 1][0] if index + 1 < len(tokens) else ''} closes nothing")

        # read one statement up to its semicolon
        end = index
        while end < len(tokens) and tokens[end][0] != ";":
            end += 1
        if end >= len(tokens):
            raise Unreadable(f"{where}: {word} has no closing ;")
        words = [token for token, _ in tokens[index:end]]
        index = end + 1
        if word == "UNITS":
            if units is not None or words[:3] != ["UNITS", "DISTANCE", "MICRONS"] or len(words) != 4 \
                    or not INTEGER.fullmatch(words[3]) or int(words[3]) <= 0:
                raise Unreadable(f"{where}: cannot read '{quoted(words)} ;'")
            units = int(words[3])
        elif word == "DESIGN":
            if design is not None or len(words) != 2:
                raise Unreadable(f"{where}: cannot read '{quoted(words)} ;'")
            design = words[1]
        elif word == "ROW":
            rows.append(read_row(words, where))

    # insist on every part the checks use
    for missing, reason in ((design is None, "no DESIGN line"), (units is None, "no UNITS DISTANCE MICRONS line"),
                            (not rows, "no ROW lines"), (components is None, "no COMPONENTS section"),
                            (not finished, "no END DESIGN")):
        if missing:
            raise Unreadable(f"{path.name} has {reason}")
    seen = set()
    for row in rows:
        if row.name in seen:
            raise Unreadable(f"{path.name} has a second ROW named {row.name}")
        seen.add(row.name)
    return Layout(design, units, rows, components)


# LEF

def read_size(path, master, units):
    """Width and height of the master in DEF units."""
    tokens = [token for token, _ in tokens_of(read_text(path, "LEF"))]
    starts = [index for index in range(len(tokens) - 1) if tokens[index] == "MACRO" and tokens[index + 1] == master]
    if not starts:
        raise Unreadable(f"{path.name} has no MACRO {master}")
    if len(starts) > 1:
        raise Unreadable(f"{path.name} has {len(starts)} MACRO {master}")

    # find SIZE before the macro's END
    index = starts[0] + 2
    while index < len(tokens) and tokens[index:index + 2] != ["END", master] and tokens[index] != "SIZE":
        index += 1
    words = tokens[index:index + 5]
    if len(words) < 5 or words[0] != "SIZE" or words[2] != "BY" or words[4] != ";":
        raise Unreadable(f"{path.name}: MACRO {master} has no readable SIZE")
    try:
        sizes = [Decimal(words[1]), Decimal(words[3])]
    except InvalidOperation:
        raise Unreadable(f"{path.name}: cannot read 'SIZE {words[1]} BY {words[3]}' of {master}") from None

    # scale to whole DEF units
    scaled = []
    for size in sizes:
        value = size * units
        if not size.is_finite() or size <= 0 or value != value.to_integral_value():
            raise Unreadable(f"{path.name}: {master} SIZE {words[1]} BY {words[3]} is not a whole number of DEF units at {units} per um")
        scaled.append(int(value))
    return scaled


# Checks

def check_instances(netlist, layout, tap, fill):
    """Problems of the routed instance list against the netlist, and the count of flow cells."""
    routed = {component.name: component.master for component in layout.components}
    problems = []
    for name, master in netlist.items():
        if name not in routed:
            problems.append(f"removed {name} ({master})")
        elif routed[name] != master:
            problems.append(f"resized {name}: {master} in the netlist, {routed[name]} routed")
    added = [(name, master) for name, master in routed.items() if name not in netlist]
    flow = [name for name, master in added if master in (tap, fill)]
    problems += [f"added {name} ({master})" for name, master in added if master not in (tap, fill)]
    return problems, len(flow)


def check_taps(layout, tap, width, height, pitch, end_limit):
    """Problems of the tap policy, and the summary line."""
    scale = layout.units
    pitch_units, end_units = pitch * scale, end_limit * scale
    taps = {}
    for component in layout.components:
        if component.master == tap and component.x is not None:
            taps.setdefault(component.y, []).append(component)

    problems, gaps, ends = [], [], []
    for row in layout.rows:
        inside = sorted((component for component in taps.get(row.y, []) if row.x <= component.x < row.end),
                        key=lambda component: (component.x, component.name))
        if not inside:
            problems.append(f"{row.name} holds no tap")
            continue

        # measure the ends from the first and the last tap
        first, last = inside[0], inside[-1]
        last_width = height if last.orientation in SIDEWAYS else width
        start, finish = first.x - row.x, row.end - (last.x + last_width)
        ends += [(start, f"{row.name} start"), (finish, f"{row.name} end")]
        if start > end_units:
            problems.append(f"{row.name}: first tap {first.name} starts {microns(start, scale)} um after the row start, over {end_limit} um")
        if finish > end_units:
            problems.append(f"{row.name}: last tap {last.name} ends {microns(finish, scale)} um before the row end, over {end_limit} um")

        # measure between left edges
        for left, right in zip(inside, inside[1:]):
            gap = right.x - left.x
            gaps.append((gap, row.name))
            if gap > pitch_units:
                problems.append(f"{row.name}: taps {left.name} and {right.name} are {microns(gap, scale)} um apart, over {pitch} um")

    def largest(values):
        if not values:
            return "none"
        top = max(value for value, _ in values)
        labels = list(dict.fromkeys(label for value, label in values if value == top))
        return f"{microns(top, scale)} um ({names(labels)})"

    summary = (f"{plural(len(layout.rows), 'row')}, largest gap {largest(gaps)}, "
               f"largest end distance {largest(ends)}")
    return problems, summary


def limit(text):
    try:
        value = Decimal(text)
    except InvalidOperation:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number") from None
    if not value.is_finite() or value <= 0:
        raise argparse.ArgumentTypeError(f"'{text}' is not a positive length")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare a routed DEF with its netlist and check the taps of every row.")
    parser.add_argument("--netlist", type=Path, required=True, help="structural Verilog of the block")
    parser.add_argument("--def", dest="def_file", metavar="DEF", type=Path, required=True, help="routed DEF")
    parser.add_argument("--lef", type=Path, required=True, help="LEF with the tap master")
    parser.add_argument("--tap", required=True, help="tap master")
    parser.add_argument("--fill", required=True, help="fill master")
    parser.add_argument("--tap-pitch", type=limit, default=Decimal(28), help="largest distance between tap left edges in um (default 28)")
    parser.add_argument("--tap-end", type=limit, default=Decimal(14), help="largest distance from a row end to its nearest tap in um (default 14)")
    args = parser.parse_args(argv)

    print(f"check_block: netlist {args.netlist}, DEF {args.def_file}, LEF {args.lef}", flush=True)
    try:
        # read the inputs
        layout = read_def(args.def_file)
        print(f"DEF: design {layout.design}, {layout.units} units per um, {plural(len(layout.rows), 'row')}, "
              f"{plural(len(layout.components), 'component')}", flush=True)
        netlist = read_netlist(args.netlist, layout.design)
        print(f"netlist: module {layout.design}, {plural(len(netlist), 'instance')}", flush=True)
        width, height = read_size(args.lef, args.tap, layout.units)
        print(f"LEF: {args.tap} is {microns(width, layout.units)} x {microns(height, layout.units)} um", flush=True)

        # compare the instances
        instance_problems, flow_cells = check_instances(netlist, layout, args.tap, args.fill)
        for problem in instance_problems:
            print(f"instances: {problem}", flush=True)
        print(f"instances: {len(netlist)} in the netlist, {len(layout.components)} routed, "
              f"{flow_cells} taps and fill added by the flow, {plural(len(instance_problems), 'problem')}", flush=True)

        # check the taps
        tap_problems, summary = check_taps(layout, args.tap, width, height, args.tap_pitch, args.tap_end)
        for problem in tap_problems:
            print(f"taps: {problem}", flush=True)
        print(f"taps: {summary}, {plural(len(tap_problems), 'problem')}", flush=True)
    except Unreadable as error:
        print(f"check_block: FAIL ({error})", flush=True)
        return 2
    except Exception as error:  # a crash must fail the check, never pass it
        print(f"check_block: FAIL (the check crashed: {type(error).__name__}: {error})", flush=True)
        return 2

    problems = len(instance_problems) + len(tap_problems)
    print("check_block: PASS" if not problems else f"check_block: FAIL ({plural(problems, 'problem')})", flush=True)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
