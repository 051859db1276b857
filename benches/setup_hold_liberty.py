#!/usr/bin/env python3
"""The setup and hold bench's Liberty figures: the row clock as OpenSTA sees it, and rcsff_1's constraints there."""

import argparse
import sys

import clock_delay
import liberty_lookup


def figures(library, a_slew, d_slews):
    """Driver delay and X transition at the A slew, and the flop's setup and
    hold for each D sense at that transition and the D slew, all in ns."""
    delay, clock_slew = clock_delay.row_clock(library, a_slew)
    found = {"driver_delay": delay, "clock_slew": clock_slew}
    for kind in ("setup", "hold"):
        for sense in ("rise", "fall"):
            table = liberty_lookup.constraint(library, clock_delay.FLOP, "D", "CLK", f"{kind}_rising", f"{sense}_constraint")
            found[f"{kind}_{sense}"] = table.lookup(clock_slew, d_slews[sense])
    return found


def slew(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text} is no slew")
    if not value > 0:
        raise argparse.ArgumentTypeError(f"{text} is no slew")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("liberty")
    parser.add_argument("--a-slew", type=slew, required=True, help="20 %% to 80 %% slew of the driver's A in ns")
    parser.add_argument("--d-rise", type=slew, required=True, help="slew of a rising D at the flop in ns")
    parser.add_argument("--d-fall", type=slew, required=True, help="slew of a falling D at the flop in ns")
    args = parser.parse_args(argv)
    try:
        found = figures(liberty_lookup.read(args.liberty), args.a_slew, {"rise": args.d_rise, "fall": args.d_fall})
    except liberty_lookup.LibertyError as error:
        print(f"setup_hold_liberty: {error}", file=sys.stderr)
        return 2
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
