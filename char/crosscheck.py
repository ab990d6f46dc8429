#!/usr/bin/env python3
"""Characterisation cross-checks"""

import argparse
import json
import math
import os
import re
import shlex
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "char"))

from liberty import LibertyError, parse as parse_liberty, read_table  # noqa: E402
from spice import SCALES, number as spice_value  # noqa: E402

CORNER = "tt_025C_3v30"
PROCESS = "tt"
MODELS = "sky130A/libs.tech/combined"
LIBRARY = "sky130.lib.spice"
THICK_OXIDE = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")
RAILS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
EPSILON_0 = 8.8541878128e-12
INVERTER = "gbhv__inv_1"
BUFFER = "gbhv__clkbuf_8"

# The hand models leave out terms worth about 15% of the input capacitance and up to 40% of
# the energy, where they partly cancel, and a factor of 1.4 still puts a factor-of-two error
# outside the bound in both directions.
HAND_FACTOR = 1.4

# Both runs share the netlist, models and simulator and differ only in time step and crossing
# interpolation, which moves a delay by well under 1 ps.
DELAY_BOUND_NS = 0.003

TARGET_SLEW_NS = 0.2
TARGET_LOAD_PF = 0.4
DELAY_SHARE = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
START_NS = 0.1
HOLD_NS = 4.0
STEP_PS, MAX_STEP_PS = 1, 2
SETTLED_SHARE = 0.02
RUN_LIMIT_S = 600
WAVES = "waves.txt"
DONE = "crosscheck done"

TOKEN = re.compile(r"\s*(?:((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa](?!\w))?"
                   r"|([a-z_]\w*)|(\*\*|[-+*/(),^]))", re.I)
FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "log": math.log, "abs": abs, "min": min,
             "max": max, "pow": pow,
             "gauss": lambda mean, *spread: mean, "agauss": lambda mean, *spread: mean}


class CrossError(Exception):
    """A comparison that cannot be made."""


# SPICE text

def spice_number(word, label):
    value = spice_value(word.strip())
    if value is None:
        raise CrossError(f"{label}: {word!r} is not a number")
    return value


def statements(text):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if joined:
                joined[-1] += " " + line[1:]
            continue
        joined.append(line)
    return joined


def assignments(text):
    """name = value pairs of a .param or .model line, values left as text."""
    starts = list(re.finditer(r"([a-z_]\w*)\s*=(?!=)\s*", text))
    pairs = {}
    for here, after in zip(starts, starts[1:] + [None]):
        end = after.start() if after else len(text)
        pairs[here.group(1)] = text[here.end():end].strip()
    return pairs


# kit models

