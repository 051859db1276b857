#!/usr/bin/env python3
"""rcsff_1's setup and hold tables read at the readout block's operating points, with the CLK waveform they assume."""

import argparse
import sys

import clock_delay
import liberty_lookup
from setup_hold_liberty import slew

WAVEFORM = "rcdrv_a1_4_row"


def figures(library, a_slew, d_slews):
    """The driver's X transition into the row, the Liberty CLK waveform, and
    each setup and hold at that transition and each D slew, in ns."""
    clock_slew = clock_delay.row_clock(library, a_slew)[1]
    slew, shares, times = liberty_lookup.driver_waveform(library, WAVEFORM)
    found = {"clock_slew": clock_slew, "waveform_slew": slew, "waveform": shares, "waveform_times": times}
    for kind in ("setup", "hold"):
        for sense in ("rise", "fall"):
            table = liberty_lookup.constraint(library, clock_delay.FLOP, "D", "CLK", f"{kind}_rising", f"{sense}_constraint")
            for d_slew in d_slews:
                found[f"{kind}_{sense}@{d_slew:g}"] = table.lookup(clock_slew, d_slew)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("liberty")
    parser.add_argument("--a-slew", type=slew, required=True, help="20 %% to 80 %% slew of the driver's A in ns")
    parser.add_argument("--d-slews", type=slew, nargs="+", required=True, help="D slews at the flop in ns")
    args = parser.parse_args(argv)
    try:
        found = figures(liberty_lookup.read(args.liberty), args.a_slew, args.d_slews)
    except liberty_lookup.LibertyError as error:
        print(f"table_points_liberty: {error}", file=sys.stderr)
        return 2
    for name, value in found.items():
        text = " ".join(f"{item:.6g}" for item in value) if isinstance(value, list) else f"{value:.6g}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
