#!/usr/bin/env python3
"""Gate net resistance of an extracted cell"""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from spice import number


class NetlistError(Exception):
    """A netlist that cannot be read for this net."""


def on_net(node, net):
    return node == net or node.startswith(net + "__")


def nodes_of(words):
    """Positions of the node words of an X line: those before the model and its parameters."""
    end = len(words)
    while end > 1 and "=" in words[end - 1]:
        end -= 1
    return range(1, end - 1)


def merge(text, net):
    """The netlist with the net's resistors taken out and its pieces joined into one node."""
    lines, dropped = [], 0
    for number_, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words and words[0][0] in "XxCcRr" and len(words) < 4:
            raise NetlistError(f"line {number_} is garbled: {line.strip()!r}")
        if words and words[0][0] in "Rr" and on_net(words[1], net) and on_net(words[2], net):
            dropped += 1
            continue
        if words and words[0][0] in "XxCcRr":
            positions = nodes_of(words) if words[0][0] in "Xx" else range(1, 3)
            for position in positions:
                if on_net(words[position], net):
                    words[position] = net
            if words[0][0] in "Cc" and words[1] == words[2]:
                continue
            line = " ".join(words)
        lines.append(line)
    if dropped == 0:
        raise NetlistError(f"the netlist has no resistor of net {net}")
    return "\n".join(lines) + "\n", dropped


def read_net(text, net):
    """Resistors, wiring capacitance at each node and the gate nodes of the net. A capacitor
    between two pieces of the net is left out, as both its ends move together."""
    resistors, wiring, gates = [], {}, []
    for number_, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "XxRrCc":
            continue
        kind = words[0][0].upper()
        if kind == "X":
            positions = list(nodes_of(words))
            if len(positions) == 4 and on_net(words[positions[1]], net):
                gates.append((words[0], words[positions[1]]))
            continue
        if len(words) < 4:
            raise NetlistError(f"line {number_} is garbled: {line.strip()!r}")
        value = number(words[3])
        if value is None or value <= 0:
            raise NetlistError(f"line {number_} has no positive value: {line.strip()!r}")
        ends = [node for node in words[1:3] if on_net(node, net)]
        if kind == "R" and len(ends) == 2:
            resistors.append((words[1], words[2], value))
        elif kind == "R" and ends:
            raise NetlistError(f"line {number_} joins net {net} to another: {line.strip()!r}")
        elif kind == "C" and len(ends) == 1:
            wiring[ends[0]] = wiring.get(ends[0], 0.0) + value
    if not gates:
        raise NetlistError(f"no device gate is on net {net}")
    if not resistors:
        raise NetlistError(f"the netlist has no resistor of net {net}")
    return resistors, wiring, gates


def elmore(text, net, pin_cap_ff):
    """Elmore delay in ps from the port to each device gate, with the pin capacitance less
    the wiring's shared equally among the gates."""
    resistors, wiring, gates = read_net(text, net)
    wiring_ff = sum(wiring.values()) * 1e15
    if pin_cap_ff <= wiring_ff:
        raise NetlistError(f"pin capacitance {pin_cap_ff:g} fF is not above the wiring's "
                           f"{wiring_ff:.3f} fF")
    share = (pin_cap_ff - wiring_ff) * 1e-15 / len(gates)

    # conductance matrix with the port as the driven node
    nodes = sorted({node for r in resistors for node in r[:2]} | set(wiring) |
                   {node for _, node in gates})
    if net not in nodes:
        raise NetlistError(f"port {net} is not on the net's resistors")
    inner = [node for node in nodes if node != net]
    index = {node: i for i, node in enumerate(inner)}
    conductance = np.zeros((len(inner), len(inner)))
    for first, second, ohms in resistors:
        for a, b in ((first, second), (second, first)):
            if a in index:
                conductance[index[a], index[a]] += 1.0 / ohms
                if b in index:
                    conductance[index[a], index[b]] -= 1.0 / ohms
    charge = np.zeros(len(inner))
    for node, farads in wiring.items():
        if node in index:
            charge[index[node]] += farads
    for _, node in gates:
        if node in index:
            charge[index[node]] += share
    try:
        delays = np.linalg.solve(conductance, charge) * 1e12
    except np.linalg.LinAlgError:
        raise NetlistError(f"net {net} is not one connected piece") from None
    if not np.all(np.isfinite(delays)):
        raise NetlistError(f"net {net} is not one connected piece")
    return {device: (float(delays[index[node]]) if node in index else 0.0)
            for device, node in gates}, wiring_ff


def pin_capacitance(path):
    """The larger of the rise and fall capacitance of a characterisation result, in fF."""
    try:
        result = json.loads(Path(path).read_text())
        value = max(float(result["rise_capacitance_pf"]), float(result["fall_capacitance_pf"]))
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise NetlistError(f"no pin capacitance in {path}: {error!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise NetlistError(f"no pin capacitance in {path}: {value!r}")
    return value * 1e3


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    joined = commands.add_parser("merge", help="write the netlist without the net's resistance")
    joined.add_argument("netlist")
    joined.add_argument("net")
    joined.add_argument("--out", required=True)
    estimate = commands.add_parser("elmore", help="Elmore delay from the port to each gate")
    estimate.add_argument("netlist")
    estimate.add_argument("net")
    source = estimate.add_mutually_exclusive_group(required=True)
    source.add_argument("--pin-cap-ff", type=float)
    source.add_argument("--pin-cap-from", help="a characterisation result.json, whose larger "
                        "of the rise and fall capacitance is taken")
    args = parser.parse_args(argv)

    try:
        text = Path(args.netlist).read_text()
        if args.command == "merge":
            merged, dropped = merge(text, args.net)
            Path(args.out).parent.mkdir(parents=True, exist_ok=True)
            Path(args.out).write_text(merged)
            print(f"wrote {args.out} without the {dropped} resistors of net {args.net}")
            return 0
        pin_cap_ff = args.pin_cap_ff
        if args.pin_cap_from:
            pin_cap_ff = pin_capacitance(args.pin_cap_from)
        delays, wiring_ff = elmore(text, args.net, pin_cap_ff)
    except (OSError, NetlistError) as error:
        print(f"FAIL  {error}")
        return 1
    print(f"net {args.net}: {len(delays)} gates, wiring {wiring_ff:.3f} fF, "
          f"pin {pin_cap_ff:.3f} fF")
    for device, delay in sorted(delays.items()):
        print(f"  {device} {delay:.3f} ps")
    values = list(delays.values())
    print(f"mean {sum(values) / len(values):.3f} ps, largest {max(values):.3f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