class Kit:
    """Parameters, model cards and device subcircuits of one section of the kit's library."""

    def __init__(self, pdk_root, process):
        if not pdk_root:
            raise CrossError("PDK_ROOT is not set")
        folder = Path(pdk_root) / MODELS
        self.label = f"{folder / LIBRARY} section {process}"
        self.expressions, self.cards, self.devices = {}, {}, {}
        self.values, self.pending, self.chosen = {}, set(), {}
        try:
            text = (folder / LIBRARY).read_text()
        except OSError as error:
            raise CrossError(f"no kit model library: {error}") from None
        section = self.section(statements(text), process)
        includes = []
        for line in section:
            if line.lower().startswith(".param"):
                self.expressions.update(assignments(line[len(".param"):].lower()))
            elif line.lower().startswith(".include"):
                includes.append(line.split(None, 1)[1].strip().strip("'\""))

        # read the files that the section includes directly, in order
        for include in includes:
            path = folder / include
            try:
                self.take(statements(path.read_text()))
            except OSError as error:
                raise CrossError(f"{self.label}: cannot read {include}: {error}") from None

    def section(self, lines, process):
        start = [i for i, line in enumerate(lines) if line.lower().split() == [".lib", process]]
        if len(start) != 1:
            raise CrossError(f"{self.label}: {len(start)} sections named {process}, not one")
        for i in range(start[0] + 1, len(lines)):
            if lines[i].lower().split()[0] == ".endl":
                return lines[start[0] + 1:i]
        raise CrossError(f"{self.label}: the section does not end")

    def take(self, lines):
        subcircuit = None
        for line in lines:
            line = line.lower()
            words = line.split()
            if words[0] == ".subckt":
                subcircuit = words[1]
            elif words[0] == ".ends":
                subcircuit = None
            elif words[0] == ".param" and subcircuit is None:
                self.expressions.update(assignments(line[len(".param"):]))
            elif words[0] == ".model" and len(words) >= 3:
                self.cards[(subcircuit, words[1])] = " ".join(words[3:]).strip("() ")
            elif words[0].startswith("m") and subcircuit and subcircuit not in self.devices:
                if len(words) >= 6:
                    self.devices[subcircuit] = words[5]

    def parameter(self, name):
        if name in self.values:
            return self.values[name]
        if name not in self.expressions:
            raise CrossError(f"{self.label}: parameter {name} is not defined")
        if name in self.pending:
            raise CrossError(f"{self.label}: parameter {name} depends on itself")
        self.pending.add(name)
        try:
            value = self.evaluate(self.expressions[name], name)
        finally:
            self.pending.discard(name)
        self.values[name] = value
        return value

    def evaluate(self, expression, label):
        """Value of a SPICE expression; GAUSS and AGAUSS give their mean, the nominal value."""
        pieces, position = [], 0
        text = expression.replace("{", "(").replace("}", ")")
        while position < len(text.rstrip()):
            match = TOKEN.match(text, position)
            if not match or match.end() == position:
                raise CrossError(f"{self.label}: cannot read {label} = {expression!r}")
            position = match.end()
            number, suffix, name, symbol = match.groups()
            if number:
                pieces.append(repr(float(number) * SCALES.get((suffix or "").lower(), 1.0)))
            elif name:
                if name in FUNCTIONS:
                    pieces.append(f"functions[{name!r}]")
                else:
                    pieces.append(repr(self.parameter(name)))
            else:
                pieces.append("**" if symbol == "^" else symbol)
        try:
            value = float(eval("".join(pieces), {"__builtins__": {}, "functions": FUNCTIONS}))
        except (SyntaxError, TypeError, ValueError, ZeroDivisionError, OverflowError):
            raise CrossError(f"{self.label}: cannot evaluate {label} = {expression!r}") from None
        if not math.isfinite(value):
            raise CrossError(f"{self.label}: {label} = {expression!r} is not finite")
        return value

    def card(self, device):
        """Model card of a device at its drawn size, as a function from name to value."""
        key = (device.model, device.w, device.l)
        if key not in self.chosen:
            self.chosen[key] = self.choose(device)
        name, values = self.chosen[key]

        def value(*keys, default=None):
            for wanted in keys:
                if wanted in values:
                    return self.evaluate(values[wanted], f"{name} {wanted}")
            if default is not None:
                return default
            raise CrossError(f"{self.label}: model card {name} has no {' or '.join(keys)}")
        return value

    def choose(self, device):
        # The kit sets .option scale=1u, so netlist sizes are in um and card bins in m.
        if device.model not in self.devices:
            raise CrossError(f"{self.label}: no subcircuit {device.model}")
        base = self.devices[device.model]
        width, length = device.w * 1e-6, device.l * 1e-6
        found = []
        for (scope, name), text in self.cards.items():
            if scope not in (device.model, None) or not (name == base or name.startswith(base + ".")):
                continue
            values = assignments(text)
            bounds = [self.evaluate(values[key], key) if key in values else None
                      for key in ("lmin", "lmax", "wmin", "wmax")]
            if inside(length, *bounds[:2]) and inside(width, *bounds[2:]):
                found.append((name, values))
        if len(found) != 1:
            raise CrossError(f"{self.label}: {len(found)} model cards of {base} fit "
                             f"w={device.w:g} l={device.l:g}, not one")
        return found[0]


def inside(value, low, high):
    # Drawn sizes land on bin edges, so an edge within rounding counts as the lower end of its bin.
    margin = 1 - 1e-9
    return (low is None or low * margin <= value) and (high is None or value < high * margin)


# extracted netlists

@dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    ad: float
    pd: float
    as_: float
    ps: float
    count: float


