#!/usr/bin/env python3
"""Structural check of one subcircuit of a CDL or SPICE netlist.

We count the kit transistors of the subcircuit, the gates on a net and the
model of each device, find which nfet of a series stack sits next to a net,
and compare them with the expected values given on the command line. Every
line of the file must parse, so a garbled or truncated netlist fails instead
of giving a short count.
"""

import argparse
import re
import sys

TRANSISTOR_MODEL = re.compile(r"^(sky130_fd_pr__)?(special_)?[np]fet_", re.IGNORECASE)
NFET_MODEL = re.compile(r"^(sky130_fd_pr__)?(special_)?nfet_", re.IGNORECASE)
PARAMETER = re.compile(r"^([a-z_][a-z0-9_]*)=(\S+)$", re.IGNORECASE)
DOT_CARDS = {
    ".subckt", ".ends", ".end", ".global", ".param", ".include", ".lib",
    ".endl", ".option", ".options", ".model", ".temp",
}
TWO_TERMINAL = "rcdlvi"


class NetlistError(Exception):
    pass


class Device:
    def __init__(self, display_name, nodes, model, parameters, line_number):
        self.display_name = display_name
        self.name = display_name.lower()
        self.nodes = nodes
        self.model = model
        self.parameters = parameters
        self.line_number = line_number

    @property
    def is_transistor(self):
        return self.name[0] in "xm" and TRANSISTOR_MODEL.match(self.model) is not None

    @property
    def is_nfet(self):
        return self.is_transistor and NFET_MODEL.match(self.model) is not None

    @property
    def gate(self):
        return self.nodes[1]

    @property
    def ends(self):
        return self.nodes[0], self.nodes[2]


class Subcircuit(list):
    """The devices of one subcircuit, with its port list."""

    def __init__(self, ports):
        super().__init__()
        self.ports = ports


