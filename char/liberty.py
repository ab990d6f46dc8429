#!/usr/bin/env python3
"""Liberty writer and reader"""

import argparse
import json
import re
import sys
from pathlib import Path

LIBRARY_PREFIX = "gbhv"
SUPPLY_PINS = {
    "VPWR": ("primary_power", "VPB"),
    "VGND": ("primary_ground", "VNB"),
    "VPB": ("nwell", None),
    "VNB": ("pwell", None),
}
POWERED = ("VPWR", "VPB")
TIME = "{:.6f}"
ENERGY = "{:.6g}"
CAPACITANCE = "{:.6f}"


class LibertyError(Exception):
    """A Liberty file or a characterisation result that cannot be used."""


# writer

def quoted(values, form):
    return '"' + ", ".join(form.format(v) for v in values) + '"'


def table(lines, indent, name, template, result, key, form):
    pad = " " * indent
    rows = result[key]
    if len(rows) != len(result["slews_ns"]) or any(len(r) != len(result["loads_pf"]) for r in rows):
        raise LibertyError(f"{result['cell']} at {result['corner']}: {key} is not "
                           f"{len(result['slews_ns'])} by {len(result['loads_pf'])}")
    lines.append(f'{pad}{name} ("{template}") {{')
    lines.append(f'{pad}    index_1 ({quoted(result["slews_ns"], "{:g}")});')
    lines.append(f'{pad}    index_2 ({quoted(result["loads_pf"], "{:g}")});')
    body = [quoted(row, form) for row in rows]
    lines.append(f"{pad}    values ({body[0]}, \\")
    for row in body[1:-1]:
        lines.append(f"{pad}        {row}, \\")
    lines.append(f"{pad}        {body[-1]});")
    lines.append(f"{pad}}}")


def pg_pins(lines, ports):
    for port in ports:
        if port not in SUPPLY_PINS:
            continue
        kind, bias = SUPPLY_PINS[port]
        lines.append(f'        pg_pin ("{port}") {{')
        lines.append(f'            pg_type : "{kind}";')
        if kind in ("nwell", "pwell"):
            lines.append('            physical_connection : "device_layer";')
        if bias and bias in ports:
            lines.append(f'            related_bias_pin : "{bias}";')
        lines.append(f'            voltage_name : "{port}";')
        lines.append("        }")


def logic_cell(lines, result):
    name = result["cell"]
    short = name.split("__", 1)[-1]
    delay, power = f"{short}_delay", f"{short}_power"
    leakage = result["leakage_nw"]
    lines.append(f'    cell ("{name}") {{')
    lines.append(f"        area : {result['area_um2']:.4f};")
    lines.append(f'        cell_footprint : "{short.rsplit("_", 1)[0]}";')
    lines.append(f"        cell_leakage_power : {sum(leakage.values()) / len(leakage):.6g};")
    for when, value in sorted(leakage.items()):
        lines.append("        leakage_power () {")
        lines.append(f'            when : "{when}";')
        lines.append(f"            value : {value:.6g};")
        lines.append("        }")
    pg_pins(lines, result["ports"])
    rise, fall = result["rise_capacitance_pf"], result["fall_capacitance_pf"]
    lines.append(f'        pin ("{result["input"]}") {{')
    lines.append('            direction : "input";')
    lines.append(f"            capacitance : {CAPACITANCE.format(max(rise, fall))};")
    lines.append(f"            rise_capacitance : {CAPACITANCE.format(rise)};")
    lines.append(f"            fall_capacitance : {CAPACITANCE.format(fall)};")
    lines.append(f"            max_transition : {result['slews_ns'][-1]:g};")
    lines.append('            related_power_pin : "VPWR";')
    lines.append('            related_ground_pin : "VGND";')
    lines.append("        }")
    lines.append(f'        pin ("{result["output"]}") {{')
    lines.append('            direction : "output";')
    lines.append(f'            function : "{result["function"]}";')
    lines.append(f"            max_capacitance : {result['loads_pf'][-1]:g};")
    lines.append('            related_power_pin : "VPWR";')
    lines.append('            related_ground_pin : "VGND";')
    lines.append("            internal_power () {")
    lines.append(f'                related_pin : "{result["input"]}";')
    table(lines, 16, "rise_power", power, result, "rise_power", ENERGY)
    table(lines, 16, "fall_power", power, result, "fall_power", ENERGY)
    lines.append("            }")
    lines.append("            timing () {")
    lines.append(f'                related_pin : "{result["input"]}";')
    lines.append(f'                timing_sense : "{result["sense"]}";')
    lines.append('                timing_type : "combinational";')
    for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        table(lines, 16, key, delay, result, key, TIME)
    lines.append("            }")
    lines.append("        }")
    lines.append("    }")


