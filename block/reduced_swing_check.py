#!/usr/bin/env python3
"""Reduced-swing check of a routed netlist: the output net of every rcdrv may
reach only CLK pins of rcsff, sapuf and rndbit cells."""
import re
import sys
from pathlib import Path

DRIVER = re.compile(r"rcdrv_")
SINKS = re.compile(r"(rcsff|sapuf|rndbit)_")
DRIVER_PIN = "X"
SINK_PIN = "CLK"

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
NET = re.compile(rf"({IDENTIFIER})\s*(\[\s*\d+\s*(?::\s*\d+\s*)?\])?")
DECLARATION = re.compile(r"(input|output|inout|wire|supply0|supply1)\b(.*)", re.S)
INSTANCE = re.compile(rf"({IDENTIFIER})\s+(?:#\s*\(.*?\)\s*)?({IDENTIFIER})\s*\((.*)\)", re.S)
CONNECTION = re.compile(rf"\.({IDENTIFIER})\s*\(")
CONSTANT = re.compile(r"\d*'[bBhHdDoO][0-9a-fA-FxXzZ_]+|\d+")


class Unreadable(Exception):
    pass


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def unescape(name):
    return name[1:] if name.startswith("\\") else name


def split_top(text, separator=","):
    parts, depth, current = [], 0, ""
    for char in text:
        if char in "({[":
            depth += 1
        elif char in ")}]":
            depth -= 1
            if depth < 0:
                raise Unreadable(f"unbalanced brackets in '{text.strip()}'")
        if char == separator and depth == 0:
            parts.append(current)
            current = ""
        else:
            current += char
    if depth != 0:
        raise Unreadable(f"unbalanced brackets in '{text.strip()}'")
    parts.append(current)
    return parts


def net_names(expression):
    """Nets that a connection or assign side refers to, one name per bit or bus."""
    expression = expression.strip()
    if not expression:
        return []
    if expression.startswith("{") and expression.endswith("}"):
        names = []
        for part in split_top(expression[1:-1]):
            names += net_names(part)
        return names
    if CONSTANT.fullmatch(expression):
        return []
    match = NET.fullmatch(expression)
    if not match:
        raise Unreadable(f"cannot read the net expression '{expression}'")
    name = unescape(match.group(1))
    index = match.group(2)
    return [name + re.sub(r"\s", "", index) if index else name]


def connections(body, instance):
    pins = []
    for part in split_top(body):
        part = part.strip()
        if not part:
            continue
        match = CONNECTION.match(part)
        if not match or not part.endswith(")"):
            raise Unreadable(f"instance {instance}: positional or garbled connection '{part}'")
        pin = unescape(match.group(1))
        pins.append((pin, net_names(part[match.end():-1])))
    return pins


def read_netlist(text):
    """Ports, assigns and instances of the one module in a flat netlist."""
    text = strip_comments(text)
    modules = re.findall(r"\bmodule\b(.*?)\bendmodule\b", text, flags=re.S)
    if len(modules) != 1:
        raise Unreadable(f"expected one complete module, found {len(modules)}")
    if re.sub(r"\bmodule\b.*?\bendmodule\b", "", text, flags=re.S).strip():
        raise Unreadable("text outside the module")

    statements = [s.strip() for s in modules[0].split(";")]
    if statements[-1]:
        raise Unreadable(f"unterminated statement '{statements[-1][:60]}'")
    header = statements[0]
    if not re.fullmatch(rf"{IDENTIFIER}\s*(\(.*\))?", header, flags=re.S):
        raise Unreadable(f"cannot read the module header '{header[:60]}'")

    ports, assigns, instances = set(), [], []
    for statement in statements[1:-1]:
        if not statement:
            continue
        declaration = DECLARATION.fullmatch(statement)
        if declaration:
            kind, rest = declaration.groups()
            rest = re.sub(r"^\s*\[\s*\d+\s*:\s*\d+\s*\]", "", rest)
            for name in split_top(rest):
                name = name.strip()
                if not re.fullmatch(IDENTIFIER, name):
                    raise Unreadable(f"cannot read the declaration '{statement}'")
                if kind in ("input", "output", "inout"):
                    ports.add(unescape(name))
            continue
        if statement.startswith("assign"):
            sides = split_top(statement[len("assign"):], "=")
            if len(sides) != 2:
                raise Unreadable(f"cannot read '{statement}'")
            assigns.append((net_names(sides[0]), net_names(sides[1])))
            continue
        instance = INSTANCE.fullmatch(statement)
        if not instance:
            raise Unreadable(f"cannot read '{statement[:80]}'")
        master, name, body = instance.groups()
        instances.append((unescape(master), unescape(name), connections(body, name)))
    return ports, assigns, instances


def base(net):
    return net.split("[")[0]


def check(text):
    """Return the faults found; raise Unreadable when the netlist can't be judged."""
    ports, assigns, instances = read_netlist(text)

    swing = {}
    for master, name, pins in instances:
        if DRIVER.match(master):
            driven = [nets for pin, nets in pins if pin == DRIVER_PIN]
            if len(driven) != 1 or len(driven[0]) != 1:
                raise Unreadable(f"{name} ({master}) has no single net on {DRIVER_PIN}")
            net = driven[0][0]
            if net in swing:
                raise Unreadable(f"{net} is driven by both {swing[net]} and {name}")
            swing[net] = name
    if not swing:
        raise Unreadable("no rcdrv instance in the netlist")

    faults = []
    loads = {net: 0 for net in swing}
    for master, name, pins in instances:
        for pin, nets in pins:
            for net in nets:
                if net not in swing:
                    continue
                if DRIVER.match(master) and pin == DRIVER_PIN and swing[net] == name:
                    continue
                if SINKS.match(master) and pin == SINK_PIN:
                    loads[net] += 1
                    continue
                kind = "kit cell" if master.startswith("sky130_") else "cell"
                faults.append(f"{net}: {kind} {name} ({master}) pin {pin} on the reduced-swing net of {swing[net]}")

    for net in swing:
        if net in ports or base(net) in ports:
            faults.append(f"{net}: the reduced-swing net of {swing[net]} is a port")
    for left, right in assigns:
        for net in left + right:
            if net in swing:
                faults.append(f"{net}: the reduced-swing net of {swing[net]} is in an assign")
    return faults, loads


def main(argv):
    if len(argv) != 2:
        print("usage: reduced_swing_check.py NETLIST", file=sys.stderr)
        return 2
    path = Path(argv[1])
    try:
        faults, loads = check(path.read_text())
    except (OSError, UnicodeDecodeError, Unreadable) as error:
        print(f"FAIL {path}: {error}")
        return 1

    for net, count in sorted(loads.items()):
        print(f"{net}: {count} CLK pins")
    for fault in faults:
        print(f"FAIL {fault}")
    if faults:
        return 1
    print(f"PASS {path}: every reduced-swing net reaches only rcsff, sapuf and rndbit CLK pins")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
