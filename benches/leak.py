#!/usr/bin/env python3
"""VPWR current of the leak bench's two flops with CLK held high, from the waveforms that its deck writes."""

import functools
import sys

import post
import wrdata

# Each flop by the value it stores, with its Q and supply current columns
INSTANCES = {1: ("v(q1)", "i(vdd1)"), 0: ("v(q0)", "i(vdd0)")}
COLUMNS = ["time", "v(clk)", "v(q1)", "v(q0)", "i(vdd1)", "i(vdd0)"]

WINDOW = 1e-6
HELD_BEFORE = 1e-6
LEVEL_TOLERANCE = 0.005
RAIL_SHARE = 0.1
SETTLE_SHARE = 0.05


class LeakError(Exception):
    pass


# Waveforms

value_at = functools.partial(post.value_at, error=LeakError)


def average(time, values, start, stop):
    """Mean of values over [start, stop] by the trapezoidal rule."""
    points = [(start, value_at(time, values, start))]
    points += [(at, value) for at, value in zip(time, values) if start < at < stop]
    points.append((stop, value_at(time, values, stop)))
    area = sum((t2 - t1) * (v1 + v2) / 2 for (t1, v1), (t2, v2) in zip(points, points[1:]))
    return area / (stop - start)


# Measurement

def window(columns, vclk):
    """The last WINDOW of the record, after CLK has risen once from low and
    stayed at vclk for HELD_BEFORE."""
    time, clock = columns["time"], columns["v(clk)"]
    end = time[-1]
    start = end - WINDOW
    if clock[0] > 0.25 * vclk:
        raise LeakError("the record starts with CLK high, so no evaluation is in it")
    held = start - HELD_BEFORE
    if held <= time[0]:
        raise LeakError(f"the record is {(end - time[0]) * 1e6:.3f} us long, shorter than "
                        f"{(WINDOW + HELD_BEFORE) * 1e6:.0f} us")
    levels = [value_at(time, clock, held)] + [level for at, level in zip(time, clock) if at >= held]
    if any(abs(level - vclk) > LEVEL_TOLERANCE for level in levels):
        raise LeakError(f"CLK is not held at vclk ({vclk} V) over the last "
                        f"{(WINDOW + HELD_BEFORE) * 1e6:.0f} us")
    return start, end


def judge(columns, vdd, vclk):
    time = columns["time"]
    start, end = window(columns, vclk)
    middle = (start + end) / 2
    figures = {}
    for value, (q_name, current_name) in INSTANCES.items():
        rail = vdd if value else 0.0
        q = [value_at(time, columns[q_name], start)] + [level for at, level in zip(time, columns[q_name])
                                                         if at >= start]
        if any(abs(level - rail) > RAIL_SHARE * vdd for level in q):
            raise LeakError(f"the flop for value {value} does not hold {value} over the window")

        # the supply sources current into VPWR, which ngspice gives as negative
        supply = [-current for current in columns[current_name]]
        first = average(time, supply, start, middle)
        second = average(time, supply, middle, end)
        if abs(first - second) > SETTLE_SHARE * max(abs(first), abs(second)):
            raise LeakError(f"the current for value {value} has not settled: {first * 1e9:.4g} nA "
                            f"then {second * 1e9:.4g} nA over the two halves of the window")
        figures[f"value{value}_na"] = average(time, supply, start, end) * 1e9

    figures["clock_high_na"] = max(figures["value1_na"], figures["value0_na"])
    return figures


def report(args, path, vdd, vclk):
    post.print_figures(judge(wrdata.read(path, COLUMNS, LeakError), vdd, vclk))


def main(argv=None):
    return post.run(argv, __doc__, report, tool="leak", error=LeakError, record="leak.txt", clock="vclk")


if __name__ == "__main__":
    sys.exit(main())