def physical_cell(lines, result):
    lines.append(f'    cell ("{result["cell"]}") {{')
    lines.append(f"        area : {result['area_um2']:.4f};")
    lines.append(f'        cell_footprint : "{result["physical"]}";')
    lines.append("        cell_leakage_power : 0;")
    lines.append("        dont_touch : true;")
    lines.append("        dont_use : true;")
    pg_pins(lines, result["ports"])
    lines.append("    }")


def templates(lines, result):
    short = result["cell"].split("__", 1)[-1]
    for kind, name, variable in (("lu_table_template", "delay", "input_net_transition"),
                                 ("power_lut_template", "power", "input_transition_time")):
        lines.append(f'    {kind} ("{short}_{name}") {{')
        lines.append(f"        variable_1 : {variable};")
        lines.append("        variable_2 : total_output_net_capacitance;")
        lines.append(f'        index_1 ({quoted(result["slews_ns"], "{:g}")});')
        lines.append(f'        index_2 ({quoted(result["loads_pf"], "{:g}")});')
        lines.append("    }")


def library(results):
    """Liberty text of one corner from its cells' results, in the order given."""
    if not results:
        raise LibertyError("no cells to write")
    first = results[0]
    corner, vdd, temp = first["corner"], first["vdd"], first["temp"]
    for result in results:
        if (result["corner"], result["vdd"], result["temp"]) != (corner, vdd, temp):
            raise LibertyError(f"{result['cell']} comes from corner {result['corner']}, not {corner}")
    name = f"{LIBRARY_PREFIX}__{corner}"
    lines = [
        f"/* {name}: the gbhv library at {corner} ({first['process']}, {vdd:g} V, {temp:g} C).",
        "   Generated by char/liberty.py from the runs of char/characterise.py on the",
        "   netlists that signoff extract wrote; do not edit.",
        "   Delay is taken from 50% of VDD at the input to 50% at the output, and",
        "   transition from 20% to 80% of VDD. Inputs are straight ramps, and",
        "   index_1 gives their 20% to 80% time. Internal energy is the supplies'",
        "   energy less leakage and, on a rising output, the load's C VDD^2. */",
        f'library ("{name}") {{',
        '    technology ("cmos");',
        '    delay_model : "table_lookup";',
        '    time_unit : "1ns";',
        '    voltage_unit : "1V";',
        '    current_unit : "1mA";',
        '    pulling_resistance_unit : "1kohm";',
        '    leakage_power_unit : "1nW";',
        '    capacitive_load_unit (1, "pf");',
        "    nom_process : 1;",
        f"    nom_voltage : {vdd:g};",
        f"    nom_temperature : {temp:g};",
    ]
    for edge in ("rise", "fall"):
        lines.append(f"    input_threshold_pct_{edge} : 50;")
        lines.append(f"    output_threshold_pct_{edge} : 50;")
        lines.append(f"    slew_lower_threshold_pct_{edge} : 20;")
        lines.append(f"    slew_upper_threshold_pct_{edge} : 80;")
    lines += [
        "    slew_derate_from_library : 1;",
        "    default_cell_leakage_power : 0;",
        "    default_fanout_load : 1;",
        "    default_inout_pin_cap : 0;",
        "    default_input_pin_cap : 0;",
        "    default_output_pin_cap : 0;",
        "    default_leakage_power_density : 0;",
    ]
    slews = [r["slews_ns"][-1] for r in results if "slews_ns" in r]
    if slews:
        lines.append(f"    default_max_transition : {max(slews):g};")
    for pin in ("VPWR", "VGND", "VPB", "VNB"):
        lines.append(f'    voltage_map ("{pin}", {vdd if pin in POWERED else 0:g});')
    lines += [
        f'    operating_conditions ("{corner}") {{',
        "        process : 1;",
        f"        voltage : {vdd:g};",
        f"        temperature : {temp:g};",
        '        tree_type : "balanced_tree";',
        "    }",
        f'    default_operating_conditions : "{corner}";',
    ]
    for result in results:
        if "physical" not in result:
            templates(lines, result)
    for result in results:
        if "physical" in result:
            physical_cell(lines, result)
        else:
            logic_cell(lines, result)
    lines.append("}")
    return "\n".join(lines) + "\n"


