#!/usr/bin/env python3
"""Reach, captures and A-to-Q delay against Liberty of the clock bench."""

import functools
import os
import sys

import liberty_lookup
import post
import wrdata

FLOPS = 16
QUARTER = 2.5e-9
RAIL_SHARE = 0.1
DRIVER = "rcdrv_a1_4"
FLOP = "rcsff_1"

# Loads of the deck, in pF: the clock wire (160 um at 0.156 fF/um) and the
# 5 fF on each Q
WIRE_PF = 160 * 0.156e-3
Q_LOAD_PF = 0.005
# 100 ps ramp of A, read 20 % to 80 % as the Liberty's thresholds are
A_SLEW_NS = 0.06


class ClockError(Exception):
    pass


def columns_wanted():
    return (["time", "v(a)", "v(d)", "v(x)"] + [f"v(ck{i})" for i in range(FLOPS)]
            + [f"v(q{i})" for i in range(FLOPS)])


value_at = functools.partial(post.value_at, error=ClockError)


# Edges

def edges(columns, vdd):
    """Rising edges of A after the first, each with the D it samples and the
    end of its window (the next D change or the end of the record)."""
    time = columns["time"]
    rises = post.crossings(time, columns["v(a)"], vdd / 2, rising=True)
    changes = sorted(post.crossings(time, columns["v(d)"], vdd / 2, rising=True)
                     + post.crossings(time, columns["v(d)"], vdd / 2, rising=False))
    if len(rises) < 3:
        raise ClockError(f"A rises {len(rises)} times; the first sets the slave, so at least three are needed")
    found = []
    for edge in rises[1:]:
        if edge + QUARTER > time[-1]:
            raise ClockError(f"the record ends within a quarter period of the edge at {edge * 1e9:.2f} ns")
        later = [at for at in changes if at > edge]
        found.append({"edge": edge, "data": 1 if value_at(time, columns["v(d)"], edge) > vdd / 2 else 0,
                      "until": later[0] if later else time[-1]})
    for previous, current in zip(found, found[1:]):
        if previous["data"] == current["data"]:
            raise ClockError(f"D does not alternate at the edge at {current['edge'] * 1e9:.2f} ns")
    return found


# Figures

def reach_pct(columns, found, vclk):
    time = columns["time"]
    lowest = min(value_at(time, columns[f"v(ck{i})"], edge["edge"] + QUARTER)
                 for edge in found for i in range(FLOPS))
    return 100.0 * lowest / vclk


def flop_edges(columns, index, found, vdd):
    """For one flop and each edge: (captured, A-to-Q delay in s or None, Q sense)."""
    time, q = columns["time"], columns[f"v(q{index})"]
    results = []
    for edge in found:
        rising = bool(edge["data"])
        rail = vdd if rising else 0.0
        settled = abs(value_at(time, q, edge["until"]) - rail) <= RAIL_SHARE * vdd
        inside = [at for at in post.crossings(time, q, vdd / 2, rising=rising)
                  if edge["edge"] <= at <= edge["until"]]
        delay = inside[-1] - edge["edge"] if inside else None
        results.append((settled and delay is not None, delay, "rise" if rising else "fall"))
    return results


def measure(columns, vdd, vclk):
    found = edges(columns, vdd)
    captured = 0
    delays = {"rise": [], "fall": []}
    for index in range(FLOPS):
        results = flop_edges(columns, index, found, vdd)
        if all(ok for ok, _, _ in results):
            captured += 1
        for ok, delay, sense in results:
            if ok:
                delays[sense].append((delay, index))
    return {"reach_pct": reach_pct(columns, found, vclk), "captured": captured}, delays


# Liberty

def row_clock(library, a_slew, wire=WIRE_PF):
    """Liberty delay and transition of the driver's X, in ns, into the wire and
    every flop's CLK pin, as OpenSTA takes them without parasitics."""
    load = wire + FLOPS * liberty_lookup.capacitance(library, FLOP, "CLK", "rise")
    delay = liberty_lookup.arc(library, DRIVER, "X", "A", "cell_rise").lookup(a_slew, load)
    transition = liberty_lookup.arc(library, DRIVER, "X", "A", "rise_transition").lookup(a_slew, load)
    return delay, transition


def liberty_delays(path, a_slew, q_load, wire):
    """Liberty A-to-Q of the driver and the flop, per Q sense, in ns, as OpenSTA
    chains them: the flop's CLK slew is the driver's X transition."""
    library = liberty_lookup.read(path)
    driver, clock_slew = row_clock(library, a_slew, wire)
    return {sense: driver + liberty_lookup.arc(library, FLOP, "Q", "CLK", f"cell_{sense}").lookup(clock_slew, q_load)
            for sense in ("rise", "fall")}


def delay_ratio(delays, sums):
    """Largest simulated over Liberty delay over flops and both Q senses."""
    worst = None
    for sense in ("rise", "fall"):
        if not delays[sense]:
            raise ClockError(f"no flop has a Q {sense} to time")
        if sums[sense] <= 0:
            raise ClockError(f"the Liberty sum for Q {sense} is {sums[sense]} ns")
        for delay, index in delays[sense]:
            ratio = delay * 1e9 / sums[sense]
            if worst is None or ratio > worst[0]:
                worst = (ratio, index, sense)
    return worst


def report(args, path, vdd, vclk):
    liberty = args.liberty
    if liberty is None:
        corner = os.environ.get("SIGNOFF_CORNER")
        if not corner:
            raise ClockError("the Liberty is needed (--liberty or $SIGNOFF_CORNER)")
        liberty = f"lib/hapuf__{corner}.lib"
    figures, delays = measure(wrdata.read(path, columns_wanted(), ClockError), vdd, vclk)

    print(f"reach_pct = {figures['reach_pct']:.4g}")
    print(f"captured = {figures['captured']}")
    for sense in ("rise", "fall"):
        if delays[sense]:
            print(f"a_to_q_{sense}_ns = {max(delay for delay, _ in delays[sense]) * 1e9:.4g}")

    # A missing arc leaves q_delay_ratio unprinted, so its row fails as not
    # measured while the other two are still judged. Any other fault fails the run.
    try:
        sums = liberty_delays(liberty, A_SLEW_NS, Q_LOAD_PF, WIRE_PF)
    except liberty_lookup.MissingArc as error:
        print(f"q_delay_ratio not measured: {liberty}: {error}")
        print(f"clock: q_delay_ratio not measured: {liberty}: {error}", file=sys.stderr)
        return
    except liberty_lookup.LibertyError as error:
        raise ClockError(error)
    ratio, index, sense = delay_ratio(delays, sums)
    print(f"q_delay_ratio = {ratio:.4g}")
    print(f"worst: q{index} {sense}, Liberty sum {sums[sense]:.4f} ns")


def main(argv=None):
    return post.run(argv, __doc__, report, tool="clock", error=ClockError, record="clock.txt", clock="vclk",
                    clock_help="corner's vclk in V",
                    options={"--liberty": {"help": "default: lib/hapuf__$SIGNOFF_CORNER.lib"}})


if __name__ == "__main__":
    sys.exit(main())
