"""Waveforms of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""

import math

# Longest header shown whole in a message
SHOWN = 12


class WrdataError(Exception):
    pass


def listed(names):
    if not names:
        return "none"
    if len(names) <= SHOWN:
        return " ".join(names)
    return f"{' '.join(names[:4])} ... {' '.join(names[-2:])} ({len(names)} names)"


def difference(names, wanted):
    """The first place where the header departs from the wanted names."""
    first = next((k for k, (name, want) in enumerate(zip(names, wanted)) if name != want),
                 min(len(names), len(wanted)))
    if names[first:] == wanted[first + 1:]:
        return f"{wanted[first]} is missing"
    if names[first + 1:] == wanted[first:]:
        return f"{names[first]} is extra"
    if first == len(names):
        return f"{len(wanted) - first} names are missing from {wanted[first]} on"
    if first == len(wanted):
        return f"{len(names) - first} names are extra from {names[first]} on"
    return f"column {first + 1} is {names[first]}, not {wanted[first]}"


def read(path, wanted, error=WrdataError):
    """Returns {name: [values]} of the file whose header is exactly wanted, the
    time column first. Every fault raises error with the file and line."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as fault:
        raise error(f"cannot read {path}: {fault.strerror}")
    lines = text.splitlines()
    if not lines:
        raise error(f"{path} is empty")
    # ngspice ends every line, so a last line without its end was cut off,
    # perhaps inside a number that still reads as another one
    if not text.endswith("\n"):
        raise error(f"{path} line {len(lines)}: the line has no end, so the file was cut off")

    names, wanted = lines[0].split(), list(wanted)
    if names != wanted:
        raise error(f"{path} line 1: columns are {listed(names)}, not {listed(wanted)}; "
                    f"{difference(names, wanted)}")

    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise error(f"{path} line {number}: {len(fields)} values, not {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise error(f"{path} line {number}: not a number in '{line.strip()[:60]}'")
        if not all(math.isfinite(value) for value in values):
            raise error(f"{path} line {number}: a value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)

    # Time, once every value is read. It must rise on every line, as in
    # char/measure.tcl. ngspice writes no repeated point, so a repeat means
    # a damaged or joined file.
    time = columns[names[0]]
    if len(time) < 2:
        raise error(f"{path} line {len(lines)}: the file ends with fewer than two time points")
    for number, (earlier, later) in enumerate(zip(time, time[1:]), start=3):
        if later <= earlier:
            raise error(f"{path} line {number}: time does not increase, "
                        f"{later:.6g} s after {earlier:.6g} s")
    return columns
