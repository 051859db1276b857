#!/usr/bin/env python3
"""Mirror check of an extracted cell: do the two nets of each pair see the same devices and wiring?

Every transistor must have a mirror image, the device we get by swapping the
nets of each pair in its terminals. For each pair we then compare the
diffusion area and perimeter on the two nets, the gate area on them and their
wiring capacitance to every other net. Geometry must agree within
--tolerance-pct, while capacitance is only judged when --max-cap-diff-pct is
given.
"""

import argparse
import decimal
import re
import sys
from collections import defaultdict
from decimal import Decimal
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cdlcheck import NetlistError, load  # noqa: E402

NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
SCALE = {
    "": "1", "t": "1e12", "g": "1e9", "meg": "1e6", "k": "1e3", "m": "1e-3",
    "u": "1e-6", "n": "1e-9", "p": "1e-12", "f": "1e-15", "a": "1e-18",
}
GROUND = {"0", "gnd"}
GEOMETRY = ("w", "l", "ad", "as", "pd", "ps")
ATTOFARAD = Decimal("1e18")


def number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    return Decimal(match.group(1)) * Decimal(SCALE[(match.group(2) or "").lower()])


class Transistor:
    def __init__(self, device):
        where = f"line {device.line_number}: {device.display_name}"
        missing = [key for key in GEOMETRY if key not in device.parameters]
        if missing:
            raise NetlistError(f"{where} has no {', '.join(missing)}")
        self.name = device.display_name
        self.model = device.model
        self.drain, self.gate, self.source, self.body = device.nodes
        self.size = {key: number(device.parameters[key], where) for key in GEOMETRY}
        multiplier = device.parameters.get("m", device.parameters.get("mult", "1"))
        self.multiplier = number(multiplier, where)
        if self.multiplier <= 0 or self.multiplier != self.multiplier.to_integral_value():
            raise NetlistError(f"{where}: multiplier '{multiplier}' is not a whole number of devices")

    def key(self, swap):
        """Model, size and nets, with the nets of each pair swapped when swap holds them."""
        def net(name):
            return swap.get(name.lower(), name.lower())
        ends = tuple(sorted((net(self.drain), net(self.source))))
        return (self.model.lower(), net(self.gate), ends, net(self.body),
                self.size["w"], self.size["l"], self.multiplier)


def describe(key, spelling):
    model, gate, ends, body, width, length, multiplier = key
    gate, body, first, second = (spelling.get(net, net) for net in (gate, body, *ends))
    text = f"{model} gate {gate}, ends {first} and {second}, body {body}, w={width} l={length}"
    return text + (f" m={multiplier}" if multiplier != 1 else "")


def read(path, subckt):
    devices = load(path, subckt)
    transistors = []
    capacitors = []
    for device in devices:
        where = f"line {device.line_number}: {device.display_name}"
        if device.is_transistor:
            transistors.append(Transistor(device))
        elif device.name[0] == "c" and len(device.nodes) == 2:
            capacitors.append((device.nodes[0], device.nodes[1], number(device.model, where)))
        else:
            # resistance extraction splits every net into pieces, which this check cannot pair
            raise NetlistError(f"{where} is neither a kit transistor nor a capacitor")
    if not transistors:
        raise NetlistError(f"{path}: subcircuit {subckt} has no kit transistors")
    return transistors, capacitors


def match_mirrors(transistors, swap):
    """Pair every transistor with its mirror image: pairs, devices that are their own image, and the rest."""
    groups = defaultdict(list)
    for transistor in transistors:
        groups[transistor.key({})].append(transistor)
    pairs, centred, unpaired = [], [], []
    paired_keys = set()
    for key, members in groups.items():
        image = members[0].key(swap)
        if image == key:
            centred.extend(members)
            continue
        others = groups.get(image, [])
        if image not in paired_keys:
            pairs.extend(zip(members, others))
        paired_keys.add(key)
        unpaired.extend((member, image) for member in members[len(others):])
    return pairs, centred, unpaired


def geometry(transistors):
    """Diffusion area, diffusion perimeter and gate area on each net."""
    figures = defaultdict(lambda: {"diffusion-area": Decimal(0), "diffusion-perimeter": Decimal(0),
                                   "gate-area": Decimal(0)})
    for transistor in transistors:
        size, count = transistor.size, transistor.multiplier
        for net, area, perimeter in ((transistor.drain, "ad", "pd"), (transistor.source, "as", "ps")):
            figures[net.lower()]["diffusion-area"] += size[area] * count
            figures[net.lower()]["diffusion-perimeter"] += size[perimeter] * count
        figures[transistor.gate.lower()]["gate-area"] += size["w"] * size["l"] * count
    return figures


def coupling(capacitors):
    """Wiring capacitance in aF between every two nets, both ways round, with ground as 'ground'."""
    table = defaultdict(lambda: defaultdict(Decimal))
    for first, second, farads in capacitors:
        ends = ["ground" if net.lower() in GROUND else net.lower() for net in (first, second)]
        if ends[0] != ends[1]:
            table[ends[0]][ends[1]] += farads * ATTOFARAD
            table[ends[1]][ends[0]] += farads * ATTOFARAD
    return table


def net_pair(text):
    first, separator, second = text.partition(":")
    if not separator or not first or not second or ":" in second:
        raise argparse.ArgumentTypeError(f"a net pair is written NET:NET, not '{text}'")
    if first.lower() == second.lower():
        raise argparse.ArgumentTypeError(f"'{text}' pairs a net with itself")
    return first, second


