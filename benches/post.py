"""Waveform look-ups that the bench posts share."""

import math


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
