#!/usr/bin/env python3
"""Disturbance of Q and of the low sense node after D flips with CLK high, from the dflip bench's waveforms."""

import functools
import math
import sys

import post
import wrdata

# Each instance by the value it captures on the judged edge, with its columns
INSTANCES = {
    1: {"d": "v(d1)", "p": "v(x1.p)", "pb": "v(x1.pb)", "q": "v(q1)"},
    0: {"d": "v(d0)", "p": "v(x0.p)", "pb": "v(x0.pb)", "q": "v(q0)"},
}
COLUMNS = ["time", "v(clk)"] + [INSTANCES[value][key] for value in (1, 0) for key in ("d", "p", "pb", "q")]

SPLIT_SHARE = 0.1
LOW_SHARE = 0.1
SWING_SHARE = 0.9
FLIP_DELAY = 200e-12
FLIP_TOLERANCE = 2e-12
HOLD = 20e-6
LEVEL_TOLERANCE = 0.005


class DflipError(Exception):
    pass


# Waveforms

value_at = functools.partial(post.value_at, error=DflipError)


def samples_from(time, values, start):
    yield value_at(time, values, start)
    for at, value in zip(time, values):
        if at >= start:
            yield value


def farthest_from(time, values, start, rail):
    """Largest distance of values from rail at or after start."""
    return max(abs(value - rail) for value in samples_from(time, values, start))


def largest_retreat(time, values, start, rail):
    """Largest move back from the closest that values have come to rail since start."""
    closest = math.inf
    retreat = 0.0
    for value in samples_from(time, values, start):
        distance = abs(value - rail)
        closest = min(closest, distance)
        retreat = max(retreat, distance - closest)
    return retreat


# Clock

def judged_edge(columns, vchar):
    """The second rising CLK edge, after which CLK must stay at vchar to the end."""
    time, clock = columns["time"], columns["v(clk)"]
    if clock[0] > 0.25 * vchar:
        raise DflipError("the record starts with CLK high")
    edges = post.crossings(time, clock, vchar / 2, rising=True)
    if len(edges) != 2:
        raise DflipError(f"{len(edges)} rising CLK edges, not the capturing one and the judged one")
    edge = edges[1]
    if post.crossings(time, clock, vchar / 2, rising=False, start=edge):
        raise DflipError("CLK falls after the judged edge")
    settled = post.crossings(time, clock, vchar - LEVEL_TOLERANCE, rising=True, start=edge)
    if not settled:
        raise DflipError(f"CLK never reaches vchar ({vchar} V) after the judged edge")
    held = [level for at, level in zip(time, clock) if at >= settled[0]]
    if any(abs(level - vchar) > LEVEL_TOLERANCE for level in held):
        raise DflipError(f"CLK leaves vchar ({vchar} V) by more than {LEVEL_TOLERANCE * 1e3:.0f} mV "
                         "while it is held high")
    return edges[0], edge


# Measurement

def judge_instance(columns, value, first, edge, vdd):
    """Figures of the instance that captures value on the judged edge."""
    names = INSTANCES[value]
    time = columns["time"]
    data, q = columns[names["d"]], columns[names["q"]]
    low, high = (columns[names["p"]], columns[names["pb"]]) if value else (columns[names["pb"]], columns[names["p"]])
    label = f"value {value}"

    if (value_at(time, data, first) > vdd / 2) == bool(value):
        raise DflipError(f"{label}: D already holds {value} on the capturing edge")
    if (value_at(time, data, edge) > vdd / 2) != bool(value):
        raise DflipError(f"{label}: D does not hold {value} on the judged edge")
    if abs(value_at(time, q, edge) - (1 - value) * vdd) > (1 - SWING_SHARE) * vdd:
        raise DflipError(f"{label}: Q does not hold {1 - value} from the capturing edge")
    if min(value_at(time, low, edge), value_at(time, high, edge)) < SWING_SHARE * vdd:
        raise DflipError(f"{label}: P and PB are not precharged at the judged edge")

    split = [abs(a - b) for a, b in zip(columns[names["p"]], columns[names["pb"]])]
    separated = post.crossings(time, split, SPLIT_SHARE * vdd, rising=True, start=edge)
    if not separated:
        raise DflipError(f"{label}: P and PB never separate by {SPLIT_SHARE:.0%} of VDD after the judged edge")
    separation = separated[0]
    if value_at(time, low, separation) > value_at(time, high, separation):
        raise DflipError(f"{label}: the sense amplifier decides for {1 - value}")

    flips = post.crossings(time, data, vdd / 2, rising=not value, start=edge)
    if len(flips) != 1 or post.crossings(time, data, vdd / 2, rising=bool(value), start=edge):
        raise DflipError(f"{label}: D must flip exactly once after the judged edge")
    flip = flips[0]
    if abs(flip - separation - FLIP_DELAY) > FLIP_TOLERANCE:
        raise DflipError(f"{label}: D flips {(flip - separation) * 1e12:.1f} ps after P and PB separate, "
                         f"not {FLIP_DELAY * 1e12:.0f} ps")
    if time[-1] - flip < HOLD:
        raise DflipError(f"{label}: the record ends {(time[-1] - flip) * 1e6:.3f} us after D flips, "
                         f"not {HOLD * 1e6:.0f} us")

    rail = vdd if value else 0.0
    level = SWING_SHARE * vdd if value else (1 - SWING_SHARE) * vdd
    fallen = post.crossings(time, low, LOW_SHARE * vdd, rising=False, start=edge)
    swung = post.crossings(time, q, level, rising=bool(value), start=edge)
    figures = {"separation_ns": (separation - edge) * 1e9}

    # The sense amplifier began to take the value, so a flop that never
    # settles has lost it to the flip. It reads how far each node ends from
    # its rail, which is over 10 % for the node that never got there.
    if not fallen or not swung:
        if not fallen:
            print(f"dflip: {label}: the low sense node never falls below {LOW_SHARE:.0%} of VDD", file=sys.stderr)
        if not swung:
            print(f"dflip: {label}: Q never crosses {SWING_SHARE:.0%} of its swing", file=sys.stderr)
        figures["q_pct"] = abs(q[-1] - rail) / vdd * 100
        figures["node_pct"] = abs(low[-1]) / vdd * 100
        return figures

    start = max(fallen[0], swung[0])
    figures["judged_from_ns"] = (start - edge) * 1e9
    figures["q_pct"] = largest_retreat(time, q, start, rail) / vdd * 100
    figures["node_pct"] = farthest_from(time, low, start, 0.0) / vdd * 100
    return figures


def judge(columns, vdd, vchar):
    first, edge = judged_edge(columns, vchar)
    figures = {}
    for value in (1, 0):
        for name, figure in judge_instance(columns, value, first, edge, vdd).items():
            figures[f"value{value}_{name}"] = figure
    figures["q_disturb_pct"] = max(figures[f"value{value}_{kind}_pct"]
                                   for value in (1, 0) for kind in ("q", "node"))
    return figures


def report(args, path, vdd, vchar):
    post.print_figures(judge(wrdata.read(path, COLUMNS, DflipError), vdd, vchar))


def main(argv=None):
    return post.run(argv, __doc__, report, tool="dflip", error=DflipError, record="dflip.txt", clock="vchar")


if __name__ == "__main__":
    sys.exit(main())
