#!/usr/bin/env python3
"""Failures at each CLK level of a capture staircase, read from the waveforms its deck writes."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import capture  # noqa: E402
import wrdata  # noqa: E402

CaptureError = capture.CaptureError


def expected_pulses(start, levels):
    """(level, D) of each pulse: the set pulse with D = 0, then D = 1 and D = 0 at each level."""
    return [(start, 0)] + [(level, bit) for level in levels for bit in (1, 0)]


def pulses(columns, vdd, expected):
    """Each CLK pulse as capture.instance_delays takes it, after checking its level
    and the value of D at its edge against the deck's."""
    clock = columns["v(clk)"]
    lowest = min(level for level, _ in expected)
    found = capture.spans(clock, 0.25 * lowest)
    if len(found) != len(expected):
        raise CaptureError(f"{len(found)} CLK pulses in the record, not {len(expected)}")

    result = []
    for span, (level, bit) in zip(found, expected):
        peak = max(clock[span[0]:span[1]])
        if abs(peak - level) > capture.LEVEL_TOLERANCE:
            raise CaptureError(f"a CLK pulse peaks at {peak:.4f} V where the deck puts {level:.4f} V")
        at, seen = capture.edge(columns, span, peak, vdd)
        if seen != bit:
            raise CaptureError(f"D is {seen} at the CLK edge at {at * 1e9:.2f} ns, not {bit}")
        result.append({"level": level, "edge": at, "data": bit})
    return capture.close_windows(result, columns, vdd)


def failures(columns, instances, vdd, start, levels):
    """(level, flops that missed D on either pulse at that level), in deck order."""
    found = pulses(columns, vdd, expected_pulses(start, levels))
    counts = []
    for k, level in enumerate(levels):
        pair = found[1 + 2 * k:3 + 2 * k]
        failed = 0
        for i in range(instances):
            results = capture.instance_delays(columns, f"v(q{i})", pair, vdd)
            if not all(captured for _, captured in results):
                failed += 1
        counts.append((level, failed))
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("waveforms", help="wrdata file of the staircase deck")
    parser.add_argument("--vdd", type=float, required=True, help="supply in V")
    parser.add_argument("--start", type=float, required=True, help="CLK level of the set pulse in V")
    parser.add_argument("--levels", type=float, nargs="+", required=True, help="CLK levels in V, in deck order")
    parser.add_argument("--stop", type=float, required=True, help="stop time of the deck's run in ns")
    parser.add_argument("--instances", type=int, required=True)
    args = parser.parse_args(argv)

    try:
        if args.instances < 1:
            raise CaptureError(f"--instances must be at least 1, not {args.instances}")
        columns = wrdata.read(args.waveforms, capture.columns_wanted(args.instances), CaptureError)
        end = columns["time"][-1]
        # ngspice ends the record on the stop time itself, so anything short of it was cut
        if end < args.stop * 1e-9 * (1 - 1e-9):
            raise CaptureError(f"{args.waveforms} ends at {end * 1e9:.3f} ns, before the run's "
                               f"stop time of {args.stop:g} ns")
        counts = failures(columns, args.instances, args.vdd, args.start, args.levels)
    except CaptureError as error:
        print(f"staircase: {error}", file=sys.stderr)
        return 2

    for level, failed in counts:
        print(f"level {level:.3f}: {failed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