def read_netlist(path, cell):
    """Ports, transistors and wiring capacitors of one subcircuit."""
    try:
        lines = statements(Path(path).read_text())
    except OSError as error:
        raise CrossError(f"{cell}: no extracted netlist: {error}") from None
    ports, devices, capacitors, inside_cell = None, [], [], False
    for line in lines:
        words = line.split()
        kind = words[0].lower()
        if kind == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, inside_cell = [port.upper() for port in words[2:]], True
            continue
        if not inside_cell:
            continue
        if kind == ".ends":
            break
        label = f"{cell}: {words[0]}"
        if kind.startswith("x") and len(words) >= 6:
            given = assignments(" ".join(words[6:]).lower())
            try:
                size = {key: spice_number(given.get(key, default), f"{label} {key}")
                        for key, default in (("w", ""), ("l", ""), ("ad", "0"), ("pd", "0"),
                                             ("as", "0"), ("ps", "0"), ("m", "1"))}
            except CrossError as error:
                raise CrossError(f"{error} (netlist {path})") from None
            devices.append(Device(words[0], words[5].lower(), *(n.upper() for n in words[1:5]),
                                  size["w"], size["l"], size["ad"], size["pd"],
                                  size["as"], size["ps"], size["m"]))
        elif kind.startswith("c") and len(words) >= 4:
            capacitors.append((words[1].upper(), words[2].upper(),
                               spice_number(words[3], label)))
    if ports is None:
        raise CrossError(f"{cell}: {path} has no subcircuit {cell}")
    return ports, devices, capacitors


# result and Liberty

def read_result(build, cell):
    path = Path(build) / "char" / CORNER / cell / "result.json"
    try:
        result = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise CrossError(f"{cell}: no readable result: {error}") from None
    if not isinstance(result, dict) or (result.get("cell"), result.get("corner")) != (cell, CORNER):
        raise CrossError(f"{path} is not the result of {cell} at {CORNER}")
    return result


def read_liberty(build):
    path = Path(build) / "lib" / f"gbhv__{CORNER}.lib"
    try:
        return parse_liberty(path.read_text())
    except OSError as error:
        raise CrossError(f"no Liberty: {error}") from None
    except LibertyError as error:
        raise CrossError(f"{path}: {error}") from None


def number(group, key, label):
    try:
        value = float(group.attributes[key])
    except (KeyError, TypeError, ValueError):
        raise CrossError(f"{label}: no readable {key}") from None
    if not math.isfinite(value):
        raise CrossError(f"{label}: {key} is not finite")
    return value


def output_pin(cell):
    outputs = [pin for pin in cell.find("pin") if pin.attributes.get("direction") == "output"]
    if len(outputs) != 1:
        raise LibertyError(f"cell {cell.name()} has {len(outputs)} output pins, not one")
    return outputs[0]


def only_input(cell):
    inputs = [pin for pin in cell.find("pin") if pin.attributes.get("direction") == "input"]
    if len(inputs) != 1:
        raise LibertyError(f"cell {cell.name()} has {len(inputs)} input pins, not one")
    return inputs[0].name()


def arc(pin, kind, input_pin):
    found = [group for group in pin.find(kind) if group.attributes.get("related_pin") == input_pin]
    if len(found) != 1:
        raise LibertyError(f"pin {pin.name()} has {len(found)} {kind} groups from {input_pin}, not one")
    return found[0]


def table_value(group, kind, slew, load, label):
    first, second, rows = read_table(group.one(kind))
    i, j = nearest(first, slew), nearest(second, load)
    value = rows[i][j]
    if not math.isfinite(value):
        raise CrossError(f"{label}: {kind} is not finite at {first[i]:g} ns, {second[j]:g} pF")
    return value, first[i], second[j]


def nearest(values, target):
    return min(range(len(values)), key=lambda index: abs(values[index] - target))


# comparisons