def percentage(text):
    try:
        value = Decimal(text)
    except decimal.InvalidOperation:
        raise argparse.ArgumentTypeError(f"'{text}' is not a percentage")
    if not value.is_finite() or value < 0:
        raise argparse.ArgumentTypeError(f"'{text}' is not a percentage")
    return value


def plain(value):
    return "0" if value == 0 else format(value.normalize(), "f")


def difference(first, second, base):
    """Absolute difference, and the same as a percentage of base."""
    spread = abs(first - second)
    return spread, (spread * 100 / base if base else Decimal(0))


def line(first, second, figure, values, unit, spread, share, verdict):
    return (f"{first} {second} {figure} {plain(values[0])} {plain(values[1])} {unit} "
            f"diff {plain(spread)} {share:.2f} % {verdict}")


def main(argv):
    parser = argparse.ArgumentParser(description="Mirror check of the net pairs of an extracted cell.")
    parser.add_argument("netlist")
    parser.add_argument("subckt")
    parser.add_argument("pairs", nargs="+", type=net_pair, metavar="NET:NET",
                        help="two nets that mirror each other, such as P:PB")
    parser.add_argument("--tolerance-pct", type=percentage, default=Decimal(0), metavar="PCT",
                        help="largest difference of diffusion area, diffusion perimeter or gate area, "
                             "in per cent of the larger of the two (default 0, as Magic writes exact numbers)")
    parser.add_argument("--max-cap-diff-pct", type=percentage, metavar="PCT",
                        help="largest difference of wiring capacitance, in per cent of the larger total "
                             "wiring capacitance of the two nets (default: printed, not judged)")
    parser.add_argument("--devices", action="store_true",
                        help="list every transistor with its mirror image")
    args = parser.parse_args(argv)

    swap = {}
    for first, second in args.pairs:
        for net in (first, second):
            if net.lower() in swap:
                parser.error(f"net {net} is in two pairs")
        swap[first.lower()] = second.lower()
        swap[second.lower()] = first.lower()

    try:
        transistors, capacitors = read(args.netlist, args.subckt)
    except NetlistError as error:
        print(f"mirror: {error}", file=sys.stderr)
        return 2

    nets = set()
    for transistor in transistors:
        nets.update(net.lower() for net in (transistor.drain, transistor.gate, transistor.source, transistor.body))
    for first, second, _ in capacitors:
        nets.update((first.lower(), second.lower()))
    absent = [net for pair in args.pairs for net in pair if net.lower() not in nets]
    if absent:
        print(f"mirror: {args.subckt} has no net {', '.join(absent)}", file=sys.stderr)
        return 2

    # pair nets as given, others as the netlist writes them
    spelling = {net.lower(): net for pair in args.pairs for net in pair}
    for transistor in transistors:
        for net in (transistor.drain, transistor.gate, transistor.source, transistor.body):
            spelling.setdefault(net.lower(), net)
    for first, second, _ in capacitors:
        spelling.setdefault(first.lower(), first)
        spelling.setdefault(second.lower(), second)
    spelling["ground"] = "ground"

    pairs, centred, unpaired = match_mirrors(transistors, swap)
    print(f"mirror: {args.subckt}: {len(transistors)} transistors, {len(pairs)} mirror pairs, "
          f"{len(centred)} their own image, {len(unpaired)} without an image")
    if args.devices:
        for left, right in pairs:
            print(f"pair {left.name} {right.name}")
        for transistor in centred:
            print(f"self {transistor.name}")

    failures = []
    for transistor, image in unpaired:
        failures.append(f"{transistor.name} ({describe(transistor.key({}), spelling)}) has no mirror image "
                        f"({describe(image, spelling)})")

    figures = geometry(transistors)
    wiring = coupling(capacitors)
    for first, second in args.pairs:
        ours, theirs = first.lower(), second.lower()

        for figure, unit in (("diffusion-area", "um2"), ("diffusion-perimeter", "um"), ("gate-area", "um2")):
            values = (figures[ours][figure], figures[theirs][figure])
            spread, share = difference(*values, max(values))
            verdict = "FAIL" if share > args.tolerance_pct else "pass"
            print(line(first, second, figure, values, unit, spread, share, verdict))
            if verdict == "FAIL":
                failures.append(f"{figure} of {first} and {second} differs by {plain(spread)} {unit} "
                                f"({share:.2f} %), over {plain(args.tolerance_pct)} %")

        totals = (sum(wiring[ours].values(), Decimal(0)), sum(wiring[theirs].values(), Decimal(0)))
        base = max(totals)
        rows = [("cap-total", totals)]
        others = set(wiring[ours]) | {swap.get(net, net) for net in wiring[theirs]}
        for other in sorted(others, key=lambda net: (net == "ground", net)):
            image = swap.get(other, other)
            label = spelling[other] if image == other else f"{spelling[other]}/{spelling[image]}"
            rows.append((f"cap-to-{label}", (wiring[ours].get(other, Decimal(0)),
                                             wiring[theirs].get(image, Decimal(0)))))
        for figure, values in rows:
            spread, share = difference(*values, base)
            verdict = "info"
            if args.max_cap_diff_pct is not None:
                verdict = "FAIL" if share > args.max_cap_diff_pct else "pass"
            print(line(first, second, figure, values, "aF", spread, share, verdict))
            if verdict == "FAIL":
                failures.append(f"{figure} of {first} and {second} differs by {plain(spread)} aF "
                                f"({share:.2f} % of {plain(base)} aF), over {plain(args.max_cap_diff_pct)} %")

    for failure in failures:
        print(f"mirror: {args.subckt}: {failure}", file=sys.stderr)
    if failures:
        return 1
    names = " ".join(f"{first}/{second}" for first, second in args.pairs)
    print(f"mirror: {args.subckt}: {names} mirror each other")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
