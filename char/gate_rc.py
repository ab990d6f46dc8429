#!/usr/bin/env python3
"""Gate net resistance of an extracted cell"""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

import netcheck


class NetlistError(Exception):
    """A netlist that cannot be read for this net."""


def read(path, cell):
    """The cell's netlist as netcheck reads it, and the nodes of each net."""
    try:
        ports, elements, wiring, faults = netcheck.read_netlist(Path(path), cell)
    except netcheck.Unreadable as error:
        raise NetlistError(str(error)) from None
    if faults:
        raise NetlistError(faults[0])
    return elements, wiring, netcheck.net_namer(ports, elements, wiring)


def merge(path, cell, net):
    """The netlist with the net's resistors taken out and its pieces joined into one node."""
    _, wiring, net_of = read(path, cell)
    dropped = {wire.name for wire in wiring
               if wire.resistor and all(net_of(end) == net for end in wire.ends)}
    if not dropped:
        raise NetlistError(f"the netlist has no resistor of net {net}")
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0] in dropped:
            continue
        if words and words[0][0] in "XxCcRr":
            words = [words[0]] + [net if net_of(word) == net else word for word in words[1:]]
            if words[0][0] in "Cc" and words[1] == words[2] == net:
                continue
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n", len(dropped)


def read_net(path, cell, net):
    """Resistors, wiring capacitance at each node and the gate nodes of the net. A capacitor
    between two pieces of the net is left out, as both its ends move together."""
    elements, wiring, net_of = read(path, cell)
    gates = [(device.name, device.gate) for device in elements
             if isinstance(device, netcheck.Mos) and net_of(device.gate) == net]
    resistors, capacitance = [], {}
    for wire in wiring:
        ends = [end for end in wire.ends if net_of(end) == net]
        if not ends:
            continue
        if wire.value is None or wire.value <= 0:
            raise NetlistError(f"{wire.name} of net {net} has no positive value")
        if wire.resistor and len(ends) == 1:
            raise NetlistError(f"{wire.name} joins net {net} to another")
        if wire.resistor:
            resistors.append((*wire.ends, wire.value))
        elif len(ends) == 1:
            capacitance[ends[0]] = capacitance.get(ends[0], 0.0) + wire.value
    if not gates:
        raise NetlistError(f"no device gate is on net {net}")
    if not resistors:
        raise NetlistError(f"the netlist has no resistor of net {net}")
    return resistors, capacitance, gates


def elmore(path, cell, net, pin_cap_ff):
    """Elmore delay in ps from the port to each device gate, with the pin capacitance less
    the wiring's shared equally among the gates."""
    resistors, wiring, gates = read_net(path, cell, net)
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
    joined.add_argument("--cell", help="the subcircuit (default: the netlist's file name)")
    estimate = commands.add_parser("elmore", help="Elmore delay from the port to each gate")
    estimate.add_argument("netlist")
    estimate.add_argument("net")
    estimate.add_argument("--cell", help="the subcircuit (default: the netlist's file name)")
    source = estimate.add_mutually_exclusive_group(required=True)
    source.add_argument("--pin-cap-ff", type=float)
    source.add_argument("--pin-cap-from", help="a characterisation result.json, whose larger "
                        "of the rise and fall capacitance is taken")
    args = parser.parse_args(argv)

    try:
        cell = args.cell or Path(args.netlist).stem
        if args.command == "merge":
            merged, dropped = merge(args.netlist, cell, args.net)
            Path(args.out).parent.mkdir(parents=True, exist_ok=True)
            Path(args.out).write_text(merged)
            print(f"wrote {args.out} without the {dropped} resistors of net {args.net}")
            return 0
        pin_cap_ff = args.pin_cap_ff
        if args.pin_cap_from:
            pin_cap_ff = pin_capacitance(args.pin_cap_from)
        delays, wiring_ff = elmore(args.netlist, cell, args.net, pin_cap_ff)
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
