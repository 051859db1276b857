"""What the bench posts share: waveform look-ups, signoff's corner values and the command line."""

import argparse
import math
import os
import sys


# Waveforms

def crossings(time, values, level, start=-math.inf, stop=math.inf, *, rising):
    """Every time inside [start, stop] at which values cross level in the given
    sense, by linear interpolation between samples."""
    found = []
    for i in range(1, len(time)):
        if time[i] < start or time[i - 1] > stop:
            continue
        before, after = values[i - 1] - level, values[i] - level
        crossed = before < 0 <= after if rising else before > 0 >= after
        if not crossed:
            continue
        at = time[i - 1] + (time[i] - time[i - 1]) * before / (before - after)
        if start <= at <= stop:
            found.append(at)
    return found


def crossing(time, values, level, start, stop, rising, last=False):
    """The first crossing inside [start, stop], or the last one, or None."""
    found = crossings(time, values, level, start, stop, rising=rising)
    if not found:
        return None
    return found[-1] if last else found[0]


def value_at(time, values, at, error):
    """Values at a time inside the record, between samples by linear interpolation."""
    if not time[0] <= at <= time[-1]:
        raise error(f"no sample at {at * 1e9:.3f} ns")
    for i in range(1, len(time)):
        if time[i] >= at:
            share = (at - time[i - 1]) / (time[i] - time[i - 1])
            return values[i - 1] + share * (values[i] - values[i - 1])


# Corner and run folder

def environment_volts(name, error):
    """A voltage from signoff's environment, or None where it is not set."""
    text = os.environ.get(name)
    if text is None:
        return None
    try:
        return float(text)
    except ValueError:
        raise error(f"{name} is '{text}', not a voltage")


def volts(args, name, error):
    """The option of that name, or else $SIGNOFF_<NAME>."""
    given = getattr(args, name)
    return given if given is not None else environment_volts(f"SIGNOFF_{name.upper()}", error)


def run_folder():
    return os.environ.get("SIGNOFF_DIR", ".")


# Command line

def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def run(argv, description, report, *, tool, error, record, clock, clock_help="CLK level in V", options=None):
    """Exit code of a post that judges one record of the run folder at VDD and
    a CLK level. report(args, path, vdd, level) prints the figures. A fault of
    the post's own error class goes to stderr under the tool's name, for 2."""
    parser = argparse.ArgumentParser(description=description.splitlines()[0])
    parser.add_argument("waveforms", nargs="?", help=f"wrdata file (default: {record} in $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply in V (default: $SIGNOFF_VDD)")
    parser.add_argument(f"--{clock}", type=float, help=f"{clock_help} (default: $SIGNOFF_{clock.upper()})")
    for flag, settings in (options or {}).items():
        parser.add_argument(flag, **settings)
    args = parser.parse_args(argv)

    try:
        vdd = volts(args, "vdd", error)
        level = volts(args, clock, error)
        if vdd is None or level is None:
            raise error(f"VDD and {clock} are needed (--vdd, --{clock} or signoff's environment)")
        report(args, args.waveforms or os.path.join(run_folder(), record), vdd, level)
    except error as fault:
        print(f"{tool}: {fault}", file=sys.stderr)
        return 2
    return 0
