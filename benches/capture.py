#!/usr/bin/env python3
"""Failures and CLK-to-Q of the capture bench, read from the waveforms that its deck writes.

As the bench's post it reads capture.txt in the run folder and takes VDD and
vchar from signoff's environment. The slow-corner study calls it on its own
runs with --vdd and --vchar.
"""

import functools
import math
import sys

import post
import wrdata

LEVEL_TOLERANCE = 0.005
LOW_OFFSET = 0.04
RAIL_SHARE = 0.1
SIGMAS = 4.5
# The deck stops where the next D change would begin, half a D edge before
# the 50 % point that the other windows end on, so the last window may be
# this much shorter than the others.
LAST_WINDOW_ALLOWANCE = 0.1e-9


class CaptureError(Exception):
    pass


# Waveforms

def columns_wanted(instances):
    return ["time", "v(clk)", "v(d)"] + [f"v(q{i})" for i in range(instances)]


crossing = post.crossing
value_at = functools.partial(post.value_at, error=CaptureError)


# Clock pulses. studies/staircase.py builds its pulses from spans, edge and
# close_windows too.

def spans(clock, threshold):
    """(first, last) sample index of each stretch with CLK above threshold."""
    found = []
    high = False
    for i, value in enumerate(clock):
        if not high and value > threshold:
            high, begin = True, i
        elif high and value < threshold:
            high = False
            found.append((begin, i))
    if high:
        raise CaptureError("the record ends while CLK is high")
    return found


def edge(columns, span, peak, vdd):
    """The 50 % time of the pulse over span that peaks at peak, and the value D holds there."""
    time, clock, data = columns["time"], columns["v(clk)"], columns["v(d)"]
    begin, end = span
    at = crossing(time, clock, peak / 2, time[max(begin - 1, 0)], time[end], rising=True)
    if at is None:
        raise CaptureError(f"the CLK pulse that peaks at {peak:.4f} V has no rising edge in the record")
    return at, 1 if value_at(time, data, at) > vdd / 2 else 0


def close_windows(found, columns, vdd):
    """Ends each pulse's window at the next D change, or at the end of the record."""
    time, data = columns["time"], columns["v(d)"]
    for pulse in found:
        changes = [at for at in (crossing(time, data, vdd / 2, pulse["edge"], time[-1], rising)
                                 for rising in (True, False)) if at is not None]
        pulse["until"] = min(changes) if changes else time[-1]
    return found


def pulses(columns, vdd, vchar):
    """Each CLK pulse as {level, edge, data, until}: its level's name, its 50 % time,
    the value D holds there, and the end of its window (the next D change or the
    end of the record)."""
    clock = columns["v(clk)"]
    low = vchar - LOW_OFFSET
    found = []
    for begin, end in spans(clock, 0.25 * low):
        peak = max(clock[begin:end])
        if abs(peak - vchar) <= LEVEL_TOLERANCE:
            level = "vchar"
        elif abs(peak - low) <= LEVEL_TOLERANCE:
            level = "vlow"
        else:
            raise CaptureError(f"a CLK pulse peaks at {peak:.4f} V, neither vchar ({vchar} V) "
                               f"nor vchar - {LOW_OFFSET} V")
        at, bit = edge(columns, (begin, end), peak, vdd)
        found.append({"level": level, "edge": at, "data": bit})
    return close_windows(found, columns, vdd)


def check_last_window(found, end):
    """The deck gives every pulse the same window, from its edge to the next D
    change; a record that stops short of the last one's was cut."""
    if len(found) < 2:
        return
    spacings = [later["edge"] - earlier["edge"] for earlier, later in zip(found, found[1:])]
    windows = [pulse["until"] - pulse["edge"] for pulse in found[:-1]]
    window = min(windows)
    if max(spacings) - min(spacings) > 1e-12 or max(windows) - window > 1e-12:
        raise CaptureError("the CLK pulses and D changes are not evenly spaced as the deck writes them")
    closes = found[-1]["edge"] + window - LAST_WINDOW_ALLOWANCE
    if end < closes - 1e-15:
        raise CaptureError(f"the record ends at {end * 1e9:.3f} ns, before the last pulse's window "
                           f"closes at {closes * 1e9:.3f} ns")


def judged(found):
    """Every pulse after the first, each of which must toggle D; both values at each level."""
    if len(found) < 2:
        raise CaptureError(f"{len(found)} CLK pulses; the first only sets the slave, so at least two are needed")
    for previous, pulse in zip(found, found[1:]):
        if pulse["data"] == previous["data"]:
            raise CaptureError(f"D does not change before the pulse at {pulse['edge'] * 1e9:.2f} ns")
    rest = found[1:]
    for level in ("vchar", "vlow"):
        values = {pulse["data"] for pulse in rest if pulse["level"] == level}
        if values != {0, 1}:
            raise CaptureError(f"the pulses at {level} do not capture both values")
    return rest


# Measurement

def instance_delays(columns, name, rest, vdd):
    """For one flop, each pulse's (delay in s, captured)."""
    time, q = columns["time"], columns[name]
    results = []
    for pulse in rest:
        rail = vdd if pulse["data"] else 0.0
        end = value_at(time, q, pulse["until"])
        at = crossing(time, q, vdd / 2, pulse["edge"], pulse["until"], rising=bool(pulse["data"]), last=True)
        captured = at is not None and abs(end - rail) <= RAIL_SHARE * vdd
        delay = at - pulse["edge"] if captured else pulse["until"] - pulse["edge"]
        results.append((delay, captured))
    return results


def mean_sigma(values):
    if len(values) < 2:
        raise CaptureError("a sigma needs at least two instances")
    mean = sum(values) / len(values)
    variance = sum((value - mean) ** 2 for value in values) / (len(values) - 1)
    return mean, math.sqrt(variance)


def judge(columns, instances, vdd, vchar):
    """Returns the figures of one run and the names of the flops that failed."""
    found = pulses(columns, vdd, vchar)
    rest = judged(found)
    check_last_window(found, columns["time"][-1])
    per_pulse = [[] for _ in rest]
    failed = []
    for i in range(instances):
        name = f"v(q{i})"
        results = instance_delays(columns, name, rest, vdd)
        if not all(captured for _, captured in results):
            failed.append(f"q{i}")
        for k, (delay, _) in enumerate(results):
            per_pulse[k].append(delay)

    timed = [k for k, pulse in enumerate(rest) if pulse["level"] == "vchar"]
    worst = max(max(per_pulse[k]) for k in timed)
    figures = {"failures": len(failed), "q_delay_worst_ns": worst * 1e9}
    tail = worst
    for k in timed:
        sense = "rise" if rest[k]["data"] else "fall"
        mean, sigma = mean_sigma(per_pulse[k])
        figures[f"q_delay_mean_{sense}_ns"] = mean * 1e9
        figures[f"q_delay_sigma_{sense}_ns"] = sigma * 1e9
        tail = max(tail, mean + SIGMAS * sigma)
    figures["q_delay_ns"] = tail * 1e9
    return figures, failed


def report(args, path, vdd, vchar):
    columns = wrdata.read(path, columns_wanted(args.instances), CaptureError)
    figures, failed = judge(columns, args.instances, vdd, vchar)
    post.print_figures(figures)
    if failed:
        print(f"failed instances: {' '.join(failed)}")


def main(argv=None):
    return post.run(argv, __doc__, report, tool="capture", error=CaptureError, record="capture.txt", clock="vchar",
                    options={"--instances": {"type": int, "default": 64}})


if __name__ == "__main__":
    sys.exit(main())