@dataclass
class Row:
    figure: str
    characterised: float
    independent: float
    factor: float = None
    tolerance: float = None

    @property
    def measure(self):
        if self.factor is not None:
            return self.characterised / self.independent if self.independent else math.nan
        return self.characterised - self.independent

    @property
    def passed(self):
        values = (self.characterised, self.independent, self.measure)
        if not all(math.isfinite(v) for v in values):
            return False
        if self.factor is not None:
            return self.characterised > 0 and self.independent > 0 and \
                1 / self.factor <= self.measure <= self.factor
        return abs(self.measure) <= self.tolerance

    def cells(self):
        if self.factor is not None:
            return (f"{self.characterised:.6g}", f"{self.independent:.6g}",
                    f"ratio {self.measure:.3f}", f"1/{self.factor:g} to {self.factor:g}")
        return (f"{self.characterised:.6f}", f"{self.independent:.6f}",
                f"{self.measure * 1e3:+.2f} ps", f"{self.tolerance * 1e3:g} ps")


def compare(figure, characterised, independent, factor=None, tolerance=None):
    """One comparison, bounded by a ratio within factor either way or a difference within tolerance."""
    if (factor is None) == (tolerance is None):
        raise ValueError("give exactly one of factor and tolerance")
    return Row(figure, float(characterised), float(independent), factor, tolerance)


# figure 1: input capacitance

def oxide_capacitance(kit, device):
    # Cox = epsrox eps0 / toxe from the binned card (nhv_model.N, phv_model.N) that
    # continuous/models_fet.spice gives the device, read through sky130.lib.spice section tt.
    card = kit.card(device)
    return card("epsrox") * EPSILON_0 / card("toxe")


def input_capacitance(build, kit, liberty):
    # Hand model: C_A = sum of Cox w l over the gates on A plus every Cw touching A, counted
    # once; overlap and Miller charge are left out, so the hand value is 10 to 15% low.
    result = read_result(build, INVERTER)
    pin = result.get("input")
    if not isinstance(pin, str):
        raise CrossError(f"{INVERTER}: the result names no input pin")
    _, devices, capacitors = read_netlist(Path(build) / "extracted" / f"{INVERTER}.spice", INVERTER)
    gates = [device for device in devices if device.gate == pin]
    if not gates:
        raise CrossError(f"{INVERTER}: no gate on {pin} in the extracted netlist")
    gate = 0.0
    for device in gates:
        check_kind(device, INVERTER)
        gate += oxide_capacitance(kit, device) * device.w * device.l * 1e-12 * device.count
    wiring = sum(value for first, second, value in capacitors
                 if pin in (first, second) and first != second)
    hand_pf = (gate + wiring) * 1e12
    print(f"  {INVERTER} {pin}: gates {gate * 1e15:.3f} fF, wiring {wiring * 1e15:.3f} fF, "
          f"hand {hand_pf * 1e3:.3f} fF")

    try:
        cell = liberty.one("cell", INVERTER)
        listed = number(cell.one("pin", pin), "capacitance", f"{INVERTER} pin {pin}")
    except LibertyError as error:
        raise CrossError(f"{INVERTER} in the Liberty: {error}") from None
    rows = []
    for key in ("rise_capacitance_pf", "fall_capacitance_pf"):
        try:
            value = float(result[key])
        except (KeyError, TypeError, ValueError):
            raise CrossError(f"{INVERTER}: result has no readable {key}") from None
        rows.append(compare(f"inv_1 {pin} {key.replace('_pf', '')} (pF)", value, hand_pf,
                            factor=HAND_FACTOR))
    rows.append(compare(f"inv_1 {pin} Liberty capacitance (pF)", listed, hand_pf,
                        factor=HAND_FACTOR))
    return rows


def check_kind(device, cell):
    if device.model not in THICK_OXIDE:
        raise CrossError(f"{cell}: {device.name} is a {device.model}, not a g5v0d10v5 device")


# figure 2: internal energy

def junction(kit, device, side):
    # BSIM4 takes the drain junction from the source values when cjd and its kin are absent,
    # and with permod 1 the perimeter includes the gate edge, which has its own cjswg.
    card = kit.card(device)
    end = side[0]
    area, perimeter = (device.ad, device.pd) if end == "d" else (device.as_, device.ps)
    bottom = card(f"cj{end}", "cjs")
    side_wall = card(f"cjsw{end}", "cjsws")
    gate_edge = card(f"cjswg{end}", "cjswgs")
    width = device.w * 1e-6
    away = perimeter * 1e-6 - (width if card("permod", default=1.0) == 1 else 0.0)
    return (bottom * area * 1e-12 + side_wall * away + gate_edge * width) * device.count