# reader

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|(\\\n)|([{}();:,])|([^\s{}();:,"]+))', re.S)


def tokens(text):
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip():
                line = text.count("\n", 0, position) + 1
                raise LibertyError(f"line {line}: cannot read {text[position:position + 20]!r}")
            return
        position = match.end()
        comment, string, continued, symbol, word = match.groups()
        if comment or continued:
            continue
        if string is not None:
            yield ("string", string[1:-1])
        elif symbol:
            yield ("symbol", symbol)
        elif word:
            yield ("word", word)


class Group:
    """A Liberty group: its kind, arguments, attributes and subgroups."""

    def __init__(self, kind, arguments):
        self.kind = kind
        self.arguments = arguments
        self.attributes = {}
        self.repeated = {}
        self.groups = []

    def name(self):
        return self.arguments[0] if self.arguments else ""

    def find(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or g.name() == name)]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            label = f"{kind} {name}" if name else kind
            raise LibertyError(f"{self.kind} {self.name()}: {len(found)} groups {label}, not one")
        return found[0]


def parse(text):
    """The top group of a Liberty file; anything unreadable raises LibertyError."""
    stream = list(tokens(text))
    position = 0

    def ahead():
        if position >= len(stream):
            raise LibertyError("the file ends inside a group")
        return stream[position]

    def take(kind=None, value=None):
        nonlocal position
        if position >= len(stream):
            raise LibertyError("the file ends inside a group")
        token = stream[position]
        if (kind and token[0] != kind) or (value and token[1] != value):
            raise LibertyError(f"expected {value or kind}, found {token[1]!r}")
        position += 1
        return token

    def arguments():
        take("symbol", "(")
        values = []
        while ahead() != ("symbol", ")"):
            token = take()
            if token[0] == "symbol" and token[1] != ",":
                raise LibertyError(f"unexpected {token[1]!r} in a list")
            if token[1] != "," or token[0] == "string":
                values.append(token[1])
        take("symbol", ")")
        return values

    def body(group):
        while True:
            if position >= len(stream):
                raise LibertyError(f"group {group.kind} {group.name()} is not closed")
            if ahead() == ("symbol", "}"):
                take()
                return
            key = take("word")[1]
            if ahead() == ("symbol", ":"):
                take()
                value = take()
                if value[0] == "symbol":
                    raise LibertyError(f"attribute {key} has no value")
                take("symbol", ";")
                if key in group.attributes:
                    raise LibertyError(f"{group.kind} {group.name()}: attribute {key} is given twice")
                group.attributes[key] = value[1]
                continue
            values = arguments()
            if ahead() == ("symbol", "{"):
                take()
                child = Group(key, values)
                body(child)
                group.groups.append(child)
            else:
                take("symbol", ";")
                group.attributes.setdefault(key, values)
                group.repeated.setdefault(key, []).append(values)

    take("word", "library")
    top = Group("library", arguments())
    take("symbol", "{")
    body(top)
    if position != len(stream):
        raise LibertyError("text after the library group")
    return top


# a plain decimal number; Python's float also takes underscores, nan and inf
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


def numbers(text):
    words = [word.strip() for word in text.replace("\\", " ").split(",") if word.strip()]
    if not all(NUMBER.fullmatch(word) for word in words):
        raise LibertyError(f"not a list of numbers: {text[:40]!r}")
    return [float(word) for word in words]


def read_table(group):
    """index_1, index_2 and the values of a table group, as lists."""
    try:
        first = numbers(group.attributes["index_1"][0])
        second = numbers(group.attributes["index_2"][0])
        rows = [numbers(row) for row in group.attributes["values"]]
    except (KeyError, IndexError):
        raise LibertyError(f"table {group.kind} lacks an index or values") from None
    if len(rows) != len(first) or any(len(row) != len(second) for row in rows):
        raise LibertyError(f"table {group.kind} is not {len(first)} by {len(second)}")
    return first, second, rows


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--results", default="build/char", help="folder of CORNER/CELL/result.json")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--corner", action="append", dest="corners", required=True)
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for corner in args.corners:
        results = []
        for cell in args.cells:
            path = Path(args.results) / corner / cell / "result.json"
            try:
                results.append(json.loads(path.read_text()))
            except (OSError, json.JSONDecodeError) as error:
                print(f"FAIL  {cell} at {corner}: no result: {error}")
                return 1
        try:
            text = library(results)
            parse(text)
        except (LibertyError, KeyError, TypeError) as error:
            print(f"FAIL  {corner}: {error}")
            return 1
        target = out / f"{LIBRARY_PREFIX}__{corner}.lib"
        target.write_text(text)
        print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