def logical_lines(text):
    """Join + continuations, drop comments, keep the number of the first line."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = re.split(r"\s[$;]|^[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with no line before it")
            lines[-1][1] += " " + line[1:].strip()
        else:
            lines.append([number, line])
    return lines


def split_card(number, line):
    # "w = 0.42" is written "w=0.42" before the tokens are split
    tokens = re.sub(r"\s*=\s*", "=", line).split()
    positional = []
    parameters = {}
    for token in tokens[1:]:
        if "=" in token:
            match = PARAMETER.match(token)
            if not match:
                raise NetlistError(f"line {number}: cannot parse parameter '{token}'")
            parameters[match.group(1).lower()] = match.group(2)
        elif parameters:
            raise NetlistError(f"line {number}: '{token}' follows the parameters")
        else:
            positional.append(token)
    return tokens[0], positional, parameters


def parse_device(number, line):
    name, positional, parameters = split_card(number, line)
    kind = name[0].lower()
    if kind == "m":
        if len(positional) != 5:
            raise NetlistError(f"line {number}: MOSFET {name} needs drain, gate, source, body and model")
    elif kind == "x":
        if len(positional) < 2:
            raise NetlistError(f"line {number}: subcircuit call {name} needs nodes and a model")
    elif kind in TWO_TERMINAL:
        if len(positional) < 3:
            raise NetlistError(f"line {number}: {name} needs two nodes and a value or model")
    else:
        raise NetlistError(f"line {number}: cannot parse '{line}'")
    device = Device(name, positional[:-1], positional[-1], parameters, number)
    if device.is_transistor and len(device.nodes) != 4:
        raise NetlistError(f"line {number}: transistor {name} has {len(device.nodes)} terminals, not 4")
    return device


def parse(text):
    """Return {subckt name: Subcircuit} for every subcircuit in the text."""
    subckts = {}
    current = None
    for number, line in logical_lines(text):
        if line.startswith("."):
            tokens = line.split()
            card = tokens[0].lower()
            if card not in DOT_CARDS:
                raise NetlistError(f"line {number}: unknown card '{tokens[0]}'")
            if card == ".subckt":
                if current is not None:
                    raise NetlistError(f"line {number}: .subckt inside subcircuit {current}")
                if len(tokens) < 2:
                    raise NetlistError(f"line {number}: .subckt without a name")
                current = tokens[1].lower()
                if current in subckts:
                    raise NetlistError(f"line {number}: subcircuit {tokens[1]} is defined twice")
                subckts[current] = Subcircuit(tokens[2:])
            elif card == ".ends":
                if current is None:
                    raise NetlistError(f"line {number}: .ends outside a subcircuit")
                current = None
            continue
        device = parse_device(number, line)
        if current is not None:
            subckts[current].append(device)
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return subckts


def load(path, subckt):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"cannot read {path}: {error}")
    subckts = parse(text)
    key = subckt.lower()
    if key not in subckts:
        known = ", ".join(sorted(subckts)) or "none"
        raise NetlistError(f"{path} has no subcircuit {subckt} (found: {known})")
    devices = subckts[key]
    seen = set()
    for device in devices:
        if device.name in seen:
            raise NetlistError(f"line {device.line_number}: device {device.display_name} appears twice")
        seen.add(device.name)
        if device.name[0] == "x" and device.model.lower() in subckts:
            raise NetlistError(
                f"line {device.line_number}: {device.display_name} calls subcircuit "
                f"{device.model}, and hierarchical netlists are not counted")
    return devices


def transistors(devices):
    return [device for device in devices if device.is_transistor]


def gates_on(devices, net):
    return [device for device in transistors(devices) if device.gate.lower() == net.lower()]


def series_nodes(devices):
    """Nets that join exactly two nfet ends and nothing else: the inner nodes of a stack.

    Capacitors are left out, so that the wiring capacitance of an extracted
    netlist does not split its stacks.
    """
    ends = {}
    others = {port.lower() for port in getattr(devices, "ports", [])}
    for device in devices:
        nodes = [node.lower() for node in device.nodes]
        if device.name[0] == "c":
            continue
        if device.is_nfet:
            for node in (nodes[0], nodes[2]):
                ends.setdefault(node, []).append(device)
            others.update((nodes[1], nodes[3]))
        else:
            others.update(nodes)
    return {node: members for node, members in ends.items() if len(members) == 2 and node not in others}


def far_end(device, node):
    drain, source = device.ends
    return source if drain.lower() == node.lower() else drain


def stack_of(device, inner):
    """The series stack through device, in order, and the nets at its two outer ends."""
    sides = []
    for start in device.ends:
        node, current, chain = start, device, []
        while node.lower() in inner:
            following = [other for other in inner[node.lower()] if other is not current]
            if len(following) != 1 or following[0] is device or following[0] in chain:
                break
            current = following[0]
            chain.append(current)
            node = far_end(current, node)
        sides.append((chain, node))
    (first, first_end), (second, second_end) = sides
    return first[::-1] + [device] + second, [first_end, second_end]


def stack_misplaced(devices, net, neighbour):
    """Nfets gated by net in a series stack that ends on neighbour, but not next to it.

    Returns None when no such stack holds an nfet gated by net, so that a
    misspelt net fails instead of passing with nothing judged.
    """
    inner = series_nodes(devices)
    judged = []
    misplaced = []
    for device in gates_on(devices, net):
        if not device.is_nfet:
            continue
        stack, outer = stack_of(device, inner)
        if len(stack) < 2 or neighbour.lower() not in (end.lower() for end in outer):
            continue
        judged.append(device)
        if neighbour.lower() not in (end.lower() for end in device.ends):
            misplaced.append((device, stack, outer))
    return misplaced if judged else None


def pair(text, option):
    name, separator, value = text.partition("=")
    if not separator or not name or not value:
        raise argparse.ArgumentTypeError(f"{option} takes NAME=VALUE, not '{text}'")
    return name, value


def count_pair(text):
    net, count = pair(text, "--clocked")
    if not count.isdigit():
        raise argparse.ArgumentTypeError(f"--clocked count '{count}' is not a whole number")
    return net, int(count)


def model_pair(text):
    return pair(text, "--model")


def neighbour_pair(text):
    return pair(text, "--next-to")


def main(argv):
    parser = argparse.ArgumentParser(description="Structural check of a CDL subcircuit.")
    parser.add_argument("netlist")
    parser.add_argument("subckt")
    parser.add_argument("--transistors", type=int, metavar="N",
                        help="expected number of kit transistors")
    parser.add_argument("--clocked", type=count_pair, action="append", default=[],
                        metavar="NET=N", help="expected number of transistor gates on NET")
    parser.add_argument("--model", type=model_pair, action="append", default=[],
                        metavar="DEVICE=MODEL", help="expected model of DEVICE")
    parser.add_argument("--next-to", type=neighbour_pair, action="append", default=[],
                        metavar="GATE=NET",
                        help="in every series stack of nfets that ends on NET, the nfet gated "
                             "by GATE has NET on its drain or source")
    parser.add_argument("--gates", action="append", default=[], metavar="NET",
                        help="list the transistors whose gate is on NET")
    parser.add_argument("--devices", action="store_true",
                        help="list every device with its model and gate")
    args = parser.parse_args(argv)

    try:
        devices = load(args.netlist, args.subckt)
    except NetlistError as error:
        print(f"cdlcheck: {error}", file=sys.stderr)
        return 2

    if args.devices:
        print(f"{'device':<10} {'model':<32} {'gate':<10} parameters")
        for device in devices:
            gate = device.gate if device.is_transistor else "-"
            parameters = " ".join(f"{key}={value}" for key, value in device.parameters.items())
            print(f"{device.display_name:<10} {device.model:<32} {gate:<10} {parameters}")

    for net in args.gates:
        names = " ".join(device.display_name for device in gates_on(devices, net))
        print(f"gates on {net}: {names or 'none'}")

    mismatches = []
    found = len(transistors(devices))
    if args.transistors is not None and found != args.transistors:
        mismatches.append(f"{found} transistors, expected {args.transistors}")

    for net, expected in args.clocked:
        gated = gates_on(devices, net)
        if len(gated) != expected:
            names = " ".join(device.display_name for device in gated)
            mismatches.append(f"{len(gated)} gates on {net} ({names}), expected {expected}")

    by_name = {device.name: device for device in devices}
    for name, expected in args.model:
        device = by_name.get(name.lower())
        if device is None:
            mismatches.append(f"no device {name}")
        elif device.model.lower() != expected.lower():
            mismatches.append(f"{name} is {device.model}, expected {expected}")

    for net, neighbour in args.next_to:
        misplaced = stack_misplaced(devices, net, neighbour)
        if misplaced is None:
            mismatches.append(f"no series stack of nfets from {neighbour} holds an nfet gated by {net}")
            continue
        for device, stack, outer in misplaced:
            chain = "-".join(member.display_name for member in stack)
            drain, source = device.ends
            mismatches.append(f"{device.display_name} (gate {net}) lies between {drain} and {source} "
                              f"in stack {chain} ({outer[0]} to {outer[1]}), not next to {neighbour}")

    for mismatch in mismatches:
        print(f"cdlcheck: {args.subckt}: {mismatch}", file=sys.stderr)
    if mismatches:
        return 1
    checks = (args.transistors is not None) + len(args.clocked) + len(args.model) + len(args.next_to)
    print(f"cdlcheck: {args.subckt}: {found} transistors, checks met: {checks}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