def internal_energy(build, kit, liberty):
    # Hand model: E = C_Y VDD^2 per output cycle, with C_Y the Cw from Y to the rails, twice
    # the Cw and gate-drain overlap (cgdo w) between Y and A because A swings the other way,
    # and the drain junctions at zero bias. It leaves out short-circuit current and the channel
    # charge each device hands to Y, which add, and the junctions' fall with reverse bias and
    # the Miller charge that the on device returns to its rail at a fast edge, which subtract.
    try:
        cell = liberty.one("cell", INVERTER)
        vdd = number(liberty, "nom_voltage", "library")
        pin = only_input(cell)
        output = output_pin(cell)
        power = arc(output, "internal_power", pin)
        label = f"{INVERTER} internal power"
        first, second, _ = read_table(power.one("rise_power"))
        rise, slew, load = table_value(power, "rise_power", min(first), min(second), label)
        fall, _, _ = table_value(power, "fall_power", min(first), min(second), label)
    except LibertyError as error:
        raise CrossError(f"{INVERTER} in the Liberty: {error}") from None
    node = output.name()

    _, devices, capacitors = read_netlist(Path(build) / "extracted" / f"{INVERTER}.spice", INVERTER)
    junctions = overlap = wiring = 0.0
    for device in devices:
        sides = [side for side, net in (("drain", device.drain), ("source", device.source))
                 if net == node]
        if not sides:
            continue
        check_kind(device, INVERTER)
        if device.gate != pin:
            raise CrossError(f"{INVERTER}: {device.name} on {node} is not driven by {pin}")
        card = kit.card(device)
        for side in sides:
            junctions += junction(kit, device, side)
            overlap += 2 * card("cgdo" if side == "drain" else "cgso") * device.w * 1e-6 * device.count
    for first, second, value in capacitors:
        if node not in (first, second) or first == second:
            continue
        other = second if first == node else first
        if other == pin:
            wiring += 2 * value
        elif other in RAILS:
            wiring += value
        else:
            raise CrossError(f"{INVERTER}: wiring from {node} to {other} is outside the hand model")
    hand_pj = (junctions + overlap + wiring) * vdd * vdd * 1e12
    print(f"  {INVERTER} {node}: junctions {junctions * 1e15:.3f} fF, overlap x2 "
          f"{overlap * 1e15:.3f} fF, wiring {wiring * 1e15:.3f} fF, hand {hand_pj * 1e3:.2f} fJ")
    return [compare(f"inv_1 rise+fall_power, {slew:g} ns, {load:g} pF (pJ)", rise + fall, hand_pj,
                    factor=HAND_FACTOR)]


# figure 3: delay of a plain transient

def edge_times(slew):
    ramp = slew / (SLEW_HIGH - SLEW_LOW)
    rise_start = START_NS
    fall_start = rise_start + ramp + HOLD_NS
    stop = fall_start + ramp + HOLD_NS
    return ramp, rise_start, fall_start, stop


