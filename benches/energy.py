#!/usr/bin/env python3
"""Clock energy per cycle and CLK capacitance of the energy bench."""

import argparse
import functools
import os
import sys

import post
import wrdata

COLUMNS = ["time", "i(vrc)", "i(vkit)", "v(a)", "i(vckr)", "v(ckr)", "i(vckk)", "v(ckk)"]
RATES = {"100mhz": 10e-9, "10mhz": 100e-9}
FIRST_CYCLE = 2
CYCLES = 20
# Share of the cycle, from its start, over which a CLK rising edge is
# integrated: A rises at 0.2 and falls at 0.7
EDGE_WINDOW = (0.1, 0.65)


class EnergyError(Exception):
    pass


value_at = functools.partial(post.value_at, error=EnergyError)


def integral(time, values, start, stop):
    """Trapezoidal integral of values over [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise EnergyError(f"the record ({time[0] * 1e9:g} to {time[-1] * 1e9:g} ns) "
                          f"does not hold {start * 1e9:g} to {stop * 1e9:g} ns")
    points = [(start, value_at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, value_at(time, values, stop)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def energy_per_cycle(columns, supply, vdd, period):
    """Energy drawn from a supply per cycle, in J. ngspice gives a source that
    delivers current a negative i(), so the sign is turned; a supply that
    takes energy in over the window fails."""
    time = columns["time"]
    start = FIRST_CYCLE * period
    charge = -integral(time, columns[f"i({supply})"], start, start + CYCLES * period)
    energy = vdd * charge / CYCLES
    if energy <= 0:
        raise EnergyError(f"{supply} delivers {energy * 1e15:.4g} fJ a cycle, so it takes energy in")
    return energy


def clock_capacitance(columns, meter, node, period):
    """Mean over the measured cycles of the charge into CLK on its rising edge
    over that edge's own swing, in F."""
    time = columns["time"]
    values = []
    for cycle in range(FIRST_CYCLE, FIRST_CYCLE + CYCLES):
        start = (cycle + EDGE_WINDOW[0]) * period
        stop = (cycle + EDGE_WINDOW[1]) * period
        swing = value_at(time, columns[f"v({node})"], stop) - value_at(time, columns[f"v({node})"], start)
        if swing <= 0.1:
            raise EnergyError(f"CLK at {node} rises by {swing * 1e3:.1f} mV in cycle {cycle}")
        charge = integral(time, columns[f"i({meter})"], start, stop)
        values.append(charge / swing)
    capacitance = sum(values) / len(values)
    if capacitance <= 0:
        raise EnergyError(f"CLK at {node} draws {capacitance * 1e15:.4g} fF")
    return capacitance


def ratio(numerator, denominator, what):
    if denominator <= 0 or numerator <= 0:
        raise EnergyError(f"{what}: {numerator:.4g} over {denominator:.4g}")
    return numerator / denominator


def measure(folder, vdd):
    figures = {}
    for rate, period in RATES.items():
        columns = wrdata.read(os.path.join(folder, f"energy_{rate}.txt"), COLUMNS, EnergyError)
        rcsff = energy_per_cycle(columns, "vrc", vdd, period)
        kit = energy_per_cycle(columns, "vkit", vdd, period)
        figures[f"rcsff_fj_{rate}"] = rcsff * 1e15
        figures[f"dfxtp_fj_{rate}"] = kit * 1e15
        figures[f"ratio_{rate}"] = ratio(rcsff, kit, f"energy at {rate}")
        if rate == "100mhz":
            rcsff_clk = clock_capacitance(columns, "vckr", "ckr", period)
            kit_clk = clock_capacitance(columns, "vckk", "ckk", period)
            figures["rcsff_clk_ff"] = rcsff_clk * 1e15
            figures["dfxtp_clk_ff"] = kit_clk * 1e15
            figures["clk_cap_ratio"] = ratio(rcsff_clk, kit_clk, "CLK capacitance")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply in V (default: $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    try:
        vdd = post.volts(args, "vdd", EnergyError)
        if vdd is None:
            raise EnergyError("VDD is needed (--vdd or $SIGNOFF_VDD)")
        figures = measure(args.folder or post.run_folder(), vdd)
    except EnergyError as error:
        print(f"energy: {error}", file=sys.stderr)
        return 2
    post.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