def delay_deck(netlist, ports, input_pin, output_pin_name, slew, load, vdd, temp, pdk_root):
    nodes = []
    for port in ports:
        if port == input_pin:
            nodes.append("a")
        elif port == output_pin_name:
            nodes.append("out")
        elif port in RAILS:
            nodes.append(RAILS[port])
        else:
            raise CrossError(f"{BUFFER}: port {port} is neither its pin nor a supply")
    if input_pin not in ports or output_pin_name not in ports:
        raise CrossError(f"{BUFFER}: the netlist lacks pin {input_pin} or {output_pin_name}")
    ramp, rise_start, fall_start, stop = edge_times(slew)
    points = [(0, 0), (rise_start, 0), (rise_start + ramp, vdd), (fall_start, vdd),
              (fall_start + ramp, 0)]
    wave = " ".join(f"{t:.9g}n {v:g}" for t, v in points)
    lines = [
        f"* {BUFFER} delay at {CORNER}, written by char/crosscheck.py",
        f'.lib "{pdk_root}/{MODELS}/{LIBRARY}" {PROCESS}',
        f'.include "{netlist}"',
        f".temp {temp:g}",
        "",
        f"Vdd vdd 0 {vdd:g}",
        f"Va a 0 PWL({wave})",
        f"X1 {' '.join(nodes)} {BUFFER}",
        f"Cload out 0 {load:g}p",
        "",
        ".control",
        "set noaskquit",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {STEP_PS}p {stop:.9g}n 0 {MAX_STEP_PS}p",
        f"wrdata {WAVES} v(a) v(out)",
        f"echo {DONE}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, text, command):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.spice").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / WAVES).unlink(missing_ok=True)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(shlex.split(command) + ["-b", "deck.spice"], cwd=folder,
                                env=environment, capture_output=True, text=True,
                                timeout=RUN_LIMIT_S)
    except FileNotFoundError:
        raise CrossError(f"{BUFFER}: {command} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise CrossError(f"{BUFFER}: ngspice ran past {RUN_LIMIT_S} s") from None
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise CrossError(f"{BUFFER}: ngspice exited with {result.returncode}, "
                         f"see {folder}/ngspice.log")
    for line in log.splitlines():
        if re.search(r"\berror\b", line, re.I) or "failed!" in line:
            raise CrossError(f"{BUFFER}: ngspice reported: {line.strip()}")
    if not any(line.strip() == DONE for line in log.splitlines()):
        raise CrossError(f"{BUFFER}: ngspice stopped before the end of the deck")
    return read_waves(folder / WAVES)


def read_waves(path):
    """Time, input and output columns of a wrdata file."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CrossError(f"{BUFFER}: no waveforms: {error}") from None
    if not lines or lines[0].split() != ["time", "v(a)", "v(out)"]:
        raise CrossError(f"{path}: the first line is not the header time v(a) v(out)")
    rows = []
    for line_number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            if len(words) != 3:
                raise ValueError
            rows.append([float(word) for word in words])
        except ValueError:
            raise CrossError(f"{path}: cannot read line {line_number}: {line.strip()!r}") from None
    data = np.array(rows, dtype=float).reshape(-1, 3)
    if len(data) < 3:
        raise CrossError(f"{path}: {len(data)} samples")
    if not np.isfinite(data).all():
        raise CrossError(f"{path}: a sample is not finite")
    if not (np.diff(data[:, 0]) > 0).all():
        raise CrossError(f"{path}: time does not rise")
    return data[:, 0], data[:, 1], data[:, 2]


def crossings(times, values, level):
    """(time, +1 rising or -1 falling) of every pass through level, interpolated linearly."""
    above = np.asarray(values) - level
    found = []
    for direction, where in ((1, (above[:-1] < 0) & (above[1:] >= 0)),
                             (-1, (above[:-1] >= 0) & (above[1:] < 0))):
        for i in np.flatnonzero(where):
            share = -above[i] / (above[i + 1] - above[i])
            found.append((times[i] + share * (times[i + 1] - times[i]), direction))
    return sorted(found)


def delays(times, source, output, vdd, positive, slew):
    """Rise and fall delays in ns at 50% of vdd, and a check that the output settled."""
    half = DELAY_SHARE * vdd
    edges = {}
    for name, values in (("input", source), ("output", output)):
        found = crossings(times, values, half)
        if sorted(d for _, d in found) != [-1, 1]:
            raise CrossError(f"{BUFFER}: the {name} crosses {half:g} V {len(found)} times, "
                             f"not once each way")
        edges[name] = {d: t for t, d in found}
    _, _, fall_start, stop = edge_times(slew)
    for at, high in ((fall_start * 1e-9, positive), (stop * 1e-9, not positive)):
        level = np.interp(at, times, output)
        if abs(level - (vdd if high else 0.0)) > SETTLED_SHARE * vdd:
            raise CrossError(f"{BUFFER}: the output is at {level:.3g} V at {at * 1e9:.3g} ns, "
                             f"not settled")
    into = edges["input"]
    rise = edges["output"][1] - (into[1] if positive else into[-1])
    fall = edges["output"][-1] - (into[-1] if positive else into[1])
    return rise * 1e9, fall * 1e9


def delay(build, liberty, pdk_root, command):
    try:
        cell = liberty.one("cell", BUFFER)
        vdd = number(liberty, "nom_voltage", "library")
        temp = number(liberty, "nom_temperature", "library")
        pin = only_input(cell)
        output = output_pin(cell)
        timing = arc(output, "timing", pin)
        sense = timing.attributes.get("timing_sense")
        if sense not in ("positive_unate", "negative_unate"):
            raise LibertyError(f"timing_sense {sense!r} is not a unate sense")
        label = f"{BUFFER} timing"
        rise, slew, load = table_value(timing, "cell_rise", TARGET_SLEW_NS, TARGET_LOAD_PF, label)
        fall, _, _ = table_value(timing, "cell_fall", TARGET_SLEW_NS, TARGET_LOAD_PF, label)
    except LibertyError as error:
        raise CrossError(f"{BUFFER} in the Liberty: {error}") from None

    # refuse a point where a swapped edge would pass
    if abs(rise - fall) <= 2 * DELAY_BOUND_NS:
        raise CrossError(f"{BUFFER}: cell_rise {rise:.6f} and cell_fall {fall:.6f} ns differ by "
                         f"no more than twice the {DELAY_BOUND_NS * 1e3:g} ps bound at {slew:g} ns, "
                         f"{load:g} pF, so a swapped edge would pass")

    netlist = (Path(build) / "extracted" / f"{BUFFER}.spice").resolve()
    ports, _, _ = read_netlist(netlist, BUFFER)
    folder = Path(build) / "crosscheck"
    print(f"  {BUFFER}: ngspice at {slew:g} ns and {load:g} pF in {folder}", flush=True)
    deck = delay_deck(netlist, ports, pin, output.name(), slew, load, vdd, temp, pdk_root)
    times, source, out = run_ngspice(folder, deck, command)
    simulated_rise, simulated_fall = delays(times, source, out, vdd, sense == "positive_unate", slew)
    point = f"{slew:g} ns, {load:g} pF (ns)"
    return [compare(f"clkbuf_8 cell_rise, {point}", rise, simulated_rise, tolerance=DELAY_BOUND_NS),
            compare(f"clkbuf_8 cell_fall, {point}", fall, simulated_fall, tolerance=DELAY_BOUND_NS)]


# driver

def table(rows, failures):
    header = ("figure", "characterised", "independent", "ratio or difference", "bound", "result")
    body = [(row.figure,) + row.cells() + ("pass" if row.passed else "FAIL",) for row in rows]
    body += [(figure, "-", "-", "-", "-", "FAIL") for figure, _ in failures]
    widths = [max(len(line[k]) for line in [header] + body) for k in range(len(header))]
    for line in [header] + body:
        print("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip())
    for figure, reason in failures:
        print(f"FAIL  {figure}: {reason}")


def attempt(reader, *arguments):
    """The reader's value, or the CrossError that it raised."""
    try:
        return reader(*arguments)
    except CrossError as error:
        return error


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default="build")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT"))
    parser.add_argument("--ngspice", default="ngspice", help="command that runs ngspice")
    args = parser.parse_args(argv)

    start = time.monotonic()
    rows, failures = [], []
    print(f"cross-checking the characterisation in {args.build} at {CORNER}", flush=True)
    kit = attempt(Kit, args.pdk_root, PROCESS)
    liberty = attempt(read_liberty, args.build)

    # run each figure on whatever inputs could be read
    figures = [
        ("inv_1 input capacitance", lambda: input_capacitance(args.build, kit, liberty)),
        ("inv_1 internal energy", lambda: internal_energy(args.build, kit, liberty)),
        ("clkbuf_8 delay", lambda: delay(args.build, liberty, args.pdk_root, args.ngspice)),
    ]
    for figure, measure in figures:
        print(figure, flush=True)
        unread = [value for value in (kit, liberty) if isinstance(value, CrossError)]
        try:
            if unread:
                raise unread[0]
            rows += measure()
        except CrossError as error:
            failures.append((figure, str(error)))

    table(rows, failures)
    failed = sum(not row.passed for row in rows) + len(failures)
    total = len(rows) + len(failures)
    seconds = time.monotonic() - start
    if failed:
        print(f"{failed} of {total} comparisons failed in {seconds:.1f} s")
        return 1
    print(f"all {total} comparisons passed in {seconds:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
